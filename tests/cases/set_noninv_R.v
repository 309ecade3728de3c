// SWEPT SET test: non-inverting arcs.  BUFx2, then XOR2xp5 with B held at 0
// (positive unate in A), then an inverter.
module set_noninv_R (a, b, o);
  input a, b;
  output o;
  wire n1, n2;
  BUFx2_ASAP7_75t_R u1 (.A(a), .Y(n1));
  XOR2xp5_ASAP7_75t_R u2 (.A(n1), .B(b), .Y(n2));
  INVx1_ASAP7_75t_R u3 (.A(n2), .Y(o));
endmodule

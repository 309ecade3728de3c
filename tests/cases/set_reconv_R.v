// SWEPT SET test: reconvergence.  The pulse on a reaches y1 = NAND2(a, a
// delayed by two inverters), whose output departs only while both are high
// (the overlap of the two input pulses), and y2 = NOR3(a, a delayed, 0), which
// departs while either is high (their union).
module set_reconv_R (a, o1, o2);
  input a;
  output o1, o2;
  wire d1, d2, y1, y2;
  INVx1_ASAP7_75t_R u1 (.A(a), .Y(d1));
  INVx1_ASAP7_75t_R u2 (.A(d1), .Y(d2));
  NAND2xp5_ASAP7_75t_R g1 (.A(d2), .B(a), .Y(y1));
  NOR3xp33_ASAP7_75t_R g2 (.A(d2), .B(a), .C(1'b0), .Y(y2));
  INVx1_ASAP7_75t_R u3 (.A(y1), .Y(o1));
  INVx1_ASAP7_75t_R u4 (.A(y2), .Y(o2));
endmodule

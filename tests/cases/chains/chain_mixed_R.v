// SWEPT mixed chain (R): ten cells of the single-stage kinds in turn, each switched on one input with its side
// inputs non-controlling, fanout 1 (the bench's cold propagate_set; the waveform model's kinds).
module chain_mixed_R (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9;
  INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
  NAND2xp5_ASAP7_75t_R u2 (.A(n1), .B(1'b1), .Y(n2));
  NOR3xp33_ASAP7_75t_R u3 (.A(1'b0), .B(n2), .C(1'b0), .Y(n3));
  AOI21xp5_ASAP7_75t_R u4 (.A1(n3), .A2(1'b1), .B(1'b0), .Y(n4));
  OAI22xp5_ASAP7_75t_R u5 (.A1(1'b1), .A2(1'b0), .B1(n4), .B2(1'b0), .Y(n5));
  MAJIxp5_ASAP7_75t_R u6 (.A(n5), .B(1'b1), .C(1'b0), .Y(n6));
  INVx4_ASAP7_75t_R u7 (.A(n6), .Y(n7));
  NAND3xp33_ASAP7_75t_R u8 (.A(1'b1), .B(1'b1), .C(n7), .Y(n8));
  NOR3xp33_ASAP7_75t_R u9 (.A(1'b0), .B(1'b0), .C(n8), .Y(n9));
  INVx1_ASAP7_75t_R u10 (.A(n9), .Y(out));
endmodule

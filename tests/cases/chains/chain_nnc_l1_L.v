// SWEPT SET proof chain: 20 stages of NAND3xp33/NOR3xp33 (L, switched on pin C), Load1 (fanout 1); written by scripts/gen_chains.tcl
module chain_nnc_l1_L (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12, n13, n14, n15, n16, n17, n18, n19;
  NAND3xp33_ASAP7_75t_L u1 (.A(1'b1), .B(1'b1), .C(in), .Y(n1));
  NOR3xp33_ASAP7_75t_L u2 (.A(1'b0), .B(1'b0), .C(n1), .Y(n2));
  NAND3xp33_ASAP7_75t_L u3 (.A(1'b1), .B(1'b1), .C(n2), .Y(n3));
  NOR3xp33_ASAP7_75t_L u4 (.A(1'b0), .B(1'b0), .C(n3), .Y(n4));
  NAND3xp33_ASAP7_75t_L u5 (.A(1'b1), .B(1'b1), .C(n4), .Y(n5));
  NOR3xp33_ASAP7_75t_L u6 (.A(1'b0), .B(1'b0), .C(n5), .Y(n6));
  NAND3xp33_ASAP7_75t_L u7 (.A(1'b1), .B(1'b1), .C(n6), .Y(n7));
  NOR3xp33_ASAP7_75t_L u8 (.A(1'b0), .B(1'b0), .C(n7), .Y(n8));
  NAND3xp33_ASAP7_75t_L u9 (.A(1'b1), .B(1'b1), .C(n8), .Y(n9));
  NOR3xp33_ASAP7_75t_L u10 (.A(1'b0), .B(1'b0), .C(n9), .Y(n10));
  NAND3xp33_ASAP7_75t_L u11 (.A(1'b1), .B(1'b1), .C(n10), .Y(n11));
  NOR3xp33_ASAP7_75t_L u12 (.A(1'b0), .B(1'b0), .C(n11), .Y(n12));
  NAND3xp33_ASAP7_75t_L u13 (.A(1'b1), .B(1'b1), .C(n12), .Y(n13));
  NOR3xp33_ASAP7_75t_L u14 (.A(1'b0), .B(1'b0), .C(n13), .Y(n14));
  NAND3xp33_ASAP7_75t_L u15 (.A(1'b1), .B(1'b1), .C(n14), .Y(n15));
  NOR3xp33_ASAP7_75t_L u16 (.A(1'b0), .B(1'b0), .C(n15), .Y(n16));
  NAND3xp33_ASAP7_75t_L u17 (.A(1'b1), .B(1'b1), .C(n16), .Y(n17));
  NOR3xp33_ASAP7_75t_L u18 (.A(1'b0), .B(1'b0), .C(n17), .Y(n18));
  NAND3xp33_ASAP7_75t_L u19 (.A(1'b1), .B(1'b1), .C(n18), .Y(n19));
  NOR3xp33_ASAP7_75t_L u20 (.A(1'b0), .B(1'b0), .C(n19), .Y(out));
endmodule

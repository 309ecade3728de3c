// SWEPT SET proof chain: 20 stages of NAND3xp33/NOR3xp33 (L), Load1 (fanout 1); written by scripts/gen_chains.tcl
module chain_nn_l1_L (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12, n13, n14, n15, n16, n17, n18, n19;
  NAND3xp33_ASAP7_75t_L u1 (.A(in), .B(1'b1), .C(1'b1), .Y(n1));
  NOR3xp33_ASAP7_75t_L u2 (.A(n1), .B(1'b0), .C(1'b0), .Y(n2));
  NAND3xp33_ASAP7_75t_L u3 (.A(n2), .B(1'b1), .C(1'b1), .Y(n3));
  NOR3xp33_ASAP7_75t_L u4 (.A(n3), .B(1'b0), .C(1'b0), .Y(n4));
  NAND3xp33_ASAP7_75t_L u5 (.A(n4), .B(1'b1), .C(1'b1), .Y(n5));
  NOR3xp33_ASAP7_75t_L u6 (.A(n5), .B(1'b0), .C(1'b0), .Y(n6));
  NAND3xp33_ASAP7_75t_L u7 (.A(n6), .B(1'b1), .C(1'b1), .Y(n7));
  NOR3xp33_ASAP7_75t_L u8 (.A(n7), .B(1'b0), .C(1'b0), .Y(n8));
  NAND3xp33_ASAP7_75t_L u9 (.A(n8), .B(1'b1), .C(1'b1), .Y(n9));
  NOR3xp33_ASAP7_75t_L u10 (.A(n9), .B(1'b0), .C(1'b0), .Y(n10));
  NAND3xp33_ASAP7_75t_L u11 (.A(n10), .B(1'b1), .C(1'b1), .Y(n11));
  NOR3xp33_ASAP7_75t_L u12 (.A(n11), .B(1'b0), .C(1'b0), .Y(n12));
  NAND3xp33_ASAP7_75t_L u13 (.A(n12), .B(1'b1), .C(1'b1), .Y(n13));
  NOR3xp33_ASAP7_75t_L u14 (.A(n13), .B(1'b0), .C(1'b0), .Y(n14));
  NAND3xp33_ASAP7_75t_L u15 (.A(n14), .B(1'b1), .C(1'b1), .Y(n15));
  NOR3xp33_ASAP7_75t_L u16 (.A(n15), .B(1'b0), .C(1'b0), .Y(n16));
  NAND3xp33_ASAP7_75t_L u17 (.A(n16), .B(1'b1), .C(1'b1), .Y(n17));
  NOR3xp33_ASAP7_75t_L u18 (.A(n17), .B(1'b0), .C(1'b0), .Y(n18));
  NAND3xp33_ASAP7_75t_L u19 (.A(n18), .B(1'b1), .C(1'b1), .Y(n19));
  NOR3xp33_ASAP7_75t_L u20 (.A(n19), .B(1'b0), .C(1'b0), .Y(out));
endmodule

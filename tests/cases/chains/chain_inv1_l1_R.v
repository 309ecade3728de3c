// SWEPT SET proof chain: 20 stages of INVx1 (R), Load1 (fanout 1); written by scripts/gen_chains.tcl
module chain_inv1_l1_R (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12, n13, n14, n15, n16, n17, n18, n19;
  INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(n2));
  INVx1_ASAP7_75t_R u3 (.A(n2), .Y(n3));
  INVx1_ASAP7_75t_R u4 (.A(n3), .Y(n4));
  INVx1_ASAP7_75t_R u5 (.A(n4), .Y(n5));
  INVx1_ASAP7_75t_R u6 (.A(n5), .Y(n6));
  INVx1_ASAP7_75t_R u7 (.A(n6), .Y(n7));
  INVx1_ASAP7_75t_R u8 (.A(n7), .Y(n8));
  INVx1_ASAP7_75t_R u9 (.A(n8), .Y(n9));
  INVx1_ASAP7_75t_R u10 (.A(n9), .Y(n10));
  INVx1_ASAP7_75t_R u11 (.A(n10), .Y(n11));
  INVx1_ASAP7_75t_R u12 (.A(n11), .Y(n12));
  INVx1_ASAP7_75t_R u13 (.A(n12), .Y(n13));
  INVx1_ASAP7_75t_R u14 (.A(n13), .Y(n14));
  INVx1_ASAP7_75t_R u15 (.A(n14), .Y(n15));
  INVx1_ASAP7_75t_R u16 (.A(n15), .Y(n16));
  INVx1_ASAP7_75t_R u17 (.A(n16), .Y(n17));
  INVx1_ASAP7_75t_R u18 (.A(n17), .Y(n18));
  INVx1_ASAP7_75t_R u19 (.A(n18), .Y(n19));
  INVx1_ASAP7_75t_R u20 (.A(n19), .Y(out));
endmodule

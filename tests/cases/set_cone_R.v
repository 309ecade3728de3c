// SWEPT SET test: a logic cone of alternating NAND3xp33/NOR3xp33 and
// inverters (8 stages, fanout 3 at n3 and n5) feeding a flop's D input; the
// clock held low.  Struck at n1, n4 and n6 (tests/setsetup.test).
module set_cone_R (a, b, clk, q);
  input a, b, clk;
  output q;
  wire n1, n2, n3, n4, n5, n6, n7, n8;
  NAND3xp33_ASAP7_75t_R u1 (.A(a), .B(1'b1), .C(b), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(n2));
  NOR3xp33_ASAP7_75t_R u3 (.A(n2), .B(1'b0), .C(1'b0), .Y(n3));
  INVx1_ASAP7_75t_R d3_0 (.A(n3), .Y(x3_0));
  INVx1_ASAP7_75t_R d3_1 (.A(n3), .Y(x3_1));
  INVx1_ASAP7_75t_R u4 (.A(n3), .Y(n4));
  NAND3xp33_ASAP7_75t_R u5 (.A(n4), .B(1'b1), .C(1'b1), .Y(n5));
  NOR3xp33_ASAP7_75t_R d5_0 (.A(n5), .B(1'b0), .C(1'b0), .Y(x5_0));
  NOR3xp33_ASAP7_75t_R d5_1 (.A(n5), .B(1'b0), .C(1'b0), .Y(x5_1));
  INVx1_ASAP7_75t_R u6 (.A(n5), .Y(n6));
  NOR3xp33_ASAP7_75t_R u7 (.A(n6), .B(1'b0), .C(1'b0), .Y(n7));
  INVx1_ASAP7_75t_R u8 (.A(n7), .Y(n8));
  DFFHQNx1_ASAP7_75t_R ff (.CLK(clk), .D(n8), .QN(q));
endmodule

// SWEPT strike cases (R): INVx1, NAND3xp33 and NOR3xp33 struck at their output, each read by 1, 3 or 6
// receivers (INVx1, NAND3xp33 on A, NOR3xp33 on A, in turn; side inputs non-controlling); a = 0 holds every
// struck output high, a = 1 low.  Sites s<kind><fanout>: si1 si3 si6 (INVx1), sa1.. (NAND3), so1.. (NOR3).
module set_strike_R (a, o);
  input a;
  output o;
  wire si1, si3, ri3_0, ri3_1, ri3_2, si6, ri6_0, ri6_1, ri6_2, ri6_3, ri6_4, ri6_5, sa1, ra1_0, sa3, ra3_0, ra3_1, ra3_2, sa6, ra6_0, ra6_1, ra6_2, ra6_3, ra6_4, ra6_5, so1, ro1_0, so3, ro3_0, ro3_1, ro3_2, so6, ro6_0, ro6_1, ro6_2, ro6_3, ro6_4, ro6_5;
  INVx1_ASAP7_75t_R ui1 (.A(a), .Y(si1));
  INVx1_ASAP7_75t_R ri1_0_i (.A(si1), .Y(o));
  INVx1_ASAP7_75t_R ui3 (.A(a), .Y(si3));
  INVx1_ASAP7_75t_R ri3_0_i (.A(si3), .Y(ri3_0));
  NAND3xp33_ASAP7_75t_R ri3_1_i (.A(si3), .B(1'b1), .C(1'b1), .Y(ri3_1));
  NOR3xp33_ASAP7_75t_R ri3_2_i (.A(si3), .B(1'b0), .C(1'b0), .Y(ri3_2));
  INVx1_ASAP7_75t_R ui6 (.A(a), .Y(si6));
  INVx1_ASAP7_75t_R ri6_0_i (.A(si6), .Y(ri6_0));
  NAND3xp33_ASAP7_75t_R ri6_1_i (.A(si6), .B(1'b1), .C(1'b1), .Y(ri6_1));
  NOR3xp33_ASAP7_75t_R ri6_2_i (.A(si6), .B(1'b0), .C(1'b0), .Y(ri6_2));
  INVx1_ASAP7_75t_R ri6_3_i (.A(si6), .Y(ri6_3));
  NAND3xp33_ASAP7_75t_R ri6_4_i (.A(si6), .B(1'b1), .C(1'b1), .Y(ri6_4));
  NOR3xp33_ASAP7_75t_R ri6_5_i (.A(si6), .B(1'b0), .C(1'b0), .Y(ri6_5));
  NAND3xp33_ASAP7_75t_R ua1 (.A(a), .B(1'b1), .C(1'b1), .Y(sa1));
  INVx1_ASAP7_75t_R ra1_0_i (.A(sa1), .Y(ra1_0));
  NAND3xp33_ASAP7_75t_R ua3 (.A(a), .B(1'b1), .C(1'b1), .Y(sa3));
  INVx1_ASAP7_75t_R ra3_0_i (.A(sa3), .Y(ra3_0));
  NAND3xp33_ASAP7_75t_R ra3_1_i (.A(sa3), .B(1'b1), .C(1'b1), .Y(ra3_1));
  NOR3xp33_ASAP7_75t_R ra3_2_i (.A(sa3), .B(1'b0), .C(1'b0), .Y(ra3_2));
  NAND3xp33_ASAP7_75t_R ua6 (.A(a), .B(1'b1), .C(1'b1), .Y(sa6));
  INVx1_ASAP7_75t_R ra6_0_i (.A(sa6), .Y(ra6_0));
  NAND3xp33_ASAP7_75t_R ra6_1_i (.A(sa6), .B(1'b1), .C(1'b1), .Y(ra6_1));
  NOR3xp33_ASAP7_75t_R ra6_2_i (.A(sa6), .B(1'b0), .C(1'b0), .Y(ra6_2));
  INVx1_ASAP7_75t_R ra6_3_i (.A(sa6), .Y(ra6_3));
  NAND3xp33_ASAP7_75t_R ra6_4_i (.A(sa6), .B(1'b1), .C(1'b1), .Y(ra6_4));
  NOR3xp33_ASAP7_75t_R ra6_5_i (.A(sa6), .B(1'b0), .C(1'b0), .Y(ra6_5));
  NOR3xp33_ASAP7_75t_R uo1 (.A(a), .B(1'b0), .C(1'b0), .Y(so1));
  INVx1_ASAP7_75t_R ro1_0_i (.A(so1), .Y(ro1_0));
  NOR3xp33_ASAP7_75t_R uo3 (.A(a), .B(1'b0), .C(1'b0), .Y(so3));
  INVx1_ASAP7_75t_R ro3_0_i (.A(so3), .Y(ro3_0));
  NAND3xp33_ASAP7_75t_R ro3_1_i (.A(so3), .B(1'b1), .C(1'b1), .Y(ro3_1));
  NOR3xp33_ASAP7_75t_R ro3_2_i (.A(so3), .B(1'b0), .C(1'b0), .Y(ro3_2));
  NOR3xp33_ASAP7_75t_R uo6 (.A(a), .B(1'b0), .C(1'b0), .Y(so6));
  INVx1_ASAP7_75t_R ro6_0_i (.A(so6), .Y(ro6_0));
  NAND3xp33_ASAP7_75t_R ro6_1_i (.A(so6), .B(1'b1), .C(1'b1), .Y(ro6_1));
  NOR3xp33_ASAP7_75t_R ro6_2_i (.A(so6), .B(1'b0), .C(1'b0), .Y(ro6_2));
  INVx1_ASAP7_75t_R ro6_3_i (.A(so6), .Y(ro6_3));
  NAND3xp33_ASAP7_75t_R ro6_4_i (.A(so6), .B(1'b1), .C(1'b1), .Y(ro6_4));
  NOR3xp33_ASAP7_75t_R ro6_5_i (.A(so6), .B(1'b0), .C(1'b0), .Y(ro6_5));
endmodule

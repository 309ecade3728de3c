// SWEPT critical-charge cases (R): INVx1, NAND3xp33 (B = C = 1) and NOR3xp33 (B = C = 0), each output a
// primary output read by no cell (the critical-charge decks load it with a capacitor only); a = 0 holds
// every output high, a = 1 low.
module set_qcrit_R (a, yi, ya, yo);
  input a;
  output yi, ya, yo;
  INVx1_ASAP7_75t_R ui (.A(a), .Y(yi));
  NAND3xp33_ASAP7_75t_R ua (.A(a), .B(1'b1), .C(1'b1), .Y(ya));
  NOR3xp33_ASAP7_75t_R uo (.A(a), .B(1'b0), .C(1'b0), .Y(yo));
endmodule

* SWEPT register-to-register path deck (@FLAVOUR@, @NETLIST_KIND@ netlists)
* launch @FLOP@ ff1 CLK -> QN (@Q_EDGE@), then @CHAIN@, into @FLOP@ ff2 D (@OUT_EDGE@)
* clock slew @CLK_SLEW@ (10-90 %), ff2 output load @LOAD@, corner @CORNER@ @VDD@ V @TEMP@ C
* depends: @DEPENDS@
.include "@MODELS@"

@NETLISTS@

* minbreak and the step: as in seq.sp
.options klu rshunt=1e12 minbreak=1e-15 autostop
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
* one clock for both flops (an ideal clock net): a first edge stores ff1's
* old state, the second launches the new one
VCLK clk 0 PWL(@CLK_PWL@)
* ff1's data: @D_WHAT@
VD d 0 PWL(@D_PWL@)
XFF1 @FF1_NODES@ @FLOP@
* the chain, in -> n1 -> ... -> out, side inputs tied to vdd/vss
@STAGES@
XFF2 @FF2_NODES@ @FLOP@
CLOAD q2 0 @LOAD_F@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@
* operating point check: ff1's output holds the old state before the launch
.meas tran v_in_before FIND v(in) AT=@T_TD@
* arrival at ff2's D: clock threshold crossing of the launch edge -> D crossing
.meas tran arrival TRIG v(clk) VAL=@V_CLK_TH@ RISE=1 TD=@T_TD@ TARG v(out) VAL=@V_OUT_TH@ @OUT_DIR@=1 TD=@T_TD@
.meas tran transition TRIG v(out) VAL=@V_SLEW_FROM@ @OUT_DIR@=1 TD=@T_TD@ TARG v(out) VAL=@V_SLEW_TO@ @OUT_DIR@=1 TD=@T_TD@
* arrival at ff1's output and at each internal node
@NODE_MEAS@
.end

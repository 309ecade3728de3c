* SWEPT flop deck: @CELL@ (@FLAVOUR@, @NETLIST_KIND@ netlist)
* @WHAT@
* clock slew @CLK_SLEW@, data slew @D_SLEW@ (10-90 %), load @LOAD@, corner @CORNER@ @VDD@ V @TEMP@ C
* depends: @DEPENDS@
.include "@MODELS@"

@NETLIST@

* minbreak: the default (5e-5 of the step) let a deck stall at a clock ramp corner
* ("Timestep too small", hold deck at 5 ps slews, TT); 1 fs fixed it (tcq same to 0.003 %)
.options klu rshunt=1e12 minbreak=1e-15 autostop
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
* clock: a first active edge stores the old state, then the edge under test
* (@CLK_WHAT@); linear ramps whose slew-threshold crossing time is the index
* slew times slew_derate (a pulse narrower than a full ramp is a triangle)
VCLK clk 0 PWL(@CLK_PWL@)
* data: @D_WHAT@
VD d 0 PWL(@D_PWL@)
XDUT @DUT_NODES@ @CELL@
CLOAD q 0 @LOAD_F@
* charge meters (as in delay.sp): v(qm_clk), v(qm_d) are the charges drawn
* from the clock and data sources over 1 fF
FQC 0 qm_clk VCLK 1
CQC qm_clk 0 1e-15
RQC qm_clk 0 1e12
FQD 0 qm_d VD 1
CQD qm_d 0 1e-15
RQD qm_d 0 1e12

.tran @TSTEP@ @TSTOP@ 0 @TMAX@
* the stored state just before the edge under test
.meas tran v_q_before FIND v(q) AT=@T_BEFORE@
* clock-to-output delay and output transition of the edge under test
* (crossings after the test edge's ramp begins)
.meas tran tcq TRIG v(clk) VAL=@V_CLK_TH@ RISE=1 TD=@T_TD@ TARG v(q) VAL=@V_Q_TH@ @Q_DIR@=1 TD=@T_TD@
.meas tran transition TRIG v(q) VAL=@V_SLEW_FROM@ @Q_DIR@=1 TD=@T_TD@ TARG v(q) VAL=@V_SLEW_TO@ @Q_DIR@=1 TD=@T_TD@
* pin charges over the clock's test ramp, its falling ramp and the data ramp
.meas tran qc_r0 FIND v(qm_clk) AT=@T_CR0@
.meas tran qc_r1 FIND v(qm_clk) AT=@T_CR1@
.meas tran qc_f0 FIND v(qm_clk) AT=@T_CF0@
.meas tran qc_f1 FIND v(qm_clk) AT=@T_CF1@
.meas tran qd_0 FIND v(qm_d) AT=@T_D0@
.meas tran qd_1 FIND v(qm_d) AT=@T_D1@
@FINAL_MEAS@
.end

* SWEPT strike deck: @CELL@ (@FLAVOUR@, @NETLIST_KIND@ netlist), corner @CORNER@ @VDD@ V @TEMP@ C
* output @OUT@ held @STATE@ by inputs @SIDE@; load @LOAD@
* strike @STRIKE@: I(t) = I0 (exp(-t/tau_fall) - exp(-t/tau_rise)), I0 = @I0@ A,
* tau_rise @TAU_RISE@ s, tau_fall @TAU_FALL@ s, Q = I0 (tau_fall - tau_rise) = @Q@ C,
* driving the node @DIRECTION@ (away from its held value)
* depends: @DEPENDS@
.include "@MODELS@"

@NETLIST@

.options klu rshunt=1e12
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
XDUT @DUT_NODES@ @CELL@
CLOAD out 0 @LOAD_F@
* the strike: current from node @FROM@ to node @TO@, through a 0 V sense
* source whose current is integrated to check the injected charge
ISTRIKE @FROM@ strike EXP(0 @I0@ @T_STRIKE@ @TAU_RISE@ @T_STRIKE@ @TAU_FALL@)
VSENSE strike @TO@ 0
@RECEIVERS@
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
* operating point check: the output level before the strike begins
.meas tran v_out_initial FIND v(out) AT=@T_CHECK@
.meas tran v_peak @PEAK@ v(out) FROM=@T_STRIKE@ TO=@TSTOP@
.meas tran q_sim INTEG i(VSENSE) FROM=0 TO=@TSTOP@
.meas tran v_out_final FIND v(out) AT=@T_FINAL@
* the transient's width at VDD/2 (present only when the output flips)
.meas tran t_half_1 WHEN v(out)=@V_HALF@ CROSS=1
.meas tran t_half_2 WHEN v(out)=@V_HALF@ CROSS=2
* the slopes of its edges: crossings of 40 % and 60 % of VDD (present when passed)
.meas tran t_40_1 WHEN v(out)=@V_40@ CROSS=1
.meas tran t_40_2 WHEN v(out)=@V_40@ CROSS=2
.meas tran t_60_1 WHEN v(out)=@V_60@ CROSS=1
.meas tran t_60_2 WHEN v(out)=@V_60@ CROSS=2
.end

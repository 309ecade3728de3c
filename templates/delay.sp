* SWEPT delay deck: @CELL@ (@FLAVOUR@, @NETLIST_KIND@ netlist)
* arc @PIN@ @IN_EDGE@ -> @OUT@ @OUT_EDGE@, side inputs @SIDE@
* index slew @SLEW@ (10-90 %), load @LOAD@, corner @CORNER@ @VDD@ V @TEMP@ C
* depends: @DEPENDS@
.include "@MODELS@"

@NETLIST@

.options klu rshunt=1e12 autostop
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
* switching input: linear ramp whose slew-threshold crossing time equals the
* index slew times slew_derate (full 0-100 % ramp = that / threshold span)
VIN in 0 PWL(0 @V_START@ @T_START@ @V_START@ @T_END@ @V_FINAL@)
XDUT @DUT_NODES@ @CELL@
CLOAD out 0 @LOAD_F@
* charge meter: v(qmeter) is the charge drawn from VIN over 1 fF (an INTEG
* .meas would keep autostop from ending the run); RQ only gives a DC path
FQ 0 qmeter VIN 1
CQ qmeter 0 1e-15
RQ qmeter 0 1e12

.tran @TSTEP@ @TSTOP@ 0 @TMAX@
* operating point check: output level just before the input moves
.meas tran v_out_initial FIND v(out) AT=@T_START@
.meas tran delay TRIG v(in) VAL=@V_IN_TH@ @IN_DIR@=1 TARG v(out) VAL=@V_OUT_TH@ @OUT_DIR@=1
.meas tran transition TRIG v(out) VAL=@V_SLEW_FROM@ @OUT_DIR@=1 TARG v(out) VAL=@V_SLEW_TO@ @OUT_DIR@=1
* charge into the input pin while the input ramps (pin capacitance = q / swing)
.meas tran q_start FIND v(qmeter) AT=@T_START@
.meas tran q_end FIND v(qmeter) AT=@T_END@
.end

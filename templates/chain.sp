* SWEPT path deck: a chain of @NSTAGES@ cells (@FLAVOUR@, @NETLIST_KIND@ netlists)
* stages: @CHAIN@
* input @IN_EDGE@ -> output @OUT_EDGE@; input slew @SLEW@ (10-90 %), load @LOAD@
* corner @CORNER@ @VDD@ V @TEMP@ C
* depends: @DEPENDS@
.include "@MODELS@"

@NETLISTS@

.options klu rshunt=1e12 autostop
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
* primary input: linear ramp whose slew-threshold crossing time equals the
* given slew times slew_derate (full 0-100 % ramp = that / threshold span)
VIN in 0 PWL(0 @V_START@ @T_START@ @V_START@ @T_END@ @V_FINAL@)
* the chain, in -> n1 -> ... -> out, side inputs tied to vdd/vss
@STAGES@
CLOAD out 0 @LOAD_F@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@
* operating point check: input and output levels just before the input moves
.meas tran v_in_initial FIND v(in) AT=@T_START@
.meas tran v_out_initial FIND v(out) AT=@T_START@
* path delay: input threshold crossing -> output threshold crossing
.meas tran delay TRIG v(in) VAL=@V_IN_TH@ @IN_DIR@=1 TARG v(out) VAL=@V_OUT_TH@ @OUT_DIR@=1
* arrival at each internal node (threshold crossing after the input's)
@NODE_MEAS@
* input slew as applied and the last stage's output transition (slew thresholds)
.meas tran in_slew TRIG v(in) VAL=@V_IN_SLEW_FROM@ @IN_DIR@=1 TARG v(in) VAL=@V_IN_SLEW_TO@ @IN_DIR@=1
.meas tran transition TRIG v(out) VAL=@V_SLEW_FROM@ @OUT_DIR@=1 TARG v(out) VAL=@V_SLEW_TO@ @OUT_DIR@=1
.end

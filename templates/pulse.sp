* SWEPT pulse deck: @CELL@ (@FLAVOUR@, @NETLIST_KIND@ netlist)
* arc @PIN@ -> @OUT@, side inputs @SIDE@; input pulse @POLARITY@ (@SHAPE@)
* width at VDD/2 @WIDTH@, edge @SLEW@ (10-90 %), load @LOAD@
* corner @CORNER@ @VDD@ V @TEMP@ C
* depends: @DEPENDS@
.include "@MODELS@"

@NETLIST@

.options klu rshunt=1e12
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
* the input pulse: edges of fixed slope (10-90 % = the edge above), crossing
* VDD/2 at T_LEAD and T_LEAD + width; a pulse narrower than its full ramp is
* a triangle of the same slopes that turns before the rail
VIN in 0 PWL(@PWL@)
XDUT @DUT_NODES@ @CELL@
CLOAD out 0 @LOAD_F@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@
* operating point check: input and output levels before the pulse
.meas tran v_in_initial FIND v(in) AT=@T_CHECK@
.meas tran v_out_initial FIND v(out) AT=@T_CHECK@
* how far the output moves (search margin: past VDD/2 or not)
.meas tran v_ext @EXT@ v(out) FROM=@T_START@ TO=@TSTOP@
* the input width as applied, and the output crossings of VDD/2 (present only
* when the output flips; a third crossing would be a second pulse)
.meas tran t_in_1 WHEN v(in)=@V_HALF@ CROSS=1
.meas tran t_in_2 WHEN v(in)=@V_HALF@ CROSS=2
.meas tran t_out_1 WHEN v(out)=@V_HALF@ CROSS=1
.meas tran t_out_2 WHEN v(out)=@V_HALF@ CROSS=2
.meas tran t_out_3 WHEN v(out)=@V_HALF@ CROSS=3
.meas tran v_out_final FIND v(out) AT=@T_FINAL@
.end

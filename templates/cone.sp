* SWEPT cone deck: module @TOP@ of @VERILOG@ (@FLAVOURS@, extracted netlists)
* @NINST@ instances; site @SITE@: @STIMULUS_TEXT@
* corner @CORNER@ @VDD@ V @TEMP@ C
* depends: @DEPENDS@
.include "@MODELS@"

@NETLISTS@

.options klu rshunt=1e12
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
* primary inputs held at their DC values (the site, if an input, pulses)
@INPUTS@
* the instances of the netlist, ports connected by name; constants to the rails
@INSTANCES@
* the stimulus at the site
@STIMULUS@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@
* operating point of every net of the cone before the stimulus
@DC_MEAS@
* VDD/2 crossings of every net of the cone (present only where they happen)
@CROSS_MEAS@
.end

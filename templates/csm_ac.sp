* SWEPT CSM AC deck: @CELL@ (@FLAVOUR@, extracted netlist), stage from pin @PIN@ to @OUT@
* side inputs @SIDE@; internal node: @INT_TEXT@
* corner @CORNER@ @VDD@ V @TEMP@ C
* bias axes (V): @AXES_TEXT@
* capacitance matrix C(r,c) = -Im(I_r)/(2 pi f) with terminal c excited, at
* f = @FREQ@ Hz (quasi-static: the same at 10 MHz, 100 MHz and 1 GHz); one
* copy of the cell per excited terminal, so one AC run gives every column.
* writes ac.txt: bias voltages, then C(r,c) row by row (@TERMS@)
* depends: @DEPENDS@
.include "@MODELS@"

@NETLIST@

.options klu rshunt=1e12
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
@COPIES@

.control
option numdgt=8
@LOOPS@
quit
.endc
.end

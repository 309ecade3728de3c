* SWEPT CSM DC deck: @CELL@ (@FLAVOUR@, extracted netlist), stage from pin @PIN@ to @OUT@
* side inputs @SIDE@; internal node: @INT_TEXT@
* corner @CORNER@ @VDD@ V @TEMP@ C
* axes (V): @AXES_TEXT@
* writes dc.txt: one row per point, output voltage first, then the currents
* @COLUMNS@ (a source's current is what the cell drives into that node)
* depends: @DEPENDS@
.include "@MODELS@"

@NETLIST@

.options klu rshunt=1e12
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
* every terminal of the stage is held by a source: DC operating points only
@SOURCES@
XDUT @DUT_NODES@ @SUBCKT@

.control
set appendwrite
set wr_singlescale
option numdgt=8
* outer axes by alter, the output axis by dc sweeps (one per uniform segment)
@LOOPS@
quit
.endc
.end

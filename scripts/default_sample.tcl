# Default sample: the ten cell kinds (the eight SET kinds plus BUFx2 and
# NAND2xp5, which Yosys's ABC needs) in the R flavour at TT, extracted
# netlists: delays, critical charge under the default strike, and the SET
# data of the waveform model (the model that passes its gates): the stage
# tables of every arc state of the single-stage kinds, in the Liberty
# (-ccsn), and the output-width tables with their filtering edges, checked
# against fresh ngspice (write_set_tables; what misses is left out and
# listed in the .leftout file beside it).  The edge models' tables are a
# comparison (propagate_set -model transfer|paper), not written here.
# Usage: swept scripts/default_sample.tcl OUTDIR
set outdir [expr {[llength $argv] ? [lindex $argv 0] : "build/lib"}]
read_kit
define_corner TT -models TT
foreach kind {INVx1 INVx4 NAND3xp33 NOR3xp33 AOI21xp5 OAI22xp5 MAJIxp5 XOR2xp5 BUFx2 NAND2xp5} {
    define_cell $kind -flavour R
}
define_strike finfet7
char_run -what {delay qcrit}
# The stage tables of every arc state of the single-stage kinds (what
# char_run -what csm does), characterised by write_set_tables on demand: a
# stage whose decks fail every solver fallback is not built, and the
# .leftout file names it with the deck, where char_run would stop.
write_set_tables $outdir/swept_set_R_TT_0p70V_25C.set -corner TT -flavour R
puts "wrote $outdir/swept_set_R_TT_0p70V_25C.set and $outdir/swept_set_R_TT_0p70V_25C.set.leftout"
set name [write_lib $outdir/swept_R_TT_0p70V_25C.lib -corner TT -ccsn]
puts "wrote $outdir/$name.lib"
report_accuracy -file $outdir/accuracy_R_TT.txt
report_qcrit -corner TT -tsv $outdir/qcrit_R_TT.tsv -png $outdir/qcrit_R_TT.png

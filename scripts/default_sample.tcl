# Default sample: the ten cell kinds (the eight SET kinds plus BUFx2 and
# NAND2xp5, which Yosys's ABC needs) in the R flavour at TT, extracted
# netlists: delays, critical charge under the default strike, and the SET
# tables (filtering edges, width transfer, strike widths) of the surrogate.
# Usage: swept scripts/default_sample.tcl OUTDIR
set outdir [expr {[llength $argv] ? [lindex $argv 0] : "build/lib"}]
read_kit
define_corner TT -models TT
foreach kind {INVx1 INVx4 NAND3xp33 NOR3xp33 AOI21xp5 OAI22xp5 MAJIxp5 XOR2xp5 BUFx2 NAND2xp5} {
    define_cell $kind -flavour R
}
define_strike finfet7
char_run
set name [write_lib $outdir/swept_R_TT_0p70V_25C.lib -corner TT]
puts "wrote $outdir/$name.lib"
write_set_tables $outdir/swept_set_R_TT_0p70V_25C.set -corner TT -flavour R
puts "wrote $outdir/swept_set_R_TT_0p70V_25C.set"
report_accuracy -file $outdir/accuracy_R_TT.txt
report_qcrit -corner TT -tsv $outdir/qcrit_R_TT.tsv -png $outdir/qcrit_R_TT.png

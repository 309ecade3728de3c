# Accuracy of every cell (10 kinds x R/L/SL) against the shipped tables of one
# model corner at its nominal supply, extracted and plain netlists.
# Usage: swept scripts/full_report.tcl OUTDIR [TT|FF|SS]
set outdir [expr {[llength $argv] ? [lindex $argv 0] : "reports"}]
set models [expr {[llength $argv] > 1 ? [lindex $argv 1] : "TT"}]
read_kit
define_corner $models -models $models
foreach flavour {R L SL} {
    foreach netlist {extracted plain} {
        foreach kind {INVx1 INVx4 NAND3xp33 NOR3xp33 AOI21xp5 OAI22xp5 MAJIxp5 XOR2xp5 BUFx2 NAND2xp5} {
            define_cell $kind -flavour $flavour -netlist $netlist
        }
    }
}
char_run
report_accuracy -corner $models -file $outdir/accuracy_$models.txt

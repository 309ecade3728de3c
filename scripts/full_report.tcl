# Accuracy of every cell (10 kinds x R/L/SL) against the shipped TT tables,
# extracted and plain netlists.  Usage: swept scripts/full_report.tcl OUTDIR
set outdir [expr {[llength $argv] ? [lindex $argv 0] : "reports"}]
read_kit
define_corner TT -models TT
foreach flavour {R L SL} {
    foreach netlist {extracted plain} {
        foreach kind {INVx1 INVx4 NAND3xp33 NOR3xp33 AOI21xp5 OAI22xp5 MAJIxp5 XOR2xp5 BUFx2 NAND2xp5} {
            define_cell $kind -flavour $flavour -netlist $netlist
        }
    }
}
set t0 [clock seconds]
char_run
report_accuracy -file $outdir/accuracy_TT.txt

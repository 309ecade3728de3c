# The committed TT samples: one library per flavour, extracted netlists.
# Usage: swept scripts/samples.tcl OUTDIR
set outdir [expr {[llength $argv] ? [lindex $argv 0] : "samples"}]
read_kit
define_corner TT -models TT
foreach flavour {R L SL} {
    foreach kind {INVx1 INVx4 NAND3xp33 NOR3xp33 AOI21xp5 OAI22xp5 MAJIxp5 XOR2xp5 BUFx2 NAND2xp5} {
        define_cell $kind -flavour $flavour
    }
}
char_run
foreach flavour {R L SL} {
    set name [write_lib $outdir/swept_${flavour}_TT_0p70V_25C.lib -corner TT -flavour $flavour]
    puts "wrote $outdir/$name.lib"
}

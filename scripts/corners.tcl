# All 18 libraries: 10 cell kinds x R/L/SL x TT/FF/SS at nominal supply and at
# the reduced supply (0.5 V), extracted netlists.
# Usage: swept scripts/corners.tcl OUTDIR
set outdir [expr {[llength $argv] ? [lindex $argv 0] : "build/libs"}]
read_kit
foreach m {TT FF SS} {
    define_corner $m -models $m
    define_corner ${m}_lv -models $m -reduced
}
foreach flavour {R L SL} {
    foreach kind {INVx1 INVx4 NAND3xp33 NOR3xp33 AOI21xp5 OAI22xp5 MAJIxp5 XOR2xp5 BUFx2 NAND2xp5} {
        define_cell $kind -flavour $flavour
    }
}
char_run
file mkdir $outdir
foreach corner [::swept::kit::corner_names] {
    foreach flavour {R L SL} {
        set name [::swept::libwrite::lib_name $flavour [::swept::kit::corner $corner]]
        write_lib $outdir/$name.lib -corner $corner -flavour $flavour
        puts "wrote $outdir/$name.lib"
    }
}

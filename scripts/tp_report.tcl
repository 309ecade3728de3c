# What a reduced supply does to tp_LH (cell_rise) and tp_HL (cell_fall), per
# cell kind and flavour, read back from SWEPT's own libraries at one point:
# input slew 20 ps, load 2.88 fF (on the grid of x1, xp33 and x4 cells).
# Usage: swept scripts/tp_report.tcl OUT LIBDIR MODELS
lassign $argv out libdir models
set models [expr {$models eq "" ? "TT" : $models}]
set slew 20.0
set load 2.88
read_kit
set nominal [::swept::kit::header [lindex [::swept::kit::lib_files R $models] 0]]
set L {}
lappend L "tp_LH = cell_rise, tp_HL = cell_fall of each cell's first arc (kit order), slew $slew ps, load $load fF,"
lappend L "interpolated from SWEPT's $models libraries as OpenSTA does; diff = tp_LH - tp_HL (drives pulse broadening)."
lappend L [format "%-10s %-3s | %8s %8s %8s | %8s %8s %8s | %s" kind fl "LH nom" "HL nom" "diff" "LH 0.5V" "HL 0.5V" "diff" "LH/HL ratio nom -> 0.5V"]
foreach kind {INVx1 INVx4 NAND3xp33 NOR3xp33 AOI21xp5 OAI22xp5 MAJIxp5 XOR2xp5 BUFx2 NAND2xp5} {
    foreach fl {R L SL} {
        set row {}
        set ok 1
        foreach vdd [list [dict get $nominal nom_voltage] 0.5] {
            set c [dict create models $models vdd $vdd temp [dict get $nominal nom_temperature]]
            set f [file join $libdir [::swept::libwrite::lib_name $fl $c].lib]
            if {![file exists $f]} { set ok 0; break }
            set lib [::swept::lib::read_library $f]
            set cell [::swept::lib::group $lib cell ${kind}_ASAP7_75t_$fl]
            set t [lindex [::swept::lib::groups [lindex [lmap p [::swept::lib::groups $cell pin] {
                expr {[::swept::lib::attr $p direction] eq "output" ? $p : [continue]}}] 0] timing] 0]
            foreach k {cell_rise cell_fall} {
                set tab [::swept::lib::timing_table $t $k]
                lappend row [::swept::interp::table2 [dict get $tab index_1] [dict get $tab index_2] [dict get $tab values] $slew $load]
            }
        }
        if {!$ok} continue
        lassign $row lh hl lh5 hl5
        lappend L [format "%-10s %-3s | %8.2f %8.2f %+8.2f | %8.2f %8.2f %+8.2f | %.2f -> %.2f" $kind $fl \
            $lh $hl [expr {$lh-$hl}] $lh5 $hl5 [expr {$lh5-$hl5}] [expr {$lh/$hl}] [expr {$lh5/$hl5}]]
    }
}
file mkdir [file dirname $out]
set f [open $out w]
puts $f [join $L \n]
close $f
puts [join $L \n]

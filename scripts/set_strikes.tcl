# Strikes into struck nodes by the waveform model against ngspice playback of
# the same netlist (tests/cases/set_strike_R.v: INVx1, NAND3xp33 and NOR3xp33
# read by 1, 3 and 6 gates, held high and low; 1.1 to 10 x the node's critical
# charge), and the model's critical charge against SWEPT's critical-charge
# search (tests/cases/set_qcrit_R.v, three capacitive loads), R at TT and at
# TT 0.5 V.
#   bin/swept scripts/set_strikes.tcl OUT
set out [expr {[llength $argv] ? [lindex $argv 0] : "reports/strikes.txt"}]
set cases [file join $::swept::home tests cases]
read_kit
define_corner TT -models TT
define_corner TT_lv -models TT -reduced
define_strike finfet7
foreach k {INVx1 NAND3xp33 NOR3xp33} { define_cell $k -flavour R }
set t0 [clock milliseconds]
set L {}
lappend L "Strikes by the waveform model (per-stage current sources, the strike's current injected at the node)"
lappend L "against ngspice playback of the same netlist; R flavour.  Widths at VDD/2; near the edge = a width < 3 tp"
lappend L "of the net's driver (5 ps edge, the net's load)."
foreach corner {TT TT_lv} {
    set rows [::swept::setproof::strikes [file join $cases set_strike_R.v] set_strike_R $corner \
        {si1 si3 si6 sa1 sa3 sa6 so1 so3 so6} {1.1 1.5 2 3 5 7 10} {high low}]
    lassign $::swept::wave::proven plo phi
    set rin [lmap r $rows {expr {[dict get $r proven] ? $r : [continue]}}]
    set rout [lmap r $rows {expr {[dict get $r proven] ? [continue] : $r}}]
    lappend L "" "$corner ([format %.2f [dict get [::swept::kit::corner $corner] vdd]] V): 9 struck nodes x 2 states x 7 charges"
    lappend L "  within the proven range ($plo-$phi x qcrit):"
    foreach l [split [::swept::setproof::strike_summary [::swept::setproof::strike_errors $rin]] \n] { lappend L "    $l" }
    lappend L "  past it ([join [lsort -real -unique [lmap r $rout {dict get $r ratio}]] {, }] x qcrit; propagate_set refuses them, SWEPT-WAVE-8; measured here):"
    foreach l [split [::swept::setproof::strike_summary [::swept::setproof::strike_errors $rout]] \n] { lappend L "    $l" }
    lappend L "  per charge and role: every width in both (|error|), widths >= 3 tp (relative), near the edge (< 3 tp, absolute)"
    set keys {}
    foreach r $rows { lappend keys [list [dict get $r ratio] [dict get $r role]] }
    foreach k [lsort -unique -command {apply {{a b} {
        set d [expr {[lindex $a 0] - [lindex $b 0]}]
        expr {$d < 0 ? -1 : ($d > 0 ? 1 : [string compare [lindex $a 1] [lindex $b 1]])}
    }}} $keys] {
        lassign $k ratio role
        set sel [lmap r $rows {expr {[dict get $r ratio] == $ratio && [dict get $r role] eq $role ? $r : [continue]}}]
        set v {}
        foreach r $sel {
            if {[dict get $r w_sim] > 0 && [dict get $r w_model] > 0} { lappend v [expr {abs([dict get $r w_model] - [dict get $r w_sim])}] }
        }
        if {![llength $v]} continue
        set e [::swept::setproof::strike_errors $sel]
        lappend L [format "    %-8s at %4s x qcrit %3d widths: median |error| %.2f ps, worst %.2f ps; >= 3 tp %3d, worst %.2f %%; < 3 tp %3d, worst %.2f ps" \
            $role $ratio [llength $v] [::swept::report::median $v] [tcl::mathfunc::max {*}$v] \
            [dict get $e n_rel] [expr {100 * [dict get $e worst_rel]}] [dict get $e n_near] [dict get $e worst_near]]
    }
    set q [::swept::setproof::qcrit_compare [file join $cases set_qcrit_R.v] set_qcrit_R $corner {0.72 2.88 11.52}]
    set worst 0.0
    set errs {}
    foreach r $q {
        set x [expr {[dict get $r q_model] / [dict get $r q_search] - 1}]
        lappend errs [expr {abs($x)}]
        if {abs($x) > abs($worst)} { set worst $x; set at "[dict get $r cell] [dict get $r state] [dict get $r load] fF: model [format %.4f [dict get $r q_model]], search [format %.4f [dict get $r q_search]] fC" }
    }
    lappend L [format "  critical charge, model vs SWEPT's search: %d cases, median %.2f %%, worst %+.2f %% (%s)" \
        [llength $q] [expr {100 * [::swept::report::median $errs]}] [expr {100 * $worst}] $at]
}
lappend L "" "took [format %.1f [expr {([clock milliseconds] - $t0) / 60000.0}]] min"
::swept::write_text $out "[join $L \n]\n"
puts [join $L \n]

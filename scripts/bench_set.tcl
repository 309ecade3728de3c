# Bench of the SET surrogate: every stage of every proof chain (R, TT) by the
# surrogate against ngspice playing back the same chains, one core each; and
# the ngspice runs it took per cell to fit k.
#   bin/swept scripts/bench_set.tcl OUT
set out [expr {[llength $argv] ? [lindex $argv 0] : "reports/bench_set.txt"}]
read_kit
define_corner TT -models TT
define_strike finfet7
set chains {inv1_l1 inv1_l3 inv4_l1 inv4_l3 nn_l1 nn_l3}
set b [::swept::setproof::bench [file join $::swept::home tests cases chains] R TT $chains]
set L {}
lappend L "SET surrogate bench (R, TT; [dict get $b cases] chain cases of tests/cases/chains, [dict get $b stages] stages; one core each)"
lappend L [format "surrogate (transfer model, all cases): %.4f s per evaluation" [dict get $b surrogate_s]]
lappend L [format "ngspice playback of the same cases:    %.1f s" [dict get $b ngspice_s]]
lappend L [format "ratio: %.0fx" [dict get $b ratio]]
lappend L ""
lappend L "ngspice runs per cell to fit k (filtering-edge searches: 2 polarities x 5 edges x 4 loads per arc):"
foreach kind {INVx1 NAND3xp33 NOR3xp33 INVx4} {
    set key ${kind}_ASAP7_75t_R/extracted
    set runs 0
    set n 0
    foreach a [dict get [::swept::setchar::result $key TT] arcs] {
        foreach row [dict get $a runs] { foreach v $row { incr runs $v; incr n } }
    }
    lappend L [format "  %-10s %5d runs over %3d searches (%.1f per search); the transfer table adds %d" $kind $runs $n \
        [expr {double($runs) / $n}] [expr {$n * [llength $::swept::setchar::ratios]}]]
}
::swept::write_text $out "[join $L \n]\n"
puts [join $L \n]

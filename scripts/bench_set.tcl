# Bench of the SET surrogate: every stage of every proof chain (R, TT) by the
# surrogate (transfer and waveform models) against ngspice playing back the
# same chains, one core each; the ngspice runs it took per cell to fit k and
# to characterise the stage tables; a cold propagate_set with each model.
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
lappend L [format "waveform model (all cases, one csmsim run): %.3f s per evaluation; ratio %.0fx (Garg/Khatri's figure: 275x)" \
    [dict get $b waveform_s] [dict get $b waveform_ratio]]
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
lappend L ""
lappend L "decks per cell: the waveform model's stage tables (one DC and one AC deck per stage: pin and side-input state)"
lappend L "against the transfer model's SET tables (filtering edges, width transfer, strike widths):"
foreach kind {INVx1 NAND3xp33 NOR3xp33 INVx4} {
    set key ${kind}_ASAP7_75t_R/extracted
    set sts [::swept::csm::cell_stages [list $key]]
    set n3 [llength [lmap st $sts {expr {[dict get $st int_net] ne "" ? 1 : [continue]}}]]
    set runs 0
    foreach a [dict get [::swept::setchar::result $key TT] arcs] {
        foreach row [dict get $a runs] { foreach v $row { incr runs $v } }
        incr runs [expr {[llength [concat {*}[dict get $a runs]]] * [llength $::swept::setchar::ratios]}]
    }
    lappend L [format "  %-10s %2d stages (%d with an internal node): %3d decks; SET tables: %5d decks before the strike widths" \
        $kind [llength $sts] $n3 [expr {2 * [llength $sts]}] $runs]
}
# A cold propagate_set (empty work folder) on the mixed chain, each model:
# decks and wall time, in a process of its own.
lappend L ""
lappend L "cold propagate_set on tests/cases/chains/chain_mixed_R.v (10 cells; empty work folder; JOBS=[::swept::runner::jobs]):"
foreach model {transfer waveform} {
    set w [file join [::swept::kit::work bench] cold_$model]
    file delete -force $w
    file mkdir $w
    set scr [file join $w run.tcl]
    ::swept::write_text $scr "read_kit -work [list $w]\ndefine_corner TT -models TT\ndefine_strike finfet7\n\
propagate_set -verilog [list [file join $::swept::home tests cases chains chain_mixed_R.v]] -top chain_mixed_R -corner TT -site in -width 40 -polarity rise -model $model\n\
puts \"STATS \[runner_stats\]\"\n"
    set t0 [clock milliseconds]
    set res [exec [file join $::swept::home bin swept] $scr 2>@1]
    set el [expr {([clock milliseconds] - $t0) / 1000.0}]
    regexp {STATS (.*)} $res - st
    lappend L [format "  %-9s %6d decks (%d ngspice runs), %.1f min" $model [dict get $st decks] [dict get $st ngspice_runs] [expr {$el / 60.0}]]
    file delete -force $w
}
::swept::write_text $out "[join $L \n]\n"
puts [join $L \n]

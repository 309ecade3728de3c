# Checks of the full critical-charge set (from the cache after libs-all):
# playback at 0.99 Q / 1.01 Q with fresh decks, the simulator's charge against
# the analytic one, and physical sanity.  Usage: swept scripts/qcrit_check.tcl OUT
set out [expr {[llength $argv] ? [lindex $argv 0] : "reports/qcrit_check.txt"}]
source [file join [file dirname [info script]] full_set.tcl]
char_run -what qcrit
set res [::swept::qcrit::all_results]
set t0 [clock milliseconds]
set bad [::swept::qcrit::playback $res 0.01]
set pt [expr {([clock milliseconds] - $t0) / 1000.0}]
set worst 0
foreach r $res {
    set j [::swept::qcrit::job $r [dict get $r qcrit]]
    set e [expr {abs([dict get $r q_sim] - [::swept::qcrit::q_analytic $j]) / [::swept::qcrit::q_analytic $j]}]
    if {$e > $worst} { set worst $e }
}
lassign [::swept::qcrit::sanity $res] sbad stext
set runs [lmap r $res {dict get $r runs}]
set L {}
lappend L "Critical charge checks over [llength $res] cases (10 kinds x R/L/SL x TT/FF/SS x nominal/0.5 V,"
lappend L "every input state holding the output high or low, loads $::swept::qcrit::loads fF, strike finfet7 2/10 ps)"
lappend L "playback: fresh decks at 0.99 Q and 1.01 Q: [expr {[llength $res] - [llength $bad]}] of [llength $res] below/above VDD/2 ([format %.0f $pt] s)"
foreach b [lrange $bad 0 9] { lappend L "  FAIL $b" }
lappend L "simulated vs analytic charge: worst [format %.4f [expr {100*$worst}]] % (bound 1 %)"
lappend L "runs per case: mean [format %.2f [expr {[::tcl::mathop::+ {*}$runs] / double([llength $runs])}]], max [tcl::mathfunc::max {*}$runs] (method $::swept::qcrit::method, resolution [expr {100*$::swept::qcrit::resolution}] %)"
lappend L "sanity: $stext"
foreach b [lrange $sbad 0 19] { lappend L "  FAIL $b" }
set f [open $out w]
puts $f [join $L \n]
close $f
puts [join $L \n]
if {[llength $bad] || [llength $sbad] || $worst > 0.01} {
    ::swept::fail QC-8 "critical-charge checks failed (see $out)"
}

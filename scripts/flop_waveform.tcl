# How much of the flop's difference from the shipped SEQ tables is the input
# waveform?  The kit's tables were made with the header's
# normalized_driver_waveform (PreDriver20.5); SWEPT drives linear ramps.  At
# the points where SWEPT differs most (slow slews), the same decks and
# searches are run with the driver waveform's shape and compared.
# Usage: swept scripts/flop_waveform.tcl REPORT [FLAVOUR]
lassign $argv report flavour
if {$report eq ""} { set report reports/flop_waveform.txt }
if {$flavour eq ""} { set flavour R }
read_kit
define_corner TT -models TT
set key [define_cell DFFHQNx1 -flavour $flavour]
char_run -what delay -corners TT
set cell [::swept::arcs::cell $key]
set res [::swept::arcs::result $key TT]
lassign [::swept::kit::ref_cell [dict get $cell name] $flavour TT] f refcell
set ref [lindex [::swept::seq::flops [list $refcell] [dict get [::swept::kit::header $f] templates]] 0]
set ts 1e-12
set L [list "DFFHQNx1_$flavour at TT: SWEPT with linear ramps (ramp), with the kit's driver waveform (predriver), and the shipped table" ""]
# Clock-to-output at the smallest load over the clock slews.
set G [dict get $res grids]
set slews [dict get $G delay index_1]
set load [lindex [dict get $G delay index_2] 0]
set ps {}
foreach s $slews {
    foreach qe {rise fall} {
        lappend ps [dict create cell $cell corner TT type tcq slew_c $s slew_d [lindex $slews 0] load $load \
            d_new [::swept::seq::data_for $cell [expr {$qe eq "rise"}]] q_edge $qe]
    }
}
set out {}
foreach wf {ramp predriver} {
    set ::swept::seq::waveform $wf
    dict set out $wf [::swept::runner::run [lmap p $ps {::swept::seq::job $p}] "waveform check ($wf): clock-to-output"]
}
lappend L [format "%-22s %8s %8s %10s %8s %10s" "clock-to-output" "slew" "shipped" "ramp" "err %" "predriver" ]
foreach p $ps r [dict get $out ramp] d [dict get $out predriver] {
    set kind cell_[dict get $p q_edge]
    set t [dict get $ref tcq $kind]
    set sh [lindex [dict get $t values] [lsearch -real [dict get $t index_1] [dict get $p slew_c]] [lsearch -real [dict get $t index_2] $load]]
    set a [expr {[dict get $r tcq] / $ts}]
    set b [expr {[dict get $d tcq] / $ts}]
    lappend L [format "%-22s %8g %8.2f %10.2f %+8.2f %10.2f %+8.2f" "$kind load=$load" [dict get $p slew_c] $sh $a \
        [expr {100 * ($a - $sh) / $sh}] $b [expr {100 * ($b - $sh) / $sh}]]
}
# Setup and hold at the points of largest difference (and one fast point).
set picks {{setup rise 0 6} {setup fall 2 6} {setup rise 0 0} {hold rise 6 0} {hold fall 4 6} {hold fall 0 0}}
set con [dict get $G constraint]
set probs {}
foreach p [dict get [::swept::seq::problems $cell TT] cons] {
    foreach k $picks {
        lassign $k type de di ci
        if {[dict get $p type] eq $type && [dict get $p d_edge] eq $de && [dict get $p at] eq [list $di $ci]} { lappend probs $p }
    }
}
set found {}
foreach wf {ramp predriver} {
    set ::swept::seq::waveform $wf
    set refd [::swept::seq::with_refs $probs "waveform check ($wf): relaxed decks"]
    dict set found $wf [::swept::seq::search $refd "waveform check ($wf)"]
}
set ::swept::seq::waveform ramp
lappend L "" [format "%-22s %8s %8s %8s %10s %8s %10s %8s" "constraint" "d_slew" "clk_slew" "shipped" "ramp" "diff" "predriver" "diff"]
foreach a [dict get $found ramp] b [dict get $found predriver] {
    set type [dict get $a type]
    set de [dict get $a d_edge]
    set t [dict get $ref constraints $type $de]
    set sh [lindex [dict get $t values] [lsearch -real [dict get $t d_slews] [dict get $a slew_d]] [lsearch -real [dict get $t clk_slews] [dict get $a slew_c]]]
    set va [expr {[dict get $a value] / $ts}]
    set vb [expr {[dict get $b value] / $ts}]
    lappend L [format "%-22s %8g %8g %8.2f %10.2f %+8.2f %10.2f %+8.2f" "$type D $de" [dict get $a slew_d] [dict get $a slew_c] \
        $sh $va [expr {$va - $sh}] $vb [expr {$vb - $sh}]]
}
::swept::write_text $report "[join $L \n]\n"
puts [join $L \n]

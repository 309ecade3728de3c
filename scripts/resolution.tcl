# The delay deck's own resolution, the floor of the off-grid gate
# (tests/cases/spec.tcl offgrid_floor_delay_ps, offgrid_floor_transition_ps):
# the same off-grid points run with the .tran time step (TSTEP and TMAX) as
# SWEPT sets it, halved and quartered; how far delay and transition move.
# Usage: swept scripts/resolution.tcl REPORT
set report [expr {[llength $argv] ? [lindex $argv 0] : "reports/resolution.txt"}]
read_kit
define_corner TT -models TT
set cells {{NOR3xp33 SL extracted} {INVx1 R extracted} {NAND3xp33 R extracted} {AOI21xp5 R plain} {XOR2xp5 R extracted}}
foreach c $cells {
    lassign $c k f n
    define_cell $k -flavour $f -netlist $n
}
char_run -what delay -corners TT
set jobs {}
set meta {}
# Geometric midpoints spread over the grid, the slow-slew, light-load corner
# (where delays near zero) among them.
set pairs {0 0 2 2 4 1 5 0 5 3 5 5 3 4}
foreach key [::swept::arcs::cell_keys] {
    set cell [::swept::arcs::cell $key]
    set g [::swept::arcs::grid $cell TT]
    set s [dict get $g index_1]
    set l [dict get $g index_2]
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc default]} continue
        foreach edge {rise fall} {
            foreach {i j} $pairs {
                set x [expr {sqrt([lindex $s $i] * [lindex $s $i+1])}]
                set y [expr {sqrt([lindex $l $j] * [lindex $l $j+1])}]
                set job [::swept::arcs::point_job $cell $arc $edge $x $y TT]
                set t [dict get $job text]
                if {![regexp {\n\.tran (\S+) (\S+) 0 (\S+)\n} $t - ts stop tm]} {
                    error "deck '[dict get $job name]': no .tran line of the form SWEPT writes"
                }
                foreach f {1 2 4} {
                    set j2 $job
                    dict set j2 text [regsub {\n\.tran \S+ \S+ 0 \S+\n} $t "\n.tran [expr {$ts / $f}] $stop 0 [expr {$tm / $f}]\n"]
                    dict set j2 name "[dict get $job name] tmax/$f"
                    lappend jobs $j2
                    lappend meta [list $cell $arc $edge $x $y $f]
                }
            }
        }
    }
}
set meas [::swept::runner::run $jobs "resolution"]
array set v {}
foreach job $jobs m $meas x $meta {
    lassign $x cell arc edge sl ld f
    lassign [::swept::arcs::point_values $cell $arc $edge TT $job $m] d t
    set k [list [dict get $cell name] [dict get $cell netlist] [dict get $arc pin] [dict get $arc when] $edge $sl $ld]
    set v($k,$f) [list $d $t]
}
set L {}
lappend L "Delay deck resolution: off-grid points run at SWEPT's time step, half and a quarter of it (swept scripts/resolution.tcl)"
lappend L "cells: [join [lmap c $cells {join $c /}] {, }]; TT; [expr {[llength $jobs] / 3}] points, 7 per arc and input edge"
foreach q {0 1} what {delay transition} {
    set d2 {}
    set d4 {}
    set worst 0.0
    set where ""
    foreach k [lsort -unique [lmap n [array names v] {lindex [split $n ,] 0}]] {
        set a [lindex $v($k,1) $q]
        lappend d2 [expr {abs($a - [lindex $v($k,2) $q])}]
        set e [expr {abs($a - [lindex $v($k,4) $q])}]
        lappend d4 $e
        if {$e > $worst} { set worst $e; set where "[lrange $k 0 4] slew [format %.4g [lindex $k 5]] load [format %.4g [lindex $k 6]]: [format %.5g $a] vs [format %.5g [lindex $v($k,4) $q]]" }
    }
    lappend L [format "%-10s |step - step/2|: median %.4f ps, worst %.4f ps; |step - step/4|: median %.4f ps, worst %.4f ps (%s)" $what \
        [::swept::report::median $d2] [tcl::mathfunc::max {*}$d2] [::swept::report::median $d4] $worst $where]
}
::swept::write_text $report "[join $L \n]\n"
puts [join $L \n]

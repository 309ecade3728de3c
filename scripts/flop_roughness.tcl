# The kit's own resolution for flop constraints: how rough the shipped
# DFFHQNx1 setup_rising/hold_rising tables are.  Along every row and column
# of each table (7 + 7 lines of 7 points), a direction change is an interior
# point where the steps before and after have opposite signs; its size is
# the smaller of the two steps.  Per table: the count, the median and the
# largest size.  Reads the kit's SEQ libraries only (no ngspice).
# Usage: swept scripts/flop_roughness.tcl [REPORT]
lassign $argv report
read_kit
set L [list "Roughness of the shipped DFFHQNx1 constraint tables (direction changes along rows and columns)" \
    [format "%-4s %-3s %-12s %6s %8s %8s" flavour corner table changes "med ps" "max ps"]]
set all {}
foreach fl {R L SL} {
    foreach corner {TT FF SS} {
        lassign [::swept::kit::ref_cell DFFHQNx1_ASAP7_75t_$fl $fl $corner] f ref
        set fo [lindex [::swept::seq::flops [list $ref] [dict get [::swept::kit::header $f] templates]] 0]
        foreach type {setup hold} {
            foreach de {rise fall} {
                set v [dict get $fo constraints $type $de values]
                set lines $v
                for {set j 0} {$j < [llength [lindex $v 0]]} {incr j} { lappend lines [lmap r $v {lindex $r $j}] }
                set n 0
                set sizes {}
                foreach line $lines {
                    for {set k 1} {$k < [llength $line] - 1} {incr k} {
                        set a [expr {[lindex $line $k] - [lindex $line $k-1]}]
                        set b [expr {[lindex $line $k+1] - [lindex $line $k]}]
                        if {$a * $b < 0} {
                            incr n
                            lappend sizes [expr {min(abs($a), abs($b))}]
                        }
                    }
                }
                lappend all {*}$sizes
                lappend L [format "%-4s %-3s %-12s %6d %8.2f %8.2f" $fl $corner "$type D $de" $n \
                    [expr {[llength $sizes] ? [::swept::report::median $sizes] : 0}] \
                    [expr {[llength $sizes] ? [tcl::mathfunc::max {*}$sizes] : 0}]]
            }
        }
    }
}
lappend L [format "all 36 tables: %d direction changes, median size %.2f ps" [llength $all] [::swept::report::median $all]]
set text "[join $L \n]\n"
if {$report ne ""} { ::swept::write_text $report $text }
puts -nonewline $text

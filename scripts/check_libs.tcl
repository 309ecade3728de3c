# Every library in a folder read by OpenSTA (Warning/Error lines counted) and
# used by Yosys to map the sample designs.  Usage: swept scripts/check_libs.tcl OUT LIBDIR
lassign $argv out libdir
set designs [list adder4 [file join $::swept::home tests cases adder4.v] majority [file join $::swept::home tests cases majority.v]]
set L {}
lappend L "OpenSTA 3.1 read_liberty + timing of every cell, and Yosys synth/abc -liberty of adder4 and majority"
lappend L [format "%-28s %5s %8s %6s  %s" library cells sta_msgs paths "yosys: cells used (adder4 | majority)"]
set bad 0
foreach lib [lsort [glob -directory $libdir swept_*.lib]] {
    set s [::swept::tools::sta_check $lib]
    set used {}
    foreach {top v} $designs {
        set y [::swept::tools::yosys_map $lib $v $top]
        if {![dict get $y ok]} { incr bad }
        lappend used "[llength [dict get $y cells]] cells, area [dict get $y area_value]"
    }
    if {[llength [dict get $s messages]]} { incr bad }
    lappend L [format "%-28s %5d %8d %6d  %s" [file rootname [file tail $lib]] [dict get $s cells] \
        [llength [dict get $s messages]] [dict get $s paths] [join $used " | "]]
}
lappend L "libraries with a problem: $bad"
set f [open $out w]
puts $f [join $L \n]
close $f
puts [join $L \n]
if {$bad} { ::swept::fail CHECK-1 "$bad library checks failed (see $out)" }

# Table lookup as OpenSTA does it for a 2-D NLDM table: bilinear interpolation
# in (index_1, index_2), linear extrapolation beyond the end intervals.

namespace eval ::swept::interp {}

proc ::swept::interp::bracket {axis x} {
    set n [llength $axis]
    if {$n == 1} { return [list 0 0 0.0] }
    set i 0
    while {$i < $n - 2 && $x > [lindex $axis [expr {$i+1}]]} { incr i }
    set x0 [lindex $axis $i]
    set x1 [lindex $axis [expr {$i+1}]]
    return [list $i [expr {$i+1}] [expr {($x - $x0) / double($x1 - $x0)}]]
}

proc ::swept::interp::table2 {i1 i2 rows x1 x2} {
    lassign [bracket $i1 $x1] a b fa
    lassign [bracket $i2 $x2] c d fc
    set y00 [lindex $rows $a $c]
    set y01 [lindex $rows $a $d]
    set y10 [lindex $rows $b $c]
    set y11 [lindex $rows $b $d]
    return [expr {(1-$fa)*(1-$fc)*$y00 + (1-$fa)*$fc*$y01 + $fa*(1-$fc)*$y10 + $fa*$fc*$y11}]
}

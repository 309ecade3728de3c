# Reports room: SWEPT's tables against the kit's shipped tables (the
# independent reference), short enough to read in a minute.

namespace eval ::swept::report {}

proc ::swept::report::median {l} {
    set s [lsort -real $l]
    set n [llength $s]
    if {!$n} { return 0 }
    if {$n % 2} { return [lindex $s [expr {$n/2}]] }
    return [expr {([lindex $s [expr {$n/2-1}]] + [lindex $s [expr {$n/2}]]) / 2.0}]
}

# Point-by-point comparison: a list of dicts, one per (cell, corner, arc,
# table kind), each with errs (relative errors) and worst (value, where).
proc ::swept::report::compare {key corner} {
    set res [::swept::arcs::result $key $corner]
    # The shipped tables exist at the kit's nominal supply and temperature only.
    if {![dict get $res corner nominal]} { return {} }
    set cell [dict get $res cell]
    set models [dict get $res corner models]
    lassign [::swept::kit::ref_cell [dict get $cell name] [dict get $cell flavour] $models] f refcell
    set out {}
    set grid [dict get $res grid]
    # Delays near zero (slow input, light load: the output crosses 50 % about
    # when the input does) make relative error meaningless; 1 time unit floors
    # the denominator.
    set floor 1.0
    foreach arc [dict get $res arcs] {
        set t [::swept::lib::timing_of $refcell [dict get $cell info output] [dict get $arc pin] [dict get $arc when]]
        if {![llength $t]} {
            ::swept::warn REP-1 "[dict get $cell name]: shipped library has no arc [dict get $arc pin] when '[dict get $arc when]'"
            continue
        }
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set ref [::swept::lib::timing_table $t $kind]
            if {![llength $ref]} continue
            # A grid cut by the user compares on the points it kept.
            foreach ax {index_1 index_2} {
                foreach x [dict get $grid $ax] {
                    if {[lsearch -real [dict get $ref $ax] $x] < 0} {
                        ::swept::fail REP-2 "[dict get $cell name] $kind: $ax point $x is not on the shipped grid"
                    }
                }
            }
            set mine [dict get $arc tables $kind]
            set errs {}
            set worst 0
            set where ""
            for {set i 0} {$i < [llength $mine]} {incr i} {
                for {set j 0} {$j < [llength [lindex $mine $i]]} {incr j} {
                    set a [lindex $mine $i $j]
                    set b [lindex [dict get $ref values] \
                        [lsearch -real [dict get $ref index_1] [lindex [dict get $grid index_1] $i]] \
                        [lsearch -real [dict get $ref index_2] [lindex [dict get $grid index_2] $j]]]
                    set e [expr {($a - $b) / max(abs(double($b)), $floor)}]
                    lappend errs $e
                    if {abs($e) > abs($worst)} {
                        set worst $e
                        set where "slew=[lindex [dict get $grid index_1] $i] load=[lindex [dict get $grid index_2] $j] ([format %.4g $a] vs [format %.4g $b])"
                    }
                }
            }
            lappend out [dict create cell [dict get $cell name] kind [dict get $cell kind] flavour [dict get $cell flavour] \
                netlist [dict get $cell netlist] corner $corner pin [dict get $arc pin] when [dict get $arc when] \
                table $kind class [expr {[string match cell_* $kind] ? "delay" : "transition"}] \
                errs $errs worst $worst where $where]
        }
    }
    return $out
}

proc ::swept::report::accuracy_data {corners} {
    set rows {}
    foreach corner $corners {
        foreach key [::swept::arcs::cell_keys] {
            lappend rows {*}[compare $key $corner]
        }
    }
    return $rows
}

proc ::swept::report::pct {x} { format %+.1f [expr {100.0 * $x}] }
proc ::swept::report::apct {x} { format %.1f [expr {100.0 * abs($x)}] }

proc ::swept::report::accuracy {corners} {
    set rows [accuracy_data $corners]
    set L {}
    lappend L "SWEPT vs shipped ASAP7 NLDM tables, point by point on the same grid"
    lappend L "error = (SWEPT - shipped) / max(|shipped|, 1 [dict get [dict get [::swept::arcs::result [lindex [::swept::arcs::cell_keys] 0] [lindex $corners 0]] cond] time_unit]);"
    lappend L "|med| = median of |error|, worst = largest |error| (signed) over every 49-point table of the group."
    lappend L "Arcs without 'when' on pins with several side-input states: SWEPT copies its slowest state,"
    lappend L "the kit copies a state of its own choosing (not the same one in every flavour)."
    lappend L ""
    lappend L [format "%-5s %-22s %-9s %-10s %5s %8s %8s  %s" corner cell netlist class points "|med|%" "worst%" "worst point"]
    # Group by cell, netlist, class.
    array set g {}
    foreach r $rows {
        set k [list [dict get $r corner] [dict get $r cell] [dict get $r netlist] [dict get $r class]]
        lappend g($k) $r
        set s [list [dict get $r corner] [dict get $r netlist] [dict get $r class]]
        lappend sum($s) {*}[dict get $r errs]
    }
    foreach k [lsort [array names g]] {
        set errs {}
        set worst 0
        set where ""
        foreach r $g($k) {
            lappend errs {*}[dict get $r errs]
            if {abs([dict get $r worst]) > abs($worst)} {
                set worst [dict get $r worst]
                set where "[dict get $r table] [dict get $r pin][expr {[dict get $r when] ne {} ? " when [dict get $r when]" : {}}] [dict get $r where]"
            }
        }
        lassign $k corner cell netlist class
        lappend L [format "%-5s %-22s %-9s %-10s %5d %8s %8s  %s" $corner $cell $netlist $class [llength $errs] \
            [apct [median [lmap e $errs {expr {abs($e)}}]]] [pct $worst] $where]
    }
    lappend L ""
    lappend L "Summary (all cells): median of |error| and worst |error|"
    foreach s [lsort [array names sum]] {
        lassign $s corner netlist class
        set a [lmap e $sum($s) {expr {abs($e)}}]
        lappend L [format "  %-5s %-9s %-10s points %5d  |med| %5s%%  worst %6s%%" $corner $netlist $class \
            [llength $a] [apct [median $a]] [apct [tcl::mathfunc::max {*}$a]]]
    }
    return "[join $L \n]\n"
}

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
    lappend L "error = (SWEPT - shipped) / max(|shipped|, [dict get [dict get [::swept::arcs::result [lindex [::swept::arcs::cell_keys] 0] [lindex $corners 0]] cond] time_unit]);"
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

# --- critical charge ---------------------------------------------------------------------

proc ::swept::report::qcrit_rows {corner} {
    set rows {}
    foreach r [::swept::qcrit::all_results] {
        if {[dict get $r corner] ne $corner} continue
        lappend rows $r
    }
    return $rows
}

# reports/qcrit_<corner>_<vdd>.tsv: one line per (cell, state, inputs, load, strike).
proc ::swept::report::qcrit_tsv {corner file} {
    set c [::swept::kit::corner $corner]
    set L [list [join {cell flavour struck_state side_inputs load_fF tau_a_ps tau_b_ps qcrit_fC q_sim_fC runs} \t]]
    foreach r [qcrit_rows $corner] {
        set cell [dict get $r cell]
        set st [::swept::qcrit::strike [dict get $r strike]]
        lappend L [join [list [dict get $cell kind] [dict get $cell flavour] [dict get $r state] \
            [::swept::qcrit::side_text [dict get $r side]] [dict get $r load] [dict get $st tau_a] [dict get $st tau_b] \
            [format %.4f [expr {[dict get $r qcrit]*1e15}]] [format %.4f [expr {[dict get $r q_sim]*1e15}]] \
            [dict get $r runs]] \t]
    }
    file mkdir [file dirname $file]
    set f [open $file w]
    puts $f [join $L \n]
    close $f
    return [expr {[llength $L] - 1}]
}

proc ::swept::report::qcrit_file_tag {corner} {
    set c [::swept::kit::corner $corner]
    return "[dict get $c models]_[::swept::libwrite::vtag [dict get $c vdd]]"
}

# Histogram of critical charge per flavour: a short text table, and a gnuplot
# picture when PNG is given.  Bins are logarithmic (charges span decades).
proc ::swept::report::qcrit_histogram {corner {png ""}} {
    set rows [qcrit_rows $corner]
    if {![llength $rows]} {
        ::swept::fail REP-3 "no critical charges at corner $corner (char_run with a strike first)"
    }
    set qs [lmap r $rows {expr {[dict get $r qcrit]*1e15}}]
    set lo [expr {floor(log10([tcl::mathfunc::min {*}$qs]) * 4) / 4.0}]
    set hi [expr {ceil(log10([tcl::mathfunc::max {*}$qs]) * 4) / 4.0 + 1e-9}]
    set edges {}
    for {set e $lo} {$e <= $hi} {set e [expr {$e + 0.25}]} { lappend edges $e }
    set flavours [lsort -unique [lmap r $rows {dict get $r cell flavour}]]
    array set n {}
    foreach r $rows {
        set q [expr {log10([dict get $r qcrit]*1e15)}]
        set b [expr {int(floor(($q - $lo) / 0.25))}]
        incr n([dict get $r cell flavour],$b)
    }
    set c [::swept::kit::corner $corner]
    set L {}
    lappend L "Critical charge histogram, $corner ([dict get $c models] [dict get $c vdd] V [dict get $c temp] C), [llength $rows] cases"
    lappend L [format "%-17s %s" "qcrit fC" [join [lmap fl $flavours {format %5s $fl}] " "]]
    set data {}
    for {set b 0} {$b < [llength $edges] - 1} {incr b} {
        set a [expr {pow(10, [lindex $edges $b])}]
        set z [expr {pow(10, [lindex $edges [expr {$b+1}]])}]
        set cnt [lmap fl $flavours {expr {[info exists n($fl,$b)] ? $n($fl,$b) : 0}}]
        lappend L [format "%7.3g - %-7.3g %s" $a $z [join [lmap x $cnt {format %5d $x}] " "]]
        lappend data [list [expr {sqrt($a*$z)}] {*}$cnt]
    }
    foreach fl $flavours {
        set v [lmap r $rows {expr {[dict get $r cell flavour] eq $fl ? [dict get $r qcrit]*1e15 : [continue]}}]
        lappend L [format "%-3s median %.3g fC, min %.3g, max %.3g" $fl [median $v] \
            [tcl::mathfunc::min {*}$v] [tcl::mathfunc::max {*}$v]]
    }
    if {$png ne ""} {
        plot_histogram $png $flavours $data "Critical charge, $corner ([dict get $c vdd] V)"
    }
    return "[join $L \n]\n"
}

proc ::swept::report::plot_histogram {png flavours data title} {
    if {[auto_execok gnuplot] eq ""} {
        ::swept::fail REP-4 "gnuplot is not installed (make deps installs gnuplot-nox)"
    }
    file mkdir [file dirname $png]
    set dat [file rootname $png].dat
    set f [open $dat w]
    foreach row $data { puts $f [join $row " "] }
    close $f
    set cols {}
    set i 2
    foreach fl $flavours {
        lappend cols "'$dat' using 1:$i with histeps lw 2 title '$fl'"
        incr i
    }
    set gp [file rootname $png].gp
    set f [open $gp w]
    puts $f "set terminal pngcairo size 640,400"
    puts $f "set output '$png'"
    puts $f "set title '$title'"
    puts $f "set logscale x"
    puts $f "set xlabel 'critical charge (fC)'"
    puts $f "set ylabel 'cases'"
    puts $f "set grid"
    puts $f "plot [join $cols {, }]"
    close $f
    if {[catch {exec gnuplot $gp 2>@1} err]} {
        ::swept::fail REP-4 "gnuplot failed on $gp: $err"
    }
    file delete $dat $gp
}

# Characterisation of the CI sample: accuracy against the shipped tables,
# reproduction of the committed samples, off-grid points against fresh
# ngspice runs, and the cache.
source [file join [file dirname [info script]] common.tcl]

set libs [swept_ci_libs]

# --- Proof 1: against the shipped tables ---------------------------------------
set ::acc [::swept::report::accuracy_data TT]
set ::acc_text [::swept::report::accuracy TT]
puts $::acc_text

test accuracy-header {the report states its error formula with the library's time unit, once} -body {
    lindex [split $::acc_text \n] 1
} -result {error = (SWEPT - shipped) / max(|shipped|, 1ps);}

test accuracy-header-committed {the committed reports carry the same formula line} -body {
    lmap c {TT FF SS} {
        set f [open [file join $::swept_repo reports accuracy_$c.txt]]
        set l [lindex [split [read $f] \n] 1]
        close $f
        set l
    }
} -result [lrepeat 3 {error = (SWEPT - shipped) / max(|shipped|, 1ps);}]

proc acc_median {netlist class} {
    set errs {}
    foreach r $::acc {
        if {[dict get $r netlist] eq $netlist && [dict get $r class] eq $class} {
            lappend errs {*}[lmap e [dict get $r errs] {expr {abs($e)}}]
        }
    }
    if {![llength $errs]} { return -1 }
    return [::swept::report::median $errs]
}

foreach {netlist bound} {extracted 0.10 plain 0.25} {
    foreach class {delay transition} {
        test accuracy-$netlist-$class "median |error| vs shipped, $netlist netlists, $class, at most $bound" -body {
            set m [acc_median $netlist $class]
            expr {$m >= 0 && $m <= $bound ? "ok" : "median [format %.3f $m]"}
        } -result ok
    }
}

# Per flavour and table kind (the CI gate's figure): each of cell_rise,
# cell_fall, rise_transition, fall_transition of each flavour on its own.
foreach r [lsort -unique [lmap r $::acc {list [dict get $r flavour] [dict get $r netlist] [dict get $r table]}]] {
    lassign $r fl netlist table
    set bound [expr {$netlist eq "extracted" ? 0.10 : 0.25}]
    test accuracy-$fl-$netlist-$table "$fl ($netlist) $table: median |error| vs shipped at most $bound" -body {
        set errs {}
        foreach x $::acc {
            if {[dict get $x flavour] eq $fl && [dict get $x netlist] eq $netlist && [dict get $x table] eq $table} {
                lappend errs {*}[lmap e [dict get $x errs] {expr {abs($e)}}]
            }
        }
        set m [::swept::report::median $errs]
        puts [format "accuracy %s %s %s: median |error| %.1f %% (bound %.0f %%)" $fl $netlist $table [expr {100 * $m}] [expr {100 * $bound}]]
        expr {$m <= $bound ? "ok" : "median [format %.3f $m]"}
    } -result ok
}

# Every cell on its own, too: a single bad cell must not hide in the pool.
foreach r [lsort -unique [lmap r $::acc {list [dict get $r cell] [dict get $r netlist]}]] {
    lassign $r cell netlist
    set bound [expr {$netlist eq "extracted" ? 0.10 : 0.25}]
    test accuracy-cell-$cell-$netlist "$cell ($netlist): median |error| of delays and transitions at most $bound" -body {
        set errs {}
        foreach x $::acc {
            if {[dict get $x cell] eq $cell && [dict get $x netlist] eq $netlist} {
                lappend errs {*}[lmap e [dict get $x errs] {expr {abs($e)}}]
            }
        }
        set m [::swept::report::median $errs]
        expr {$m <= $bound ? "ok" : "median [format %.3f $m]"}
    } -result ok
}

# The function and every arc's timing_sense agree with the kit's library (the
# logic is derived from transistors; the shipped file is the check).
test arcs-vs-kit {function, arcs (related_pin, when) and timing_sense agree with the shipped library} -body {
    set bad {}
    foreach key [::swept::arcs::cell_keys] {
        set cell [::swept::arcs::cell $key]
        lassign [::swept::kit::ref_cell [dict get $cell name] [dict get $cell flavour] TT] f ref
        set out [dict get $cell info output]
        set rf [::swept::lib::attr [::swept::lib::group $ref pin $out] function]
        # Same function: compare truth tables, not strings.
        set inputs [dict get $cell info inputs]
        set m 0
        foreach v [dict get $cell info truth] {
            set e [string map {! "!" * "&&" + "||"} $rf]
            foreach p $inputs { set e [regsub -all "\\m$p\\M" $e "\$$p"] }
            dict for {p b} [::swept::logic::vector $inputs $m] { set $p $b }
            if {$v != [expr $e]} { lappend bad "[dict get $cell name] function differs at $m" }
            incr m
        }
        set res [::swept::arcs::result $key TT]
        set ours {}
        foreach arc [dict get $res arcs] {
            lappend ours [list [dict get $arc pin] [dict get $arc when] [dict get $arc sense]]
        }
        set theirs {}
        foreach t [::swept::lib::groups [::swept::lib::group $ref pin $out] timing] {
            lappend theirs [list [::swept::lib::attr $t related_pin] [::swept::lib::attr $t when ""] [::swept::lib::attr $t timing_sense]]
        }
        if {[lsort $ours] ne [lsort $theirs]} {
            lappend bad "[dict get $cell name]: arcs differ: ours [lsort $ours] kit [lsort $theirs]"
        }
    }
    set bad
} -result {}

# --- the committed samples are reproduced within 0.5 % --------------------------
foreach fl {R L SL} {
    test samples-$fl "fresh CI run reproduces committed samples/swept_${fl}_TT_0p70V_25C.lib within 0.5 %" -body {
        set r [compare_libs [dict get $libs $fl] [file join $::swept_repo samples swept_${fl}_TT_0p70V_25C.lib] 0.005]
        expr {[string match "ok *" $r] && [lindex $r 1] > 0 ? "ok" : $r}
    } -result ok
}

# --- Proof 2: off-grid points against fresh ngspice runs --------------------------
# Geometric midpoints of grid intervals, spread over the grid; the library
# value is looked up from the written file exactly as OpenSTA does (bilinear).
#
# Bound: |lib - spice| <= 5 % of spice, except where that is under 0.5 ps.
# Measured reason for the 0.5 ps floor: on the kit's own grid the delay of a
# light-loaded cell under a slow input bends between grid slews (NOR3xp33_SL
# A fall: 6.55 ps at 160 ps, 6.68 ps at 226 ps, 0.66 ps at 320 ps, load 0.36 to
# 0.72 fF), so bilinear interpolation of exact grid values misses by 0.40 ps
# (-6.1 %) at the midpoint; the same points with tmax 2 ps -> 0.1 ps move by
# 0.02 ps, so this is the grid, not the simulation.  offgrid-2 keeps the
# floor from hiding more than a handful of points.
set ::offgrid_cells {}
foreach key [::swept::arcs::cell_keys] {
    if {[string match */extracted $key]} { lappend ::offgrid_cells $key }
}
set ::og [::swept::arcs::offgrid_check $::offgrid_cells TT $libs]
puts "off-grid: [dict get $::og decks] decks, [dict get $::og n] values, median |error| [format %.2f [expr {100*[dict get $::og median]}]] %,\
worst [format %+.2f [expr {100*[dict get $::og worst]}]] % ([dict get $::og where]); [dict get $::og beyond] beyond 5 %"

test offgrid-1 {off-grid points vs fresh ngspice: every value within 5 % (or 0.5 ps, see above)} -body {
    expr {[dict get $::og n] > 0 && ![llength [dict get $::og floor_fail]] ? "ok" : [dict get $::og floor_fail]}
} -result ok

test offgrid-2 {off-grid: under 1 % of the values rely on the 0.5 ps floor; none is beyond 10 %} -body {
    expr {[dict get $::og beyond] <= 0.01 * [dict get $::og n] && abs([dict get $::og worst]) <= 0.10
          ? "ok" : "[dict get $::og beyond] values beyond 5 %, worst [dict get $::og worst] [dict get $::og where]"}
} -result ok

# --- Proof 5: the cache --------------------------------------------------------------
test cache-1 {a second char_run of the sample runs no ngspice and writes identical bytes} -body {
    set before [dict create]
    foreach k {R plain} {
        set f [open [dict get $libs $k] rb]; dict set before $k [read $f]; close $f
    }
    ::swept::arcs::clear_cells
    ::swept::runner::reset_stats
    foreach c $::swept_ci_sample {
        lassign $c kind flavour netlist
        define_cell $kind -flavour $flavour -netlist $netlist
    }
    char_run -corners TT
    set runs [dict get [::swept::runner::stats] ngspice_runs]
    set same {}
    foreach {k nl} {R extracted plain plain} {
        set p $::swept_tmp/lib/again_$k.lib
        write_lib $p -corner TT -flavour R -netlist $nl
        set f [open $p rb]; set t [read $f]; close $f
        lappend same [expr {[string length $t] > 1000 && $t eq [dict get $before $k]}]
    }
    list $runs $same
} -result {0 {1 1}}

cleanupTests

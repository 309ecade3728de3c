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

# --- Proof 2: the gates of the written libraries -------------------------------------
# write_lib judged each library it wrote (gates::liberty, on the file as
# written): per arc and table kind the median against the shipped table
# (10 % extracted, 25 % plain) and the worst against fresh ngspice at the
# geometric midpoint of every grid cell (5 %, or the deck's measured
# resolution: 0.036 ps delay, 0.31 ps transition), looked up as OpenSTA does
# (bilinear on each table's own indices, refined where the kit's grid bends).
# Every verdict passes, or its cell is left out of the library and stands in
# UNMET.md by name.
set ::ci_gates [dict create]
foreach k {R L SL plain} {
    dict set ::ci_gates $k $::swept::libwrite::verdicts([file normalize [dict get $libs $k]])
}
foreach k {R L SL plain} {
    set og [dict get $::ci_gates $k offgrid]
    puts "off-grid ($k): [dict get $og decks] decks, [dict get $og n] values, median |error| [format %.2f [expr {100*[dict get $og median]}]] %,\
worst [format %+.2f [expr {100*[dict get $og worst]}]] % ([dict get $og where]); [dict get $og beyond] beyond 5 %"
}

test gates-ci-sample {every gate verdict of the CI sample's libraries: the items that miss are exactly the left-out rows of UNMET.md for the CI sample} -body {
    set missed {}
    set n 0
    dict for {k g} $::ci_gates {
        foreach v [dict get $g verdicts] {
            incr n
            if {![dict get $v pass]} { lappend missed "[dict get $v cell] [dict get $v item] [dict get $v gate]" }
        }
    }
    set want [::swept_unmet_leftouts ci-sample]
    list [expr {$n > 400}] [expr {[lsort $missed] eq [lsort $want] ? "same" : "missed: $missed; UNMET.md: $want"}]
} -result {1 same}

test gates-offgrid-every-arc {the off-grid gate judged every measured arc and table kind of every CI cell, 36 points each} -body {
    set bad {}
    dict for {k g} $::ci_gates {
        foreach v [dict get $g verdicts] {
            if {[dict get $v gate] ne "offgrid"} continue
            if {![regexp {^36 points} [dict get $v where]]} { lappend bad "[dict get $v cell] [dict get $v item]: [dict get $v where]" }
        }
    }
    set n 0
    foreach key [::swept::arcs::cell_keys] {
        foreach arc [dict get [::swept::arcs::cell $key] arcs] { if {![dict get $arc default]} { incr n 4 } }
    }
    set m 0
    dict for {k g} $::ci_gates { foreach v [dict get $g verdicts] { if {[dict get $v gate] eq "offgrid"} { incr m } } }
    list $bad [expr {$m == $n}]
} -result {{} 1}

test gates-leftout-files {each library's left-out list is written beside it, read back, and names no cell that is in the library} -body {
    set out {}
    foreach k {R L SL plain} {
        set lo [::swept::gates::read_leftout "[file rootname [dict get $libs $k]].leftout"]
        set cells [::swept::tools::lib_cells [dict get $libs $k]]
        foreach l $lo { if {[dict get $l cell] in $cells && [dict get $l gate] ne "qcrit_playback"} { lappend out "[dict get $l cell] is written and left out" } }
    }
    set out
} -result {}

# The gates on synthetic values: just inside passes, just past fails, on each
# side and of each kind.
test gates-offgrid-limit {off-grid: 4.9 % slow or fast passes, 5.1 % slow or fast fails; within the floor passes near zero, past it fails} -body {
    set b [::swept::gates::bound offgrid]
    set fd [::swept::gates::bound offgrid_floor_delay_ps]
    list [::swept::gates::rel_ok 104.9 100 $b $fd] [::swept::gates::rel_ok 95.1 100 $b $fd] \
        [::swept::gates::rel_ok 105.1 100 $b $fd] [::swept::gates::rel_ok 94.9 100 $b $fd] \
        [::swept::gates::rel_ok [expr {0.2 + 0.99 * $fd}] 0.2 $b $fd] [::swept::gates::rel_ok [expr {0.2 - 0.99 * $fd}] 0.2 $b $fd] \
        [::swept::gates::rel_ok [expr {0.2 + 1.01 * $fd}] 0.2 $b $fd] [::swept::gates::rel_ok [expr {0.2 - 1.01 * $fd}] 0.2 $b $fd]
} -result {1 1 0 0 1 1 0 0}

test gates-median-limit {kit median: 9.9 % either way passes, 10.1 % either way fails (extracted); 24.9 / 25.1 % (plain); no points fails} -body {
    set e [::swept::gates::bound kit_median_extracted]
    set p [::swept::gates::bound kit_median_plain]
    list [::swept::gates::median_ok {0.01 0.099 0.2} $e] [::swept::gates::median_ok {-0.01 -0.099 -0.2} $e] \
        [::swept::gates::median_ok {0.01 0.101 0.2} $e] [::swept::gates::median_ok {-0.01 -0.101 -0.2} $e] \
        [::swept::gates::median_ok {0.249 0.249 0.3} $p] [::swept::gates::median_ok {-0.251 -0.251 0.0} $p] \
        [::swept::gates::median_ok {} $e]
} -result {1 1 0 0 1 0 0}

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

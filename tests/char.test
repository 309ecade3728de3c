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

# Planted in copies of the written libraries (never in SWEPT): one table of
# one arc scaled, or one row of refinement's added points moved; the gates
# run on the copy must name that item alone (the rest of the library passes),
# and the unplanted library passes in the same run.
# A copy of library SRC into DST whose first lines say it is a deliberate
# test bug, with table KIND of cell CELL, arc PIN (no when) changed by the
# command prefix FN applied to {index_1 value rows} (returns the new rows).
proc plant_table {src dst cell pin kind what fn} {
    set f [open $src]; set t [read $f]; close $f
    set a [string first "  cell ($cell)" $t]
    set b [string first "\n  cell (" $t [expr {$a + 10}]]
    if {$b < 0} { set b [string length $t] }
    set body [string range $t $a $b]
    set ta [string first "related_pin : \"$pin\";" $body]
    set ka [string first "$kind (" $body $ta]
    set ke [string first "\n        \}" $body $ka]
    set tab [string range $body $ka $ke]
    regexp {index_1 \("([^"]*)"\)} $tab - i1
    set i1 [lmap x [split $i1 ,] {string trim $x}]
    set rows [lmap r [regexp -all -inline {"[^"]*"} [string range $tab [string first values $tab] end]] {lmap x [split [string trim $r \"] ,] {string trim $x}}]
    set new [{*}$fn $i1 $rows]
    if {$new eq $rows} { error "the planted change left $cell $pin $kind as it was" }
    set tab2 [string range $tab 0 [expr {[string first values $tab] - 1}]]
    append tab2 "values ( \\\n"
    set n 0
    foreach r $new {
        incr n
        append tab2 "            \"[join $r {, }]\"[expr {$n < [llength $new] ? ", \\" : " \\"}]\n"
    }
    append tab2 "          );"
    set body2 "[string range $body 0 [expr {$ka - 1}]]$tab2[string range $body [expr {$ke}] end]"
    set hdr "/* DELIBERATE TEST BUG (tests/char.test): $what in $cell $pin $kind.\n   This copy must fail SWEPT's gates on that item; it is not a characterisation. */\n"
    ::swept::write_text $dst "$hdr[string range $t 0 [expr {$a - 1}]]$body2[string range $t [expr {$b + 1}] end]"
    return $dst
}
proc scale_rows {f i1 rows} { lmap r $rows {lmap x $r {format %.6g [expr {$x * $f}]}} }
proc scale_row_at {slew f i1 rows} {
    set i [lsearch -real $i1 $slew]
    if {$i < 0} { error "no index_1 point $slew" }
    lset rows $i [lmap x [lindex $rows $i] {format %.6g [expr {$x * $f}]}]
    return $rows
}
proc planted_misses {lib keys} {
    set g [::swept::gates::liberty $lib $keys TT]
    lsort [lmap v [dict get $g verdicts] {expr {[dict get $v pass] ? [continue] : "[dict get $v cell] [dict get $v item] [dict get $v gate]"}}]
}

test gates-planted-one-table {one table of one arc 10 % fast or 10 % slow in a copy: the gates name that arc's table alone; the unplanted library passes} -body {
    set keys [lmap k [::swept::arcs::cell_keys] {expr {[dict get [::swept::arcs::cell $k] flavour] eq "R" && [dict get [::swept::arcs::cell $k] netlist] eq "extracted" ? $k : [continue]}}]
    set out [list [planted_misses [dict get $libs R] $keys]]
    foreach {tag f} {fast 0.90 slow 1.10} {
        set lib [plant_table [dict get $libs R] [file join $::swept_tmp planted_$tag.lib] NAND2xp5_ASAP7_75t_R A cell_rise \
            "cell_rise x $f" [list scale_rows $f]]
        lappend out [planted_misses $lib $keys]
    }
    set out
} -match glob -result {{} {*NAND2xp5_ASAP7_75t_R A cell_rise offgrid*} {*NAND2xp5_ASAP7_75t_R A cell_rise offgrid*}}

test gates-planted-one-table-alone {the same plants: no other cell or table is named} -body {
    set keys [lmap k [::swept::arcs::cell_keys] {expr {[dict get [::swept::arcs::cell $k] flavour] eq "R" && [dict get [::swept::arcs::cell $k] netlist] eq "extracted" ? $k : [continue]}}]
    set out {}
    foreach {tag f} {fast 0.90 slow 1.10} {
        set lib [file join $::swept_tmp planted_$tag.lib]
        lappend out [lsort -unique [lmap m [planted_misses $lib $keys] {lrange $m 0 2}]]
    }
    set out
} -result {{{NAND2xp5_ASAP7_75t_R A cell_rise}} {{NAND2xp5_ASAP7_75t_R A cell_rise}}}

test gates-planted-added-points {a row of refinement's added index points 20 % off in a copy (the kit's points untouched): the off-grid gate names that table, the kit median does not} -body {
    set keys [lmap k [::swept::arcs::cell_keys] {expr {[dict get [::swept::arcs::cell $k] flavour] eq "SL" ? $k : [continue]}}]
    set lib [plant_table [dict get $libs SL] [file join $::swept_tmp planted_added.lib] NOR3xp33_ASAP7_75t_SL A cell_fall \
        "the added slew row 240 ps x 1.2" [list scale_row_at 240 1.2]]
    planted_misses $lib $keys
} -result {{NOR3xp33_ASAP7_75t_SL A cell_fall offgrid}}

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

# Arcs room: definitions (cells, corners) -> delay decks for every arc, edge
# and grid point -> measured tables.  One deck per (arc, input edge, slew,
# load): model loading is ~10 ms of a 20-400 ms deck here (see make bench),
# so the deck is the unit of caching and of parallelism.

namespace eval ::swept::arcs {
    variable cells
    array set cells {}
    variable results
    array set results {}
    # Simulation window after the ramp; autostop ends a deck as soon as its
    # measurements are done, so this bounds only failing decks.
    variable tstop_after 20e-9
}

# Full kit name from a kind and flavour: INVx1 R -> INVx1_ASAP7_75t_R.
proc ::swept::arcs::full_name {name flavour} {
    if {[string match *_ASAP7_75t_* $name]} {
        if {![string match *_ASAP7_75t_$flavour $name]} {
            ::swept::fail CMD-7 "cell $name does not match flavour $flavour"
        }
        return $name
    }
    return ${name}_ASAP7_75t_$flavour
}

# SPICE: "" for the kit's netlist of NETLIST (extracted|plain), else the
# user's SPICE file holding the subcircuit (define_cell -spice), read and
# rewritten the same way.  The netlist text goes into every deck, so the
# cache keeps a user's cell apart from the kit's unless the two are the same
# text.
proc ::swept::arcs::define_cell {name flavour netlist spice {max_slew ""} {max_load ""} {max_cslew ""}} {
    variable cells
    set full [full_name $name $flavour]
    if {$spice ne ""} {
        set spice [::swept::kit::spice_file $spice]
        set text [::swept::kit::cell_netlist $full $flavour $netlist $spice]
        ::swept::kit::check_ports $full $flavour $netlist $spice
    } else {
        if {![::swept::kit::has_subckt $full $flavour $netlist]} {
            ::swept::fail KIT-5 "unknown cell $full: no such subcircuit in [::swept::kit::netlist_file $flavour $netlist]"
        }
        if {![::swept::kit::has_subckt $full $flavour plain]} {
            ::swept::fail KIT-5 "unknown cell $full: no plain netlist for logic evaluation"
        }
        set text [::swept::kit::cell_netlist $full $flavour $netlist]
    }
    set key $full/$netlist
    # A flip-flop (its output floats in some clock phase): the sequential room.
    if {[::swept::seq::is_sequential $full $flavour $spice]} {
        set cells($key) [::swept::seq::define_cell $full $flavour $netlist $spice $max_slew $max_load $max_cslew]
        return $key
    }
    set info [::swept::logic::analyse $full $flavour $spice]
    set cells($key) [dict create key $key name $full kind [regsub {_ASAP7_75t_.*} $full ""] \
        flavour $flavour netlist $netlist spice $spice source [source_of $flavour $netlist $spice] info $info \
        function [::swept::logic::sop [dict get $info inputs] [dict get $info truth]] \
        arcs [::swept::logic::arcs $info] area [::swept::kit::area $full $flavour] \
        netlist_text $text \
        ports [::swept::kit::ports $full $flavour $netlist $spice] \
        max_slew $max_slew max_load $max_load]
    if {$max_cslew ne ""} {
        ::swept::fail CMD-10 "$full: -max_constraint_slew applies to flip-flops only"
    }
    return $key
}

# Where a cell's netlist came from, for keys of things derived from it (the
# waveform model's stages): the kit's file, or the user's file with the
# sha256 of its content (a file rewritten in place is another source).
proc ::swept::arcs::source_of {flavour netlist spice} {
    if {$spice eq ""} { return "kit [::swept::kit::netlist_file $flavour $netlist]" }
    return "$spice sha256=[::swept::runner::file_hash $spice]"
}

# Keys of the combinational cells; with ALL 1, the flops too (seq.tcl).
# Rooms that handle only combinational cells (delay arcs, critical charge,
# SET tables, reports) call it without ALL.  Cells SWEPT defined for its own
# use (define_internal) are never listed: they are not the user's.
proc ::swept::arcs::cell_keys {{all 0}} {
    variable cells
    set out {}
    foreach k [lsort [array names cells]] {
        if {!$all && [dict exists $cells($k) seq]} continue
        if {[dict exists $cells($k) internal]} continue
        lappend out $k
    }
    return $out
}

proc ::swept::arcs::defined {key} {
    variable cells
    return [info exists cells($key)]
}

# A cell SWEPT needs for its own measurements (the strike decks' reference
# receiver), defined like the user's but kept out of cell_keys, so that
# neither write_lib nor a later char_run picks it up.  A define_cell of the
# same cell by the user makes it theirs.
proc ::swept::arcs::define_internal {name flavour} {
    variable cells
    set key [define_cell $name $flavour extracted ""]
    dict set cells($key) internal 1
    return $key
}

proc ::swept::arcs::cell {key} {
    variable cells
    return $cells($key)
}

proc ::swept::arcs::clear_cells {} {
    variable cells
    variable results
    variable cond_cache
    array unset cells
    array unset results
    array unset cond_cache
}

# Output edge for an input edge through an arc of SENSE.
proc ::swept::arcs::out_edge {sense in_edge} {
    if {$sense eq "positive_unate"} { return $in_edge }
    return [expr {$in_edge eq "rise" ? "fall" : "rise"}]
}

# Everything a deck needs to know about the conditions: thresholds from the
# shipped header of this cell's library, supply and temperature from the corner.
proc ::swept::arcs::conditions {cell corner} {
    variable cond_cache
    set k [dict get $cell key],$corner
    if {[info exists cond_cache($k)]} { return $cond_cache($k) }
    set c [::swept::kit::corner $corner]
    set hdr [::swept::kit::header [::swept::kit::lib_file_of [dict get $cell name] [dict get $cell flavour] [dict get $c models]]]
    set cond_cache($k) [dict merge $hdr $c]
    return $cond_cache($k)
}

# One rendered delay deck as a runner job.  ARC: dict from logic::arcs (the
# side dict gives the side-input values).  SLEW and LOAD in library units.
proc ::swept::arcs::point_job {cell arc in_edge slew load corner} {
    variable tstop_after
    set cond [conditions $cell $corner]
    set vdd [dict get $cond vdd]
    set ts [dict get $cond time_scale]
    set cs [dict get $cond cap_scale]
    set sense [dict get $arc sense]
    set oe [out_edge $sense $in_edge]
    set lo [dict get $cond slew_lower_threshold_pct_$in_edge]
    set hi [dict get $cond slew_upper_threshold_pct_$in_edge]
    set derate [dict get $cond slew_derate_from_library]
    set ramp [expr {$slew * $ts * $derate / (($hi - $lo) / 100.0)}]
    set t0 10e-12
    set t1 [expr {$t0 + $ramp}]
    set tmax_ps [expr {min(2.0, max(0.25, 0.05 * $slew * $ts / 1e-12))}]
    set olo [dict get $cond slew_lower_threshold_pct_$oe]
    set ohi [dict get $cond slew_upper_threshold_pct_$oe]
    if {$oe eq "rise"} {
        set from [expr {$vdd * $olo / 100.0}]
        set to [expr {$vdd * $ohi / 100.0}]
    } else {
        set from [expr {$vdd * $ohi / 100.0}]
        set to [expr {$vdd * $olo / 100.0}]
    }
    set pin [dict get $arc pin]
    set info [dict get $cell info]
    set out [dict get $info output]
    set nodes [::swept::kit::port_nodes [dict get $cell name] [dict get $cell ports] \
        [dict create $pin in $out out] [dict get $arc side]]
    set side {}
    dict for {k v} [dict get $arc side] { lappend side "$k=$v" }
    set models [::swept::kit::model_file [dict get $cond models]]
    set num ::swept::decks::num
    set values [dict create \
        CELL [dict get $cell name] FLAVOUR [dict get $cell flavour] NETLIST_KIND [dict get $cell netlist] \
        PIN $pin OUT $out IN_EDGE $in_edge OUT_EDGE $oe SIDE [expr {[llength $side] ? [join $side ,] : "none"}] \
        SLEW "[$num $slew] [dict get $cond time_unit]" LOAD "[$num $load] [join [dict get $cond cap_unit] {}]" \
        CORNER [dict get $cond name] VDD [$num $vdd] TEMP [$num [dict get $cond temp]] \
        DEPENDS [::swept::runner::depends $models] MODELS $models \
        NETLIST [dict get $cell netlist_text] \
        V_START [expr {$in_edge eq "rise" ? 0 : [$num $vdd]}] V_FINAL [expr {$in_edge eq "rise" ? [$num $vdd] : 0}] \
        T_START [$num $t0] T_END [$num $t1] DUT_NODES [join $nodes " "] LOAD_F [$num [expr {$load * $cs}]] \
        TSTEP [$num [expr {$tmax_ps * 1e-12}]] TMAX [$num [expr {$tmax_ps * 1e-12}]] TSTOP [$num [expr {$t1 + $tstop_after}]] \
        V_IN_TH [$num [expr {$vdd * [dict get $cond input_threshold_pct_$in_edge] / 100.0}]] \
        V_OUT_TH [$num [expr {$vdd * [dict get $cond output_threshold_pct_$oe] / 100.0}]] \
        IN_DIR $in_edge OUT_DIR $oe V_SLEW_FROM [$num $from] V_SLEW_TO [$num $to]]
    set name "[dict get $cell name] $pin $in_edge->$out $oe[expr {[dict get $arc when] ne {} ? " when [dict get $arc when]" : {}}]\
slew=$slew load=$load \[$corner [dict get $cell netlist]\]"
    return [dict create name $name text [::swept::decks::render delay.sp $values] \
        expect {v_out_initial delay transition q_start q_end}]
}

# Convert one deck's measurements to library units and check them.
proc ::swept::arcs::point_values {cell arc in_edge corner job meas} {
    set cond [conditions $cell $corner]
    set vdd [dict get $cond vdd]
    set oe [out_edge [dict get $arc sense] $in_edge]
    set v0 [dict get $meas v_out_initial]
    set expect0 [expr {$oe eq "rise" ? 0.0 : $vdd}]
    # Guard against a wrong operating point (kit-notes: KLU once gave 1e15 V).
    if {abs($v0 - $expect0) > 0.1 * $vdd} {
        ::swept::fail ARC-2 "deck '[dict get $job name]': output starts at $v0 V, expected $expect0 V (operating point)"
    }
    set ts [dict get $cond time_scale]
    set d [expr {[dict get $meas delay] / $ts}]
    set t [expr {[dict get $meas transition] / $ts / [dict get $cond slew_derate_from_library]}]
    # v(qmeter) is charge / 1 fF
    set q [expr {([dict get $meas q_end] - [dict get $meas q_start]) * 1e-15}]
    set c [expr {abs($q) / $vdd / [dict get $cond cap_scale]}]
    if {$t <= 0} {
        ::swept::fail ARC-3 "deck '[dict get $job name]': transition $t is not positive"
    }
    return [list $d $t $c]
}

# The grid of CELL: slew x load indices from the shipped template it uses.
# A user may cut the grid explicitly (define_cell -max_slew/-max_load) where a
# cell cannot switch in the simulation window (a weak cell at a low supply);
# points are never filled by extrapolation.
proc ::swept::arcs::grid {cell corner} {
    set c [::swept::kit::corner $corner]
    set g [::swept::kit::delay_grid [dict get $cell name] [dict get $cell flavour] [dict get $c models]]
    foreach {key idx} {max_slew index_1 max_load index_2} {
        set lim [dict get $cell $key]
        if {$lim eq ""} continue
        set kept [lmap x [dict get $g $idx] {expr {$x <= $lim + 1e-9 ? $x : [continue]}}]
        if {[llength $kept] < 2} {
            ::swept::fail CMD-10 "[dict get $cell name]: -$key $lim leaves fewer than 2 points of $idx"
        }
        dict set g $idx $kept
    }
    return $g
}

# Characterise every defined cell at every CORNER.  Jobs of all cells go to the
# runner together so the pool stays full.
proc ::swept::arcs::char_run {corners {keys {}}} {
    variable cells
    variable results
    if {![llength $keys]} { set keys [cell_keys] }
    set jobs {}
    set where {}
    ::swept::info_msg "char_run: rendering the delay decks of [llength $keys] cells at [llength $corners] corner(s)"
    foreach key $keys {
        set cell $cells($key)
        ::swept::runner::busy char_run "rendering delay decks" [llength $jobs] ""
        foreach corner $corners {
            set g [grid $cell $corner]
            set ai 0
            foreach arc [dict get $cell arcs] {
                if {![dict get $arc default]} {
                    foreach edge {rise fall} {
                        set si 0
                        foreach slew [dict get $g index_1] {
                            set li 0
                            foreach load [dict get $g index_2] {
                                lappend jobs [point_job $cell $arc $edge $slew $load $corner]
                                lappend where [list $key $corner $ai $edge $si $li]
                                incr li
                            }
                            incr si
                        }
                    }
                }
                incr ai
            }
        }
    }
    if {[catch {::swept::runner::run $jobs "char_run"} meas opts]} {
        if {[lindex [dict get $opts -errorcode] 1] eq "RUN-1"} {
            append meas "\n(A delay that never completes is not filled in: if a cell cannot switch at\
some grid point, cut the grid explicitly with define_cell -max_slew/-max_load.)"
        }
        return -options $opts $meas
    }
    # Assemble tables.
    array set tab {}
    foreach job $jobs w $where m $meas {
        lassign $w key corner ai edge si li
        set cell $cells($key)
        set arc [lindex [dict get $cell arcs] $ai]
        lassign [point_values $cell $arc $edge $corner $job $m] d t c
        set oe [out_edge [dict get $arc sense] $edge]
        set tab($key,$corner,$ai,cell_$oe,$si,$li) $d
        set tab($key,$corner,$ai,${oe}_transition,$si,$li) $t
        lappend cap($key,$corner,[dict get $arc pin],$edge) $c
    }
    foreach key $keys {
        set cell $cells($key)
        foreach corner $corners {
            set g [grid $cell $corner]
            set ns [llength [dict get $g index_1]]
            set nl [llength [dict get $g index_2]]
            set arcs {}
            set ai 0
            foreach arc [dict get $cell arcs] {
                if {![dict get $arc default]} {
                    set tables {}
                    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                        set rows {}
                        for {set si 0} {$si < $ns} {incr si} {
                            set row {}
                            for {set li 0} {$li < $nl} {incr li} {
                                lappend row $tab($key,$corner,$ai,$kind,$si,$li)
                            }
                            lappend rows $row
                        }
                        dict set tables $kind $rows
                    }
                    dict set arc tables $tables
                }
                lappend arcs $arc
                incr ai
            }
            set caps {}
            foreach pin [dict get $cell info inputs] {
                foreach edge {rise fall} {
                    set l $cap($key,$corner,$pin,$edge)
                    dict set caps $pin $edge [list [tcl::mathfunc::max {*}$l] [tcl::mathfunc::min {*}$l]]
                }
            }
            set results($key,$corner) [dict create cell $cell corner [::swept::kit::corner $corner] \
                grid $g arcs $arcs caps $caps cond [conditions $cell $corner]]
        }
    }
    # Index points added where bilinear interpolation of the kit's grid
    # would miss (refine), then the default arcs copied from the measured ones.
    set n [expr {[llength $jobs] + [refine $keys $corners]}]
    foreach key $keys {
        foreach corner $corners {
            dict set results($key,$corner) arcs [fill_default_arcs [dict get $results($key,$corner) arcs]]
        }
    }
    return $n
}

# --- table refinement ---------------------------------------------------------------
#
# The kit's index points are kept; each measured arc's tables (per output
# edge: cell_<edge> and <edge>_transition share their points, one deck gives
# both) are probed by fresh decks at the arithmetic midpoint of every grid
# cell, where bilinear interpolation (as OpenSTA and Yosys read a table) errs
# most on a table that bends.  Where a probe misses the interpolated value by
# more than refine_frac x the off-grid gate (and more than the deck's
# measured resolution), the cell's midpoints join that table's index_1 and
# index_2, the new rows and columns are characterised, and the four new
# sub-cells are probed in the next round, refine_rounds rounds at most.  The
# tables are then written with their own index_1/index_2.  Measured on the
# CI sample at TT (100 tables, 3,600 probes, 2026-12-17): bilinear misses
# of 3-6.3 % at 16 probes of 8 tables, all at slews of 80-320 ps (the delay
# of a light-loaded cell under a slow input bends between grid slews; the
# kit's own tables miss 11 % there, README); at 0.6 x 5 % = 3 % eight tables
# gain points, 265 decks.  The off-grid gate (offgrid_gate) then judges the
# written tables at other points (geometric midpoints) that neither the grid
# nor the probes used.
namespace eval ::swept::arcs {
    variable refine_frac 0.6
    variable refine_rounds 2
}

# Bilinear value of a table dict {index_1 index_2 values} at X1, X2.
proc ::swept::arcs::tab_at {tab x1 x2} {
    ::swept::interp::table2 [dict get $tab index_1] [dict get $tab index_2] [dict get $tab values] $x1 $x2
}

# A probe misses when |interpolated - simulated| exceeds both FRAC x |simulated|
# and the deck's measured resolution (floor, library time units).
proc ::swept::arcs::probe_misses {interp sim frac floor} {
    set d [expr {abs($interp - $sim)}]
    expr {$d > $frac * abs($sim) && $d > $floor}
}

proc ::swept::arcs::rnd {x} { expr {double([format %.5g $x])} }

# Refine the tables of KEYS at CORNERS (results already assembled).  Returns
# the number of decks added (probes and new grid points).
proc ::swept::arcs::refine {keys corners} {
    variable results
    variable refine_frac
    variable refine_rounds
    set frac [expr {$refine_frac * [::swept::gates::bound offgrid]}]
    set floors [list [::swept::gates::bound offgrid_floor_delay_ps] [::swept::gates::bound offgrid_floor_transition_ps]]
    # One state per (key, corner, arc index, input edge): axes, point values,
    # cells to probe.
    set states {}
    foreach key $keys {
        set cell [cell $key]
        foreach corner $corners {
            set res $results($key,$corner)
            set g [dict get $res grid]
            set s [dict get $g index_1]
            set l [dict get $g index_2]
            set ai 0
            foreach arc [dict get $res arcs] {
                if {![dict get $arc default]} {
                    foreach edge {rise fall} {
                        set oe [out_edge [dict get $arc sense] $edge]
                        set V [dict create]
                        foreach x $s rd [dict get $arc tables cell_$oe] rt [dict get $arc tables ${oe}_transition] {
                            foreach y $l d $rd t $rt { dict set V [list $x $y] [list $d $t] }
                        }
                        set cells {}
                        for {set i 0} {$i < [llength $s] - 1} {incr i} {
                            for {set j 0} {$j < [llength $l] - 1} {incr j} {
                                lappend cells [list [lindex $s $i] [lindex $s $i+1] [lindex $l $j] [lindex $l $j+1]]
                            }
                        }
                        lappend states [dict create key $key corner $corner ai $ai edge $edge oe $oe \
                            s $s l $l V $V cells $cells added 0]
                    }
                }
                incr ai
            }
        }
    }
    set ndecks 0
    for {set round 1} {$round <= $refine_rounds} {incr round} {
        # Probes at the arithmetic midpoints of the cells to probe.
        set jobs {}
        set where {}
        set k 0
        foreach st $states {
            set cell [cell [dict get $st key]]
            set arc [lindex [dict get $results([dict get $st key],[dict get $st corner]) arcs] [dict get $st ai]]
            foreach c [dict get $st cells] {
                lassign $c s0 s1 l0 l1
                set x [rnd [expr {($s0 + $s1) / 2.0}]]
                set y [rnd [expr {($l0 + $l1) / 2.0}]]
                lappend jobs [point_job $cell $arc [dict get $st edge] $x $y [dict get $st corner]]
                lappend where [list $k $c $x $y]
            }
            incr k
        }
        if {![llength $jobs]} break
        set meas [::swept::runner::run $jobs "refine: probes, round $round"]
        incr ndecks [llength $jobs]
        set next [lrepeat [llength $states] {}]
        set grow [lrepeat [llength $states] {}]
        foreach job $jobs m $meas w $where {
            lassign $w k c x y
            set st [lindex $states $k]
            set cell [cell [dict get $st key]]
            set arc [lindex [dict get $results([dict get $st key],[dict get $st corner]) arcs] [dict get $st ai]]
            lassign [point_values $cell $arc [dict get $st edge] [dict get $st corner] $job $m] d t
            set miss 0
            foreach q {0 1} sim [list $d $t] floor $floors {
                set V [dict get $st V]
                set rows [lmap x1 [dict get $st s] {lmap y1 [dict get $st l] {lindex [dict get $V [list $x1 $y1]] $q}}]
                set p [::swept::interp::table2 [dict get $st s] [dict get $st l] $rows $x $y]
                if {[probe_misses $p $sim $frac $floor]} { set miss 1 }
            }
            if {$miss} {
                lassign $c s0 s1 l0 l1
                lset grow $k [concat [lindex $grow $k] [list [list $x $y $d $t $s0 $s1 $l0 $l1]]]
            }
        }
        # Insert the missing cells' midpoints; the new grid points are run.
        set jobs {}
        set where {}
        set k 0
        foreach st $states {
            set cells {}
            if {[llength [lindex $grow $k]]} {
                set s [dict get $st s]
                set l [dict get $st l]
                set V [dict get $st V]
                foreach gm [lindex $grow $k] {
                    lassign $gm x y d t s0 s1 l0 l1
                    if {$x ni $s} { lappend s $x }
                    if {$y ni $l} { lappend l $y }
                    dict set V [list $x $y] [list $d $t]
                    lappend cells [list $s0 $x $l0 $y] [list $s0 $x $y $l1] [list $x $s1 $l0 $y] [list $x $s1 $y $l1]
                }
                set s [lsort -real $s]
                set l [lsort -real $l]
                dict set st s $s
                dict set st l $l
                dict set st V $V
                dict incr st added [llength [lindex $grow $k]]
                set cell [cell [dict get $st key]]
                set arc [lindex [dict get $results([dict get $st key],[dict get $st corner]) arcs] [dict get $st ai]]
                foreach x $s {
                    foreach y $l {
                        if {![dict exists $V [list $x $y]]} {
                            lappend jobs [point_job $cell $arc [dict get $st edge] $x $y [dict get $st corner]]
                            lappend where [list $k $x $y]
                        }
                    }
                }
            }
            dict set st cells $cells
            lset states $k $st
            incr k
        }
        if {[llength $jobs]} {
            set meas [::swept::runner::run $jobs "refine: new index points, round $round"]
            incr ndecks [llength $jobs]
            foreach job $jobs m $meas w $where {
                lassign $w k x y
                set st [lindex $states $k]
                set cell [cell [dict get $st key]]
                set arc [lindex [dict get $results([dict get $st key],[dict get $st corner]) arcs] [dict get $st ai]]
                lassign [point_values $cell $arc [dict get $st edge] [dict get $st corner] $job $m] d t
                dict set st V [list $x $y] [list $d $t]
                lset states $k $st
            }
        }
    }
    # Store the refined tables (only where points were added).
    set nref 0
    foreach st $states {
        if {![dict get $st added]} continue
        incr nref
        set k "[dict get $st key],[dict get $st corner]"
        set arcs [dict get $results($k) arcs]
        set arc [lindex $arcs [dict get $st ai]]
        set s [dict get $st s]
        set l [dict get $st l]
        foreach q {0 1} kind [list cell_[dict get $st oe] [dict get $st oe]_transition] {
            set V [dict get $st V]
            set rows [lmap x $s {lmap y $l {lindex [dict get $V [list $x $y]] $q}}]
            dict set arc fine $kind [dict create index_1 $s index_2 $l values $rows]
        }
        lset arcs [dict get $st ai] $arc
        dict set results($k) arcs $arcs
    }
    ::swept::info_msg "char_run: table refinement: [llength $states] tables probed, $nref gained index points, $ndecks decks"
    return $ndecks
}

# Table KIND of ARC as written: {index_1 index_2 values}, with the refined
# indices where refinement added points, else the cell's grid G.
proc ::swept::arcs::table_of {arc kind g} {
    if {[dict exists $arc fine $kind]} { return [dict get $arc fine $kind] }
    dict create index_1 [dict get $g index_1] index_2 [dict get $g index_2] values [dict get $arc tables $kind]
}

# The arc without 'when' of a pin with several sensitising states copies
# measured conditional arcs, output edge by output edge: the cell_<edge> and
# <edge>_transition tables of the state whose cell_<edge> table is the
# slowest (largest mean), so that a tool that ignores 'when' stays
# pessimistic on each edge.  This is the kit's own convention: its default
# arcs copy, table by table, one conditional arc, and per output edge the
# slowest state by that measure in 272 of 296 tables of the ten kinds
# (R/L/SL x TT/FF/SS, read from the shipped libraries' structure: which of
# their conditional tables equals the default one); the other 24 are states
# whose mean delays lie close together.  (A single state for both edges, the
# slowest by the mean of cell_rise and cell_fall, put MAJIxp5's B cell_rise
# 12.8-15.7 % off the kit's default arc at FF: the kit's default copies
# (A * !C) for the rising edge and (!A * C) for the falling one.)
proc ::swept::arcs::fill_default_arcs {arcs} {
    set out {}
    foreach arc $arcs {
        if {[dict get $arc default]} {
            set from {}
            foreach edge {rise fall} {
                set best {}
                set bestv -Inf
                foreach a $arcs {
                    if {[dict get $a default] || [dict get $a pin] ne [dict get $arc pin]} continue
                    set s 0.0
                    set n 0
                    foreach row [dict get $a tables cell_$edge] {
                        foreach v $row { set s [expr {$s + $v}]; incr n }
                    }
                    if {$s / $n > $bestv} {
                        set bestv [expr {$s / $n}]
                        set best $a
                    }
                }
                foreach k [list cell_$edge ${edge}_transition] {
                    dict set arc tables $k [dict get $best tables $k]
                    if {[dict exists $best fine $k]} { dict set arc fine $k [dict get $best fine $k] }
                }
                dict set from $edge [dict get $best when]
            }
            dict set arc copied_from $from
        }
        lappend out $arc
    }
    return $out
}

proc ::swept::arcs::result {key corner} {
    variable results
    if {![info exists results($key,$corner)]} {
        ::swept::fail CHAR-1 "no results for $key at $corner: run char_run first"
    }
    return $results($key,$corner)
}

# Largest input-pin capacitance (Liberty max, library units) in a cell's
# characterisation result RES.
proc ::swept::arcs::max_cap {res} {
    set m 0.0
    dict for {pin d} [dict get $res caps] {
        dict for {edge v} $d { set m [expr {max($m, [lindex $v 0])}] }
    }
    return $m
}

proc ::swept::arcs::result_keys {} {
    variable results
    return [lsort [array names results]]
}

# Off-grid gate: fresh ngspice at the geometric midpoint of every cell of the
# kit's grid (36 points per arc and input edge on a 7 x 7 grid: points that
# neither the grid, the refinement's arithmetic-midpoint probes nor its added
# index points used), against the tables as written in the Liberty LIB (a
# path, or a dict flavour -> path), looked up as OpenSTA does (bilinear on
# each table's own indices).  A value passes within the off-grid bound of the
# simulated value, or within the deck's measured resolution (the floor).
# Returns a dict: verdicts (one per cell, pin, when and table kind), n,
# decks, worst, where, median, beyond (count over the relative bound).
proc ::swept::arcs::offgrid_gate {keys corner lib} {
    set bound [::swept::gates::bound offgrid]
    set fl(delay) [::swept::gates::bound offgrid_floor_delay_ps]
    set fl(transition) [::swept::gates::bound offgrid_floor_transition_ps]
    set jobs {}
    set meta {}
    set parsed [dict create]
    foreach key $keys {
        set cell [cell $key]
        set path [expr {[dict exists $lib [dict get $cell flavour]] ? [dict get $lib [dict get $cell flavour]] : $lib}]
        if {![dict exists $parsed $path]} { dict set parsed $path [::swept::lib::read_library $path] }
        set lc [::swept::lib::group [dict get $parsed $path] cell [dict get $cell name]]
        if {![llength $lc]} {
            ::swept::fail GATE-4 "off-grid gate: [dict get $cell name] is not in $path"
        }
        set g [grid $cell $corner]
        set s [dict get $g index_1]
        set l [dict get $g index_2]
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc default]} continue
            foreach edge {rise fall} {
                for {set i 0} {$i < [llength $s] - 1} {incr i} {
                    for {set j 0} {$j < [llength $l] - 1} {incr j} {
                        set slew [expr {sqrt([lindex $s $i] * [lindex $s $i+1])}]
                        set load [expr {sqrt([lindex $l $j] * [lindex $l $j+1])}]
                        lappend jobs [point_job $cell $arc $edge $slew $load $corner]
                        lappend meta [list $cell $arc $edge $slew $load $lc]
                    }
                }
            }
        }
    }
    set meas [::swept::runner::run $jobs "off-grid gate $corner"]
    set errs {}
    set worst 0.0
    set where ""
    set beyond 0
    # Per (cell, pin, when, table kind): worst relative error and whether every point passed.
    set items [dict create]
    foreach job $jobs m $meas x $meta {
        lassign $x cell arc edge slew load lc
        lassign [point_values $cell $arc $edge $corner $job $m] d t
        set oe [out_edge [dict get $arc sense] $edge]
        set tim [::swept::lib::timing_of $lc [dict get $cell info output] [dict get $arc pin] [dict get $arc when]]
        if {![llength $tim]} {
            ::swept::fail GATE-4 "off-grid gate: [dict get $cell name] has no timing group for [dict get $arc pin] when '[dict get $arc when]' in the written library"
        }
        foreach {kind spice class} [list cell_$oe $d delay ${oe}_transition $t transition] {
            set tab [::swept::lib::timing_table $tim $kind]
            if {![llength $tab]} {
                ::swept::fail GATE-4 "off-grid gate: [dict get $cell name] [dict get $arc pin] has no $kind table in the written library"
            }
            set v [::swept::interp::table2 [dict get $tab index_1] [dict get $tab index_2] [dict get $tab values] $slew $load]
            set e [expr {($v - $spice) / max(abs($spice), 1e-12)}]
            set ok [::swept::gates::rel_ok $v $spice $bound $fl($class)]
            lappend errs [expr {abs($e)}]
            if {abs($e) > $bound} { incr beyond }
            set what "slew=[format %.4g $slew] load=[format %.4g $load]: lib [format %.4g $v] spice [format %.4g $spice]"
            if {abs($e) > abs($worst)} {
                set worst $e
                set where "[dict get $cell name] [dict get $arc pin] [dict get $arc when] $kind $what"
            }
            set ik [list [dict get $cell name] [dict get $arc pin] [dict get $arc when] $kind]
            if {![dict exists $items $ik]} { dict set items $ik [dict create n 0 fails 0 worst 0.0 where "" fworst 0.0 fwhere ""] }
            set it [dict get $items $ik]
            dict incr it n
            if {abs($e) >= abs([dict get $it worst])} { dict set it worst $e; dict set it where $what }
            if {!$ok} {
                dict incr it fails
                if {abs($e) >= abs([dict get $it fworst])} { dict set it fworst $e; dict set it fwhere $what }
            }
            dict set items $ik $it
        }
    }
    set verdicts {}
    dict for {ik it} $items {
        lassign $ik name pin when kind
        set pass [expr {[dict get $it fails] == 0}]
        # A failing item is reported by its worst failing point (a point
        # within the floor may have a larger relative error).
        set w [expr {$pass ? "worst" : "fworst"}]
        set wh [expr {$pass ? "where" : "fwhere"}]
        lappend verdicts [::swept::gates::verdict $name "$pin[expr {$when ne {} ? " when $when" : ""}] $kind" offgrid \
            [dict get $it $w] % $pass "[dict get $it n] points, [dict get $it fails] missed; [dict get $it $wh]"]
    }
    return [dict create verdicts $verdicts n [llength $errs] decks [llength $jobs] worst $worst where $where \
        beyond $beyond median [::swept::report::median $errs]]
}

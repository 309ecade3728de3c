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
            set arcs [fill_default_arcs $arcs]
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
    return [llength $jobs]
}

# The arc without 'when' of a pin with several sensitising states is a copy of
# one measured conditional arc (as the kit's libraries do): the slowest one,
# by the mean of its cell_rise and cell_fall tables, so that a tool that
# ignores 'when' stays pessimistic.
proc ::swept::arcs::fill_default_arcs {arcs} {
    set out {}
    foreach arc $arcs {
        if {[dict get $arc default]} {
            set best {}
            set bestv -1
            foreach a $arcs {
                if {[dict get $a default] || [dict get $a pin] ne [dict get $arc pin]} continue
                set s 0.0
                set n 0
                foreach k {cell_rise cell_fall} {
                    foreach row [dict get $a tables $k] {
                        foreach v $row { set s [expr {$s + $v}]; incr n }
                    }
                }
                if {$s / $n > $bestv} {
                    set bestv [expr {$s / $n}]
                    set best $a
                }
            }
            dict set arc tables [dict get $best tables]
            dict set arc copied_from [dict get $best when]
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

# Off-grid check: geometric midpoints of grid intervals, spread over the grid,
# for every measured arc of the cells KEYS at CORNER; the library value is
# looked up in the written Liberty LIBS (dict flavour -> file) as OpenSTA does
# (bilinear) and compared with a fresh ngspice run.  Returns a dict: n, worst,
# where, beyond (count over 5 %), floor_fail (over 5 % and over 0.5 time units).
proc ::swept::arcs::offgrid_check {keys corner libs} {
    set jobs {}
    set meta {}
    foreach key $keys {
        set cell [cell $key]
        set lib [::swept::lib::read_library [dict get $libs [dict get $cell flavour]]]
        set lc [::swept::lib::group $lib cell [dict get $cell name]]
        set g [grid $cell $corner]
        set s [dict get $g index_1]
        set l [dict get $g index_2]
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc default]} continue
            foreach edge {rise fall} {
                foreach {i j} {0 0 1 4 2 2 3 5 4 1 5 5 5 0 0 5} {
                    set slew [expr {sqrt([lindex $s $i] * [lindex $s [expr {$i+1}]])}]
                    set load [expr {sqrt([lindex $l $j] * [lindex $l [expr {$j+1}]])}]
                    lappend jobs [point_job $cell $arc $edge $slew $load $corner]
                    lappend meta [list $cell $arc $edge $slew $load $lc]
                }
            }
        }
    }
    set meas [::swept::runner::run $jobs "off-grid check $corner"]
    set worst 0.0
    set where ""
    set errs {}
    set beyond 0
    set floor_fail {}
    foreach job $jobs m $meas x $meta {
        lassign $x cell arc edge slew load lc
        lassign [point_values $cell $arc $edge $corner $job $m] d t
        set oe [out_edge [dict get $arc sense] $edge]
        set tim [::swept::lib::timing_of $lc [dict get $cell info output] [dict get $arc pin] [dict get $arc when]]
        foreach {kind spice} [list cell_$oe $d ${oe}_transition $t] {
            set tab [::swept::lib::timing_table $tim $kind]
            set v [::swept::interp::table2 [dict get $tab index_1] [dict get $tab index_2] [dict get $tab values] $slew $load]
            set e [expr {($v - $spice) / max(abs($spice), 1.0)}]
            lappend errs [expr {abs($e)}]
            set what "[dict get $cell name] [dict get $arc pin] [dict get $arc when] $kind slew=[format %.3g $slew] load=[format %.3g $load]: lib [format %.4g $v] spice [format %.4g $spice]"
            if {abs($e) > 0.05} {
                incr beyond
                if {abs($v - $spice) > 0.5} { lappend floor_fail $what }
            }
            if {abs($e) > abs($worst)} {
                set worst $e
                set where $what
            }
        }
    }
    return [dict create n [llength $errs] decks [llength $jobs] worst $worst where $where beyond $beyond \
        floor_fail $floor_fail median [::swept::report::median $errs]]
}

# SET characterisation room (ngspice side of the pulse-width surrogate).
# From single-stage runs, through the same runner and cache as the delays:
#  - the filtering edge: the narrowest input pulse whose output crosses VDD/2,
#    found by the search room for every arc, pulse polarity, input edge and
#    load of a stated grid (these give k = w_min / tp);
#  - the measured width transfer: output width at input widths of stated
#    multiples of that edge (the improved model's table);
#  - where a cell passes every pulse (a slow input edge into a gate whose
#    switching threshold sits far from VDD/2: its output crosses VDD/2 at
#    every width tried down to the search's x_min), the filtering edge is 0,
#    as data; the transfer of those points is measured against a stated base
#    instead (proc transfer_base) and k is fitted over the other points only;
#  - strike to first width: the critical charge at each load and the width
#    (and edge slews) of the struck output at stated multiples of it.
# Times in the library's time unit (ps) and loads in its capacitance unit (fF)
# at this room's interface; seconds and farads only inside decks.
#
# Pulse polarity names the pulse at the arc's input by its leading edge:
# rise = 0->1->0, fall = 1->0->1.  The leading edge is the one that starts the
# output's departure from its DC value, so tp is the leading edge's delay and
# dt = D_trailing - D_leading, for inverting and non-inverting arcs alike; for
# an inverting arc this is the paper's rule (a 0->1->0 input pulse: tp = tp_HL,
# dt = tp_LH - tp_HL).

namespace eval ::swept::setchar {
    variable results
    array set results {}
    # Input edges (10-90 %, library time units) of the fitting sweeps: at the
    # nominal supply they span the output transitions of the kit's cells from
    # fanout 1 to fanout 8 (INVx1 at fanout 1: 7-9 ps; NAND3xp33 at fanout 3:
    # ~40 ps); at a reduced supply transitions are 2-3x longer.
    variable slews_nominal {5 10 20 40 80}
    variable slews_reduced {10 20 40 80 160}
    # Loads: multiples of the cell's own largest input capacitance (fanout
    # 0.25, 1, 3 and 8 of its own kind), so that INVx4 and INVx1 are swept over
    # the loads they meet.
    variable load_fanouts {0.25 1 3 8}
    # Input widths of the transfer table, as multiples of the filtering edge.
    variable ratios {1.02 1.1 1.25 1.5 2 3 5}
    # Strike charges, as multiples of the critical charge at each load.
    variable strike_ratios {1.1 1.25 1.5 2 3 5 7 10}
    # Reference receiver of the strike-width decks (the struck cell's
    # flavour), at two loads, fanouts of its own input capacitance.  A struck
    # node swings past the rails and recovers along a slow tail: a gate
    # reading it responds unlike one reading a ramp with the edge's slope
    # (INVx1 R TT, 3 qcrit: leading delay 4.7 ps where a 2.3 ps ramp gives
    # 5.5 ps, trailing 7.7 ps where the 8.8 ps ramp of its 50-60 % slope
    # gives 6.8 ps).  Measured per receiver kind in one deck, receivers of
    # several kinds did not converge at large charges (a node struck to
    # several volts: 10 of 896 R TT decks failed every solver fallback), so
    # one reference kind is measured and the surrogate applies its
    # corrections by the rule in surrogate.tcl (proc delay_fix).
    variable receiver_kind INVx1
    variable receiver_fanouts {1 4}
    # Names of a receiver's corrections, in the order receiver_fix gives them.
    variable fix_names {lead_shift lead_drive trail_shift trail_drive}
    # Width search: resolution relative to the width (0.5 %).
    variable resolution 0.005
    # The paper's constant, for comparison only.
    variable paper_k 1.1
    # k is fitted per flavour, corner and supply on these reference kinds
    # (the paper fitted inverter and NAND chains), whatever else a library
    # or netlist holds, so that one k describes the technology point.
    variable k_kinds {INVx1 NAND3xp33 NOR3xp33}
}

proc ::swept::setchar::clear {} {
    variable results
    array unset results
}

# --- grids -------------------------------------------------------------------------

proc ::swept::setchar::round3 {x} {
    return [format %.3g $x]
}

proc ::swept::setchar::slews {corner} {
    variable slews_nominal
    variable slews_reduced
    set c [::swept::kit::corner $corner]
    # Reduced supply: below the shipped header's nominal voltage.
    set f [lindex [::swept::kit::lib_files R [dict get $c models]] 0]
    set nom [dict get [::swept::kit::header $f] nom_voltage]
    return [expr {[dict get $c vdd] < $nom - 1e-9 ? $slews_reduced : $slews_nominal}]
}

# Largest input-pin capacitance of a characterised cell (library units).
proc ::swept::setchar::cin {key corner} {
    return [::swept::arcs::max_cap [::swept::arcs::result $key $corner]]
}

proc ::swept::setchar::loads {key corner} {
    variable load_fanouts
    set c [cin $key $corner]
    return [lmap f $load_fanouts {round3 [expr {$f * $c}]}]
}

# --- delay lookups from SWEPT's own tables -------------------------------------------

# Tables of the measured arc of KEY that matches ARC (pin and when).
proc ::swept::setchar::arc_tables {key corner arc} {
    foreach a [dict get [::swept::arcs::result $key $corner] arcs] {
        if {[dict get $a pin] eq [dict get $arc pin] && [dict get $a when] eq [dict get $arc when]} {
            return [dict get $a tables]
        }
    }
    ::swept::fail SET-1 "$key: no measured arc [dict get $arc pin] when '[dict get $arc when]'"
}

proc ::swept::setchar::lookup {key corner arc kind slew load} {
    set g [::swept::arcs::grid [::swept::arcs::cell $key] $corner]
    set t [dict get [arc_tables $key $corner $arc] $kind]
    return [::swept::interp::table2 [dict get $g index_1] [dict get $g index_2] $t $slew $load]
}

# Output edges of an arc for an input pulse of polarity POL: leading, trailing.
proc ::swept::setchar::out_edges {sense pol} {
    set lead [::swept::arcs::out_edge $sense $pol]
    set trail [expr {$lead eq "rise" ? "fall" : "rise"}]
    return [list $lead $trail]
}

# tp (leading edge delay) and dt (trailing minus leading) of ARC for an input
# pulse of polarity POL whose edges both have SLEW, at LOAD.
proc ::swept::setchar::tp_dt {key corner arc pol slew load} {
    lassign [out_edges [dict get $arc sense] $pol] lead trail
    set dl [lookup $key $corner $arc cell_$lead $slew $load]
    set dtr [lookup $key $corner $arc cell_$trail $slew $load]
    return [list $dl [expr {$dtr - $dl}]]
}

# --- the pulse deck ----------------------------------------------------------------------

# PWL text of a pulse from V0 to V1 and back whose VDD/2 crossings are T_LEAD
# and T_LEAD + W, with edges of full ramp R (seconds, volts).
proc ::swept::setchar::pwl {v0 v1 t_lead w r} {
    set num ::swept::decks::num
    set t0 [expr {$t_lead - $r / 2.0}]
    # (a width equal to the full ramp is the triangle's limit: a trapezoid
    # would put two corners at one time, which the integrator refuses)
    if {$w > $r * (1 + 1e-6)} {
        set pts [list 0 $v0 $t0 $v0 [expr {$t0 + $r}] $v1 [expr {$t_lead + $w - $r / 2.0}] $v1 \
            [expr {$t_lead + $w + $r / 2.0}] $v0]
    } else {
        # A triangle with the same slopes, peaking at the middle.
        set peak [expr {($v0 + $v1) / 2.0 + ($v1 - $v0) * ($w / 2.0) / $r}]
        set tm [expr {$t_lead + $w / 2.0}]
        set pts [list 0 $v0 $t0 $v0 $tm $peak [expr {2 * $tm - $t0}] $v0]
    }
    return [join [lmap x $pts {$num $x}] " "]
}

# One single-stage pulse deck as a runner job.  WIDTH and SLEW in library time
# units, LOAD in library capacitance units.
proc ::swept::setchar::pulse_job {key corner arc pol width slew load} {
    set cell [::swept::arcs::cell $key]
    set cond [::swept::arcs::conditions $cell $corner]
    set vdd [dict get $cond vdd]
    set ts [dict get $cond time_scale]
    set cs [dict get $cond cap_scale]
    set lo [dict get $cond slew_lower_threshold_pct_rise]
    set hi [dict get $cond slew_upper_threshold_pct_rise]
    set r [expr {$slew * $ts * [dict get $cond slew_derate_from_library] / (($hi - $lo) / 100.0)}]
    set w [expr {$width * $ts}]
    set t_lead [expr {10e-12 + $r / 2.0}]
    # Window after the trailing edge: four times the arc's slower delay and
    # output transition at this point, from SWEPT's own tables, plus 20 ps.
    lassign [out_edges [dict get $arc sense] $pol] lead trail
    set tail 0.0
    foreach e [list $lead $trail] {
        set tail [expr {max($tail, [lookup $key $corner $arc cell_$e $slew $load] + [lookup $key $corner $arc ${e}_transition $slew $load])}]
    }
    set tstop [expr {$t_lead + $w + $r / 2.0 + 4.0 * $tail * $ts + 20e-12}]
    set tmax_ps [expr {min(1.0, max(0.25, 0.05 * $slew * $ts / 1e-12))}]
    set pin [dict get $arc pin]
    set out [dict get $cell info output]
    set nodes [::swept::kit::port_nodes [dict get $cell name] [dict get $cell ports] \
        [dict create $pin in $out out] [dict get $arc side]]
    set v0 [expr {$pol eq "rise" ? 0.0 : $vdd}]
    set v1 [expr {$pol eq "rise" ? $vdd : 0.0}]
    set out_high [expr {$lead eq "fall"}]
    set models [::swept::kit::model_file [dict get $cond models]]
    set num ::swept::decks::num
    set side {}
    dict for {k v} [dict get $arc side] { lappend side "$k=$v" }
    set values [dict create \
        CELL [dict get $cell name] FLAVOUR [dict get $cell flavour] NETLIST_KIND [dict get $cell netlist] \
        PIN $pin OUT $out SIDE [expr {[llength $side] ? [join $side ,] : "none"}] \
        POLARITY [expr {$pol eq "rise" ? "0->1->0" : "1->0->1"}] \
        SHAPE [expr {$w >= $r ? "trapezoid" : "triangle"}] \
        WIDTH "[$num $width] [dict get $cond time_unit]" SLEW "[$num $slew] [dict get $cond time_unit]" \
        LOAD "[$num $load] [join [dict get $cond cap_unit] {}]" \
        CORNER [dict get $cond name] VDD [$num $vdd] TEMP [$num [dict get $cond temp]] \
        DEPENDS [::swept::runner::depends $models] MODELS $models NETLIST [dict get $cell netlist_text] \
        PWL [pwl $v0 $v1 $t_lead $w $r] DUT_NODES [join $nodes " "] LOAD_F [$num [expr {$load * $cs}]] \
        TSTEP [$num [expr {$tmax_ps * 1e-12}]] TMAX [$num [expr {$tmax_ps * 1e-12}]] TSTOP [$num $tstop] T_FINAL [$num [expr {$tstop - 0.02 * ($tstop - $t_lead)}]] \
        T_CHECK [$num 5e-12] T_START [$num [expr {$t_lead - $r / 2.0}]] \
        EXT [expr {$out_high ? "MIN" : "MAX"}] V_HALF [$num [expr {$vdd / 2.0}]]]
    set name "[dict get $cell name] $pin[expr {[dict get $arc when] ne {} ? " when [dict get $arc when]" : {}}]\
pulse $pol width=[format %.4g $width] edge=$slew load=$load \[$corner [dict get $cell netlist]\]"
    return [dict create name $name text [::swept::decks::render pulse.sp $values] \
        expect {v_in_initial v_out_initial v_ext t_in_1 t_in_2 v_out_final} optional {t_out_1 t_out_2 t_out_3} \
        width $width out_high $out_high vdd $vdd ts $ts]
}

# Operating point and stimulus checks of a finished pulse deck.
proc ::swept::setchar::check_pulse {job meas} {
    set vdd [dict get $job vdd]
    set hi [dict get $job out_high]
    foreach {what v want} [list output [dict get $meas v_out_initial] [expr {$hi ? $vdd : 0.0}] \
                               "output after the pulse" [dict get $meas v_out_final] [expr {$hi ? $vdd : 0.0}]] {
        if {abs($v - $want) > 0.1 * $vdd} {
            ::swept::fail SET-2 "deck '[dict get $job name]': $what at $v V, expected $want V"
        }
    }
    set win [expr {([dict get $meas t_in_2] - [dict get $meas t_in_1]) / [dict get $job ts]}]
    if {abs($win - [dict get $job width]) > 0.01 * [dict get $job width] + 0.05} {
        ::swept::fail SET-3 "deck '[dict get $job name]': input width as applied is $win, not [dict get $job width]"
    }
}

# Width of the output pulse (library time units); 0 when the output never
# crossed VDD/2.  A lone crossing or a third one is an error naming the deck.
proc ::swept::setchar::out_width {job meas} {
    check_pulse $job $meas
    set has1 [dict exists $meas t_out_1]
    set has2 [dict exists $meas t_out_2]
    if {!$has1} { return 0.0 }
    if {!$has2} {
        ::swept::fail SET-4 "deck '[dict get $job name]': the output crossed VDD/2 once and never came back in the window"
    }
    if {[dict exists $meas t_out_3]} {
        ::swept::fail SET-4 "deck '[dict get $job name]': the output crossed VDD/2 three times (a second pulse)"
    }
    return [expr {([dict get $meas t_out_2] - [dict get $meas t_out_1]) / [dict get $job ts]}]
}

# --- the filtering edge: one search per (arc, polarity, edge, load) ----------------------

proc ::swept::setchar::w_margin {p job meas} {
    check_pulse $job $meas
    set vdd [dict get $job vdd]
    set v0 [expr {[dict get $job out_high] ? $vdd : 0.0}]
    return [expr {abs([dict get $meas v_ext] - $v0) - $vdd / 2.0}]
}

proc ::swept::setchar::w_excursion {p job meas} {
    set vdd [dict get $job vdd]
    set v0 [expr {[dict get $job out_high] ? $vdd : 0.0}]
    return [expr {abs([dict get $meas v_ext] - $v0)}]
}

proc ::swept::setchar::w_job {p x} {
    pulse_job [dict get $p key] [dict get $p corner] [dict get $p arc] [dict get $p pol] \
        [format %.6g $x] [dict get $p slew] [dict get $p load]
}

proc ::swept::setchar::w_first {p} {
    return [expr {1.3 * [dict get $p tp]}]
}

proc ::swept::setchar::w_what {p} {
    set arc [dict get $p arc]
    return "[dict get $p key] [dict get $arc pin][expr {[dict get $arc when] ne {} ? " when [dict get $arc when]" : {}}] pulse [dict get $p pol] edge=[dict get $p slew] load=[dict get $p load] [dict get $p corner]"
}

proc ::swept::setchar::w_half {p} {
    set cond [::swept::arcs::conditions [::swept::arcs::cell [dict get $p key]] [dict get $p corner]]
    return [expr {[dict get $cond vdd] / 2.0}]
}

# Measured arcs of a cell (the default copies are not measured).
proc ::swept::setchar::cell_arcs {key} {
    return [lmap a [dict get [::swept::arcs::cell $key] arcs] {expr {[dict get $a default] ? [continue] : $a}}]
}

# Every search of one cell at one corner.
proc ::swept::setchar::edge_problems {key corner} {
    set out {}
    set ai 0
    foreach arc [cell_arcs $key] {
        foreach pol {rise fall} {
            foreach s [slews $corner] {
                foreach l [loads $key $corner] {
                    lassign [tp_dt $key $corner $arc $pol $s $l] tp dt
                    lappend out [dict create key $key corner $corner arc $arc ai $ai pol $pol slew $s load $l tp $tp dt $dt]
                }
            }
        }
        incr ai
    }
    return $out
}

# Filtering edges (searches, all PROBLEMS in one batch: see edge_problems),
# then the width transfer of each.  Returns one point per problem, in order:
# dict slew load tp dt wmin wmin_lo runs out (output widths over the ratios)
# base all_pass pass pass_job pass_meas (see assemble_arc).
proc ::swept::setchar::edge_points {problems} {
    variable resolution
    variable ratios
    set cfg [dict create job ::swept::setchar::w_job margin ::swept::setchar::w_margin \
        excursion ::swept::setchar::w_excursion first ::swept::setchar::w_first \
        what ::swept::setchar::w_what half_of ::swept::setchar::w_half \
        resolution $resolution x_min 0.01 x_max 20000 unit_scale 1.0 unit ps code SET-5 all_pass_ok 1 \
        msg_all_pass "the output crosses VDD/2 at every width tried down to" \
        msg_none_pass "the output never crosses VDD/2 up to"]
    # A point that passes every width (filtering edge 0) is data, not an
    # error: all_pass_ok (search.tcl).  Never passing up to x_max stays SET-5.
    set found [::swept::search::run $problems $cfg "set: filtering edge"]
    # Transfer: output width at multiples of the edge (of the base, where the
    # edge is 0: proc transfer_base).
    set jobs {}
    foreach p $problems f $found {
        set base [transfer_base $p $f]
        foreach r $ratios {
            lappend jobs [w_job $p [expr {$r * $base}]]
        }
    }
    set meas [::swept::runner::run $jobs "set: width transfer"]
    set i 0
    set points {}
    foreach p $problems f $found {
        set wo {}
        foreach r $ratios {
            set w [out_width [lindex $jobs $i] [lindex $meas $i]]
            if {$w <= 0} {
                ::swept::fail SET-6 "deck '[dict get [lindex $jobs $i] name]': no output pulse at $r x the [expr {[dict exists $f all_pass] ? "transfer base (tp; every width passes)" : "filtering edge"}] [format %.4g [transfer_base $p $f]]"
            }
            lappend wo $w
            incr i
        }
        # pass: the smallest width that passed (the filtering edge, or the
        # smallest width tried where every width passed), with its deck.
        lappend points [dict create slew [dict get $p slew] load [dict get $p load] tp [dict get $p tp] \
            dt [dict get $p dt] wmin [dict get $f x] wmin_lo [dict get $f x_lo] runs [dict get $f runs] out $wo \
            base [transfer_base $p $f] all_pass [dict exists $f all_pass] \
            pass [expr {[dict exists $f all_pass] ? [dict get $f x_pass] : [dict get $f x]}] \
            pass_job [dict get $f job] pass_meas [dict get $f meas]]
    }
    return $points
}

# --- char_run -what set -------------------------------------------------------------------

# Characterise every defined cell at every corner: filtering edges, transfer
# tables and strike widths.  Returns {decks runs seconds}.
proc ::swept::setchar::char_run {corners strikes {keys {}}} {
    variable results
    variable ratios
    variable strike_ratios
    set t0 [clock milliseconds]
    if {![llength $keys]} { set keys [::swept::arcs::cell_keys] }
    # Plain-netlist cells are for accuracy checks only; SET tables come from
    # the extracted netlists.
    set keys [lmap k $keys {expr {[dict get [::swept::arcs::cell $k] netlist] eq "extracted" ? $k : [continue]}}]
    set st0 [::swept::runner::stats]
    # 1-2. Filtering edges (searches, all cells and corners in one batch) and
    # the width transfer (proc edge_points).
    set problems {}
    foreach key $keys {
        foreach corner $corners {
            lappend problems {*}[edge_problems $key $corner]
        }
    }
    set points [edge_points $problems]
    array set acc {}
    foreach p $problems pt $points {
        lappend acc([list [dict get $p key] [dict get $p corner] [dict get $p ai] [dict get $p pol]]) $pt
    }
    # 3. Strike widths.
    set strike_res [strike_widths $keys $corners $strikes]
    # Assemble per cell and corner.
    foreach key $keys {
        foreach corner $corners {
            set arcs {}
            set ai 0
            foreach arc [cell_arcs $key] {
                foreach pol {rise fall} {
                    set pts $acc([list $key $corner $ai $pol])
                    lappend arcs [assemble_arc $key $corner $arc $pol $pts]
                }
                incr ai
            }
            set results($key,$corner) [dict create key $key corner $corner slews [slews $corner] \
                loads [loads $key $corner] ratios $ratios strike_ratios $strike_ratios arcs $arcs \
                strikes [dict get $strike_res $key,$corner]]
        }
    }
    set st [::swept::runner::stats]
    set decks [expr {[dict get $st decks] - [dict get $st0 decks]}]
    set runs [expr {[dict get $st ngspice_runs] - [dict get $st0 ngspice_runs]}]
    return [list $decks $runs [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# The input width a point's transfer table is measured against: its
# filtering edge; where every width passes (filtering edge 0, search
# all_pass), the arc's tp at that point (leading delay from SWEPT's delay
# table), and never below the smallest width tried.  Why tp: ratio x 0 is no
# width at all, and ratio x the smallest width tried (0.01-0.04 ps) would
# measure seven copies of the same flat output; 1.02-5 tp spans the widths
# where the transfer bends (the paper's regions 4 and 3) and is what the
# neighbouring points' own bases are (their filtering edge is k tp, k near 1),
# so the surrogate's interpolation in ratio compares like with like.
# Measured: NAND3xp33 C and NOR3xp33 A, SL FF, rise pulse, edge 80 ps, 0.25x
# load: every width passes down to 0.012 ps (output 4.4-4.5 ps wide there), tp
# 2.8-2.9 ps, where the neighbouring edge 40 ps has a filtering edge of 3.0-3.2 ps.
proc ::swept::setchar::transfer_base {p f} {
    if {![dict exists $f all_pass]} { return [dict get $f x] }
    return [expr {max([dict get $p tp], [dict get $f x_pass])}]
}

# Tables of one arc and polarity from its points (slew-major, load-minor).
# An arc with a point that passes every width (wmin 0) also gets, per point,
# base (the width its transfer row is measured against: proc transfer_base),
# pass (the smallest width that passed: the filtering edge, or the smallest
# width tried) and pass_out (the output width measured at pass, from the
# search's own deck there), the surrogate's anchor below the first ratio.  An
# arc without one gets none of these, so its tables are as before.
proc ::swept::setchar::assemble_arc {key corner arc pol pts} {
    variable ratios
    set sl [slews $corner]
    set ld [loads $key $corner]
    set byp [dict create]
    foreach p $pts { dict set byp [list [dict get $p slew] [dict get $p load]] $p }
    foreach name {wmin tp dt runs kval} { set $name {} }
    set transfer [lrepeat [llength $ratios] {}]
    foreach s $sl {
        foreach name {wmin tp dt runs kval} { set row_$name {} }
        set rows [lrepeat [llength $ratios] {}]
        foreach l $ld {
            set p [dict get $byp [list $s $l]]
            lappend row_wmin [dict get $p wmin]
            lappend row_tp [dict get $p tp]
            lappend row_dt [dict get $p dt]
            lappend row_runs [dict get $p runs]
            lappend row_kval [expr {[dict get $p wmin] / [dict get $p tp]}]
            set ri 0
            foreach w [dict get $p out] {
                lset rows $ri [concat [lindex $rows $ri] $w]
                incr ri
            }
        }
        foreach name {wmin tp dt runs kval} { lappend $name [set row_$name] }
        set ri 0
        foreach r $rows {
            lset transfer $ri [concat [lindex $transfer $ri] [list $r]]
            incr ri
        }
    }
    lassign [out_edges [dict get $arc sense] $pol] lead trail
    set res [dict create pin [dict get $arc pin] when [dict get $arc when] side [dict get $arc side] \
        sense [dict get $arc sense] pol $pol out_lead $lead wmin $wmin tp $tp dt $dt runs $runs k $kval \
        transfer $transfer]
    if {[llength [lsearch -all -exact [lmap p $pts {dict get $p all_pass}] 1]]} {
        foreach name {base pass pass_out} { set $name {} }
        foreach s $sl {
            foreach name {base pass pass_out} { set row_$name {} }
            foreach l $ld {
                set p [dict get $byp [list $s $l]]
                lappend row_base [dict get $p base]
                lappend row_pass [dict get $p pass]
                lappend row_pass_out [out_width [dict get $p pass_job] [dict get $p pass_meas]]
            }
            foreach name {base pass pass_out} { lappend $name [set row_$name] }
        }
        dict set res base $base
        dict set res pass $pass
        dict set res pass_out $pass_out
    }
    return $res
}

# --- strike widths --------------------------------------------------------------------------

# Critical charge at the SET loads of each cell, then strike decks at multiples
# of it.  Returns dict "key,corner" -> list of {strike state side loads qcrit
# width lead_slew trail_slew runs} (tables ratio-major, load-minor).
proc ::swept::setchar::strike_widths {keys corners strikes} {
    variable strike_ratios
    set rcv [receivers $keys $corners]
    set problems {}
    foreach key $keys {
        set cell [::swept::arcs::cell $key]
        foreach corner $corners {
            foreach sn $strikes {
                lappend problems {*}[::swept::qcrit::problems $cell $corner $sn [loads $key $corner]]
            }
        }
    }
    set found [::swept::qcrit::search $problems "set: critical charge"]
    set jobs {}
    foreach f $found {
        foreach r $strike_ratios {
            lappend jobs [::swept::qcrit::job $f [expr {$r * [dict get $f qcrit]}] 0 \
                [dict get $rcv [dict get $f cell flavour],[dict get $f corner]]]
        }
    }
    set meas [::swept::runner::run $jobs "set: strike widths"]
    # A node struck far above its critical charge may not recover within the
    # critical-charge decks' window: run those again with the window doubled,
    # up to 32 times, before calling it an error.
    for {set round 0} {$round < 5} {incr round} {
        set again {}
        set i 0
        foreach f $found {
            foreach r $strike_ratios {
                set m [lindex $meas $i]
                set near [expr {[dict get $f state] eq "high" ? "t_60_2" : "t_40_2"}]
                if {[dict exists $m t_half_1] && !([dict exists $m t_half_2] && [dict exists $m $near])} { lappend again $i }
                incr i
            }
        }
        if {![llength $again]} break
        set rj {}
        foreach i $again {
            set j [lindex $jobs $i]
            set fi [expr {$i / [llength $strike_ratios]}]
            lappend rj [::swept::qcrit::job [lindex $found $fi] [dict get $j q] [expr {2.0 * [dict get $j window]}] [dict get $j receivers]]
        }
        set rm [::swept::runner::run $rj "set: strike widths (longer window)"]
        foreach i $again j $rj m $rm {
            lset jobs $i $j
            lset meas $i $m
        }
    }
    set i 0
    array set grp {}
    foreach f $found {
        foreach what {ws ls tsl} { set $what {} }
        # rfix: receiver -> {correction name -> values over the ratios}
        set rfix [dict create]
        foreach r $strike_ratios {
            set job [lindex $jobs $i]
            set m [lindex $meas $i]
            lassign [strike_pulse $f $job $m] w sl st
            foreach what {ws ls tsl} v [list $w $sl $st] { lappend $what $v }
            dict for {rname v} [receiver_fix $f $job $m $sl $st] {
                foreach n $::swept::setchar::fix_names x $v {
                    set l [expr {[dict exists $rfix $rname $n] ? [dict get $rfix $rname $n] : {}}]
                    dict set rfix $rname $n [concat $l [list $x]]
                }
            }
            incr i
        }
        set cell [dict get $f cell]
        set k [list [dict get $cell key] [dict get $f corner] [dict get $f strike] [dict get $f state] \
            [::swept::qcrit::side_text [dict get $f side]]]
        lappend grp($k) [dict create load [dict get $f load] qcrit [dict get $f qcrit] runs [dict get $f runs] \
            width $ws lead $ls trail $tsl receivers $rfix side [dict get $f side]]
    }
    set out [dict create]
    foreach key $keys {
        foreach corner $corners { dict set out $key,$corner {} }
    }
    foreach k [lsort [array names grp]] {
        lassign $k key corner sn state sidet
        set byl [lsort -real -index 1 [lmap e $grp($k) {list $e [dict get $e load]}]]
        set pts [lmap e $byl {lindex $e 0}]
        set tab [dict create strike $sn state $state side [dict get [lindex $pts 0] side] \
            loads [lmap p $pts {dict get $p load}] \
            qcrit [lmap p $pts {expr {[dict get $p qcrit] / 1e-15}}] runs [lmap p $pts {dict get $p runs}]]
        foreach what {width lead trail} {
            set rows {}
            for {set ri 0} {$ri < [llength $strike_ratios]} {incr ri} {
                lappend rows [lmap p $pts {lindex [dict get $p $what] $ri}]
            }
            dict set tab $what $rows
        }
        # Per receiver kind: its corrections, ratio x load like the width.
        set rtabs [dict create]
        foreach rname [dict keys [dict get [lindex $pts 0] receivers]] {
            foreach what $::swept::setchar::fix_names {
                set rows {}
                for {set ri 0} {$ri < [llength $strike_ratios]} {incr ri} {
                    lappend rows [lmap p $pts {lindex [dict get $p receivers $rname $what] $ri}]
                }
                dict set rtabs $rname $what $rows
            }
        }
        dict set tab receivers $rtabs
        dict lappend out $key,$corner $tab
    }
    return $out
}

# Width and edge slews (library time units) of a struck output.  The edge
# slew is the 10-90 % time of a ramp with the edge's slope between VDD/2 and
# the 60 % (a node held high, struck down) or 40 % (held low, struck up)
# crossing: the half of the swing on the held side, which every edge that
# flips the node passes, while a pulse near the critical charge need not reach
# the far side.
proc ::swept::setchar::strike_pulse {f job meas} {
    set cond [::swept::arcs::conditions [dict get $f cell] [dict get $f corner]]
    set ts [dict get $cond time_scale]
    set near [expr {[dict get $f state] eq "high" ? "t_60" : "t_40"}]
    foreach m [list t_half_1 t_half_2 ${near}_1 ${near}_2] {
        if {![dict exists $meas $m]} {
            ::swept::fail SET-7 "deck '[dict get $job name]': the struck output did not flip and return ($m missing)"
        }
    }
    set w [expr {([dict get $meas t_half_2] - [dict get $meas t_half_1]) / $ts}]
    set sl [expr {8.0 * abs([dict get $meas t_half_1] - [dict get $meas ${near}_1]) / $ts}]
    set st [expr {8.0 * abs([dict get $meas ${near}_2] - [dict get $meas t_half_2]) / $ts}]
    return [list $w $sl $st]
}

# The receivers of the strike-width decks: for each flavour among KEYS and
# corner, a list of {key loads} (see qcrit::job) holding the reference kind,
# defined and characterised for delay when it is not yet.
proc ::swept::setchar::receivers {keys corners} {
    variable receiver_kind
    variable receiver_fanouts
    set out [dict create]
    foreach fl [lsort -unique [lmap k $keys {dict get [::swept::arcs::cell $k] flavour}]] {
        set rk [::swept::arcs::full_name $receiver_kind $fl]/extracted
        if {![::swept::arcs::defined $rk]} {
            ::swept::info_msg "set: characterising $receiver_kind ($fl), the strike decks' reference receiver (not written to your libraries)"
            ::swept::arcs::define_internal $receiver_kind $fl
        }
        set need [lmap c $corners {expr {[catch {::swept::arcs::result $rk $c}] ? $c : [continue]}}]
        if {[llength $need]} { ::swept::arcs::char_run $need [list $rk] }
        foreach c $corners {
            set cin [cin $rk $c]
            dict set out $fl,$c [list [dict create key $rk loads [lmap f $receiver_fanouts {round3 [expr {$f * $cin}]}]]]
        }
    }
    return $out
}

# Receiver-equivalent corrections of the two struck edges (library time
# units), per receiver of the deck: each edge keeps the slew measured on the
# node, and the receiver responds after its table delay
# D(s, C) plus shift + (drive - 1) b(s) C, where b is the table's slope in
# load at s.  shift and drive are fitted so that the receiver at its two
# loads gives the delays measured in the deck (drive < 1: the node's swing
# past the rail overdrives it; > 1: the slow recovering tail holds it back).
# Where either copy filters the struck pulse there is nothing to fit: no
# correction (0, 1).  Returns dict receiver cell name -> {lead_shift
# lead_drive trail_shift trail_drive}.
proc ::swept::setchar::receiver_fix {f job meas sl st} {
    set ts [dict get [::swept::arcs::conditions [dict get $f cell] [dict get $f corner]] time_scale]
    set corner [dict get $f corner]
    set first [expr {[dict get $f state] eq "high" ? "fall" : "rise"}]
    set second [expr {$first eq "fall" ? "rise" : "fall"}]
    set out [dict create]
    set k 0
    foreach rv [dict get $job receivers] {
        incr k
        set rk [dict get $rv key]
        set rname [dict get [::swept::arcs::cell $rk] name]
        lassign [dict get $rv loads] c1 c2
        set ok 1
        foreach i {1 2} { foreach e {1 2} { if {![dict exists $meas t_rcv${k}_${i}_$e]} { set ok 0 } } }
        if {!$ok} { dict set out $rname {0.0 1.0 0.0 1.0}; continue }
        set arc [::swept::qcrit::first_arc [::swept::arcs::cell $rk]]
        set fix {}
        foreach e {1 2} s [list $sl $st] node_edge [list $first $second] {
            set kind cell_[::swept::arcs::out_edge [dict get $arc sense] $node_edge]
            set d1 [expr {([dict get $meas t_rcv${k}_1_$e] - [dict get $meas t_half_$e]) / $ts}]
            set d2 [expr {([dict get $meas t_rcv${k}_2_$e] - [dict get $meas t_half_$e]) / $ts}]
            set D1 [lookup $rk $corner $arc $kind $s $c1]
            set D2 [lookup $rk $corner $arc $kind $s $c2]
            set b [expr {($D2 - $D1) / ($c2 - $c1)}]
            set drive [expr {(($d2 - $d1) / ($c2 - $c1)) / $b}]
            set shift [expr {$d1 - $D1 - ($drive - 1.0) * $b * $c1}]
            lappend fix $shift $drive
        }
        dict set out $rname $fix
    }
    return $out
}

# --- results and k ------------------------------------------------------------------------------

proc ::swept::setchar::result {key corner} {
    variable results
    if {![info exists results($key,$corner)]} {
        ::swept::fail SET-8 "no SET characterisation for $key at $corner: run char_run -what set first"
    }
    return $results($key,$corner)
}

# SET tables of KEY at CORNER, with strike widths for every strike of
# STRIKES (a trapezoid needs none; a strike site its own).
proc ::swept::setchar::has {key corner {strikes {}}} {
    variable results
    if {![info exists results($key,$corner)]} { return 0 }
    set have [lsort -unique [lmap s [dict get $results($key,$corner) strikes] {dict get $s strike}]]
    foreach sn $strikes {
        if {$sn ni $have} { return 0 }
    }
    return 1
}

# The reference kinds' keys among KEYS (all of KEYS when none is there).
proc ::swept::setchar::k_keys {keys} {
    variable k_kinds
    set ref [lmap k $keys {expr {[dict get [::swept::arcs::cell $k] kind] in $k_kinds ? $k : [continue]}}]
    return [expr {[llength $ref] ? $ref : $keys}]
}

# k over every point of the given results with a filtering edge: dict k
# (median), lo, hi (10th and 90th percentiles), min, max, n (points), runs
# (search decks, all points), all_pass (points left out: every width passes
# there, wmin 0 and k 0, which says nothing of k as a ratio to tp).
proc ::swept::setchar::k_fit {reslist} {
    set ks {}
    set runs 0
    set all_pass 0
    foreach r $reslist {
        foreach a [dict get $r arcs] {
            foreach row [dict get $a k] wrow [dict get $a wmin] {
                foreach v $row w $wrow {
                    if {$w > 0} { lappend ks $v } else { incr all_pass }
                }
            }
            foreach row [dict get $a runs] { foreach v $row { incr runs $v } }
        }
    }
    if {![llength $ks]} {
        ::swept::fail SET-9 "no SET characterisation to fit k from"
    }
    set s [lsort -real $ks]
    set n [llength $s]
    return [dict create k [::swept::report::median $s] lo [lindex $s [expr {int(0.1 * ($n - 1))}]] \
        hi [lindex $s [expr {int(ceil(0.9 * ($n - 1)))}]] min [lindex $s 0] max [lindex $s end] n $n runs $runs \
        all_pass $all_pass]
}

# SET data room: SWEPT's SET data, the waveform model's output-width tables
# (write_set_tables, make lib), checked against fresh ngspice before they are
# written, and their reader.
#
# Per arc (related_pin, when) and pulse polarity of each single-stage kind,
# the output width at VDD/2 of a trapezoid of width W (at VDD/2, both edges of
# the input slew) into a load C, and the filtering edge (the narrowest W
# whose output crosses VDD/2).  Every value comes from the waveform model
# integrating ONE stage (csm.tcl's stage tables, src/csmsim.c; a few ms per
# point): the filtering edge by search on the integrator, the widths on the
# grids below.  Before the file is written, every arc and polarity is played
# back in ngspice (templates/pulse.sp on the extracted cell, through the
# runner and cache) at widths and loads the tables never saw (proc check):
# an arc whose tables miss a bound is LEFT OUT of the file and listed, with
# what it missed, the measured value and the bound, in FILE.leftout (and
# printed).  Kinds with several channel-connected stages (BUFx2, XOR2xp5)
# have no stage tables yet: FILE.leftout names them (not built); nothing is
# filled in for them.  The edge models' tables (propagate_set -model
# transfer|paper) are a comparison, in edge_tables.tcl, never written here.
#
# File layout (Liberty grammar; times in time_unit, capacitances in
# capacitive_load_unit):
#   library (swept_set_<flavour>_<models>_<vdd>_<temp>) {
#     comment, delay_library (the Liberty whose tables give tp), set_model :
#     waveform, time_unit, capacitive_load_unit, voltage_unit, nom_voltage,
#     nom_temperature, models, flavour
#     check_bounds : "..."      the bounds every arc written here met (below)
#     left_out_file : "NAME.leftout"   the arcs and kinds not written
#     lu_table_template (swept_set_filter) { input_net_transition x
#                                 total_output_net_capacitance }
#     lu_table_template (swept_set_width) { input_pulse_width_above_filter
#                                 x total_output_net_capacitance }
#     cell (NAME) {
#       swept_set_arc () {        one per arc and pulse polarity that passed
#         related_pin, when, side_inputs ("B=1,C=1"), timing_sense,
#         pulse_polarity          the input pulse by its leading edge:
#                                 rise = 0->1->0, fall = 1->0->1
#         output_leading_edge     rise|fall: the output edge that starts it
#         stage_terminals         "in out", or "in int out" where the stack's
#                                 node next to the switching transistor is a
#                                 state of the stage (csm.tcl)
#         filter_width (swept_set_filter)   slew x load: F, the narrowest
#                                 input width whose output crosses VDD/2
#                                 (search on the integrator to 1e-4 of
#                                 itself); 0 where every width down to
#                                 0.01 ps crosses
#         output_width (swept_set_width) {  one per input slew
#           input_net_transition : S;       the slew (10-90 %) of both edges
#           index_1: u = W - F(S, C), the input width at VDD/2 above that
#           load's filtering edge; index_2: the loads of filter_width;
#           values: the output width at VDD/2 for W = F(S, C) + u (at u = 0,
#           just at the edge: a narrow output; where F is 0, row u = 0 holds
#           the output at the smallest width tried, 0.01 ps)
#         }
#         check_points, check_wide_points, check_worst_wide_pct,
#         check_near_points, check_worst_near_ps, check_one_only,
#         check_edge_playback ("passed of run")   the ngspice check's figures
#       }
#     }
#   }
# FILE.leftout, beside it (plain text): '#' lines (what it is, the bounds),
# then one tab-separated row per miss: cell, arc ("A", "B when (...)"),
# pulse polarity, what missed, the measured value (with its point), the
# bound; a kind not built: cell, -, -, "not built: ...", -, -.
#
# Reading a table (SWEPT's reader, proc output_width; the rule the check
# holds the tables to): the slew must be one of the tables' (slews are not
# interpolated); the load within index_2 and u within index_1 (never
# extrapolated):
#   F = filter_width(S, C), linear in C between its loads;
#   W < F: filtered (output width 0);
#   else the output width is output_width(S) at (u = W - F, C), bilinear.
# An index of widths above the edge keeps every column's points just above
# its own filtering edge, where the output width rises like the square
# root of W - F (INVx1 R TT, 80 ps edges, 2.46 fF: 4.7, 8.2, 15.0, 26.0 ps
# at 0.1, 0.3, 1, 3 ps above the edge), so bilinear reading never mixes a
# filtered point with a passing one.
#
# Grids (stated): slews 5, 20, 80 ps at the nominal supply and 10, 40, 160 ps
# at a reduced one (setchar.tcl: the span of the kit's output transitions
# from fanout 1 to 8); loads: the cell's largest input capacitance times
# 2^(k/4), k = -8..12 (0.25 to 8 times it, 21 loads, 3 significant digits):
# F is concave in C (INVx1 R TT rise, 80 ps: 44.80, 52.46, 61.52 ps at 2.46,
# 3.48, 4.92 fF), and linear interpolation over a factor 2 puts it 0.7-1.0
# ps off, over 2^(1/4) 0.07 ps (measured on the integrator at 41 loads,
# INVx1 and NOR3xp33 A); u: Fmax x {0, 1e-4, 2e-4, 5e-4, 1e-3, 2e-3, 5e-3,
# 0.01, 0.02, 0.035, 0.05, 0.075, 0.1, 0.15, 0.2, 0.27, 0.35, 0.5, 0.75, 1,
# 1.5, 2, 3, 5, 8, 12, 20} (27 points), Fmax the table's largest F (or,
# where F is 0 at a load, that load's tp): dense at the edge, up to 20 Fmax
# above it.
#
# The check (proc check, run by write_set_tables; bounds in variable
# bounds), for every arc and polarity that was built, on the file as
# written and read back:
#   - widths: at each slew, at the geometric midpoints of every third load
#     interval (staggered by slew so that the three slews cover every
#     interval: 20 loads per arc and polarity), at 0.96, 1.05 and 1.25 F and
#     at F + 5 tp (F read at that load, tp the arc's leading-edge delay from
#     SWEPT's delay table at that slew and load): the width read from the
#     file vs a fresh single-stage ngspice deck of the extracted cell
#     (setchar::pulse_job, the same trapezoid the integrator saw): within
#     5 % where both widths are >= 3 tp, within 3 ps otherwise, and never a
#     pulse in only one of the two (80 points);
#   - the filtering edge: at every third load of filter_width (staggered
#     likewise: 21 loads), ngspice 2 % under F must not cross VDD/2 and 2 %
#     over F must (where F is 0: 0.0102 ps must cross).

namespace eval ::swept::settab {
    variable slews_nominal {5 20 80}
    variable slews_reduced {10 40 160}
    # Loads: the cell's largest input capacitance times 2^(k/4), k = -8..12
    # (0.25 to 8, 21 loads; 3 significant digits).
    variable load_steps {-8 12 4}
    # index_1 of the width tables: the input width above the filtering edge,
    # as multiples of the table's largest filtering edge (or tp).
    variable u_factors {0 1e-4 2e-4 5e-4 1e-3 2e-3 5e-3 0.01 0.02 0.035 0.05 0.075 0.1 0.15 0.2 0.27 0.35 0.5 0.75 1 1.5 2 3 5 8 12 20}
    # Filtering-edge search on the integrator: relative resolution, probes
    # per round, smallest and largest width (ps).
    variable resolution 1e-4
    variable probes 4
    variable x_min 0.01
    variable x_max 20000
    # The check's bounds: relative where both widths are >= wide_tp x tp,
    # absolute (library time units) otherwise; the filtering edge's playback
    # at 1 -/+ edge_rel.  The specification's, from the gates room.
    variable bounds [dict create wide_rel [::swept::gates::bound setdata_width] wide_tp [::swept::gates::bound near_tp] \
        near_abs [::swept::gates::bound setdata_near_ps] edge_rel [::swept::gates::bound setdata_filter_play]]
    # Check points: at each slew, the geometric midpoints of every third
    # load interval (from the slew's index on, so the three slews cover
    # every interval), widths check_f x F and F + check_tp x tp there (F the
    # interpolated filtering edge); the edge's playback at every third load
    # (likewise staggered).
    variable check_f {0.96 1.05 1.25}
    variable check_tp {5}
    variable check_every 3
    # The last check run (proc check): dict, see there.
    variable last {}
    variable runs 0
    # Window of a point (setchar::pulse_job's), per arc, polarity, slew, load.
    variable tails
    array set tails {}
}

proc ::swept::settab::fmt {x} { format %.6g $x }
proc ::swept::settab::flist {l} { return "\"[join [lmap x $l {fmt $x}] {, }]\"" }

# --- grids ---------------------------------------------------------------------------------

proc ::swept::settab::slews {corner} {
    variable slews_nominal
    variable slews_reduced
    # Reduced supply: below the shipped header's nominal voltage (as setchar).
    return [expr {[::swept::setchar::slews $corner] eq $::swept::setchar::slews_reduced ? $slews_reduced : $slews_nominal}]
}

proc ::swept::settab::loads {key corner} {
    variable load_steps
    set c [::swept::setchar::cin $key $corner]
    lassign $load_steps k0 k1 d
    set out {}
    for {set k $k0} {$k <= $k1} {incr k} { lappend out [::swept::setchar::round3 [expr {$c * pow(2.0, $k / double($d))}]] }
    return $out
}

# The index_1 of one slew table (widths above the filtering edge) from
# BASES, per load its filtering edge (or, where that is 0, its tp).
proc ::swept::settab::u_grid {bases} {
    variable u_factors
    set b [tcl::mathfunc::max {*}$bases]
    return [lsort -real -unique [lmap m $u_factors {fmt [expr {$m * $b}]}]]
}

# --- one stage on the integrator ----------------------------------------------------------------

# The arcs to build: every measured arc of the single-stage KEYS (ONLY, when
# given: a list of {kind pin} to keep), as dicts key arc st; and the kinds
# with several stages: {key reason}.
proc ::swept::settab::arcs_of {keys {only {}} {corner ""}} {
    set out {}
    set skipped {}
    foreach key $keys {
        set cell [::swept::arcs::cell $key]
        if {![::swept::csm::is_single_stage [dict get $cell name] [dict get $cell flavour]]} {
            lappend skipped [list $key "not built: several channel-connected stages (an inner node drives transistor gates); the waveform model has no stage tables for such kinds yet"]
            continue
        }
        foreach arc [::swept::setchar::cell_arcs $key] {
            if {[llength $only] && [list [dict get $cell kind] [dict get $arc pin]] ni $only} continue
            # A stage the waveform model leaves out (wave::left_out) is no SET data.
            if {$corner ne ""} {
                set why [::swept::wave::left_out_reason [dict get $cell kind] [dict get $arc pin] [dict get $cell flavour] $corner]
                if {$why ne ""} {
                    lappend skipped [list $key "left out: $why" $arc]
                    continue
                }
            }
            lappend out [dict create key $key arc $arc st [::swept::csm::stage $key [dict get $arc pin] [dict get $arc side]]]
        }
    }
    return [list $out $skipped]
}

# csmsim circuit of one point: arc A (see arcs_of) with its stage's table
# ids IDS (wave::tables), the input pulse (polarity POL, WIDTH at VDD/2,
# edges of SLEW) into LOAD.
# The input pulse and the window are those of the ngspice pulse deck
# (setchar::pulse_job), so that both see the same stimulus.
proc ::swept::settab::circuit {label a corner ids pol width slew load} {
    set key [dict get $a key]
    set arc [dict get $a arc]
    set st [dict get $a st]
    set cond [::swept::arcs::conditions [::swept::arcs::cell $key] $corner]
    set vdd [dict get $cond vdd]
    set ts [dict get $cond time_scale]
    set lo [dict get $cond slew_lower_threshold_pct_rise]
    set hi [dict get $cond slew_upper_threshold_pct_rise]
    set r [expr {$slew * $ts * [dict get $cond slew_derate_from_library] / (($hi - $lo) / 100.0)}]
    set w [expr {$width * $ts}]
    set t_lead [expr {10e-12 + $r / 2.0}]
    lassign [::swept::setchar::out_edges [dict get $arc sense] $pol] lead trail
    variable tails
    set tk [list $key $corner [dict get $arc pin] [dict get $arc when] $pol $slew $load]
    if {![info exists tails($tk)]} {
        set tail 0.0
        foreach e [list $lead $trail] {
            set tail [expr {max($tail, [::swept::setchar::lookup $key $corner $arc cell_$e $slew $load] \
                + [::swept::setchar::lookup $key $corner $arc ${e}_transition $slew $load])}]
        }
        set tails($tk) $tail
    }
    set tstop [expr {$t_lead + $w + $r / 2.0 + 4.0 * $tails($tk) * $ts + 20e-12}]
    set v0 [expr {$pol eq "rise" ? 0.0 : $vdd}]
    set v1 [expr {$vdd - $v0}]
    set vout [expr {$lead eq "fall" ? $vdd : 0.0}]
    # (a pulse exactly as wide as its full ramp has two corners at one
    # time: one of them is enough for csmsim, whose times must increase)
    set pwl {}
    foreach {t v} [::swept::setchar::pwl $v0 $v1 $t_lead $w $r] {
        if {[llength $pwl] && $t <= [lindex $pwl end-1]} continue
        lappend pwl $t $v
    }
    set L [list "circuit $label" "option dvmax [format %.6g [expr {$::swept::wave::dvmax_frac * $vdd}]]" \
        "option hmax [format %.6g $::swept::wave::hmax]" \
        "net a pwl $pwl" "net y free [format %.6g $vout]" \
        "load y [format %.9g [expr {$load * [dict get $cond cap_scale]}]]"]
    set line "stage u in a out y"
    if {[dict get $st int_net] ne ""} {
        lappend L "net k free [format %.6g $vout]"
        append line " int k iint [dict get $ids iint]"
    }
    append line " iout [dict get $ids iout] iin [dict get $ids iin]"
    dict for {k v} $ids {
        if {[string match c:* $k]} {
            lassign [split [string range $k 2 end] ,] rr cc
            append line " cap $rr $cc $v"
        }
    }
    lappend L $line "run 0 [format %.9g $tstop]"
    return [join $L \n]
}

# Run the integrator on POINTS, a list of {ai pol width slew load} (ai: index
# into ARCS), all at CORNER: one csmsim input per stage, up to the runner's
# process count at a time.  Returns one output width per point (library
# time units; 0 where the output does not cross VDD/2).
proc ::swept::settab::integrate {arcs corner points} {
    variable runs
    set bin [::swept::wave::binary]
    set byst [dict create]
    set i 0
    foreach p $points {
        dict lappend byst [lindex $p 0] $i
        incr i
    }
    set dir [::swept::kit::work settab [pid].[incr runs]]
    file mkdir $dir
    set files {}
    dict for {ai idx} $byst {
        set a [lindex $arcs $ai]
        set res [::swept::csm::result [dict get $a st] $corner]
        lassign [::swept::wave::tables $res 1] ttext ids
        set f [file join $dir s$ai.txt]
        set ch [open $f w]
        puts $ch "vdd [format %.9g [dict get $res vdd]]"
        puts $ch $ttext
        foreach j $idx {
            lassign [lindex $points $j] - pol width slew load
            puts $ch [circuit p$j $a $corner $ids $pol $width $slew $load]
        }
        close $ch
        lappend files $ai $f
    }
    # The runs, N at a time.
    set njobs [::swept::runner::jobs]
    set queue $files
    set open {}
    set outs [dict create]
    while {[llength $queue] || [llength $open]} {
        while {[llength $queue] && [llength $open] < $njobs} {
            set queue [lassign $queue ai f]
            lappend open [list $ai $f [open "|[list $bin $f] 2>@1" r]]
        }
        set open [lassign $open first]
        lassign $first ai f ch
        set text [::read $ch]
        if {[catch {close $ch} msg opts]} {
            set a [lindex $arcs $ai]
            ::swept::fail WAVE-3 "waveform integration failed ($f, [::swept::csm::stage_name [dict get $a st]]): [string trim $text] $msg"
        }
        dict set outs $ai $text
    }
    set w [lrepeat [llength $points] ""]
    dict for {ai text} $outs {
        set cur ""
        foreach line [split $text \n] {
            if {[lindex $line 0] eq "circuit"} {
                set cur [string range [lindex $line 1] 1 end]
            } elseif {[lindex $line 0] eq "net" && [lindex $line 1] eq "y"} {
                set ci [lsearch -exact $line cross]
                set cr [lrange $line [expr {$ci + 2}] end]
                lassign [lindex $points $cur] - pol width slew load
                set a [lindex $arcs $ai]
                set what "[::swept::csm::stage_name [dict get $a st]] pulse $pol width=$width edge=$slew load=$load"
                if {[llength $cr] == 0} {
                    lset w $cur 0.0
                } elseif {[llength $cr] == 2} {
                    set ts [dict get [::swept::arcs::conditions [::swept::arcs::cell [dict get $a key]] $corner] time_scale]
                    lset w $cur [expr {([lindex $cr 1] - [lindex $cr 0]) / $ts}]
                } else {
                    ::swept::fail SET-20 "waveform model, $what: the output crossed VDD/2 [llength $cr] times (one pulse has two crossings)"
                }
            }
        }
    }
    if {[lsearch -exact $w ""] >= 0} {
        ::swept::fail SET-20 "waveform integration in $dir: [llength [lsearch -all -exact $w {}]] of [llength $points] points gave no result"
    }
    file delete -force $dir
    return $w
}

# Filtering edges by search on the integrator: for every problem (dict ai
# pol slew load tp), the narrowest width whose output crosses VDD/2, to
# resolution x itself, several probes per round.  Returns per problem a
# dict f (the edge, exactly a probed width that crossed; 0 where every width
# down to x_min crossed) and lo (the widest probe below it that did not).
proc ::swept::settab::edges {arcs corner problems} {
    variable resolution
    variable probes
    variable x_min
    variable x_max
    set state [lmap p $problems {dict create lo 0.0 hi "" done 0}]
    for {set round 0} {$round < 100} {incr round} {
        set points {}
        set owner {}
        set k 0
        foreach p $problems s $state {
            if {[dict get $s done]} { incr k; continue }
            set lo [dict get $s lo]
            set hi [dict get $s hi]
            set tp [dict get $p tp]
            if {$hi eq "" && $lo == 0.0} {
                set xs [lmap m {0.5 0.75 1 1.25 1.5 2 3 4} {expr {$m * $tp}}]
            } elseif {$hi eq ""} {
                set xs [lmap m {2 4 8 16 32 64 128 256} {expr {min($x_max, $m * $lo)}}]
            } elseif {$lo == 0.0} {
                set xs [lmap m {0.5 0.25 0.1 0.05 0.02 0.01 0.005 0.001} {expr {max($x_min, $m * $hi)}}]
            } else {
                set xs {}
                for {set i 1} {$i <= $probes} {incr i} { lappend xs [expr {$lo + ($hi - $lo) * $i / ($probes + 1.0)}] }
            }
            foreach x [lsort -real -unique [lmap x $xs {fmt $x}]] {
                if {$x <= $lo || ($hi ne "" && $x >= $hi)} continue
                lappend points [list [dict get $p ai] [dict get $p pol] $x [dict get $p slew] [dict get $p load]]
                lappend owner $k
            }
            incr k
        }
        if {![llength $points]} break
        set ws [integrate $arcs $corner $points]
        foreach pt $points o $owner w $ws {
            set s [lindex $state $o]
            set x [lindex $pt 2]
            if {$w > 0} {
                if {[dict get $s hi] eq "" || $x < [dict get $s hi]} { dict set s hi $x }
            } elseif {$x > [dict get $s lo]} {
                dict set s lo $x
            }
            lset state $o $s
        }
        set k 0
        foreach p $problems s $state {
            set lo [dict get $s lo]
            set hi [dict get $s hi]
            if {$hi ne "" && $lo >= $hi} {
                set a [lindex $arcs [dict get $p ai]]
                ::swept::fail SET-21 "waveform model, [::swept::csm::stage_name [dict get $a st]] pulse [dict get $p pol] edge=[dict get $p slew] load=[dict get $p load]: width $hi crosses VDD/2 but $lo, wider, does not (not monotone)"
            }
            if {$hi ne "" && ($hi - $lo <= $resolution * $hi || ($lo == 0.0 && $hi <= $x_min))} {
                dict set s done 1
            } elseif {$hi eq "" && $lo >= $x_max} {
                set a [lindex $arcs [dict get $p ai]]
                ::swept::fail SET-22 "waveform model, [::swept::csm::stage_name [dict get $a st]] pulse [dict get $p pol] edge=[dict get $p slew] load=[dict get $p load]: the output never crosses VDD/2 up to $x_max"
            }
            lset state $k $s
            incr k
        }
    }
    return [lmap s $state {
        expr {[dict get $s lo] == 0.0 ? [dict create f 0.0 lo 0.0] : [dict create f [dict get $s hi] lo [dict get $s lo]]}
    }]
}

# The tables of ARCS (see arcs_of) at CORNER.  Returns a list of arc tables
# (dicts: cell key pin when side sense pol out_lead terms slews loads filter
# (slew x load) tables (list per slew of {widths rows}, rows width-major)).
proc ::swept::settab::build {arcs corner} {
    # (the windows come from the delay tables of the cells as now defined)
    variable tails
    array unset tails
    set problems {}
    set ai 0
    foreach a $arcs {
        foreach pol {rise fall} {
            foreach s [slews $corner] {
                foreach l [loads [dict get $a key] $corner] {
                    set tp [lindex [::swept::setchar::tp_dt [dict get $a key] $corner [dict get $a arc] $pol $s $l] 0]
                    lappend problems [dict create ai $ai pol $pol slew $s load $l tp $tp]
                }
            }
        }
        incr ai
    }
    set found [edges $arcs $corner $problems]
    set byp [dict create]
    foreach p $problems f $found {
        dict set byp [list [dict get $p ai] [dict get $p pol] [dict get $p slew] [dict get $p load]] [dict merge $p $f]
    }
    # The width grids (above each load's filtering edge), then every point
    # of every table in one integration.
    variable x_min
    set points {}
    set layout {}
    set ai 0
    foreach a $arcs {
        set ld [loads [dict get $a key] $corner]
        foreach pol {rise fall} {
            foreach s [slews $corner] {
                set qs [lmap l $ld {dict get $byp [list $ai $pol $s $l]}]
                set us [u_grid [lmap q $qs {expr {[dict get $q f] > 0 ? [dict get $q f] : [dict get $q tp]}}]]
                lappend layout [list $ai $pol $s $us [llength $points]]
                foreach u $us {
                    foreach l $ld q $qs {
                        # (every width passes at a load whose edge is 0: its
                        # row u = 0 holds the smallest width tried)
                        set w [expr {[dict get $q f] > 0 || $u > 0 ? [dict get $q f] + $u : $x_min}]
                        lappend points [list $ai $pol [fmt $w] $s $l]
                    }
                }
            }
        }
        incr ai
    }
    set out [integrate $arcs $corner $points]
    set tabs [dict create]
    foreach lay $layout {
        lassign $lay ai pol s us off
        set a [lindex $arcs $ai]
        set ld [loads [dict get $a key] $corner]
        set rows {}
        set i $off
        foreach u $us {
            set row {}
            foreach l $ld {
                set v [lindex $out $i]
                set w [lindex $points $i 2]
                incr i
                # At and above the edge every width crosses VDD/2 (the rule
                # reads 0 below it only).
                if {$v <= 0} {
                    set q [dict get $byp [list $ai $pol $s $l]]
                    ::swept::fail SET-21 "waveform model, [::swept::csm::stage_name [dict get $a st]] pulse $pol edge=$s load=$l: width $w does not cross VDD/2 above the filtering edge [dict get $q f] (not monotone)"
                }
                lappend row $v
            }
            lappend rows $row
        }
        dict set tabs [list $ai $pol] $s [list $us $rows]
    }
    set res {}
    set ai 0
    foreach a $arcs {
        set key [dict get $a key]
        set arc [dict get $a arc]
        set st [dict get $a st]
        set ld [loads $key $corner]
        foreach pol {rise fall} {
            set filter [lmap s [slews $corner] {lmap l $ld {dict get $byp [list $ai $pol $s $l] f}}]
            set tl [lmap s [slews $corner] {dict get $tabs [list $ai $pol] $s}]
            lappend res [dict create cell [dict get [::swept::arcs::cell $key] name] key $key pin [dict get $arc pin] \
                when [dict get $arc when] side [dict get $arc side] sense [dict get $arc sense] pol $pol \
                out_lead [lindex [::swept::setchar::out_edges [dict get $arc sense] $pol] 0] \
                terms [dict get $st terms] slews [slews $corner] loads $ld filter $filter tables $tl]
        }
        incr ai
    }
    return $res
}

# --- the file ------------------------------------------------------------------------------------

proc ::swept::settab::table_lines {name tpl i1 i2 rows indent {attrs {}}} {
    set L [list "$indent$name ($tpl) \{"]
    foreach a $attrs { lappend L "$indent  $a" }
    lappend L "$indent  index_1 ([flist $i1]);" "$indent  index_2 ([flist $i2]);" "$indent  values ( \\"
    set n [llength $rows]
    set i 0
    foreach r $rows {
        incr i
        lappend L "$indent    [flist $r][expr {$i < $n ? ", \\" : " \\"}]"
    }
    lappend L "$indent  );" "$indent\}"
    return $L
}

proc ::swept::settab::side_text {side} {
    set s {}
    dict for {k v} $side { lappend s "$k=$v" }
    return [join $s ,]
}

proc ::swept::settab::bounds_text {} {
    variable bounds
    format "within %g %% where both widths >= %g tp, %g ps otherwise, no pulse in one only; filtering edge %g %% under: no crossing, over: crossing" \
        [expr {100 * [dict get $bounds wide_rel]}] [dict get $bounds wide_tp] [dict get $bounds near_abs] [expr {100 * [dict get $bounds edge_rel]}]
}

# The text of a SET data file holding ARCTABS (build's arc tables, each
# with its check figures when it has them) of FLAVOUR at CORNER.
proc ::swept::settab::text {arctabs flavour corner leftout_name} {
    set c [::swept::kit::corner $corner]
    set libname [::swept::libwrite::lib_name $flavour $c]
    set name [string map {swept_ swept_set_} $libname]
    set cond {}
    foreach a $arctabs { set cond [::swept::arcs::conditions [::swept::arcs::cell [dict get $a key]] $corner]; break }
    if {$cond eq ""} {
        set cond [dict merge [::swept::kit::header [::swept::kit::lib_file_of INVx1_ASAP7_75t_$flavour $flavour [dict get $c models]]] $c]
    }
    set L {}
    lappend L "/* SWEPT SET data: the waveform model (per-stage current sources of the ASAP7 kit's $flavour extracted"
    lappend L "   netlists, models 7nm_[dict get $c models], integrated one stage per point) for a trapezoid of width W at"
    lappend L "   VDD/2 with both edges of the table's slew, into a load C.  filter_width F: the narrowest W whose output"
    lappend L "   crosses VDD/2.  Read as lib/swept/set_tables.tcl says: F(S, C) linear in C; W < F is filtered; else"
    lappend L "   output_width(S) is bilinear in (W - F, C), index_1 being the width above the edge.  Slews are not"
    lappend L "   interpolated, nothing is extrapolated.  Every arc here was checked against fresh ngspice at widths and"
    lappend L "   loads the tables never saw ([bounds_text]);"
    lappend L "   the arcs that missed, and the kinds not built, are listed in $leftout_name. */"
    lappend L "library ($name) \{"
    lappend L "  comment : \"SWEPT SET data, waveform model, [dict get $c models] [fmt [dict get $c vdd]] V [fmt [dict get $c temp]] C\";"
    lappend L "  delay_library : \"$libname\";"
    lappend L "  set_model : waveform;"
    lappend L "  time_unit : \"[dict get $cond time_unit]\";"
    lappend L "  capacitive_load_unit ([join [dict get $cond cap_unit] ,]);"
    lappend L "  voltage_unit : \"[dict get $cond voltage_unit]\";"
    lappend L "  nom_voltage : [fmt [dict get $c vdd]];"
    lappend L "  nom_temperature : [fmt [dict get $c temp]];"
    lappend L "  models : \"[dict get $c models]\";"
    lappend L "  flavour : \"$flavour\";"
    lappend L "  check_bounds : \"[bounds_text]\";"
    lappend L "  left_out_file : \"$leftout_name\";"
    foreach {t v1} {swept_set_filter input_net_transition swept_set_width input_pulse_width_above_filter} {
        lappend L "  lu_table_template ($t) \{" "    variable_1 : $v1;" "    variable_2 : total_output_net_capacitance;" "  \}"
    }
    set bycell [dict create]
    foreach a $arctabs { dict lappend bycell [dict get $a cell] $a }
    dict for {cell as} $bycell {
        lappend L "  cell ($cell) \{"
        foreach a $as {
            lappend L "    swept_set_arc () \{"
            lappend L "      related_pin : \"[dict get $a pin]\";"
            lappend L "      when : \"[dict get $a when]\";"
            lappend L "      side_inputs : \"[side_text [dict get $a side]]\";"
            lappend L "      timing_sense : [dict get $a sense];"
            lappend L "      pulse_polarity : [dict get $a pol];"
            lappend L "      output_leading_edge : [dict get $a out_lead];"
            lappend L "      stage_terminals : \"[join [dict get $a terms] { }]\";"
            lappend L {*}[table_lines filter_width swept_set_filter [dict get $a slews] [dict get $a loads] [dict get $a filter] "      "]
            foreach s [dict get $a slews] t [dict get $a tables] {
                lassign $t ws rows
                lappend L {*}[table_lines output_width swept_set_width $ws [dict get $a loads] $rows "      " \
                    [list "input_net_transition : [fmt $s];"]]
            }
            if {[dict exists $a check]} {
                set ck [dict get $a check]
                lappend L "      check_points : [dict get $ck n];"
                lappend L "      check_wide_points : [dict get $ck n_wide];"
                lappend L "      check_worst_wide_pct : [format %.3f [expr {100 * [dict get $ck worst_wide]}]];"
                lappend L "      check_near_points : [dict get $ck n_near];"
                lappend L "      check_worst_near_ps : [format %.3f [dict get $ck worst_near]];"
                lappend L "      check_one_only : [llength [dict get $ck one_only]];"
                lappend L "      check_edge_playback : \"[dict get $ck edge_pass] of [dict get $ck edge_n]\";"
            }
            lappend L "    \}"
        }
        lappend L "  \}"
    }
    lappend L "\}"
    return "[join $L \n]\n"
}

# --- reader --------------------------------------------------------------------------------------

proc ::swept::settab::nums {file g name} {
    set v [lindex [::swept::lib::cattrs $g $name] 0 0]
    set l [::swept::lib::numlist $v]
    if {![llength $l]} { ::swept::fail SET-23 "$file ([::swept::lib::where $g $name]): $name is missing or empty" }
    foreach x $l {
        if {![string is double -strict $x]} { ::swept::fail SET-23 "$file ([::swept::lib::where $g $name]): $name holds '$x', not a number" }
    }
    return $l
}

# A table group NAME of G (or, with NODE given, the node itself): dict
# index_1 index_2 values (rows over index_1), every number checked.
proc ::swept::settab::get_table {file t} {
    set i1 [nums $file $t index_1]
    set i2 [nums $file $t index_2]
    set rows [lmap r [lindex [::swept::lib::cattrs $t values] 0] {::swept::lib::numlist $r}]
    set where [::swept::lib::where $t]
    if {[llength $rows] != [llength $i1]} {
        ::swept::fail SET-23 "$file ($where): [lindex $t 1] has [llength $rows] rows for [llength $i1] values of index_1"
    }
    foreach r $rows {
        if {[llength $r] != [llength $i2]} {
            ::swept::fail SET-23 "$file ($where): [lindex $t 1] has a row of [llength $r] values for [llength $i2] of index_2"
        }
        foreach x $r {
            if {![string is double -strict $x]} { ::swept::fail SET-23 "$file ($where): [lindex $t 1] holds '$x', not a number" }
        }
    }
    foreach ix [list $i1 $i2] n {index_1 index_2} {
        foreach x [lrange $ix 0 end-1] y [lrange $ix 1 end] {
            if {$y <= $x} { ::swept::fail SET-23 "$file ($where): [lindex $t 1] $n is not increasing ($x, $y)" }
        }
    }
    return [dict create index_1 $i1 index_2 $i2 values $rows]
}

# Read a SET data file.  Returns dict: name file flavour models nom_voltage
# nom_temperature time_unit delay_library set_model left_out_file, and arcs:
# a list of arc tables as build makes them (cell pin when side sense pol
# out_lead terms slews loads filter tables) plus check (the figures written).
proc ::swept::settab::read {file} {
    if {![file readable $file]} {
        ::swept::fail SET-12 "SET data file $file does not exist"
    }
    set ch [open $file r]
    set text [::read $ch]
    close $ch
    set lib [lindex [::swept::lib::parse $text $file $file] 0]
    if {[lindex $lib 0] ne "group" || [lindex $lib 1] ne "library"} {
        ::swept::fail SET-12 "$file: no library group"
    }
    set out [dict create name [lindex $lib 2 0] file $file]
    foreach a {flavour models nom_voltage nom_temperature time_unit delay_library set_model left_out_file} {
        set v [::swept::lib::attr $lib $a ""]
        if {$v eq ""} { ::swept::fail SET-12 "$file: no $a in the library header" }
        dict set out $a $v
    }
    if {[dict get $out set_model] ne "waveform"} {
        ::swept::fail SET-12 "$file: set_model is [dict get $out set_model], not waveform (an edge-model table file is a comparison: ::swept::edgetab::read)"
    }
    set arcs {}
    foreach cg [::swept::lib::groups $lib cell] {
        foreach g [::swept::lib::groups $cg swept_set_arc] {
            set a [dict create cell [lindex $cg 2 0] pin [::swept::lib::attr $g related_pin] when [::swept::lib::attr $g when ""] \
                side [::swept::edgetab::side_dict [::swept::lib::attr $g side_inputs ""]] \
                sense [::swept::lib::attr $g timing_sense] pol [::swept::lib::attr $g pulse_polarity] \
                out_lead [::swept::lib::attr $g output_leading_edge] terms [::swept::lib::attr $g stage_terminals]]
            if {[dict get $a pol] ni {rise fall}} {
                ::swept::fail SET-23 "$file ([::swept::lib::where $g pulse_polarity]): pulse_polarity [dict get $a pol], not rise or fall"
            }
            set fg [lindex [::swept::lib::groups $g filter_width] 0]
            if {$fg eq ""} { ::swept::fail SET-23 "$file ([::swept::lib::where $g]): [dict get $a cell] [dict get $a pin] has no filter_width" }
            set ft [get_table $file $fg]
            dict set a slews [dict get $ft index_1]
            dict set a loads [dict get $ft index_2]
            dict set a filter [dict get $ft values]
            set tabs [dict create]
            foreach tg [::swept::lib::groups $g output_width] {
                set s [::swept::lib::attr $tg input_net_transition ""]
                if {![string is double -strict $s]} { ::swept::fail SET-23 "$file ([::swept::lib::where $tg]): output_width without a numeric input_net_transition" }
                set t [get_table $file $tg]
                if {[dict get $t index_2] ne [dict get $a loads]} {
                    ::swept::fail SET-23 "$file ([::swept::lib::where $tg]): output_width loads differ from filter_width's"
                }
                dict set tabs [fmt $s] [list [dict get $t index_1] [dict get $t values]]
            }
            set tl {}
            foreach s [dict get $a slews] {
                if {![dict exists $tabs [fmt $s]]} {
                    ::swept::fail SET-23 "$file ([::swept::lib::where $g]): [dict get $a cell] [dict get $a pin] [dict get $a pol] has no output_width at slew $s"
                }
                lappend tl [dict get $tabs [fmt $s]]
            }
            dict set a tables $tl
            set ck [dict create]
            foreach k {check_points check_wide_points check_worst_wide_pct check_near_points check_worst_near_ps check_one_only check_edge_playback} {
                set v [::swept::lib::attr $g $k ""]
                if {$v ne ""} { dict set ck $k $v }
            }
            dict set a check $ck
            lappend arcs $a
        }
    }
    dict set out arcs $arcs
    return $out
}

# The left-out file: rows {cell arc polarity what measured bound}.
proc ::swept::settab::read_leftout {file} {
    if {![file readable $file]} { ::swept::fail SET-12 "left-out file $file does not exist" }
    set ch [open $file r]
    set rows {}
    foreach line [split [::read $ch] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend rows [split $line \t]
    }
    close $ch
    return $rows
}

# --- reading a value -------------------------------------------------------------------------------

# Output width (library time units) of arc table A at one of its slews,
# input width W and load C, by the rule at the top of this file.  Returns
# dict width filter (F at C).
proc ::swept::settab::output_width {a slew w c} {
    set si -1
    set k 0
    foreach s [dict get $a slews] {
        if {abs($s - $slew) <= 1e-9 * max(1.0, abs($s))} { set si $k }
        incr k
    }
    set what "[dict get $a cell] [dict get $a pin][expr {[dict get $a when] ne {} ? " when [dict get $a when]" : {}}] [dict get $a pol]"
    if {$si < 0} {
        ::swept::fail SET-24 "$what: no table at input slew $slew (tables at [join [dict get $a slews] {, }]; slews are not interpolated)"
    }
    set ld [dict get $a loads]
    if {$c < [lindex $ld 0] - 1e-12 || $c > [lindex $ld end] + 1e-12} {
        ::swept::fail SET-24 "$what: load $c is outside the tables' [lindex $ld 0]..[lindex $ld end] (never extrapolated)"
    }
    lassign [::swept::interp::bracket $ld $c] j - f
    set frow [lindex [dict get $a filter] $si]
    set fc [expr {(1 - $f) * [lindex $frow $j] + $f * [lindex $frow [expr {$j + 1}]]}]
    if {$w < $fc} { return [dict create width 0.0 filter $fc] }
    set u [expr {$w - $fc}]
    lassign [lindex [dict get $a tables] $si] us rows
    if {$u > [lindex $us end] * (1 + 1e-9)} {
        ::swept::fail SET-24 "$what: width $w at load $c is [format %.6g $u] above the filtering edge, past the tables' [lindex $us end] (never extrapolated)"
    }
    lassign [::swept::interp::bracket $us $u] i - g
    set v [expr {(1 - $g) * (1 - $f) * [lindex $rows $i $j] + (1 - $g) * $f * [lindex $rows $i [expr {$j + 1}]] \
        + $g * (1 - $f) * [lindex $rows [expr {$i + 1}] $j] + $g * $f * [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]}]
    return [dict create width $v filter $fc]
}

# --- the check against fresh ngspice ---------------------------------------------------------------

# The width gate at one point: model width M, ngspice width S, the arc's tp
# there.  Returns {ok kind error}: kind filtered (both 0), one_only (a pulse
# in one of the two only), wide (both >= wide_tp x tp: error relative to S)
# or near (error in library time units).
proc ::swept::settab::gate_width {m s tp} {
    variable bounds
    if {$m <= 0 && $s <= 0} { return {1 filtered 0.0} }
    if {($m > 0) != ($s > 0)} { return [list 0 one_only [expr {$m - $s}]] }
    if {$m >= [dict get $bounds wide_tp] * $tp && $s >= [dict get $bounds wide_tp] * $tp} {
        set e [expr {($m - $s) / $s}]
        return [list [expr {abs($e) <= [dict get $bounds wide_rel]}] wide $e]
    }
    set e [expr {$m - $s}]
    return [list [expr {abs($e) <= [dict get $bounds near_abs]}] near $e]
}

# The filtering-edge gate: ngspice's output width UNDER (2 % below the
# edge; "" where the edge is 0 and there is nothing below) and OVER (2 %
# above).  Returns {ok why}.
proc ::swept::settab::gate_edge {under over} {
    if {$under ne "" && $under > 0} { return [list 0 "crosses VDD/2 2 % under the edge (output [format %.3f $under])"] }
    if {!($over > 0)} { return [list 0 "no crossing 2 % over the edge"] }
    return {1 ""}
}

proc ::swept::settab::arc_name {a} {
    return "[dict get $a pin][expr {[dict get $a when] ne {} ? " when [dict get $a when]" : {}}]"
}

proc ::swept::settab::arc_key {a} {
    set cell [dict get $a cell]
    regexp {^(.*)_ASAP7_75t_(R|L|SL)$} $cell - kind fl
    set key [::swept::arcs::full_name $kind $fl]/extracted
    if {![::swept::arcs::defined $key]} {
        ::swept::fail SET-25 "SET data check: cell $cell is not defined (define_cell $kind -flavour $fl, char_run -what delay)"
    }
    return $key
}

# Check arc tables A (as read back from a written file) at CORNER against
# fresh ngspice (the rule at the top of this file).  Returns one dict per
# arc table: cell kind pin when arc pol ok n n_wide n_near worst_wide
# (signed, relative) worst_wide_at worst_near (signed, library time units)
# worst_near_at errs_wide errs_near (absolute values) one_only (list of
# where) edge_n edge_pass edge_fail (list of where) misses (list of {what
# measured bound}) points (list of {slew load width model sim tp kind ok}).
# Also kept in variable last.
proc ::swept::settab::check {arctabs corner} {
    variable check_f
    variable check_tp
    variable check_every
    variable bounds
    variable x_min
    variable last
    set jobs {}
    set meta {}
    set ai 0
    foreach a $arctabs {
        set key [arc_key $a]
        set arc [dict create pin [dict get $a pin] when [dict get $a when] side [dict get $a side] sense [dict get $a sense]]
        set pol [dict get $a pol]
        set ld [dict get $a loads]
        set si 0
        foreach s [dict get $a slews] frow [dict get $a filter] {
            for {set j [expr {$si % $check_every}]} {$j < [llength $ld] - 1} {incr j $check_every} {
                set c [format %.4g [expr {sqrt([lindex $ld $j] * [lindex $ld [expr {$j + 1}]])}]]
                set fc [dict get [output_width $a $s 0.0 $c] filter]
                set tp [lindex [::swept::setchar::tp_dt $key $corner $arc $pol $s $c] 0]
                set ws {}
                if {$fc > 0} {
                    foreach m $check_f { lappend ws [expr {$m * $fc}] }
                } else {
                    foreach m {0.5 1} { lappend ws [expr {$m * $tp}] }
                }
                foreach m $check_tp { lappend ws [expr {$fc + $m * $tp}] }
                foreach w $ws {
                    set w [fmt $w]
                    set m [dict get [output_width $a $s $w $c] width]
                    lappend jobs [::swept::setchar::pulse_job $key $corner $arc $pol $w $s $c]
                    lappend meta [list width $ai $s $c $w $m $tp]
                }
            }
            for {set j [expr {$si % $check_every}]} {$j < [llength $ld]} {incr j $check_every} {
                set l [lindex $ld $j]
                set f [lindex $frow $j]
                if {$f > 0} {
                    set wu [fmt [expr {(1 - [dict get $bounds edge_rel]) * $f}]]
                    set wo [fmt [expr {(1 + [dict get $bounds edge_rel]) * $f}]]
                    lappend jobs [::swept::setchar::pulse_job $key $corner $arc $pol $wu $s $l]
                    lappend meta [list under $ai $s $l $wu $f]
                } else {
                    set wo [fmt [expr {(1 + [dict get $bounds edge_rel]) * $x_min}]]
                }
                lappend jobs [::swept::setchar::pulse_job $key $corner $arc $pol $wo $s $l]
                lappend meta [list over $ai $s $l $wo $f]
            }
            incr si
        }
        incr ai
    }
    set meas [::swept::runner::run $jobs "SET data: check against ngspice"]
    set res [lmap a $arctabs {
        regexp {^(.*)_ASAP7_75t_} [dict get $a cell] - kind
        dict create cell [dict get $a cell] kind $kind pin [dict get $a pin] when [dict get $a when] arc [arc_name $a] \
            pol [dict get $a pol] n 0 n_wide 0 n_near 0 worst_wide 0.0 worst_wide_at "" worst_near 0.0 worst_near_at "" \
            errs_wide {} errs_near {} one_only {} edge_n 0 edge_pass 0 edge_fail {} points {} under {}
    }]
    foreach j $jobs m $meas x $meta {
        set sim [::swept::setchar::out_width $j $m]
        set ai [lindex $x 1]
        set r [lindex $res $ai]
        set kind [lindex $x 0]
        if {$kind eq "width"} {
            lassign $x - - s c w mw tp
            lassign [gate_width $mw $sim $tp] ok gk e
            set at [format "edge %s, load %s, width %s: model %.3f, ngspice %.3f (tp %.2f)" $s $c $w $mw $sim $tp]
            dict incr r n
            dict lappend r points [list $s $c $w $mw $sim $tp $gk $ok]
            switch $gk {
                one_only { dict lappend r one_only $at }
                wide {
                    dict incr r n_wide
                    dict lappend r errs_wide [expr {abs($e)}]
                    if {abs($e) >= abs([dict get $r worst_wide])} { dict set r worst_wide $e; dict set r worst_wide_at $at }
                }
                near {
                    dict incr r n_near
                    dict lappend r errs_near [expr {abs($e)}]
                    if {abs($e) >= abs([dict get $r worst_near])} { dict set r worst_near $e; dict set r worst_near_at $at }
                }
            }
        } elseif {$kind eq "under"} {
            dict set r under [list [lrange $x 2 3] $sim]
        } else {
            lassign $x - - s l wo f
            set under ""
            if {$f > 0} {
                lassign [dict get $r under] ul under
                if {$ul ne [list $s $l]} { error "SET data check: playback order" }
            }
            lassign [gate_edge $under $sim] ok why
            dict incr r edge_n
            if {$ok} {
                dict incr r edge_pass
            } else {
                dict lappend r edge_fail "edge $s, load $l, filter_width [fmt $f]: $why"
            }
        }
        lset res $ai $r
    }
    set out {}
    foreach r $res {
        set misses {}
        if {abs([dict get $r worst_wide]) > [dict get $bounds wide_rel]} {
            lappend misses [list "width error where both widths >= [fmt [dict get $bounds wide_tp]] tp" \
                [format "%+.2f %% (%s)" [expr {100 * [dict get $r worst_wide]}] [dict get $r worst_wide_at]] \
                "[fmt [expr {100 * [dict get $bounds wide_rel]}]] %"]
        }
        if {abs([dict get $r worst_near]) > [dict get $bounds near_abs]} {
            lappend misses [list "width error near the filtering edge (a width < [fmt [dict get $bounds wide_tp]] tp)" \
                [format "%+.3f ps (%s)" [dict get $r worst_near] [dict get $r worst_near_at]] "[fmt [dict get $bounds near_abs]] ps"]
        }
        if {[llength [dict get $r one_only]]} {
            lappend misses [list "a pulse in only one of model and ngspice" \
                "[llength [dict get $r one_only]] of [dict get $r n] points (first: [lindex [dict get $r one_only] 0])" 0]
        }
        if {[llength [dict get $r edge_fail]]} {
            lappend misses [list "filtering edge played back [fmt [expr {100 * [dict get $bounds edge_rel]}]] % under and over" \
                "[llength [dict get $r edge_fail]] of [dict get $r edge_n] loads (first: [lindex [dict get $r edge_fail] 0])" 0]
        }
        dict set r misses $misses
        dict set r ok [expr {![llength $misses]}]
        dict unset r under
        lappend out $r
    }
    set last $out
    return $out
}

# The check's figures per cell kind: one line each (arc tables, how many
# passed, width errors where both are >= 3 tp and nearer the edge: median
# and worst; pulses in one only; edge playbacks that failed).
proc ::swept::settab::summary {ck} {
    set bykind [dict create]
    foreach c $ck { dict lappend bykind [dict get $c kind] $c }
    set out {}
    dict for {kind cs} $bykind {
        set ew {}; set en {}; set one 0; set ef 0; set en_n 0; set pass 0
        foreach c $cs {
            lappend ew {*}[dict get $c errs_wide]
            lappend en {*}[dict get $c errs_near]
            incr one [llength [dict get $c one_only]]
            incr ef [llength [dict get $c edge_fail]]
            incr en_n [dict get $c edge_n]
            incr pass [dict get $c ok]
        }
        lappend out [format "%s: %d arc tables, %d passed; wide %d points median %.3f %% worst %.3f %%; near %d points median %.3f ps worst %.3f ps; one only %d; edge playback %d of %d" \
            $kind [llength $cs] $pass [llength $ew] [expr {100 * [::swept::report::median $ew]}] [expr {[llength $ew] ? 100 * [tcl::mathfunc::max {*}$ew] : 0}] \
            [llength $en] [::swept::report::median $en] [expr {[llength $en] ? [tcl::mathfunc::max {*}$en] : 0}] $one [expr {$en_n - $ef}] $en_n]
    }
    return $out
}

# Check a written SET data FILE at CORNER (cells defined and characterised
# for delay): the figures of every arc in it.
proc ::swept::settab::check_file {file corner} {
    return [check [dict get [read $file] arcs] $corner]
}

# --- writing with the check ------------------------------------------------------------------------

# Stage tables of PAIRS ({stage corner}), all in one pool; where a stage's
# decks fail every solver fallback (the runner's RUN-1: the others are then
# cached), that stage is characterised no further.  Returns dict stage key
# (csm::rkey) -> why, for those.
proc ::swept::settab::stage_tables {pairs} {
    if {![catch {::swept::csm::char_pairs $pairs} msg opts]} { return {} }
    if {[lindex [dict get $opts -errorcode] 1] ne "RUN-1"} { return -options $opts $msg }
    set failed [dict create]
    foreach pr $pairs {
        lassign $pr st corner
        set jobs [list [::swept::csm::dc_job $st $corner] [::swept::csm::ac_job $st $corner]]
        set keys [::swept::runner::hash_texts [lmap j $jobs {dict get $j text}]]
        set bad [lmap j $jobs k $keys {expr {[dict size [::swept::runner::cache_read $k]] ? [continue] : [dict get $j name]}}]
        if {![llength $bad]} {
            ::swept::csm::char_pairs [list $pr]
            continue
        }
        # The runner's line about the deck: its run folder and ngspice's
        # first complaint about a node.
        set line [lindex [lmap l [split $msg \n] {expr {[string first [lindex $bad 0] $l] >= 0 ? [string trim $l] : [continue]}}] 0]
        set why ""
        regexp {\(([^()]*/deck\.sp)\)} $line - deck
        regexp {(doAnalyses: [^"]*trouble with node "[^"]*")} $line - why
        dict set failed [::swept::csm::rkey $st $corner] \
            "stage tables failed: deck(s) [join $bad {, }] fail every solver fallback[expr {$why ne "" ? " ($why)" : ""}][expr {[info exists deck] ? ", $deck" : ""}]"
        unset -nocomplain deck
    }
    if {![dict size $failed]} { return -options $opts $msg }
    return $failed
}

# Build the SET data of KEYS (one flavour) at CORNER (ONLY: see arcs_of),
# write it to a candidate file, read that back, check it against ngspice,
# and write FILE with the arcs that passed and FILE.leftout with those that
# missed and the kinds not built.  Returns dict file leftout written (arc
# tables written) left (rows of the left-out file) check (proc check's
# list) skipped tables (build's arc tables, all of them) seconds (stage
# tables, integration, check).
proc ::swept::settab::write_checked {file keys corner {only {}}} {
    set flavours [lsort -unique [lmap k $keys {dict get [::swept::arcs::cell $k] flavour}]]
    if {[llength $flavours] != 1} {
        ::swept::fail SET-10 "write_set_tables: cells of several flavours ([join $flavours {, }])"
    }
    set fl [lindex $flavours 0]
    lassign [arcs_of $keys $only $corner] arcs skipped
    set t0 [clock milliseconds]
    set need [lmap a $arcs {expr {[::swept::csm::has [dict get $a st] $corner] ? [continue] : [list [dict get $a st] $corner]}}]
    if {[llength $need]} {
        ::swept::info_msg "write_set_tables: stage tables of [llength $need] stage(s) (char_run -what csm)"
        set failed [stage_tables $need]
        # An arc whose stage tables could not be characterised is not built.
        set kept {}
        foreach a $arcs {
            set sk [::swept::csm::rkey [dict get $a st] $corner]
            if {[dict exists $failed $sk]} {
                lappend skipped [list [dict get $a key] "not built: [::swept::csm::stage_name [dict get $a st]]: [dict get $failed $sk]" [dict get $a arc]]
            } else {
                lappend kept $a
            }
        }
        set arcs $kept
    }
    set t1 [clock milliseconds]
    set tabs [expr {[llength $arcs] ? [build $arcs $corner] : {}}]
    set t2 [clock milliseconds]
    set leftname [file tail $file].leftout
    set cand [::swept::kit::work settab [pid].candidate.set]
    ::swept::write_text $cand [text $tabs $fl $corner $leftname]
    set back [dict get [read $cand] arcs]
    file delete $cand
    set ck [expr {[llength $back] ? [check $back $corner] : {}}]
    set t3 [clock milliseconds]
    set kept {}
    set rows {}
    foreach a $back r $ck {
        if {[dict get $r ok]} {
            lappend kept [dict merge $a [dict create key [arc_key $a] check $r]]
        } else {
            foreach mi [dict get $r misses] {
                lappend rows [list [dict get $r cell] [dict get $r arc] [dict get $r pol] {*}$mi]
            }
        }
    }
    foreach sk $skipped {
        lassign $sk key why arc
        lappend rows [list [dict get [::swept::arcs::cell $key] name] [expr {$arc eq "" ? "-" : [arc_name $arc]}] - $why - -]
    }
    ::swept::write_text $file [text $kept $fl $corner $leftname]
    set L [list "# SWEPT SET data: what $file leaves out (tab-separated: cell, arc, polarity, what missed, measured, bound)." \
        "# Every arc written there met: [bounds_text]."]
    if {![llength $rows]} { lappend L "# nothing was left out" }
    foreach r $rows { lappend L [join $r \t] }
    ::swept::write_text $file.leftout "[join $L \n]\n"
    foreach r $rows {
        ::swept::info_msg "write_set_tables: left out [join [lrange $r 0 2] { }]: [lindex $r 3]; measured [lindex $r 4], bound [lindex $r 5]"
    }
    foreach line [summary $ck] { ::swept::info_msg "write_set_tables: check, $line" }
    ::swept::info_msg [format "write_set_tables: %d arc tables written, %d left out, %d stage(s) or kind(s) not built; stage tables %.1f s, integration %.1f s, check %.1f s" \
        [llength $kept] [expr {[llength $back] - [llength $kept]}] [llength $skipped] \
        [expr {($t1 - $t0) / 1000.0}] [expr {($t2 - $t1) / 1000.0}] [expr {($t3 - $t2) / 1000.0}]]
    return [dict create file $file leftout $file.leftout written [llength $kept] left $rows check $ck skipped $skipped tables $tabs \
        seconds [list [expr {($t1 - $t0) / 1000.0}] [expr {($t2 - $t1) / 1000.0}] [expr {($t3 - $t2) / 1000.0}]]]
}

# --- user command --------------------------------------------------------------------------

::swept::define_cmd_args write_set_tables {file -corner name -flavour R|L|SL}
proc write_set_tables {args} {
    ::swept::parse_key_args write_set_tables args keys {-corner -flavour}
    ::swept::check_positional write_set_tables $args 1 1
    foreach k {-corner -flavour} {
        if {![info exists keys($k)]} {
            ::swept::fail CMD-1 "write_set_tables: $k is required. Usage: [::swept::usage write_set_tables]"
        }
    }
    ::swept::check_oneof write_set_tables -flavour $keys(-flavour) {R L SL}
    ::swept::kit::corner $keys(-corner)
    set sel {}
    foreach key [::swept::arcs::cell_keys] {
        set c [::swept::arcs::cell $key]
        if {[dict get $c flavour] ne $keys(-flavour) || [dict get $c netlist] ne "extracted"} continue
        if {[catch {::swept::arcs::result $key $keys(-corner)}]} continue
        lappend sel $key
    }
    if {![llength $sel]} {
        ::swept::fail SET-13 "write_set_tables: no $keys(-flavour) cell (extracted netlist) is characterised at $keys(-corner) (define_cell, then char_run)"
    }
    return [dict get [::swept::settab::write_checked [lindex $args 0] $sel $keys(-corner)] file]
}

# Sequential room: edge-triggered flip-flops (DFFHQNx1).  The flop's function
# is derived from its transistor network (switch-level evaluation with stored
# charge, clock phase by clock phase); its timing comes from ngspice decks
# (templates/seq.sp) through the runner and its cache: clock-to-output tables
# over the kit's slew x load grid, setup and hold constraint tables found by
# search (the search room, as the critical charge), minimum pulse widths, pin
# capacitances.  Liberty's own names throughout (ff, clocked_on, next_state,
# rising_edge, setup_rising, hold_rising, min_pulse_width).

namespace eval ::swept::seq {
    # Push-out criterion of the constraint and pulse-width searches: the
    # clock-to-output delay may grow by at most this fraction over its value
    # at relaxed timing, and the output must end in the right state.
    # Measured against the shipped tables (R TT, tcq-vs-offset curves of the
    # 36 CI points, 1188 decks): at the kit's values the push-out is about
    # 9-13 % (setup D rise), 8.5 % (setup D fall), 8.5-12 % (hold D fall)
    # and 0-2 % (hold D rise, which instead follows how long the new data
    # sat at its rail before the clock: hold_settle below).  9 % with
    # hold_settle 16 ps meets a 10 % median per table kind on the CI subset
    # (5.6, 7.4, 9.0, 4.4 %) but not on the full R TT grid (13.4, 13.3, 35.1,
    # 12.0 %), whose errors grow with the slews (setup -3..-9 ps and hold
    # +2..+8 ps at CLK slews 160-320 ps, as SWEPT's clock-to-output exceeds
    # the kit's there by 5-9 ps), so the default stays 10 % relaxed.
    variable pushout 0.10
    # Resolution of the setup/hold searches, seconds (absolute: the values
    # cross zero), and of the pulse-width searches (relative).
    variable constraint_resolution 0.2e-12
    # Scale of the setup/hold search variable x = exp(offset / v0): the
    # bracketing steps of 4x move the offset by v0 ln 4 = 13.9 ps.
    variable v0 10e-12
    # (scaled per corner by scale_v0 below)
    # Search methods (search room): secant (Illinois regula falsi, as the
    # critical charge) or bisect.  Measured on DFFHQNx1_R at TT, 3x3 slews:
    # setup/hold 7.3 decks per point with secant, 8.6 with bisect; pulse
    # widths (bracketed up from the narrowest pulse by doubling) 11.5 with
    # secant, 10.7 with bisect; values the same within the resolution.
    variable method secant
    variable mpw_method bisect
    variable mpw_resolution 0.005
    # Relaxed timing: data settled this long before the clock (and held this
    # long after), the clock phases this long, at nominal supply.  Scaled as
    # (0.7 V / VDD)^4 below 0.7 V (a flop at 0.5 V is several times slower).
    # A relaxed deck that does not capture is an error naming it.
    variable relax 300e-12
    # Window after the clock edge of a clock-to-output deck; autostop ends the
    # run once its measurements are done.
    variable tstop_after 20e-9
    # Input waveform of clock and data edges: "ramp" (linear, as every SWEPT
    # deck) or "predriver", the shape of the kit header's
    # normalized_driver_waveform (PreDriver20.5), with which the shipped
    # tables were made: for measuring the waveform's share of the difference
    # from the shipped tables (scripts/flop_waveform.tcl), not the default.
    variable waveform ramp
    # Constraint decks load the output with this index of the delay grid's
    # loads (0: the smallest, 0.72 fF in the kit).
    variable constraint_load_index 0
    # Clock-to-output decks ramp the data (long before the clock) with this
    # index of the grid's slews.
    variable tcq_data_slew_index 0
    # Factor on every flop deck's time step (1: as below in job); 0.5 halves
    # it, for measuring how far a found value moves with the step.
    variable tstep_scale 1.0
    # Hold decks: how long the new data has settled at its rail before the
    # clock ramp begins (seconds); "" for the relaxed timing (data changed
    # about 2 x relax before the clock).  Storing D=0 ends with the master
    # node MH rising through a PMOS stack whose last approach to VDD is slow
    # (setup D fall still pushed out 3.4 % at 7 ps past the kit's value), so
    # hold D rise depends on it: at D/CLK 10/10 ps, R TT, 10 % push-out,
    # hold rise minus the kit's is -1.52 ps relaxed, -1.16 ps with the data
    # 40 ps before the clock, -0.28 ps at 30 ps; hold D fall moves < 0.3 ps.
    # 16 ps fitted the CI subset's hold rise (median 8.3-9.0 %), not the full
    # grid (reports/flop_criterion.txt).
    variable hold_settle ""
}

# --- function: switch-level evaluation with stored charge --------------------------

# Evaluate DEVICES ({name d g s n|p}) for INPUTS (dict pin -> 0/1), starting
# from SEED (dict net -> 0/1: the values nets held in the phase before).  A
# net connected to a rail through conducting channels takes its value; a net
# connected to neither keeps its stored value (charge); a net connected to
# both is a fight: it keeps its stored value while the network settles (the
# nets update together, so an inverted clock lags its input by one step), and
# a fight that remains once nothing changes is an error.
proc ::swept::seq::evaluate {devices inputs seed} {
    set val [dict merge $seed $inputs {VDD 1 VSS 0}]
    for {set iter 0} {$iter < 50} {incr iter} {
        # Union-find over the conducting channels between non-supply nets; a
        # channel to a rail marks its net's group instead (the rails are
        # terminals: a short between them makes its own group fight, not
        # every net that touches a rail).
        array unset parent
        array set parent {}
        set rails {}
        foreach dev $devices {
            lassign $dev name d g s type
            foreach n [list $d $s] {
                if {![::swept::logic::is_supply $n] && ![info exists parent($n)]} { set parent($n) $n }
            }
            if {![dict exists $val $g]} continue
            set gv [dict get $val $g]
            if {!(($type eq "n" && $gv == 1) || ($type eq "p" && $gv == 0))} continue
            set sd [::swept::logic::is_supply $d]
            set ss [::swept::logic::is_supply $s]
            if {$sd && $ss} continue
            if {$sd || $ss} {
                lassign [expr {$sd ? [list $s $d] : [list $d $s]}] net rail
                lappend rails [list $net [string toupper $rail]]
            } else {
                set ra [::swept::logic::Find parent $d]
                set rb [::swept::logic::Find parent $s]
                if {$ra ne $rb} { set parent($ra) $rb }
            }
        }
        array unset to
        foreach r $rails {
            lassign $r net rail
            set to([::swept::logic::Find parent $net],$rail) 1
        }
        set changed 0
        set fights {}
        foreach n [array names parent] {
            if {[dict exists $inputs $n]} continue
            set r [::swept::logic::Find parent $n]
            set up [info exists to($r,VDD)]
            set dn [info exists to($r,VSS)]
            if {$up && $dn} {
                # A fight while the clock's two phases overlap for one step:
                # the net keeps its stored value until the network settles.
                lappend fights $n
            } elseif {$up || $dn} {
                set v [expr {$up ? 1 : 0}]
                if {![dict exists $val $n] || [dict get $val $n] != $v} {
                    dict set val $n $v
                    set changed 1
                }
            }
        }
        if {!$changed} {
            if {[llength $fights]} {
                ::swept::fail LOGIC-1 "nets [join [lsort $fights] {, }] are driven to both rails for inputs $inputs"
            }
            return $val
        }
    }
    ::swept::fail LOGIC-2 "network does not settle for inputs $inputs"
}

# Apply a sequence of input phases (list of dicts pin -> 0/1) from stored
# values SEED; returns the stored values after the last phase.
proc ::swept::seq::phases {devices seed seq} {
    foreach inputs $seq {
        set seed [evaluate $devices $inputs $seed]
    }
    return $seed
}

# Function of an edge-triggered flop from its plain netlist.  Tries each input
# as the clock, rising then falling: the output must hold while the clock
# rests (whatever the data do), change only at the clock edge, and then hold
# through data changes while the clock stays at its new level.  Returns a dict:
#   inputs, output, clock, edge (rising|falling), data (the other inputs),
#   next (truth of the output after the edge, minterm over data, MSB first),
#   next_state (Liberty expression), state {IQN IQNN}, clocked_on.
# Fails (SEQ-1) when no input makes the cell such a flop.
proc ::swept::seq::analyse {cell flavour {src ""}} {
    lassign [::swept::kit::transistors $cell $flavour $src] ports devices
    lassign [::swept::logic::pins $cell $ports $devices] inputs out
    set why {}
    foreach clk $inputs {
        set data [lsearch -all -inline -exact -not $inputs $clk]
        foreach {edge rest active} {rising 0 1 falling 1 0} {
            set r [catch {Flop $devices $out $clk $data $rest $active} next]
            if {!$r} {
                set st [list I$out I${out}N]
                set ns [::swept::logic::sop $data $next]
                return [dict create inputs $inputs output $out clock $clk edge $edge data $data \
                    next $next next_state $ns state $st \
                    clocked_on [expr {$edge eq "rising" ? $clk : "!$clk"}]]
            }
            lappend why "$clk $edge: $next"
        }
    }
    ::swept::fail SEQ-1 "$cell: not an edge-triggered flip-flop at switch level ([join $why {; }])"
}

# One clock candidate: returns the next-state truth over DATA, or raises an
# error saying which phase broke the flop's behaviour.
proc ::swept::seq::Flop {devices out clk data rest active} {
    set n [llength $data]
    set next {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set dv [::swept::logic::vector $data $m]
        set prev {}
        for {set m0 0} {$m0 < (1 << $n)} {incr m0} {
            set d0 [::swept::logic::vector $data $m0]
            # Store d0: clock at rest, an active edge, back to rest.
            set s [phases $devices {} [list [dict merge $d0 [list $clk $rest]] \
                [dict merge $d0 [list $clk $active]] [dict merge $d0 [list $clk $rest]]]]
            if {![dict exists $s $out]} { error "output unknown after storing $d0" }
            set q0 [dict get $s $out]
            # Data change while the clock rests: the output holds.
            set s [phases $devices $s [list [dict merge $dv [list $clk $rest]]]]
            if {![dict exists $s $out] || [dict get $s $out] != $q0} { error "output follows data while $clk=$rest" }
            # The edge.
            set s [phases $devices $s [list [dict merge $dv [list $clk $active]]]]
            if {![dict exists $s $out]} { error "output unknown after the edge with $dv" }
            set q1 [dict get $s $out]
            # Every data change while the clock stays active, then rest: holds.
            for {set m2 0} {$m2 < (1 << $n)} {incr m2} {
                set d2 [::swept::logic::vector $data $m2]
                set s [phases $devices $s [list [dict merge $d2 [list $clk $active]]]]
                if {![dict exists $s $out] || [dict get $s $out] != $q1} { error "output follows data while $clk=$active" }
            }
            set s [phases $devices $s [list [dict merge $dv [list $clk $rest]]]]
            if {[dict get $s $out] != $q1} { error "output changes when $clk returns to $rest" }
            lappend prev $q1
        }
        # The next state must not depend on the state before (a D flop).
        if {[llength [lsort -unique $prev]] != 1} { error "next state depends on the stored state" }
        lappend next [lindex $prev 0]
    }
    return $next
}

# Is the cell sequential?  Its output floats (or never settles) for some
# input vector when evaluated as a combinational network.
proc ::swept::seq::is_sequential {cell flavour {src ""}} {
    if {[catch {::swept::logic::analyse $cell $flavour $src} msg opts]} {
        set code [lindex [dict get $opts -errorcode] 1]
        if {$code in {LOGIC-5 LOGIC-2}} { return 1 }
        return -options $opts $msg
    }
    return 0
}

# --- cells ----------------------------------------------------------------------------

# Define a flop (called by arcs::define_cell for a sequential cell): the cell
# record lives with the combinational ones (arcs::cells), marked seq 1.
proc ::swept::seq::define_cell {full flavour netlist spice max_slew max_load {max_cslew ""}} {
    set info [analyse $full $flavour $spice]
    if {[llength [dict get $info data]] != 1} {
        ::swept::fail SEQ-2 "$full: flops with [llength [dict get $info data]] data inputs are not characterised (one D only)"
    }
    if {[dict get $info edge] ne "rising"} {
        ::swept::fail SEQ-2 "$full: a [dict get $info edge]-edge flop; only rising-edge flops are characterised so far"
    }
    set key $full/$netlist
    return [dict create key $key name $full kind [regsub {_ASAP7_75t_.*} $full ""] \
        flavour $flavour netlist $netlist spice $spice source [::swept::arcs::source_of $flavour $netlist $spice] \
        info $info seq 1 \
        function [lindex [dict get $info state] 0] arcs {} area [::swept::kit::area $full $flavour] \
        netlist_text [::swept::kit::cell_netlist $full $flavour $netlist $spice] \
        ports [::swept::kit::ports $full $flavour $netlist $spice] \
        max_slew $max_slew max_load $max_load max_constraint_slew $max_cslew]
}

proc ::swept::seq::is_seq {cell} {
    expr {[dict exists $cell seq] && [dict get $cell seq]}
}

# The data value that the flop stores to make its output VALUE.
proc ::swept::seq::data_for {cell value} {
    set i [lsearch -exact [dict get $cell info next] $value]
    if {$i < 0} {
        ::swept::fail SEQ-2 "[dict get $cell name]: no data value makes the output $value"
    }
    return $i
}

proc ::swept::seq::q_after {cell d} {
    lindex [dict get $cell info next] $d
}

# --- grids: the kit's templates (indices only, never values) ----------------------------

# Grids of the shipped cell: delay (slew x load, from kit::delay_grid), the
# setup/hold constraint table (variable order as the kit's template says) and
# the pulse-width table.  A grid cut with -max_slew/-max_load keeps the
# points at or below the limit (slews: every slew axis).
proc ::swept::seq::grids {cell corner} {
    set c [::swept::kit::corner $corner]
    set models [dict get $c models]
    set g [::swept::arcs::grid $cell $corner]
    lassign [::swept::kit::ref_cell [dict get $cell name] [dict get $cell flavour] $models] f ref
    set hdr [::swept::kit::header $f]
    set info [dict get $cell info]
    set con {}
    set mpw {}
    foreach pin [::swept::lib::groups $ref pin] {
        foreach t [::swept::lib::groups $pin timing] {
            set tt [::swept::lib::attr $t timing_type ""]
            foreach tg [::swept::lib::children $t] {
                if {[lindex $tg 0] ne "group" || [lindex $tg 1] ne "rise_constraint"} continue
                set tpl [lindex $tg 2 0]
                set tab [::swept::lib::table $tg]
                set base [dict get [dict get $hdr templates] $tpl]
                set d [dict create template $tpl variable_1 [dict get $base variable_1] variable_2 [dict get $base variable_2]]
                foreach ax {index_1 index_2} {
                    dict set d $ax [expr {[llength [dict get $tab $ax]] ? [dict get $tab $ax] : [dict get $base $ax]}]
                }
                if {$tt in {setup_rising hold_rising} && ![llength $con]} { set con $d }
                if {$tt eq "min_pulse_width" && ![llength $mpw]} { set mpw $d }
            }
        }
    }
    if {![llength $con] || ![llength $mpw]} {
        ::swept::fail KIT-4 "shipped [dict get $cell name] in $f has no setup/hold or min_pulse_width table to take a grid from"
    }
    if {[lsort [list [dict get $con variable_1] [dict get $con variable_2]]] ne {constrained_pin_transition related_pin_transition}} {
        ::swept::fail LIB-4 "template [dict get $con template] in $f is not constrained_pin_transition x related_pin_transition"
    }
    if {[dict get $mpw variable_1] ni {constrained_pin_transition related_pin_transition} || [dict get $mpw variable_2] ne ""} {
        ::swept::fail LIB-4 "template [dict get $mpw template] in $f is not a 1-D pin transition table"
    }
    # -max_slew cuts every slew axis; -max_constraint_slew cuts the setup/hold
    # and pulse-width slews further (their searches cost ~8-11 decks a point).
    set lim [dict get $cell max_slew]
    set cl [dict get $cell max_constraint_slew]
    if {$cl ne "" && ($lim eq "" || $cl < $lim)} { set lim $cl }
    if {$lim ne ""} {
        foreach ax {index_1 index_2} {
            if {![llength [dict get $con $ax]]} continue
            dict set con $ax [lmap x [dict get $con $ax] {expr {$x <= $lim + 1e-9 ? $x : [continue]}}]
        }
        dict set mpw index_1 [lmap x [dict get $mpw index_1] {expr {$x <= $lim + 1e-9 ? $x : [continue]}}]
    }
    foreach {what n} [list "setup/hold slews" [llength [dict get $con index_1]] "pulse-width slews" [llength [dict get $mpw index_1]]] {
        if {$n < 2} {
            ::swept::fail CMD-10 "[dict get $cell name]: the slew limit $lim leaves fewer than 2 $what"
        }
    }
    # Which axis is the data (constrained) slew and which the clock's.
    set dax [expr {[dict get $con variable_1] eq "constrained_pin_transition" ? "index_1" : "index_2"}]
    set cax [expr {$dax eq "index_1" ? "index_2" : "index_1"}]
    dict set con d_slews [dict get $con $dax]
    dict set con clk_slews [dict get $con $cax]
    dict set con d_axis $dax
    return [dict create delay $g constraint $con mpw $mpw]
}

# --- decks ------------------------------------------------------------------------------

# Relaxed timing at this corner (seconds).
proc ::swept::seq::relax {cond} {
    variable relax
    set v [dict get $cond vdd]
    return [expr {$relax * max(1.0, pow(0.7 / $v, 4))}]
}

# Full 0-100 % ramp time (s) of a slew (library units) for an edge.
proc ::swept::seq::ramp {cond slew edge} {
    set lo [dict get $cond slew_lower_threshold_pct_$edge]
    set hi [dict get $cond slew_upper_threshold_pct_$edge]
    return [expr {$slew * [dict get $cond time_scale] * [dict get $cond slew_derate_from_library] / (($hi - $lo) / 100.0)}]
}

# PWL text of a signal starting at V0 (0|1) with EVENTS, a list of
# {t50 level} (the time its ramp passes the middle, the level it goes to);
# each ramp lasts R.  Two ramps closer than R meet in a triangle (a pulse
# narrower than a full ramp does not reach the rail).
proc ::swept::seq::pwl {v0 events R vdd {shape {}}} {
    set num ::swept::decks::num
    if {[llength $shape]} { return [pwl_shaped $v0 $events $R $vdd $shape] }
    set pts [list 0 [expr {$v0 * $vdd}]]
    set level $v0
    set joined 0
    set n [llength $events]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $events $i] t50 b
        set a $level
        set ts [expr {$t50 - $R / 2.0}]
        set te [expr {$t50 + $R / 2.0}]
        if {!$joined} { lappend pts $ts [expr {$a * $vdd}] }
        set joined 0
        if {$i + 1 < $n} {
            set ts2 [expr {[lindex $events [expr {$i+1}] 0] - $R / 2.0}]
            if {$ts2 <= $te} {
                set t [expr {($R + $ts + $ts2) / 2.0}]
                lappend pts $t [expr {($a + ($b - $a) * ($t - $ts) / $R) * $vdd}]
                set joined 1
            }
        }
        if {!$joined} { lappend pts $te [expr {$b * $vdd}] }
        set level $b
    }
    set prev -1
    set out {}
    foreach {t v} $pts {
        if {$t <= $prev} {
            ::swept::fail SEQ-5 "internal: waveform times not increasing ($pts)"
        }
        set prev $t
        lappend out [$num $t] [$num $v]
    }
    return [join $out " "]
}

# The kit's driver waveform as {normalized voltages} {times for a 1-unit
# slew}, from the header of the cell's shipped library (rise and fall are
# the same in the kit; the rise one is taken).  The rows scale with the slew.
proc ::swept::seq::driver_shape {cond} {
    variable shape_cache
    set f [dict get $cond file]
    if {[info exists shape_cache($f)]} { return $shape_cache($f) }
    set h [::swept::lib::read_header $f]
    foreach w [::swept::lib::groups $h normalized_driver_waveform] {
        if {![string match *:rise [::swept::lib::attr $w driver_waveform_name ""]]} continue
        set i1 [::swept::lib::numlist [lindex [::swept::lib::cattrs $w index_1] 0 0]]
        set i2 [::swept::lib::numlist [lindex [::swept::lib::cattrs $w index_2] 0 0]]
        set row [::swept::lib::numlist [lindex [::swept::lib::cattrs $w values] 0 end]]
        set sl [lindex $i1 end]
        return [set shape_cache($f) [list $i2 [lmap t $row {expr {double($t) / $sl}}]]]
    }
    ::swept::fail LIB-4 "$f has no normalized_driver_waveform ...:rise"
}

# PWL of events shaped by SHAPE {volts times-per-slew} scaled to ramps whose
# slew-threshold crossing time is R x (hi - lo) (R from ramp: the linear
# ramp's full time); each edge's 50 % point at its event time.
proc ::swept::seq::pwl_shaped {v0 events R vdd shape} {
    set num ::swept::decks::num
    lassign $shape vs ts
    set slew [expr {$R * 0.8}]
    set i [lsearch -real -sorted -bisect $vs 0.5]
    set t50 [expr {[lindex $ts $i] + (0.5 - [lindex $vs $i]) / ([lindex $vs $i+1] - [lindex $vs $i]) * ([lindex $ts $i+1] - [lindex $ts $i])}]
    set pts [list 0 [expr {$v0 * $vdd}]]
    set level $v0
    foreach ev $events {
        lassign $ev te b
        foreach v $vs t $ts {
            set x [expr {$level == 0 ? $v : 1.0 - $v}]
            lappend pts [expr {$te + ($t - $t50) * $slew}] [expr {$x * $vdd}]
        }
        set level $b
    }
    set prev -1
    set out {}
    foreach {t v} $pts {
        if {$t <= $prev} { ::swept::fail SEQ-5 "driver-waveform edges overlap (narrow pulse): $events" }
        set prev $t
        lappend out [$num $t] [$num $v]
    }
    return [join $out " "]
}

# The timeline of one deck of problem P at search value X (seconds; unused
# for clock-to-output decks).  Returns a dict of times (s), the clock and
# data events, the expected output before and after, and the search bounds.
#   tcq      prep edge stores old data; data change, relaxed; test edge
#   setup    the same, the data change X before the test edge (50 % to 50 %)
#   hold     data changes to the new value relaxed before the edge, and back
#            X after it
#   mpw_hi   new data relaxed before the test edge; clock high for X
#   mpw_lo   the prep edge stores old data; new data while the clock is
#            high; clock low for X, then the test edge
proc ::swept::seq::timeline {p x} {
    set cell [dict get $p cell]
    set cond [::swept::arcs::conditions $cell [dict get $p corner]]
    set X [relax $cond]
    set Rc [ramp $cond [dict get $p slew_c] rise]
    set Rd [ramp $cond [dict get $p slew_d] rise]
    set gap 20e-12
    set tp [expr {10e-12 + $Rc / 2.0}]
    set type [dict get $p type]
    set dnew [dict get $p d_new]
    set dold [expr {!$dnew}]
    set d0 $dold
    set T [dict create Rc $Rc Rd $Rd X $X]
    switch -- $type {
        tcq - setup - mpw_hi {
            set tpf [expr {$tp + $Rc + $X}]
            set smax [expr {$Rc / 2.0 + $Rd / 2.0 + $X}]
            set tm [expr {$tpf + $Rc / 2.0 + $gap + $Rd / 2.0 + $smax}]
            set s [expr {$type eq "setup" ? $x : $smax}]
            set dev [list [list [expr {$tm - $s}] $dnew]]
            set clk [list [list $tp 1] [list $tpf 0] [list $tm 1]]
            set final [expr {$tm + $Rc / 2.0 + $X}]
            dict set T v_min [expr {-($Rc / 2.0 + $Rd / 2.0 + $X / 2.0)}]
            dict set T v_max $smax
            if {$type eq "mpw_hi"} {
                set wmax [expr {$Rc + $X}]
                lappend clk [list [expr {$tm + $x}] 0]
                set final [expr {$tm + $wmax + $Rc / 2.0 + $X}]
                dict set T v_max $wmax
            }
            dict set T t_d [expr {$tm - $s}]
        }
        hold {
            set tpf [expr {$tp + $Rc + $X}]
            variable hold_settle
            if {$hold_settle eq ""} {
                set sh [expr {$Rc / 2.0 + $Rd + 2 * $X}]
            } else {
                # The new data reaches its rail hold_settle before the clock
                # ramp begins, and at least 1 ps before its return ramp
                # begins (a full-swing pulse).
                set sh [expr {max($Rc / 2.0 + $Rd / 2.0 + $hold_settle, $Rd - $x + 1e-12)}]
            }
            set tm [expr {$tpf + $Rc / 2.0 + $gap + $Rd / 2.0 + $sh}]
            set hmax [expr {$Rc / 2.0 + $Rd / 2.0 + $X}]
            set dev [list [list [expr {$tm - $sh}] $dnew] [list [expr {$tm + $x}] $dold]]
            set clk [list [list $tp 1] [list $tpf 0] [list $tm 1]]
            set final [expr {$tm + $hmax + $Rd / 2.0 + $X}]
            dict set T v_min [expr {-($Rc / 2.0 + 2 * $X - $gap)}]
            dict set T v_max $hmax
            dict set T t_d [expr {$tm - $sh}]
        }
        mpw_lo {
            set td [expr {$tp + $Rc / 2.0 + $X + $Rd / 2.0}]
            set tpf [expr {$td + $Rd / 2.0 + $X + $Rc / 2.0}]
            set tm [expr {$tpf + $x}]
            set dev [list [list $td $dnew]]
            set clk [list [list $tp 1] [list $tpf 0] [list $tm 1]]
            set final [expr {$tm + $Rc / 2.0 + $X}]
            dict set T v_max [expr {$Rc + $X}]
            dict set T t_d $td
        }
        default { ::swept::fail SEQ-5 "internal: unknown deck type $type" }
    }
    # Before the test edge: the output holds the old state.  For mpw_lo the
    # test begins with the clock's fall.
    set tbegin [expr {$type eq "mpw_lo" ? $tpf - $Rc / 2.0 : $tm - $Rc / 2.0}]
    dict set T d0 $d0
    dict set T d_events $dev
    dict set T clk_events $clk
    dict set T t_m $tm
    dict set T t_pf $tpf
    dict set T t_begin $tbegin
    dict set T final $final
    dict set T q_old [q_after $cell $dold]
    dict set T q_new [q_after $cell $dnew]
    return $T
}

# One rendered deck as a runner job: problem P at search value X (seconds).
proc ::swept::seq::job {p {x 0}} {
    variable tstop_after
    set cell [dict get $p cell]
    set corner [dict get $p corner]
    set cond [::swept::arcs::conditions $cell $corner]
    set T [timeline $p $x]
    set vdd [dict get $cond vdd]
    set type [dict get $p type]
    set num ::swept::decks::num
    set qe [expr {[dict get $T q_new] ? "rise" : "fall"}]
    if {[dict get $T q_new] == [dict get $T q_old]} {
        ::swept::fail SEQ-5 "internal: [dict get $cell name] $type: the output does not change"
    }
    set olo [dict get $cond slew_lower_threshold_pct_$qe]
    set ohi [dict get $cond slew_upper_threshold_pct_$qe]
    lassign [expr {$qe eq "rise" ? [list $olo $ohi] : [list $ohi $olo]}] sfrom sto
    set pct {{v p} {expr {$v * $p / 100.0}}}
    # Time step: 5 % of the fastest slew that matters (the data's only in
    # constraint decks), 0.25 to 2 ps as the delay decks.
    set ts [dict get $cond time_scale]
    set sl [dict get $p slew_c]
    if {$type in {setup hold}} { set sl [expr {min($sl, [dict get $p slew_d])}] }
    # The factor 0.997131 keeps the step off the picosecond grid that every
    # ramp corner and the stop time lie on: with a step that divides them,
    # ngspice reached a corner (or the stop time) short by ~1e-25 s and
    # stalled there ("Timestep too small" at exactly that time, two hold
    # decks at TT); the same decks passed with this factor.
    variable tstep_scale
    set tmax [expr {min(2.0, max(0.25, 0.05 * $sl * $ts / 1e-12)) * 0.997131e-12 * $tstep_scale}]
    set Rc [dict get $T Rc]
    set Rd [dict get $T Rd]
    set td [expr {[dict get $T t_begin] - 1e-12}]
    set search [expr {$type ne "tcq"}]
    variable waveform
    set shape [expr {$waveform eq "predriver" ? [driver_shape $cond] : {}}]
    if {$search} {
        set tstop [expr {[dict get $T final] + 1e-12}]
        set final ".meas tran v_q_final FIND v(q) AT=[$num [dict get $T final]]"
    } else {
        set tstop [expr {[dict get $T t_m] + $Rc / 2.0 + $tstop_after}]
        set final "* (clock-to-output deck: no final-state check; autostop ends the run)"
    }
    set out [dict get $cell info output]
    set nodes [::swept::kit::port_nodes [dict get $cell name] [dict get $cell ports] \
        [dict create [dict get $cell info clock] clk [lindex [dict get $cell info data] 0] d $out q] {}]
    set models [::swept::kit::model_file [dict get $cond models]]
    set dpin [lindex [dict get $cell info data] 0]
    set what [switch -- $type {
        tcq     {format "clock-to-output: %s stores %s=%d, output %s" [dict get $cell info clock] $dpin [dict get $p d_new] $qe}
        setup   {format "setup search: %s %s %s before the clock edge (50 %% to 50 %%)" $dpin [dict get $p d_edge] [format %.4g [expr {$x / $ts}]]}
        hold    {format "hold search: %s %s %s after the clock edge (50 %% to 50 %%)" $dpin [dict get $p d_edge] [format %.4g [expr {$x / $ts}]]}
        mpw_hi  {format "pulse width: clock high for %s, %s=%d" [format %.4g [expr {$x / $ts}]] $dpin [dict get $p d_new]}
        mpw_lo  {format "pulse width: clock low for %s, %s=%d" [format %.4g [expr {$x / $ts}]] $dpin [dict get $p d_new]}
    }]
    set dw "starts at $dpin=[dict get $T d0], then [join [lmap e [dict get $T d_events] {format "%s at %s s" [lindex $e 1] [$num [lindex $e 0]]}] {, }]"
    set values [dict create \
        CELL [dict get $cell name] FLAVOUR [dict get $cell flavour] NETLIST_KIND [dict get $cell netlist] \
        WHAT $what CLK_WHAT "test edge at [$num [dict get $T t_m]] s" D_WHAT $dw \
        CLK_SLEW "[$num [dict get $p slew_c]] [dict get $cond time_unit]" \
        D_SLEW "[$num [dict get $p slew_d]] [dict get $cond time_unit]" \
        LOAD "[$num [dict get $p load]] [join [dict get $cond cap_unit] {}]" \
        CORNER [dict get $cond name] VDD [$num $vdd] TEMP [$num [dict get $cond temp]] \
        DEPENDS [::swept::runner::depends $models] MODELS $models NETLIST [dict get $cell netlist_text] \
        CLK_PWL [pwl 0 [dict get $T clk_events] $Rc $vdd $shape] D_PWL [pwl [dict get $T d0] [dict get $T d_events] $Rd $vdd $shape] \
        DUT_NODES [join $nodes " "] LOAD_F [$num [expr {[dict get $p load] * [dict get $cond cap_scale]}]] \
        TSTEP [$num $tmax] TMAX [$num $tmax] TSTOP [$num $tstop] \
        T_BEFORE [$num $td] T_TD [$num $td] \
        V_CLK_TH [$num [apply $pct $vdd [dict get $cond input_threshold_pct_rise]]] \
        V_Q_TH [$num [apply $pct $vdd [dict get $cond output_threshold_pct_$qe]]] Q_DIR $qe \
        V_SLEW_FROM [$num [apply $pct $vdd $sfrom]] V_SLEW_TO [$num [apply $pct $vdd $sto]] \
        T_CR0 [$num [expr {[dict get $T t_m] - $Rc / 2.0}]] T_CR1 [$num [expr {[dict get $T t_m] + $Rc / 2.0}]] \
        T_CF0 [$num [expr {[dict get $T t_pf] - $Rc / 2.0}]] T_CF1 [$num [expr {[dict get $T t_pf] + $Rc / 2.0}]] \
        T_D0 [$num [expr {[dict get $T t_d] - $Rd / 2.0}]] T_D1 [$num [expr {[dict get $T t_d] + $Rd / 2.0}]] \
        FINAL_MEAS $final]
    set name "[dict get $cell name] $type[expr {$type in {setup hold} ? " D [dict get $p d_edge]" : ""}][expr {$type in {mpw_hi mpw_lo tcq} ? " D=[dict get $p d_new]" : ""}]\
clk_slew=[dict get $p slew_c] d_slew=[dict get $p slew_d] load=[dict get $p load][expr {$search ? " x=[format %.5g [expr {$x / $ts}]]" : ""}]\
\[$corner [dict get $cell netlist]\]"
    set always {v_q_before qc_r0 qc_r1 qc_f0 qc_f1 qd_0 qd_1}
    if {$search} {
        return [dict create name $name text [::swept::decks::render seq.sp $values] \
            expect [list {*}$always v_q_final] optional {tcq transition}]
    }
    return [dict create name $name text [::swept::decks::render seq.sp $values] \
        expect [list {*}$always tcq transition]]
}

# --- measurements --------------------------------------------------------------------

# Check the stored state before the test edge (a deck whose prep edge did not
# store the old data is broken, not a failed constraint).
proc ::swept::seq::check_before {p job meas} {
    set cond [::swept::arcs::conditions [dict get $p cell] [dict get $p corner]]
    set vdd [dict get $cond vdd]
    set want [expr {[q_after [dict get $p cell] [expr {![dict get $p d_new]}]] * $vdd}]
    if {abs([dict get $meas v_q_before] - $want) > 0.1 * $vdd} {
        ::swept::fail SEQ-4 "deck '[dict get $job name]': output is [dict get $meas v_q_before] V before the test edge, expected $want V (the first edge did not store the old state)"
    }
}

# Clock-to-output delay of a search deck, or {} when the flop did not end in
# the new state (or never switched).
proc ::swept::seq::tcq_of {p job meas} {
    check_before $p $job $meas
    set cond [::swept::arcs::conditions [dict get $p cell] [dict get $p corner]]
    set vdd [dict get $cond vdd]
    set want [expr {[q_after [dict get $p cell] [dict get $p d_new]] * $vdd}]
    if {![dict exists $meas tcq] || abs([dict get $meas v_q_final] - $want) > 0.1 * $vdd} {
        return {}
    }
    return [dict get $meas tcq]
}

# The search variable.  Setup and hold offsets cross zero, so the search
# (which works on positive values and relative steps) runs on
# x = exp(v / v0): a relative step of x is a fixed step of v, and the
# search's relative resolution is an absolute one on v.
proc ::swept::seq::v0 {p} {
    variable v0
    return $v0
}

# The scale of a group of setup/hold searches: v0 times the largest power of
# two not above the group's median relaxed delay over 50 ps (1 at the kit's TT
# and FF; larger at a slow corner, so that bracketing reaches its values in
# a few steps).
proc ::swept::seq::scale_v0 {refs} {
    variable v0
    set m [::swept::report::median $refs]
    return [expr {$v0 * max(1.0, pow(2, floor(log($m / 50e-12) / log(2))))}]
}
proc ::swept::seq::to_x {p v} {
    if {[dict get $p type] in {setup hold}} { return [expr {exp($v / [dict get $p v0])}] }
    return $v
}
proc ::swept::seq::to_v {p x} {
    if {[dict get $p type] in {setup hold}} { return [expr {[dict get $p v0] * log($x)}] }
    return $x
}

proc ::swept::seq::search_job {p x} { job $p [to_v $p $x] }

# Margin: >= 0 when the flop stored the new data with its clock-to-output
# delay pushed out by at most 'pushout' over the relaxed value.
proc ::swept::seq::margin {p job meas} {
    variable pushout
    set ref [dict get $p tcq_ref]
    set t [tcq_of $p $job $meas]
    # Clamped below at -pushout x ref (a delay pushed out twice as far as
    # allowed, or no store at all): near the edge the delay grows without
    # bound, and an unbounded margin drags the secant to the passing end.
    if {$t eq ""} { return [expr {-$pushout * $ref}] }
    return [expr {max(-$pushout * $ref, (1.0 + $pushout) * $ref - $t)}]
}

proc ::swept::seq::what {p} {
    set c [dict get $p cell]
    set ts [dict get [::swept::arcs::conditions $c [dict get $p corner]] time_scale]
    return "[dict get $c name] [dict get $p type][expr {[dict exists $p d_edge] ? " D [dict get $p d_edge]" : " D=[dict get $p d_new]"}]\
clk_slew=[dict get $p slew_c] d_slew=[dict get $p slew_d] [dict get $p corner]"
}

proc ::swept::seq::first {p} { dict get $p first }

# --- characterisation --------------------------------------------------------------------

# Problems of one flop at one corner: clock-to-output points, constraint and
# pulse-width searches.
proc ::swept::seq::problems {cell corner} {
    variable constraint_load_index
    variable tcq_data_slew_index
    set G [grids $cell $corner]
    set g [dict get $G delay]
    set con [dict get $G constraint]
    set mp [dict get $G mpw]
    set dslew0 [lindex [dict get $g index_1] $tcq_data_slew_index]
    set cload [lindex [dict get $g index_2] $constraint_load_index]
    set base [dict create cell $cell corner $corner]
    set tcq {}
    set si 0
    foreach s [dict get $g index_1] {
        set li 0
        foreach l [dict get $g index_2] {
            foreach qe {rise fall} {
                lappend tcq [dict merge $base [dict create type tcq slew_c $s slew_d $dslew0 load $l \
                    d_new [data_for $cell [expr {$qe eq "rise"}]] q_edge $qe at [list $si $li]]]
            }
            incr li
        }
        incr si
    }
    set cons {}
    foreach type {setup hold} {
        foreach de {rise fall} {
            set di 0
            foreach sd [dict get $con d_slews] {
                set ci 0
                foreach sc [dict get $con clk_slews] {
                    # setup: D's constrained edge brings the new data; hold:
                    # it leaves the stored data (D rise after the clock
                    # leaves a stored 0).
                    set dn [expr {$type eq "setup" ? ($de eq "rise") : ($de ne "rise")}]
                    set p [dict merge $base [dict create type $type d_edge $de d_new $dn slew_c $sc slew_d $sd \
                        load $cload at [list $di $ci]]]
                    dict set p v0 [v0 $p]
                    lappend cons $p
                    incr ci
                }
                incr di
            }
        }
    }
    set mpw {}
    foreach type {mpw_hi mpw_lo} {
        foreach dv {1 0} {
            set ci 0
            foreach sc [dict get $mp index_1] {
                lappend mpw [dict merge $base [dict create type $type d_new $dv slew_c $sc slew_d $dslew0 \
                    load $cload at $ci]]
                incr ci
            }
        }
    }
    return [dict create grids $G tcq $tcq cons $cons mpw $mpw]
}

# Run the relaxed decks of search problems and put tcq_ref into each.
proc ::swept::seq::with_refs {problems label} {
    set jobs {}
    foreach p $problems {
        set T [timeline $p 0]
        lappend jobs [job $p [dict get $T v_max]]
    }
    set meas [::swept::runner::run $jobs $label]
    set out {}
    foreach p $problems j $jobs m $meas {
        set t [tcq_of $p $j $m]
        if {$t eq ""} {
            ::swept::fail SEQ-3 "deck '[dict get $j name]' ([dict get $j name]): with relaxed timing the flop did not store the new data"
        }
        dict set p tcq_ref $t
        dict set p ref_meas $m
        lappend out $p
    }
    return $out
}

# Search every problem (constraints or pulse widths) to its resolution.
# Returns the problems with value (seconds), value_lo, runs added.
proc ::swept::seq::search {problems label} {
    variable method
    variable mpw_method
    variable constraint_resolution
    variable mpw_resolution
    if {![llength $problems]} { return {} }
    set out {}
    # Pulse widths: the narrowest pulse that still swings past both slew
    # thresholds (a triangle with its tip at the upper/lower threshold: its
    # width at 50 % is the index slew times slew_derate) is tried first; where
    # it passes, that is the minimum pulse width.
    set mpw [lmap p $problems {expr {[dict get $p type] in {mpw_hi mpw_lo} ? $p : [continue]}}]
    set cons [lmap p $problems {expr {[dict get $p type] in {setup hold} ? $p : [continue]}}]
    set todo {}
    if {[llength $mpw]} {
        set jobs {}
        foreach p $mpw {
            set cond [::swept::arcs::conditions [dict get $p cell] [dict get $p corner]]
            set floor [expr {[dict get $p slew_c] * [dict get $cond time_scale] * [dict get $cond slew_derate_from_library]}]
            lappend jobs [job $p $floor]
        }
        set meas [::swept::runner::run $jobs "$label: narrowest full-swing pulses"]
        foreach p $mpw j $jobs m $meas {
            set cond [::swept::arcs::conditions [dict get $p cell] [dict get $p corner]]
            set floor [expr {[dict get $p slew_c] * [dict get $cond time_scale] * [dict get $cond slew_derate_from_library]}]
            dict set p floor $floor
            if {[margin $p $j $m] >= 0} {
                lappend out [dict merge $p [dict create value $floor value_lo {} runs 1 at_floor 1]]
            } else {
                dict set p first $floor
                lappend todo $p
            }
        }
    }
    lappend todo {*}$cons
    # Groups, run one after the other (all searches of a group share each
    # runner round): pulse widths in one; setup/hold per corner, each corner
    # with its own scale v0 (the bracketing step) from its relaxed delays.
    set groups {}
    set mp [lmap p $todo {expr {[dict get $p type] in {mpw_hi mpw_lo} ? $p : [continue]}}]
    set byc {}
    foreach p $todo {
        if {[dict get $p type] in {setup hold}} { dict lappend byc [dict get $p corner] $p }
    }
    dict for {c ps} $byc {
        set v0 [scale_v0 [lmap p $ps {dict get $p tcq_ref}]]
        lappend groups cons [lmap p $ps {dict replace $p v0 $v0 first 1.0}]
    }
    if {[llength $mp]} { lappend groups mpw $mp }
    foreach {kind ps} $groups {
        if {$kind eq "cons"} {
            set v0 [dict get [lindex $ps 0] v0]
            set vmin [tcl::mathfunc::max {*}[lmap p $ps {dict get [timeline $p 0] v_min}]]
            set vmax [tcl::mathfunc::min {*}[lmap p $ps {dict get [timeline $p 0] v_max}]]
            set cfg [dict create resolution [expr {$constraint_resolution / $v0}] \
                x_min [expr {exp($vmin / $v0)}] x_max [expr {exp($vmax / $v0)}] step_up 4.0 step_down 0.25 \
                unit_scale 1.0 unit "= exp(offset / [format %.3g [expr {$v0 / 1e-12}]] ps), i.e. offsets\
[format %.4g [expr {$vmin / 1e-12}]]..[format %.4g [expr {$vmax / 1e-12}]] ps" \
                code SEQ-6 msg_all_pass "the flop stores at every offset tried down to x" \
                msg_none_pass "the flop never stores up to x"]
        } else {
            set xmax [tcl::mathfunc::min {*}[lmap p $ps {dict get [timeline $p 0] v_max}]]
            set cfg [dict create resolution $mpw_resolution x_min 0 x_max $xmax step_up 2.0 step_down 0.5 \
                unit_scale 1e-12 unit ps code SEQ-6 msg_all_pass "the flop stores with every pulse down to" \
                msg_none_pass "the flop never stores with a pulse up to"]
        }
        dict set cfg job ::swept::seq::search_job
        dict set cfg margin ::swept::seq::margin
        dict set cfg first ::swept::seq::first
        dict set cfg what ::swept::seq::what
        dict set cfg method [expr {$kind eq "cons" ? $method : $mpw_method}]
        set found [::swept::search::run $ps $cfg "$label: [expr {$kind eq "cons" ? "setup/hold" : "pulse width"} ] search"]
        foreach p $ps f $found {
            set lo [dict get $f x_lo]
            lappend out [dict merge $p [dict create value [to_v $p [dict get $f x]] \
                value_lo [expr {$lo eq "" ? "" : [to_v $p $lo]}] runs [dict get $f runs] at_floor 0 \
                tcq [tcq_of $p [dict get $f job] [dict get $f meas]]]]
        }
    }
    return $out
}

# Characterise every flop KEYS at every corner in CORNERS; results go to
# arcs::results (key,corner) as for the combinational cells, with seq 1.
# Returns the number of decks.
proc ::swept::seq::char_run {corners keys} {
    if {![llength $keys]} { return 0 }
    set t0 [clock milliseconds]
    set st0 [::swept::runner::stats]
    set all {}
    set tcq {}
    set cons {}
    set mpw {}
    foreach key $keys {
        set cell [::swept::arcs::cell $key]
        foreach corner $corners {
            set P [problems $cell $corner]
            dict set all $key,$corner $P
            lappend tcq {*}[dict get $P tcq]
            lappend cons {*}[dict get $P cons]
            lappend mpw {*}[dict get $P mpw]
        }
    }
    ::swept::info_msg "char_run: [llength $keys] flop(s) at [llength $corners] corner(s): [llength $tcq] clock-to-output decks,\
[llength $cons] setup/hold searches, [llength $mpw] pulse-width searches"
    set tjobs [lmap p $tcq {job $p}]
    set tmeas [::swept::runner::run $tjobs "char_run: flop clock-to-output"]
    set refd [with_refs [concat $cons $mpw] "char_run: flop relaxed-timing decks"]
    set found [search $refd "char_run: flop"]
    set decks [expr {[llength $tjobs] + [llength $refd]}]
    foreach f $found { incr decks [dict get $f runs] }
    # Assemble per (key, corner).
    array set T {}
    array set C {}
    foreach p $tcq j $tjobs m $tmeas {
        check_before $p $j $m
        set cond [::swept::arcs::conditions [dict get $p cell] [dict get $p corner]]
        set ts [dict get $cond time_scale]
        set k [dict get $p cell key],[dict get $p corner]
        lassign [dict get $p at] si li
        set qe [dict get $p q_edge]
        set T($k,cell_$qe,$si,$li) [expr {[dict get $m tcq] / $ts}]
        set T($k,${qe}_transition,$si,$li) [expr {[dict get $m transition] / $ts / [dict get $cond slew_derate_from_library]}]
        Caps C $k $p $m $cond
    }
    foreach p $refd { Caps C [dict get $p cell key],[dict get $p corner] $p [dict get $p ref_meas] \
        [::swept::arcs::conditions [dict get $p cell] [dict get $p corner]] }
    array set V {}
    foreach f $found {
        set k [dict get $f cell key],[dict get $f corner]
        set ts [dict get [::swept::arcs::conditions [dict get $f cell] [dict get $f corner]] time_scale]
        switch -- [dict get $f type] {
            setup - hold {
                lassign [dict get $f at] di ci
                set V($k,[dict get $f type],[dict get $f d_edge],$di,$ci) [list [expr {[dict get $f value] / $ts}] [dict get $f runs] \
                    [expr {[dict get $f tcq_ref] / $ts}]]
            }
            default {
                set V($k,[dict get $f type],[dict get $f d_new],[dict get $f at]) [list [expr {[dict get $f value] / $ts}] [dict get $f runs] \
                    [dict get $f at_floor]]
            }
        }
    }
    foreach key $keys {
        set cell [::swept::arcs::cell $key]
        foreach corner $corners {
            set k $key,$corner
            set G [dict get $all $k grids]
            set g [dict get $G delay]
            set con [dict get $G constraint]
            set ns [llength [dict get $g index_1]]
            set nl [llength [dict get $g index_2]]
            set tables {}
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                set rows {}
                for {set si 0} {$si < $ns} {incr si} {
                    set row {}
                    for {set li 0} {$li < $nl} {incr li} { lappend row $T($k,$kind,$si,$li) }
                    lappend rows $row
                }
                dict set tables $kind $rows
            }
            # Constraint tables in the template's own order: rows index_1.
            set constraints {}
            set runs {}
            set nd [llength [dict get $con d_slews]]
            set nc [llength [dict get $con clk_slews]]
            foreach type {setup hold} {
                foreach de {rise fall} {
                    set rows {}
                    set rr {}
                    set n1 [expr {[dict get $con d_axis] eq "index_1" ? $nd : $nc}]
                    set n2 [expr {[dict get $con d_axis] eq "index_1" ? $nc : $nd}]
                    for {set i 0} {$i < $n1} {incr i} {
                        set row {}
                        set rrow {}
                        for {set j 0} {$j < $n2} {incr j} {
                            lassign [expr {[dict get $con d_axis] eq "index_1" ? [list $i $j] : [list $j $i]}] di ci
                            lassign $V($k,$type,$de,$di,$ci) v r
                            lappend row $v
                            lappend rrow $r
                        }
                        lappend rows $row
                        lappend rr $rrow
                    }
                    dict set constraints $type $de $rows
                    dict set runs $type $de $rr
                }
            }
            set mpwt {}
            set nm [llength [dict get $G mpw index_1]]
            foreach dv {1 0} {
                foreach {type dir} {mpw_hi rise mpw_lo fall} {
                    set row {}
                    set rr {}
                    set fl {}
                    for {set i 0} {$i < $nm} {incr i} {
                        lassign $V($k,$type,$dv,$i) v r atf
                        lappend row $v
                        lappend rr $r
                        lappend fl $atf
                    }
                    dict set mpwt $dv $dir [list $row]
                    dict set runs mpw $dv $dir $rr
                    dict set runs mpw_floor $dv $dir $fl
                }
            }
            set caps {}
            foreach pin [list [dict get $cell info clock] [lindex [dict get $cell info data] 0]] {
                foreach edge {rise fall} {
                    set l $C($k,$pin,$edge)
                    dict set caps $pin $edge [list [tcl::mathfunc::max {*}$l] [tcl::mathfunc::min {*}$l]]
                }
            }
            set ::swept::arcs::results($k) [dict create seq 1 cell $cell corner [::swept::kit::corner $corner] \
                grid $g grids $G tables $tables constraints $constraints mpw $mpwt caps $caps runs $runs \
                cond [::swept::arcs::conditions $cell $corner]]
        }
    }
    set st [::swept::runner::stats]
    ::swept::info_msg [format "char_run: flops: %d decks (%d ngspice runs), %.1f s" $decks \
        [expr {[dict get $st ngspice_runs] - [dict get $st0 ngspice_runs]}] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $decks
}

# Pin capacitances from one deck's charge meters: the clock's test rise and
# its falling edge, and the data's first ramp (rise or fall by direction).
proc ::swept::seq::Caps {arrName k p m cond} {
    upvar 1 $arrName C
    set cell [dict get $p cell]
    set vdd [dict get $cond vdd]
    set cs [dict get $cond cap_scale]
    set clk [dict get $cell info clock]
    set d [lindex [dict get $cell info data] 0]
    set f [list {a b} "expr {abs(\$b - \$a) * 1e-15 / $vdd / $cs}"]
    set type [dict get $p type]
    if {$type ne "mpw_lo"} {
        lappend C($k,$clk,rise) [apply $f [dict get $m qc_r0] [dict get $m qc_r1]]
    }
    lappend C($k,$clk,fall) [apply $f [dict get $m qc_f0] [dict get $m qc_f1]]
    set T [timeline $p 0]
    set first [lindex [dict get $T d_events] 0 1]
    lappend C($k,$d,[expr {$first ? "rise" : "fall"}]) [apply $f [dict get $m qd_0] [dict get $m qd_1]]
}

# --- Liberty ----------------------------------------------------------------------------

# Templates a flop's tables use: name -> {variable_1 variable_2 index_1 index_2}
# from the kit's header (the writer prints each with its own variables).
proc ::swept::seq::templates {res} {
    set out {}
    set G [dict get $res grids]
    foreach k {delay constraint mpw} {
        set tpl [dict get $G $k template]
        dict set out $tpl [dict get $res cond templates $tpl]
    }
    return $out
}

proc ::swept::seq::table1 {kind tpl idx row indent} {
    set fmt ::swept::libwrite::fmt
    return [list "$indent$kind ($tpl) \{" \
        "$indent  index_1 (\"[join [lmap x $idx {$fmt $x}] {, }]\");" \
        "$indent  values ( \\" \
        "$indent    \"[join [lmap x $row {$fmt $x}] {, }]\" \\" \
        "$indent  );" \
        "$indent\}"]
}

# The cell group of one flop, one statement per line.
proc ::swept::seq::cell_fragment {res} {
    set fmt ::swept::libwrite::fmt
    set cell [dict get $res cell]
    set info [dict get $cell info]
    set G [dict get $res grids]
    set g [dict get $G delay]
    set con [dict get $G constraint]
    set mp [dict get $G mpw]
    set clk [dict get $info clock]
    set d [lindex [dict get $info data] 0]
    set out [dict get $info output]
    lassign [dict get $info state] iq iqn
    set cgrid [dict create index_1 [dict get $con index_1] index_2 [dict get $con index_2]]
    set L {}
    lappend L "  cell ([dict get $cell name]) \{"
    lappend L "    area : [$fmt [dict get $cell area]];"
    foreach {pg type} {VDD primary_power VSS primary_ground} {
        lappend L "    pg_pin ($pg) \{"
        lappend L "      pg_type : $type;"
        lappend L "      voltage_name : \"$pg\";"
        lappend L "    \}"
    }
    # State from the switch-level analysis: the stored value is the output's.
    lappend L "    ff ($iq,$iqn) \{"
    lappend L "      clocked_on : \"[dict get $info clocked_on]\";"
    lappend L "      next_state : \"[dict get $info next_state]\";"
    lappend L "    \}"
    foreach pin [list $clk $d] {
        lassign [dict get $res caps $pin rise] rmax rmin
        lassign [dict get $res caps $pin fall] fmax fmin
        lappend L "    pin ($pin) \{"
        lappend L "      direction : input;"
        if {$pin eq $clk} { lappend L "      clock : true;" }
        lappend L "      related_power_pin : VDD;"
        lappend L "      related_ground_pin : VSS;"
        lappend L "      capacitance : [$fmt [expr {max($rmax, $fmax)}]];"
        lappend L "      rise_capacitance : [$fmt $rmax];"
        lappend L "      rise_capacitance_range ([$fmt $rmin], [$fmt $rmax]);"
        lappend L "      fall_capacitance : [$fmt $fmax];"
        lappend L "      fall_capacitance_range ([$fmt $fmin], [$fmt $fmax]);"
        lappend L "      max_transition : [$fmt [tcl::mathfunc::max {*}[dict get $g index_1]]];"
        if {$pin eq $clk} {
            # Minimum pulse widths, high (rise_constraint) and low
            # (fall_constraint), with the data held at each value.
            foreach dv {1 0} {
                set w [expr {$dv ? $d : "!$d"}]
                lappend L "      timing () \{"
                lappend L "        related_pin : \"$clk\";"
                lappend L "        timing_type : min_pulse_width;"
                lappend L "        when : \"$w\";"
                lappend L "        sdf_cond : \"[expr {$dv ? $d : "~$d"}]\";"
                foreach {kind dir} {rise_constraint rise fall_constraint fall} {
                    lappend L {*}[table1 $kind [dict get $mp template] [dict get $mp index_1] \
                        [lindex [dict get $res mpw $dv $dir] 0] "        "]
                }
                lappend L "      \}"
            }
        } else {
            foreach type {setup hold} {
                lappend L "      timing () \{"
                lappend L "        related_pin : \"$clk\";"
                lappend L "        timing_type : ${type}_rising;"
                foreach de {rise fall} {
                    lappend L {*}[::swept::libwrite::table ${de}_constraint [dict get $con template] $cgrid \
                        [dict get $res constraints $type $de] "        "]
                }
                lappend L "      \}"
            }
        }
        lappend L "    \}"
    }
    lappend L "    pin ($out) \{"
    lappend L "      direction : output;"
    lappend L "      function : \"$iq\";"
    lappend L "      related_power_pin : VDD;"
    lappend L "      related_ground_pin : VSS;"
    lappend L "      max_capacitance : [$fmt [tcl::mathfunc::max {*}[dict get $g index_2]]];"
    lappend L "      timing () \{"
    lappend L "        related_pin : \"$clk\";"
    lappend L "        timing_sense : non_unate;"
    lappend L "        timing_type : rising_edge;"
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        lappend L {*}[::swept::libwrite::table $kind [dict get $g template] $g [dict get $res tables $kind] "        "]
    }
    lappend L "      \}"
    lappend L "    \}"
    lappend L "  \}"
    return "[join $L \n]\n"
}

# --- reading a flop back from a Liberty file ------------------------------------------------

# Flops of a Liberty file (SWEPT's or the kit's), read with SWEPT's reader:
# a list of dicts, one per cell with an ff group:
#   cell, clock, data, output, clocked_on, next_state, state {IQN IQNN}
#   constraints: setup|hold -> rise|fall -> {d_slews clk_slews values}, the
#     values indexed [data slew][clock slew] whatever the template's order
#   mpw: 1|0 (the data value, from 'when') -> rise|fall -> {slews values}
#   tcq: cell_rise ... fall_transition -> {index_1 index_2 values}
proc ::swept::seq::read_lib {path} {
    set lib [::swept::lib::read_library $path]
    set tpls {}
    foreach t [::swept::lib::groups $lib lu_table_template] {
        dict set tpls [lindex $t 2 0] [dict create variable_1 [::swept::lib::attr $t variable_1 ""] \
            variable_2 [::swept::lib::attr $t variable_2 ""]]
    }
    return [flops [::swept::lib::groups $lib cell] $tpls]
}

# The flops among parsed cell groups CELLS; TPLS: template name -> variables.
proc ::swept::seq::flops {cells tpls} {
    set out {}
    foreach c $cells {
        set ff [::swept::lib::groups $c ff]
        if {![llength $ff]} continue
        set ff [lindex $ff 0]
        set d [dict create cell [lindex $c 2 0] state [lindex $ff 2] \
            clocked_on [::swept::lib::attr $ff clocked_on] next_state [::swept::lib::attr $ff next_state]]
        set con {}
        set mpw {}
        set tcq {}
        foreach pin [::swept::lib::groups $c pin] {
            set pn [lindex $pin 2 0]
            foreach t [::swept::lib::groups $pin timing] {
                set tt [::swept::lib::attr $t timing_type ""]
                switch -- $tt {
                    setup_rising - hold_rising {
                        dict set d data $pn
                        dict set d clock [::swept::lib::attr $t related_pin]
                        set type [lindex [split $tt _] 0]
                        foreach de {rise fall} {
                            set tab [::swept::lib::timing_table $t ${de}_constraint]
                            set v1 [dict get $tpls [dict get $tab template] variable_1]
                            set rows [dict get $tab values]
                            if {$v1 eq "constrained_pin_transition"} {
                                set ds [dict get $tab index_1]
                                set cs [dict get $tab index_2]
                            } else {
                                set ds [dict get $tab index_2]
                                set cs [dict get $tab index_1]
                                set rows [Transpose $rows]
                            }
                            dict set con $type $de [dict create d_slews $ds clk_slews $cs values $rows]
                        }
                    }
                    min_pulse_width {
                        set w [::swept::lib::attr $t when ""]
                        set dv [expr {[string index $w 0] eq "!" ? 0 : 1}]
                        foreach dir {rise fall} {
                            set tab [::swept::lib::timing_table $t ${dir}_constraint]
                            dict set mpw $dv $dir [dict create slews [dict get $tab index_1] values [lindex [dict get $tab values] 0]]
                        }
                    }
                    rising_edge {
                        dict set d output $pn
                        foreach k {cell_rise rise_transition cell_fall fall_transition} {
                            dict set tcq $k [::swept::lib::timing_table $t $k]
                        }
                    }
                }
            }
        }
        dict set d constraints $con
        dict set d mpw $mpw
        dict set d tcq $tcq
        lappend out $d
    }
    return $out
}

proc ::swept::seq::Transpose {rows} {
    set out {}
    set n [llength [lindex $rows 0]]
    for {set j 0} {$j < $n} {incr j} {
        lappend out [lmap r $rows {lindex $r $j}]
    }
    return $out
}

# A flop's setup (or hold) time from a Liberty file for a data edge (rise or
# fall) at a data slew and clock slew (library units), interpolated as
# OpenSTA does (bilinear, linear beyond the ends).  This is what SWEPT's
# reader gives back of the characterised constraint tables.
proc ::swept::seq::constraint_at {path cell type d_edge d_slew clk_slew} {
    foreach f [read_lib $path] {
        if {[dict get $f cell] ne $cell} continue
        if {![dict exists $f constraints $type $d_edge]} break
        set t [dict get $f constraints $type $d_edge]
        return [::swept::interp::table2 [dict get $t d_slews] [dict get $t clk_slews] [dict get $t values] $d_slew $clk_slew]
    }
    ::swept::fail SEQ-7 "$path: no ${type}_rising table ($d_edge) for $cell"
}

# --- accuracy against the kit's shipped tables -----------------------------------------------

# Point-by-point comparison of one flop with the kit's SEQ library on the
# points both have.  Delays, transitions and pulse widths: relative error
# with a 1 time-unit floor (as the combinational report); setup and hold:
# the difference in time units (they cross zero, so a ratio means nothing).
# Returns a list of dicts: cell flavour corner table class unit errs refs (the shipped values) worst where.
proc ::swept::seq::compare {key corner} {
    set res [::swept::arcs::result $key $corner]
    if {![dict get $res corner nominal]} { return {} }
    set cell [dict get $res cell]
    lassign [::swept::kit::ref_cell [dict get $cell name] [dict get $cell flavour] [dict get $res corner models]] f refcell
    set ref [lindex [flops [list $refcell] [dict get [::swept::kit::header $f] templates]] 0]
    if {![llength $ref]} {
        ::swept::fail REP-2 "[dict get $cell name]: the shipped cell in $f has no ff group"
    }
    set rows {}
    set G [dict get $res grids]
    set g [dict get $G delay]
    set mine [read_res $res]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        set r [dict get $ref tcq $kind]
        set m [dict get $mine tcq $kind]
        lappend rows [Cmp2 $cell $corner $kind [expr {[string match cell_* $kind] ? "clock-to-output" : "transition"}] rel \
            [dict get $m index_1] [dict get $m index_2] [dict get $m values] \
            [dict get $r index_1] [dict get $r index_2] [dict get $r values] slew load]
    }
    foreach type {setup hold} {
        foreach de {rise fall} {
            set r [dict get $ref constraints $type $de]
            set m [dict get $mine constraints $type $de]
            lappend rows [Cmp2 $cell $corner "${type} D $de" $type abs \
                [dict get $m d_slews] [dict get $m clk_slews] [dict get $m values] \
                [dict get $r d_slews] [dict get $r clk_slews] [dict get $r values] d_slew clk_slew]
        }
    }
    # Pin capacitances (the largest over the grid, as written).
    foreach pin [list [dict get $cell info clock] [lindex [dict get $cell info data] 0]] {
        set rp [::swept::lib::group $refcell pin $pin]
        foreach edge {rise fall} {
            set a [lindex [dict get $res caps $pin $edge] 0]
            set b [::swept::lib::attr $rp ${edge}_capacitance]
            lappend rows [Cmp2 $cell $corner "$pin ${edge}_capacitance" "pin capacitance" rel \
                {0} {0} [list [list $a]] {0} {0} [list [list $b]] - -]
        }
    }
    foreach dv {1 0} {
        foreach {dir what} {rise high fall low} {
            set r [dict get $ref mpw $dv $dir]
            set m [dict get $mine mpw $dv $dir]
            lappend rows [Cmp2 $cell $corner "min pulse $what when [expr {$dv ? "D" : "!D"}]" min_pulse_width rel \
                [dict get $m slews] {0} [lmap v [dict get $m values] {list $v}] \
                [dict get $r slews] {0} [lmap v [dict get $r values] {list $v}] clk_slew -]
        }
    }
    return $rows
}

# The result in the same shape as read_lib gives (so both sides compare alike).
proc ::swept::seq::read_res {res} {
    set G [dict get $res grids]
    set g [dict get $G delay]
    set con [dict get $G constraint]
    set out {}
    foreach k {cell_rise rise_transition cell_fall fall_transition} {
        dict set out tcq $k [dict create index_1 [dict get $g index_1] index_2 [dict get $g index_2] values [dict get $res tables $k]]
    }
    foreach type {setup hold} {
        foreach de {rise fall} {
            set rows [dict get $res constraints $type $de]
            if {[dict get $con d_axis] ne "index_1"} { set rows [Transpose $rows] }
            dict set out constraints $type $de [dict create d_slews [dict get $con d_slews] clk_slews [dict get $con clk_slews] values $rows]
        }
    }
    foreach dv {1 0} {
        foreach dir {rise fall} {
            dict set out mpw $dv $dir [dict create slews [dict get $G mpw index_1] values [lindex [dict get $res mpw $dv $dir] 0]]
        }
    }
    return $out
}

proc ::swept::seq::Cmp2 {cell corner table class mode a1 a2 av b1 b2 bv n1 n2} {
    set errs {}
    set refs {}
    set worst 0.0
    set where ""
    for {set i 0} {$i < [llength $a1]} {incr i} {
        set bi [lsearch -real $b1 [lindex $a1 $i]]
        if {$bi < 0} { ::swept::fail REP-2 "[dict get $cell name] $table: $n1 [lindex $a1 $i] is not on the shipped grid" }
        for {set j 0} {$j < [llength $a2]} {incr j} {
            set bj [lsearch -real $b2 [lindex $a2 $j]]
            if {$bj < 0} { ::swept::fail REP-2 "[dict get $cell name] $table: $n2 [lindex $a2 $j] is not on the shipped grid" }
            set a [lindex $av $i $j]
            set b [lindex $bv $bi $bj]
            set fl [expr {$class eq "pin capacitance" ? 1e-9 : 1.0}]
            set e [expr {$mode eq "abs" ? $a - $b : ($a - $b) / max(abs(double($b)), $fl)}]
            lappend errs $e
            lappend refs $b
            if {abs($e) > abs($worst)} {
                set worst $e
                set where "[expr {$n1 eq "-" ? "" : "$n1=[lindex $a1 $i]"}][expr {$n2 eq "-" ? "" : " $n2=[lindex $a2 $j]"}] ([format %.4g $a] vs [format %.4g $b])"
            }
        }
    }
    return [dict create cell [dict get $cell name] flavour [dict get $cell flavour] netlist [dict get $cell netlist] \
        corner $corner table $table class $class mode $mode errs $errs refs $refs worst $worst where $where]
}

# The flop section of report_accuracy: per table, median |error| and worst;
# then per table kind (class) over every flop.  "" when no flop is
# characterised at a nominal corner.
proc ::swept::seq::accuracy_data {corners} {
    set rows {}
    foreach corner $corners {
        foreach key [::swept::arcs::cell_keys 1] {
            if {"$key,$corner" ni [::swept::arcs::result_keys]} continue
            if {![dict exists [::swept::arcs::result $key $corner] seq]} continue
            lappend rows {*}[compare $key $corner]
        }
    }
    return $rows
}

proc ::swept::seq::accuracy {corners} {
    set rows [accuracy_data $corners]
    if {![llength $rows]} { return "" }
    variable pushout
    set tu [regsub {^1(?=[a-z])} [dict get [::swept::arcs::result [lindex [lmap k [::swept::arcs::cell_keys 1] {expr {[dict exists [::swept::arcs::cell $k] seq] ? $k : [continue]}}] 0] [lindex $corners 0]] cond time_unit] ""]
    set L {}
    lappend L ""
    lappend L "Flip-flops vs the shipped SEQ tables, point by point on the points both have"
    lappend L "clock-to-output, transition, min pulse width: error = (SWEPT - shipped) / max(|shipped|, 1 $tu), in %;"
    lappend L "pin capacitance: (SWEPT - shipped) / shipped, in %, of the largest rise/fall value;"
    lappend L "setup, hold: error = SWEPT - shipped, in $tu (the values cross zero)."
    lappend L "SWEPT's criterion: the clock-to-output delay pushed out by [format %g [expr {100*$pushout}]] % over its value at relaxed timing,"
    lappend L "and the output ending in the new state; the narrowest pulse swings past the slew thresholds."
    lappend L ""
    lappend L [format "%-5s %-22s %-26s %5s %9s %9s  %s" corner cell table points |med| worst "worst point"]
    array set cls {}
    foreach r $rows {
        set a [lmap e [dict get $r errs] {expr {abs($e)}}]
        set u [expr {[dict get $r mode] eq "abs" ? "" : "%"}]
        set sc [expr {[dict get $r mode] eq "abs" ? 1.0 : 100.0}]
        lappend L [format "%-5s %-22s %-26s %5d %8.2f%1s %+8.2f%1s  %s" [dict get $r corner] [dict get $r cell] [dict get $r table] \
            [llength $a] [expr {$sc * [::swept::report::median $a]}] $u [expr {$sc * [dict get $r worst]}] $u [dict get $r where]]
        lappend cls([dict get $r corner],[dict get $r class]) {*}[dict get $r errs]
        lappend rel([dict get $r corner],[dict get $r class]) {*}[rel_errs $r]
        set mode([dict get $r class]) [dict get $r mode]
    }
    lappend L ""
    lappend L "Summary per table kind (all flops): median of |error| and worst |error|"
    foreach k [lsort [array names cls]] {
        lassign [split $k ,] corner class
        set a [lmap e $cls($k) {expr {abs($e)}}]
        set u [expr {$mode($class) eq "abs" ? " $tu" : " %"}]
        set sc [expr {$mode($class) eq "abs" ? 1.0 : 100.0}]
        lappend L [format "  %-5s %-16s points %4d  |med| %6.2f%s  worst %6.2f%s" $corner $class [llength $a] \
            [expr {$sc * [::swept::report::median $a]}] $u [expr {$sc * [tcl::mathfunc::max {*}$a]}] $u]
        if {$mode($class) eq "abs"} {
            # The same in % of max(|shipped|, 1 time unit), as the delays: for the
            # median bound of the CI gate (a row of UNMET.md where over 10 %).
            set a [lmap e $rel($k) {expr {abs($e)}}]
            lappend L [format "  %-5s %-16s points %4d  |med| %6.2f %%   (relative, of max(|shipped|, 1 %s))" $corner $class [llength $a] \
                [expr {100 * [::swept::report::median $a]}] $tu]
        }
    }
    return "[join $L \n]\n"
}

# Relative errors of a row of compare: (SWEPT - shipped) / max(|shipped|, 1
# time unit); for the abs rows (setup, hold) whose values cross zero.
proc ::swept::seq::rel_errs {r} {
    if {[dict get $r mode] ne "abs"} { return [dict get $r errs] }
    lmap e [dict get $r errs] b [dict get $r refs] {expr {$e / max(abs(double($b)), 1.0)}}
}

# --- a register-to-register path: OpenSTA vs ngspice --------------------------------------

# Flop FLOP (kind) launches on a clock edge through CHAIN (path::chain
# stages) into the D pin of a second FLOP on the same ideal clock.  ngspice
# plays the path from the kit's netlists (templates/seq_path.sp); OpenSTA
# times it from LIBERTY.  Compared: the data arrival at the second flop's D,
# from the clock edge (threshold to threshold), for ff1 rising and falling.

proc ::swept::seq::path_flop {flop flavour netlist} {
    set full [::swept::arcs::full_name $flop $flavour]
    set key $full/$netlist
    if {$key ni [::swept::arcs::cell_keys 1]} {
        ::swept::arcs::define_cell $flop $flavour $netlist {}
    }
    set c [::swept::arcs::cell $key]
    if {![is_seq $c]} { ::swept::fail PATH-1 "$full is not a flip-flop" }
    return $c
}

# One ngspice deck of the path for ff1's output edge Q_EDGE.
proc ::swept::seq::path_job {flopcell chain q_edge clk_slew load corner} {
    variable tcq_data_slew_index
    set cond [::swept::arcs::conditions $flopcell $corner]
    set vdd [dict get $cond vdd]
    set num ::swept::decks::num
    set g [::swept::arcs::grid $flopcell $corner]
    set p [dict create cell $flopcell corner $corner type tcq slew_c $clk_slew \
        slew_d [lindex [dict get $g index_1] $tcq_data_slew_index] load $load \
        d_new [data_for $flopcell [expr {$q_edge eq "rise"}]]]
    set T [timeline $p 0]
    set info [dict get $flopcell info]
    set ff [dict get $flopcell name]
    set ports [dict get $flopcell ports]
    set n [llength [dict get $chain stages]]
    set nodes1 [::swept::kit::port_nodes $ff $ports [dict create [dict get $info clock] clk [lindex [dict get $info data] 0] d [dict get $info output] in] {}]
    set nodes2 [::swept::kit::port_nodes $ff $ports [dict create [dict get $info clock] clk [lindex [dict get $info data] 0] out [dict get $info output] q2] {}]
    set edges [::swept::path::node_edges $chain $q_edge]
    set oe [lindex $edges end]
    set netlists [list [dict get $flopcell netlist_text]]
    set seen {}
    foreach s [dict get $chain stages] {
        if {[dict get $s name] in $seen} continue
        lappend seen [dict get $s name]
        lappend netlists [::swept::kit::cell_netlist [dict get $s name] [dict get $chain flavour] [dict get $chain netlist]]
    }
    set pct {{v p} {expr {$v * $p / 100.0}}}
    set olo [dict get $cond slew_lower_threshold_pct_$oe]
    set ohi [dict get $cond slew_upper_threshold_pct_$oe]
    lassign [expr {$oe eq "rise" ? [list $olo $ohi] : [list $ohi $olo]}] sfrom sto
    set td [expr {[dict get $T t_begin] - 1e-12}]
    set vclk [$num [apply $pct $vdd [dict get $cond input_threshold_pct_rise]]]
    set meas {}
    for {set i 0} {$i < $n} {incr i} {
        set nd [::swept::path::node $i $n]
        set e [lindex $edges $i]
        lappend meas ".meas tran t_$nd TRIG v(clk) VAL=$vclk RISE=1 TD=[$num $td] TARG v($nd) VAL=[$num [apply $pct $vdd [dict get $cond output_threshold_pct_$e]]] $e=1 TD=[$num $td]"
    }
    set tmax [expr {min(1.0, max(0.25, 0.05 * $clk_slew * [dict get $cond time_scale] / 1e-12)) * 0.997131e-12}]
    set models [::swept::kit::model_file [dict get $cond models]]
    set values [dict create FLAVOUR [dict get $chain flavour] NETLIST_KIND [dict get $chain netlist] \
        FLOP $ff Q_EDGE $q_edge CHAIN [::swept::path::describe $chain] OUT_EDGE $oe \
        CLK_SLEW "[$num $clk_slew] [dict get $cond time_unit]" LOAD "[$num $load] [join [dict get $cond cap_unit] {}]" \
        CORNER [dict get $cond name] VDD [$num $vdd] TEMP [$num [dict get $cond temp]] \
        DEPENDS [::swept::runner::depends $models] MODELS $models NETLISTS [join $netlists \n] \
        CLK_PWL [pwl 0 [dict get $T clk_events] [dict get $T Rc] $vdd] \
        D_PWL [pwl [dict get $T d0] [dict get $T d_events] [dict get $T Rd] $vdd] \
        D_WHAT "from [dict get $T d0] to [dict get $p d_new], relaxed before the launch edge" \
        FF1_NODES [join $nodes1 " "] FF2_NODES [join $nodes2 " "] STAGES [::swept::path::stage_lines $chain] \
        LOAD_F [$num [expr {$load * [dict get $cond cap_scale]}]] \
        TSTEP [$num $tmax] TMAX [$num $tmax] TSTOP [$num [expr {[dict get $T t_m] + 20e-9}]] \
        T_TD [$num $td] V_CLK_TH $vclk V_OUT_TH [$num [apply $pct $vdd [dict get $cond output_threshold_pct_$oe]]] \
        OUT_DIR $oe V_SLEW_FROM [$num [apply $pct $vdd $sfrom]] V_SLEW_TO [$num [apply $pct $vdd $sto]] \
        NODE_MEAS [join $meas \n]]
    set name "regpath $ff -> [::swept::path::describe $chain] -> $ff ff1 $q_edge clk_slew=$clk_slew \[$corner [dict get $chain flavour] [dict get $chain netlist]\]"
    return [dict create name $name text [::swept::decks::render seq_path.sp $values] \
        expect [list v_in_before arrival transition {*}[lmap i [::swept::seq::Range $n] {string cat t_ [::swept::path::node $i $n]}]] \
        q_edge $q_edge out_edge $oe]
}

# ngspice arrivals (library time units): dict rise|fall (ff1's edge) ->
# {out_edge arrival transition nodes {arrival at in, n1, ...}}.
proc ::swept::seq::path_spice {flopcell chain clk_slew load corner} {
    set cond [::swept::arcs::conditions $flopcell $corner]
    set ts [dict get $cond time_scale]
    set jobs [lmap e {rise fall} {path_job $flopcell $chain $e $clk_slew $load $corner}]
    set meas [::swept::runner::run $jobs "check_reg_path"]
    set out {}
    foreach j $jobs m $meas {
        set e [dict get $j q_edge]
        set want [expr {[q_after $flopcell [expr {![data_for $flopcell [expr {$e eq "rise"}]]}]] * [dict get $cond vdd]}]
        if {abs([dict get $m v_in_before] - $want) > 0.1 * [dict get $cond vdd]} {
            ::swept::fail PATH-7 "deck '[dict get $j name]': ff1's output is [dict get $m v_in_before] V before the launch edge, expected $want V"
        }
        set n [llength [dict get $chain stages]]
        dict set out $e [dict create out_edge [dict get $j out_edge] arrival [expr {[dict get $m arrival] / $ts}] \
            transition [expr {[dict get $m transition] / $ts / [dict get $cond slew_derate_from_library]}] \
            nodes [lmap i [::swept::seq::Range $n] {expr {[dict get $m t_[::swept::path::node $i $n]] / $ts}}]]
    }
    return $out
}

# Flat Verilog of the path: ff1 -> chain -> ff2, side inputs on tie0/tie1.
proc ::swept::seq::path_verilog {flopcell chain {module swept_regpath}} {
    set info [dict get $flopcell info]
    set ff [dict get $flopcell name]
    set clk [dict get $info clock]
    set d [lindex [dict get $info data] 0]
    set q [dict get $info output]
    set stages [dict get $chain stages]
    set n [llength $stages]
    set L [list "// SWEPT register-to-register path: $ff -> [::swept::path::describe $chain] -> $ff" \
        "module $module (clk, d, tie0, tie1, q);" "  input clk;" "  input d;" "  input tie0;" "  input tie1;" "  output q;" \
        "  wire in;" "  wire out;"]
    for {set i 1} {$i < $n} {incr i} { lappend L "  wire [::swept::path::node $i $n];" }
    lappend L "  $ff ff1 (.$clk\(clk\), .$d\(d\), .$q\(in\));"
    lappend L {*}[::swept::path::stage_instances $stages]
    lappend L "  $ff ff2 (.$clk\(clk\), .$d\(out\), .$q\(q\));" "endmodule"
    return "[join $L \n]\n"
}

# OpenSTA: clock on clk with the given transition, constants on the ties,
# each stage's live arc kept as path.tcl does, then the path ff1/CLK ->
# ff2/D for each of ff1's output edges: arrival at ff2/D and at each node,
# the setup check's required time and slack.
proc ::swept::seq::path_sta {flopcell chain liberty clk_slew load} {
    set dir [::swept::kit::work sta regpath.[pid].[clock clicks]]
    file delete -force $dir
    file mkdir $dir
    set vfile [file join $dir regpath.v]
    ::swept::tools::write_file $vfile [path_verilog $flopcell $chain]
    set info [dict get $flopcell info]
    set q [dict get $info output]
    set d [lindex [dict get $info data] 0]
    set clk [dict get $info clock]
    set L [list "read_liberty [list [file normalize $liberty]]" "read_verilog [list $vfile]" "link_design swept_regpath" \
        "create_clock -name clk -period 10000 \[get_ports clk\]" \
        "set_clock_transition [::swept::decks::num $clk_slew] \[get_clocks clk\]" \
        "set_input_delay 0 -clock clk \[get_ports {d tie0 tie1}\]" \
        "set_case_analysis 0 \[get_ports tie0\]" "set_case_analysis 1 \[get_ports tie1\]" \
        "set_load [::swept::decks::num $load] \[get_ports q\]"]
    lappend L {*}[::swept::path::sta_arc_selection [dict get $chain stages]]
    foreach e {rise fall} {
        lappend L "report_checks -from \[get_pins ff1/$clk\] -${e}_through \[get_pins ff1/$q\] -to \[get_pins ff2/$d\] -path_delay max -fields {slew cap} -digits 4"
        lappend L "set ends \[find_timing_paths -from \[get_pins ff1/$clk\] -${e}_through \[get_pins ff1/$q\] -to \[get_pins ff2/$d\] -path_delay max\]"
        lappend L "if {\[llength \$ends\] != 1} { puts \"SWEPT_ERROR no single path ($e): \[llength \$ends\]\" } else {"
        lappend L "  set pe \[lindex \$ends 0\]"
        lappend L "  foreach p \[get_property \$pe points\] { puts \"SWEPT_POINT $e \[get_full_name \[get_property \$p pin\]\] \[get_property \$p arrival\]\" }"
        lappend L "  puts \"SWEPT_RESULT $e \[get_property \$pe slack\]\""
        lappend L "}"
    }
    set script [file join $dir sta.tcl]
    ::swept::tools::write_file $script "[join $L \n]\n"
    lassign [::swept::tools::run [list sta -no_init -no_splash -exit $script]] rc log
    set hdr [::swept::kit::header [file normalize $liberty]]
    set res [dict create warnings [::swept::tools::message_lines $log] log $log]
    set problems {}
    if {$rc ne "0"} { lappend problems "sta exit status $rc" }
    foreach line [split $log \n] {
        if {[regexp {^SWEPT_ERROR (.*)$} $line - m]} { lappend problems $m }
        if {[regexp {^SWEPT_POINT (\S+) (\S+) (\S+)$} $line - e pin a]} { dict lappend res points_$e $pin $a }
        if {[regexp {^SWEPT_RESULT (\S+) (\S+)$} $line - e slack]} {
            dict set res $e slack $slack
        }
    }
    foreach e {rise fall} {
        if {![dict exists $res points_$e]} { lappend problems "no $e path printed"; continue }
        set pts [dict get $res points_$e]
        dict set res $e arrival [lindex $pts end]
        # Arrivals at ff1's output and each stage output but the last.
        set arr [list [dict get $pts ff1/$q]]
        set i 0
        foreach s [lrange [dict get $chain stages] 0 end-1] {
            incr i
            lappend arr [dict get $pts u$i/[dict get $s out]]
        }
        dict set res $e nodes $arr
    }
    if {[llength $problems]} {
        ::swept::fail PATH-11 "OpenSTA run $script: [join $problems {; }]"
    }
    file delete -force $dir
    return $res
}

# Both, compared.  Returns dict: chain, flop, clk_slew, rows {edge out_edge
# sta spice error}, sta, spice.
proc ::swept::seq::path_compare {flopcell chain liberty clk_slew load corner} {
    set sp [path_spice $flopcell $chain $clk_slew $load $corner]
    set st [path_sta $flopcell $chain $liberty $clk_slew $load]
    set rows {}
    foreach e {rise fall} {
        set a [dict get $st $e arrival]
        set b [dict get $sp $e arrival]
        lappend rows [dict create edge $e out_edge [dict get $sp $e out_edge] sta $a spice $b error [expr {($a - $b) / $b}] \
            slack [dict get $st $e slack]]
    }
    return [dict create flop [dict get $flopcell name] chain [::swept::path::describe $chain] clk_slew $clk_slew \
        rows $rows sta $st spice $sp]
}

proc ::swept::seq::path_table {res} {
    set L [list "register-to-register: [dict get $res flop] CLK->QN -> [dict get $res chain] -> [dict get $res flop] D" \
        "clock slew [dict get $res clk_slew]; arrival at ff2/D from the clock edge" \
        [format "%-10s %10s %10s %8s %10s" "ff1 edge" "STA" "ngspice" "error %" "setup slack"]]
    foreach r [dict get $res rows] {
        lappend L [format "%-10s %10.2f %10.2f %+8.2f %10.2f" "[dict get $r edge]->[dict get $r out_edge]" \
            [dict get $r sta] [dict get $r spice] [expr {100.0 * [dict get $r error]}] [dict get $r slack]]
    }
    foreach w [dict get $res sta warnings] { lappend L "sta: $w" }
    return "[join $L \n]\n"
}

::swept::define_cmd_args check_reg_path {-liberty file -cells {stages} [-flop kind] [-flavour R|L|SL]\
 [-netlist extracted|plain] [-corner name] [-clk_slew time] [-load cap]}
proc check_reg_path {args} {
    ::swept::parse_key_args check_reg_path args keys {-liberty -cells -flop -flavour -netlist -corner -clk_slew -load}
    ::swept::check_positional check_reg_path $args 0 0
    foreach k {-liberty -cells} {
        if {![info exists keys($k)]} {
            ::swept::fail CMD-1 "check_reg_path: $k is required. Usage: [::swept::usage check_reg_path]"
        }
    }
    if {![file readable $keys(-liberty)]} { ::swept::fail PATH-9 "Liberty file $keys(-liberty) does not exist" }
    set flavour [expr {[info exists keys(-flavour)] ? $keys(-flavour) : "R"}]
    ::swept::check_oneof check_reg_path -flavour $flavour {R L SL}
    set netlist [expr {[info exists keys(-netlist)] ? $keys(-netlist) : "extracted"}]
    ::swept::check_oneof check_reg_path -netlist $netlist {extracted plain}
    set flop [expr {[info exists keys(-flop)] ? $keys(-flop) : "DFFHQNx1"}]
    set slew [expr {[info exists keys(-clk_slew)] ? [::swept::check_positive check_reg_path -clk_slew $keys(-clk_slew)] : 20}]
    set load [expr {[info exists keys(-load)] ? [::swept::check_positive check_reg_path -load $keys(-load)] : 1}]
    set corners [::swept::corners_or_default [expr {[info exists keys(-corner)] ? $keys(-corner) : ""}]]
    if {[llength $corners] != 1} {
        ::swept::fail CMD-9 "check_reg_path: several corners ([join $corners {, }]); choose one with -corner"
    }
    set fc [::swept::seq::path_flop $flop $flavour $netlist]
    set chain [::swept::path::chain $keys(-cells) $flavour $netlist]
    set res [::swept::seq::path_compare $fc $chain $keys(-liberty) $slew $load [lindex $corners 0]]
    puts -nonewline [::swept::seq::path_table $res]
    return $res
}

proc ::swept::seq::Range {n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out $i }
    return $out
}

# Off-grid clock-to-output check: geometric midpoints of grid intervals,
# spread over the grid, both output edges; the library value is looked up in
# LIB (a written Liberty) as OpenSTA does (bilinear) and compared with a
# fresh ngspice deck.  Returns a dict: n, decks, worst, where, median, beyond
# (count over 5 %), rows {kind slew load lib spice error}.
proc ::swept::seq::offgrid_check {key corner lib} {
    set cell [::swept::arcs::cell $key]
    set g [::swept::arcs::grid $cell $corner]
    set s [dict get $g index_1]
    set l [dict get $g index_2]
    set ns [expr {[llength $s] - 1}]
    set nl [expr {[llength $l] - 1}]
    set f [lindex [lmap x [read_lib $lib] {expr {[dict get $x cell] eq [dict get $cell name] ? $x : [continue]}}] 0]
    if {![llength $f]} { ::swept::fail SEQ-7 "$lib has no flop [dict get $cell name]" }
    # Every interval midpoint of a small grid; a spread of them on the 7x7.
    set pairs {}
    if {$ns * $nl <= 12} {
        for {set i 0} {$i < $ns} {incr i} { for {set j 0} {$j < $nl} {incr j} { lappend pairs $i $j } }
    } else {
        set pairs {0 0 1 2 2 1 0 5 5 0 3 3 4 5 5 5 2 4 4 1 1 4 3 0}
    }
    set pts {}
    foreach {i j} $pairs {
        if {$i >= $ns || $j >= $nl} continue
        lappend pts [list [expr {sqrt([lindex $s $i] * [lindex $s $i+1])}] [expr {sqrt([lindex $l $j] * [lindex $l $j+1])}]]
    }
    set pts [lsort -unique $pts]
    set jobs {}
    set meta {}
    set dslew [lindex $s 0]
    foreach pt $pts {
        lassign $pt slew load
        foreach qe {rise fall} {
            set p [dict create cell $cell corner $corner type tcq slew_c $slew slew_d $dslew load $load \
                d_new [data_for $cell [expr {$qe eq "rise"}]] q_edge $qe]
            lappend jobs [job $p]
            lappend meta [list $p $qe $slew $load]
        }
    }
    set meas [::swept::runner::run $jobs "flop off-grid check $corner"]
    set cond [::swept::arcs::conditions $cell $corner]
    set ts [dict get $cond time_scale]
    set rows {}
    set errs {}
    set worst 0.0
    set where ""
    set beyond 0
    foreach j $jobs m $meas x $meta {
        lassign $x p qe slew load
        check_before $p $j $m
        foreach {kind spice} [list cell_$qe [expr {[dict get $m tcq] / $ts}] ${qe}_transition \
                [expr {[dict get $m transition] / $ts / [dict get $cond slew_derate_from_library]}]] {
            set t [dict get $f tcq $kind]
            set v [::swept::interp::table2 [dict get $t index_1] [dict get $t index_2] [dict get $t values] $slew $load]
            set e [expr {($v - $spice) / max(abs($spice), 1.0)}]
            lappend rows [list $kind $slew $load $v $spice $e]
            lappend errs [expr {abs($e)}]
            if {abs($e) > 0.05} { incr beyond }
            if {abs($e) > abs($worst)} {
                set worst $e
                set where "[dict get $cell name] $kind slew=[format %.3g $slew] load=[format %.3g $load]: lib [format %.4g $v] spice [format %.4g $spice]"
            }
        }
    }
    return [dict create n [llength $errs] decks [llength $jobs] worst $worst where $where beyond $beyond \
        median [::swept::report::median $errs] rows $rows]
}

# Forget a flop's definition and results (a test that adds a flop to the
# shared CI session takes it out again).
proc ::swept::seq::forget {key} {
    unset -nocomplain ::swept::arcs::cells($key)
    foreach k [array names ::swept::arcs::results "$key,*"] { unset ::swept::arcs::results($k) }
}

# Runs (decks) per searched point of a result: dict kind -> list of counts,
# kinds setup, hold, min_pulse_width.
proc ::swept::seq::run_counts {res} {
    set out {}
    foreach type {setup hold} {
        foreach de {rise fall} {
            foreach row [dict get $res runs $type $de] { dict lappend out $type {*}$row }
        }
    }
    foreach dv {1 0} {
        foreach dir {rise fall} {
            dict lappend out min_pulse_width {*}[dict get $res runs mpw $dv $dir]
        }
    }
    return $out
}

# The lines a flop report gives per library (scripts/flops.tcl and
# scripts/flop_lowv.tcl): the relaxed-timing check, decks per searched point,
# and the range of each constraint table.
proc ::swept::seq::report_lines {key corner} {
    set res [::swept::arcs::result $key $corner]
    set unit [regsub {^1} [dict get $res cond time_unit] ""]
    set L [list [format "    relaxed timing: clock-to-output changes by %.3f %% with the relaxed time doubled" \
        [expr {100 * [relax_check $key $corner]}]]]
    dict for {k l} [run_counts $res] {
        lappend L [format "    runs per %-15s point: mean %.1f, min %d, max %d over %d points (+1 relaxed deck each)" $k \
            [expr {[::tcl::mathop::+ {*}$l] / double([llength $l])}] [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l] [llength $l]]
    }
    foreach type {setup hold} {
        foreach de {rise fall} {
            set v [concat {*}[dict get $res constraints $type $de]]
            lappend L [format "    %-5s D %-4s: %7.2f .. %7.2f %s" $type $de [tcl::mathfunc::min {*}$v] [tcl::mathfunc::max {*}$v] $unit]
        }
    }
    return $L
}

# Playback of found constraints: fresh decks DELTA (seconds) either side of
# the value written for each setup/hold point chosen by PICK (a list of
# {type d_edge d_index clk_index}); the flop must fail the push-out
# criterion just inside and meet it just outside.  Returns a list of
# problems (empty when every point agrees).
proc ::swept::seq::playback {key corner pick delta} {
    set cell [::swept::arcs::cell $key]
    set res [::swept::arcs::result $key $corner]
    set ts [dict get $res cond time_scale]
    set con [dict get $res grids constraint]
    set ps {}
    foreach p [dict get [problems $cell $corner] cons] {
        foreach k $pick {
            lassign $k type de di ci
            if {[dict get $p type] eq $type && [dict get $p d_edge] eq $de && [dict get $p at] eq [list $di $ci]} {
                lappend ps $p
            }
        }
    }
    set ps [with_refs $ps "constraint playback: relaxed decks"]
    set jobs {}
    foreach p $ps {
        lassign [dict get $p at] di ci
        set rows [dict get $res constraints [dict get $p type] [dict get $p d_edge]]
        set v [expr {([dict get $con d_axis] eq "index_1" ? [lindex $rows $di $ci] : [lindex $rows $ci $di]) * $ts}]
        lappend jobs [job $p [expr {$v - $delta}]] [job $p [expr {$v + $delta}]]
    }
    set meas [::swept::runner::run $jobs "constraint playback"]
    set bad {}
    set i 0
    foreach p $ps {
        set below [margin $p [lindex $jobs $i] [lindex $meas $i]]
        set above [margin $p [lindex $jobs $i+1] [lindex $meas $i+1]]
        if {!($below < 0 && $above >= 0)} {
            lappend bad "[what $p]: margin [format %.3g [expr {$below / $ts}]] at -[expr {$delta / $ts}], [format %.3g [expr {$above / $ts}]] at +[expr {$delta / $ts}]"
        }
        incr i 2
    }
    return [list [llength $ps] $bad]
}

# Is "relaxed" relaxed enough?  The clock-to-output delay of relaxed decks
# (setup and hold search references at the smallest load) with the relaxed
# time doubled; returns the largest relative change over a few points.
proc ::swept::seq::relax_check {key corner} {
    variable relax
    set cell [::swept::arcs::cell $key]
    set G [grids $cell $corner]
    set con [dict get $G constraint]
    set cload [lindex [dict get $G delay index_2] 0]
    set ps {}
    foreach type {setup hold} {
        foreach sd [list [lindex [dict get $con d_slews] 0] [lindex [dict get $con d_slews] end]] {
            foreach sc [list [lindex [dict get $con clk_slews] 0] [lindex [dict get $con clk_slews] end]] {
                lappend ps [dict create cell $cell corner $corner type $type d_edge rise d_new [expr {$type eq "setup"}] \
                    slew_c $sc slew_d $sd load $cload]
            }
        }
    }
    set a [with_refs $ps "relaxed-timing check"]
    set saved $relax
    set relax [expr {2 * $relax}]
    try {
        set b [with_refs $ps "relaxed-timing check (relaxed time doubled)"]
    } finally {
        set relax $saved
    }
    set worst 0.0
    foreach x $a y $b {
        set e [expr {abs([dict get $y tcq_ref] / [dict get $x tcq_ref] - 1.0)}]
        if {$e > $worst} { set worst $e }
    }
    return $worst
}

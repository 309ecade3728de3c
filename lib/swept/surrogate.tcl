# Surrogate room: SET pulse widths through a gate-level netlist from SWEPT's
# tables only (its Liberty for delays, transitions and pin capacitances; its
# SET tables for k, filtering edges, width transfer and strike widths), never
# from ngspice.
#
# A pulse on a net is carried as its two edges: the arrival of the leading and
# trailing VDD/2 crossings and their slews (10-90 %).  At a gate, the edges of
# every input pulse are merged in time and the gate's function is evaluated
# between them (ideal logic at VDD/2), so reconvergent pulses combine by the
# gate's function: an AND-like gate passes the overlap of its input pulses, an
# OR-like gate their union.  Each resulting departure of the output from its
# DC value is a pulse at the gate input side, bounded by the input edge that
# started it (pin a) and the one that ended it (pin b).  Its width tau is
# their time difference.  Then, per model:
#   paper     the four regions of Ribeiro/Wirth/Kastensmidt with SWEPT's fitted
#             k; tp = delay of the leading edge through pin a's arc (in the
#             side-input state of that moment) at its slew and the net's load;
#             dt = D(trailing, pin b's arc, its slew) - tp.
#   transfer  (SWEPT's improvement) the filtering edge and the width transfer
#             measured on single stages (filter_width, output_width tables),
#             interpolated at the edge's slew and the load, plus the delay
#             tables' difference between the actual trailing edge (its own arc
#             and slew) and the table's (same arc, same slew); above the
#             table's widest ratio, tau + dt plus the table's residual there.
# The output's leading edge arrives at t_a + tp with the arc's output
# transition; the trailing edge follows at the output width.  Pulses that
# overlap at an output are merged.  The edges of a struck node carry their
# receiver-equivalent corrections (strike tables, per receiver kind), which
# the delays read for them add (proc delay); a receiver of a kind without
# corrections, and the gates' own output edges, take the tables as they are.

namespace eval ::swept::surrogate {
    # waveform: the per-stage current-source model integrated in time
    # (wave.tcl); paper and transfer carry two edges per pulse.
    variable models {paper transfer waveform}
    variable default_model waveform
    # Which end of the receivers' capacitance range the transfer model loads
    # a net with (see net_load).
    variable transfer_caps min
}

# --- the paper's model ------------------------------------------------------------

# Output width and region for input width TAU, leading delay TP, DT, K.
proc ::swept::surrogate::paper {tau tp dt k} {
    if {$tau < $k * $tp} { return [list 0.0 filtered] }
    if {$tau < ($k + 1) * $tp} {
        set w [expr {($k + 1) * $tp * (1 - exp(-$tau / $tp)) + $dt}]
        set r r4
    } elseif {$tau <= ($k + 3) * $tp} {
        set w [expr {($tau * $tau - $tp * $tp) / $tau + $dt}]
        set r r3
    } else {
        set w [expr {$tau + $dt}]
        set r r2
    }
    return [list [expr {max(0.0, $w)}] $r]
}

proc ::swept::surrogate::region {tau tp k} {
    if {$tau < $k * $tp} { return filtered }
    if {$tau < ($k + 1) * $tp} { return r4 }
    if {$tau <= ($k + 3) * $tp} { return r3 }
    return r2
}

# --- data: SWEPT's Liberty and SET tables -----------------------------------------

# Index of a SWEPT Liberty file: dict cell -> {caps {pin {rise c fall c}}
# arcs {{pin when} {sense s tables {kind {index_1 index_2 values}}}}}.
proc ::swept::surrogate::lib_index {file} {
    set lib [::swept::lib::read_library $file]
    set out [dict create]
    foreach cg [::swept::lib::groups $lib cell] {
        set caps [dict create]
        set arcs [dict create]
        foreach pg [::swept::lib::groups $cg pin] {
            set pin [lindex $pg 2 0]
            if {[::swept::lib::attr $pg direction] eq "input"} {
                set rr [lindex [::swept::lib::cattrs $pg rise_capacitance_range] 0]
                set fr [lindex [::swept::lib::cattrs $pg fall_capacitance_range] 0]
                dict set caps $pin [dict create rise [::swept::lib::attr $pg rise_capacitance] \
                    fall [::swept::lib::attr $pg fall_capacitance] rise_min [lindex $rr 0] fall_min [lindex $fr 0]]
            }
            foreach t [::swept::lib::groups $pg timing] {
                # Combinational arcs only (a flop's clock-to-output and
                # constraint groups are read by the flop room).
                if {[::swept::lib::attr $t timing_type combinational] ne "combinational"} continue
                set tabs [dict create]
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    dict set tabs $kind [::swept::lib::timing_table $t $kind]
                }
                dict set arcs [list [::swept::lib::attr $t related_pin] [::swept::lib::attr $t when ""]] \
                    [dict create sense [::swept::lib::attr $t timing_sense] tables $tabs]
            }
        }
        dict set out [lindex $cg 2 0] [dict create caps $caps arcs $arcs]
    }
    return $out
}

# Data for one run: dict flavour -> {lib <index> set <SET tables>}.
proc ::swept::surrogate::load {files} {
    set out [dict create]
    dict for {fl pair} $files {
        lassign $pair libf setf
        dict set out $fl [dict create lib [lib_index $libf] set [expr {$setf eq "" ? {} : [::swept::edgetab::read $setf]}] \
            lib_file $libf set_file $setf]
    }
    return $out
}

proc ::swept::surrogate::lib_arc {data fl cell pin side} {
    set arcs [dict get $data $fl lib $cell arcs]
    set when [expr {[dict size $side] ? [::swept::logic::when_string $side] : ""}]
    foreach k [list [list $pin $when] [list $pin ""]] {
        if {[dict exists $arcs $k]} { return [dict get $arcs $k] }
    }
    ::swept::fail SUR-1 "$cell: no timing arc from $pin when '$when' in [dict get $data $fl lib_file]"
}

proc ::swept::surrogate::set_arc {data fl cell pin side pol} {
    set sc [set_cell $data $fl $cell]
    foreach a [dict get $sc arcs] {
        if {[dict get $a pin] ne $pin || [dict get $a pol] ne $pol} continue
        set ok 1
        dict for {p v} [dict get $a side] {
            if {[dict get $side $p] != $v} { set ok 0; break }
        }
        if {$ok} { return $a }
    }
    ::swept::fail SUR-2 "$cell: no SET arc from $pin ($pol pulse, side [::swept::qcrit::side_text $side]) in [dict get $data $fl set_file]"
}

proc ::swept::surrogate::set_cell {data fl cell} {
    if {![dict exists $data $fl set cells $cell]} {
        ::swept::fail SUR-3 "cell $cell has no SET tables in [dict get $data $fl set_file] (not characterised)"
    }
    return [dict get $data $fl set cells $cell]
}

proc ::swept::surrogate::lookup2 {tab x1 x2} {
    ::swept::interp::table2 [dict get $tab index_1] [dict get $tab index_2] [dict get $tab values] $x1 $x2
}

# Trilinear lookup in a 3-D table (values: blocks by index_1, rows by
# index_2, along index_3); linear extrapolation beyond the ends.
proc ::swept::surrogate::lookup3 {i1 i2 i3 blocks x1 x2 x3} {
    lassign [::swept::interp::bracket $i1 $x1] a b f
    set va [::swept::interp::table2 $i2 $i3 [lindex $blocks $a] $x2 $x3]
    set vb [::swept::interp::table2 $i2 $i3 [lindex $blocks $b] $x2 $x3]
    return [expr {(1 - $f) * $va + $f * $vb}]
}

# Delay of KIND through ARC at SLEW and LOAD from SWEPT's table; for an edge
# that comes straight from a strike, FIX {shift drive} adds its
# receiver-equivalent correction, shift + (drive - 1) b LOAD, with b the
# table's slope in load at that slew and load (see setchar::receiver_fix).
proc ::swept::surrogate::delay {arc kind slew load {fix {}}} {
    set tab [dict get $arc tables $kind]
    set d [lookup2 $tab $slew $load]
    if {![llength $fix]} { return $d }
    lassign $fix shift drive
    if {$load <= 0} { return [expr {$d + $shift}] }
    set lo [expr {$load / 1.1}]
    set hi [expr {$load * 1.1}]
    set b [expr {([lookup2 $tab $slew $hi] - [lookup2 $tab $slew $lo]) / ($hi - $lo)}]
    return [expr {$d + $shift + ($drive - 1.0) * $b * $load}]
}

# The correction a receiver CELL (flavour FL, reading on PIN, its output
# making edge OUT_EDGE) takes for a struck edge (WHICH: lead or trail) whose
# corrections FIXES (receiver -> {shift drive}) were measured on the strike
# decks' reference receiver.  The slow recovering tail (trail) holds every
# gate back: its correction applies to all.  The swing past the rail (lead)
# overdrives the reading transistor: its correction applies where that
# transistor switches the output alone, as in the reference inverter
# (logic::drives_alone); through a series stack or an inner stage it does
# not (measured with NOR3xp33 A and BUFx2 receivers: tests/set.test).
proc ::swept::surrogate::delay_fix {fixes which cell fl pin out_edge} {
    if {![dict size $fixes]} { return {} }
    if {[dict exists $fixes $cell]} { return [dict get $fixes $cell] }
    set ref [lindex [dict values $fixes] 0]
    if {$which eq "trail"} { return $ref }
    if {[::swept::logic::drives_alone $cell $fl $pin $out_edge]} { return $ref }
    return {}
}

# --- one gate ----------------------------------------------------------------------

# Load on a net for an edge of direction DIR: the sum of its fanout pins'
# capacitance from SWEPT's Liberty; nothing else (a net with no fanout has no
# load beyond its driver).  The paper model takes rise_/fall_capacitance (the
# largest over the grid, as OpenSTA does).  The transfer model takes the low
# end of rise_/fall_capacitance_range: the charge a driver moves before its
# output reaches VDD/2 is the receivers' gate charge without their Miller
# charge (their outputs have not moved yet).  Measured: INVx1 driving three
# INVx1 behaves as 1.35 fF (3 x 0.45, range 0.449..0.615); NAND3xp33 driving
# NOR3xp33 A as 0.34 fF (range 0.31..0.51).
proc ::swept::surrogate::net_load {nl data net dir {model paper}} {
    variable transfer_caps
    set which [expr {$model eq "paper" || $transfer_caps eq "max" ? $dir : "${dir}_min"}]
    set c 0.0
    foreach ld [dict get $nl nets $net loads] {
        lassign $ld inst pin
        set d [dict get $nl insts $inst]
        set fl [dict get $d flavour]
        if {![dict exists $data $fl lib [dict get $d type] caps $pin $which]} {
            ::swept::fail SUR-4 "no pin capacitance ($which) for [dict get $d type]/$pin in [dict get $data $fl lib_file]"
        }
        set c [expr {$c + [dict get $data $fl lib [dict get $d type] caps $pin $which]}]
    }
    return $c
}

# Output pulses of instance INST from the pulses on its inputs.  PULSES: dict
# net -> list of {t_lead s_lead t_trail s_trail ...}.  Returns a list of
# output pulses, each a dict with t_lead s_lead t_trail s_trail width tau
# tp dt region pol load pin.
proc ::swept::surrogate::gate {nl dcv data model inst pulses} {
    set d [dict get $nl insts $inst]
    set inputs [dict get $d inputs]
    set fl [dict get $d flavour]
    set cell [dict get $d type]
    set k [dict get $data $fl set k k]
    # Events: every input edge, in time order.
    set ev {}
    foreach p $inputs {
        set n [dict get $d pins $p]
        if {![dict exists $pulses $n]} continue
        set v0 [dict get $dcv $n]
        foreach pu [dict get $pulses $n] {
            set fl_ [expr {[dict exists $pu fix_lead] ? [dict get $pu fix_lead] : {}}]
            set ft_ [expr {[dict exists $pu fix_trail] ? [dict get $pu fix_trail] : {}}]
            lappend ev [list [dict get $pu t_lead] $p [expr {!$v0}] [dict get $pu s_lead] $fl_ lead]
            lappend ev [list [dict get $pu t_trail] $p $v0 [dict get $pu s_trail] $ft_ trail]
        }
    }
    set ev [lsort -real -index 0 $ev]
    set vals [dict create]
    foreach p $inputs { dict set vals $p [dict get $dcv [dict get $d pins $p]] }
    set out0 [dict get $dcv [dict get $d out_net]]
    set cur $out0
    set trans {}
    foreach e $ev {
        lassign $e t p v s fix which
        dict set vals $p $v
        set o [::swept::netlist::eval_cell $d [lmap q $inputs {dict get $vals $q}]]
        if {$o != $cur} {
            set side [dict create]
            foreach q $inputs { if {$q ne $p} { dict set side $q [dict get $vals $q] } }
            set fix [delay_fix $fix $which $cell $fl $p [expr {$o ? "rise" : "fall"}]]
            lappend trans [dict create t $t pin $p in_edge [expr {$v ? "rise" : "fall"}] slew $s side $side fix $fix]
            set cur $o
        }
    }
    if {[llength $trans] % 2} {
        ::swept::fail SUR-5 "$inst: its output does not return to its DC value after the input pulses"
    }
    set lead_dir [expr {$out0 ? "fall" : "rise"}]
    set trail_dir [expr {$out0 ? "rise" : "fall"}]
    set onet [dict get $d out_net]
    set outs {}
    foreach {a b} $trans {
        set arc_a [lib_arc $data $fl $cell [dict get $a pin] [dict get $a side]]
        set arc_b [lib_arc $data $fl $cell [dict get $b pin] [dict get $b side]]
        set sa [dict get $a slew]
        set sb [dict get $b slew]
        set cl [net_load $nl $data $onet $lead_dir $model]
        set ct [net_load $nl $data $onet $trail_dir $model]
        set tp_tab [delay $arc_a cell_$lead_dir $sa $cl]
        set tp [delay $arc_a cell_$lead_dir $sa $cl [dict get $a fix]]
        set s_lead [lookup2 [dict get $arc_a tables ${lead_dir}_transition] $sa $cl]
        set d_tr [delay $arc_b cell_$trail_dir $sb $ct [dict get $b fix]]
        set s_trail [lookup2 [dict get $arc_b tables ${trail_dir}_transition] $sb $ct]
        set dt [expr {$d_tr - $tp}]
        set tau [expr {[dict get $b t] - [dict get $a t]}]
        set pol [dict get $a in_edge]
        set reg [region $tau $tp $k]
        if {$model eq "paper"} {
            set w [lindex [paper $tau $tp $dt $k] 0]
        } else {
            set sarc [set_arc $data $fl $cell [dict get $a pin] [dict get $a side] $pol]
            set sc [set_cell $data $fl $cell]
            set sl [dict get $sc slews]
            set ld [dict get $sc loads]
            set wmin [::swept::interp::table2 $sl $ld [dict get $sarc wmin] $sa $cl]
            # The width the transfer's ratios multiply: wmin, except at grid
            # points where every width passes (wmin 0: tp there, set_tables.tcl
            # transfer_base).  Interpolated like wmin; > 0 at every grid point,
            # so a point between wmin 0 and wmin > 0 filters below the
            # interpolated wmin (never where that is 0) and divides by base,
            # not wmin.  Where no such point takes part, base == wmin.
            set base [expr {[dict exists $sarc base] ? [::swept::interp::table2 $sl $ld [dict get $sarc base] $sa $cl] : $wmin}]
            # The table's own trailing edge: same arc, same slew as the leading.
            set dt_ref [expr {[lookup2 [dict get $arc_a tables cell_$trail_dir] $sa $ct] - $tp_tab}]
            set ratios [dict get $sc ratios]
            set x0 [expr {[lindex $ratios 0] * $base}]
            if {$base != $wmin && ($base <= 0 || $x0 <= [::swept::interp::table2 $sl $ld [dict get $sarc pass] $sa $cl])} {
                ::swept::fail SUR-12 "$cell: the SET transfer base of pin [dict get $a pin] ($pol pulse) extrapolates to [format %.4g $base] ps at edge [format %.4g $sa] ps, load [format %.4g $cl] fF, outside [dict get $data $fl set_file]'s grid"
            }
            if {$tau < $wmin} {
                set w 0.0
            } elseif {$base != $wmin && $tau < $x0} {
                # Below the first ratio, where a grid point passing every width
                # takes part: linear in width from the smallest width that
                # passed (pass_width, its measured output pass_output_width)
                # to the first ratio's measured output; flat below pass_width.
                set xp [::swept::interp::table2 $sl $ld [dict get $sarc pass] $sa $cl]
                set op [::swept::interp::table2 $sl $ld [dict get $sarc pass_out] $sa $cl]
                set t0 [lookup3 $ratios $sl $ld [dict get $sarc transfer] [lindex $ratios 0] $sa $cl]
                set w [expr {$op + max(0.0, ($tau - $xp) / ($x0 - $xp)) * ($t0 - $op) + $dt - $dt_ref}]
            } elseif {$tau / $base <= [lindex $ratios end]} {
                set w [expr {[lookup3 $ratios $sl $ld [dict get $sarc transfer] [expr {$tau / $base}] $sa $cl] + $dt - $dt_ref}]
            } else {
                set rmax [lindex $ratios end]
                set tmax [lookup3 $ratios $sl $ld [dict get $sarc transfer] $rmax $sa $cl]
                set resid [expr {$tmax - ($rmax * $base + $dt_ref)}]
                set w [expr {$tau + $dt + $resid}]
            }
            set w [expr {max(0.0, $w)}]
            if {$w == 0.0} { set reg filtered }
        }
        if {$w <= 0.0} {
            lappend outs [dict create width 0.0 tau $tau tp $tp dt $dt region $reg pol $pol load $cl pin [dict get $a pin]]
            continue
        }
        set t0 [expr {[dict get $a t] + $tp}]
        lappend outs [dict create t_lead $t0 s_lead $s_lead t_trail [expr {$t0 + $w}] s_trail $s_trail \
            width $w tau $tau tp $tp dt $dt region $reg pol $pol load $cl pin [dict get $a pin]]
    }
    return [merge $outs]
}

# Merge surviving pulses that overlap (a later leading edge before an earlier
# trailing edge): one pulse from the first leading to the last trailing edge.
proc ::swept::surrogate::merge {outs} {
    set live [lsort -real -index 1 [lmap o $outs {expr {[dict get $o width] > 0 ? [list $o [dict get $o t_lead]] : [continue]}}]]
    set dead [lmap o $outs {expr {[dict get $o width] > 0 ? [continue] : $o}}]
    set res {}
    foreach pair $live {
        set o [lindex $pair 0]
        if {[llength $res] && [dict get $o t_lead] <= [dict get [lindex $res end] t_trail]} {
            set last [lindex $res end]
            if {[dict get $o t_trail] > [dict get $last t_trail]} {
                dict set last t_trail [dict get $o t_trail]
                dict set last s_trail [dict get $o s_trail]
            }
            dict set last width [expr {[dict get $last t_trail] - [dict get $last t_lead]}]
            lset res end $last
        } else {
            lappend res $o
        }
    }
    return [concat $res $dead]
}

# --- strike: first width from the strike table ---------------------------------------

# Pulse at the output of instance INST struck with CHARGE_FC by STRIKE.
proc ::swept::surrogate::strike_pulse {nl dcv data inst strike charge_fc {model paper}} {
    set d [dict get $nl insts $inst]
    set fl [dict get $d flavour]
    set cell [dict get $d type]
    set onet [dict get $d out_net]
    set side [dict create]
    foreach p [dict get $d inputs] { dict set side $p [dict get $dcv [dict get $d pins $p]] }
    set state [expr {[dict get $dcv $onet] ? "high" : "low"}]
    set tab {}
    foreach s [dict get [set_cell $data $fl $cell] strikes] {
        if {[dict get $s strike] ne $strike || [dict get $s state] ne $state} continue
        if {[::swept::qcrit::side_text [dict get $s side]] eq [::swept::qcrit::side_text $side]} { set tab $s }
    }
    if {$tab eq ""} {
        ::swept::fail SUR-6 "$cell: no strike table for strike $strike, output $state, inputs [::swept::qcrit::side_text $side] in [dict get $data $fl set_file]"
    }
    set lead_dir [expr {$state eq "high" ? "fall" : "rise"}]
    set c [net_load $nl $data $onet $lead_dir $model]
    set sr [dict get [set_cell $data $fl $cell] strike_ratios]
    return [dict merge [strike_lookup $tab $sr $charge_fc $c] [dict create state $state]]
}

# A strike table TAB (ratios SR) at charge CHARGE_FC and load C: dict qcrit
# (fC, interpolated in load), ratio, load, width (0 below the critical
# charge) and, when there is a pulse, t_lead 0, s_lead, t_trail, s_trail.
proc ::swept::surrogate::strike_lookup {tab sr charge_fc c} {
    set loads [dict get $tab loads]
    lassign [::swept::interp::bracket $loads $c] i j f
    set qc [expr {(1 - $f) * [lindex [dict get $tab qcrit] $i] + $f * [lindex [dict get $tab qcrit] $j]}]
    set ratio [expr {$charge_fc / $qc}]
    set info [dict create qcrit $qc ratio $ratio load $c]
    if {$ratio < 1.0} {
        return [dict merge $info [dict create width 0.0]]
    }
    # Width: at the critical charge the node only touches VDD/2 (width 0);
    # between it and the table's first ratio the width is interpolated from 0.
    set wt [dict get $tab width]
    # Along the charge ratio the tables bend hard (width rises like a square
    # root just above the critical charge): monotone cubic there, linear in load.
    set w [::swept::interp::table2_pchip [concat 1.0 $sr] $loads [concat [list [lrepeat [llength $loads] 0.0]] $wt] $ratio $c]
    set r [expr {max($ratio, [lindex $sr 0])}]
    foreach {v k} {sl lead st trail} {
        set $v [::swept::interp::table2_pchip $sr $loads [dict get $tab $k] $r $c]
    }
    # Receiver-equivalent corrections, per receiver kind: cell -> {shift drive}.
    set fl [dict create]
    set ft [dict create]
    dict for {rname rt} [dict get $tab receivers] {
        foreach x {lead_shift lead_drive trail_shift trail_drive} {
            set $x [::swept::interp::table2_pchip $sr $loads [dict get $rt $x] $r $c]
        }
        dict set fl $rname [list $lead_shift $lead_drive]
        dict set ft $rname [list $trail_shift $trail_drive]
    }
    return [dict merge $info [dict create width $w t_lead 0.0 s_lead $sl t_trail $w s_trail $st \
        fix_lead $fl fix_trail $ft]]
}

# --- the walk -------------------------------------------------------------------------

# A trapezoid site: a primary input (or any net, for report_set_setup
# -width: key any) whose DC value lets the pulse's polarity start there.
proc ::swept::surrogate::check_width_site {nl dcv site} {
    set net [dict get $site net]
    set drv [dict get $nl nets $net driver]
    if {[lindex $drv 0] ne "port" && ![dict exists $site any]} {
        ::swept::fail SUR-8 "site $net is not a primary input: -width drives primary inputs (use -strike for a cell output)"
    }
    set pol [dict get $site polarity]
    if {($pol eq "rise") != ([dict get $dcv $net] == 0)} {
        ::swept::fail SUR-9 "site $net is held at [dict get $dcv $net]: a $pol pulse ([expr {$pol eq "rise" ? "0->1->0" : "1->0->1"}]) cannot start there"
    }
}

# Propagate from SITE through the cone.  SITE: dict with net, and either
# width/polarity/edge (a primary input) or strike/charge (a cell output).
# Returns a list of row dicts, one per net of the cone (the site first).
proc ::swept::surrogate::propagate {nl dcv data model site} {
    if {$model eq "waveform"} {
        return [::swept::wave::propagate $nl $dcv $data $site [corner_of $data]]
    }
    set net [dict get $site net]
    set drv [dict get $nl nets $net driver]
    set pulses [dict create]
    set stage [dict create $net 0]
    if {[dict exists $site strike]} {
        set inst [lindex $drv 0]
        if {![dict exists $nl insts $inst]} {
            ::swept::fail SUR-7 "site $net is not a cell output: a strike needs a struck cell (use -width for a primary input)"
        }
        set sp [strike_pulse $nl $dcv $data $inst [dict get $site strike] [dict get $site charge] $model]
        set pol [expr {[dict get $sp state] eq "high" ? "fall" : "rise"}]
        set row [dict create net $net cell [dict get $nl insts $inst type] stage 0 polarity $pol \
            region strike tp_ps - dt_ps - width_in_ps - width_ps [dict get $sp width] load_ff [dict get $sp load] \
            pulses [expr {[dict get $sp width] > 0}]]
        if {[dict get $sp width] > 0} {
            dict set pulses $net [list $sp]
            dict set row t_lead_ps 0.0
            dict set row s_lead_ps [dict get $sp s_lead]
            dict set row s_trail_ps [dict get $sp s_trail]
        }
        dict set row note [format "Q=%.4g fC = %.3f x qcrit %.4g fC" [dict get $site charge] [dict get $sp ratio] [dict get $sp qcrit]]
    } else {
        check_width_site $nl $dcv $site
        set pol [dict get $site polarity]
        set e [dict get $site edge]
        set w [dict get $site width]
        dict set pulses $net [list [dict create t_lead 0.0 s_lead $e t_trail $w s_trail $e width $w]]
        set row [dict create net $net cell input stage 0 polarity $pol region site tp_ps - dt_ps - \
            width_in_ps - width_ps $w t_lead_ps 0.0 s_lead_ps $e s_trail_ps $e load_ff [net_load $nl $data $net $pol $model] pulses 1]
    }
    set rows [list $row]
    set cone [::swept::netlist::cone $nl $net]
    # (allow_empty: report_set_setup strikes every output, also one that
    # drives only a flop's data input or a primary output)
    if {![llength $cone] && ![dict exists $site allow_empty]} {
        ::swept::fail SUR-10 "site $net has no fanout cone (no cell reads it)"
    }
    foreach inst $cone {
        set d [dict get $nl insts $inst]
        set onet [dict get $d out_net]
        set st 0
        set any 0
        foreach p [dict get $d inputs] {
            set n [dict get $d pins $p]
            if {[dict exists $stage $n]} { set st [expr {max($st, [dict get $stage $n] + 1)}] }
            if {[dict exists $pulses $n]} { set any 1 }
        }
        dict set stage $onet $st
        set pol [expr {[dict get $dcv $onet] ? "fall" : "rise"}]
        set row [dict create net $onet cell [dict get $d type] stage $st polarity $pol region - tp_ps - dt_ps - \
            width_in_ps 0 width_ps 0 pulses 0 load_ff [net_load $nl $data $onet $pol $model]]
        if {$any} {
            set outs [gate $nl $dcv $data $model $inst $pulses]
            set live [lmap o $outs {expr {[dict get $o width] > 0 ? $o : [continue]}}]
            if {[llength $live]} { dict set pulses $onet $live }
            # The row shows the widest surviving pulse (or the widest filtered one).
            set show [lindex [lsort -real -decreasing -index 1 [lmap o [expr {[llength $live] ? $live : $outs}] {list $o [dict get $o tau]}]] 0 0]
            if {$show ne ""} {
                dict set row region [dict get $show region]
                dict set row tp_ps [dict get $show tp]
                dict set row dt_ps [dict get $show dt]
                dict set row width_in_ps [dict get $show tau]
                dict set row width_ps [dict get $show width]
                if {[dict get $show width] > 0} {
                    dict set row t_lead_ps [dict get $show t_lead]
                    dict set row s_lead_ps [dict get $show s_lead]
                    dict set row s_trail_ps [dict get $show s_trail]
                }
            }
            dict set row pulses [llength $live]
        }
        lappend rows $row
    }
    return $rows
}

# The corner the data were prepared at.
proc ::swept::surrogate::corner_of {data} {
    dict for {fl d} $data { return [dict get $d corner] }
}

# TSV text of ROWS (peak_v: the waveform model's largest excursion of the
# net from its DC value, V; "-" in the edge models).
proc ::swept::surrogate::tsv {rows {comment {}}} {
    set cols {net cell stage polarity region tp_ps dt_ps width_in_ps width_ps t_lead_ps s_lead_ps s_trail_ps load_ff pulses peak_v}
    set L {}
    foreach c $comment { lappend L "# $c" }
    lappend L [join $cols \t]
    foreach r $rows {
        set f {}
        foreach c $cols {
            set v [expr {[dict exists $r $c] ? [dict get $r $c] : "-"}]
            if {[string is double -strict $v] && ![string is integer -strict $v]} { set v [format %.3f $v] }
            lappend f $v
        }
        lappend L [join $f \t]
    }
    return "[join $L \n]\n"
}

# --- characterise what a netlist needs, through the cache ------------------------------

# Define (if needed) and characterise every kind and flavour NL uses at
# CORNER: delays, then SET tables with STRIKES; write each flavour's Liberty
# and SET tables into a run folder and load them.  Returns the data dict.
# WITH_SET 0: delays only (enough to play the netlist back in ngspice).
proc ::swept::surrogate::prepare {nl corner strikes {with_set 1}} {
    set keys {}
    # The netlist's cells, and k's reference kinds in each of its flavours.
    set kinds [::swept::netlist::cell_kinds $nl]
    foreach fl [lsort -unique [lmap kf $kinds {lindex $kf 1}]] {
        foreach k $::swept::setchar::k_kinds { lappend kinds [list $k $fl] }
    }
    foreach kf [lsort -unique $kinds] {
        lassign $kf kind fl
        set key [::swept::arcs::full_name $kind $fl]/extracted
        if {$key ni [::swept::arcs::cell_keys 1]} {
            set key [::swept::arcs::define_cell $kind $fl extracted {}]
        }
        lappend keys $key
    }
    foreach sn $strikes {
        if {[catch {::swept::qcrit::strike $sn}]} {
            if {![dict exists $::swept::qcrit::known $sn]} {
                ::swept::fail SUR-11 "unknown strike $sn (define_strike first; known: [join [dict keys $::swept::qcrit::known] {, }])"
            }
            lassign [dict get $::swept::qcrit::known $sn] ta tb
            ::swept::qcrit::define_strike $sn $ta $tb auto OUT
        }
    }
    set need_delay [lmap k $keys {expr {[catch {::swept::arcs::result $k $corner}] ? $k : [continue]}}]
    # Flops (the flop room) carry no pulse through: their Liberty gives the
    # data pin's capacitance and the setup time, nothing for the SET tables.
    set isflop {{k} {::swept::seq::is_seq [::swept::arcs::cell $k]}}
    set comb [lmap k $need_delay {expr {[apply $isflop $k] ? [continue] : $k}}]
    set seqk [lmap k $need_delay {expr {[apply $isflop $k] ? $k : [continue]}}]
    if {[llength $comb]} { ::swept::arcs::char_run [list $corner] $comb }
    if {[llength $seqk]} { ::swept::seq::char_run [list $corner] $seqk }
    set need_set [lmap k $keys {expr {[apply $isflop $k] || [::swept::setchar::has $k $corner $strikes] ? [continue] : $k}}]
    if {$with_set && [llength $need_set]} { ::swept::setchar::char_run [list $corner] $strikes $need_set }
    # A fresh folder per call: SWEPT's Liberty reader memoises files by path.
    variable prepared
    set dir [::swept::kit::work surrogate [pid].[incr prepared]]
    file mkdir $dir
    set files [dict create]
    foreach fl [lsort -unique [lmap k $keys {dict get [::swept::arcs::cell $k] flavour}]] {
        set fk [lmap k $keys {expr {[dict get [::swept::arcs::cell $k] flavour] eq $fl ? $k : [continue]}}]
        set c [::swept::kit::corner $corner]
        set base [file join $dir [::swept::libwrite::lib_name $fl $c]]
        ::swept::libwrite::write $base.lib $fk $corner
        if {$with_set} {
            ::swept::edgetab::write $base.set [lmap k $fk {expr {[apply $isflop $k] ? [continue] : $k}}] $corner
            dict set files $fl [list $base.lib $base.set]
        } else {
            dict set files $fl [list $base.lib ""]
        }
    }
    set data [load $files]
    dict for {fl d} $data { dict set data $fl corner $corner }
    # A flop that the gates left out only for its setup and hold tables
    # (UNMET.md leftout-flop-constraints) is still a load on its data net:
    # its input pin capacitances passed their gate, and are taken from its
    # characterisation; its setup is marked left out, never read.
    dict for {fl pair} $files {
        set lf [lindex $pair 0]
        if {![info exists ::swept::libwrite::verdicts([file normalize $lf])]} continue
        set vs [dict get $::swept::libwrite::verdicts([file normalize $lf]) verdicts]
        foreach k $keys {
            if {![apply $isflop $k]} continue
            set name [dict get [::swept::arcs::cell $k] name]
            if {[dict exists $data $fl lib $name]} continue
            set miss [lmap v $vs {expr {[dict get $v cell] eq $name && ![dict get $v pass] ? $v : [continue]}}]
            set other [lmap v $miss {expr {[dict get $v gate] eq "flop_median" && [regexp {^(setup|hold) } [dict get $v item]] ? [continue] : $v}}]
            if {![llength $miss] || [llength $other]} continue
            set res [::swept::arcs::result $k $corner]
            set caps [dict create]
            dict for {pin d} [dict get $res caps] {
                dict set caps $pin [dict create rise [lindex [dict get $d rise] 0] fall [lindex [dict get $d fall] 0] \
                    rise_min [lindex [dict get $d rise] 1] fall_min [lindex [dict get $d fall] 1]]
            }
            dict set data $fl lib $name [dict create caps $caps arcs {} \
                left_out [join [lmap v $miss {format "%s %.2f %%" [dict get $v item] [expr {100 * [dict get $v measured]}]}] {, }]]
        }
    }
    file delete -force $dir
    return $data
}

# --- user command -----------------------------------------------------------------------

::swept::define_cmd_args propagate_set {-verilog file -top module -corner name -site net\
    (-width ps -polarity rise|fall [-edge ps] | -strike name -charge fC) [-values {net 0|1 ...}]\
    [-model waveform|transfer|paper] [-tsv file]}
proc propagate_set {args} {
    set res [::swept::surrogate::command propagate_set $args]
    puts -nonewline [dict get $res text]
    return [dict get $res rows]
}

# Parse and run a propagate_set-style command.  Returns dict: rows, text,
# nl, dc, site, model, corner, data.
proc ::swept::surrogate::command {cmd arglist} {
    ::swept::parse_key_args $cmd arglist keys {-verilog -top -corner -site -width -polarity -edge -strike -charge -values -model -tsv}
    ::swept::check_positional $cmd $arglist 0 0
    foreach k {-verilog -top -site} {
        if {![info exists keys($k)]} {
            ::swept::fail CMD-1 "$cmd: $k is required. Usage: [::swept::usage $cmd]"
        }
    }
    set corners [::swept::corners_or_default [expr {[info exists keys(-corner)] ? $keys(-corner) : ""}]]
    if {[llength $corners] != 1} {
        ::swept::fail CMD-9 "$cmd: several corners ([join $corners {, }]); choose one with -corner"
    }
    set corner [lindex $corners 0]
    # The default: the model with the least error on the proof chains
    # (reports/chains_summary.txt; README, "SET pulses as waveforms").
    set model [expr {[info exists keys(-model)] ? $keys(-model) : $::swept::surrogate::default_model}]
    ::swept::check_oneof $cmd -model $model $::swept::surrogate::models
    set bywidth [info exists keys(-width)]
    set bystrike [info exists keys(-strike)]
    if {$bywidth == $bystrike} {
        ::swept::fail CMD-1 "$cmd: give either -width and -polarity (a primary input) or -strike and -charge (a cell output). Usage: [::swept::usage $cmd]"
    }
    set nl [::swept::netlist::read $keys(-verilog) $keys(-top)]
    set net [::swept::netlist::net $nl $keys(-site)]
    set values [expr {[info exists keys(-values)] ? $keys(-values) : {}}]
    if {[llength $values] % 2} {
        ::swept::fail CMD-4 "$cmd: -values wants pairs {net 0|1 ...}"
    }
    set vals [dict create]
    dict for {n v} $values {
        if {$v ni {0 1}} { ::swept::fail CMD-4 "$cmd: -values: $n must be 0 or 1, got '$v'" }
        dict set vals [::swept::netlist::net $nl $n] $v
    }
    set site [dict create net $net]
    if {$bywidth} {
        if {![info exists keys(-polarity)]} {
            ::swept::fail CMD-1 "$cmd: -width needs -polarity rise|fall. Usage: [::swept::usage $cmd]"
        }
        ::swept::check_oneof $cmd -polarity $keys(-polarity) {rise fall}
        set w [::swept::check_float $cmd -width $keys(-width)]
        set e [expr {[info exists keys(-edge)] ? [::swept::check_float $cmd -edge $keys(-edge)] : 5.0}]
        if {$w <= 0 || $e <= 0} {
            ::swept::fail CMD-4 "$cmd: -width and -edge must be positive (got $w, $e)"
        }
        dict set site width $w
        dict set site edge $e
        dict set site polarity $keys(-polarity)
        if {$net in [dict get $nl inputs] && ![dict exists $vals $net]} {
            dict set vals $net [expr {$keys(-polarity) eq "rise" ? 0 : 1}]
        }
        # A trapezoid reads no strike table: none is characterised for it
        # (SL at FF, some strike decks at 7-10 qcrit cannot be integrated;
        # UNMET.md leftout-edge-strikes-sl-ff).
        set strikes {}
    } else {
        if {![info exists keys(-charge)]} {
            ::swept::fail CMD-1 "$cmd: -strike needs -charge fC. Usage: [::swept::usage $cmd]"
        }
        set q [::swept::check_float $cmd -charge $keys(-charge)]
        if {$q <= 0} { ::swept::fail CMD-4 "$cmd: -charge must be positive (got $q)" }
        dict set site strike $keys(-strike)
        dict set site charge $q
        set strikes [list $keys(-strike)]
    }
    set dcv [::swept::netlist::dc $nl $vals]
    # The waveform model needs no SET tables: delays (for pin loads and the
    # window) and its own stage tables.
    set wave [expr {$model eq "waveform"}]
    set data [prepare $nl $corner $strikes [expr {!$wave}]]
    if {$wave} { ::swept::wave::prepare [list [list $nl $dcv $site]] $corner }
    set t0 [clock microseconds]
    set rows [propagate $nl $dcv $data $model $site]
    set us [expr {[clock microseconds] - $t0}]
    set fl0 [lindex [dict keys $data] 0]
    set head [list "propagate_set [dict get $nl file] top [dict get $nl top] corner $corner model $model\
[expr {$wave ? "(per-stage current sources integrated in time)" : "k [format %.3f [dict get $data $fl0 set k k]]"}]" \
        "site [dict get $site net]: [expr {$bywidth ? "[dict get $site polarity] pulse width [dict get $site width] ps, edge [dict get $site edge] ps (the first stage sees this edge)" : ($wave ? "strike [dict get $site strike] [dict get $site charge] fC: its current injected at the node" : "strike [dict get $site strike] [dict get $site charge] fC (the first stage sees the struck output's edges from the strike table, with their receiver-equivalent corrections)")}]" \
        "times in ps, loads in fF; width_in_ps is the pulse at the gate's inputs (VDD/2), width_ps at its output; surrogate time [expr {$us / 1000.0}] ms"]
    set text [tsv $rows $head]
    if {[info exists keys(-tsv)]} { ::swept::write_text $keys(-tsv) $text }
    return [dict create rows $rows text $text nl $nl dc $dcv site $site model $model corner $corner data $data us $us]
}

# CSM room: per-stage current-source models (the waveform SET model's data).
# A stage is one channel-connected network of a cell seen from one switching
# input pin with the other inputs held (a side-input state): its terminals are
# the input, the output and, where the switching transistor does not sit next
# to the output, the internal node of its series stack.  From the extracted
# netlist, through the runner and cache:
#   dc   the DC current the cell drives into every terminal, I(Vin[,Vint],Vout),
#        on a grid of terminal voltages (nested sweeps, templates/csm_dc.sp);
#   cap  the small-signal capacitance matrix C(r,c) = -Im(Y(r,c))/omega on a
#        coarser bias grid (templates/csm_ac.sp).
# Volts, amperes and farads (SI) at this room's interface; the Liberty writer
# converts to library units.
#
# Grids (in units of VDD), and why:
#  - core -0.1 .. 1.1 VDD in 85 points (2-D): measured, 21 x 21 put a stage
#    21.6 ps off near the filtering edge, 85 x 85 within 4.1 ps; nodes
#    overshoot the rails by 3-12 % of VDD in chains, so the core goes past them.
#  - wings to -8 and +9 VDD, coarse: a struck node swings to -1.4 / +2.3 V at
#    2 qcrit and further at 10 qcrit (INVx1 R TT, 5 qcrit on 0.6 fF: 3.5 V);
#    the integration stops with an error past the wings, never extrapolates.
#  - capacitances: 25 core points and 8 per wing (they vary slowly).
#  - with an internal node (3-D): input and output 43 core points and 10 per
#    wing, the internal node -0.3 .. 1.3 VDD in 49 (it stays inside the stack's
#    rails); capacitances 17 / 4 / 17.

namespace eval ::swept::csm {
    variable results
    array set results {}
    variable stages
    array set stages {}
    # Uniform segments {from to step} in VDD; the high wings mirror the low
    # ones about VDD/2 (x -> 1 - x).
    variable core {-0.1 1.1}
    variable dc_core_n 85
    variable dc_wing {{-0.5 -0.15 0.05} {-1.5 -0.6 0.1} {-4 -1.75 0.25} {-8 -4.5 0.5}}
    variable cap_core_n 25
    variable cap_wing {{-0.5 -0.2 0.15} {-2 -0.75 0.25} {-4 -2.5 0.5} {-8 -5 1}}
    variable dc3_core_n 43
    variable dc3_wing {{-0.5 -0.2 0.15} {-2 -0.75 0.25} {-4 -2.5 0.5} {-8 -5 1}}
    variable int_axis {-0.3 1.3 49}
    variable cap3_core_n 17
    variable cap3_wing {{-1 -0.3 0.7} {-8 -3 5}}
    variable cap3_int {-0.3 1.3 17}
    # A far-side stack node (far_net) sits next to the output through the
    # switching transistor and follows it past the rails: readers on A of a
    # node struck at 10 qcrit (R TT) took it to -0.31 VDD (NOR3xp33) and
    # past 1.6 VDD (NAND3xp33).  Segments {from to step} in VDD: int_axis's
    # points and spacing in -0.3 .. 1.3, coarser out to -1 and 2 VDD.
    variable far_int_segs {{-1.0 -0.35 0.05} {-0.3 1.3 0.0333333333333} {1.35 2.0 0.05}}
    variable far_cap3_segs {{-1.0 -0.4 0.2} {-0.3 1.3 0.1} {1.4 2.0 0.2}}
    # Where both the input and the output are past this band (VDD units), no
    # point is characterised ("nan" in the tables): there BSIM-CMG's
    # operating point can fail (NAND3xp33 L at SS on A: input -3.25, output
    # -5 VDD, "trouble with node n_m0_d"), and no gate goes there: a struck
    # node moves a cell's output with its inputs at the rails, a reader's
    # input with its output kicked through its gate-drain capacitance (a
    # reader of a node struck to +4.95 VDD at 10 qcrit: +2.5 VDD; at 0.5 V,
    # to -0.7 VDD: -0.73 VDD).  The integrator stops with an error if it
    # reaches such a point.
    variable near {-3 4}
    # Small-signal frequency of the AC decks.
    variable freq 1e8
    # Held transistors in series below a switching transistor at the output
    # that make its far-side stack node a state (far_net).
    variable far_stack_min 2
    # Whether far-side stack nodes are states (far_net): off.  Measured
    # (2026-12-17, R TT): as 3-D stages, NAND3xp33 and NOR3xp33 on A meet
    # the chain gates on the L SS chain that the 2-D stages miss (far_net's
    # comment), but their tables miss the stage-table gate against fresh
    # ngspice at off-grid points (5 %, or the reference's measured
    # resolution): NAND3xp33 A iout 20.6 % at a zero crossing, NOR3xp33 A
    # C(out,int) 129 % (0.93 against 0.41 aF), where the 2-D stages pass.
    # Kept for measurement (set to 1); UNMET.md leftout-wave-pin-a-l-ss.
    variable far_stack 0
}

# --- grids ---------------------------------------------------------------------------

# Segments of one axis (VDD units): low wings, the core, mirrored high wings.
proc ::swept::csm::segments {core_n wing} {
    variable core
    lassign $core lo hi
    set segs {}
    foreach s [lsort -real -index 0 $wing] { lappend segs $s }
    lappend segs [list $lo $hi [expr {($hi - $lo) / ($core_n - 1.0)}]]
    foreach s [lsort -real -decreasing -index 0 $wing] {
        lassign $s a b st
        lappend segs [list [expr {1.0 - $b}] [expr {1.0 - $a}] $st]
    }
    return $segs
}

proc ::swept::csm::seg_points {seg} {
    lassign $seg a b st
    set n [expr {int(round(($b - $a) / $st))}]
    set out {}
    for {set i 0} {$i <= $n} {incr i} { lappend out [expr {$a + $st * $i}] }
    return $out
}

proc ::swept::csm::uniform {lo hi n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$lo + ($hi - $lo) * $i / ($n - 1.0)}] }
    return $out
}

# Axis values in volts from segments at supply VDD.
proc ::swept::csm::volts {segs vdd} {
    set out {}
    foreach s $segs {
        foreach x [seg_points $s] { lappend out [expr {$x * $vdd}] }
    }
    return $out
}

# The grids of a stage with NT terminals (2 or 3) at supply VDD: dict
# dc_segs (output axis segments, volts), dc_axes, cap_axes (lists of axes in
# terminal order in [int] out).  FAR 1: the internal node is a far-side
# stack node (far_net), on the far_int axes.
proc ::swept::csm::grids {nt vdd {far 0}} {
    variable dc_core_n
    variable dc_wing
    variable cap_core_n
    variable cap_wing
    variable dc3_core_n
    variable dc3_wing
    variable int_axis
    variable cap3_core_n
    variable cap3_wing
    variable cap3_int
    variable far_int_segs
    variable far_cap3_segs
    set sc {{segs vdd} {
        lmap s $segs { lassign $s a b st; list [expr {$a * $vdd}] [expr {$b * $vdd}] [expr {$st * $vdd}] }
    }}
    if {$nt == 2} {
        set dsegs [segments $dc_core_n $dc_wing]
        set dax [volts $dsegs $vdd]
        set cax [volts [segments $cap_core_n $cap_wing] $vdd]
        return [dict create dc_segs [apply $sc $dsegs $vdd] dc_axes [list $dax $dax] cap_axes [list $cax $cax]]
    }
    set dsegs [segments $dc3_core_n $dc3_wing]
    set dax [volts $dsegs $vdd]
    if {$far} {
        # (to the nV: the core's step of 1/30 VDD is not exact in binary)
        set iax [lmap x [volts $far_int_segs $vdd] {expr {round($x * 1e9) / 1e9}}]
        set ciax [lmap x [volts $far_cap3_segs $vdd] {expr {round($x * 1e9) / 1e9}}]
    } else {
        lassign $int_axis lo hi n
        set iax [lmap x [uniform $lo $hi $n] {expr {$x * $vdd}}]
        lassign $cap3_int lo hi n
        set ciax [lmap x [uniform $lo $hi $n] {expr {$x * $vdd}}]
    }
    set cax [volts [segments $cap3_core_n $cap3_wing] $vdd]
    # A far-side stage's input axis of the capacitances has the 2-D stages'
    # wings (cap_wing): a reader on A of a node struck to 2.9 V (R TT) needs
    # C(in,in), which rises from 0.42 to 0.65 fF between 1.4 and 2.0 V
    # (NAND3xp33; fresh ngspice), where cap3_wing has no point (1.4 to 2.8 V:
    # 0.54 fF at 2.0 V, the struck node 3.1 ps narrow at 10 qcrit).
    set caxi [expr {$far ? [volts [segments $cap3_core_n $cap_wing] $vdd] : $cax}]
    return [dict create dc_segs [apply $sc $dsegs $vdd] dc_axes [list $dax $iax $dax] cap_axes [list $caxi $ciax $cax]]
}

# --- the stage: terminals and the internal node ---------------------------------------------

# Nets of the extracted subcircuit of CELL: the parasitic networks (PM_*
# instances) joined, so that every electrical net is one set of node names.
# Returns dict: net (node -> net id), ports (net id -> port name), devices
# {name d g s type}.
proc ::swept::csm::extracted_nets {cell flavour {src ""}} {
    lassign [::swept::kit::subckt $cell $flavour extracted $src] ports lines
    array set parent {}
    set find {{n} {
        upvar 1 parent parent
        set n [string tolower $n]
        if {![info exists parent($n)]} { set parent($n) $n }
        while {$parent($n) ne $n} { set n $parent($n) }
        return $n
    }}
    set devices {}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp -nocase {^x_?PM} $line]} {
            set nodes [lrange $line 2 end-1]
            set r [apply $find [lindex $nodes 0]]
            foreach n [lrange $nodes 1 end] {
                set p [apply $find $n]
                if {$p ne $r} { set parent($p) $r }
            }
        } elseif {[regexp -nocase {^M} $line]} {
            lassign $line name dn gn sn bn model
            foreach n [list $dn $gn $sn] { apply $find $n }
            set type [expr {[string match -nocase nmos* $model] ? "n" : "p"}]
            lappend devices [list $name $dn $gn $sn $type]
        }
    }
    set net [dict create]
    foreach n [array names parent] { dict set net $n [apply $find $n] }
    set pnames [dict create]
    foreach p $ports {
        set pl [string tolower $p]
        if {[dict exists $net $pl]} { dict set pnames [dict get $net $pl] $p }
    }
    return [dict create net $net ports $pnames devices $devices]
}

# Signature of each non-port net: the sorted set of {type:gate-port} of the
# transistors with a channel terminal on it.  NETOF: dict node -> net (node
# names lower case), or "" where nodes are nets; PORTOF: dict net -> port.
proc ::swept::csm::signatures {devices netof portof} {
    set sig [dict create]
    set nf {{netof n} { expr {$netof eq "" ? $n : [dict get $netof [string tolower $n]]} }}
    set pf {{portof n} { expr {[dict exists $portof $n] ? [string toupper [dict get $portof $n]] : ""} }}
    foreach dev $devices {
        lassign $dev name dn gn sn type
        set g [apply $pf $portof [apply $nf $netof $gn]]
        foreach n [list $dn $sn] {
            set nn [apply $nf $netof $n]
            if {[apply $pf $portof $nn] ne ""} continue
            dict lappend sig $nn "$type:$g"
        }
    }
    dict for {k v} $sig { dict set sig $k [lsort -unique $v] }
    return $sig
}

# Stage of cell KEY switched at PIN with the other inputs at SIDE (dict pin ->
# 0/1).  Returns dict: key cell flavour pin out side when terms (in [int] out)
# int_net (plain netlist name or "") int_node (extracted node or "") inverting.
# The internal node: among the transistors gated by PIN that touch neither the
# output nor, through conducting transistors (side inputs), ... the output
# directly, the channel terminal nearest the output on a path whose other
# transistors conduct in this side state; the deepest such node, the
# pull-down's on a tie.  One internal node per stage: where both networks
# hold the switching device away from the output (AOI21xp5 A2, MAJIxp5 C)
# the other network's node settles with the terminals (DC).  Where no
# network holds it away but the switching transistor sits on top of a held
# stack (far_stack_min, below: NAND3xp33/NOR3xp33 on A), the stack node on
# its far side is the state (FAR 1, the default); FAR 0 gives the 2-D stage
# with that node settled (DC), as a struck cell's stage is taken (its inputs
# hold still and its output swings far past the rails, where the internal
# node's table axis does not go).
proc ::swept::csm::stage {key pin side {far 1}} {
    variable stages
    set cell [::swept::arcs::cell $key]
    # (a cell redefined from another netlist source is another stage)
    set sk [list $key $pin [lsort -stride 2 -index 0 $side] [dict get $cell source] $far]
    if {[info exists stages($sk)]} { return $stages($sk) }
    set name [dict get $cell name]
    set fl [dict get $cell flavour]
    set info [dict get $cell info]
    set out [dict get $info output]
    set inputs [dict get $info inputs]
    if {$pin ni $inputs} {
        ::swept::fail CSM-1 "$name: $pin is not an input (inputs: [join $inputs {, }])"
    }
    foreach p $inputs {
        if {$p ne $pin && ![dict exists $side $p]} {
            ::swept::fail CSM-1 "$name: stage from $pin needs a value for side input $p"
        }
    }
    set src [dict get $cell spice]
    if {![is_single_stage $name $fl $src]} {
        ::swept::fail CSM-2 "$name: not a single channel-connected stage (an inner node drives transistor gates);\
the waveform model covers single-stage kinds only so far (INVx1, INVx4, NAND2xp5, NAND3xp33, NOR3xp33, AOI21xp5, OAI22xp5, MAJIxp5)"
    }
    set truth [dict get $info truth]
    set v0 [lindex $truth [::swept::logic::index_of $inputs [dict merge $side [list $pin 0]]]]
    set v1 [lindex $truth [::swept::logic::index_of $inputs [dict merge $side [list $pin 1]]]]
    lassign [internal_net $name $fl $pin $side $out $src] int_net
    set int_far 0
    set far_dropped 0
    if {$int_net eq ""} {
        set fn [far_net $name $fl $pin $side $out $src]
        if {$far} {
            set int_net $fn
            set int_far [expr {$fn ne ""}]
        } else {
            # (the 2-D form of a stage that has a far-side node: a struck
            # cell's own; the Liberty writes the 3-D form only)
            set far_dropped [expr {$fn ne ""}]
        }
    }
    set int_node ""
    if {$int_net ne ""} { set int_node [extracted_node $name $fl $int_net $src] }
    set st [dict create key $key cell $name flavour $fl pin $pin out $out side $side source [dict get $cell source] \
        when [expr {[dict size $side] ? [::swept::logic::when_string $side] : ""}] \
        terms [expr {$int_net eq "" ? {in out} : {in int out}}] int_net $int_net int_node $int_node int_far $int_far far_dropped $far_dropped \
        inverting [expr {$v0 == $v1 ? "" : ($v1 ? 0 : 1)}]]
    set stages($sk) $st
    return $st
}

# 1 where the stage's internal node is a far-side stack node (far_net).
proc ::swept::csm::stage_far {st} {
    expr {[dict exists $st int_far] && [dict get $st int_far]}
}

# One stage: every transistor gate is an input port.
proc ::swept::csm::is_single_stage {cell flavour {src ""}} {
    lassign [::swept::kit::transistors $cell $flavour $src] ports devices
    set up [lmap p $ports {string toupper $p}]
    foreach dev $devices {
        if {[string toupper [lindex $dev 2]] ni $up} { return 0 }
    }
    return 1
}

# The plain netlist's internal net for a stage (see stage), or "".
proc ::swept::csm::internal_net {cell flavour pin side out {src ""}} {
    lassign [::swept::kit::transistors $cell $flavour $src] ports devices
    set rail {{n} { expr {[string toupper $n] in {VDD VSS}} }}
    # Conducting transistors in this state (PIN itself counts as on: the stack
    # conducts when the pulse turns it on).
    set on {{dev} {
        upvar 1 side side pin pin
        lassign $dev name dn gn sn type
        if {$gn eq $pin} { return 1 }
        if {![dict exists $side $gn]} { return 0 }
        expr {[dict get $side $gn] == ($type eq "n" ? 1 : 0)}
    }}
    # Distance from the output over conducting channels (BFS), per type.
    set best ""
    foreach type {n p} {
        set dist [dict create $out 0]
        set frontier [list $out]
        while {[llength $frontier]} {
            set next {}
            foreach x $frontier {
                foreach dev $devices {
                    lassign $dev name dn gn sn t
                    if {$t ne $type || ![apply $on $dev]} continue
                    foreach {a b} [list $dn $sn $sn $dn] {
                        if {$a eq $x && ![dict exists $dist $b] && ![apply $rail $b]} {
                            dict set dist $b [expr {[dict get $dist $x] + 1}]
                            lappend next $b
                        }
                    }
                }
            }
            set frontier $next
        }
        foreach dev $devices {
            lassign $dev name dn gn sn t
            if {$t ne $type || $gn ne $pin || $dn eq $out || $sn eq $out} continue
            # Away from the output: its terminal nearest the output, reached
            # through conducting transistors.
            set cand ""
            foreach n [list $dn $sn] {
                if {[apply $rail $n] || ![dict exists $dist $n]} continue
                if {$cand eq "" || [dict get $dist $n] < [dict get $dist $cand]} { set cand $n }
            }
            if {$cand eq ""} continue
            set d [dict get $dist $cand]
            if {$best eq "" || $d > [lindex $best 1]} { set best [list $cand $d $type] }
        }
    }
    return [expr {$best eq "" ? "" : [lindex $best 0]}]
}

# The stack node on the far side of a switching transistor that touches the
# output, where the side inputs hold at least FAR_STACK_MIN transistors of its
# network conducting in series from that node on (a held stack), or "".
# Measured (2026-12-17, NAND3xp33 L at SS on A, B = C = 1, a 20.29 ps
# 1->0->1 pulse from an ideal source): with the stack's nodes settled (2-D)
# the output's rising edge comes 0.034 ps late into a fixed 0.5 fF and
# 0.060 ps late into a NOR3xp33 on A (ngspice at tmax 0.0625 ps, converged);
# with the node next to A as the state 0.002 and 0.003 ps (the falling edge:
# +0.003 -> +0.011 and +0.037 -> +0.028 ps).  Neither the grids (169 / 49
# instead of 85 / 25 points) nor the AC frequency (10 MHz, 1 GHz) move it by
# 0.001 ps.  On the L SS NAND3/NOR3 Load1 chain that hovers at its filtering
# edge (each stage's width error doubled by the next; a 0.05 ps wider input
# takes its end from filtered to 92 ps) the waveform model then meets every
# bound against the playback: per stage +5.1 % (was -32.6 %), near the edge
# +1.89 ps (-15.41), final +2.4 % (-19.7 %), none filtered in one only; the
# R TT Load3 chains (CI sample): per stage |error| median 0.015 -> 0.005 ps,
# worst 0.66 -> 0.32 ps.  Stacks of one held transistor (NAND2xp5 B,
# AOI21xp5 B, OAI22xp5 A2, MAJIxp5 A) are not measured: 2-D as before.
proc ::swept::csm::far_net {cell flavour pin side out {src ""}} {
    variable far_stack_min
    variable far_stack
    if {!$far_stack} { return "" }
    lassign [::swept::kit::transistors $cell $flavour $src] ports devices
    set rail {{n} { expr {[string toupper $n] in {VDD VSS}} }}
    set held {{dev side} {
        lassign $dev name dn gn sn type
        expr {[dict exists $side $gn] && [dict get $side $gn] == ($type eq "n" ? 1 : 0)}
    }}
    foreach type {n p} {
        foreach dev $devices {
            lassign $dev name dn gn sn t
            if {$t ne $type || $gn ne $pin} continue
            if {$dn eq $out} { set o $sn } elseif {$sn eq $out} { set o $dn } else continue
            if {[apply $rail $o]} continue
            # Walk the held transistors of this network in series from o:
            # each node met must have exactly one held transistor onward.
            set n 0
            set x $o
            set used [list $name]
            while {![apply $rail $x]} {
                set next {}
                foreach d2 $devices {
                    lassign $d2 n2 d g s t2
                    if {$t2 ne $type || $n2 in $used || ($d ne $x && $s ne $x)} continue
                    if {![apply $held $d2 $side]} continue
                    lappend next [list $n2 [expr {$d eq $x ? $s : $d}]]
                }
                if {[llength $next] != 1} break
                lassign [lindex $next 0] n2 x
                lappend used $n2
                incr n
            }
            if {[apply $rail $x] && $n >= $far_stack_min} { return $o }
        }
    }
    return ""
}

# Extracted node of plain net NET, matched by the transistors on it.
proc ::swept::csm::extracted_node {cell flavour net {src ""}} {
    lassign [::swept::kit::transistors $cell $flavour $src] ports devices
    set pp [dict create]
    foreach p $ports { dict set pp $p $p }
    set psig [signatures $devices "" $pp]
    set ex [extracted_nets $cell $flavour $src]
    set netmap [dict get $ex net]
    set esig [signatures [dict get $ex devices] $netmap [dict get $ex ports]]
    if {![dict exists $psig $net]} {
        ::swept::fail CSM-3 "$cell: internal net $net has no transistor channel on it"
    }
    set want [dict get $psig $net]
    set hits [lmap {k v} $esig {expr {$v eq $want ? $k : [continue]}}]
    if {[llength $hits] != 1} {
        ::swept::fail CSM-3 "$cell: internal net $net ([join $want {, }]) matches [llength $hits] nets of the extracted netlist"
    }
    # A node name of that net that a transistor uses (the one SPICE sees).
    set root [lindex $hits 0]
    foreach dev [dict get $ex devices] {
        foreach n [list [lindex $dev 1] [lindex $dev 3]] {
            if {[dict get $netmap [string tolower $n]] eq $root} { return $n }
        }
    }
    ::swept::fail CSM-3 "$cell: internal net $net not found on a transistor of the extracted netlist"
}

# --- decks -----------------------------------------------------------------------------

proc ::swept::csm::side_text {side} {
    set s {}
    dict for {k v} $side { lappend s "$k=$v" }
    return [expr {[llength $s] ? [join $s ,] : "none"}]
}

proc ::swept::csm::stage_name {st} {
    return "[dict get $st cell] [dict get $st pin][expr {[dict get $st when] ne {} ? " when [dict get $st when]" : {}}]"
}

# Netlist text and subcircuit name: the internal node, when there is one, is
# made a port (kint) of a renamed copy of the cell.
proc ::swept::csm::netlist {st} {
    set cell [::swept::arcs::cell [dict get $st key]]
    set text [dict get $cell netlist_text]
    set name [dict get $st cell]
    set ports [dict get $cell ports]
    if {[dict get $st int_node] eq ""} { return [list $text $name] }
    set top ".subckt $name [join $ports { }]"
    if {[string first $top $text] < 0} {
        ::swept::fail CSM-3 "$name: subcircuit line not found in its netlist text"
    }
    set text [string map [list $top ".subckt ${name}_csm [join $ports { }] [dict get $st int_node]" ".ends $name" ".ends ${name}_csm"] $text]
    return [list $text ${name}_csm]
}

proc ::swept::csm::common_values {st corner} {
    set cell [::swept::arcs::cell [dict get $st key]]
    set cond [::swept::arcs::conditions $cell $corner]
    set models [::swept::kit::model_file [dict get $cond models]]
    set num ::swept::decks::num
    return [dict create CELL [dict get $st cell] FLAVOUR [dict get $st flavour] PIN [dict get $st pin] \
        OUT [dict get $st out] SIDE [side_text [dict get $st side]] \
        INT_TEXT [expr {[dict get $st int_net] eq "" ? "none (2-D)" : "[dict get $st int_net] = [dict get $st int_node] (3-D)"}] \
        CORNER [dict get $cond name] VDD [$num [dict get $cond vdd]] TEMP [$num [dict get $cond temp]] \
        DEPENDS [::swept::runner::depends $models] MODELS $models]
}

proc ::swept::csm::dut_nodes {st suffix} {
    set cell [::swept::arcs::cell [dict get $st key]]
    set nets [dict create [dict get $st pin] in$suffix [dict get $st out] out$suffix]
    set nodes [::swept::kit::port_nodes [dict get $st cell] [dict get $cell ports] $nets [dict get $st side]]
    if {[dict get $st int_node] ne ""} { lappend nodes int$suffix }
    return $nodes
}

proc ::swept::csm::fmtv {l} { join [lmap x $l {format %.6g $x}] " " }

# Sweep order of an axis built from SEGS (ascending, volts): the core (the
# segment holding VDD/2) first, then the low wings from the rail outwards,
# then the high wings likewise, so that every operating point starts from a
# neighbour (an extracted NAND3xp33 at -5.6 V on its output failed its first
# operating point when the sweep started there).  Returns a list of
# {from to step} sweeps (steps signed) and the axis indices in that order.
proc ::swept::csm::sweep_order {segs vdd} {
    set core ""
    set low {}
    set high {}
    foreach sg $segs {
        lassign $sg a b st
        if {$a <= $vdd / 2.0 && $b >= $vdd / 2.0} {
            set core $sg
        } elseif {$b < $vdd / 2.0} {
            lappend low $sg
        } else {
            lappend high $sg
        }
    }
    set sweeps [list $core]
    foreach sg [lsort -real -decreasing -index 0 $low] {
        lassign $sg a b st
        lappend sweeps [list $b $a [expr {-$st}]]
    }
    foreach sg [lsort -real -index 0 $high] { lappend sweeps $sg }
    # Indices into the ascending axis, in sweep order.
    set axis [lsort -real [concat {*}[lmap sg $segs {seg_points [list {*}$sg]}]]]
    set order {}
    foreach sw $sweeps {
        lassign $sw a b st
        set n [expr {int(round(($b - $a) / $st))}]
        for {set i 0} {$i <= $n} {incr i} {
            lappend order [nearest $axis [expr {$a + $st * $i}]]
        }
    }
    return [list $sweeps $order]
}

# Index of the value of sorted AXIS nearest to X.
proc ::swept::csm::nearest {axis x} {
    set lo 0
    set hi [expr {[llength $axis] - 1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $axis $m] <= $x} { set lo $m } else { set hi $m }
    }
    return [expr {abs([lindex $axis $lo] - $x) <= abs([lindex $axis $hi] - $x) ? $lo : $hi}]
}

# The near band in volts.
proc ::swept::csm::near_band {vdd} {
    variable near
    lassign $near lo hi
    return [list [expr {$lo * $vdd}] [expr {$hi * $vdd}]]
}

proc ::swept::csm::dc_job {st corner} {
    set vdd [dict get [::swept::kit::corner $corner] vdd]
    set terms [dict get $st terms]
    set g [grids [llength $terms] $vdd [stage_far $st]]
    lassign [netlist $st] text sub
    set src [list "VI in 0 0" "VO out 0 0"]
    set cols {i(VO) i(VI)}
    if {"int" in $terms} { lappend src "VK int 0 0"; lappend cols i(VK) }
    # Loops: input (and internal node) by alter, the output by dc sweeps;
    # every axis from the core outwards (sweep_order).  Inputs past the near
    # band sweep the output only inside it (variable near).
    set axes [dict get $g dc_axes]
    lassign [sweep_order [dict get $g dc_segs] $vdd] sweeps vo_order
    set ai [lindex $axes 0]
    set ao [lindex $axes end]
    set i_order [lindex [sweep_order [dict get $g dc_segs] $vdd] 1]
    lassign [near_band $vdd] nlo nhi
    set i_near [lmap i $i_order {expr {[lindex $ai $i] >= $nlo && [lindex $ai $i] <= $nhi ? $i : [continue]}}]
    set i_far [lmap i $i_order {expr {$i in $i_near ? [continue] : $i}}]
    # Each sweep clipped to the band (its points from the rail side up to
    # the last one inside; sweeps run from the core outwards).
    set near_sweeps {}
    foreach sw $sweeps {
        lassign $sw a b stp
        set nn [expr {int(round(($b - $a) / $stp))}]
        set last -1
        for {set q 0} {$q <= $nn} {incr q} {
            set v [expr {$a + $stp * $q}]
            if {$v < $nlo - 1e-9 || $v > $nhi + 1e-9} break
            set last $q
        }
        if {$last >= 0} { lappend near_sweeps [list $a [expr {$a + $stp * $last}] $stp] }
    }
    # (the output points those sweeps give, in their order)
    set vo_near {}
    foreach sw $near_sweeps {
        lassign $sw a b stp
        set nn [expr {int(round(($b - $a) / $stp))}]
        for {set q 0} {$q <= $nn} {incr q} { lappend vo_near [nearest $ao [expr {$a + $stp * $q}]] }
    }
    set k_order {0}
    set L {}
    set blocks {}
    foreach {ilist sws volist} [list $i_near $sweeps $vo_order $i_far $near_sweeps $vo_near] {
        if {![llength $ilist]} continue
        lappend blocks [list $ilist $volist]
        lappend L "foreach vi [fmtv [lmap i $ilist {lindex $ai $i}]]" "  alter VI dc = \$vi"
        set ind "  "
        if {"int" in $terms} {
            # (a far-side node's axis reaches past the rails: from the core
            # outwards, as the other axes; the near node's in ascending order)
            set ak [lindex $axes 1]
            set k_order {}
            for {set i 0} {$i < [llength $ak]} {incr i} { lappend k_order $i }
            if {[stage_far $st]} { set k_order [lmap x [outward $ak $vdd] {lsearch -exact -real $ak $x}] }
            lappend L "  foreach vk [fmtv [lmap i $k_order {lindex $ak $i}]]" "    alter VK dc = \$vk"
            set ind "    "
        }
        foreach sw $sws {
            lassign $sw a b stp
            # (the end a hair past the last point: the sweep includes it)
            lappend L "${ind}dc VO [format %.6g $a] [format %.9g [expr {$b + 1e-3 * $stp}]] [format %.6g $stp]" \
                "${ind}wrdata dc.txt [join $cols { }]" "${ind}destroy all"
        }
        if {"int" in $terms} { lappend L "  end" }
        lappend L "end"
    }
    set values [dict merge [common_values $st $corner] [dict create \
        AXES_TEXT "[join [lmap t $terms a $axes {format "%s %d points %.4g..%.4g" $t [llength $a] [lindex $a 0] [lindex $a end]}] {; }]" \
        COLUMNS [join $cols ", "] NETLIST $text SOURCES [join $src \n] DUT_NODES [join [dut_nodes $st ""] " "] \
        SUBCKT $sub LOOPS [join $L \n]]]
    return [dict create name "csm dc [stage_name $st] \[$corner\]" text [::swept::decks::render csm_dc.sp $values] \
        expect {} files dc.txt timeout 900 axes $axes ncols [expr {[llength $cols] + 1}] \
        blocks $blocks k_order $k_order]
}

# One copy of the cell per terminal, copy c excited (AC 1) at terminal c:
# one AC run gives every column of the capacitance matrix.
proc ::swept::csm::ac_copies {st sub srcname} {
    set terms [dict get $st terms]
    set nt [llength $terms]
    set copies {}
    for {set c 1} {$c <= $nt} {incr c} {
        foreach t $terms {
            set ac [expr {[lindex $terms [expr {$c - 1}]] eq $t ? 1 : 0}]
            lappend copies "[dict get $srcname $t]$c $t$c 0 DC 0 AC $ac"
        }
        lappend copies "XDUT$c [join [dut_nodes $st $c] { }] $sub"
    }
    return $copies
}

# The AC run at the present bias and the capacitance entries it gives, as
# control lines (indented IND) and the echo references of C(r,c), row by row.
proc ::swept::csm::ac_lines {terms srcname ind} {
    variable freq
    set nt [llength $terms]
    set L [list "${ind}ac lin 1 [format %g $freq] [format %g $freq]"]
    set outs {}
    foreach r $terms {
        for {set c 1} {$c <= $nt} {incr c} {
            set cn [lindex $terms [expr {$c - 1}]]
            lappend L "${ind}let c_${r}_$cn = -imag(i([dict get $srcname $r]$c))/(2*pi*[format %g $freq])"
            lappend outs "\$&c_${r}_$cn"
        }
    }
    return [list $L $outs]
}

proc ::swept::csm::ac_job {st corner} {
    variable freq
    set vdd [dict get [::swept::kit::corner $corner] vdd]
    set terms [dict get $st terms]
    set nt [llength $terms]
    set g [grids $nt $vdd [stage_far $st]]
    set axes [dict get $g cap_axes]
    lassign [netlist $st] text sub
    set srcname [dict create in VI int VK out VO]
    set copies [ac_copies $st $sub $srcname]
    # Loops over the bias grid, every copy at the same bias, each axis from
    # the core outwards; inputs past the near band only with the output
    # inside it (as the DC deck).
    lassign [near_band $vdd] nlo nhi
    set ai [outward [lindex $axes 0] $vdd]
    set ao [outward [lindex $axes end] $vdd]
    set inb {{l lo hi} { lmap x $l {expr {$x >= $lo - 1e-9 && $x <= $hi + 1e-9 ? $x : [continue]}} }}
    set L {}
    foreach {vis vos} [list [apply $inb $ai $nlo $nhi] $ao [lmap x $ai {expr {$x >= $nlo - 1e-9 && $x <= $nhi + 1e-9 ? [continue] : $x}}] [apply $inb $ao $nlo $nhi]] {
        if {![llength $vis]} continue
        set lists [dict create in $vis out $vos]
        if {"int" in $terms} {
            dict set lists int [expr {[stage_far $st] ? [outward [lindex $axes 1] $vdd] : [lindex $axes 1]}]
        }
        set ind ""
        set vars {}
        foreach t $terms {
            set v v$t
            lappend vars "\$$v"
            lappend L "${ind}foreach $v [fmtv [dict get $lists $t]]"
            for {set c 1} {$c <= $nt} {incr c} { lappend L "$ind  alter [dict get $srcname $t]$c dc = \$$v" }
            append ind "  "
        }
        lassign [ac_lines $terms $srcname $ind] lines outs
        lappend L {*}$lines "${ind}echo \"[join $vars { }] [join $outs { }]\" >> ac.txt" "${ind}destroy all"
        foreach t $terms {
            set ind [string range $ind 2 end]
            lappend L "${ind}end"
        }
    }
    set values [dict merge [common_values $st $corner] [dict create \
        AXES_TEXT "[join [lmap t $terms a $axes {format "%s %d points %.4g..%.4g" $t [llength $a] [lindex $a 0] [lindex $a end]}] {; }]" \
        FREQ [format %g $freq] TERMS [join $terms ,] NETLIST $text COPIES [join $copies \n] LOOPS [join $L \n]]]
    return [dict create name "csm ac [stage_name $st] \[$corner\]" text [::swept::decks::render csm_ac.sp $values] \
        expect {} files ac.txt timeout 900 axes $axes]
}

# --- measurements -> tables ---------------------------------------------------------------

# DC rows -> tables iout, iin [, iint] (row-major over the axes, last fastest).
proc ::swept::csm::dc_tables {st job vals} {
    set data [dict get $vals file:dc.txt]
    set axes [dict get $job axes]
    set nc [dict get $job ncols]
    set n 1
    foreach a $axes { set n [expr {$n * [llength $a]}] }
    set vo [lindex $axes end]
    set no [llength $vo]
    set nk [expr {[llength $axes] == 3 ? [llength [lindex $axes 1]] : 1}]
    set names [expr {$nc > 3 ? {iout iin iint} : {iout iin}}]
    # Points not characterised (input and output past the near band): nan.
    foreach nm $names { set col_$nm [lrepeat $n nan] }
    set want_rows 0
    foreach b [dict get $job blocks] { incr want_rows [expr {[llength [lindex $b 0]] * $nk * [llength [lindex $b 1]]}] }
    if {[llength $data] != $want_rows * $nc} {
        ::swept::fail CSM-4 "deck '[dict get $job name]': dc.txt holds [llength $data] numbers, [expr {$want_rows * $nc}] expected"
    }
    set r 0
    set k 0
    foreach blk [dict get $job blocks] {
      lassign $blk ilist volist
      foreach i $ilist {
        foreach kk [dict get $job k_order] {
            foreach o $volist {
                set row [lrange $data $k [expr {$k + $nc - 1}]]
                incr k $nc
                incr r
                set want [lindex $vo $o]
                if {![string is double -strict [lindex $row 0]] || abs([lindex $row 0] - $want) > 1e-6 + 1e-6 * abs($want)} {
                    ::swept::fail CSM-4 "deck '[dict get $job name]': dc.txt row $r is at output [lindex $row 0] V, expected $want V"
                }
                set j [expr {($i * $nk + $kk) * $no + $o}]
                foreach nm $names x [lrange $row 1 end] {
                    if {![string is double -strict $x]} {
                        ::swept::fail CSM-4 "deck '[dict get $job name]': dc.txt row $r holds '$x'"
                    }
                    lset col_$nm $j $x
                }
            }
        }
      }
    }
    set t [dict create]
    foreach nm $names { dict set t $nm [set col_$nm] }
    return $t
}

# Values of an ascending AXIS from the core [0, VDD] outwards: the core
# ascending, the low side descending, the high side ascending (each
# operating point starts from a neighbour).
proc ::swept::csm::outward {axis vdd} {
    set core [lmap x $axis {expr {$x >= 0 && $x <= $vdd ? $x : [continue]}}]
    set low [lsort -real -decreasing [lmap x $axis {expr {$x < 0 ? $x : [continue]}}]]
    set high [lmap x $axis {expr {$x > $vdd ? $x : [continue]}}]
    return [concat $core $low $high]
}

# AC rows -> capacitance tables c(r,c) keyed "r,c".
proc ::swept::csm::ac_tables {st job vals} {
    set data [dict get $vals file:ac.txt]
    set axes [dict get $job axes]
    set terms [dict get $st terms]
    set nt [llength $terms]
    set nc [expr {$nt + $nt * $nt}]
    set n 1
    foreach a $axes { set n [expr {$n * [llength $a]}] }
    if {[llength $data] % $nc} {
        ::swept::fail CSM-4 "deck '[dict get $job name]': ac.txt holds [llength $data] numbers, not rows of $nc"
    }
    # Rows carry their bias: placed by value; points not characterised
    # (input and output past the near band) stay nan.
    foreach r $terms { foreach cc $terms { set col_$r,$cc [lrepeat $n nan] } }
    set seen 0
    for {set k 0} {$k < [llength $data]} {incr k $nc} {
        set row [lrange $data $k [expr {$k + $nc - 1}]]
        set j 0
        foreach a $axes x [lrange $row 0 [expr {$nt - 1}]] {
            if {![string is double -strict $x]} {
                ::swept::fail CSM-4 "deck '[dict get $job name]': ac.txt row [expr {$k / $nc + 1}] holds bias '$x'"
            }
            set j [expr {$j * [llength $a] + [nearest $a $x]}]
        }
        set i $nt
        foreach r $terms {
            foreach cc $terms {
                set x [lindex $row $i]
                if {![string is double -strict $x]} {
                    ::swept::fail CSM-4 "deck '[dict get $job name]': ac.txt row [expr {$k / $nc + 1}] holds '$x'"
                }
                lset col_$r,$cc $j $x
                incr i
            }
        }
        incr seen
    }
    set c [dict create]
    foreach r $terms { foreach cc $terms { dict set c $r,$cc [set col_$r,$cc] } }
    return $c
}

# Characterise STAGES (list of stage dicts) at CORNER, through the cache.
# Stores results(stagekey,corner).  Returns the number of decks.
proc ::swept::csm::char_run {stages corner} {
    return [char_pairs [lmap st $stages {list $st $corner}]]
}

# The same for PAIRS of {stage corner}, all in one pool (several corners).
proc ::swept::csm::char_pairs {pairs} {
    variable results
    set todo {}
    set jobs {}
    foreach pr $pairs {
        lassign $pr st corner
        set k [rkey $st $corner]
        if {[info exists results($k)] || [dict exists $todo $k]} continue
        dict set todo $k [list $st $corner]
        lappend jobs [dc_job $st $corner] [ac_job $st $corner]
    }
    if {![llength $jobs]} { return 0 }
    set meas [::swept::runner::run $jobs "csm: stage tables"]
    set i 0
    dict for {k pr} $todo {
        lassign $pr st corner
        set dj [lindex $jobs $i]
        set aj [lindex $jobs [expr {$i + 1}]]
        set dc [dc_tables $st $dj [lindex $meas $i]]
        set cap [ac_tables $st $aj [lindex $meas [expr {$i + 1}]]]
        incr i 2
        set results($k) [dict merge $st [dict create corner $corner vdd [dict get [::swept::kit::corner $corner] vdd] \
            dc_axes [dict get $dj axes] cap_axes [dict get $aj axes] dc $dc cap $cap]]
    }
    return [llength $jobs]
}

proc ::swept::csm::rkey {st corner} {
    list [dict get $st key] [dict get $st pin] [lsort -stride 2 -index 0 [dict get $st side]] [dict get $st source] $corner \
        [dict get $st int_net]
}

proc ::swept::csm::result {st corner} {
    variable results
    set k [rkey $st $corner]
    if {![info exists results($k)]} {
        ::swept::fail CSM-5 "[stage_name $st]: no stage tables at corner $corner (not characterised)"
    }
    return $results($k)
}

proc ::swept::csm::has {st corner} {
    variable results
    info exists results([rkey $st $corner])
}

proc ::swept::csm::all_results {} {
    variable results
    set out {}
    foreach k [lsort [array names results]] { lappend out $results($k) }
    return $out
}

# Stages of every arc state (pin, side inputs) of the single-stage cells
# among KEYS (extracted netlists); other kinds are left out.
proc ::swept::csm::cell_stages {keys} {
    set out {}
    foreach key $keys {
        set cell [::swept::arcs::cell $key]
        if {[dict get $cell netlist] ne "extracted" || [dict exists $cell seq]} continue
        if {![is_single_stage [dict get $cell name] [dict get $cell flavour] [dict get $cell spice]]} continue
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc default]} continue
            lappend out [stage $key [dict get $arc pin] [dict get $arc side]]
        }
    }
    return $out
}

proc ::swept::csm::clear {} {
    variable results
    variable stages
    array unset results
    array unset stages
}

# --- independent checks: fresh ngspice at points the tables never saw ----------------------

# One deck that sets the stage's terminals to each of PTS (list of voltage
# lists in terminal order) and writes, per point, the DC currents from an
# operating point (op, not the sweep of the table deck) and the capacitance
# matrix from an AC run: rows "v... i_out i_in [i_int] C(r,c)...".
proc ::swept::csm::check_job {st corner pts} {
    variable freq
    set terms [dict get $st terms]
    set nt [llength $terms]
    lassign [netlist $st] text sub
    set srcname [dict create in VI int VK out VO]
    set copies [ac_copies $st $sub $srcname]
    set L {}
    set k 0
    foreach pt $pts {
        foreach t $terms v $pt {
            for {set c 1} {$c <= $nt} {incr c} { lappend L "alter [dict get $srcname $t]$c dc = [format %.9g $v]" }
        }
        lappend L "op"
        set outs {}
        foreach t {out in int} {
            if {$t ni $terms} continue
            # (kept as a shell variable: the AC run below starts a new plot)
            lappend L "let i_$t = i([dict get $srcname $t]1)" "set s_$t = \"\$&i_$t\""
            lappend outs "\$s_$t"
        }
        lassign [ac_lines $terms $srcname ""] lines cs
        lappend L {*}$lines "echo \"[incr k] [join [concat $outs $cs] { }]\" >> ac.txt" "destroy all"
    }
    set values [dict merge [common_values $st $corner] [dict create \
        AXES_TEXT "check points (independent of the table grid): [llength $pts]" \
        FREQ [format %g $freq] TERMS [join $terms ,] NETLIST $text COPIES [join $copies \n] LOOPS [join $L \n]]]
    return [dict create name "csm check [stage_name $st] \[$corner\]" text [::swept::decks::render csm_ac.sp $values] \
        expect {} files ac.txt timeout 900]
}

# Points off every grid of a stage's tables: in each dimension, midpoints
# between grid points of the DC axis (inside the rails) chosen by a fixed
# seed, N points.
proc ::swept::csm::offgrid_points {res n {seed 7}} {
    expr {srand($seed)}
    set vdd [dict get $res vdd]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set pt {}
        foreach a [dict get $res dc_axes] {
            set in [lmap x $a {expr {$x >= -0.05 * $vdd && $x <= 1.05 * $vdd ? $x : [continue]}}]
            set j [expr {int(rand() * ([llength $in] - 1))}]
            set f [expr {0.3 + 0.4 * rand()}]
            lappend pt [expr {(1 - $f) * [lindex $in $j] + $f * [lindex $in [expr {$j + 1}]]}]
        }
        lappend out $pt
    }
    return $out
}

# Table values at PT: dict of dc currents (iout iin [iint]) and c:r,c.
proc ::swept::csm::table_at {res pt} {
    set out [dict create]
    dict for {t vals} [dict get $res dc] {
        dict set out $t [::swept::ccsn::lookup [dict get $res dc_axes] $vals $pt]
    }
    dict for {rc vals} [dict get $res cap] {
        dict set out c:$rc [::swept::ccsn::lookup [dict get $res cap_axes] $vals $pt]
    }
    return $out
}

# Compare the tables of characterised stages with fresh ngspice at N
# off-grid points each.  Returns a list of dicts: stage, pt, kind (dc
# current or capacitance name), table, sim, scale (the kind's largest
# magnitude on the stage's check points, the yardstick of an absolute floor).
proc ::swept::csm::check {stages corner n} {
    set jobs {}
    set ptsl {}
    foreach st $stages {
        set res [result $st $corner]
        set pts [offgrid_points $res $n]
        lappend ptsl $pts
        lappend jobs [check_job $res $corner $pts]
    }
    set meas [::swept::runner::run $jobs "csm: off-grid check"]
    set out {}
    foreach st $stages pts $ptsl m $meas j $jobs {
        set res [result $st $corner]
        set terms [dict get $res terms]
        set names {}
        foreach t {out in int} { if {$t in $terms} { lappend names i$t } }
        foreach r $terms { foreach c $terms { lappend names c:$r,$c } }
        set data [dict get $m file:ac.txt]
        set w [expr {1 + [llength $names]}]
        if {[llength $data] != $w * [llength $pts]} {
            ::swept::fail CSM-4 "deck '[dict get $j name]': ac.txt holds [llength $data] numbers, [expr {$w * [llength $pts]}] expected"
        }
        set rows {}
        set k 0
        foreach pt $pts {
            set row [lrange $data [expr {$k * $w + 1}] [expr {$k * $w + $w - 1}]]
            incr k
            set tab [table_at $res $pt]
            foreach nm $names x $row {
                lappend rows [dict create stage [stage_name $res] pt $pt kind $nm table [dict get $tab $nm] sim $x]
            }
        }
        # Each kind's yardstick: its largest simulated magnitude here.
        set big [dict create]
        foreach r $rows {
            set kk [dict get $r kind]
            if {![dict exists $big $kk] || abs([dict get $r sim]) > [dict get $big $kk]} { dict set big $kk [expr {abs([dict get $r sim])}] }
        }
        foreach r $rows { lappend out [dict set r scale [dict get $big [dict get $r kind]]] }
    }
    return $out
}

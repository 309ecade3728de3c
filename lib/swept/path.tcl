# Path room: a whole timed path.  A chain of cells (one switching input per
# stage, side inputs held at constants) is simulated by ngspice from the kit's
# transistor netlists (templates/chain.sp, through the runner and its cache)
# and timed by OpenSTA from a Liberty file, so the two path delays can be
# compared.  Times in ps and capacitances in fF at this room's interface.

namespace eval ::swept::path {
    variable analyse_cache
    array set analyse_cache {}
    # Window after the ramp; autostop ends the run once all .meas are done.
    variable tstop_after 20e-9
    variable sta_count 0
}

# --- the chain ---------------------------------------------------------------------

proc ::swept::path::analyse {full flavour} {
    variable analyse_cache
    if {![info exists analyse_cache($full)]} {
        set analyse_cache($full) [::swept::logic::analyse $full $flavour]
    }
    return $analyse_cache($full)
}

# One stage from a spec {kind ?pin? ?side?}: side is a dict input -> 0/1 for
# every other input of the cell.  Without a pin, the cell's first input;
# without side values, the first state that makes the output follow the pin.
# Side values that do not make the output sensitive to the pin are an error.
proc ::swept::path::stage {spec flavour netlist} {
    lassign $spec kind pin side
    if {[llength $spec] > 3 || $kind eq ""} {
        ::swept::fail PATH-1 "stage '$spec': want {kind ?pin? ?{side values}?}"
    }
    set full [::swept::arcs::full_name $kind $flavour]
    if {![::swept::kit::has_subckt $full $flavour $netlist]} {
        ::swept::fail KIT-5 "unknown cell $full: no such subcircuit in [::swept::kit::netlist_file $flavour $netlist]"
    }
    set info [analyse $full $flavour]
    set inputs [dict get $info inputs]
    if {$pin eq ""} { set pin [lindex $inputs 0] }
    if {$pin ni $inputs} {
        ::swept::fail PATH-2 "stage '$spec': $full has no input $pin (inputs: $inputs)"
    }
    set states {}
    foreach arc [::swept::logic::arcs $info] {
        if {[dict get $arc pin] eq $pin && ![dict get $arc default]} {
            lappend states $arc
        }
    }
    if {![llength $states]} {
        ::swept::fail PATH-3 "stage '$spec': output of $full never depends on $pin"
    }
    set others [lsearch -all -inline -exact -not $inputs $pin]
    if {[llength $side] % 2 || [lsort [dict keys $side]] ne [lsort $others]} {
        if {[llength $spec] < 3} {
            set side [dict get [lindex $states 0] side]
        } else {
            ::swept::fail PATH-4 "stage '$spec': side values must give each of {$others} once"
        }
    }
    set chosen {}
    foreach arc $states {
        set same 1
        dict for {p v} [dict get $arc side] {
            if {![string is boolean -strict [dict get $side $p]] || !![dict get $side $p] != $v} {
                set same 0
                break
            }
        }
        if {$same} { set chosen $arc }
    }
    if {$chosen eq ""} {
        ::swept::fail PATH-5 "stage '$spec': with side inputs {$side} the output of $full does not follow $pin"
    }
    set side [dict get $chosen side]
    return [dict create kind [regsub {_ASAP7_75t_.*} $full ""] name $full pin $pin side $side \
        out [dict get $info output] sense [dict get $chosen sense] info $info conditional [expr {[llength $states] > 1}] \
        ports [::swept::kit::ports $full $flavour $netlist]]
}

# A chain: flavour, netlist kind and resolved stages.
proc ::swept::path::chain {specs flavour {netlist extracted}} {
    if {[llength $specs] < 1} {
        ::swept::fail PATH-1 "a path needs at least one stage"
    }
    set stages [lmap s $specs {stage $s $flavour $netlist}]
    return [dict create flavour $flavour netlist $netlist stages $stages]
}

# Short text naming the chain: INVx1/A NAND3xp33/A(B=1,C=1) ...
proc ::swept::path::describe {chain} {
    set out {}
    foreach s [dict get $chain stages] {
        set sv {}
        dict for {p v} [dict get $s side] { lappend sv $p=$v }
        lappend out "[dict get $s kind]/[dict get $s pin][expr {[llength $sv] ? "([join $sv ,])" : ""}]"
    }
    return [join $out " "]
}

# Logic value of the chain output for a primary-input value (the side inputs
# fixed): from each cell's truth table.
proc ::swept::path::out_value {chain v} {
    foreach s [dict get $chain stages] {
        set info [dict get $s info]
        set vec [dict merge [dict get $s side] [list [dict get $s pin] $v]]
        set v [lindex [dict get $info truth] [::swept::logic::index_of [dict get $info inputs] $vec]]
    }
    return $v
}

proc ::swept::path::out_edge {chain in_edge} {
    set inverting [expr {[out_value $chain 1] == 0}]
    if {$inverting} { return [expr {$in_edge eq "rise" ? "fall" : "rise"}] }
    return $in_edge
}

# Verilog instance lines of a chain's STAGES, u1..uN from node 0 (in) to node
# N (out), side inputs tied to tie0/tie1: shared by the chain and the
# register-to-register netlists.
proc ::swept::path::stage_instances {stages} {
    set n [llength $stages]
    set L {}
    set i 0
    foreach s $stages {
        set conns {}
        foreach p [dict get [dict get $s info] inputs] {
            if {$p eq [dict get $s pin]} {
                lappend conns ".$p\([node $i $n]\)"
            } else {
                lappend conns ".$p\([expr {[dict get $s side $p] ? "tie1" : "tie0"}]\)"
            }
        }
        incr i
        lappend conns ".[dict get $s out]\([node $i $n]\)"
        lappend L "  [dict get $s name] u$i ([join $conns {, }]);"
    }
    return $L
}

# Node names along the chain: in, n1 .. n(N-1), out.
proc ::swept::path::node {i n} {
    if {$i == 0} { return in }
    if {$i == $n} { return out }
    return n$i
}

# Thresholds and units: the shipped header of the first cell's library, supply
# and temperature from the corner (as the delay decks take them).
proc ::swept::path::conditions {chain corner} {
    set c [::swept::kit::corner $corner]
    set first [lindex [dict get $chain stages] 0]
    set hdr [::swept::kit::header [::swept::kit::lib_file_of [dict get $first name] [dict get $chain flavour] [dict get $c models]]]
    return [dict merge $hdr $c]
}

# --- ngspice -----------------------------------------------------------------------

# The instance lines (their number varies with the chain; everything else is
# in templates/chain.sp).  Ports are connected by name.
proc ::swept::path::stage_lines {chain} {
    set stages [dict get $chain stages]
    set n [llength $stages]
    set lines {}
    set i 0
    foreach s $stages {
        set nodes [::swept::kit::port_nodes [dict get $s name] [dict get $s ports] \
            [dict create [dict get $s pin] [node $i $n] [dict get $s out] [node [expr {$i + 1}] $n]] \
            [dict get $s side]]
        incr i
        lappend lines "X$i [join $nodes { }] [dict get $s name]"
    }
    return [join $lines \n]
}

# Edge at every node in -> n1 .. -> out for an input edge: list of rise/fall.
proc ::swept::path::node_edges {chain in_edge} {
    set v [expr {$in_edge eq "rise" ? 1 : 0}]
    set edges [list $in_edge]
    foreach s [dict get $chain stages] {
        set info [dict get $s info]
        set vec [dict merge [dict get $s side] [list [dict get $s pin] $v]]
        set v [lindex [dict get $info truth] [::swept::logic::index_of [dict get $info inputs] $vec]]
        lappend edges [expr {$v ? "rise" : "fall"}]
    }
    return $edges
}

# .meas lines for the arrival at each internal node (their number varies):
# input threshold crossing of v(in) to output threshold crossing of the node.
proc ::swept::path::node_meas {chain in_edge cond} {
    set vdd [dict get $cond vdd]
    set num ::swept::decks::num
    set edges [node_edges $chain $in_edge]
    set n [llength [dict get $chain stages]]
    set vin [$num [expr {$vdd * [dict get $cond input_threshold_pct_$in_edge] / 100.0}]]
    set lines {}
    for {set i 1} {$i < $n} {incr i} {
        set nd [node $i $n]
        set e [lindex $edges $i]
        set vth [$num [expr {$vdd * [dict get $cond output_threshold_pct_$e] / 100.0}]]
        lappend lines ".meas tran t_$nd TRIG v(in) VAL=$vin $in_edge=1 TARG v($nd) VAL=$vth $e=1"
    }
    if {![llength $lines]} { return "* (one stage: no internal nodes)" }
    return [join $lines \n]
}

# One rendered chain deck as a runner job, for one input edge.
proc ::swept::path::job {chain in_edge slew_ps load_ff corner} {
    variable tstop_after
    set cond [conditions $chain $corner]
    set vdd [dict get $cond vdd]
    set oe [out_edge $chain $in_edge]
    set lo [dict get $cond slew_lower_threshold_pct_$in_edge]
    set hi [dict get $cond slew_upper_threshold_pct_$in_edge]
    set derate [dict get $cond slew_derate_from_library]
    set ramp [expr {$slew_ps * 1e-12 * $derate / (($hi - $lo) / 100.0)}]
    set t0 10e-12
    set t1 [expr {$t0 + $ramp}]
    # As the delay decks: a step of 5 % of the slew, 0.25 to 1 ps (kit-notes:
    # 1 ps is within 1.5 % of 0.2 ps; chains with KLU abort near 0.1 ps).
    set tmax_ps [expr {min(1.0, max(0.25, 0.05 * $slew_ps))}]
    set olo [dict get $cond slew_lower_threshold_pct_$oe]
    set ohi [dict get $cond slew_upper_threshold_pct_$oe]
    lassign [expr {$oe eq "rise" ? [list $olo $ohi] : [list $ohi $olo]}] ofrom oto
    lassign [expr {$in_edge eq "rise" ? [list $lo $hi] : [list $hi $lo]}] ifrom ito
    set netlists {}
    set seen {}
    foreach s [dict get $chain stages] {
        if {[dict get $s name] in $seen} continue
        lappend seen [dict get $s name]
        lappend netlists [::swept::kit::cell_netlist [dict get $s name] [dict get $chain flavour] [dict get $chain netlist]]
    }
    set models [::swept::kit::model_file [dict get $cond models]]
    set num ::swept::decks::num
    set pct {{v p} {expr {$v * $p / 100.0}}}
    set values [dict create \
        NSTAGES [llength [dict get $chain stages]] FLAVOUR [dict get $chain flavour] \
        NETLIST_KIND [dict get $chain netlist] CHAIN [describe $chain] \
        IN_EDGE $in_edge OUT_EDGE $oe SLEW "[$num $slew_ps] ps" LOAD "[$num $load_ff] fF" \
        CORNER [dict get $cond name] VDD [$num $vdd] TEMP [$num [dict get $cond temp]] \
        DEPENDS [::swept::runner::depends $models] MODELS $models \
        NETLISTS [join $netlists \n] STAGES [stage_lines $chain] \
        NODE_MEAS [node_meas $chain $in_edge $cond] \
        V_START [expr {$in_edge eq "rise" ? 0 : [$num $vdd]}] V_FINAL [expr {$in_edge eq "rise" ? [$num $vdd] : 0}] \
        T_START [$num $t0] T_END [$num $t1] LOAD_F [$num [expr {$load_ff * 1e-15}]] \
        TSTEP [$num [expr {$tmax_ps * 1e-12}]] TMAX [$num [expr {$tmax_ps * 1e-12}]] \
        TSTOP [$num [expr {$t1 + $tstop_after}]] \
        V_IN_TH [$num [apply $pct $vdd [dict get $cond input_threshold_pct_$in_edge]]] \
        V_OUT_TH [$num [apply $pct $vdd [dict get $cond output_threshold_pct_$oe]]] \
        IN_DIR $in_edge OUT_DIR $oe \
        V_IN_SLEW_FROM [$num [apply $pct $vdd $ifrom]] V_IN_SLEW_TO [$num [apply $pct $vdd $ito]] \
        V_SLEW_FROM [$num [apply $pct $vdd $ofrom]] V_SLEW_TO [$num [apply $pct $vdd $oto]]]
    set name "path [describe $chain] $in_edge->$oe slew=$slew_ps load=$load_ff \[$corner [dict get $chain flavour] [dict get $chain netlist]\]"
    return [dict create name $name text [::swept::decks::render chain.sp $values] \
        expect [list v_in_initial v_out_initial delay in_slew transition {*}[node_names $chain]]]
}

proc ::swept::path::node_names {chain} {
    set n [llength [dict get $chain stages]]
    set out {}
    for {set i 1} {$i < $n} {incr i} { lappend out t_[node $i $n] }
    return $out
}

# ngspice path delays for both input edges.  Returns dict edge -> {out_edge
# delay in_slew transition} in ps.  A wrong operating point is an error
# naming the deck.
proc ::swept::path::spice {chain slew_ps load_ff corner} {
    set cond [conditions $chain $corner]
    set vdd [dict get $cond vdd]
    set derate [dict get $cond slew_derate_from_library]
    set jobs [lmap e {rise fall} {job $chain $e $slew_ps $load_ff $corner}]
    set meas [::swept::runner::run $jobs "check_path"]
    set out [dict create]
    foreach e {rise fall} j $jobs m $meas {
        set oe [out_edge $chain $e]
        set in0 [expr {$e eq "rise" ? 0.0 : $vdd}]
        set out0 [expr {$oe eq "rise" ? 0.0 : $vdd}]
        foreach {what got want} [list input [dict get $m v_in_initial] $in0 output [dict get $m v_out_initial] $out0] {
            if {abs($got - $want) > 0.1 * $vdd} {
                ::swept::fail PATH-7 "deck '[dict get $j name]': $what starts at $got V, expected $want V (operating point)"
            }
        }
        set d [expr {[dict get $m delay] / 1e-12}]
        set s [expr {[dict get $m in_slew] / 1e-12 / $derate}]
        set t [expr {[dict get $m transition] / 1e-12 / $derate}]
        if {$d <= 0 || $t <= 0} {
            ::swept::fail PATH-8 "deck '[dict get $j name]': delay $d ps, transition $t ps: not a path delay"
        }
        set arr [lmap k [node_names $chain] {expr {[dict get $m $k] / 1e-12}}]
        lappend arr $d
        dict set out $e [dict create out_edge $oe delay $d in_slew $s transition $t arrivals $arr]
    }
    return $out
}

# --- OpenSTA -----------------------------------------------------------------------

# STA Tcl that leaves, at each stage u1..uN, exactly the arc from the path's
# pin enabled (a conditional arc where several remain), disables the rest and
# prints SWEPT_ARC (or SWEPT_ERROR): shared by check_path and check_reg_path.
proc ::swept::path::sta_arc_selection {stages} {
    set L {}
    set pairs {}
    set i 0
    foreach s $stages {
        incr i
        lappend pairs u$i [dict get $s pin] [dict get $s out]
    }
    lappend L "set stages [list $pairs]"
    lappend L {foreach {inst pin out} $stages {
  set live {}
  set edges [get_timing_edges -to [get_pins $inst/$out]]
  foreach e $edges {
    if {[get_full_name [$e from_pin]] eq "$inst/$pin" && ![$e is_disabled_constant]} {
      lappend live $e
    }
  }
  if {[llength $live] > 1} {
    set live [lmap e $live {expr {[$e cond] ne "" ? $e : [continue]}}]
  }
  foreach e $edges {
    if {$e ni $live} { set_disable_timing $e }
  }
  if {[llength $live] != 1} {
    puts "SWEPT_ERROR $inst: [llength $live] arcs from $pin left enabled by case analysis"
  } else {
    puts "SWEPT_ARC $inst $pin [list [[lindex $live 0] cond]]"
  }
}}
    return $L
}

# Verilog of the same chain: kit cell names, kit pin names, nets in, n1.., out.
# Side inputs go to two primary inputs, tie0 and tie1, held by
# set_case_analysis (see sta_script for why constants are needed at all).
proc ::swept::path::verilog {chain {module swept_path}} {
    set stages [dict get $chain stages]
    set n [llength $stages]
    set L {}
    lappend L "// SWEPT path: [describe $chain]"
    lappend L "module $module (in, tie0, tie1, out);"
    lappend L "  input in;"
    lappend L "  input tie0;"
    lappend L "  input tie1;"
    lappend L "  output out;"
    for {set i 1} {$i < $n} {incr i} {
        lappend L "  wire [node $i $n];"
    }
    lappend L {*}[stage_instances $stages]
    lappend L "endmodule"
    return "[join $L \n]\n"
}

# The OpenSTA script.  Why constants, and why set_disable_timing:
# - A pin of a cell with several sensitising states (AOI21 B, OAI22 A1, MAJI,
#   XOR2) has one conditional arc ('when') per state and, for unate pins, a
#   default arc without 'when' that is a copy of the slowest state.  With the
#   side inputs free, OpenSTA takes the worst of all of them, not the state the
#   transistor chain is in.  set_case_analysis on tie0/tie1 lets OpenSTA's own
#   logic simulation evaluate each 'when' against the side-input values: arcs
#   whose 'when' is false, and the default arc once a 'when' holds, are
#   "disabled by constant".  Case analysis on ports rather than 1'b0/1'b1 in
#   the Verilog keeps the side values in one place (the script); both gave
#   the same arcs on sta 3.1.
# - sta_cond_default_arcs_enabled 0 is NOT used: OpenSTA 3.1 marks every arc
#   without 'when' of a cell that has conditional arcs anywhere as
#   "cond_default" (AOI21 A1, whose only arc has no 'when', went dark).
# - OpenSTA 3.1 still merges into a cell output's slew the slews of arcs that
#   case analysis disabled, and of arcs from the constant side inputs (seen:
#   AOI21 Y rise slew 16.5 ps from a false 'when' instead of 15.1 ps from the
#   true one), which then shifts every later stage.  So each stage keeps only
#   the edge(s) from its path pin that case analysis left live (preferring
#   the one with a 'when' over the default copy) and every other edge into
#   its output is set_disable_timing'd.  Exactly one must remain per stage,
#   else the script prints SWEPT_ERROR and the run fails.
# Slew and load here are in the Liberty's own units.
# LIBERTY is one file, or a list {corner file corner file ...}: then the
# script defines those OpenSTA corners, reads each file into its corner and
# reports every corner (results tagged with the corner name).
proc ::swept::path::sta_script {chain liberty vfile slew load {module swept_path}} {
    set L {}
    if {[llength $liberty] > 1} {
        set corners [dict keys $liberty]
        lappend L "define_corners [join $corners { }]"
        dict for {c lib} $liberty {
            lappend L "read_liberty -corner $c [list $lib]"
        }
    } else {
        set corners {""}
        lappend L "read_liberty [list [lindex $liberty 0]]"
    }
    lappend L "read_verilog [list $vfile]"
    lappend L "link_design $module"
    # Case analysis only where a stage has 'when' arcs to choose among: it
    # also disables an arc whose timing_sense contradicts the function under
    # the constants, which would hide a wrong timing_sense as a missing path
    # rather than show it as a wrong arrival.
    if {[llength [lmap st [dict get $chain stages] {expr {[dict get $st conditional] ? 1 : [continue]}}]]} {
        lappend L "set_case_analysis 0 \[get_ports tie0\]"
        lappend L "set_case_analysis 1 \[get_ports tie1\]"
    }
    lappend L "set_input_transition [::swept::decks::num $slew] \[get_ports in\]"
    lappend L "set_load [::swept::decks::num $load] \[get_ports out\]"
    lappend L {*}[sta_arc_selection [dict get $chain stages]]
    foreach c $corners {
        set copt [expr {$c eq "" ? "" : " -corner $c"}]
        set tag [expr {$c eq "" ? "" : "$c "}]
        foreach e {rise fall} {
            set oe [out_edge $chain $e]
            lappend L "report_checks -unconstrained$copt -${e}_from \[get_ports in\] -${oe}_to \[get_ports out\] -fields {slew cap} -digits 4"
            # The path is timed from the input edge to whichever output edge
            # STA finds (the logic's one unless a library says otherwise, e.g.
            # a wrong timing_sense): a wrong edge then shows as a wrong value.
            set ob [expr {$oe eq "rise" ? "fall" : "rise"}]
            lappend L "set oe $oe"
            lappend L "set ends \[find_timing_paths -unconstrained$copt -${e}_from \[get_ports in\] -${oe}_to \[get_ports out\]\]"
            lappend L "if {!\[llength \$ends\]} { set oe $ob; set ends \[find_timing_paths -unconstrained$copt -${e}_from \[get_ports in\] -${ob}_to \[get_ports out\]\] }"
            lappend L "if {\[llength \$ends\] != 1} {"
            lappend L "  puts \"SWEPT_ERROR no single path $e from in to out (\[llength \$ends\])\""
            lappend L "} else {"
            lappend L "  foreach p \[get_property \[lindex \$ends 0\] points\] {"
            lappend L "    puts \"SWEPT_POINT $tag$e \[get_full_name \[get_property \$p pin\]\] \[get_property \$p arrival\]\""
            lappend L "  }"
            lappend L "  set p \[lindex \[get_property \[lindex \$ends 0\] points\] end\]"
            # The port's slew property has no corner: reported for one corner only.
            set slew_expr [expr {$c eq "" ? "\[get_property \[get_ports out\] slew_max_\$oe\]" : "NA"}]
            lappend L "  puts \"SWEPT_RESULT $tag$e \$oe \[get_property \$p arrival\] $slew_expr\""
            lappend L "}"
        }
    }
    return "[join $L \n]\n"
}

# Write the chain's Verilog and the OpenSTA script for LIBS (one file, or a
# dict corner -> file) into a fresh folder.  Returns {dir script time_scale}.
proc ::swept::path::sta_prepare {chain libs slew_ps load_ff} {
    variable sta_count
    set files [expr {[llength $libs] > 1 ? [dict values $libs] : $libs}]
    foreach lib $files {
        if {![file readable $lib]} {
            ::swept::fail PATH-9 "Liberty file $lib does not exist"
        }
    }
    if {[auto_execok sta] eq ""} {
        ::swept::fail PATH-10 "sta (OpenSTA) not found on PATH"
    }
    set hdr [::swept::kit::header [file normalize [lindex $files 0]]]
    set ts [dict get $hdr time_scale]
    set cs [dict get $hdr cap_scale]
    set dir [::swept::kit::work sta [pid].[incr sta_count]]
    file delete -force $dir
    file mkdir $dir
    set vfile [file join $dir path.v]
    set f [open $vfile w]
    puts -nonewline $f [verilog $chain]
    close $f
    if {[llength $libs] > 1} {
        set norm {}
        dict for {c lib} $libs { dict set norm $c [file normalize $lib] }
    } else {
        set norm [list [file normalize [lindex $libs 0]]]
    }
    set script [file join $dir sta.tcl]
    set f [open $script w]
    puts -nonewline $f [sta_script $chain $norm $vfile \
        [expr {$slew_ps * 1e-12 / $ts}] [expr {$load_ff * 1e-15 / $cs}]]
    close $f
    return [list $dir $script $ts]
}

# Time the chain with OpenSTA and LIBERTY.  Returns dict: rise/fall ->
# {out_edge delay transition} in ps, arcs (instance -> when used), warnings
# (lines starting Warning/Error that sta printed), log (sta's output).
proc ::swept::path::sta {chain liberty slew_ps load_ff} {
    lassign [sta_prepare $chain [list $liberty] $slew_ps $load_ff] dir script ts
    set rc 0
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} log opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
        if {$rc eq ""} { set rc 1 }
    }
    set res [dict create warnings {} arcs {} log $log]
    set problems {}
    foreach line [split $log \n] {
        if {[regexp {^(Warning|Error)} $line]} {
            dict lappend res warnings $line
        }
        if {[regexp {^Error} $line]} { lappend problems $line }
        if {[regexp {^SWEPT_ERROR (.*)$} $line - msg]} { lappend problems $msg }
        if {[regexp {^SWEPT_ARC (\S+) (\S+) (.*)$} $line - inst pin when]} {
            dict set res arcs $inst [lindex $when 0]
        }
        if {[regexp {^SWEPT_POINT (\S+) (\S+) (\S+)$} $line - e pin a]} {
            set point($e,$pin) [expr {$a * $ts / 1e-12}]
        }
        if {[regexp {^SWEPT_RESULT (\S+) (\S+) (\S+) (\S+)$} $line - e oe a s]} {
            dict set res $e [dict create out_edge $oe delay [expr {$a * $ts / 1e-12}] \
                transition [expr {$s * $ts / 1e-12}]]
        }
    }
    if {$rc != 0} { lappend problems "sta exit status $rc" }
    foreach e {rise fall} {
        if {![dict exists $res $e] && ![llength $problems]} {
            lappend problems "no $e result printed"
        }
    }
    # Arrival at each stage output (the last one is the path delay).
    foreach e {rise fall} {
        if {![dict exists $res $e]} continue
        set arr {}
        set i 0
        foreach st [dict get $chain stages] {
            incr i
            set k $e,u$i/[dict get $st out]
            if {![info exists point($k)]} {
                lappend problems "no arrival printed for u$i/[dict get $st out] ($e)"
                break
            }
            lappend arr $point($k)
        }
        dict set res $e arrivals $arr
    }
    if {[llength $problems]} {
        ::swept::fail PATH-11 "OpenSTA run $script: [join $problems {; }]"
    }
    if {![info exists ::swept::runner::opt(keep)] || !$::swept::runner::opt(keep)} {
        file delete -force $dir
    }
    return $res
}

# SDF round trip of the timed path: OpenSTA writes the path's SDF
# (write_sdf), a second OpenSTA run reads it back (read_sdf) over the same
# netlist and library; both must print no Warning/Error line and time the
# path to the same arrivals.  Returns dict: sdf (file text), warnings,
# arrivals_lib, arrivals_sdf (rise/fall delays, library time units).
proc ::swept::path::sdf_roundtrip {chain liberty slew_ps load_ff} {
    lassign [sta_prepare $chain [list $liberty] $slew_ps $load_ff] dir script ts
    set f [open $script]
    set base [read $f]
    close $f
    set sdf [file join $dir path.sdf]
    set w [file join $dir write.tcl]
    ::swept::write_text $w "$base\nwrite_sdf -digits 4 [list $sdf]\n"
    set r [file join $dir read.tcl]
    set i [string first "\nset stages " $base]
    ::swept::write_text $r "[string range $base 0 $i]read_sdf [list $sdf]\n[string range $base [expr {$i + 1}] end]"
    set res [dict create warnings {}]
    foreach {tag sc} [list lib $w sdf $r] {
        if {[catch {exec sta -no_init -no_splash -exit $sc 2>@1} log]} {
            ::swept::fail PATH-11 "OpenSTA run $sc failed: $log"
        }
        foreach line [split $log \n] {
            if {[regexp {^(Warning|Error)} $line] || [regexp {^SWEPT_ERROR} $line]} { dict lappend res warnings "$tag: $line" }
            if {[regexp {^SWEPT_RESULT (\S+) (\S+) (\S+) (\S+)$} $line - e oe a -]} {
                dict set res arrivals_$tag $e [expr {$a * $ts / 1e-12}]
            }
        }
    }
    if {![file exists $sdf]} { ::swept::fail PATH-12 "OpenSTA wrote no SDF ($w)" }
    set f [open $sdf]
    dict set res sdf [read $f]
    close $f
    file delete -force $dir
    return $res
}

# Time CHAIN in several OpenSTA corners at once (define_corners, one Liberty
# per corner).  LIBS: dict corner -> Liberty file.  Returns dict corner ->
# {rise delay fall delay} in ps, plus key warnings (Warning/Error lines).
proc ::swept::path::sta_corners {chain libs slew_ps load_ff} {
    lassign [sta_prepare $chain $libs $slew_ps $load_ff] dir script ts
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} log]} {
        ::swept::fail PATH-11 "OpenSTA run $script failed: $log"
    }
    set res [dict create warnings {}]
    set problems {}
    foreach line [split $log \n] {
        if {[regexp {^(Warning|Error)} $line]} { dict lappend res warnings $line }
        if {[regexp {^SWEPT_ERROR (.*)$} $line - msg]} { lappend problems $msg }
        if {[regexp {^SWEPT_RESULT (\S+) (\S+) (\S+) (\S+) (\S+)$} $line - c e oe a -]} {
            dict set res $c $e [expr {$a * $ts / 1e-12}]
        }
    }
    dict for {c lib} $libs {
        foreach e {rise fall} {
            if {![dict exists $res $c $e]} { lappend problems "no $e result for corner $c" }
        }
    }
    if {[llength $problems]} {
        ::swept::fail PATH-11 "OpenSTA run $script: [join $problems {; }]"
    }
    file delete -force $dir
    return $res
}

# --- both, compared ---------------------------------------------------------------

# Time CHAIN both ways.  Returns dict: chain (description), slew, load, sta
# (the sta result), rows: list of {edge out_edge sta spice error} with error
# = (sta - spice) / spice.
proc ::swept::path::compare {chain liberty slew_ps load_ff corner} {
    if {![file readable $liberty]} {
        ::swept::fail PATH-9 "Liberty file $liberty does not exist"
    }
    set sp [spice $chain $slew_ps $load_ff $corner]
    set st [sta $chain $liberty $slew_ps $load_ff]
    set rows {}
    foreach e {rise fall} {
        set a [dict get $st $e delay]
        set b [dict get $sp $e delay]
        lappend rows [dict create edge $e out_edge [dict get $sp $e out_edge] sta_out_edge [dict get $st $e out_edge] sta $a spice $b \
            error [expr {($a - $b) / $b}] sta_transition [dict get $st $e transition] \
            spice_transition [dict get $sp $e transition] spice_in_slew [dict get $sp $e in_slew]]
    }
    return [dict create chain [describe $chain] slew $slew_ps load $load_ff sta $st spice $sp rows $rows]
}

proc ::swept::path::table {res} {
    set L {}
    lappend L "path: [dict get $res chain]"
    lappend L [format "input slew %g ps, load %g fF" [dict get $res slew] [dict get $res load]]
    lappend L [format "%-10s %10s %10s %8s %12s %12s" edge "STA ps" "ngspice ps" "error %" "STA tr ps" "spice tr ps"]
    foreach r [dict get $res rows] {
        lappend L [format "%-10s %10.2f %10.2f %+8.2f %12.2f %12.2f%s" \
            "[dict get $r edge]->[dict get $r out_edge]" [dict get $r sta] [dict get $r spice] \
            [expr {100.0 * [dict get $r error]}] [dict get $r sta_transition] [dict get $r spice_transition] \
            [expr {[dict get $r sta_out_edge] ne [dict get $r out_edge] ? "  (STA times the output [dict get $r sta_out_edge])" : ""}]]
    }
    foreach w [dict get $res sta warnings] {
        lappend L "sta: $w"
    }
    return "[join $L \n]\n"
}

# Stage by stage: arrival at each stage output, STA and ngspice, for one edge.
proc ::swept::path::stage_table {chain res} {
    set L {}
    foreach e {rise fall} {
        lappend L [format "%-4s %-28s %9s %9s %9s %9s" $e stage "STA arr" "spice arr" "STA stg" "spice stg"]
        set pa 0.0
        set pb 0.0
        foreach st [dict get $chain stages] a [dict get $res sta $e arrivals] b [dict get $res spice $e arrivals] {
            set sv {}
            dict for {p v} [dict get $st side] { lappend sv $p=$v }
            lappend L [format "     %-28s %9.2f %9.2f %9.2f %9.2f" "[dict get $st kind]/[dict get $st pin]([join $sv ,])" \
                $a $b [expr {$a - $pa}] [expr {$b - $pb}]]
            set pa $a
            set pb $b
        }
    }
    return "[join $L \n]\n"
}

# --- user command ------------------------------------------------------------------

::swept::define_cmd_args check_path {-liberty file -cells {stages} [-flavour R|L|SL] [-netlist extracted|plain]\
 [-corner name] [-slew ps] [-load fF]}
proc check_path {args} {
    ::swept::parse_key_args check_path args keys {-liberty -cells -flavour -netlist -corner -slew -load}
    ::swept::check_positional check_path $args 0 0
    foreach k {-liberty -cells} {
        if {![info exists keys($k)]} {
            ::swept::fail CMD-1 "check_path: $k is required. Usage: [::swept::usage check_path]"
        }
    }
    set flavour [expr {[info exists keys(-flavour)] ? $keys(-flavour) : "R"}]
    ::swept::check_oneof check_path -flavour $flavour {R L SL}
    set netlist [expr {[info exists keys(-netlist)] ? $keys(-netlist) : "extracted"}]
    ::swept::check_oneof check_path -netlist $netlist {extracted plain}
    set slew [expr {[info exists keys(-slew)] ? [::swept::check_positive check_path -slew $keys(-slew) ps] : 20}]
    set load [expr {[info exists keys(-load)] ? [::swept::check_positive check_path -load $keys(-load) fF] : 4}]
    set corners [::swept::corners_or_default [expr {[info exists keys(-corner)] ? $keys(-corner) : ""}]]
    if {[llength $corners] != 1} {
        ::swept::fail CMD-9 "check_path: several corners ([join $corners {, }]); choose one with -corner"
    }
    set chain [::swept::path::chain $keys(-cells) $flavour $netlist]
    set res [::swept::path::compare $chain $keys(-liberty) $slew $load [lindex $corners 0]]
    puts -nonewline [::swept::path::table $res]
    return $res
}

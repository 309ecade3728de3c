# Cone room: plays a gate-level netlist back in ngspice (templates/cone.sp,
# built from the same Verilog the surrogate reads, with the kit's extracted
# cells) under the same stimulus, and measures the pulse on every net of the
# site's fanout cone, so that the surrogate can be checked against SPICE.
# Times in library units (ps) at this room's interface.

namespace eval ::swept::cone {
    # Crossings of VDD/2 measured per net: up to two pulses.
    variable max_cross 4
}

# SPICE node name of a net (Verilog names may hold [ ] . \ etc.).
proc ::swept::cone::node {index} { return "w$index" }

# The trapezoid of a -width SITE as PWL text starting at T_START (s), from
# the net's DC value (DCV) and the header's slew thresholds (COND); and its
# width in seconds.  Shared by the playback and the waveform model.
proc ::swept::cone::site_pwl {site dcv cond t_start} {
    set ts [dict get $cond time_scale]
    set vdd [dict get $cond vdd]
    set lo [dict get $cond slew_lower_threshold_pct_rise]
    set hi [dict get $cond slew_upper_threshold_pct_rise]
    set r [expr {[dict get $site edge] * $ts * [dict get $cond slew_derate_from_library] / (($hi - $lo) / 100.0)}]
    set w [expr {[dict get $site width] * $ts}]
    set v0 [expr {[dict get $dcv [dict get $site net]] ? $vdd : 0.0}]
    set v1 [expr {$vdd - $v0}]
    return [list [::swept::setchar::pwl $v0 $v1 [expr {$t_start + $r / 2.0}] $w $r] $w]
}

# A strike SITE's double exponential in seconds and amperes (TS: the
# library time unit): {I0 tau_rise tau_fall strike}, Q = I0 (tau_fall -
# tau_rise).  Shared by the playback and the waveform model.
proc ::swept::cone::strike_current {site ts} {
    set st [::swept::qcrit::strike [dict get $site strike]]
    set taur [expr {[dict get $st tau_rise] * $ts}]
    set tauf [expr {[dict get $st tau_fall] * $ts}]
    set q [expr {[dict get $site charge] * 1e-15}]
    return [list [expr {$q / ($tauf - $taur)}] $taur $tauf $st]
}

# Window after the stimulus (library time units): an upper bound on the
# cone's path delay from NET, every stage at its slowest arc under the
# slowest edge of the SET sweeps.  Shared by the playback and the waveform
# model, so that both look at the same span.
proc ::swept::cone::window {nl net data corner} {
    set insts [dict get $nl insts]
    set smax [lindex [::swept::setchar::slews $corner] end]
    set arr [dict create $net 0.0]
    foreach inst [::swept::netlist::cone $nl $net] {
        set d [dict get $insts $inst]
        set a 0.0
        foreach p [dict get $d inputs] {
            set n [dict get $d pins $p]
            if {[dict exists $arr $n]} { set a [expr {max($a, [dict get $arr $n])}] }
        }
        set fl [dict get $d flavour]
        set cl [expr {max([::swept::surrogate::net_load $nl $data [dict get $d out_net] rise], [::swept::surrogate::net_load $nl $data [dict get $d out_net] fall])}]
        set dm 0.0
        dict for {k arc} [dict get $data $fl lib [dict get $d type] arcs] {
            foreach kind {cell_rise cell_fall} {
                set dm [expr {max($dm, [::swept::surrogate::lookup2 [dict get $arc tables $kind] $smax $cl])}]
            }
        }
        dict set arr [dict get $d out_net] [expr {$a + $dm}]
    }
    return [tcl::mathfunc::max {*}[dict values $arr]]
}

# Rendered deck as a runner job.  SITE as for the surrogate; DCV: DC values.
# MAXC: crossings measured per net (default max_cross; a node struck at
# 10 qcrit kicks its readers' outputs more than twice).
proc ::swept::cone::job {nl dcv site corner data {maxc ""}} {
    set max_cross [expr {$maxc ne "" ? $maxc : $::swept::cone::max_cross}]
    set c [::swept::kit::corner $corner]
    set insts [dict get $nl insts]
    set first [lindex [dict keys $insts] 0]
    set fl0 [dict get $insts $first flavour]
    set hdr [::swept::kit::header [::swept::kit::lib_file_of [dict get $insts $first type] $fl0 [dict get $c models]]]
    set cond [dict merge $hdr $c]
    set vdd [dict get $cond vdd]
    set ts [dict get $cond time_scale]
    set num ::swept::decks::num
    # Node names.
    set idx [dict create]
    set i 0
    foreach n [lsort [dict keys [dict get $nl nets]]] {
        if {$n in {1'b0 1'b1}} continue
        dict set idx $n [incr i]
    }
    set nodeof {{n} {
        upvar 1 idx idx
        if {$n eq "1'b0"} { return vss }
        if {$n eq "1'b1"} { return vdd }
        return [::swept::cone::node [dict get $idx $n]]
    }}
    # Cell subcircuits (once per type).
    set netlists {}
    set flavours {}
    foreach type [lsort -unique [lmap {i d} $insts {dict get $d type}]] {
        lassign [::swept::netlist::split_type $type] kind fl
        lappend netlists [::swept::kit::cell_netlist $type $fl extracted]
        lappend flavours $fl
    }
    set lines {}
    foreach i [lsort -dictionary [dict keys $insts]] {
        set d [dict get $insts $i]
        lassign [::swept::netlist::split_type [dict get $d type]] kind fl
        set nets [dict create]
        dict for {p n} [dict get $d pins] { dict set nets $p [apply $nodeof $n] }
        set nodes [::swept::kit::port_nodes [dict get $d type] [::swept::kit::ports [dict get $d type] $fl extracted] $nets {}]
        lappend lines "X[regsub -all {[^A-Za-z0-9_]} $i _]_[incr k] [join $nodes { }] [dict get $d type]"
    }
    set net [dict get $site net]
    set t_start 20e-12
    set inputs {}
    foreach n [dict get $nl inputs] {
        if {$n eq $net && [dict exists $site width]} continue
        lappend inputs "VIN[dict get $idx $n] [apply $nodeof $n] 0 [expr {[dict get $dcv $n] ? [$num $vdd] : 0}]"
    }
    if {[dict exists $site width]} {
        lassign [site_pwl $site $dcv $cond $t_start] pwl w
        set stim "VSITE [apply $nodeof $net] 0 PWL($pwl)"
        set stext "[dict get $site polarity] pulse of width [dict get $site width] at VDD/2, edge [dict get $site edge] (10-90 %)"
        # Measured on a 20-stage NAND3/NOR3 chain: crossings at 0.5 ps agree
        # with 0.25 ps within 0.01 ps (1 ps: 0.03 ps) in 60 % of the time.
        set tmax 0.5e-12
        set span $w
    } else {
        lassign [strike_current $site $ts] i0 taur tauf st
        set high [dict get $dcv $net]
        set nd [apply $nodeof $net]
        set from [expr {$high ? $nd : "0"}]
        set to [expr {$high ? "0" : $nd}]
        set stim "ISTRIKE $from strike EXP(0 [$num $i0] [$num $t_start] [$num $taur] [$num $t_start] [$num $tauf])\nVSENSE strike $to 0"
        set stext "strike [dict get $site strike] (tau [dict get $st tau_a]/[dict get $st tau_b]) of [dict get $site charge] fC, driving the node [expr {$high ? "down" : "up"}]"
        set tmax [expr {min($taur / 10.0, 0.25e-12)}]
        set span [expr {25 * $tauf}]
    }
    set bound [window $nl $net $data $corner]
    set tstop [expr {$t_start + $span + 2.0 * $bound * $ts + 100e-12}]
    # Measurements: the site and every net of the cone.
    set cone [::swept::netlist::cone $nl $net]
    set mnets [concat [list $net] [lmap i $cone {dict get $insts $i out_net}]]
    set vh [$num [expr {$vdd / 2.0}]]
    set dcm {}
    set crm {}
    set optional {}
    set expect {}
    foreach n $mnets {
        set j [dict get $idx $n]
        lappend dcm ".meas tran v0_$j FIND v([apply $nodeof $n]) AT=[$num [expr {$t_start / 2.0}]]"
        lappend expect v0_$j
        for {set x 1} {$x <= $max_cross} {incr x} {
            lappend crm ".meas tran c${j}_$x WHEN v([apply $nodeof $n])=$vh CROSS=$x"
            lappend optional c${j}_$x
        }
    }
    set models [::swept::kit::model_file [dict get $c models]]
    set values [dict create TOP [dict get $nl top] VERILOG [file tail [dict get $nl file]] \
        FLAVOURS [join [lsort -unique $flavours] /] NINST [dict size $insts] SITE $net STIMULUS_TEXT $stext \
        CORNER $corner VDD [$num $vdd] TEMP [$num [dict get $c temp]] DEPENDS [::swept::runner::depends $models] \
        MODELS $models NETLISTS [join $netlists \n] INPUTS [expr {[llength $inputs] ? [join $inputs \n] : "* (none)"}] \
        INSTANCES [join $lines \n] STIMULUS $stim TSTEP [$num $tmax] TSTOP [$num $tstop] TMAX [$num $tmax] \
        DC_MEAS [join $dcm \n] CROSS_MEAS [join $crm \n]]
    set name "cone [dict get $nl top] site $net [expr {[dict exists $site width] ? "[dict get $site polarity] width=[dict get $site width] edge=[dict get $site edge]" : "strike=[dict get $site strike] Q=[dict get $site charge]fC"}] \[$corner\]"
    # Wall-clock limit: a whole netlist runs for many cell-decks' time (a
    # 20-stage NAND3/NOR3 chain at 0.5 ps: 43-73 s on a loaded machine).
    return [dict create name $name text [::swept::decks::render cone.sp $values] expect $expect optional $optional timeout 1800 \
        idx $idx mnets $mnets tstop $tstop ts $ts vdd $vdd t_start $t_start max_cross $max_cross]
}

# Pulses measured on each net: dict net -> {width (widest) t_lead (of the
# first pulse, from the site's leading crossing) pulses crossings}.
proc ::swept::cone::measured {job meas dcv} {
    set max_cross [dict get $job max_cross]
    set ts [dict get $job ts]
    set vdd [dict get $job vdd]
    set out [dict create]
    set site [lindex [dict get $job mnets] 0]
    set t_site ""
    foreach n [dict get $job mnets] {
        set j [dict get $job idx $n]
        set v0 [dict get $meas v0_$j]
        set want [expr {[dict get $dcv $n] ? $vdd : 0.0}]
        if {abs($v0 - $want) > 0.1 * $vdd} {
            ::swept::fail CONE-1 "deck '[dict get $job name]': net $n starts at $v0 V, its logic value is [dict get $dcv $n] (operating point)"
        }
        set cr {}
        for {set x 1} {$x <= $max_cross} {incr x} {
            if {[dict exists $meas c${j}_$x]} { lappend cr [dict get $meas c${j}_$x] }
        }
        if {[llength $cr] % 2} {
            ::swept::fail CONE-2 "deck '[dict get $job name]': net $n crossed VDD/2 [llength $cr] times and did not return in the window"
        }
        if {[llength $cr] == $max_cross} {
            ::swept::fail CONE-3 "deck '[dict get $job name]': net $n crossed VDD/2 $max_cross times (more pulses than measured)"
        }
        if {[llength $cr] && [lindex $cr end] > 0.9 * [dict get $job tstop]} {
            ::swept::fail CONE-4 "deck '[dict get $job name]': net $n crossed VDD/2 at the end of the window"
        }
        set w 0.0
        foreach {a b} $cr { set w [expr {max($w, ($b - $a) / $ts)}] }
        if {$n eq $site && [llength $cr]} { set t_site [lindex $cr 0] }
        dict set out $n [dict create width $w pulses [expr {[llength $cr] / 2}] crossings $cr]
    }
    dict for {n d} $out {
        set cr [dict get $d crossings]
        if {[llength $cr] && $t_site ne ""} {
            dict set out $n t_lead [expr {([lindex $cr 0] - $t_site) / $ts}]
        }
    }
    return $out
}

# Surrogate and ngspice on the same netlist and stimulus (a parsed
# propagate_set command result RES).  Returns RES with rows extended by
# width_sim_ps, t_lead_sim_ps, pulses_sim.
proc ::swept::cone::compare {res} {
    set job [job [dict get $res nl] [dict get $res dc] [dict get $res site] [dict get $res corner] [dict get $res data]]
    set m [lindex [::swept::runner::run [list $job] "cone playback"] 0]
    set sim [measured $job $m [dict get $res dc]]
    set rows {}
    foreach r [dict get $res rows] {
        set n [dict get $r net]
        dict set r width_sim_ps [dict get $sim $n width]
        dict set r pulses_sim [dict get $sim $n pulses]
        if {[dict exists $sim $n t_lead]} { dict set r t_lead_sim_ps [dict get $sim $n t_lead] }
        lappend rows $r
    }
    dict set res rows $rows
    dict set res deck [dict get $job name]
    return $res
}

proc ::swept::cone::table {res} {
    set L {}
    lappend L [format "%-10s %-22s %5s %-4s %-8s %8s %8s %9s %9s %9s %8s %8s" net cell stage pol region tp_ps dt_ps w_in_ps w_model w_sim err_ps "err_%"]
    foreach r [dict get $res rows] {
        set wm [dict get $r width_ps]
        set ws [dict get $r width_sim_ps]
        set e [expr {$wm - $ws}]
        set ep [expr {$ws > 0 ? [format %+.1f [expr {100.0 * $e / $ws}]] : "-"}]
        set f {{v} {expr {[string is double -strict $v] ? [format %.2f $v] : $v}}}
        lappend L [format "%-10s %-22s %5s %-4s %-8s %8s %8s %9s %9.2f %9.2f %+8.2f %8s" [dict get $r net] [dict get $r cell] \
            [dict get $r stage] [dict get $r polarity] [dict get $r region] [apply $f [dict get $r tp_ps]] [apply $f [dict get $r dt_ps]] \
            [apply $f [dict get $r width_in_ps]] $wm $ws $e $ep]
    }
    return "[join $L \n]\n"
}

# --- user command ------------------------------------------------------------------------

::swept::define_cmd_args check_set {-verilog file -top module -corner name -site net\
    (-width ps -polarity rise|fall [-edge ps] | -strike name -charge fC) [-values {net 0|1 ...}]\
    [-model waveform|transfer|paper] [-tsv file]}
proc check_set {args} {
    set res [::swept::surrogate::command check_set $args]
    set res [::swept::cone::compare $res]
    puts -nonewline [::swept::cone::table $res]
    return $res
}

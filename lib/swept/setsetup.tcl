# SET-aware effective setup (Hass/Gambles): a pulse of width T_SET that can
# reach a flop's data input costs about 3 x T_SET of setup time.  Every
# combinational cell output (or the listed sites) is struck; the surrogate
# carries each pulse to the flops' data inputs (never ngspice); each flop
# gets the widest pulse that reaches it, the site it came from, 3 x T_SET,
# and its own characterised setup time from SWEPT's Liberty beside it.

namespace eval ::swept::setsetup {
    # Defaults (stated in the usage): the default strike at 5 fC, the clock
    # edge of the flops' own setup lookups, the model.
    variable charge 5.0
    variable clock_slew 20.0
    variable model transfer
}

# Run every site.  Returns dict: flops (dict inst -> {t_set site data_net
# s_trail}), sites, us (surrogate time), per_site (site -> widest at any flop).
proc ::swept::setsetup::run {nl dcv data sites site_of model} {
    set flops [::swept::netlist::flops $nl]
    set best [dict create]
    dict for {f d} $flops { dict set best $f [dict create t_set 0.0 site - data_net [dict get $d data_net] s_trail 0.0] }
    set t0 [clock microseconds]
    foreach net $sites {
        set rows [::swept::surrogate::propagate $nl $dcv $data $model [dict merge [{*}$site_of $net] {allow_empty 1}]]
        set byn [dict create]
        foreach r $rows { dict set byn [dict get $r net] $r }
        dict for {f d} $flops {
            set dn [dict get $d data_net]
            if {![dict exists $byn $dn]} continue
            set r [dict get $byn $dn]
            set w [dict get $r width_ps]
            if {$w > [dict get $best $f t_set]} {
                dict set best $f [dict create t_set $w site $net data_net $dn \
                    s_trail [expr {[dict exists $r s_trail_ps] ? [dict get $r s_trail_ps] : 0.0}]]
            }
        }
    }
    return [dict create flops $best sites $sites us [expr {[clock microseconds] - $t0}]]
}

# The flop's own setup time (library units) at data slew D_SLEW and clock
# slew CLK_SLEW: the larger of its rise and fall setup constraints.
proc ::swept::setsetup::own_setup {libfile cell d_slew clk_slew} {
    set v {}
    foreach e {rise fall} {
        lappend v [::swept::seq::constraint_at $libfile $cell setup $e $d_slew $clk_slew]
    }
    return [tcl::mathfunc::max {*}$v]
}

proc ::swept::setsetup::text {nl res data corner head clk_slew} {
    set flops [::swept::netlist::flops $nl]
    set rows {}
    set notes {}
    dict for {f b} [dict get $res flops] {
        set d [dict get $flops $f]
        lassign [::swept::netlist::split_type [dict get $d type]] kind fl
        set s [expr {[dict get $b s_trail] > 0 ? [dict get $b s_trail] : $clk_slew}]
        # (a flop left out of the library for its setup and hold tables:
        # surrogate::prepare; its setup is not reported)
        if {[dict exists $data $fl lib [dict get $d type] left_out]} {
            set own "left out"
            lappend notes "[dict get $d type]: setup not judged, the flop is left out of SWEPT's library ([dict get $data $fl lib [dict get $d type] left_out] against the kit; UNMET.md leftout-flop-constraints)"
        } else {
            set own [own_setup [dict get $data $fl lib_file] [dict get $d type] $s $clk_slew]
        }
        lappend rows [list $f [dict get $d data_net] [dict get $b t_set] [dict get $b site] $own]
    }
    set rows [lsort -real -decreasing -index 2 $rows]
    set L $head
    foreach n [lsort -unique $notes] { lappend L $n }
    lappend L [format "%-14s %-12s %9s %-12s %14s %11s" flop D T_SET_ps site eff_setup_ps setup_ps]
    foreach r $rows {
        lassign $r f dn t site own
        lappend L [format "%-14s %-12s %9.2f %-12s %14.2f %11s" $f $dn $t $site [expr {3 * $t}] \
            [expr {[string is double -strict $own] ? [format %.2f $own] : $own}]]
    }
    set w [lindex $rows 0]
    lappend L [format "design: %d flops, %d sites, widest T_SET %.2f ps (flop %s from %s), effective setup %.2f ps; surrogate %.3f s" \
        [llength $rows] [llength [dict get $res sites]] [lindex $w 2] [lindex $w 0] [lindex $w 3] [expr {3 * [lindex $w 2]}] \
        [expr {[dict get $res us] / 1e6}]]
    return "[join $L \n]\n"
}

# --- user command ----------------------------------------------------------------------

::swept::define_cmd_args report_set_setup {-verilog file -top module [-corner name]\
    [-strike name -charge fC | -width ps [-edge ps]] [-sites {nets}] [-values {net 0|1 ...}]\
    [-state {flop 0|1 ...}] [-model transfer|paper] [-clock_slew ps] [-file report]}
proc report_set_setup {args} {
    set cmd report_set_setup
    ::swept::parse_key_args $cmd args keys {-verilog -top -corner -strike -charge -width -edge -sites -values -state -model -clock_slew -file}
    ::swept::check_positional $cmd $args 0 0
    foreach k {-verilog -top} {
        if {![info exists keys($k)]} { ::swept::fail CMD-1 "$cmd: $k is required. Usage: [::swept::usage $cmd]" }
    }
    if {[info exists keys(-width)] && ([info exists keys(-strike)] || [info exists keys(-charge)])} {
        ::swept::fail CMD-1 "$cmd: give -width or -strike/-charge, not both. Usage: [::swept::usage $cmd]"
    }
    set corners [::swept::corners_or_default [expr {[info exists keys(-corner)] ? $keys(-corner) : ""}]]
    if {[llength $corners] != 1} {
        ::swept::fail CMD-9 "$cmd: several corners ([join $corners {, }]); choose one with -corner"
    }
    set corner [lindex $corners 0]
    set model [expr {[info exists keys(-model)] ? $keys(-model) : $::swept::setsetup::model}]
    ::swept::check_oneof $cmd -model $model $::swept::surrogate::models
    set clk_slew [expr {[info exists keys(-clock_slew)] ? [::swept::check_float $cmd -clock_slew $keys(-clock_slew)] : $::swept::setsetup::clock_slew}]
    set nl [::swept::netlist::read $keys(-verilog) $keys(-top)]
    # DC: free inputs at 0 and flops holding 0 (the reset state) unless given.
    set vals [dict create]
    foreach n [dict get $nl inputs] { dict set vals $n 0 }
    foreach {n v} [expr {[info exists keys(-values)] ? $keys(-values) : {}}] {
        if {$v ni {0 1}} { ::swept::fail CMD-4 "$cmd: -values: $n must be 0 or 1, got '$v'" }
        dict set vals [::swept::netlist::net $nl $n] $v
    }
    set flops [::swept::netlist::flops $nl]
    if {![dict size $flops]} { ::swept::fail SSU-1 "$cmd: [dict get $nl top] has no flip-flop" }
    set state [dict create]
    dict for {f d} $flops {
        # Holding 0: the output's value for a stored 0 (QN: 1).
        set cell [::swept::netlist::cell_info [dict get $d type] [lindex [::swept::netlist::split_type [dict get $d type]] 1]]
        dict set state $f [lindex [dict get $cell next] 0]
    }
    foreach {f v} [expr {[info exists keys(-state)] ? $keys(-state) : {}}] {
        if {![dict exists $flops $f]} { ::swept::fail SSU-2 "$cmd: -state: $f is not a flop of [dict get $nl top]" }
        dict set state $f $v
    }
    set dcv [::swept::netlist::dc $nl $vals $state]
    # Sites: every combinational cell output, or the nets given.
    if {[info exists keys(-sites)]} {
        set sites [lmap n $keys(-sites) {::swept::netlist::net $nl $n}]
    } else {
        set sites {}
        dict for {i d} [dict get $nl insts] {
            if {![::swept::netlist::is_seq $d]} { lappend sites [dict get $d out_net] }
        }
        set sites [lsort -unique $sites]
    }
    if {[info exists keys(-width)]} {
        set w [::swept::check_float $cmd -width $keys(-width)]
        set e [expr {[info exists keys(-edge)] ? [::swept::check_float $cmd -edge $keys(-edge)] : 5.0}]
        if {$w <= 0 || $e <= 0} { ::swept::fail CMD-4 "$cmd: -width and -edge must be positive" }
        set strikes finfet7
        set site_of [list apply {{dcv w e net} {
            dict create net $net width $w edge $e polarity [expr {[dict get $dcv $net] ? "fall" : "rise"}] any 1
        }} $dcv $w $e]
        set what "a pulse of $w ps (edge $e ps) at each site"
    } else {
        set sn [expr {[info exists keys(-strike)] ? $keys(-strike) : "finfet7"}]
        set q [expr {[info exists keys(-charge)] ? [::swept::check_float $cmd -charge $keys(-charge)] : $::swept::setsetup::charge}]
        if {$q <= 0} { ::swept::fail CMD-4 "$cmd: -charge must be positive" }
        set strikes [list $sn]
        set site_of [list apply {{sn q net} {dict create net $net strike $sn charge $q}} $sn $q]
        set what "strike $sn of $q fC at each site"
    }
    set data [::swept::surrogate::prepare $nl $corner $strikes]
    set res [::swept::setsetup::run $nl $dcv $data $sites $site_of $model]
    set head [list "report_set_setup [dict get $nl file] top [dict get $nl top] corner $corner, $what, model $model" \
        "T_SET: the widest pulse reaching the flop's D (VDD/2); effective setup = 3 x T_SET (Hass/Gambles); setup_ps: the flop's own setup" \
        "(larger of rise/fall) at the pulse's trailing slew and a $clk_slew ps clock.  Inputs at 0 and flops holding 0 unless given."]
    set text [::swept::setsetup::text $nl $res $data $corner $head $clk_slew]
    if {[info exists keys(-file)]} { ::swept::write_text $keys(-file) $text }
    puts -nonewline $text
    return $res
}

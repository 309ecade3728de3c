# SWEPT: a cell characteriser for the ASAP7 kit.  `package require swept`
# gives the user commands below in the global namespace, the way `sta` gives
# its own.  Data flows one way: definitions -> decks -> runs -> measurements
# -> tables -> writers.

package require Tcl 8.6
package provide swept 0.1

namespace eval ::swept {
    # Default reduced supply: a low-voltage sensor rail.
    variable reduced_vdd 0.5
    variable home [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach f {cmd gates liberty_read kit logic decks measure runner search arcs seq qcrit setchar netlist liberty_write edge_tables set_tables csm ccsn wave surrogate cone setproof balance setsetup interp report tools path} {
    source [file join [file dirname [info script]] $f.tcl]
}
unset f

# --- user commands -----------------------------------------------------------------

::swept::define_cmd_args read_kit {[-pdk dir] [-liberty dir] [-lef dir] [-work dir]}
proc read_kit {args} {
    ::swept::parse_key_args read_kit args keys {-pdk -liberty -lef -work}
    ::swept::check_positional read_kit $args 0 0
    set pdk [expr {[info exists keys(-pdk)] ? $keys(-pdk) : [::swept::env_path PDK_ROOT asap7]}]
    set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    set lib [expr {[info exists keys(-liberty)] ? $keys(-liberty) : "$flow/platforms/asap7/lib/NLDM"}]
    set lef [expr {[info exists keys(-lef)] ? $keys(-lef) : "$flow/platforms/asap7/lef"}]
    set work [expr {[info exists keys(-work)] ? $keys(-work) : [::swept::default_work]}]
    ::swept::kit::read_kit $pdk $lib $lef $work
    return
}

# -reduced: a low-voltage sensor supply (0.5 V unless -vdd says otherwise) at
# the corner's own temperature.
::swept::define_cmd_args define_corner {name -models TT|FF|SS [-vdd volts] [-temp celsius] [-reduced]}
proc define_corner {args} {
    ::swept::parse_key_args define_corner args keys {-models -vdd -temp} flags {-reduced}
    ::swept::check_positional define_corner $args 1 1
    if {![info exists keys(-models)]} {
        ::swept::fail CMD-1 "define_corner: -models is required. Usage: [::swept::usage define_corner]"
    }
    ::swept::check_oneof define_corner -models $keys(-models) {TT FF SS}
    set vdd [expr {[info exists keys(-vdd)] ? [::swept::check_float define_corner -vdd $keys(-vdd)] : ""}]
    if {[info exists flags(-reduced)] && $vdd eq ""} {
        set vdd $::swept::reduced_vdd
    }
    if {$vdd ne "" && ($vdd <= 0.1 || $vdd > 1.0)} {
        ::swept::fail CMD-4 "define_corner: -vdd $vdd V is outside 0.1..1.0 V"
    }
    set temp [expr {[info exists keys(-temp)] ? [::swept::check_float define_corner -temp $keys(-temp)] : ""}]
    ::swept::kit::define_corner [lindex $args 0] $keys(-models) $vdd $temp
    return
}

::swept::define_cmd_args define_cell {name -flavour R|L|SL [-netlist extracted|plain] [-spice file]\
    [-max_slew time] [-max_load cap] [-max_constraint_slew time]}
proc define_cell {args} {
    ::swept::parse_key_args define_cell args keys {-flavour -netlist -spice -max_slew -max_load -max_constraint_slew}
    ::swept::check_positional define_cell $args 1 1
    if {![info exists keys(-flavour)]} {
        ::swept::fail CMD-1 "define_cell: -flavour is required. Usage: [::swept::usage define_cell]"
    }
    ::swept::check_oneof define_cell -flavour $keys(-flavour) {R L SL}
    set netlist [expr {[info exists keys(-netlist)] ? $keys(-netlist) : "extracted"}]
    ::swept::check_oneof define_cell -netlist $netlist {extracted plain}
    # -spice FILE: the subcircuit NAME from the user's SPICE file (of the
    # style -netlist says) instead of the kit's netlist.
    set spice [expr {[info exists keys(-spice)] ? $keys(-spice) : ""}]
    if {[info exists keys(-spice)] && $spice eq ""} {
        ::swept::fail CMD-1 "define_cell: -spice needs a file name. Usage: [::swept::usage define_cell]"
    }
    set lim {}
    foreach k {-max_slew -max_load -max_constraint_slew} {
        lappend lim [expr {[info exists keys($k)] ? [::swept::check_positive define_cell $k $keys($k)] : ""}]
    }
    return [::swept::arcs::define_cell [lindex $args 0] $keys(-flavour) $netlist $spice {*}$lim]
}

::swept::define_cmd_args define_strike {name [-tau_a time] [-tau_b time] [-polarity auto|fall|rise] [-node OUT]}
proc define_strike {args} {
    ::swept::parse_key_args define_strike args keys {-tau_a -tau_b -polarity -node}
    if {![llength $args]} {
        ::swept::fail CMD-3 "define_strike: the strike name is missing (the first argument, e.g. define_strike mystrike -tau_a 2 -tau_b 10). Usage: [::swept::usage define_strike]"
    }
    ::swept::check_positional define_strike $args 1 1
    set name [lindex $args 0]
    if {[info exists keys(-tau_a)] != [info exists keys(-tau_b)]} {
        ::swept::fail CMD-1 "define_strike: give both -tau_a and -tau_b. Usage: [::swept::usage define_strike]"
    }
    if {[info exists keys(-tau_a)]} {
        set ta [::swept::qcrit::check_tau define_strike -tau_a $keys(-tau_a)]
        set tb [::swept::qcrit::check_tau define_strike -tau_b $keys(-tau_b)]
    } elseif {[dict exists $::swept::qcrit::known $name]} {
        lassign [dict get $::swept::qcrit::known $name] ta tb
    } else {
        ::swept::fail CMD-1 "define_strike: $name is not a known strike ([join [dict keys $::swept::qcrit::known] {, }]); give -tau_a and -tau_b"
    }
    set pol [expr {[info exists keys(-polarity)] ? $keys(-polarity) : "auto"}]
    ::swept::check_oneof define_strike -polarity $pol {auto fall rise}
    set node [expr {[info exists keys(-node)] ? $keys(-node) : "OUT"}]
    ::swept::qcrit::define_strike $name $ta $tb $pol $node
    return
}

::swept::define_cmd_args char_run {[-jobs N] [-corners {names}] [-what delay|qcrit|set|csm|all (or a list of them)] [-strikes {names}]\
    [-loads {caps}] [-qcrit_method secant|bisect] [-engine local|parallel] [-sshloginfile file]}
proc char_run {args} {
    ::swept::parse_key_args char_run args keys {-jobs -corners -engine -sshloginfile -what -strikes -loads -qcrit_method}
    ::swept::check_positional char_run $args 0 0
    if {[info exists keys(-loads)]} {
        if {![llength $keys(-loads)]} {
            ::swept::fail CMD-4 "char_run: -loads is empty. Usage: [::swept::usage char_run]"
        }
        foreach l $keys(-loads) { ::swept::check_positive char_run -loads $l "library capacitance units" }
    }
    if {![llength [::swept::arcs::cell_keys 1]]} {
        ::swept::fail CMD-8 "char_run: no cells defined (define_cell first)"
    }
    if {[info exists keys(-jobs)]} {
        if {![string is integer -strict $keys(-jobs)] || $keys(-jobs) < 1} {
            ::swept::fail CMD-4 "char_run: -jobs wants a positive integer, got '$keys(-jobs)'"
        }
        ::swept::runner::configure -jobs $keys(-jobs)
    }
    if {[info exists keys(-engine)]} {
        ::swept::check_oneof char_run -engine $keys(-engine) {local parallel}
        ::swept::runner::configure -engine $keys(-engine)
    }
    if {[info exists keys(-sshloginfile)]} {
        ::swept::runner::configure -sshloginfile $keys(-sshloginfile)
    }
    set strikes [expr {[info exists keys(-strikes)] ? $keys(-strikes) : [::swept::qcrit::strike_names]}]
    set what [expr {[info exists keys(-what)] ? $keys(-what) : ([llength $strikes] ? "all" : "delay")}]
    if {![llength $what]} { ::swept::fail CMD-4 "char_run: -what is empty. Usage: [::swept::usage char_run]" }
    foreach w $what { ::swept::check_oneof char_run -what $w {delay qcrit set csm all} }
    # The edge models' SET tables read the delay tables (tp, dt, pin
    # capacitance): a set run characterises delays first (served by the
    # cache when done before).
    if {"set" in $what && "delay" ni $what && "all" ni $what} { set what [linsert $what 0 delay] }
    set corners [::swept::corners_or_default [expr {[info exists keys(-corners)] ? $keys(-corners) : ""}]]
    set t0 [clock milliseconds]
    set n 0
    if {"delay" in $what || "all" in $what} {
        set n [::swept::arcs::char_run $corners]
        set flops [lmap k [::swept::arcs::cell_keys 1] {expr {$k in [::swept::arcs::cell_keys] ? [continue] : $k}}]
        incr n [::swept::seq::char_run $corners $flops]
        set st [::swept::runner::stats]
        ::swept::info_msg [format "char_run: %d delay decks, %d ngspice runs, %d cache hits, %.1f s" \
            $n [dict get $st ngspice_runs] [dict get $st cache_hits] [expr {([clock milliseconds]-$t0)/1000.0}]]
    }
    if {("qcrit" in $what || "all" in $what || "set" in $what) && ![llength $strikes]} {
        define_strike finfet7
        set strikes finfet7
    }
    if {"qcrit" in $what || "all" in $what} {
        foreach sn $strikes { ::swept::qcrit::strike $sn }
        set loads [expr {[info exists keys(-loads)] ? $keys(-loads) : $::swept::qcrit::loads}]
        if {[info exists keys(-qcrit_method)]} {
            ::swept::check_oneof char_run -qcrit_method $keys(-qcrit_method) {secant bisect}
            set ::swept::qcrit::method $keys(-qcrit_method)
        }
        lassign [::swept::qcrit::char_run $corners $strikes $loads] np runs el
        ::swept::info_msg [format "char_run: critical charge of %d (cell, state, inputs, load, corner, strike) cases, %d strike decks (%.1f per case), %.1f s" \
            $np $runs [expr {$np ? double($runs)/$np : 0}] $el]
        incr n $runs
    }
    if {"csm" in $what} {
        # Stage tables of the waveform model: every arc's pin and side-input
        # state of the single-stage kinds defined.
        set st0 [::swept::runner::stats]
        set t1 [clock milliseconds]
        set decks 0
        foreach corner $corners {
            incr decks [::swept::csm::char_run [::swept::csm::cell_stages [::swept::arcs::cell_keys]] $corner]
        }
        set st [::swept::runner::stats]
        ::swept::info_msg [format "char_run: CSM stage tables: %d decks, %d ngspice runs, %.1f s" \
            $decks [expr {[dict get $st ngspice_runs] - [dict get $st0 ngspice_runs]}] [expr {([clock milliseconds]-$t1)/1000.0}]]
        incr n $decks
    }
    if {"set" in $what || "all" in $what} {
        lassign [::swept::setchar::char_run $corners $strikes] decks runs el
        ::swept::info_msg [format "char_run: SET tables (filtering edges, width transfer, strike widths): %d decks, %d ngspice runs, %.1f s" \
            $decks $runs $el]
        incr n $decks
    }
    return $n
}

::swept::define_cmd_args write_lib {file [-flavour R|L|SL] [-corner name] [-netlist extracted|plain] [-ccsn]}
proc write_lib {args} {
    ::swept::parse_key_args write_lib args keys {-flavour -corner -netlist} flags {-ccsn}
    ::swept::check_positional write_lib $args 1 1
    set sel [::swept::select_results write_lib [array get keys]]
    lassign $sel cellkeys corner
    # -ccsn: the stage tables characterised so far (char_run -what csm)
    # beside each input pin: ccsn_first_stage and SWEPT's swept_csm_stage.
    return [::swept::libwrite::write [lindex $args 0] $cellkeys $corner [info exists flags(-ccsn)]]
}

::swept::define_cmd_args report_accuracy {[-corner name] [-file report] [-cells {keys}]}
proc report_accuracy {args} {
    ::swept::parse_key_args report_accuracy args keys {-corner -file -cells}
    ::swept::check_positional report_accuracy $args 0 0
    set corners [::swept::corners_or_default [expr {[info exists keys(-corner)] ? $keys(-corner) : ""}]]
    set text [expr {[llength [::swept::arcs::cell_keys]] ? [::swept::report::accuracy $corners] : ""}]
    # Flip-flops: their own tables and error measures (seq.tcl).
    append text [::swept::seq::accuracy $corners]
    if {[info exists keys(-file)]} {
        ::swept::write_text $keys(-file) $text
    }
    puts -nonewline $text
    return
}

::swept::define_cmd_args report_qcrit {[-corner name] [-tsv file] [-histogram file.txt] [-png file.png]}
proc report_qcrit {args} {
    ::swept::parse_key_args report_qcrit args keys {-corner -tsv -histogram -png}
    ::swept::check_positional report_qcrit $args 0 0
    set corners [::swept::corners_or_default [expr {[info exists keys(-corner)] ? $keys(-corner) : ""}]]
    if {[llength $corners] != 1} {
        ::swept::fail CMD-9 "report_qcrit: several corners ([join $corners {, }]); choose one with -corner"
    }
    set c [lindex $corners 0]
    if {[info exists keys(-tsv)]} {
        ::swept::report::qcrit_tsv $c $keys(-tsv)
    }
    set png [expr {[info exists keys(-png)] ? $keys(-png) : ""}]
    set text [::swept::report::qcrit_histogram $c $png]
    if {[info exists keys(-histogram)]} {
        ::swept::write_text $keys(-histogram) $text
    }
    puts -nonewline $text
    return
}

::swept::define_cmd_args runner_stats {}
proc runner_stats {} {
    return [::swept::runner::stats]
}

# --- helpers behind the commands -------------------------------------------------------

proc ::swept::write_text {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc ::swept::env_path {var sub} {
    if {![info exists ::env($var)]} {
        fail KIT-1 "environment variable $var is not set; give the path explicitly"
    }
    return [file join $::env($var) $sub]
}

proc ::swept::default_work {} {
    if {[info exists ::env(SWEPT_WORK)]} { return $::env(SWEPT_WORK) }
    set base [expr {[info exists ::env(XDG_CACHE_HOME)] ? $::env(XDG_CACHE_HOME) : [file join $::env(HOME) .cache]}]
    return [file join $base swept]
}

# Corners to run: the names given, or every defined one, or TT at nominal.
proc ::swept::corners_or_default {names} {
    if {[llength $names]} {
        foreach n $names { ::swept::kit::corner $n }
        return $names
    }
    if {![llength [::swept::kit::corner_names]]} {
        ::swept::kit::define_corner TT TT "" ""
    }
    return [::swept::kit::corner_names]
}

# Cells for one library: one flavour, one netlist kind, one corner.
proc ::swept::select_results {cmd opts} {
    set corners [::swept::corners_or_default [expr {[dict exists $opts -corner] ? [dict get $opts -corner] : ""}]]
    if {[llength $corners] != 1} {
        fail CMD-9 "$cmd: several corners ([join $corners {, }]); choose one with -corner"
    }
    set corner [lindex $corners 0]
    set net [expr {[dict exists $opts -netlist] ? [dict get $opts -netlist] : "extracted"}]
    set keys {}
    set flavours {}
    foreach key [::swept::arcs::cell_keys 1] {
        set c [::swept::arcs::cell $key]
        if {[dict get $c netlist] ne $net} continue
        if {[dict exists $opts -flavour] && [dict get $c flavour] ne [dict get $opts -flavour]} continue
        lappend keys $key
        lappend flavours [dict get $c flavour]
    }
    set flavours [lsort -unique $flavours]
    if {![llength $keys]} {
        # Say what was asked for (with its defaults) and what there is.
        set asked "-netlist $net[expr {[dict exists $opts -netlist] ? "" : " (the default)"}]"
        if {[dict exists $opts -flavour]} { append asked " -flavour [dict get $opts -flavour]" }
        set have [dict create]
        foreach key [::swept::arcs::cell_keys 1] {
            if {"$key,$corner" ni [::swept::arcs::result_keys]} continue
            set c [::swept::arcs::cell $key]
            dict lappend have "-netlist [dict get $c netlist] -flavour [dict get $c flavour]" [dict get $c kind]
        }
        set what [expr {[dict size $have] ? "characterised at $corner: [join [lmap {k v} $have {format "%s (%s)" $k [join $v {, }]}] {; }]"
            : "no cells are characterised at $corner (define_cell, then char_run)"}]
        fail LIBW-1 "$cmd: no characterised cells with $asked; $what"
    }
    if {[llength $flavours] > 1} {
        fail CMD-9 "$cmd: cells of several flavours ([join $flavours {, }]); choose one with -flavour"
    }
    return [list $keys $corner]
}

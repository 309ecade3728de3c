# Netlist room: a gate-level Verilog netlist of the kit's cells, read through
# Yosys (read_verilog; hierarchy; write_json) with a blackbox stub per kit cell
# made from SWEPT's own logic analysis of its transistors, so that port
# directions and functions are SWEPT's, not a Liberty file's.  Gives nets
# (driver, loads, names), instances (kit cell, flavour, pin -> net), the DC
# value of every net by logic evaluation, topological order and fanout cones.

namespace eval ::swept::netlist {
    variable info_cache
    array set info_cache {}
    variable count 0
}

# Logic analysis of a kit cell (memoised): inputs, output, truth table; a
# flip-flop (the flop room's analysis) is marked seq 1 with its clock and data.
proc ::swept::netlist::cell_info {full flavour} {
    variable info_cache
    if {![info exists info_cache($full)]} {
        if {![::swept::kit::has_subckt $full $flavour plain]} {
            ::swept::fail NET-3 "cell $full is not in the kit ([::swept::kit::netlist_file $flavour plain])"
        }
        if {[::swept::seq::is_sequential $full $flavour]} {
            set info_cache($full) [dict merge [::swept::seq::analyse $full $flavour] {seq 1}]
        } else {
            set info_cache($full) [::swept::logic::analyse $full $flavour]
        }
    }
    return $info_cache($full)
}

proc ::swept::netlist::is_seq {d} {
    expr {[dict exists $d info seq] && [dict get $d info seq]}
}

# Kit cell type -> {kind flavour}, or {} when the name is not a kit cell.
proc ::swept::netlist::split_type {type} {
    if {[regexp {^(.+)_ASAP7_75t_(R|L|SL)$} $type - kind fl]} { return [list $kind $fl] }
    return {}
}

# Read FILE, module TOP.  Returns a netlist dict:
#   file, top, inputs (net names), outputs (net names),
#   insts: dict inst -> {type kind flavour pins {pin net ...} output out_net}
#   nets:  dict net -> {driver {inst pin}|{port}|{const 0/1} loads {{inst pin} ...} aliases {...}}
proc ::swept::netlist::read {file top} {
    variable count
    if {![file readable $file]} {
        ::swept::fail NET-1 "Verilog file $file does not exist"
    }
    if {[auto_execok yosys] eq ""} {
        ::swept::fail NET-2 "yosys not found on PATH (needed to read Verilog)"
    }
    set f [open $file r]
    set text [::read $f]
    close $f
    # Blackbox stubs for every kit cell the file names.
    set stubs {}
    foreach type [lsort -unique [regexp -all -inline {\m[A-Za-z0-9]+_ASAP7_75t_(?:R|L|SL)\M} $text]] {
        lassign [split_type $type] kind fl
        set info [cell_info $type $fl]
        set ports [concat [lmap p [dict get $info inputs] {list input $p}] [list [list output [dict get $info output]]]]
        lappend stubs "(* blackbox *) module $type ([join [lmap p $ports {join $p { }}] {, }]); endmodule"
    }
    set dir [::swept::kit::work netlist [pid].[incr count]]
    file delete -force $dir
    file mkdir $dir
    set sf [file join $dir stubs.v]
    set fh [open $sf w]
    puts $fh [join $stubs \n]
    close $fh
    set jf [file join $dir netlist.json]
    set script "read_verilog [list $sf]; read_verilog [list [file normalize $file]]; hierarchy -top [list $top]; write_json [list $jf]"
    if {[catch {exec yosys -q -p $script 2>@1} out]} {
        set msg [string trim [lindex [regexp -all -inline -line {^ERROR:.*$} $out] 0]]
        if {$msg eq ""} { set msg [string trim $out] }
        ::swept::fail NET-4 "reading $file (top $top) through yosys: $msg"
    }
    set fh [open $jf r]
    set js [::read $fh]
    close $fh
    file delete -force $dir
    package require json
    set d [::json::json2dict $js]
    if {![dict exists $d modules $top]} {
        ::swept::fail NET-5 "$file: no module $top"
    }
    return [from_json [dict get $d modules $top] $file $top]
}

# Name of each bit: a port name first, else the shortest visible net name.
# Returns dict bit -> {name aliases}.
proc ::swept::netlist::bit_names {mod} {
    set cand [dict create]
    foreach {rank src} [list 0 [dict get $mod ports] 1 [dict get $mod netnames]] {
        dict for {n d} $src {
            if {$rank && [dict exists $d hide_name] && [dict get $d hide_name]} continue
            set bits [dict get $d bits]
            set i 0
            foreach b $bits {
                set nm [expr {[llength $bits] > 1 ? "$n\[$i\]" : $n}]
                incr i
                if {[string is integer -strict $b]} {
                    dict lappend cand $b [list $rank [string length $nm] $nm]
                }
            }
        }
    }
    set out [dict create]
    dict for {b l} $cand {
        set best [lindex [lsort -command {apply {{x y} {
            foreach k {0 1} { if {[lindex $x $k] != [lindex $y $k]} { return [expr {[lindex $x $k] - [lindex $y $k]}] } }
            return [string compare [lindex $x 2] [lindex $y 2]]
        }}} $l] 0]
        dict set out $b [list [lindex $best 2] [lsort -unique [lmap c $l {lindex $c 2}]]]
    }
    return $out
}

proc ::swept::netlist::from_json {mod file top} {
    set bn [bit_names $mod]
    set netname {{b} {
        upvar 1 bn bn
        if {$b eq "0" || $b eq "1"} { return "1'b$b" }
        if {![dict exists $bn $b]} { return "_bit$b" }
        return [lindex [dict get $bn $b] 0]
    }}
    set nets [dict create]
    set inputs {}
    set outputs {}
    dict for {p d} [dict get $mod ports] {
        foreach b [dict get $d bits] {
            set n [apply $netname $b]
            if {[dict get $d direction] eq "input"} {
                lappend inputs $n
                dict set nets $n driver [list port $p]
            } elseif {[dict get $d direction] eq "output"} {
                lappend outputs $n
            } else {
                ::swept::fail NET-6 "$file: inout port $p is not supported"
            }
        }
    }
    foreach c {0 1} {
        dict set nets 1'b$c driver [list const $c]
    }
    set insts [dict create]
    dict for {iname c} [dict get $mod cells] {
        set type [dict get $c type]
        set st [split_type $type]
        if {![llength $st]} {
            ::swept::fail NET-7 "$file: instance $iname is a $type, not a cell of the kit (INVx1_ASAP7_75t_R, ...)"
        }
        lassign $st kind fl
        set info [cell_info $type $fl]
        set pins [dict create]
        dict for {pin bits} [dict get $c connections] {
            if {[llength $bits] != 1} {
                ::swept::fail NET-8 "$file: $iname.$pin connects [llength $bits] bits"
            }
            dict set pins $pin [apply $netname [lindex $bits 0]]
        }
        set out [dict get $info output]
        foreach p [concat [dict get $info inputs] [list $out]] {
            if {![dict exists $pins $p]} {
                ::swept::fail NET-9 "$file: $iname ($type) has no connection on pin $p"
            }
        }
        set on [dict get $pins $out]
        if {[dict exists $nets $on driver]} {
            ::swept::fail NET-10 "$file: net $on has two drivers ($iname and [dict get $nets $on driver])"
        }
        dict set nets $on driver [list $iname $out]
        foreach p [dict get $info inputs] {
            set ln [dict get $pins $p]
            set cur [expr {[dict exists $nets $ln loads] ? [dict get $nets $ln loads] : {}}]
            dict set nets $ln loads [linsert $cur end [list $iname $p]]
        }
        dict set insts $iname [dict create type $type kind $kind flavour $fl pins $pins output $out out_net $on \
            inputs [dict get $info inputs] info $info]
    }
    dict for {n d} $nets {
        if {![dict exists $d driver]} {
            ::swept::fail NET-11 "$file: net $n has loads but no driver"
        }
        if {![dict exists $d loads]} { dict set nets $n loads {} }
        set al {}
        dict for {b v} $bn { if {[lindex $v 0] eq $n} { set al [lindex $v 1] } }
        dict set nets $n aliases [expr {[llength $al] ? $al : [list $n]}]
    }
    foreach n $outputs {
        if {![dict exists $nets $n]} {
            ::swept::fail NET-11 "$file: output $n has no driver"
        }
    }
    return [dict create file $file top $top inputs $inputs outputs $outputs insts $insts nets $nets]
}

# The canonical name of net NAME (any alias); error when there is none.
proc ::swept::netlist::net {nl name} {
    if {[dict exists $nl nets $name]} { return $name }
    dict for {n d} [dict get $nl nets] {
        if {$name in [dict get $d aliases]} { return $n }
    }
    ::swept::fail NET-12 "net $name is not in module [dict get $nl top] of [dict get $nl file]"
}

# Instances in topological order (drivers before loads); a loop is an error.
proc ::swept::netlist::topo {nl} {
    set indeg [dict create]
    dict for {i d} [dict get $nl insts] {
        set n 0
        # A flop's output is its state: it depends on nothing this cycle.
        if {[is_seq $d]} { dict set indeg $i 0; continue }
        foreach p [dict get $d inputs] {
            set drv [dict get $nl nets [dict get $d pins $p] driver]
            if {[dict exists $nl insts [lindex $drv 0]]} { incr n }
        }
        dict set indeg $i $n
    }
    set ready [lsort [dict keys [dict filter $indeg value 0]]]
    set order {}
    while {[llength $ready]} {
        set i [lindex $ready 0]
        set ready [lrange $ready 1 end]
        lappend order $i
        foreach ld [dict get $nl nets [dict get $nl insts $i out_net] loads] {
            set j [lindex $ld 0]
            if {[is_seq [dict get $nl insts $j]]} continue
            dict incr indeg $j -1
            if {[dict get $indeg $j] == 0} { lappend ready $j }
        }
    }
    if {[llength $order] != [dict size [dict get $nl insts]]} {
        ::swept::fail NET-13 "[dict get $nl file]: the netlist has a combinational loop"
    }
    return $order
}

# DC value of every net: constants, primary inputs from VALUES (dict net ->
# 0/1), flop outputs from their stored state (STATE: dict instance -> the
# output's value; a flop without one is an error naming it), then each cell's
# truth table in topological order.  A primary input without a value is an
# error naming it.
proc ::swept::netlist::dc {nl values {state {}}} {
    set v [dict create 1'b0 0 1'b1 1]
    foreach n [dict get $nl inputs] {
        if {![dict exists $values $n]} {
            ::swept::fail NET-14 "primary input $n of [dict get $nl top] has no DC value (give it with -values {$n 0|1})"
        }
        dict set v $n [expr {!![dict get $values $n]}]
    }
    dict for {i d} [dict get $nl insts] {
        if {![is_seq $d]} continue
        if {![dict exists $state $i]} {
            ::swept::fail NET-15 "flop $i of [dict get $nl top] has no stored state (give its output's value with -state {$i 0|1})"
        }
        dict set v [dict get $d out_net] [expr {!![dict get $state $i]}]
    }
    foreach i [topo $nl] {
        set d [dict get $nl insts $i]
        if {[is_seq $d]} continue
        dict set v [dict get $d out_net] [eval_cell $d [lmap p [dict get $d inputs] {dict get $v [dict get $d pins $p]}]]
    }
    return $v
}

# Flop instances: dict instance -> {type clock data_net out_net}.
proc ::swept::netlist::flops {nl} {
    set out [dict create]
    dict for {i d} [dict get $nl insts] {
        if {![is_seq $d]} continue
        set data [lindex [dict get $d info data] 0]
        dict set out $i [dict create type [dict get $d type] clock [dict get $d pins [dict get $d info clock]] \
            data_net [dict get $d pins $data] data_pin $data out_net [dict get $d out_net]]
    }
    return $out
}

# Output of instance D for input values VALS (in the order of its inputs).
proc ::swept::netlist::eval_cell {d vals} {
    # The truth table's index: first input is the most significant bit
    # (logic::index_of).
    set m 0
    foreach b $vals { set m [expr {($m << 1) | $b}] }
    return [lindex [dict get $d info truth] $m]
}

# Instances in the fanout cone of NET, in topological order.
proc ::swept::netlist::cone {nl net} {
    set seen [dict create]
    set todo [list $net]
    while {[llength $todo]} {
        set n [lindex $todo 0]
        set todo [lrange $todo 1 end]
        foreach ld [dict get $nl nets $n loads] {
            set i [lindex $ld 0]
            if {[dict exists $seen $i]} continue
            # A flop ends the cone: the pulse is at its data input.
            if {[is_seq [dict get $nl insts $i]]} continue
            dict set seen $i 1
            lappend todo [dict get $nl insts $i out_net]
        }
    }
    return [lmap i [topo $nl] {expr {[dict exists $seen $i] ? $i : [continue]}}]
}

# Kinds and flavours used: list of {kind flavour}.
proc ::swept::netlist::cell_kinds {nl} {
    set out {}
    dict for {i d} [dict get $nl insts] {
        lappend out [list [dict get $d kind] [dict get $d flavour]]
    }
    return [lsort -unique $out]
}

# Logic room: a cell's function and timing arcs derived from its transistor
# network (switch-level evaluation of the plain netlist), never from the
# shipped Liberty.

namespace eval ::swept::logic {
    variable alone
    array set alone {}
}

proc ::swept::logic::is_supply {net} {
    expr {[string toupper $net] in {VDD VSS}}
}

# Evaluate the network for one input assignment (dict pin -> 0/1).
# Returns dict net -> 0/1 for every net that resolves.  Static CMOS with
# internal stages (BUF, XOR) resolves by iterating to a fixed point.
proc ::swept::logic::evaluate {devices inputs} {
    set val [dict create VDD 1 VSS 0]
    dict for {k v} $inputs { dict set val $k $v }
    for {set iter 0} {$iter < 20} {incr iter} {
        # Union-find over conducting channels.
        array unset parent
        array set parent {}
        foreach dev $devices {
            lassign $dev name d g s type
            foreach n [list $d $s] {
                if {![info exists parent($n)]} { set parent($n) $n }
            }
            if {![dict exists $val $g]} continue
            set gv [dict get $val $g]
            if {($type eq "n" && $gv == 1) || ($type eq "p" && $gv == 0)} {
                set ra [Find parent $d]
                set rb [Find parent $s]
                if {$ra ne $rb} { set parent($ra) $rb }
            }
        }
        set changed 0
        foreach n [array names parent] {
            if {[is_supply $n] || [dict exists $inputs $n]} continue
            set r [Find parent $n]
            set up [expr {[info exists parent(VDD)] && [Find parent VDD] eq $r}]
            set dn [expr {[info exists parent(VSS)] && [Find parent VSS] eq $r}]
            if {$up && $dn} {
                ::swept::fail LOGIC-1 "net $n is driven to both rails for inputs $inputs"
            }
            if {$up || $dn} {
                set v [expr {$up ? 1 : 0}]
                if {![dict exists $val $n] || [dict get $val $n] != $v} {
                    dict set val $n $v
                    set changed 1
                }
            }
        }
        if {!$changed} { return $val }
    }
    ::swept::fail LOGIC-2 "network does not settle for inputs $inputs"
}

proc ::swept::logic::Find {arrName n} {
    upvar 1 $arrName parent
    while {$parent($n) ne $n} {
        set parent($n) $parent($parent($n))
        set n $parent($n)
    }
    return $n
}

# Does input PIN of CELL switch its output alone for an output edge EDGE
# (rise|fall)?  True when a transistor gated by PIN, of the type that makes
# that edge (p for rise, n for fall), joins the output straight to the rail:
# an inverter's input, one of a NAND's parallel pull-ups, one of a NOR's
# parallel pull-downs; false inside a series stack or where the pin drives
# an inner stage (BUFx2).  Decides whether a struck node's overdrive speeds
# a receiver the way it speeds the strike decks' reference inverter.
proc ::swept::logic::drives_alone {cell flavour pin edge} {
    variable alone
    set k [list $cell $flavour $pin $edge]
    if {![info exists alone($k)]} {
        lassign [::swept::kit::transistors $cell $flavour] ports devices
        lassign [pins $cell $ports $devices] inputs out
        set type [expr {$edge eq "rise" ? "p" : "n"}]
        set rail [expr {$edge eq "rise" ? "VDD" : "VSS"}]
        set alone($k) 0
        foreach dev $devices {
            lassign $dev name d g s t
            if {$g ne $pin || $t ne $type} continue
            set ends [lsort [list [string toupper $d] [string toupper $s]]]
            if {$ends eq [lsort [list [string toupper $out] $rail]]} { set alone($k) 1 }
        }
    }
    return $alone($k)
}

# Inputs (sorted) and the one output of CELL from its transistor network: a
# port on a channel is the output, a port on gates only an input.  Shared by
# the combinational and the sequential analysis.
proc ::swept::logic::pins {cell ports devices} {
    set gate_nets {}
    set chan_nets {}
    foreach dev $devices {
        lassign $dev name d g s
        lappend gate_nets $g
        lappend chan_nets $d $s
    }
    set inputs {}
    set outputs {}
    foreach p $ports {
        if {[is_supply $p]} continue
        if {$p in $chan_nets} {
            lappend outputs $p
        } elseif {$p in $gate_nets} {
            lappend inputs $p
        } else {
            ::swept::fail LOGIC-3 "$cell: port $p connects to no device"
        }
    }
    if {[llength $outputs] != 1} {
        ::swept::fail LOGIC-4 "$cell: expected one output, found '$outputs'"
    }
    return [list [lsort $inputs] [lindex $outputs 0]]
}

# Pins and truth table of a cell from its plain netlist (the kit's; SRC, a
# user's SPICE file, only for a cell the kit has no plain netlist of: see
# kit::transistors).
# Returns dict: inputs {..} output Y truth {minterm-index -> 0/1 ...}
# Minterm index: bit i (MSB first) is the value of input i.
proc ::swept::logic::analyse {cell flavour {src ""}} {
    lassign [::swept::kit::transistors $cell $flavour $src] ports devices
    lassign [pins $cell $ports $devices] inputs out
    set n [llength $inputs]
    set truth {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set vec [vector $inputs $m]
        set vals [evaluate $devices $vec]
        if {![dict exists $vals $out]} {
            ::swept::fail LOGIC-5 "$cell: output $out floats for inputs $vec"
        }
        lappend truth [dict get $vals $out]
    }
    return [dict create inputs $inputs output $out truth $truth]
}

proc ::swept::logic::vector {inputs m} {
    set n [llength $inputs]
    set vec {}
    for {set i 0} {$i < $n} {incr i} {
        dict set vec [lindex $inputs $i] [expr {($m >> ($n - 1 - $i)) & 1}]
    }
    return $vec
}

proc ::swept::logic::index_of {inputs vec} {
    set m 0
    foreach p $inputs {
        set m [expr {($m << 1) | [dict get $vec $p]}]
    }
    return $m
}

# Minimal sum of products (Quine-McCluskey, exact cover by search; cells have
# at most a handful of inputs).  Output in the kit's style: "(A * !B) + (!A * B)".
proc ::swept::logic::sop {inputs truth} {
    set n [llength $inputs]
    set ones {}
    for {set m 0} {$m < [llength $truth]} {incr m} {
        if {[lindex $truth $m]} { lappend ones $m }
    }
    if {![llength $ones]} { return "0" }
    if {[llength $ones] == [llength $truth]} { return "1" }
    # Implicants as strings over {0,1,-}, MSB first.
    set cur {}
    foreach m $ones {
        lappend cur [Bits $m $n]
    }
    set primes {}
    while {[llength $cur]} {
        set next {}
        array unset used
        set cur [lsort -unique $cur]
        foreach a $cur {
            foreach b $cur {
                if {$a >= $b} continue
                set diff -1
                set ok 1
                for {set i 0} {$i < $n} {incr i} {
                    if {[string index $a $i] ne [string index $b $i]} {
                        if {$diff >= 0 || [string index $a $i] eq "-" || [string index $b $i] eq "-"} {
                            set ok 0
                            break
                        }
                        set diff $i
                    }
                }
                if {$ok && $diff >= 0} {
                    lappend next [string replace $a $diff $diff -]
                    set used($a) 1
                    set used($b) 1
                }
            }
        }
        foreach a $cur {
            if {![info exists used($a)]} { lappend primes $a }
        }
        set cur $next
    }
    set primes [lsort -unique $primes]
    # Smallest cover: try covers of growing size.
    set best {}
    for {set k 1} {$k <= [llength $primes] && ![llength $best]} {incr k} {
        foreach combo [Combinations $primes $k] {
            if {[Covers $combo $ones $n]} {
                if {![llength $best] || [Literals $combo] < [Literals $best]} {
                    set best $combo
                }
            }
        }
    }
    set terms {}
    foreach imp [lsort -decreasing $best] {
        set lits {}
        for {set i 0} {$i < $n} {incr i} {
            switch -- [string index $imp $i] {
                1 { lappend lits [lindex $inputs $i] }
                0 { lappend lits "![lindex $inputs $i]" }
            }
        }
        lappend terms "([join $lits { * }])"
    }
    # A lone literal needs no parentheses ("!A"), as the kit writes it.
    if {[llength $terms] == 1 && [llength $best] == 1 && [Literals $best] == 1} {
        return [string range [lindex $terms 0] 1 end-1]
    }
    return [join $terms " + "]
}

proc ::swept::logic::Bits {m n} {
    set s ""
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} {
        append s [expr {($m >> $i) & 1}]
    }
    return $s
}

proc ::swept::logic::Combinations {items k} {
    if {$k == 0} { return [list {}] }
    set out {}
    for {set i 0} {$i <= [llength $items] - $k} {incr i} {
        foreach rest [Combinations [lrange $items [expr {$i+1}] end] [expr {$k-1}]] {
            lappend out [linsert $rest 0 [lindex $items $i]]
        }
    }
    return $out
}

proc ::swept::logic::Covers {imps ones n} {
    foreach m $ones {
        set b [Bits $m $n]
        set hit 0
        foreach imp $imps {
            if {[string match [string map {- ?} $imp] $b]} { set hit 1; break }
        }
        if {!$hit} { return 0 }
    }
    return 1
}

proc ::swept::logic::Literals {imps} {
    set c 0
    foreach imp $imps {
        incr c [expr {[string length $imp] - [regexp -all -- - $imp]}]
    }
    return $c
}

# A side-input assignment as a condition: Liberty 'when' in the kit's style
# ("!B", "(A1 * !A2)") or an SDF condition in Verilog style ("(A1 & ~A2)").
proc ::swept::logic::cond_string {side not and} {
    set lits {}
    foreach p [lsort [dict keys $side]] {
        lappend lits [expr {[dict get $side $p] ? $p : "$not$p"}]
    }
    if {[llength $lits] == 1} { return [lindex $lits 0] }
    return "([join $lits " $and "])"
}
proc ::swept::logic::when_string {side} { cond_string $side ! * }
# SDF conditions without the outer parentheses: OpenSTA 3.1's read_sdf did not
# match "COND (~A1 & A2)" back to sdf_cond "(~A1 & A2)" (Warning 191; the
# other states of the same pin matched), and matched every state without them.
proc ::swept::logic::sdf_cond_string {side} { string trim [cond_string $side ~ &] () }

# Timing arcs of a cell: for each input pin, every side-input assignment that
# makes the output sensitive to the pin (Boolean difference).  Returns a list
# of dicts: pin, side (dict), sense (positive_unate|negative_unate), when.
# Pins with several sensitising states get one 'when' arc per state; unate
# pins also get a default arc (marked default 1) chosen later from measured
# data; non-unate pins (XOR) get conditional arcs only, as the kit does.
proc ::swept::logic::arcs {info} {
    set inputs [dict get $info inputs]
    set truth [dict get $info truth]
    set arcs {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set states {}
        set no [llength $others]
        for {set m 0} {$m < (1 << $no)} {incr m} {
            set side [vector $others $m]
            set v0 [lindex $truth [index_of $inputs [dict merge $side [list $pin 0]]]]
            set v1 [lindex $truth [index_of $inputs [dict merge $side [list $pin 1]]]]
            if {$v0 != $v1} {
                lappend states [list $side [expr {$v1 ? "positive_unate" : "negative_unate"}]]
            }
        }
        if {![llength $states]} continue
        set senses [lsort -unique [lmap s $states {lindex $s 1}]]
        foreach s $states {
            lassign $s side sense
            set when [expr {[llength $states] > 1 ? [when_string $side] : ""}]
            lappend arcs [dict create pin $pin side $side sense $sense when $when default 0]
        }
        if {[llength $states] > 1 && [llength $senses] == 1} {
            lappend arcs [dict create pin $pin side {} sense [lindex $senses 0] when "" default 1]
        }
    }
    return $arcs
}

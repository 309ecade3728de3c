# Edge-model SET tables (a comparison, not SWEPT's SET data): the tables of
# the two edge models (propagate_set -model transfer|paper, README "SET pulse
# widths: the surrogate") as a Liberty-style text file, and its reader.
# propagate_set writes and reads them in a run folder when asked for an edge
# model; tests/set.test, allpass.test and faults.test (fault 1) read them.
# SWEPT's SET data, written by write_set_tables and make lib, is the waveform
# model's (set_tables.tcl): the edge models miss the accuracy gates (UNMET.md
# set-paper-*, reports/chains_summary.txt), so they are kept selectable and
# reported beside it, never written as SWEPT's SET data.
#
# File layout (times in time_unit, capacitances in capacitive_load_unit):
#   library (swept_edge_set_<flavour>_<corner...>) {
#     time_unit, capacitive_load_unit, voltage, thresholds, delay_library
#     swept_k_fit () { k  k_p10  k_p90  k_min  k_max  points  search_runs  paper_k
#                      [all_pass_points] }   the points left out of k (filter_width 0);
#                                   written only when there are any
#     cell (NAME) {
#       swept_set_arc () {          one per arc (related_pin, when) and polarity
#         related_pin, when, side_inputs, timing_sense,
#         pulse_polarity            the pulse at the input: rise = 0->1->0
#         output_leading_edge       rise|fall: the output edge that starts it
#         tp (swept_set_edge)       leading-edge delay          slew x load
#         dt (swept_set_edge)       trailing minus leading delay slew x load
#         tp_lh, tp_hl (swept_set_edge)                          slew x load
#         filter_width (swept_set_edge)  narrowest input pulse that crosses
#                                   VDD/2 at the output (measured); 0 where the
#                                   output crosses at every width tried (down
#                                   to 0.01-0.04 ps): such a point filters nothing
#         k (swept_set_edge)        filter_width / tp (0 where filter_width is 0;
#                                   swept_k_fit leaves those points out)
#         search_runs (swept_set_edge)
#         transfer_base, pass_width, pass_output_width (swept_set_edge)
#                                   only in an arc with a filter_width of 0:
#                                   the width output_width's ratios multiply
#                                   (filter_width, or where that is 0 the arc's
#                                   tp there: setchar::transfer_base), the
#                                   smallest input width that passed
#                                   (filter_width, or the smallest width tried)
#                                   and the output width measured there.  A
#                                   file or arc without them: transfer_base is
#                                   filter_width (and no point has filter_width 0)
#         output_width (swept_set_transfer)  measured output width at input
#                                   width ratio x transfer_base (= filter_width
#                                   where that is > 0): ratio x slew x load
#         paper_output_width (swept_set_paper)  the paper's four-region model
#                                   with this file's k: input width x load, at
#                                   input slew paper_slew
#       }
#       swept_strike () {           one per strike and held input state
#         strike, held_state, side_inputs, index_2 loads, qcrit_fC per load,
#         width, lead_slew, trail_slew (swept_set_strike): charge ratio
#                                   (collected charge / qcrit) x load
#         swept_strike_receiver (CELL) {   one per receiver kind
#           lead_rcv_shift, lead_rcv_drive, trail_rcv_shift, trail_rcv_drive
#                                   (swept_set_strike) the receiver-equivalent
#                                   corrections of each struck edge: a CELL
#                                   reading the node at load C responds after
#                                   D(slew, C) + shift + (drive - 1) b C, with
#                                   b = dD/dC of its own table (setchar.tcl)
#         }
#       }
#     }
#   }
# 3-D values are written as Liberty writes them: one quoted row per
# (index_1, index_2) pair, index_3 along the row.

namespace eval ::swept::edgetab {
    # The tables of a swept_strike group, and the strike result each holds.
    variable strike_tables {width width lead_slew lead trail_slew trail}
    # The tables of a swept_strike_receiver group, and the correction each holds.
    variable receiver_tables {lead_rcv_shift lead_shift lead_rcv_drive lead_drive
        trail_rcv_shift trail_shift trail_rcv_drive trail_drive}
    # Input widths of the paper table, as multiples of tp at the reference point.
    variable paper_multiples {0.5 1 1.2 1.5 2 2.5 3 4 6 10}
    # The per-point tables of an arc with a point that passes every width
    # (filter_width 0), and the result each holds; absent from the results
    # (and the file) of an arc without one.
    variable pass_tables {transfer_base base pass_width pass pass_output_width pass_out}
}

proc ::swept::edgetab::fmt {x} { format %.6g $x }
proc ::swept::edgetab::flist {l} { return "\"[join [lmap x $l {fmt $x}] {, }]\"" }

proc ::swept::edgetab::table2 {L name tpl i1 i2 rows indent} {
    upvar 1 $L out
    Table out $name $tpl [list $i1 $i2] $rows $indent
}

proc ::swept::edgetab::table3 {L name tpl i1 i2 i3 blocks indent} {
    upvar 1 $L out
    Table out $name $tpl [list $i1 $i2 $i3] [concat {*}$blocks] $indent
}

# A Liberty table group: index_1 .. index_N from INDICES, then the ROWS
# (the last index varying fastest), one quoted row per line.
proc ::swept::edgetab::Table {L name tpl indices rows indent} {
    upvar 1 $L out
    lappend out "$indent$name ($tpl) \{"
    set k 0
    foreach ix $indices { lappend out "$indent  index_[incr k] ([flist $ix]);" }
    lappend out "$indent  values ( \\"
    set n [llength $rows]
    set i 0
    foreach r $rows {
        incr i
        lappend out "$indent    [flist $r][expr {$i < $n ? ", \\" : " \\"}]"
    }
    lappend out "$indent  );"
    lappend out "$indent\}"
}

# The paper table of one arc: input widths (multiples of tp at the reference
# slew and middle load) x loads, at the reference slew.
proc ::swept::edgetab::paper_table {a slews loads k} {
    variable paper_multiples
    set si [expr {min(1, [llength $slews] - 1)}]
    set sref [lindex $slews $si]
    set li [expr {[llength $loads] / 2}]
    set tpref [lindex [dict get $a tp] $si $li]
    set widths [lmap m $paper_multiples {format %.4g [expr {$m * $tpref}]}]
    set rows {}
    foreach w $widths {
        set row {}
        foreach l $loads j [lindex [dict get $a tp] $si] d [lindex [dict get $a dt] $si] {
            lappend row [lindex [::swept::surrogate::paper $w $j $d $k] 0]
        }
        lappend rows $row
    }
    return [list $sref $widths $rows]
}

# Write the SET tables of cells KEYS at CORNER into FILE.  Returns FILE.
proc ::swept::edgetab::write {file keys corner} {
    set reslist [lmap key $keys {::swept::setchar::result $key $corner}]
    set cells [lmap key $keys {::swept::arcs::cell $key}]
    set flavours [lsort -unique [lmap c $cells {dict get $c flavour}]]
    if {[llength $flavours] != 1} {
        ::swept::fail SET-10 "write_set_tables: cells of several flavours ([join $flavours {, }])"
    }
    set fl [lindex $flavours 0]
    set c [::swept::kit::corner $corner]
    set cond [::swept::arcs::conditions [lindex $cells 0] $corner]
    set kkeys [::swept::setchar::k_keys $keys]
    set kf [::swept::setchar::k_fit [lmap key $kkeys {::swept::setchar::result $key $corner}]]
    set name [string map {swept_ swept_edge_set_} [::swept::libwrite::lib_name $fl $c]]
    set L {}
    lappend L "/* SWEPT edge-model SET tables (a comparison, not SWEPT's SET data): single-stage ngspice runs of the ASAP7 kit's $fl netlists, models 7nm_[dict get $c models]."
    lappend L "   Pulse polarity names the input pulse by its leading edge (rise = 0->1->0); tp is the delay of the"
    lappend L "   edge that starts the output pulse and dt = D(trailing) - D(leading), from SWEPT's delay tables."
    lappend L "   filter_width is measured (the narrowest input pulse whose output crosses VDD/2); k = filter_width / tp."
    lappend L "   Strike widths: width at VDD/2 of the struck output at charge ratio x qcrit; edge slews are 10-90 %"
    set any_all_pass 0
    foreach r $reslist {
        foreach a [dict get $r arcs] { if {[dict exists $a pass_out]} { set any_all_pass 1 } }
    }
    if {$any_all_pass} {
        lappend L "   equivalents of the slope between VDD/2 and 60 % (held high) or 40 % (held low) of VDD."
        lappend L "   filter_width 0: the output crosses VDD/2 at every input width tried (any pulse passes); that arc's"
        lappend L "   output_width is measured at ratio x transfer_base (tp where filter_width is 0), and pass_width /"
        lappend L "   pass_output_width give the smallest width that passed and its output width. */"
    } else {
        lappend L "   equivalents of the slope between VDD/2 and 60 % (held high) or 40 % (held low) of VDD. */"
    }
    lappend L "library ($name) \{"
    lappend L "  comment : \"SWEPT SET tables, [dict get $c models] [fmt [dict get $c vdd]] V [fmt [dict get $c temp]] C\";"
    lappend L "  delay_library : \"[::swept::libwrite::lib_name $fl $c]\";"
    lappend L "  time_unit : \"[dict get $cond time_unit]\";"
    lappend L "  capacitive_load_unit ([join [dict get $cond cap_unit] ,]);"
    lappend L "  voltage_unit : \"[dict get $cond voltage_unit]\";"
    lappend L "  nom_voltage : [fmt [dict get $c vdd]];"
    lappend L "  nom_temperature : [fmt [dict get $c temp]];"
    lappend L "  models : \"[dict get $c models]\";"
    lappend L "  flavour : \"$fl\";"
    lappend L "  swept_k_fit () \{"
    foreach {a k} {k k k_p10 lo k_p90 hi k_min min k_max max points n search_runs runs} {
        lappend L "    $a : [fmt [dict get $kf $k]];"
    }
    lappend L "    paper_k : [fmt $::swept::setchar::paper_k];"
    if {[dict get $kf all_pass]} { lappend L "    all_pass_points : [dict get $kf all_pass];" }
    lappend L "    fitted_on : \"[join [lmap k $kkeys {dict get [::swept::arcs::cell $k] name}] { }]\";"
    lappend L "  \}"
    foreach {t v1 v2 v3} {swept_set_edge input_net_transition total_output_net_capacitance {}
                          swept_set_transfer input_pulse_width_ratio input_net_transition total_output_net_capacitance
                          swept_set_paper input_pulse_width total_output_net_capacitance {}
                          swept_set_strike collected_charge_ratio total_output_net_capacitance {}} {
        lappend L "  lu_table_template ($t) \{"
        lappend L "    variable_1 : $v1;"
        lappend L "    variable_2 : $v2;"
        if {$v3 ne ""} { lappend L "    variable_3 : $v3;" }
        lappend L "  \}"
    }
    foreach key $keys r $reslist cell $cells {
        set sl [dict get $r slews]
        set ld [dict get $r loads]
        lappend L "  cell ([dict get $cell name]) \{"
        foreach a [dict get $r arcs] {
            lappend L "    swept_set_arc () \{"
            lappend L "      related_pin : \"[dict get $a pin]\";"
            lappend L "      when : \"[dict get $a when]\";"
            lappend L "      side_inputs : \"[::swept::qcrit::side_text [dict get $a side]]\";"
            lappend L "      timing_sense : [dict get $a sense];"
            lappend L "      pulse_polarity : [dict get $a pol];"
            lappend L "      output_leading_edge : [dict get $a out_lead];"
            set lh {}
            set hl {}
            foreach rt [dict get $a tp] rd [dict get $a dt] {
                set rl {}
                set rh {}
                foreach t $rt d $rd {
                    if {[dict get $a out_lead] eq "rise"} {
                        lappend rl $t
                        lappend rh [expr {$t + $d}]
                    } else {
                        lappend rh $t
                        lappend rl [expr {$t + $d}]
                    }
                }
                lappend lh $rl
                lappend hl $rh
            }
            foreach {n v} [list tp [dict get $a tp] dt [dict get $a dt] tp_lh $lh tp_hl $hl \
                               filter_width [dict get $a wmin] k [dict get $a k] search_runs [dict get $a runs]] {
                table2 L $n swept_set_edge $sl $ld $v "      "
            }
            if {[dict exists $a pass_out]} {
                foreach {n k} $::swept::edgetab::pass_tables {
                    table2 L $n swept_set_edge $sl $ld [dict get $a $k] "      "
                }
            }
            table3 L output_width swept_set_transfer [dict get $r ratios] $sl $ld [dict get $a transfer] "      "
            lassign [paper_table $a $sl $ld [dict get $kf k]] sref widths rows
            lappend L "      paper_slew : [fmt $sref];"
            table2 L paper_output_width swept_set_paper $widths $ld $rows "      "
            lappend L "    \}"
        }
        foreach s [dict get $r strikes] {
            lappend L "    swept_strike () \{"
            lappend L "      strike : \"[dict get $s strike]\";"
            set st [::swept::qcrit::strike [dict get $s strike]]
            lappend L "      tau_a : [fmt [dict get $st tau_a]];"
            lappend L "      tau_b : [fmt [dict get $st tau_b]];"
            lappend L "      held_state : [dict get $s state];"
            lappend L "      side_inputs : \"[::swept::qcrit::side_text [dict get $s side]]\";"
            lappend L "      index_2 ([flist [dict get $s loads]]);"
            lappend L "      qcrit_fC ([flist [dict get $s qcrit]]);"
            lappend L "      search_runs ([flist [dict get $s runs]]);"
            foreach {n k} $::swept::edgetab::strike_tables {
                table2 L $n swept_set_strike [dict get $r strike_ratios] [dict get $s loads] [dict get $s $k] "      "
            }
            dict for {rname rt} [dict get $s receivers] {
                lappend L "      swept_strike_receiver ($rname) \{"
                foreach {n k} $::swept::edgetab::receiver_tables {
                    table2 L $n swept_set_strike [dict get $r strike_ratios] [dict get $s loads] [dict get $rt $k] "        "
                }
                lappend L "      \}"
            }
            lappend L "    \}"
        }
        lappend L "  \}"
    }
    lappend L "\}"
    ::swept::write_text $file "[join $L \n]\n"
    return $file
}

# --- reader ----------------------------------------------------------------------------

proc ::swept::edgetab::nums {node name} {
    set v [lindex [::swept::lib::cattrs $node $name] 0 0]
    return [::swept::lib::numlist $v]
}

proc ::swept::edgetab::has_table {g name} {
    foreach c [::swept::lib::children $g] {
        if {[lindex $c 0] eq "group" && [lindex $c 1] eq $name} { return 1 }
    }
    return 0
}

proc ::swept::edgetab::get_table {g name} {
    foreach c [::swept::lib::children $g] {
        if {[lindex $c 0] eq "group" && [lindex $c 1] eq $name} {
            set i1 [nums $c index_1]
            set i2 [nums $c index_2]
            set rows [lmap r [lindex [::swept::lib::cattrs $c values] 0] {::swept::lib::numlist $r}]
            set out [dict create index_1 $i1 index_2 $i2 values $rows]
            if {[llength [::swept::lib::cattrs $c index_3]]} {
                set i3 [nums $c index_3]
                set blocks {}
                for {set i 0} {$i < [llength $i1]} {incr i} {
                    lappend blocks [lrange $rows [expr {$i * [llength $i2]}] [expr {($i + 1) * [llength $i2] - 1}]]
                }
                dict set out index_3 $i3
                dict set out values $blocks
            }
            return $out
        }
    }
    ::swept::fail SET-11 "SET tables: group [lindex $g 1] has no table $name"
}

proc ::swept::edgetab::side_dict {text} {
    set d [dict create]
    foreach kv [split $text ,] {
        if {$kv eq ""} continue
        lassign [split $kv =] k v
        dict set d $k $v
    }
    return $d
}

# Read a SET tables file.  Returns dict: name, file, flavour, models, vdd,
# temp, time_unit, cap_unit, k (dict as k_fit), paper_k, delay_library, and
# cells: dict cell -> {slews loads ratios strike_ratios arcs strikes} in the
# shape of the SET characterisation results.
proc ::swept::edgetab::read {file} {
    if {![file readable $file]} {
        ::swept::fail SET-12 "SET tables file $file does not exist"
    }
    set lib [::swept::lib::parse [::swept::lib::read_text $file] $file]
    set lib [lindex $lib 0]
    if {[lindex $lib 0] ne "group" || [lindex $lib 1] ne "library"} {
        ::swept::fail SET-12 "$file: no library group"
    }
    set out [dict create name [lindex $lib 2 0] file $file]
    foreach a {flavour models nom_voltage nom_temperature time_unit delay_library} {
        set v [::swept::lib::attr $lib $a ""]
        if {$v eq ""} { ::swept::fail SET-12 "$file: no $a in the library header" }
        dict set out $a $v
    }
    dict set out cap_unit [lindex [::swept::lib::cattrs $lib capacitive_load_unit] 0]
    set kg [lindex [::swept::lib::groups $lib swept_k_fit] 0]
    if {$kg eq ""} { ::swept::fail SET-12 "$file: no swept_k_fit group" }
    set kd [dict create]
    foreach {a k} {k k k_p10 lo k_p90 hi k_min min k_max max points n search_runs runs} {
        dict set kd $k [::swept::lib::attr $kg $a]
    }
    dict set out k $kd
    # Points left out of k (filter_width 0); older files have none.
    dict set out k all_pass [::swept::lib::attr $kg all_pass_points 0]
    dict set out paper_k [::swept::lib::attr $kg paper_k]
    set cells [dict create]
    foreach cg [::swept::lib::groups $lib cell] {
        set arcs {}
        set slews {}
        set loads {}
        set ratios {}
        foreach g [::swept::lib::groups $cg swept_set_arc] {
            set a [dict create pin [::swept::lib::attr $g related_pin] when [::swept::lib::attr $g when ""] \
                side [side_dict [::swept::lib::attr $g side_inputs ""]] sense [::swept::lib::attr $g timing_sense] \
                pol [::swept::lib::attr $g pulse_polarity] out_lead [::swept::lib::attr $g output_leading_edge]]
            foreach {n k} {tp tp dt dt filter_width wmin k k search_runs runs} {
                set t [get_table $g $n]
                dict set a $k [dict get $t values]
                set slews [dict get $t index_1]
                set loads [dict get $t index_2]
            }
            # base: what output_width's ratios multiply; an arc (or an older
            # file) without transfer_base has it equal to filter_width.
            if {[has_table $g transfer_base]} {
                foreach {n k} $::swept::edgetab::pass_tables {
                    dict set a $k [dict get [get_table $g $n] values]
                }
            } else {
                dict set a base [dict get $a wmin]
            }
            set t [get_table $g output_width]
            set ratios [dict get $t index_1]
            dict set a transfer [dict get $t values]
            set p [get_table $g paper_output_width]
            dict set a paper [dict create slew [::swept::lib::attr $g paper_slew] widths [dict get $p index_1] \
                loads [dict get $p index_2] values [dict get $p values]]
            lappend arcs $a
        }
        set strikes {}
        set sratios {}
        foreach g [::swept::lib::groups $cg swept_strike] {
            set s [dict create strike [::swept::lib::attr $g strike] state [::swept::lib::attr $g held_state] \
                side [side_dict [::swept::lib::attr $g side_inputs ""]] loads [nums $g index_2] \
                qcrit [nums $g qcrit_fC] runs [nums $g search_runs] \
                tau_a [::swept::lib::attr $g tau_a] tau_b [::swept::lib::attr $g tau_b]]
            foreach {n k} $::swept::edgetab::strike_tables {
                set t [get_table $g $n]
                dict set s $k [dict get $t values]
                set sratios [dict get $t index_1]
            }
            set rtabs [dict create]
            foreach rg [::swept::lib::groups $g swept_strike_receiver] {
                foreach {n k} $::swept::edgetab::receiver_tables {
                    dict set rtabs [lindex $rg 2 0] $k [dict get [get_table $rg $n] values]
                }
            }
            dict set s receivers $rtabs
            lappend strikes $s
        }
        dict set cells [lindex $cg 2 0] [dict create slews $slews loads $loads ratios $ratios \
            strike_ratios $sratios arcs $arcs strikes $strikes]
    }
    dict set out cells $cells
    return $out
}

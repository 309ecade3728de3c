# Liberty writer room: one fragment per cell and one header per library,
# merged by make (mk/merge.mk).  Liberty's own names throughout; one statement
# per line (OpenSTA 3.1 misreads a library written on one line).

namespace eval ::swept::libwrite {}

proc ::swept::libwrite::fmt {x} {
    return [format %.6g $x]
}

proc ::swept::libwrite::vtag {v} {
    return [string map {. p} [format %.2f $v]]V
}

# Library name: flavour, corner and supply, e.g. swept_R_TT_0p70V_25C.
proc ::swept::libwrite::lib_name {flavour corner {netlist extracted}} {
    set t [dict get $corner temp]
    set tt [expr {$t < 0 ? "m[expr {-$t}]" : $t}]
    set suffix [expr {$netlist eq "extracted" ? "" : "_$netlist"}]
    return "swept_${flavour}_[dict get $corner models]_[vtag [dict get $corner vdd]]_[format %g $tt]C$suffix"
}

proc ::swept::libwrite::header {name corner cond templates netlist flavour {qcrit 0} {ccsn 0}} {
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set oc "PVT_[vtag $vdd]_[format %g $temp]C"
    set L {}
    lappend L "/* Written by SWEPT from its own ngspice runs of the ASAP7 kit's $flavour netlists ($netlist),"
    lappend L "   models 7nm_[dict get $corner models]; thresholds and units as the kit's shipped header says. */"
    lappend L "library ($name) \{"
    lappend L "  comment : \"SWEPT characterisation, [dict get $corner models] [fmt $vdd] V [fmt $temp] C, $netlist netlists\";"
    lappend L "  delay_model : table_lookup;"
    lappend L "  time_unit : \"[dict get $cond time_unit]\";"
    lappend L "  voltage_unit : \"[dict get $cond voltage_unit]\";"
    lappend L "  capacitive_load_unit ([join [dict get $cond cap_unit] ,]);"
    lappend L "  voltage_map (VDD, [fmt $vdd]);"
    lappend L "  voltage_map (VSS, 0);"
    foreach k {input_threshold_pct_fall input_threshold_pct_rise
               output_threshold_pct_fall output_threshold_pct_rise
               slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
               slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
               slew_derate_from_library} {
        lappend L "  $k : [fmt [dict get $cond $k]];"
    }
    lappend L "  nom_process : [fmt [dict get $cond nom_process]];"
    lappend L "  nom_temperature : [fmt $temp];"
    lappend L "  nom_voltage : [fmt $vdd];"
    lappend L "  operating_conditions ($oc) \{"
    lappend L "    process : [fmt [dict get $cond nom_process]];"
    lappend L "    temperature : [fmt $temp];"
    lappend L "    voltage : [fmt $vdd];"
    lappend L "  \}"
    lappend L "  default_operating_conditions : $oc;"
    set maxslew 0
    dict for {tname t} $templates {
        # Each template with its own variables, as the kit's header has them
        # (delay: slew x load; a flop's constraint and pulse-width tables).
        set v1 [expr {[dict exists $t variable_1] && [dict get $t variable_1] ne "" ? [dict get $t variable_1] : "input_net_transition"}]
        set v2 [expr {[dict exists $t variable_2] ? [dict get $t variable_2] : "total_output_net_capacitance"}]
        lappend L "  lu_table_template ($tname) \{"
        lappend L "    variable_1 : $v1;"
        if {$v2 ne ""} { lappend L "    variable_2 : $v2;" }
        lappend L "    index_1 (\"[join [lmap x [dict get $t index_1] {fmt $x}] {, }]\");"
        if {$v2 ne ""} { lappend L "    index_2 (\"[join [lmap x [dict get $t index_2] {fmt $x}] {, }]\");" }
        lappend L "  \}"
        set maxslew [expr {max($maxslew, [tcl::mathfunc::max {*}[dict get $t index_1]])}]
    }
    lappend L "  default_max_transition : [fmt $maxslew];"
    if {$ccsn} { lappend L {*}[::swept::ccsn::header_lines first] }
    if {$qcrit} {
        # SWEPT's critical charge: a user group on the output pin, one per
        # (strike, struck state, input state, load).  OpenSTA reads it
        # silently and cannot return it; ::swept::qcrit::read_lib can.
        lappend L "  define_group (swept_qcrit, pin);"
        foreach {a t} {strike string struck_state string side_inputs string load float
                       tau_a float tau_b float qcrit_fC float q_sim_fC float runs integer} {
            lappend L "  define ($a, swept_qcrit, $t);"
        }
    }
    return "[join $L \n]\n"
}

# Templates of refined tables, per library being written: dict
# {template index_1 index_2} -> name (reset by write_cells).
namespace eval ::swept::libwrite {
    variable fine_tpls [dict create]
}

# The template a table TB ({index_1 index_2 values}) of a cell whose grid
# template is TPL names: TPL itself when TB has TPL's points count, else a
# template of TB's own points (TPL's variables), named TPL_<n1>x<n2>_<k>.
proc ::swept::libwrite::table_template {tpl tb} {
    variable fine_tpls
    variable cur_templates
    set base [dict get $cur_templates $tpl]
    if {[llength [dict get $tb index_1]] == [llength [dict get $base index_1]] &&
        [llength [dict get $tb index_2]] == [llength [dict get $base index_2]]} {
        return $tpl
    }
    set k [list $tpl [dict get $tb index_1] [dict get $tb index_2]]
    if {![dict exists $fine_tpls $k]} {
        set name "${tpl}_[llength [dict get $tb index_1]]x[llength [dict get $tb index_2]]_[expr {[dict size $fine_tpls] + 1}]"
        dict set fine_tpls $k $name
    }
    return [dict get $fine_tpls $k]
}

proc ::swept::libwrite::table {kind tpl grid rows indent} {
    set L {}
    lappend L "$indent$kind ($tpl) \{"
    lappend L "$indent  index_1 (\"[join [lmap x [dict get $grid index_1] {fmt $x}] {, }]\");"
    lappend L "$indent  index_2 (\"[join [lmap x [dict get $grid index_2] {fmt $x}] {, }]\");"
    lappend L "$indent  values ( \\"
    set n [llength $rows]
    set i 0
    foreach row $rows {
        incr i
        set sep [expr {$i < $n ? ", \\" : " \\"}]
        lappend L "$indent    \"[join [lmap x $row {fmt $x}] {, }]\"$sep"
    }
    lappend L "$indent  );"
    lappend L "$indent\}"
    return $L
}

proc ::swept::libwrite::cell_fragment {res {qres {}} {ccsn 0} {skip {}}} {
    set cell [dict get $res cell]
    set info [dict get $cell info]
    set grid [dict get $res grid]
    set tpl [dict get $grid template]
    set L {}
    lappend L "  cell ([dict get $cell name]) \{"
    lappend L "    area : [fmt [dict get $cell area]];"
    foreach {pg type} {VDD primary_power VSS primary_ground} {
        lappend L "    pg_pin ($pg) \{"
        lappend L "      pg_type : $type;"
        lappend L "      voltage_name : \"$pg\";"
        lappend L "    \}"
    }
    set maxslew [tcl::mathfunc::max {*}[dict get $grid index_1]]
    foreach pin [dict get $info inputs] {
        lassign [dict get $res caps $pin rise] rmax rmin
        lassign [dict get $res caps $pin fall] fmax fmin
        lappend L "    pin ($pin) \{"
        lappend L "      direction : input;"
        lappend L "      related_power_pin : VDD;"
        lappend L "      related_ground_pin : VSS;"
        lappend L "      capacitance : [fmt [expr {max($rmax, $fmax)}]];"
        lappend L "      rise_capacitance : [fmt $rmax];"
        lappend L "      rise_capacitance_range ([fmt $rmin], [fmt $rmax]);"
        lappend L "      fall_capacitance : [fmt $fmax];"
        lappend L "      fall_capacitance_range ([fmt $fmin], [fmt $fmax]);"
        lappend L "      max_transition : [fmt $maxslew];"
        if {$ccsn} {
            lappend L {*}[::swept::ccsn::pin_lines [dict get $cell name] $pin [dict get $res cond name] [dict get $res cond cap_scale] "      " first $skip]
        }
        lappend L "    \}"
    }
    set out [dict get $info output]
    lappend L "    pin ($out) \{"
    lappend L "      direction : output;"
    lappend L "      function : \"[dict get $cell function]\";"
    lappend L "      related_power_pin : VDD;"
    lappend L "      related_ground_pin : VSS;"
    lappend L "      max_capacitance : [fmt [tcl::mathfunc::max {*}[dict get $grid index_2]]];"
    foreach arc [dict get $res arcs] {
        lappend L "      timing () \{"
        lappend L "        related_pin : \"[dict get $arc pin]\";"
        lappend L "        timing_sense : [dict get $arc sense];"
        lappend L "        timing_type : combinational;"
        if {[dict get $arc when] ne ""} {
            lappend L "        when : \"[dict get $arc when]\";"
            lappend L "        sdf_cond : \"[::swept::logic::sdf_cond_string [dict get $arc side]]\";"
        }
        # Each table with its own index_1/index_2 (the kit's points, plus
        # those refinement added to this table: arcs::refine); a refined
        # table names a template of its own size (ABC in Yosys asserts that
        # a table's index has as many points as its template's).
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            set tb [::swept::arcs::table_of $arc $kind $grid]
            lappend L {*}[table $kind [table_template $tpl $tb] $tb [dict get $tb values] "        "]
        }
        lappend L "      \}"
    }
    foreach q $qres {
        set st [::swept::qcrit::strike [dict get $q strike]]
        set side [dict get $q side]
        set tag [qcrit_tag $q]
        lappend L "      swept_qcrit ($tag) \{"
        lappend L "        strike : \"[dict get $q strike]\";"
        lappend L "        struck_state : \"[dict get $q state]\";"
        lappend L "        side_inputs : \"[::swept::qcrit::side_text $side]\";"
        lappend L "        when : \"[::swept::logic::when_string $side]\";"
        lappend L "        load : [fmt [dict get $q load]];"
        lappend L "        tau_a : [fmt [dict get $st tau_a]];"
        lappend L "        tau_b : [fmt [dict get $st tau_b]];"
        lappend L "        qcrit_fC : [fmt [expr {[dict get $q qcrit] * 1e15}]];"
        lappend L "        q_sim_fC : [fmt [expr {[dict get $q q_sim] * 1e15}]];"
        lappend L "        runs : [dict get $q runs];"
        lappend L "      \}"
    }
    lappend L "    \}"
    lappend L "  \}"
    return "[join $L \n]\n"
}

# Write one library FILE of the cells KEYS at CORNER_NAME, judged by the
# gates (gates::liberty) on what was written: a cell with an arc or table
# that misses its gate is left out (a cell without one of its arcs would
# leave STA without a path through that pin), a critical-charge group whose
# playback misses leaves alone; the library is written again without them,
# and the left-out list goes beside it (FILE's root + .leftout) and to the
# terminal.  GATE 0 writes without judging (SWEPT's own scratch copies
# only; write_lib always judges).
namespace eval ::swept::libwrite {
    # The verdicts of the last judged library, by file (tests read them).
    variable verdicts
    array set verdicts {}
}
proc ::swept::libwrite::write {file keys corner_name {ccsn 0} {gate 1}} {
    variable verdicts
    # -ccsn: the stage tables judged first (fresh operating points and AC
    # runs at off-grid points, gates::ccsn_verdicts); a stage that misses is
    # left out of the ccsn groups (its cell's timing stays).
    set skip {}
    set cv {}
    if {$ccsn && $gate} {
        if {![llength [::swept::ccsn::all_stages $keys $corner_name]]} {
            ::swept::fail LIBW-5 "write_lib $file -ccsn: no stage tables of [join [lmap k $keys {dict get [::swept::arcs::cell $k] name}] {, }] at $corner_name (char_run -what csm first)"
        }
        set cv [::swept::gates::ccsn_verdicts $keys $corner_name]
        foreach v $cv { if {![dict get $v pass]} { lappend skip [dict get $v stage] } }
    }
    set name [write_cells $file $keys $corner_name $ccsn {} $skip]
    if {!$gate} { return $name }
    set g [::swept::gates::liberty $file $keys $corner_name]
    set vs [concat [dict get $g verdicts] $cv]
    dict set g verdicts $vs
    set verdicts([file normalize $file]) $g
    set drop {}
    set skipq [dict create]
    foreach v $vs {
        if {[dict get $v pass]} continue
        if {[dict get $v gate] eq "qcrit_playback"} {
            regexp {^swept_qcrit \((.*)\)$} [dict get $v item] - tag
            dict lappend skipq [dict get $v cell] $tag
        } elseif {[dict get $v gate] eq "csm_table"} {
            # (a stage: left out of the ccsn groups above, not the cell)
        } elseif {[dict get $v cell] ni $drop} {
            lappend drop [dict get $v cell]
        }
    }
    set keep [lmap k $keys {expr {[dict get [::swept::arcs::cell $k] name] in $drop ? [continue] : $k}}]
    set leftout "[file rootname $file].leftout"
    set extra [lmap l [dict get $g text] {string cat "# " $l}]
    ::swept::write_text $leftout [::swept::gates::leftout_text [file tail $file] $vs $extra]
    set nq [llength [concat {*}[dict values $skipq]]]
    if {![llength $keep]} {
        file delete $file
        ::swept::fail LIBW-4 "write_lib $file: no cell passed its gates ([llength $drop] left out: [join $drop {, }]); see $leftout"
    }
    if {[llength $drop] || $nq} {
        set name [write_cells $file $keep $corner_name $ccsn $skipq $skip]
    }
    ::swept::info_msg "write_lib: [file tail $file]: [llength $keep] of [llength $keys] cells written[expr {[llength $drop] ? ", left out: [join $drop {, }]" : ""}][expr {$nq ? ", $nq critical-charge group(s) left out" : ""}]; gates in $leftout"
    foreach v $vs {
        if {![dict get $v pass]} {
            ::swept::info_msg "write_lib: left out: [dict get $v cell] [dict get $v item]: [dict get $v gate] [::swept::gates::fmt_value [dict get $v measured] [dict get $v unit]] (bound [::swept::gates::fmt_value [dict get $v bound] [dict get $v unit]])"
        }
    }
    return $name
}

# Write the fragments of one library into PARTS (header.lib, cells/*.lib),
# then let make merge them into FILE.  SKIPQ: cell name -> critical-charge
# group tags left out.
proc ::swept::libwrite::write_cells {file keys corner_name {ccsn 0} {skipq {}} {skip {}}} {
    if {![llength $keys]} {
        ::swept::fail LIBW-1 "write_lib $file: no characterised cells to write"
    }
    set corner [::swept::kit::corner $corner_name]
    set first [::swept::arcs::result [lindex $keys 0] $corner_name]
    set flavour [dict get $first cell flavour]
    set netlist [dict get $first cell netlist]
    set name [lib_name $flavour $corner $netlist]
    # Fragments per process: two runs writing a library of the same name
    # into different folders never share them.
    set parts [::swept::kit::work libparts [pid] [file tail $file]]
    file delete -force $parts
    file mkdir [file join $parts cells]
    set templates {}
    set has_qcrit 0
    set cond [dict get $first cond]
    variable fine_tpls
    variable cur_templates
    set fine_tpls [dict create]
    set cur_templates [dict get $cond templates]
    foreach key $keys {
        set res [::swept::arcs::result $key $corner_name]
        set g [dict get $res grid]
        set tpl [dict get $g template]
        set hdr_tpl [dict get [dict get $res cond] templates $tpl]
        dict set templates $tpl $hdr_tpl
        dict set cur_templates $tpl $hdr_tpl
        if {[dict exists $res seq]} {
            set templates [dict merge $templates [::swept::seq::templates $res]]
        }
        foreach k {time_unit cap_unit slew_derate_from_library input_threshold_pct_rise output_threshold_pct_rise
                   slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise} {
            if {[dict get $res cond $k] ne [dict get $cond $k]} {
                ::swept::fail LIBW-2 "write_lib: cells disagree on $k ([dict get $res cond $k] vs [dict get $cond $k]); cannot share one library"
            }
        }
        set qres [::swept::qcrit::cell_results $key $corner_name]
        set cname [dict get $res cell name]
        if {[dict exists $skipq $cname]} {
            set qres [lmap q $qres {expr {[qcrit_tag $q] in [dict get $skipq $cname] ? [continue] : $q}}]
        }
        if {[llength $qres]} { set has_qcrit 1 }
        set f [open [file join $parts cells [dict get $res cell name].lib] w]
        if {[dict exists $res seq]} {
            puts -nonewline $f [::swept::seq::cell_fragment $res]
        } else {
            puts -nonewline $f [cell_fragment $res $qres $ccsn $skip]
        }
        close $f
    }
    # The refined tables' templates (table_template), in the header too.
    dict for {k tname} $fine_tpls {
        lassign $k tpl i1 i2
        dict set templates $tname [dict merge [dict get $cur_templates $tpl] [dict create index_1 $i1 index_2 $i2]]
    }
    set f [open [file join $parts header.lib] w]
    puts -nonewline $f [header $name $corner $cond $templates $netlist $flavour $has_qcrit $ccsn]
    close $f
    merge $parts $file
    ::swept::lib::forget $file
    if {$ccsn} {
        write_companion $file $name $keys $corner_name $cond $skip
    } else {
        file delete [::swept::ccsn::companion $file]
    }
    file delete -force $parts
    catch {file delete [file dirname $parts]}
    return $name
}

# The companion of a -ccsn library (ccsn::companion): SWEPT's full stage
# tables (swept_csm_stage), in Liberty's grammar, cell by cell and pin by
# pin as the main library holds their ccsn_first_stage groups.  Kept apart
# because they are large (about 10 MB per stage with an internal node) and
# no timing tool reads them; SWEPT's reader reads both files.
proc ::swept::libwrite::write_companion {file name keys corner_name cond skip} {
    set comp [::swept::ccsn::companion $file]
    set f [open $comp.tmp w]
    puts $f "/* SWEPT stage tables (swept_csm_stage) of $name: the waveform model's per-stage current sources,"
    puts $f "   the companion of [file tail $file], which holds the ccsn_first_stage groups. */"
    puts $f "library (${name}_csm) \{"
    puts $f "  time_unit : \"[dict get $cond time_unit]\";"
    puts $f "  voltage_unit : \"[dict get $cond voltage_unit]\";"
    puts $f "  capacitive_load_unit ([join [dict get $cond cap_unit] ,]);"
    puts $f [join [::swept::ccsn::header_lines stage] \n]
    foreach key $keys {
        set res [::swept::arcs::result $key $corner_name]
        if {[dict exists $res seq]} continue
        set cell [dict get $res cell]
        set pins {}
        foreach pin [dict get $cell info inputs] {
            set pl [::swept::ccsn::pin_lines [dict get $cell name] $pin $corner_name [dict get $res cond cap_scale] "      " stage $skip]
            if {[llength $pl]} { lappend pins "    pin ($pin) \{" {*}$pl "    \}" }
        }
        if {![llength $pins]} continue
        puts $f "  cell ([dict get $cell name]) \{"
        puts $f [join $pins \n]
        puts $f "  \}"
    }
    puts $f "\}"
    close $f
    file rename -force $comp.tmp $comp
    ::swept::lib::forget $comp
}

# The name of a swept_qcrit group: strike, struck state, side inputs, load.
proc ::swept::libwrite::qcrit_tag {q} {
    return "[dict get $q strike]_[dict get $q state]_[join [lmap {k v} [dict get $q side] {string cat $k $v}] _]_[string map {. p} [fmt [dict get $q load]]]"
}

proc ::swept::libwrite::merge {parts file} {
    variable mkfile
    if {[catch {exec make -s -f $::swept::libwrite::mkfile PARTS=$parts LIB=[file normalize $file] 2>@1} err]} {
        ::swept::fail LIBW-3 "merging $parts into $file failed: $err"
    }
}
set ::swept::libwrite::mkfile [file normalize [file join [file dirname [info script]] .. .. mk merge.mk]]

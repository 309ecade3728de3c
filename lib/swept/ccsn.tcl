# CCSN room: the stage tables of the CSM room written as Liberty and read
# back.  Liberty's own CCS noise names where they cover the model, in the
# input pin's group, one per side-input state (when):
#   ccsn_first_stage { is_needed, is_inverting, stage_type, miller_cap_rise,
#     miller_cap_fall, when, dc_current (input_voltage x output_voltage) }
# where dc_current is the current into the output (library current unit),
# the internal node (if any) at its DC level.  SWEPT's own groups carry the
# rest of the model, which Liberty has no names for (documented in the
# header's define statements):
#   swept_csm_stage { when, swept_terminals "in [int] out", swept_internal_net,
#     swept_internal_node, swept_csm_current (TERMINAL) {index_1..3, values},
#     swept_csm_capacitance (ROW_COL) {index_1..3, values} }
# with every terminal's DC current over the full grid (input, [internal],
# output voltage) and the full capacitance matrix C(row, column).
# Tables of three indices are written as Liberty writes them: one string per
# (index_1, index_2) pair holding the index_3 row.

namespace eval ::swept::ccsn {
    # Library units of the written tables (the shipped header's current unit).
    variable current_unit "1mA"
    variable current_scale 1e-3
}

# ("nan": a point not characterised, both input and output past the near
# band of the CSM room; written as such in SWEPT's own groups only)
proc ::swept::ccsn::fmt {x} { if {[string equal nan $x]} { return nan }; format %.6g $x }
proc ::swept::ccsn::flist {l} { return "\"[join [lmap x $l {fmt $x}] {, }]\"" }

# Header lines.  PART first: the units and the dc_current template of the
# main Liberty's ccsn_first_stage groups; PART stage: the units and SWEPT's
# group definitions of the companion file (<library>_csm.lib) that holds the
# swept_csm_stage groups.
proc ::swept::ccsn::header_lines {{part first}} {
    variable current_unit
    set L {}
    lappend L "  current_unit : \"$current_unit\";"
    if {$part eq "first"} {
        lappend L "  dc_current_template (swept_ccsn_dc) \{"
        lappend L "    variable_1 : input_voltage;"
        lappend L "    variable_2 : output_voltage;"
        lappend L "  \}"
        return $L
    }
    lappend L "  define_group (swept_csm_stage, pin);"
    lappend L "  define_group (swept_csm_current, swept_csm_stage);"
    lappend L "  define_group (swept_csm_capacitance, swept_csm_stage);"
    foreach a {swept_terminals swept_internal_net swept_internal_node} {
        lappend L "  define ($a, swept_csm_stage, string);"
    }
    return $L
}

# The stages written for cell NAME at CORNER: every characterised stage but a
# struck cell's 2-D form of a stage with a far-side node (csm::stage) and
# those named in SKIP (stage names, csm::stage_name: left out by the gates).
proc ::swept::ccsn::stages_of {name corner {skip {}}} {
    set out {}
    foreach res [::swept::csm::all_results] {
        if {[dict get $res cell] ne $name || [dict get $res corner] ne $corner} continue
        if {[dict exists $res far_dropped] && [dict get $res far_dropped]} continue
        if {[::swept::csm::stage_name $res] in $skip} continue
        lappend out $res
    }
    return $out
}

# Values of a table over AXES (row-major, last fastest) as Liberty rows:
# one string per point of all but the last index.
proc ::swept::ccsn::value_rows {axes vals scale} {
    set n [llength [lindex $axes end]]
    set rows {}
    for {set i 0} {$i < [llength $vals]} {incr i $n} {
        lappend rows [flist [lmap x [lrange $vals $i [expr {$i + $n - 1}]] {if {[string equal nan $x]} {string cat nan} else {expr {$x * $scale}}}]]
    }
    return $rows
}

proc ::swept::ccsn::table_lines {head axes vals scale indent {attrs {}}} {
    set L [list "$indent$head \{"]
    foreach a $attrs { lappend L "$indent  $a" }
    set k 0
    foreach a $axes { lappend L "$indent  index_[incr k] ([flist $a]);" }
    set rows [value_rows $axes $vals $scale]
    lappend L "$indent  values ( \\"
    set i 0
    foreach r $rows {
        incr i
        lappend L "$indent    $r[expr {$i < [llength $rows] ? ", \\" : " \\"}]"
    }
    lappend L "$indent  );" "$indent\}"
    return $L
}

# The output current with the internal node at its DC level (iint = 0 along
# the internal axis, linear between grid points): the 2-D dc_current of a
# stage with three terminals.
proc ::swept::ccsn::dc_slice {res rows} {
    lassign [dict get $res dc_axes] ai ak ao
    set iout [dict get $res dc iout]
    set iint [dict get $res dc iint]
    set nk [llength $ak]
    set no [llength $ao]
    set out {}
    foreach i $rows {
        for {set o 0} {$o < $no} {incr o} {
            set best ""
            set prev ""
            for {set k 0} {$k < $nk} {incr k} {
                set j [expr {($i * $nk + $k) * $no + $o}]
                set x [lindex $iint $j]
                if {$prev ne "" && ($x == 0 || ($x > 0) != ([lindex $prev 0] > 0))} {
                    lassign $prev xp jp
                    set f [expr {$xp == $x ? 0.0 : $xp / ($xp - $x)}]
                    set best [expr {(1 - $f) * [lindex $iout $jp] + $f * [lindex $iout $j]}]
                    break
                }
                set prev [list $x $j]
            }
            if {$best eq ""} {
                # No balance on the axis: the node sits at its end (a stack
                # pinned at a rail); take the point of least internal current.
                set m ""
                for {set k 0} {$k < $nk} {incr k} {
                    set j [expr {($i * $nk + $k) * $no + $o}]
                    if {$m eq "" || abs([lindex $iint $j]) < abs([lindex $iint $m])} { set m $j }
                }
                set best [lindex $iout $m]
            }
            lappend out $best
        }
    }
    return $out
}

# The points of the static transfer curve (output at the DC balance of each
# core input point, IOUT2 the 2-D output current over input axis AI and the
# output axis): dict rise {points} fall {points}, a point in the terminal
# order of the capacitance tables (the internal node, if any, at VDD/2);
# rise where the output is above VDD/2, fall below.
proc ::swept::ccsn::miller_points {res iout2 ai} {
    set vdd [dict get $res vdd]
    set ao [lindex [dict get $res dc_axes] end]
    set no [llength $ao]
    set three [expr {[llength [dict get $res cap_axes]] == 3}]
    set out [dict create rise {} fall {}]
    for {set i 0} {$i < [llength $ai]} {incr i} {
        set vi [lindex $ai $i]
        if {$vi < 0 || $vi > $vdd} continue
        for {set o 1} {$o < $no} {incr o} {
            set a [lindex $iout2 [expr {$i * $no + $o - 1}]]
            set b [lindex $iout2 [expr {$i * $no + $o}]]
            if {($a > 0) == ($b > 0)} continue
            set va [lindex $ao [expr {$o - 1}]]
            set vo [expr {$va + ($a / ($a - $b)) * ([lindex $ao $o] - $va)}]
            if {$vo < 0 || $vo > $vdd} continue
            set pt [list $vi]
            if {$three} { lappend pt [expr {$vdd / 2.0}] }
            lappend pt $vo
            dict lappend out [expr {$vo > $vdd / 2.0 ? "rise" : "fall"}] $pt
            break
        }
    }
    return $out
}

# Miller capacitances of the ccsn group: -C(in,out) averaged over the
# static transfer curve's points (miller_points), rise and fall.
proc ::swept::ccsn::miller {res iout2 ai} {
    set cax [dict get $res cap_axes]
    set cio [dict get $res cap in,out]
    set out {}
    dict for {e pts} [miller_points $res $iout2 $ai] {
        set s 0.0
        foreach pt $pts { set s [expr {$s - [lookup $cax $cio $pt]}] }
        lappend out [expr {[llength $pts] ? $s / [llength $pts] : 0.0}]
    }
    return $out
}

# The 2-D output current of a stage over the inputs of the near band (the
# internal node, if any, at its DC balance): {ai iout2}.
proc ::swept::ccsn::dc2 {res} {
    set dax [dict get $res dc_axes]
    lassign [::swept::csm::near_band [dict get $res vdd]] nlo nhi
    set ai [lindex $dax 0]
    set rows [lmap i [lsearch -all $ai *] {expr {[lindex $ai $i] >= $nlo - 1e-9 && [lindex $ai $i] <= $nhi + 1e-9 ? $i : [continue]}}]
    set no [llength [lindex $dax end]]
    if {[llength [dict get $res terms]] == 3} {
        set iout2 [dc_slice $res $rows]
    } else {
        set iout2 {}
        foreach i $rows { lappend iout2 {*}[lrange [dict get $res dc iout] [expr {$i * $no}] [expr {$i * $no + $no - 1}]] }
    }
    return [list [lmap i $rows {lindex $ai $i}] $iout2]
}

# Multilinear lookup of a table (AXES, row-major VALS) at point PT.
proc ::swept::ccsn::lookup {axes vals pt} {
    set idx {}
    set w {}
    foreach a $axes x $pt {
        lassign [::swept::interp::bracket $a $x] i j f
        lappend idx [list $i $j]
        lappend w $f
    }
    set nd [llength $axes]
    set sum 0.0
    for {set m 0} {$m < (1 << $nd)} {incr m} {
        set j 0
        set wt 1.0
        for {set d 0} {$d < $nd} {incr d} {
            set bit [expr {($m >> ($nd - 1 - $d)) & 1}]
            set j [expr {$j * [llength [lindex $axes $d]] + [lindex $idx $d $bit]}]
            set f [lindex $w $d]
            set wt [expr {$wt * ($bit ? $f : 1.0 - $f)}]
        }
        if {$wt != 0.0} { set sum [expr {$sum + $wt * [lindex $vals $j]}] }
    }
    return $sum
}

# Lines for input PIN of cell NAME: every stage written from that pin at
# CORNER (stages_of), in CAP_SCALE (farads per library capacitance unit).
# PART first: Liberty's ccsn_first_stage groups (the main library); PART
# stage: SWEPT's swept_csm_stage groups (the companion file).
proc ::swept::ccsn::pin_lines {name pin corner cap_scale indent {part first} {skip {}}} {
    variable current_scale
    set L {}
    foreach res [stages_of $name $corner $skip] {
        if {[dict get $res pin] ne $pin} continue
        set terms [dict get $res terms]
        set dax [dict get $res dc_axes]
        set when [dict get $res when]
        if {$part eq "first"} {
            # Liberty's dc_current over the inputs of the near band, where every
            # output voltage is characterised (no "nan" in a Liberty table).
            lassign [dc2 $res] ai iout2
            lassign [miller $res $iout2 $ai] mr mf
            lappend L "${indent}ccsn_first_stage () \{"
            if {$when ne ""} { lappend L "$indent  when : \"$when\";" }
            lappend L "$indent  is_needed : true;"
            if {[dict get $res inverting] ne ""} {
                lappend L "$indent  is_inverting : [expr {[dict get $res inverting] ? "true" : "false"}];"
            }
            lappend L "$indent  stage_type : both;"
            lappend L "$indent  miller_cap_rise : [fmt [expr {$mr / $cap_scale}]];"
            lappend L "$indent  miller_cap_fall : [fmt [expr {$mf / $cap_scale}]];"
            lappend L {*}[table_lines "dc_current (swept_ccsn_dc)" [list $ai [lindex $dax end]] $iout2 [expr {1.0 / $current_scale}] "$indent  "]
            lappend L "$indent\}"
            continue
        }
        lappend L "${indent}swept_csm_stage () \{"
        if {$when ne ""} { lappend L "$indent  when : \"$when\";" }
        lappend L "$indent  swept_terminals : \"[join $terms { }]\";"
        if {[dict get $res int_net] ne ""} {
            lappend L "$indent  swept_internal_net : \"[dict get $res int_net]\";"
            lappend L "$indent  swept_internal_node : \"[dict get $res int_node]\";"
        }
        dict for {t vals} [dict get $res dc] {
            lappend L {*}[table_lines "swept_csm_current ([string range $t 1 end])" $dax $vals [expr {1.0 / $current_scale}] "$indent  "]
        }
        dict for {rc vals} [dict get $res cap] {
            lappend L {*}[table_lines "swept_csm_capacitance ([string map {, _} $rc])" [dict get $res cap_axes] $vals [expr {1.0 / $cap_scale}] "$indent  "]
        }
        lappend L "$indent\}"
    }
    return $L
}

# The stages of the cells KEYS at CORNER that a -ccsn library would write.
proc ::swept::ccsn::all_stages {keys corner} {
    set out {}
    foreach key $keys {
        set c [::swept::arcs::cell $key]
        if {[dict exists $c seq]} continue
        lappend out {*}[stages_of [dict get $c name] $corner]
    }
    return $out
}

# The companion file of library FILE: its stage tables (swept_csm_stage).
proc ::swept::ccsn::companion {file} {
    return "[file rootname $file]_csm.lib"
}

# Read the stage tables of a Liberty file back: list of dicts as the CSM
# room's results (cell pin when terms int_net int_node dc_axes dc cap_axes
# cap, SI units) plus ccsn (the Liberty group's values: is_inverting
# miller_cap_rise miller_cap_fall dc_axes dc_current, library units).
proc ::swept::ccsn::read {file} {
    variable current_scale
    set lib [::swept::lib::read_library $file]
    # The swept_csm_stage groups are in the companion file; a library with
    # ccsn_first_stage groups and no companion is an error naming it.
    set comp [companion $file]
    set firsts_by [dict create]
    foreach cg [::swept::lib::groups $lib cell] {
        foreach pg [::swept::lib::groups $cg pin] {
            set fs [::swept::lib::groups $pg ccsn_first_stage]
            if {[llength $fs]} { dict set firsts_by [lindex $cg 2 0]/[lindex $pg 2 0] $fs }
        }
    }
    if {![file exists $comp]} {
        if {[dict size $firsts_by]} {
            ::swept::fail CCSN-4 "$file has ccsn_first_stage groups but its stage tables $comp are missing"
        }
        return {}
    }
    set clib [::swept::lib::read_library $comp]
    set cu [lindex [::swept::lib::cattrs $clib capacitive_load_unit] 0]
    set cs [expr {[lindex $cu 0] * [dict get {ff 1e-15 pf 1e-12} [lindex $cu 1]]}]
    set iu [::swept::lib::attr $clib current_unit ""]
    if {[::swept::lib::attr $lib current_unit ""] ne $iu || [lindex [::swept::lib::cattrs $lib capacitive_load_unit] 0] ne $cu} {
        ::swept::fail CCSN-1 "$comp: units ($iu, $cu) differ from $file's"
    }
    if {![regexp {^1(mA|uA|A)$} $iu - u]} {
        ::swept::fail CCSN-1 "$file: stage tables need current_unit 1mA, 1uA or 1A (found '$iu')"
    }
    set is [dict get {mA 1e-3 uA 1e-6 A 1.0} $u]
    set out {}
    foreach cg [::swept::lib::groups $clib cell] {
        foreach pg [::swept::lib::groups $cg pin] {
            set pin [lindex $pg 2 0]
            set k [lindex $cg 2 0]/$pin
            set firsts [expr {[dict exists $firsts_by $k] ? [dict get $firsts_by $k] : {}}]
            foreach sg [::swept::lib::groups $pg swept_csm_stage] {
                set when [::swept::lib::attr $sg when ""]
                set r [dict create cell [lindex $cg 2 0] pin $pin when $when \
                    terms [::swept::lib::attr $sg swept_terminals] \
                    int_net [::swept::lib::attr $sg swept_internal_net ""] int_node [::swept::lib::attr $sg swept_internal_node ""]]
                set dc [dict create]
                foreach t [::swept::lib::groups $sg swept_csm_current] {
                    lassign [table_of $t $file] axes vals
                    dict set dc i[lindex $t 2 0] [lmap x $vals {if {[string equal nan $x]} {string cat nan} else {expr {$x * $is}}}]
                    dict set r dc_axes $axes
                }
                set cap [dict create]
                foreach t [::swept::lib::groups $sg swept_csm_capacitance] {
                    lassign [table_of $t $file] axes vals
                    dict set cap [string map {_ ,} [lindex $t 2 0]] [lmap x $vals {if {[string equal nan $x]} {string cat nan} else {expr {$x * $cs}}}]
                    dict set r cap_axes $axes
                }
                dict set r dc $dc
                dict set r cap $cap
                foreach fg $firsts {
                    if {[::swept::lib::attr $fg when ""] ne $when} continue
                    set dg [lindex [::swept::lib::groups $fg dc_current] 0]
                    lassign [table_of $dg $file] axes vals
                    dict set r ccsn [dict create is_inverting [::swept::lib::attr $fg is_inverting ""] \
                        miller_cap_rise [::swept::lib::attr $fg miller_cap_rise] miller_cap_fall [::swept::lib::attr $fg miller_cap_fall] \
                        dc_axes $axes dc_current $vals]
                }
                if {![dict exists $r ccsn]} {
                    ::swept::fail CCSN-2 "$comp: [lindex $cg 2 0] pin $pin: swept_csm_stage when '$when' has no ccsn_first_stage in $file ([::swept::lib::where $sg])"
                }
                lappend out $r
            }
        }
    }
    return $out
}

# Axes and row-major values of a table group with index_1..3.
proc ::swept::ccsn::table_of {node file} {
    set axes {}
    foreach k {1 2 3} {
        set c [::swept::lib::cattrs $node index_$k]
        if {![llength $c]} break
        lappend axes [::swept::lib::numlist [lindex $c 0 0]]
    }
    set vals {}
    foreach r [lindex [::swept::lib::cattrs $node values] 0] { lappend vals {*}[::swept::lib::numlist $r] }
    set n 1
    foreach a $axes { set n [expr {$n * [llength $a]}] }
    if {[llength $vals] != $n} {
        ::swept::fail CCSN-3 "$file: table at [::swept::lib::where $node] holds [llength $vals] values for [join [lmap a $axes {llength $a}] x] points"
    }
    return [list $axes $vals]
}

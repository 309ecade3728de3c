# Kit room: where the ASAP7 files are, the shipped Liberty header (units,
# thresholds, grids), cell netlists (extracted .sp and plain .cdl, or a
# user's SPICE file) rewritten for ngspice's OSDI BSIM-CMG at run time, and
# cell areas from the LEF.

namespace eval ::swept::kit {
    variable cfg
    array set cfg {}
    variable corners
    array set corners {}
    variable subckt_cache
    array set subckt_cache {}
}

# Liberty's flavour names for the kit's R/L/SL.
proc ::swept::kit::vt_name {flavour} {
    return [dict get {R RVT L LVT SL SLVT} $flavour]
}

proc ::swept::kit::need {key} {
    variable cfg
    if {![info exists cfg($key)]} {
        ::swept::fail KIT-0 "no kit read yet: call read_kit first"
    }
    return $cfg($key)
}

proc ::swept::kit::read_kit {pdk libdir lefdir work} {
    variable cfg
    foreach {what path} [list "kit folder" $pdk "shipped Liberty folder" $libdir "LEF folder" $lefdir] {
        if {![file isdirectory $path]} {
            ::swept::fail KIT-1 "$what $path does not exist"
        }
    }
    foreach f [list models/osdi/bsimcmg.osdi netlist] {
        if {![file exists [file join $pdk $f]]} {
            ::swept::fail KIT-1 "kit file [file join $pdk $f] does not exist"
        }
    }
    set cfg(pdk) [file normalize $pdk]
    set cfg(libdir) [file normalize $libdir]
    set cfg(lefdir) [file normalize $lefdir]
    set cfg(work) [file normalize $work]
    set cfg(osdi) [file join $cfg(pdk) models osdi bsimcmg.osdi]
    file mkdir $cfg(work)
}

proc ::swept::kit::work {args} {
    set d [file join [need work] {*}$args]
    return $d
}

proc ::swept::kit::osdi {} { need osdi }

proc ::swept::kit::model_file {models} {
    set p [file join [need pdk] models ngspice 7nm_${models}.pm]
    if {![file readable $p]} {
        ::swept::fail KIT-1 "model file $p does not exist"
    }
    return $p
}

# --- shipped Liberty: files, header, reference cells ---------------------------

# Shipped library files of one threshold flavour and model corner.
proc ::swept::kit::lib_files {flavour models} {
    set vt [vt_name $flavour]
    set seen {}
    set out {}
    foreach f [lsort [glob -nocomplain -directory [need libdir] asap7sc7p5t_*_${vt}_${models}_*.lib*]] {
        set real $f
        if {[file type $f] eq "link"} {
            set real [file normalize [file join [file dirname $f] [file readlink $f]]]
        }
        if {$real in $seen} continue
        lappend seen $real
        lappend out $f
    }
    if {![llength $out]} {
        ::swept::fail KIT-2 "no shipped Liberty for $vt $models in [need libdir]"
    }
    return $out
}

# The shipped file that holds CELL (full kit name) at this flavour/corner.
proc ::swept::kit::lib_file_of {cell flavour models} {
    variable file_of
    if {[info exists file_of($cell,$models)]} { return $file_of($cell,$models) }
    foreach f [lib_files $flavour $models] {
        if {[::swept::lib::has_cell $f $cell]} { return [set file_of($cell,$models) $f] }
    }
    ::swept::fail KIT-3 "cell $cell is in no shipped Liberty for [vt_name $flavour] $models"
}

# Header facts of a shipped library, in one dict.  Every value the decks and
# the writer use comes from here; a missing one is a malformed header.
proc ::swept::kit::header {path} {
    variable header_cache
    if {[info exists header_cache($path)]} { return $header_cache($path) }
    set h [::swept::lib::read_header $path]
    set d [dict create file $path]
    set tu [::swept::lib::attr $h time_unit]
    if {![regexp {^([0-9.]+)(fs|ps|ns|us)$} $tu - n u]} {
        ::swept::fail LIB-4 "malformed Liberty header in [::swept::lib::where $h time_unit]: time_unit '$tu'"
    }
    dict set d time_unit $tu
    dict set d time_scale [expr {$n * [dict get {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6} $u]}]
    set cu [lindex [::swept::lib::cattrs $h capacitive_load_unit] 0]
    if {[llength $cu] != 2 || [lindex $cu 1] ni {ff pf}} {
        ::swept::fail LIB-4 "malformed Liberty header in [::swept::lib::where $h capacitive_load_unit]: capacitive_load_unit '$cu'"
    }
    dict set d cap_unit $cu
    dict set d cap_scale [expr {[lindex $cu 0] * [dict get {ff 1e-15 pf 1e-12} [lindex $cu 1]]}]
    dict set d voltage_unit [::swept::lib::attr $h voltage_unit]
    foreach k {input_threshold_pct_rise input_threshold_pct_fall
               output_threshold_pct_rise output_threshold_pct_fall
               slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
               slew_derate_from_library nom_voltage nom_temperature nom_process
               default_max_transition} {
        set v [::swept::lib::attr $h $k ""]
        if {![string is double -strict $v]} {
            ::swept::fail LIB-4 "malformed Liberty header in [::swept::lib::where $h $k]: '$k' is '$v'"
        }
        dict set d $k $v
    }
    set templates {}
    foreach t [::swept::lib::groups $h lu_table_template] {
        set name [lindex $t 2 0]
        set i1 [::swept::lib::numlist [lindex [::swept::lib::cattrs $t index_1] 0 0]]
        set i2 [::swept::lib::numlist [lindex [::swept::lib::cattrs $t index_2] 0 0]]
        dict set templates $name [dict create variable_1 [::swept::lib::attr $t variable_1 ""] \
            variable_2 [::swept::lib::attr $t variable_2 ""] index_1 $i1 index_2 $i2]
    }
    dict set d templates $templates
    set header_cache($path) $d
    return $d
}

# The reference cell group from the shipped library (parsed), memoised.
proc ::swept::kit::ref_cell {cell flavour models} {
    variable ref_cache
    set k $cell/$models
    if {![info exists ref_cache($k)]} {
        set f [lib_file_of $cell $flavour $models]
        set ref_cache($k) [list $f [::swept::lib::read_cell $f $cell]]
    }
    return $ref_cache($k)
}

# The slew x load grid the shipped library uses for CELL's delay tables:
# template name and its index_1/index_2, the table's own indices winning over
# the template's (xp33 cells override index_2).  Grid only; no values.
proc ::swept::kit::delay_grid {cell flavour models} {
    lassign [ref_cell $cell $flavour $models] f c
    set hdr [header $f]
    foreach pin [::swept::lib::groups $c pin] {
        foreach t [::swept::lib::groups $pin timing] {
            foreach tg [::swept::lib::children $t] {
                if {[lindex $tg 0] eq "group" && [lindex $tg 1] eq "cell_rise"} {
                    set tpl [lindex $tg 2 0]
                    set tab [::swept::lib::table $tg]
                    set base [dict get [dict get $hdr templates] $tpl]
                    set i1 [dict get $tab index_1]
                    set i2 [dict get $tab index_2]
                    if {![llength $i1]} { set i1 [dict get $base index_1] }
                    if {![llength $i2]} { set i2 [dict get $base index_2] }
                    if {[dict get $base variable_1] ne "input_net_transition" ||
                        [dict get $base variable_2] ne "total_output_net_capacitance"} {
                        ::swept::fail LIB-4 "template $tpl in $f is not slew x load (table at [::swept::lib::where $tg])"
                    }
                    return [dict create template $tpl index_1 $i1 index_2 $i2]
                }
            }
        }
    }
    ::swept::fail KIT-4 "shipped $cell in $f has no cell_rise table to take a grid from"
}

# --- netlists ---------------------------------------------------------------------

# A cell's netlist comes from the kit's file of its flavour and kind, or from
# a SPICE file of the user's (define_cell -spice FILE): SRC is "" for the
# kit, else the file's path.  Both are read and rewritten by the same code.

proc ::swept::kit::netlist_file {flavour kind} {
    set ext [dict get {extracted sp plain cdl} $kind]
    set p [file join [need pdk] netlist asap7sc7p5t_28_${flavour}.$ext]
    if {![file readable $p]} {
        ::swept::fail KIT-1 "netlist $p does not exist"
    }
    return $p
}

# The file a cell's netlist of KIND is read from.
proc ::swept::kit::source_path {flavour kind src} {
    if {$src ne ""} { return $src }
    return [netlist_file $flavour $kind]
}

# A user's SPICE file, checked for existence; returns its normalised path.
proc ::swept::kit::spice_file {path} {
    set p [file normalize $path]
    if {![file exists $p]} {
        ::swept::fail KIT-10 "SPICE file $p does not exist"
    }
    if {![file isfile $p] || ![file readable $p]} {
        ::swept::fail KIT-10 "SPICE file $p is not a readable file"
    }
    return $p
}

# All subcircuits of a netlist file: dict name -> {ports lines linenos
# subckt-line ended}.  LINES are the statements of the body, continuation
# lines ('+') joined to the line before with one space; LINENOS the file
# line each statement starts on.  The extracted file is 7 MB; read once per
# run (the cache notices a file that changed).
proc ::swept::kit::subckts {path} {
    variable subckt_cache
    if {![file readable $path]} {
        ::swept::fail KIT-10 "SPICE file $path does not exist or is not readable"
    }
    file stat $path st
    set ck "$path:$st(mtime):$st(size)"
    if {[info exists subckt_cache($ck)]} { return $subckt_cache($ck) }
    set f [open $path r]
    set text [read $f]
    close $f
    set text [string map [list \r\n \n] $text]
    # Statements: continuation lines (port lists and devices wrap with '+')
    # joined first.
    set stmts {}
    set nos {}
    set i 0
    foreach l [split $text \n] {
        incr i
        if {[string index $l 0] eq "+" && [llength $stmts]} {
            lset stmts end "[lindex $stmts end] [string range $l 1 end]"
            continue
        }
        lappend stmts $l
        lappend nos $i
    }
    set d [dict create]
    set cur ""
    foreach line $stmts no $nos {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line - name ports]} {
            if {$cur ne ""} { dict set d $cur [list $plist $lines $lnos $at 0] }
            set cur $name
            set at $no
            set lines {}
            set lnos {}
            set plist [regexp -all -inline {\S+} $ports]
            continue
        }
        if {$cur eq ""} continue
        if {[regexp -nocase {^\.ends} $line]} {
            dict set d $cur [list $plist $lines $lnos $at 1]
            set cur ""
            continue
        }
        lappend lines $line
        lappend lnos $no
    }
    if {$cur ne ""} { dict set d $cur [list $plist $lines $lnos $at 0] }
    set subckt_cache($ck) $d
    return $d
}

proc ::swept::kit::has_subckt {cell flavour kind {src ""}} {
    dict exists [subckts [source_path $flavour $kind $src]] $cell
}

# The subcircuit CELL of the netlist source: {ports lines linenos
# subckt-line ended}, or an error naming the file.
proc ::swept::kit::subckt {cell flavour kind {src ""}} {
    set path [source_path $flavour $kind $src]
    set d [subckts $path]
    if {![dict exists $d $cell]} {
        if {$src ne ""} {
            ::swept::fail KIT-11 "SPICE file $path has no .subckt $cell"
        }
        ::swept::fail KIT-5 "unknown cell $cell: not in $path"
    }
    set s [dict get $d $cell]
    if {![lindex $s 4]} {
        ::swept::fail KIT-11 "SPICE file $path, line [lindex $s 3]: .subckt $cell has no .ends"
    }
    return $s
}

# Port order of CELL as its .subckt line gives it (connect by name).
proc ::swept::kit::ports {cell flavour kind {src ""}} {
    lindex [subckt $cell $flavour $kind $src] 0
}

# Names of the subcircuits that make CELL's netlist of KIND: for extracted
# netlists its PM_* parasitic subcircuits, then the cell.
proc ::swept::kit::netlist_parts {cell flavour kind src} {
    set d [subckts [source_path $flavour $kind $src]]
    set names {}
    if {$kind eq "extracted"} {
        foreach n [dict keys $d] {
            if {[string match "PM_${cell}%*" $n]} { lappend names $n }
        }
    }
    lappend names $cell
    return $names
}

# Why a statement of a subcircuit cannot be read, or "" when it can: the
# elements SWEPT writes for ngspice (M, R, C, X), with their fields.  PARTS:
# the subcircuits the cell's netlist holds (what an X line may instantiate).
proc ::swept::kit::unreadable {line parts} {
    set t [string trim $line]
    if {$t eq "" || [string index $t 0] eq "*"} { return "" }
    regsub -all {\s\$\S+} $t "" t
    set w [regexp -all -inline {\S+} $t]
    set num {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[a-zA-Z]*$}
    set par {^[A-Za-z_][A-Za-z0-9_]*=[^=]+$}
    switch -- [string toupper [string index $t 0]] {
        M {
            if {[llength $w] < 6 || [string first = [join [lrange $w 0 5] " "]] >= 0} {
                return "a transistor needs drain, gate, source and bulk nodes and a model"
            }
            set model [lindex $w 5]
            if {![string match -nocase nmos* $model] && ![string match -nocase pmos* $model]} {
                return "model '$model' is none of the kit's (nmos_*, pmos_*)"
            }
            set have {}
            foreach p [lrange $w 6 end] {
                if {![regexp $par $p]} { return "'$p' is not a parameter=value" }
                lappend have [string tolower [lindex [split $p =] 0]]
            }
            foreach p {l nfin} {
                if {$p ni $have} { return "no $p= (the kit's transistors give l= and nfin=)" }
            }
        }
        R - C {
            if {[llength $w] < 4} { return "needs two nodes and a value" }
            if {![regexp $num [lindex $w 3]]} { return "value '[lindex $w 3]' is not a number" }
            foreach p [lrange $w 4 end] {
                if {![regexp $par $p]} { return "'$p' is not a parameter=value" }
            }
        }
        X {
            if {[llength $w] < 3 || [string first = $t] >= 0} {
                return "an instance needs its nodes and a subcircuit name (no parameters)"
            }
            if {[lindex $w end] ni $parts} {
                return "it instantiates [lindex $w end], which is not among the subcircuits of this cell ([join $parts {, }])"
            }
        }
        . { return "a control line inside the subcircuit (SWEPT reads M, R, C and X lines there)" }
        default { return "element type '[string index $t 0]' is not one SWEPT reads (M, R, C, X)" }
    }
    return ""
}

# One cell's netlist text for ngspice's OSDI BSIM-CMG: the cell subcircuit and,
# for extracted netlists, its PM_* parasitic subcircuits, from the kit's file
# or from the user's (SRC).  Rewrites (each needed, see kit-notes): device
# names start with N; W= dropped (nfin sets width); 1e-5 ohm tie resistors
# raised to 0.01 ohm for the solver; layout '$X=' annotations dropped.  L= and
# nfin= stay as the file has them.  A user's file is checked line by line
# first: a statement that cannot be read is an error naming file and line.
proc ::swept::kit::cell_netlist {cell flavour kind {src ""}} {
    set path [source_path $flavour $kind $src]
    subckt $cell $flavour $kind $src
    set d [subckts $path]
    set names [netlist_parts $cell $flavour $kind $src]
    set out {}
    foreach n $names {
        lassign [dict get $d $n] ports lines nos at ended
        if {$src ne ""} {
            if {!$ended} {
                ::swept::fail KIT-11 "SPICE file $path, line $at: .subckt $n has no .ends"
            }
            foreach line $lines no $nos {
                set why [unreadable $line $names]
                if {$why ne ""} {
                    ::swept::fail KIT-12 "SPICE file $path, line $no: a device line of $n cannot be read: $why: '[string trim $line]'"
                }
            }
        }
        lappend out ".subckt $n [join $ports { }]"
        foreach line $lines {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            regsub -all {\s\$\S+} $line "" line
            set first [string toupper [string index $line 0]]
            if {$first eq "M"} {
                set line "N$line"
                regsub -nocase {\s[wW]=\S+} $line "" line
            } elseif {$first eq "R"} {
                set val [lindex $line 3]
                if {[string is double -strict $val] && $val < 1e-3} {
                    set line [lreplace $line 3 3 0.01]
                    set line [join $line " "]
                }
            }
            lappend out $line
        }
        lappend out ".ends $n"
    }
    return [join $out \n]
}

# A cell read from the user's file SRC must have the ports of the plain
# netlist its logic comes from (they are connected by name).
proc ::swept::kit::check_ports {cell flavour kind src} {
    lassign [subckt $cell $flavour $kind $src] mine - - at
    set logic [lindex [transistors $cell $flavour $src] 0]
    # (supplies in any case, as port_nodes connects them; pins as spelt)
    set norm {{p} { expr {[string toupper $p] in {VDD VSS} ? [string toupper $p] : $p} }}
    set a [lsort [lmap p $mine {apply $norm $p}]]
    set b [lsort [lmap p $logic {apply $norm $p}]]
    if {$a ne $b} {
        set from [expr {[has_subckt $cell $flavour plain] ? [netlist_file $flavour plain] : $src}]
        ::swept::fail KIT-14 "SPICE file $src, line $at: .subckt $cell has ports [join $mine { }], but its plain netlist\
for logic evaluation ($from) has [join $logic { }]: the names must be the same (ports are connected by name)"
    }
}

# Nodes for a subcircuit instance, by port name (port order differs between
# the .sp and .cdl netlists): supplies to vdd/vss, NETS (dict port -> node)
# for the switching pin and the output, SIDE (dict port -> 0/1) to the rails.
proc ::swept::kit::port_nodes {cell ports nets side} {
    set nodes {}
    foreach p $ports {
        set P [string toupper $p]
        if {$P eq "VDD"} {
            lappend nodes vdd
        } elseif {$P eq "VSS"} {
            lappend nodes vss
        } elseif {[dict exists $nets $p]} {
            lappend nodes [dict get $nets $p]
        } elseif {[dict exists $side $p]} {
            lappend nodes [expr {[dict get $side $p] ? "vdd" : "vss"}]
        } else {
            ::swept::fail KIT-9 "$cell: port $p has no connection"
        }
    }
    return $nodes
}

# Transistors of a plain netlist, for logic evaluation: {ports devices},
# devices a list of {name drain gate source type} with type n or p.  The
# kit's plain (.cdl) netlist of CELL when it has one; else, for a cell read
# from the user's file SRC, that file's subcircuit when it is a plain
# netlist (M lines only, each with w=, l= and nfin=).
proc ::swept::kit::transistors {cell flavour {src ""}} {
    set kit [netlist_file $flavour plain]
    set d [subckts $kit]
    if {[dict exists $d $cell]} {
        set path $kit
        lassign [dict get $d $cell] ports lines nos
    } elseif {$src eq ""} {
        ::swept::fail KIT-5 "unknown cell $cell: not in $kit"
    } else {
        set path $src
        lassign [subckt $cell $flavour plain $src] ports lines nos at
        set plain [expr {[llength $lines] > 0}]
        foreach line $lines no $nos {
            set t [string trim $line]
            if {$t eq "" || [string index $t 0] eq "*"} continue
            set why [unreadable $t [list $cell]]
            if {$why ne ""} {
                ::swept::fail KIT-12 "SPICE file $src, line $no: a device line of $cell cannot be read: $why: '$t'"
            }
            if {![regexp -nocase {^M} $t] || ![regexp -nocase {\sw=} $t]} { set plain 0 }
        }
        if {!$plain} {
            ::swept::fail KIT-13 "$cell: no plain netlist for logic evaluation: the kit's $kit has no such cell, and its\
subcircuit in SPICE file $src (line $at) is not a plain netlist (M lines only, each with w=, l= and nfin=)"
        }
    }
    set out {}
    foreach line $lines no $nos {
        set line [string trim $line]
        if {![regexp -nocase {^M} $line]} continue
        lassign $line name dn gn sn bn model
        if {[string match -nocase nmos* $model]} {
            set type n
        } elseif {[string match -nocase pmos* $model]} {
            set type p
        } else {
            ::swept::fail KIT-7 "$cell: device $name has unknown model $model ($path, line $no)"
        }
        lappend out [list $name $dn $gn $sn $type]
    }
    return [list $ports $out]
}

# --- LEF area -----------------------------------------------------------------------

proc ::swept::kit::area {cell flavour} {
    variable lef_cache
    set files [glob -nocomplain -directory [need lefdir] asap7sc7p5t_28_${flavour}_*.lef]
    if {![llength $files]} {
        ::swept::fail KIT-1 "no LEF for flavour $flavour in [need lefdir]"
    }
    set f [lindex [lsort $files] end]
    if {![info exists lef_cache($f)]} {
        set h [open $f r]
        set lef_cache($f) [read $h]
        close $h
    }
    # Plain string search: a regexp with .*? over the 1 MB LEF takes a minute.
    set text $lef_cache($f)
    set at [string first "MACRO $cell\n" $text]
    set end [expr {$at < 0 ? -1 : [string first "END $cell" $text $at]}]
    if {$at < 0 || $end < 0 ||
        ![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [string range $text $at $end] - w h]} {
        ::swept::fail KIT-8 "cell $cell has no SIZE in $f"
    }
    return [expr {$w * $h}]
}

# --- corners ---------------------------------------------------------------------

# A corner: model set, supply, temperature.  Nominal supply and temperature come
# from the shipped header of the same model corner unless given.
proc ::swept::kit::define_corner {name models vdd temp} {
    variable corners
    set f [lindex [lib_files R $models] 0]
    set h [header $f]
    if {$vdd eq ""} { set vdd [dict get $h nom_voltage] }
    if {$temp eq ""} { set temp [dict get $h nom_temperature] }
    model_file $models
    set corners($name) [dict create name $name models $models vdd $vdd temp $temp \
        nominal [expr {abs($vdd - [dict get $h nom_voltage]) < 1e-9 && abs($temp - [dict get $h nom_temperature]) < 1e-9}]]
    return $corners($name)
}

proc ::swept::kit::corner {name} {
    variable corners
    if {![info exists corners($name)]} {
        ::swept::fail CMD-6 "unknown corner $name (define_corner first)"
    }
    return $corners($name)
}

proc ::swept::kit::corner_names {} {
    variable corners
    return [lsort [array names corners]]
}

proc ::swept::kit::clear_corners {} {
    variable corners
    array unset corners
}

# Checks of written Liberty with the tools that consume it: OpenSTA (`sta`)
# must read a library with no Warning/Error line and time every cell in it;
# Yosys must map a design onto the library's cells only.
#
# Facts these procs rely on (shared/kit-notes.md): sta prints warnings and
# errors on stdout and its exit code ignores warnings, so lines are grepped;
# abc hangs without TMPDIR and a real TERM.

namespace eval ::swept::tools {
    variable sta_bin sta
    variable yosys_bin yosys
}

# The temporary folder: TMPDIR when set, else /tmp.
proc ::swept::tools::tmpdir {} {
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} { return $::env(TMPDIR) }
    return /tmp
}

# A fresh scratch folder for one tool run.
proc ::swept::tools::scratch {what {work ""}} {
    if {$work eq ""} { set work [file join [tmpdir] swept-tools-[pid]] }
    set n 0
    while {[file exists [set d [file join $work $what-$n]]]} { incr n }
    file mkdir $d
    return $d
}

proc ::swept::tools::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc ::swept::tools::read_file {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# Run a program with TMPDIR (the caller's, else /tmp) and a real TERM set;
# returns {rc output}, output being stdout and stderr together.
proc ::swept::tools::run {cmdline} {
    set saved {}
    foreach {var val} [list TMPDIR [tmpdir] TERM xterm] {
        if {$var eq "TERM" && [info exists ::env(TERM)] && $::env(TERM) ni {"" dumb}} continue
        dict set saved $var [expr {[info exists ::env($var)] ? [list 1 $::env($var)] : {0 {}}}]
        set ::env($var) $val
    }
    set rc 0
    if {[catch {exec {*}$cmdline 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set rc [lindex $ec 2] }
            CHILDKILLED { set rc "killed [lindex $ec 2]" }
            POSIX       { set rc "cannot run: [lindex $ec end]" }
            default     { set rc 0 }
        }
    }
    dict for {var v} $saved {
        lassign $v had val
        if {$had} { set ::env($var) $val } else { unset ::env($var) }
    }
    return [list $rc $out]
}

# Lines of TEXT that start with Warning or Error (OpenSTA's message form).
proc ::swept::tools::message_lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Warning|Error)\M} $line]} { lappend out [string trim $line] }
    }
    return $out
}

# Cell names defined in a Liberty file (read fresh each time; no memo).
proc ::swept::tools::lib_cells {lib} {
    set text [read_file $lib]
    regsub -all {/\*.*?\*/} $text {} text
    set out {}
    foreach {- n} [regexp -all -inline {\mcell\s*\(\s*"?([^\s")]+)"?\s*\)} $text] {
        lappend out $n
    }
    return [lsort -unique $out]
}

# --- OpenSTA ------------------------------------------------------------------------

# The sta script: read the library, then make sta use every cell: report
# each lib cell, write a netlist with one instance of each cell (every input
# and output on a top-level port), link it, constrain it, and time a path to
# every output, min and max.
proc ::swept::tools::sta_script {lib netlist} {
    return [string map [list @LIB@ [list $lib] @NET@ [list $netlist]] {
read_liberty @LIB@
set cells [get_lib_cells */*]
set ports {}
set insts {}
set clock_ports {}
set i 0
foreach c $cells {
    report_lib_cell [get_full_name $c]
    set conns {}
    foreach p [get_lib_pins [get_full_name $c]/*] {
        set pn [get_property $p name]
        set dir [get_property $p direction]
        if {$dir eq "input"} {
            set net i${i}_$pn
            lappend ports "input $net;"
            # A flop's clock pin gets a real clock (below), so that its
            # clock-to-output arc and its setup/hold checks are timed.
            if {[get_property $p is_register_clock]} { lappend clock_ports $net }
        } elseif {$dir eq "output"} {
            set net o${i}_$pn
            lappend ports "output $net;"
        } else {
            continue
        }
        lappend conns ".$pn\($net\)"
    }
    lappend insts "  [get_property $c name] u$i ([join $conns {, }]);"
    incr i
}
set names {}
foreach p $ports { lappend names [string trimright [lindex $p 1] ";"] }
set f [open @NET@ w]
puts $f "module swept_sta_top ([join $names {, }]);"
foreach p $ports { puts $f "  $p" }
foreach l $insts { puts $f $l }
puts $f "endmodule"
close $f
read_verilog @NET@
link_design swept_sta_top
create_clock -name vclk -period 1000
set data_inputs [all_inputs]
if {[llength $clock_ports]} {
    create_clock -name rclk -period 1000 [get_ports $clock_ports]
    set_clock_transition 20 [get_clocks rclk]
    set data_inputs [lmap p [all_inputs] {expr {[get_full_name $p] in $clock_ports ? [continue] : $p}}]
}
set_input_delay 0 -clock vclk $data_inputs
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 20 [all_inputs]
set_load 1 [all_outputs]
set nout 0
foreach o [all_outputs] {
    report_checks -to $o -path_delay min_max
    incr nout
}
puts "SWEPT-STA cells [llength $cells] outputs $nout"
}]
}

# Run sta on LIB.  Returns a dict:
#   rc       sta's exit code (or "killed SIGSEGV" ...)
#   messages lines starting Warning/Error
#   cells    lib cells sta saw; outputs: top-level outputs timed
#   paths    "slack" lines reported (two per output when every arc times)
#   output   sta's whole output; dir: the scratch folder
proc ::swept::tools::sta_check {lib {work ""}} {
    variable sta_bin
    set lib [file normalize $lib]
    set dir [scratch sta $work]
    set script [file join $dir check.tcl]
    write_file $script [sta_script $lib [file join $dir top.v]]
    lassign [run [list $sta_bin -no_init -no_splash -exit $script]] rc out
    set cells -1
    set outputs -1
    regexp {SWEPT-STA cells (\d+) outputs (\d+)} $out -> cells outputs
    set paths [regexp -all -line {^\s*\S+\s+slack \((MET|VIOLATED)\)} $out]
    return [dict create rc $rc messages [message_lines $out] cells $cells \
        outputs $outputs paths $paths output $out dir $dir]
}

# --- Yosys --------------------------------------------------------------------------

# Synthesise DESIGN (Verilog) with top TOP onto LIB, flattened first (without
# $scopeinfo cells) so that every cell left is a gate of the top module.  Never raises for a
# mapping failure; returns a dict:
#   rc        yosys exit code;  errors: its ERROR lines
#   cells     cell types in the mapped netlist (sorted, unique)
#   internal  types left as Yosys internal cells ($_AND_ ...)
#   outside   other types not defined in LIB
#   ok        1 when rc is 0, there are cells, and all are LIB's cells
#   area      the "Chip area" line of stat -liberty; area_value its number
#   netlist   the mapped Verilog; dir: the scratch folder; output: yosys log
proc ::swept::tools::yosys_map {lib design top {work ""}} {
    variable yosys_bin
    set lib [file normalize $lib]
    set design [file normalize $design]
    set dir [scratch yosys $work]
    set stat [file join $dir stat.txt]
    set json [file join $dir mapped.json]
    set net [file join $dir mapped.v]
    set ys [join [list \
        "read_verilog [yq $design]" \
        "hierarchy -check -top [yq $top]" \
        "flatten -noscopeinfo" \
        "synth -top [yq $top]" \
        "abc -liberty [yq $lib]" \
        "opt_clean" \
        "tee -q -o [yq $stat] stat -liberty [yq $lib]" \
        "write_verilog -noattr [yq $net]" \
        "write_json [yq $json]"] \n]
    set script [file join $dir map.ys]
    write_file $script "$ys\n"
    lassign [run [list $yosys_bin -q -s $script]] rc out
    set errors {}
    foreach line [split $out \n] {
        if {[regexp {^\s*ERROR} $line]} { lappend errors [string trim $line] }
    }
    if {$rc ne "0" && ![llength $errors]} {
        lappend errors "yosys exited with $rc: [string trim [lindex [split [string trim $out] \n] end]]"
    }
    set cells {}
    if {$rc eq "0" && [file exists $json]} {
        package require json
        set d [::json::json2dict [read_file $json]]
        dict for {mname m} [dict get $d modules] {
            if {![dict exists $m cells]} continue
            dict for {iname inst} [dict get $m cells] {
                lappend cells [dict get $inst type]
            }
        }
    }
    set cells [lsort -unique $cells]
    lassign [classify $cells [lib_cells $lib]] internal outside
    set area ""
    set area_value ""
    if {[file exists $stat]} {
        if {[regexp -line {^\s*(Chip area for (?:top )?module .*?:\s*([0-9.eE+-]+))\s*$} [read_file $stat] -> area area_value]} {
            set area [string trim $area]
        }
    }
    set ok [expr {$rc eq "0" && [llength $cells] > 0 && ![llength $internal] && ![llength $outside] && ![llength $errors]}]
    return [dict create rc $rc errors $errors cells $cells internal $internal outside $outside \
        ok $ok area $area area_value $area_value netlist $net dir $dir output $out]
}

# Split mapped cell types into {internal outside}: Yosys internal cells
# ($_AND_, $scopeinfo ...) and other types that LIBCELLS does not define.
proc ::swept::tools::classify {cells libcells} {
    set internal {}
    set outside {}
    foreach c $cells {
        if {[string match {$*} $c]} {
            lappend internal $c
        } elseif {$c ni $libcells} {
            lappend outside $c
        }
    }
    return [list $internal $outside]
}

# Quote a word for a Yosys script line.
proc ::swept::tools::yq {s} {
    if {[regexp {[\s";]} $s]} { return "\"$s\"" }
    return $s
}

# --- user commands ---------------------------------------------------------------

::swept::define_cmd_args check_lib_sta {file [-work dir]}
proc check_lib_sta {args} {
    ::swept::parse_key_args check_lib_sta args keys {-work}
    ::swept::check_positional check_lib_sta $args 1 1
    set lib [lindex $args 0]
    if {![file readable $lib]} {
        ::swept::fail TOOL-1 "check_lib_sta: cannot read Liberty file $lib"
    }
    set work [expr {[info exists keys(-work)] ? $keys(-work) : ""}]
    set r [::swept::tools::sta_check $lib $work]
    set msgs [dict get $r messages]
    if {[dict get $r rc] ne "0" && ![llength $msgs]} {
        ::swept::fail TOOL-2 "check_lib_sta: sta failed on $lib (exit [dict get $r rc]); see [dict get $r dir]"
    }
    if {[llength $msgs]} {
        foreach m $msgs { ::swept::warn TOOL-3 "sta on [file tail $lib]: $m" }
    } else {
        ::swept::info_msg "check_lib_sta: [file tail $lib]: no warnings,\
            [dict get $r cells] cells, [dict get $r paths] paths timed"
    }
    # The Warning/Error lines: empty when sta read and timed the library cleanly.
    return $msgs
}

::swept::define_cmd_args check_lib_yosys {file -design verilog -top module [-work dir]}
proc check_lib_yosys {args} {
    ::swept::parse_key_args check_lib_yosys args keys {-design -top -work}
    ::swept::check_positional check_lib_yosys $args 1 1
    foreach k {-design -top} {
        if {![info exists keys($k)]} {
            ::swept::fail CMD-1 "check_lib_yosys: $k is required. Usage: [::swept::usage check_lib_yosys]"
        }
    }
    set lib [lindex $args 0]
    foreach f [list $lib $keys(-design)] {
        if {![file readable $f]} {
            ::swept::fail TOOL-1 "check_lib_yosys: cannot read $f"
        }
    }
    set work [expr {[info exists keys(-work)] ? $keys(-work) : ""}]
    set r [::swept::tools::yosys_map $lib $keys(-design) $keys(-top) $work]
    set what "mapping $keys(-top) onto [file tail $lib]"
    if {[llength [dict get $r errors]]} {
        ::swept::fail TOOL-4 "check_lib_yosys: yosys failed $what: [join [dict get $r errors] {; }]"
    }
    if {![llength [dict get $r cells]]} {
        ::swept::fail TOOL-5 "check_lib_yosys: $what gave no cells"
    }
    if {[llength [dict get $r internal]]} {
        ::swept::fail TOOL-5 "check_lib_yosys: $what left unmapped gates: [join [dict get $r internal] {, }]"
    }
    if {[llength [dict get $r outside]]} {
        ::swept::fail TOOL-5 "check_lib_yosys: $what used cells not in the library: [join [dict get $r outside] {, }]"
    }
    ::swept::info_msg "check_lib_yosys: $what: [join [dict get $r cells] { }]; [dict get $r area]"
    return $r
}

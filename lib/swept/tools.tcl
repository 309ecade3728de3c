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
    # Flops: mapped by dfflibmap onto the library's flip-flops (only when it
    # has some: dfflibmap with none fails on a design with flops, and is not
    # needed without them); the inverters it adds go through abc with the rest.
    set dff [expr {[lib_has_ff $lib] ? [list "dfflibmap -liberty [yq $lib]"] : {}}]
    set ys [join [list \
        "read_verilog [yq $design]" \
        "hierarchy -check -top [yq $top]" \
        "flatten -noscopeinfo" \
        "synth -top [yq $top]" \
        {*}$dff \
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

# Does LIB define a flip-flop (an ff group)?
proc ::swept::tools::lib_has_ff {lib} {
    set text [read_file $lib]
    regsub -all {/\*.*?\*/} $text {} text
    return [regexp {\mff\s*\(} $text]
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

::swept::define_cmd_args check_lib_yosys {file -design verilog -top module [-work dir] [-sim_clock port -sim_reset port [-sim_cycles N]]}
proc check_lib_yosys {args} {
    ::swept::parse_key_args check_lib_yosys args keys {-design -top -work -sim_clock -sim_reset -sim_cycles}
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
    # With a clock and a reset: the mapped netlist simulated against the RTL
    # (kit-notes: dfflibmap has mis-mapped QN-only flops before).
    if {[info exists keys(-sim_clock)] != [info exists keys(-sim_reset)]} {
        ::swept::fail CMD-1 "check_lib_yosys: give both -sim_clock and -sim_reset. Usage: [::swept::usage check_lib_yosys]"
    }
    if {[info exists keys(-sim_clock)]} {
        set n [expr {[info exists keys(-sim_cycles)] ? $keys(-sim_cycles) : 400}]
        if {![string is integer -strict $n] || $n < 3} {
            ::swept::fail CMD-4 "check_lib_yosys: -sim_cycles wants an integer of at least 3, got '$n'"
        }
        set s [::swept::tools::sim_check $lib $keys(-design) $keys(-top) [dict get $r netlist] [file join [dict get $r dir] mapped.json] \
            $keys(-sim_clock) $keys(-sim_reset) $n $work]
        dict set r sim $s
        if {[dict get $s rc] ne "0" || [dict get $s mismatches] != 0 || [dict get $s unknown] != 0 || [dict get $s compared] < 1} {
            ::swept::fail TOOL-7 "check_lib_yosys: the netlist mapped onto [file tail $lib] does not simulate like $keys(-top)'s RTL:\
[dict get $s compared] cycles compared, [dict get $s mismatches] mismatches, [dict get $s unknown] unknown\
[expr {[dict get $s first] ne "" ? "(first: [dict get $s first])" : ""}]; see [dict get $s dir]"
        }
        ::swept::info_msg "check_lib_yosys: mapped $keys(-top) simulates like its RTL over [dict get $s compared] cycles"
    }
    return $r
}

# --- simulation: the mapped netlist against its RTL ------------------------------------

# Verilog models of LIB's cells from the Liberty itself (SWEPT's reader):
# combinational outputs as their 'function', flops as their ff group
# (clocked_on, next_state; the state is the output's function).  Used to
# simulate a netlist Yosys mapped onto the library, so that the check uses
# the library's stated logic, not Yosys's reading of it.
proc ::swept::tools::verilog_models {lib} {
    set L [::swept::lib::read_library $lib]
    set out {}
    foreach c [::swept::lib::groups $L cell] {
        set name [lindex $c 2 0]
        set ins {}
        set outs {}
        foreach p [::swept::lib::groups $c pin] {
            set dir [::swept::lib::attr $p direction ""]
            if {$dir eq "input"} { lappend ins [lindex $p 2 0] }
            if {$dir eq "output"} { lappend outs [list [lindex $p 2 0] [::swept::lib::attr $p function ""]] }
        }
        set body {}
        foreach p $ins { lappend body "  input $p;" }
        foreach o $outs { lappend body "  output [lindex $o 0];" }
        foreach ff [::swept::lib::groups $c ff] {
            lassign [lindex $ff 2] iq iqn
            set clk [::swept::lib::attr $ff clocked_on]
            set edge [expr {[string index $clk 0] eq "!" ? "negedge" : "posedge"}]
            set clk [string trimleft $clk !]
            lappend body "  reg $iq;" "  wire $iqn = ~$iq;"
            lappend body "  always @($edge $clk) $iq <= [vexpr [::swept::lib::attr $ff next_state]];"
        }
        foreach o $outs {
            lassign $o pn f
            if {$f eq ""} { ::swept::fail TOOL-6 "$lib: cell $name output $pn has no function" }
            lappend body "  assign $pn = [vexpr $f];"
        }
        lappend out "module $name ([join [concat $ins [lmap o $outs {lindex $o 0}]] {, }]);" {*}$body "endmodule"
    }
    return "[join $out \n]\n"
}

# A Liberty function as a Verilog expression.
proc ::swept::tools::vexpr {f} {
    return "([string map {! ~ * & + |} $f])"
}

# Simulate MAPPED (Yosys's netlist of TOP, with its JSON for the ports)
# against the RTL DESIGN for CYCLES clock cycles of random inputs (iverilog):
# CLOCK is the clock input, RESET an active-high reset held for the first two
# cycles and then raised now and then.  Outputs are compared after every
# clock edge from the third on.  Returns a dict: rc, cycles, compared,
# mismatches, unknown (X/Z in the mapped outputs), first (the first
# mismatch), output, dir.
proc ::swept::tools::sim_check {lib design top mapped json clock reset {cycles 400} {work ""}} {
    package require json
    set dir [scratch sim $work]
    set ports [dict get [::json::json2dict [read_file $json]] modules $top ports]
    set text [read_file $mapped]
    if {![regsub "\\mmodule\\s+\\\\?$top\\M" $text "module ${top}__mapped" text]} {
        ::swept::fail TOOL-6 "$mapped: no module $top"
    }
    write_file [file join $dir mapped.v] $text
    write_file [file join $dir models.v] [verilog_models $lib]
    set decl {}
    set conn_r {}
    set conn_m {}
    set drive {}
    set cmp {}
    dict for {p d} $ports {
        set w [llength [dict get $d bits]]
        set range [expr {$w > 1 ? "\[[expr {$w-1}]:0\] " : ""}]
        if {[dict get $d direction] eq "input"} {
            lappend decl "  reg $range$p;"
            lappend conn_r ".$p\($p\)"
            lappend conn_m ".$p\($p\)"
            if {$p ne $clock && $p ne $reset} { lappend drive "      $p = \$random(seed);" }
        } else {
            lappend decl "  wire $range${p}_r;" "  wire $range${p}_m;"
            lappend conn_r ".$p\(${p}_r\)"
            lappend conn_m ".$p\(${p}_m\)"
            lappend cmp "      if (^${p}_m === 1'bx) unknown = unknown + 1;" \
                "      else if (${p}_m !== ${p}_r) begin mismatches = mismatches + 1;\
if (mismatches == 1) \$display(\"SWEPT-SIM first mismatch cycle %0d: $p rtl %h mapped %h\", i, ${p}_r, ${p}_m); end"
        }
    }
    set tb [join [list "`timescale 1ns/1ps" "module swept_tb;" {*}$decl \
        "  integer i, seed, mismatches, unknown, compared;" \
        "  $top rtl ([join $conn_r {, }]);" \
        "  ${top}__mapped gates ([join $conn_m {, }]);" \
        "  initial begin" \
        "    seed = 8; mismatches = 0; unknown = 0; compared = 0;" \
        "    $clock = 0; $reset = 1;" \
        "    for (i = 0; i < $cycles; i = i + 1) begin" \
        {*}$drive \
        "      $reset = (i < 2) ? 1 : ((\$random(seed) & 15) == 0);" \
        "      #5 $clock = 1;" \
        "      #5 $clock = 0;" \
        "      if (i >= 2) begin" \
        "      compared = compared + 1;" \
        {*}$cmp \
        "      end" \
        "    end" \
        "    \$display(\"SWEPT-SIM cycles %0d compared %0d mismatches %0d unknown %0d\", i, compared, mismatches, unknown);" \
        "    \$finish;" \
        "  end" \
        "endmodule"] \n]
    write_file [file join $dir tb.v] "$tb\n"
    set vvp [file join $dir tb.vvp]
    lassign [run [list iverilog -g2005 -o $vvp [file join $dir tb.v] [file normalize $design] \
        [file join $dir mapped.v] [file join $dir models.v]]] rc out
    set res [dict create rc $rc cycles 0 compared 0 mismatches -1 unknown -1 first "" output $out dir $dir]
    if {$rc ne "0"} { return $res }
    lassign [run [list vvp -n $vvp]] rc out
    dict set res rc $rc
    dict set res output $out
    if {[regexp {SWEPT-SIM cycles (\d+) compared (\d+) mismatches (\d+) unknown (\d+)} $out - c n m u]} {
        dict set res cycles $c
        dict set res compared $n
        dict set res mismatches $m
        dict set res unknown $u
    }
    regexp {SWEPT-SIM first mismatch ([^\n]*)} $out - first
    if {[info exists first]} { dict set res first $first }
    return $res
}

# The flip-flop at the reduced supply, one flavour and corner at a time (a
# 0.5 V flop costs about an hour, so the nine are run and appended one by
# one): the ten combinational kinds and DFFHQNx1 on the kit's full grids,
# written into build/libs_flop/ and read by OpenSTA, then checked against
# fresh ngspice, since at 0.5 V there is no shipped table to compare with:
# the off-grid clock-to-output/transition check and the two
# register-to-register paths of tests/seq.test (OpenSTA vs ngspice of the
# same path, both launch edges).  Appends one block to REPORT.
# Usage: swept scripts/flop_lowv.tcl FLAVOUR CORNER REPORT
#   FLAVOUR: R, L or SL; CORNER: TT_lv, FF_lv or SS_lv
lassign $argv flavour corner report
if {$flavour ni {R L SL} || $corner ni {TT_lv FF_lv SS_lv} || $report eq ""} {
    ::swept::fail CMD-1 "usage: swept scripts/flop_lowv.tcl R|L|SL TT_lv|FF_lv|SS_lv REPORT"
}
set libdir build/libs_flop
set flop DFFHQNx1_ASAP7_75t_$flavour/extracted
set head "Flip-flop DFFHQNx1 with the ten combinational kinds: $flavour at $corner, full grids"

proc pct {x} { format "%+.2f %%" [expr {100.0 * $x}] }

# A failed deck stops the run: the block then records the error (naming the
# deck) in REPORT, so a gap in the nine is visible there, and the script
# still exits non-zero.  No figure is ever filled in by default.
proc body {} {
    upvar #0 flavour flavour corner corner libdir libdir flop flop head head
    read_kit
    define_corner $corner -models [string range $corner 0 1] -reduced
    foreach kind {INVx1 INVx4 NAND3xp33 NOR3xp33 AOI21xp5 OAI22xp5 MAJIxp5 XOR2xp5 BUFx2 NAND2xp5 DFFHQNx1} {
        define_cell $kind -flavour $flavour
    }
    set t0 [clock milliseconds]
    set s0 [::swept::runner::stats]
    char_run -what delay -corners $corner
    set s1 [::swept::runner::stats]
    set L [list $head [format "%-6s %s: %d decks, %d ngspice runs, %.1f min" $corner $flavour \
        [expr {[dict get $s1 decks] - [dict get $s0 decks]}] [expr {[dict get $s1 ngspice_runs] - [dict get $s0 ngspice_runs]}] \
        [expr {([clock milliseconds] - $t0) / 60000.0}]]]
    file mkdir $libdir
    set lib $libdir/[::swept::libwrite::lib_name $flavour [::swept::kit::corner $corner]].lib
    write_lib $lib -corner $corner -flavour $flavour
    set msgs [check_lib_sta $lib]
    lappend L [format "  %-32s OpenSTA: %s" [file tail $lib] [expr {[llength $msgs] ? [join $msgs {; }] : "no warnings"}]]
    # The same lines as scripts/flops.tcl writes per library.
    lappend L {*}[::swept::seq::report_lines $flop $corner]
    set unit [regsub {^1} [dict get [::swept::arcs::result $flop $corner] cond time_unit] ""]
    lappend L "total [format %.1f [expr {([clock milliseconds] - $t0) / 60000.0}]] min at [::swept::runner::jobs] ngspice processes" ""
    # Fresh ngspice: the checks tests/seq.test makes on the CI subset at TT,
    # here on the full grids of this corner.
    lappend L "Against fresh ngspice, the library above checked:"
    set og [::swept::seq::offgrid_check $flop $corner $lib]
    set worst {}
    foreach r [dict get $og rows] {
        if {![llength $worst] || abs([lindex $r 5]) > abs([lindex $worst 5])} { set worst $r }
    }
    lassign $worst kind slew load v spice e
    lappend L [format "off-grid clock-to-output and transition: %d values, median %.2f %%, worst %s (%s slew=%.3g load=%.3g: lib %.4g %s, ngspice %.4g %s)" \
        [dict get $og n] [expr {100 * [dict get $og median]}] [pct $e] $kind $slew $load $v $unit $spice $unit]
    set paths {}
    foreach {cells slew} {
        {INVx1 {NAND3xp33 A {B 1 C 1}} {AOI21xp5 B {A1 0 A2 1}} BUFx2} 10
        {{XOR2xp5 A {B 0}} {NOR3xp33 A {B 0 C 0}} INVx4 {OAI22xp5 A1 {A2 0 B1 1 B2 0}} {MAJIxp5 A {B 1 C 0}} NAND2xp5} 30
    } {
        set r [check_reg_path -liberty $lib -flavour $flavour -cells $cells -clk_slew $slew -corner $corner]
        if {[llength [dict get $r sta warnings]]} {
            ::swept::fail PATH-11 "check_reg_path on $lib: [join [dict get $r sta warnings] {; }]"
        }
        # Both launch edges (ff1's QN rising, then falling), as the earlier blocks.
        lappend paths "[llength $cells] cells [join [lmap row [dict get $r rows] {pct [dict get $row error]}] { / }]"
    }
    lappend L "register-to-register, OpenSTA vs ngspice (the two paths of tests/seq.test[expr {$flavour eq "R" ? "" : ", $flavour cells"}]): [join $paths {, }]"
    return [list [join $L \n] [llength $msgs]]
}

set f [open $report a]
if {[catch body out opts]} {
    puts $f "\n$head\nFAILED: $out"
    close $f
    return -options $opts $out
}
lassign $out text nmsgs
puts $f "\n$text"
close $f
puts $text
if {$nmsgs} { ::swept::fail STA-1 "OpenSTA warned on the library (see $report)" }

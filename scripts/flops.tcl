# Libraries with the flip-flop: the ten combinational kinds and DFFHQNx1 on
# the kit's full grids, one Liberty per flavour and corner, each checked by
# OpenSTA (no Warning/Error line); the flop's accuracy against the shipped
# SEQ tables (nominal corners), its searches' cost, and timing.
# Usage: swept scripts/flops.tcl LIBDIR REPORT [CORNERS] [FLAVOURS]
#   CORNERS: names among TT FF SS TT_lv FF_lv SS_lv (default: all six)
#   FLAVOURS: among R L SL (default: all three)
lassign $argv libdir report corners flavours
if {$libdir eq ""} { set libdir build/libs_flop }
if {$report eq ""} { set report reports/flop_accuracy.txt }
if {$corners eq ""} { set corners {TT FF SS TT_lv FF_lv SS_lv} }
if {$flavours eq ""} { set flavours {R L SL} }
read_kit
foreach c $corners {
    set m [string range $c 0 1]
    if {[string match *_lv $c]} { define_corner $c -models $m -reduced } else { define_corner $c -models $m }
}
foreach flavour $flavours {
    foreach kind {INVx1 INVx4 NAND3xp33 NOR3xp33 AOI21xp5 OAI22xp5 MAJIxp5 XOR2xp5 BUFx2 NAND2xp5 DFFHQNx1} {
        define_cell $kind -flavour $flavour
    }
}
set L {}
set t0 [clock milliseconds]
foreach c $corners {
    set tc [clock milliseconds]
    set s0 [::swept::runner::stats]
    char_run -what delay -corners $c
    set s1 [::swept::runner::stats]
    lappend L [format "%-6s %s: %d decks, %d ngspice runs, %.1f min" $c $flavours \
        [expr {[dict get $s1 decks] - [dict get $s0 decks]}] [expr {[dict get $s1 ngspice_runs] - [dict get $s0 ngspice_runs]}] \
        [expr {([clock milliseconds] - $tc) / 60000.0}]]
    file mkdir $libdir
    foreach flavour $flavours {
        set name [::swept::libwrite::lib_name $flavour [::swept::kit::corner $c]]
        set path $libdir/${name}.lib
        write_lib $path -corner $c -flavour $flavour
        set msgs [check_lib_sta $path]
        lappend L [format "  %-32s OpenSTA: %s" [file tail $path] [expr {[llength $msgs] ? [join $msgs {; }] : "no warnings"}]]
        lappend L {*}[::swept::seq::report_lines DFFHQNx1_ASAP7_75t_$flavour/extracted $c]
    }
}
set text "Flip-flop DFFHQNx1 with the ten combinational kinds: [join $flavours /] at [join $corners {, }], full grids\n"
append text "[join $L \n]\ntotal [format %.1f [expr {([clock milliseconds] - $t0) / 60000.0}]] min at [::swept::runner::jobs] ngspice processes\n"
set nominal [lmap c $corners {expr {[dict get [::swept::kit::corner $c] nominal] ? $c : [continue]}}]
if {[llength $nominal]} { append text [::swept::seq::accuracy $nominal] }
::swept::write_text $report $text
puts -nonewline $text

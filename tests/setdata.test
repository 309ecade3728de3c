# SWEPT's SET data: the waveform model's output-width tables and filtering
# edges (lib/swept/set_tables.tcl, write_set_tables), written only where a
# fresh ngspice check at widths and loads the tables never saw meets the
# bounds; the rest listed in the .leftout file.  A fixed CI sample, R at TT,
# on the stages CI characterises anyway (INVx1 A; NAND3xp33 and NOR3xp33 on
# A and, with their internal node, on C; wave.test uses the same stage
# tables), plus BUFx2 and XOR2xp5, which have no stage tables yet (left
# out, not built).  The edge models' tables are a comparison (set.test).
source [file join [file dirname [info script]] common.tcl]

set ::sd_dir [file join $::swept_tmp setdata]
file mkdir $::sd_dir
set ::sd_only {{INVx1 A} {NAND3xp33 A} {NOR3xp33 A} {NAND3xp33 C} {NOR3xp33 C}}

proc sd_sample {} {
    if {[info exists ::sd_memo]} { return $::sd_memo }
    swept_ci_libs
    set keys [lmap k {INVx1 NAND3xp33 NOR3xp33 BUFx2 XOR2xp5} {set k ${k}_ASAP7_75t_R/extracted}]
    set t0 [clock milliseconds]
    set st0 [::swept::runner::stats]
    set r [::swept::settab::write_checked [file join $::sd_dir swept_set_R_TT.set] $keys TT $::sd_only]
    set st [::swept::runner::stats]
    lassign [dict get $r seconds] s1 s2 s3
    puts [format "SET data sample: %d arc tables built, %d written; %d decks (%d ngspice runs); stage tables %.1f s, integration %.1f s, check %.1f s, in all %.1f s" \
        [llength [dict get $r tables]] [dict get $r written] [expr {[dict get $st decks] - [dict get $st0 decks]}] \
        [expr {[dict get $st ngspice_runs] - [dict get $st0 ngspice_runs]}] $s1 $s2 $s3 [expr {([clock milliseconds] - $t0) / 1000.0}]]
    foreach c [dict get $r check] {
        puts [format "SET data check %-22s %-2s %-4s %3d points: wide (>= 3 tp) %2d worst %+.2f %%, near %2d worst %+.3f ps, one only %d, edge playback %d of %d%s" \
            [dict get $c cell] [dict get $c arc] [dict get $c pol] [dict get $c n] [dict get $c n_wide] [expr {100 * [dict get $c worst_wide]}] \
            [dict get $c n_near] [dict get $c worst_near] [llength [dict get $c one_only]] [dict get $c edge_pass] [dict get $c edge_n] \
            [expr {[dict get $c ok] ? "" : ": LEFT OUT"}]]
    }
    set ::sd_memo $r
    return $r
}

# --- the gates -----------------------------------------------------------------------------

test setdata-gates {the check's gates: 5 % where both widths >= 3 tp, 3 ps otherwise, no pulse in one only, the edge 2 % under/over; just inside passes, just past fails, on either side} -body {
    set out {}
    # tp 10 ps: 3 tp = 30 ps.  Wide: ngspice 100 ps.
    foreach m {104.9 105.1 95.1 94.9} { lappend out [lrange [::swept::settab::gate_width $m 100.0 10.0] 0 1] }
    # Near the edge: ngspice 20 ps (< 3 tp).
    foreach m {22.99 23.01 17.01 16.99} { lappend out [lrange [::swept::settab::gate_width $m 20.0 10.0] 0 1] }
    # A pulse in one only; in neither.
    foreach {m s} {2.0 0.0 0.0 2.0 0.0 0.0} { lappend out [lrange [::swept::settab::gate_width $m $s 10.0] 0 1] }
    # The edge: 2 % under must not cross, 2 % over must.
    foreach {u o} {0.0 3.0 0.4 3.0 0.0 0.0 {} 3.0} { lappend out [lindex [::swept::settab::gate_edge $u $o] 0] }
    set out
} -result {{1 wide} {0 wide} {1 wide} {0 wide} {1 near} {0 near} {1 near} {0 near} {0 one_only} {0 one_only} {1 filtered} 1 0 0 1}

# --- write, read back, check ---------------------------------------------------------------

# NAND3xp33/NOR3xp33 switched on C are left out of the waveform model
# (UNMET.md leftout-wave-pin-c): no SET data is built for them, and the
# .leftout file names them.
test setdata-write {write_set_tables' writer: the arcs that passed are written, with their check figures; the stages left out of the waveform model and the multi-stage kinds are in the .leftout file} -body {
    set r [sd_sample]
    set back [::swept::settab::read [dict get $r file]]
    set written [lmap a [dict get $back arcs] {list [regsub {_ASAP7_75t_R} [dict get $a cell] ""] [dict get $a pin] [dict get $a pol]}]
    set left [lmap row [::swept::settab::read_leftout [dict get $r leftout]] {
        list [regsub {_ASAP7_75t_R} [lindex $row 0] ""] [lindex $row 1] [lindex $row 2] [lindex [split [lindex $row 3] :] 0]
    }]
    list [dict get $back set_model] [llength [dict get $r tables]] $written [lsort -unique $left]
} -result {waveform 6 {{INVx1 A rise} {INVx1 A fall} {NAND3xp33 A rise} {NAND3xp33 A fall} {NOR3xp33 A rise} {NOR3xp33 A fall}} {{BUFx2 - - {not built}} {NAND3xp33 C - {left out}} {NOR3xp33 C - {left out}} {XOR2xp5 - - {not built}}}}

test setdata-grids {the stated grids: slews 5, 20, 80 ps; 21 loads from 0.25 to 8 x the cell's input capacitance; 27 widths above the filtering edge from 0 to 20 x the largest edge; widths grow along both axes' width direction} -body {
    set r [sd_sample]
    set bad {}
    foreach a [dict get $r tables] {
        set key [dict get $a key]
        set cin [::swept::setchar::cin $key TT]
        set ld [dict get $a loads]
        if {[llength $ld] != 21 || abs([lindex $ld 0] / $cin - 0.25) > 0.01 || abs([lindex $ld end] / $cin - 8) > 0.05} { lappend bad "[dict get $a cell] loads $ld" }
        if {[dict get $a slews] ne {5 20 80}} { lappend bad "slews [dict get $a slews]" }
        foreach t [dict get $a tables] frow [dict get $a filter] {
            lassign $t us rows
            set fmax [tcl::mathfunc::max {*}$frow]
            if {[llength $us] != 27 || [lindex $us 0] != 0 || abs([lindex $us end] / $fmax - 20) > 1e-3} { lappend bad "[dict get $a cell] u grid $us" }
            foreach f $frow { if {$f <= 0} { lappend bad "[dict get $a cell] filter $f" } }
            foreach ra [lrange $rows 0 end-1] rb [lrange $rows 1 end] {
                foreach x $ra y $rb { if {$y <= $x} { lappend bad "[dict get $a cell] [dict get $a pin] [dict get $a pol]: $y after $x" } }
            }
        }
    }
    lrange $bad 0 4
} -result {}

test setdata-roundtrip {SWEPT's reader gives back every value written (6 digits), and the check figures of each arc} -body {
    set r [sd_sample]
    set back [::swept::settab::read [dict get $r file]]
    set n 0
    set bad {}
    foreach b [dict get $back arcs] {
        set a [lindex [lmap t [dict get $r tables] {expr {[dict get $t cell] eq [dict get $b cell] && [dict get $t pin] eq [dict get $b pin] && [dict get $t pol] eq [dict get $b pol] ? $t : [continue]}}] 0]
        foreach k {slews loads} {
            foreach x [dict get $a $k] y [dict get $b $k] { incr n; if {abs($x - $y) > 1e-5 * abs($x)} { lappend bad "$k $x $y" } }
        }
        foreach x [concat {*}[dict get $a filter]] y [concat {*}[dict get $b filter]] {
            incr n
            if {abs($x - $y) > 1e-5 * abs($x)} { lappend bad "filter $x $y" }
        }
        foreach ta [dict get $a tables] tb [dict get $b tables] {
            foreach x [concat [lindex $ta 0] {*}[lindex $ta 1]] y [concat [lindex $tb 0] {*}[lindex $tb 1]] {
                incr n
                if {abs($x - $y) > 1e-5 * max(abs($x), 1e-3)} { lappend bad "[dict get $b cell] [dict get $b pin] width $x $y" }
            }
        }
        set c [lindex [lmap c [dict get $r check] {expr {[dict get $c cell] eq [dict get $b cell] && [dict get $c pin] eq [dict get $b pin] && [dict get $c pol] eq [dict get $b pol] ? $c : [continue]}}] 0]
        set ck [dict get $b check]
        if {[dict get $ck check_points] != [dict get $c n] || abs([dict get $ck check_worst_wide_pct] - 100 * [dict get $c worst_wide]) > 1e-3
            || abs([dict get $ck check_worst_near_ps] - [dict get $c worst_near]) > 1e-3 || [dict get $ck check_one_only] != 0
            || [dict get $ck check_edge_playback] ne "[dict get $c edge_n] of [dict get $c edge_n]"} {
            lappend bad "[dict get $b cell] [dict get $b pin] [dict get $b pol] check figures $ck"
        }
    }
    list [expr {$n > 10000}] [lrange $bad 0 3]
} -result {1 {}}

# Every written arc meets every bound; every arc that missed one is in the
# left-out file with its figure and bound, and not in the SET file.
test setdata-check {the fresh-ngspice check of every arc and polarity: the written arcs within every bound, the left-out ones listed with what they missed} -body {
    set r [sd_sample]
    set b [dict get [lindex [dict get $r check] 0] n]
    set bad {}
    set byleft [dict create]
    foreach row [dict get $r left] { dict lappend byleft [join [lrange $row 0 2] " "] [lrange $row 3 end] }
    foreach c [dict get $r check] {
        set id "[dict get $c cell] [dict get $c arc] [dict get $c pol]"
        set within [expr {abs([dict get $c worst_wide]) <= [::swept::gates::bound setdata_width] && abs([dict get $c worst_near]) <= [::swept::gates::bound setdata_near_ps] && ![llength [dict get $c one_only]] && ![llength [dict get $c edge_fail]]}]
        if {$within != [dict get $c ok]} { lappend bad "$id: verdict [dict get $c ok] against figures" }
        if {[dict get $c ok] == [dict exists $byleft $id]} { lappend bad "$id: ok [dict get $c ok], left out [dict exists $byleft $id]" }
        if {[dict get $c n] != 80 || [dict get $c edge_n] != 21 || [dict get $c n_wide] < 15 || [dict get $c n_near] < 30} { lappend bad "$id: [dict get $c n] points, [dict get $c n_wide] wide, [dict get $c n_near] near, [dict get $c edge_n] edges" }
    }
    # Median and worst over every checked arc (all on pin A: the pin-C
    # stages are left out of the waveform model, so none is built here).
    set ew {}; set en {}
    foreach c [dict get $r check] {
        lappend ew {*}[dict get $c errs_wide]
        lappend en {*}[dict get $c errs_near]
    }
    puts [format "SET data check, pin A: wide %d points median %.3f %% worst %.3f %%; near %d points median %.3f ps worst %.3f ps" \
        [llength $ew] [expr {100 * [::swept::report::median $ew]}] [expr {100 * [tcl::mathfunc::max {*}$ew]}] \
        [llength $en] [::swept::report::median $en] [tcl::mathfunc::max {*}$en]]
    if {[lsort -unique [lmap c [dict get $r check] {dict get $c pin}]] ne "A"} { lappend bad "arcs checked on pins other than A" }
    set bad
} -result {}

# A planted miss, in a copy of the written file: the check must catch it
# on its arc, and the other arcs of the copy still pass.
proc sd_patch {src dst cell pin pol what factor} {
    set f [open $src]; set lines [split [read $f] \n]; close $f
    set out [list "/* DELIBERATE TEST BUG (tests/setdata.test): $cell $pin $pol $what scaled by $factor in this copy. */"]
    set incell 0; set inarc 0; set arcok 0; set intab 0; set done 0; set apin ""
    foreach l $lines {
        if {[regexp {^  cell \((\S+)\)} $l - c]} { set incell [expr {$c eq $cell}]; set inarc 0; set arcok 0 }
        if {$incell && [string match "*swept_set_arc () \{*" $l]} { set inarc 1; set arcok 0; set apin ""; set apol "" }
        if {$inarc && [regexp {related_pin : "(\S+)";} $l - apin]} {}
        if {$inarc && [regexp {pulse_polarity : (\S+);} $l - apol]} { set arcok [expr {$apin eq $pin && $apol eq $pol}] }
        if {$arcok && [string match "*[lindex $what 0] (*" $l]} { set intab [expr {[llength $what] == 1}] }
        if {$arcok && [llength $what] == 2 && [string match "*input_net_transition : [lindex $what 1];*" $l]} { set intab 1 }
        if {$intab && [regexp {^(\s+)"([^"]*)"(.*)$} $l - ind nums rest]} {
            set l "$ind\"[join [lmap x [split $nums ,] {format %.6g [expr {[string trim $x] * $factor}]}] {, }]\"$rest"
            incr done
        }
        if {$intab && [regexp {^\s+\);\s*$} $l]} { set intab 0 }
        lappend out $l
    }
    if {!$done} { error "sd_patch: nothing patched" }
    ::swept::write_text $dst [join $out \n]
    return $dst
}

test setdata-planted {deliberate test bugs in copies of the written file: NAND3xp33 A fall widths at 20 ps x 1.06 and INVx1 A rise filter_width x 1.04, each caught on its arc; the other arcs of each copy pass} -body {
    set r [sd_sample]
    set out {}
    foreach {name cell pin pol what factor} {
        widths NAND3xp33_ASAP7_75t_R A fall {output_width 20} 1.06
        edge   INVx1_ASAP7_75t_R A rise filter_width 1.04
    } {
        set copy [sd_patch [dict get $r file] [file join $::sd_dir planted_$name.set] $cell $pin $pol $what $factor]
        set ck [::swept::settab::check_file $copy TT]
        set caught {}
        set others 1
        foreach c $ck {
            if {[dict get $c cell] eq $cell && [dict get $c pin] eq $pin && [dict get $c pol] eq $pol} {
                set caught [lmap m [dict get $c misses] {lindex [split [lindex $m 0] " "] 0}]
                puts "planted $name: caught as [join [lmap m [dict get $c misses] {format "%s: %s" [lindex $m 0] [lindex $m 1]}] {; }]"
            } elseif {![dict get $c ok]} {
                set others 0
                puts "planted $name: [dict get $c cell] [dict get $c arc] [dict get $c pol] missed too: [dict get $c misses]"
            }
        }
        # (the miss each bug is made to cause: a width error, the edge's playback)
        lappend out $name [expr {($name eq "widths" ? "width" : "filtering") in $caught}] $others
    }
    set out
} -result {widths 1 1 edge 1 1}

test setdata-bad-input {removing or garbling the SET file: a missing file, a number garbled, a table removed, a file cut short, an edge-model reader on it: each an error naming the file} -body {
    set r [sd_sample]
    set f [dict get $r file]
    set fh [open $f]; set text [read $fh]; close $fh
    set out {}
    lappend out [catch {::swept::settab::read [file join $::sd_dir nosuch.set]} m] [string match "*SWEPT-SET-12: SET data file *nosuch.set does not exist*" $m]
    set g [file join $::sd_dir garbled.set]
    set lines [split $text \n]
    set k [lsearch -glob $lines "*output_width (*"]
    set k [lsearch -start $k -regexp $lines {^\s+"}]
    lset lines $k [regsub {"[^,]*,} [lindex $lines $k] {"1.2.3,}]
    ::swept::write_text $g [join $lines \n]
    lappend out [catch {::swept::settab::read $g} m] [regexp {SWEPT-SET-23: .*garbled.set \(.*garbled.set, line [0-9]+\): output_width holds '1.2.3', not a number} $m]
    set t [file join $::sd_dir notable.set]
    set a [string first "      filter_width (" $text]
    set b [string first "      \}\n" $text $a]
    ::swept::write_text $t "[string range $text 0 [expr {$a - 1}]][string range $text [expr {$b + 8}] end]"
    lappend out [catch {::swept::settab::read $t} m] [string match "*SWEPT-SET-23: *notable.set*has no filter_width*" $m]
    set c [file join $::sd_dir cut.set]
    ::swept::write_text $c [string range $text 0 [expr {[string length $text] / 2}]]
    lappend out [catch {::swept::settab::read $c} m] [string match "*cut.set*" $m]
    lappend out [catch {::swept::edgetab::read $f} m] [string match "*$f*no swept_k_fit group*" $m]
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

# --- the command, as a user runs it ------------------------------------------------------------

test setdata-command {write_set_tables from a script: INVx1 written, BUFx2 named as not built in the .leftout file and printed} -body {
    sd_sample
    set f [file join $::sd_dir cmd.set]
    lassign [swept_script "read_kit; define_corner TT -models TT
define_cell INVx1 -flavour R; define_cell BUFx2 -flavour R
char_run -what delay -corners TT
write_set_tables $f -corner TT -flavour R"] rc out
    set back [::swept::settab::read $f]
    set left [::swept::settab::read_leftout $f.leftout]
    list $rc [lmap a [dict get $back arcs] {list [dict get $a cell] [dict get $a pol]}] [lmap row $left {lindex $row 0}] \
        [regexp {write_set_tables: left out BUFx2_ASAP7_75t_R - -: not built} $out]
} -result {0 {{INVx1_ASAP7_75t_R rise} {INVx1_ASAP7_75t_R fall}} BUFx2_ASAP7_75t_R 1}

test setdata-command-args {write_set_tables: a missing option, a wrong flavour, no cell characterised at the corner, no file} -body {
    sd_sample
    list [catch {write_set_tables x.set -corner TT} m1] [string match "*CMD-1: write_set_tables: -flavour is required*" $m1] \
        [catch {write_set_tables x.set -corner TT -flavour Q} m2] [string match "*CMD-5*-flavour must be one of R, L, SL*" $m2] \
        [catch {define_corner FF -models FF; write_set_tables x.set -corner FF -flavour R} m3] [string match "*SET-13: write_set_tables: no R cell*characterised at FF*" $m3] \
        [catch {write_set_tables -corner TT -flavour R} m4] [string match "*CMD-3*" $m4]
} -result {1 1 1 1 1 1 1 1}

cleanupTests

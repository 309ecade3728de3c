# The flip-flop DFFHQNx1 (issue 8, flop parts).  Its function from the
# transistor network; the R flop at TT characterised afresh on a stated
# subset of the kit's grid (below) and written with the CI sample's R cells;
# OpenSTA reads it with no warning; accuracy against the shipped SEQ tables;
# off-grid clock-to-output points against fresh ngspice; a register-to-register
# path timed by OpenSTA against ngspice of the same path; Yosys maps a design
# with flops onto the library (dfflibmap + abc) and the mapped netlist
# simulates like its RTL.
source [file join [file dirname [info script]] common.tcl]

set ::seq_t0 [clock milliseconds]
set ::ci [swept_ci_libs]
set ::seq_work $::swept_tmp/seq
file mkdir $::seq_work

# --- function from the transistors -----------------------------------------------------

test seq-function {DFFHQNx1 of every flavour: a rising-edge flop storing !D in IQN, derived at switch level} -body {
    lmap fl {R L SL} {
        set a [::swept::seq::analyse DFFHQNx1_ASAP7_75t_$fl $fl]
        list [dict get $a clocked_on] [dict get $a next_state] [dict get $a state] [dict get $a output]
    }
} -result [lrepeat 3 {CLK !D {IQN IQNN} QN}]

test seq-function-kit {the derived ff group agrees with the kit's shipped SEQ library (the check, not the source)} -body {
    set out {}
    foreach fl {R L SL} {
        lassign [::swept::kit::ref_cell DFFHQNx1_ASAP7_75t_$fl $fl TT] f ref
        set ff [lindex [::swept::lib::groups $ref ff] 0]
        set a [::swept::seq::analyse DFFHQNx1_ASAP7_75t_$fl $fl]
        lappend out [expr {[lindex $ff 2] eq [dict get $a state]
            && [::swept::lib::attr $ff clocked_on] eq [dict get $a clocked_on]
            && [::swept::lib::attr $ff next_state] eq [dict get $a next_state]
            && [::swept::lib::attr [::swept::lib::group $ref pin QN] function] eq [lindex [dict get $a state] 0]}]
    }
    set out
} -result {1 1 1}

test seq-function-others {a falling-edge flop is found as such and refused by define_cell; a latch is no flop} -body {
    set a [::swept::seq::analyse DFFLQNx1_ASAP7_75t_R R]
    list [dict get $a clocked_on] [dict get $a next_state] \
        [catch {define_cell DFFLQNx1 -flavour R} e1] [string match "*SEQ-2*falling-edge*" $e1] \
        [catch {::swept::seq::analyse DHLx1_ASAP7_75t_R R} e2] [string match "*SEQ-1*not an edge-triggered*" $e2]
} -result {!CLK !D 1 1 1 1}

test seq-max-constraint-slew {-max_constraint_slew is for flops only} -body {
    catch {define_cell INVx1 -flavour R -max_constraint_slew 20} e
    string match "*CMD-10*flip-flops only*" $e
} -result 1

# --- characterisation (CI subset) ----------------------------------------------------------
# Subset of the kit's 7x7 grids, stated: clock-to-output over clock slews
# 5..40 ps x loads 0.72..5.76 fF (4 x 4, both edges); setup, hold and
# minimum pulse width over slews 5..20 ps (3 x 3, 3).  The full 7x7 grids
# are characterised by scripts/flops.tcl (README, reports/flop_*.txt).
set ::flop [define_cell DFFHQNx1 -flavour R -max_slew 40 -max_load 5.76 -max_constraint_slew 20]
set ::st0 [::swept::runner::stats]
set ::ft0 [clock milliseconds]
char_run -corners TT
set ::flop_s [expr {([clock milliseconds] - $::ft0) / 1000.0}]
set ::st1 [::swept::runner::stats]
set ::res [::swept::arcs::result $::flop TT]
# write_lib judges the flop like every cell (gates::liberty): its setup and
# hold tables miss the kit median (UNMET.md leftout-flop-constraints), so
# the library it writes leaves the flop out and names it.  The flop's other
# entries are checked below on an unjudged copy written by the same writer
# (::swept::libwrite::write, GATE 0), SWEPT's own scratch file, never a
# product: OpenSTA and SWEPT's reader on it, its clock-to-output against
# fresh ngspice, register paths, Yosys mapping and simulation.
set ::judged [file join $::seq_work swept_R_TT_0p70V_25C_flop.lib]
write_lib $::judged -corner TT -flavour R
set ::lib [file join $::seq_work unjudged_R_TT_flop.lib]
::swept::libwrite::write $::lib [lmap k [::swept::arcs::cell_keys 1] {expr {[dict get [::swept::arcs::cell $k] flavour] eq "R" && [dict get [::swept::arcs::cell $k] netlist] eq "extracted" ? $k : [continue]}}] TT 0 0
set ::counts [::swept::seq::run_counts $::res]
set ::flop_decks [expr {2 * [llength [concat {*}[dict get $::res tables cell_rise]]]}]
dict for {k l} $::counts { incr ::flop_decks [expr {[::tcl::mathop::+ {*}$l] + [llength $l]}] }
puts [format "flop characterised in %.1f s: %d flop decks (the CI sample's cells looked up again, cached), %d ngspice runs" \
    $::flop_s $::flop_decks [expr {[dict get $::st1 ngspice_runs] - [dict get $::st0 ngspice_runs]}]]

dict for {k l} $::counts {
    puts [format "runs per %s point: mean %.1f, min %d, max %d (%d points; +1 relaxed deck each)" $k \
        [expr {[::tcl::mathop::+ {*}$l] / double([llength $l])}] [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l] [llength $l]]
}

test seq-grid {the tables span the stated subset, in the kit's template order (D slew x CLK slew)} -body {
    set G [dict get $::res grids]
    list [dict get $G delay index_1] [dict get $G delay index_2] [dict get $G constraint variable_1] \
        [dict get $G constraint index_1] [dict get $G constraint index_2] [dict get $G mpw index_1]
} -result {{5 10 20 40} {0.72 1.44 2.88 5.76} constrained_pin_transition {5 10 20} {5 10 20} {5 10 20}}

test seq-runs {every setup/hold point closed within 16 decks, every pulse width within 20} -body {
    set bad {}
    foreach {k lim} {setup 16 hold 16 min_pulse_width 20} {
        foreach n [dict get $::counts $k] { if {$n < 1 || $n > $lim} { lappend bad "$k $n" } }
    }
    set bad
} -result {}

test seq-negative {negative setup/hold values are kept as found (hold of a rising D at fast slews)} -body {
    set neg 0
    foreach row [dict get $::res constraints hold rise] { foreach v $row { if {$v < 0} { incr neg } } }
    expr {$neg > 0}
} -result 1

test seq-playback {setup/hold playback: 0.3 ps inside each written value fails the criterion, 0.3 ps outside meets it} -body {
    lassign [::swept::seq::playback $::flop TT {{setup rise 0 0} {setup fall 2 2} {hold rise 1 2} {hold fall 2 0}} 0.3e-12] n bad
    list $n $bad
} -result {4 {}}

test seq-hold-settle {hold_settle (off by default): the new data reaches its rail that long before the clock ramp, and a full-swing pulse at any hold} -body {
    set ps [lmap p [dict get [::swept::seq::problems [::swept::arcs::cell $::flop] TT] cons] \
        {expr {[dict get $p type] eq "hold" && [dict get $p slew_d] == 20 && [dict get $p slew_c] == 5 ? $p : [continue]}}]
    set p [lindex $ps 0]
    set out [list $::swept::seq::hold_settle]
    set ::swept::seq::hold_settle 16e-12
    try {
        foreach x {0 -30e-12} {
            set T [::swept::seq::timeline $p $x]
            lassign [dict get $T d_events] e1 e2
            set end1 [expr {[lindex $e1 0] + [dict get $T Rd] / 2.0}]
            lappend out [format %.3f [expr {([dict get $T t_m] - [dict get $T Rc] / 2.0 - $end1) / 1e-12}]] \
                [format %.3f [expr {([lindex $e2 0] - [dict get $T Rd] / 2.0 - $end1) / 1e-12}]]
        }
    } finally {
        set ::swept::seq::hold_settle ""
    }
    set out
} -result {{} 16.000 6.625 40.375 1.000}

test seq-relaxed {relaxed timing is relaxed: doubling it moves the reference clock-to-output by under 0.5 %} -body {
    set w [::swept::seq::relax_check $::flop TT]
    expr {$w < 0.005 ? "ok" : $w}
} -result ok

# --- Liberty: OpenSTA and the reader ----------------------------------------------------------

test seq-sta {OpenSTA reads the library with the flop with no Warning/Error and times every cell, the flop's clock-to-output too} -body {
    set r [::swept::tools::sta_check $::lib $::seq_work]
    set n [llength [::swept::tools::lib_cells $::lib]]
    list [dict get $r rc] [dict get $r messages] [expr {[dict get $r cells] == $n}] \
        [expr {[dict get $r paths] == 2 * [dict get $r outputs]}] \
        [regexp {Startpoint: u\d+ \(rising edge-triggered flip-flop clocked by rclk\)} [dict get $r output]]
} -result {0 {} 1 1 1}

test seq-liberty-names {the flop is written with Liberty's own names, one statement per line} -body {
    set f [open $::lib]; set t [read $f]; close $f
    set c [string range $t [string first "cell (DFFHQNx1_ASAP7_75t_R)" $t] end]
    list [regexp {ff \(IQN,IQNN\) \{\n\s+clocked_on : "CLK";\n\s+next_state : "!D";} $c] \
        [regexp -all {timing_type : (rising_edge|setup_rising|hold_rising|min_pulse_width);} $c] \
        [regexp -all {(rise|fall)_constraint \(constraint_template_7x7\)} $c] \
        [regexp -all {(rise|fall)_constraint \(mpw_constraint_template_7x7\)} $c] \
        [regexp {lu_table_template \(constraint_template_7x7\) \{\n\s+variable_1 : constrained_pin_transition;\n\s+variable_2 : related_pin_transition;} $t]
} -result {1 5 4 4 1}

test seq-reader {SWEPT's reader returns the setup time per (D edge, D slew, CLK slew): on the grid as characterised, between as OpenSTA interpolates} -body {
    set t [dict get $::res constraints setup rise]
    set a [::swept::seq::constraint_at $::lib DFFHQNx1_ASAP7_75t_R setup rise 10 20]
    set b [::swept::seq::constraint_at $::lib DFFHQNx1_ASAP7_75t_R setup fall 7.5 15]
    set f [dict get $::res constraints setup fall]
    set want [expr {0.5 * 0.5 * ([lindex $f 0 1] + [lindex $f 0 2] + [lindex $f 1 1] + [lindex $f 1 2])}]
    list [expr {abs($a - [lindex $t 1 2]) < 1e-4}] [expr {abs($b - $want) < 1e-3}]
} -result {1 1}

# --- accuracy against the shipped SEQ tables ------------------------------------------------
set ::acc [::swept::seq::accuracy_data TT]
puts [::swept::seq::accuracy TT]

proc class_errs {class} {
    set out {}
    foreach r $::acc {
        if {[dict get $r class] eq $class} { lappend out {*}[lmap e [dict get $r errs] {expr {abs($e)}}] }
    }
    return $out
}

# Every table kind of the flop against the shipped SEQ tables (the gate:
# median |error| in % of max(|shipped|, 1 ps) at most flop_median per table):
# clock-to-output, transition and minimum pulse width meet it; the setup and
# hold tables that miss are exactly UNMET.md's leftout-flop-constraints, at
# the values it lists, and write_lib left the flop out naming them.
foreach class {clock-to-output transition min_pulse_width} {
    test seq-accuracy-$class "median |error| of each $class table vs the shipped tables at most the flop gate" -body {
        set bad {}
        foreach r $::acc {
            if {[dict get $r class] ne $class} continue
            if {![::swept::gates::median_ok [::swept::seq::rel_errs $r] [::swept::gates::bound flop_median]]} {
                lappend bad "[dict get $r table] [::swept::report::median [lmap e [::swept::seq::rel_errs $r] {expr {abs($e)}}]]"
            }
        }
        set bad
    } -result {}
}

test seq-left-out {write_lib left the flop out of the library it wrote and named the setup and hold tables that miss; they and their medians are UNMET.md's (leftout-flop-constraints)} -body {
    set lo [::swept::gates::read_leftout "[file rootname $::judged].leftout"]
    set missed [lsort [lmap l $lo {string cat [dict get $l cell] " " [dict get $l item] " " [dict get $l gate] "@TT"}]]
    set want [lsort [::swept_unmet_leftouts ci-flop]]
    set m [::swept_unmet_numbers leftout-flop-constraints]
    set meas {}
    foreach l [lsort -index 0 [lmap l $lo {list [dict get $l item] [dict get $l measured]}]] {
        regexp {[-+]?[0-9.]+} [lindex $l 1] v
        lappend meas $v
    }
    # UNMET lists them in the order hold D rise, setup D fall (sorted by item).
    set agree [expr {[llength $meas] == 2 && abs([lindex $meas 0] - [lindex $m 1]) <= 0.5 && abs([lindex $meas 1] - [lindex $m 0]) <= 0.5}]
    list [expr {"DFFHQNx1_ASAP7_75t_R" ni [::swept::tools::lib_cells $::judged]}] \
        [expr {$missed eq $want ? "same" : "missed: $missed; UNMET.md: $want"}] [expr {$agree ? "ok" : "measured $meas, UNMET.md $m"}]
} -result {1 same ok}

# --- off-grid clock-to-output vs fresh ngspice ------------------------------------------------
set ::og [::swept::seq::offgrid_check $::flop TT $::lib]
puts [format "flop off-grid: %d decks, %d values, median |error| %.2f %%, worst %+.2f %% (%s)" [dict get $::og decks] \
    [dict get $::og n] [expr {100 * [dict get $::og median]}] [expr {100 * [dict get $::og worst]}] [dict get $::og where]]

test seq-offgrid {off-grid clock-to-output and transition vs fresh ngspice: every value within 5 %} -body {
    expr {[dict get $::og n] >= 8 && abs([dict get $::og worst]) <= [::swept::gates::bound flop_offgrid] ? "ok" : "[dict get $::og worst] [dict get $::og where]"}
} -result ok

# --- register-to-register path: OpenSTA vs ngspice ------------------------------------------------
set ::rp {}
foreach {cells slew} {
    {INVx1 {NAND3xp33 A {B 1 C 1}} {AOI21xp5 B {A1 0 A2 1}} BUFx2} 10
    {{XOR2xp5 A {B 0}} {NOR3xp33 A {B 0 C 0}} INVx4 {OAI22xp5 A1 {A2 0 B1 1 B2 0}} {MAJIxp5 A {B 1 C 0}} NAND2xp5} 30
} {
    set r [check_reg_path -liberty $::lib -flavour R -cells $cells -clk_slew $slew -corner TT]
    lappend ::rp $r
}

test seq-regpath {register-to-register paths: OpenSTA's arrival at ff2/D within 10 % of ngspice, both launch edges, no warning} -body {
    set bad {}
    foreach r $::rp {
        foreach row [dict get $r rows] {
            if {abs([dict get $row error]) > [::swept::gates::bound path]} { lappend bad "[dict get $r chain] [dict get $row edge]: [dict get $row error]" }
        }
        lappend bad {*}[dict get $r sta warnings]
    }
    list [llength $::rp] $bad
} -result {2 {}}

test seq-regpath-setup {OpenSTA checked ff2's setup with the flop's own setup table (positive slack on a 10 ns clock)} -body {
    set ok 1
    foreach r $::rp { foreach row [dict get $r rows] { if {!([dict get $row slack] > 9000)} { set ok 0 } } }
    set ok
} -result 1

# --- Yosys: flops mapped onto SWEPT's cells, and the mapped netlist is right -----------------------
set ::ym [::swept::tools::yosys_map $::lib [file join $::swept_repo tests cases acc8.v] acc8 $::seq_work]

test seq-yosys {Yosys maps the accumulator (dfflibmap + abc) onto the library's cells only, nine DFFHQNx1} -body {
    set f [open [dict get $::ym netlist]]; set t [read $f]; close $f
    list [dict get $::ym ok] [dict get $::ym internal] [dict get $::ym outside] \
        [expr {"DFFHQNx1_ASAP7_75t_R" in [dict get $::ym cells]}] [regexp -all {DFFHQNx1_ASAP7_75t_R } $t]
} -result {1 {} {} 1 9}

test seq-yosys-sim {the mapped accumulator simulates like its RTL (iverilog, 400 cycles of random inputs, cell models from the Liberty)} -body {
    set s [::swept::tools::sim_check $::lib [file join $::swept_repo tests cases acc8.v] acc8 [dict get $::ym netlist] \
        [file join [dict get $::ym dir] mapped.json] clk rst 400 $::seq_work]
    list [dict get $s rc] [dict get $s compared] [dict get $s mismatches] [dict get $s unknown]
} -result {0 398 0 0}

test seq-yosys-command {check_lib_yosys -sim_clock/-sim_reset maps and simulates in one command} -body {
    set r [check_lib_yosys $::lib -design [file join $::swept_repo tests cases acc8.v] -top acc8 -work $::seq_work \
        -sim_clock clk -sim_reset rst -sim_cycles 100]
    list [dict get $r ok] [dict get $r sim mismatches] [dict get $r sim compared]
} -result {1 0 98}

# Planted in a copy of the written library, opened by a comment saying so.
test seq-yosys-sim-negative {the simulation check fails a library whose flop stores D instead of !D} -body {
    set f [open $::lib]; set t [read $f]; close $f
    set bad [file join $::seq_work wrong_polarity.lib]
    set t2 [string map {{next_state : "!D";} {next_state : "D";}} $t]
    if {$t2 eq $t} { error "no next_state : \"!D\" in $::lib" }
    ::swept::tools::write_file $bad "/* DELIBERATE TEST BUG, planted by tests/seq.test (seq-yosys-sim-negative) in this copy of\n   $::lib for one test run: every next_state \"!D\" written as \"D\".\n   The simulation check must catch it.  Not a library to use. */\n$t2"
    set s [::swept::tools::sim_check $bad [file join $::swept_repo tests cases acc8.v] acc8 [dict get $::ym netlist] \
        [file join [dict get $::ym dir] mapped.json] clk rst 400 $::seq_work]
    expr {[dict get $s mismatches] > 0}
} -result 1

# The flop leaves the shared CI session as it came.
::swept::seq::forget $::flop
puts [format "seq.test: %.1f s (flop characterisation %.1f s)" [expr {([clock milliseconds] - $::seq_t0) / 1000.0}] $::flop_s]

cleanupTests

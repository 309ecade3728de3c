# Bad input: each a clear error naming the cause, a non-zero exit code, and
# the cache entries computed before it left intact.
source [file join [file dirname [info script]] common.tcl]

# Snapshot of (part of) the cache before the failing runs.
proc cache_snapshot {} {
    set files [lsort [glob -nocomplain -directory [file join $::env(SWEPT_WORK) cache] */*.meas]]
    set pick [lrange $files 0 199]
    set sums [dict create]
    if {[llength $pick]} {
        foreach line [split [exec sha256sum {*}$pick] \n] {
            dict set sums [lindex $line 1] [lindex $line 0]
        }
    }
    return [list [llength $files] $sums]
}
# Make sure there is something in the cache to protect.
swept_ci_libs
set ::before [cache_snapshot]

test bad-cell {an unknown cell name} -body {
    swept_script {read_kit; define_cell NOSUCHx1 -flavour R}
} -match glob -result {1 *unknown cell NOSUCHx1_ASAP7_75t_R*}

test bad-pin-flavour {a flavour the kit does not have} -body {
    swept_script {read_kit; define_cell INVx1 -flavour XL}
} -match glob -result {1 *-flavour must be one of R, L, SL*}

test bad-kit-path {a missing kit folder is named} -body {
    swept_script {read_kit -pdk /nonexistent/asap7}
} -match glob -result {1 *kit folder /nonexistent/asap7 does not exist*}

test bad-liberty-path {a missing shipped-Liberty folder is named} -body {
    swept_script {read_kit -liberty /nonexistent/NLDM}
} -match glob -result {1 *shipped Liberty folder /nonexistent/NLDM does not exist*}

test bad-header {a malformed Liberty header (unknown time unit) is named} -body {
    swept_script "read_kit -liberty [file join $::swept_repo tests cases bad_header]; define_corner TT -models TT"
} -match glob -result {1 *malformed Liberty header in *bad_header/asap7sc7p5t_INVBUF_RVT_TT_nldm_bad.lib, line 5: time_unit '1parsec'*}

# Planted copies of the kit's extracted R netlist file (define_cell -spice),
# each opened by lines saying that it is a deliberate test bug.
set ::bad_kit_sp [::swept::kit::netlist_file R extracted]
proc bad_spice {name dev from to what} {
    swept_spice_copy $::bad_kit_sp [file join $::swept_tmp $name] INVx1_ASAP7_75t_R $dev $from $to \
"DELIBERATE TEST BUG, planted by tests/badinput.test in this copy for one test run.
A copy of the kit's $::bad_kit_sp with one line changed: in subcircuit INVx1_ASAP7_75t_R,
$what  SWEPT must refuse it with an error.  Not a netlist to use."
}

# (In a work folder of its own: a failed deck keeps its run folder for people
# to read, and these 98 would pile up in the shared cache run after run.)
# L=bogus is a readable parameter=value line; ngspice finds no parameter bogus.
test bad-deck {a deck ngspice rejects: the error names the deck, ngspice's message and the measurement} -body {
    lassign [bad_spice inv_bogus_l.sp M0 L=2e-08 L=bogus "transistor M0 has L=bogus instead of the kit's L=2e-08."] f
    swept_script "read_kit -work [file join $::swept_tmp work-baddeck]; define_corner TT -models TT
        define_cell INVx1 -flavour R -spice $f; char_run"
} -match glob -result {1 *SWEPT-RUN-1: 98 deck(s) failed*deck 'INVx1_ASAP7_75t_R A *deck.sp): ngspice: Undefined parameter \[bogus\]*measurement delay missing*}

test bad-spice-missing {define_cell -spice with a file that does not exist names the file} -body {
    set f [file join $::swept_tmp no_such_cells.sp]
    lassign [swept_script "read_kit; define_cell INVx1 -flavour R -spice $f"] rc out
    list $rc [string match "*SWEPT-KIT-10: SPICE file $f does not exist*" $out]
} -result {1 1}

test bad-spice-nosubckt {a SPICE file without the cell's .subckt: the error names the file and the subcircuit} -body {
    set f [file join $::swept_tmp other_cell.sp]
    ::swept::write_text $f "* Written by tests/badinput.test: a SPICE file that holds no INVx1_ASAP7_75t_R.\n.subckt OTHERx1 A Y VDD VSS\nMM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3\n.ends\n"
    lassign [swept_script "read_kit; define_cell INVx1 -flavour R -spice $f"] rc out
    list $rc [string match "*SWEPT-KIT-11: SPICE file $f has no .subckt INVx1_ASAP7_75t_R*" $out]
} -result {1 1}

test bad-spice-garbled {a device line that cannot be read (a transistor without its model): the error names file, line and why} -body {
    lassign [bad_spice inv_garbled.sp M0 " nmos_rvt" "" "transistor M0 has lost its model name (nmos_rvt)."] f n
    lassign [swept_script "read_kit; define_cell INVx1 -flavour R -spice $f"] rc out
    list $rc [string match "*SWEPT-KIT-12: SPICE file $f, line $n: a device line of INVx1_ASAP7_75t_R cannot be read: a transistor needs drain, gate, source and bulk nodes and a model: 'M0 N_M0_d N_M0_g VSS VSS L=2e-08 *" $out]
} -result {1 1}

test bad-spice-kind {an extracted-style file read as -netlist plain: its instance of a parasitic subcircuit is named with file and line} -body {
    lassign [swept_script "read_kit; define_cell INVx1 -flavour R -netlist plain -spice $::bad_kit_sp"] rc out
    list $rc [regexp "SWEPT-KIT-12: SPICE file [string map {. \\.} $::bad_kit_sp], line \\d+: a device line of INVx1_ASAP7_75t_R cannot be read: it instantiates PM_INVx1_ASAP7_75t_R%\\S+, which is not among the subcircuits of this cell" $out]
} -result {1 1}

test bad-spice-ports {a subcircuit whose ports are not the cell's pins: the error names file, line and both port lists} -body {
    set f [file join $::swept_tmp inv_ports.sp]
    ::swept::write_text $f "* Written by tests/badinput.test: INVx1_ASAP7_75t_R with its output named Z, not Y.\n.subckt INVx1_ASAP7_75t_R A VDD VSS Z\nMM0 Z A VSS VSS nmos_rvt w=81.0n l=20n nfin=3\nMM1 Z A VDD VDD pmos_rvt w=81.0n l=20n nfin=3\n.ends\n"
    lassign [swept_script "read_kit; define_cell INVx1 -flavour R -netlist plain -spice $f"] rc out
    list $rc [string match "*SWEPT-KIT-14: SPICE file $f, line 2: .subckt INVx1_ASAP7_75t_R has ports A VDD VSS Z, but its plain netlist*has A VDD VSS Y*" $out]
} -result {1 1}

test bad-corner {char_run on a corner never defined} -body {
    swept_script {read_kit; define_cell INVx1 -flavour R; char_run -corners XX}
} -match glob -result {1 *unknown corner XX*}

# Non-positive quantities are refused by the command before any deck is
# rendered or run (the runner's plan line "SWEPT: ...: N decks" never shows).
test bad-loads-negative {char_run -loads {-1}: a usage error, no ngspice run} -body {
    lassign [swept_script {read_kit; define_corner TT -models TT; define_cell INVx1 -flavour R; char_run -what qcrit -loads {-1}}] rc out
    list $rc [string match "*SWEPT-CMD-4: char_run: -loads must be positive*got '-1'. Usage: char_run*" $out] \
        [regexp {decks:} $out]
} -result {1 1 0}

test bad-loads-zero {char_run -loads {0.72 0}: zero is refused too} -body {
    lassign [swept_script {read_kit; define_cell INVx1 -flavour R; char_run -what qcrit -loads {0.72 0}}] rc out
    list $rc [string match "*-loads must be positive*got '0'*" $out] [regexp {decks:} $out]
} -result {1 1 0}

test bad-max-slew {define_cell -max_slew 0 and -max_load -3 are refused} -body {
    list [catch {define_cell INVx1 -flavour R -max_slew 0} e1] $e1 [catch {define_cell INVx1 -flavour R -max_load -3} e2] $e2
} -match glob -result {1 {*define_cell: -max_slew must be positive*got '0'*} 1 {*define_cell: -max_load must be positive*got '-3'*}}

test bad-path-load {check_path -load 0 and -slew -5 are refused} -body {
    list [catch {check_path -liberty x.lib -cells INVx1 -load 0} e1] $e1 [catch {check_path -liberty x.lib -cells INVx1 -slew -5} e2] $e2
} -match glob -result {1 {*check_path: -load must be positive (fF), got '0'*} 1 {*check_path: -slew must be positive (ps), got '-5'*}}

test bad-strike-range {a 1 ms strike tail is refused by define_strike, naming the range} -body {
    swept_script {define_strike big -tau_a 2 -tau_b 1e9}
} -match glob -result {1 *SWEPT-CMD-4: define_strike: -tau_b 1e9 is outside the physical range of a strike time constant, 0.1..5000*Usage: define_strike*}

test bad-strike-zero {zero and negative time constants are refused} -body {
    list [catch {define_strike s -tau_a 0 -tau_b 10} e1] $e1 [catch {define_strike s -tau_a 2 -tau_b -10} e2] $e2
} -match glob -result {1 {*-tau_a must be positive*} 1 {*-tau_b must be positive*}}

test bad-strike-steps {time constants inside the range whose deck would be too long are refused} -body {
    list [catch {define_strike s -tau_a 0.1 -tau_b 5000} e] $e
} -match glob -result {1 {*SWEPT-QC-1: define_strike s: tau 0.1/5000 gives strike decks that take 1.25e+07 time steps*bound of 2e+06*}}

test bad-strike-noname {define_strike without a name says the name is missing, with the usage} -body {
    swept_script {define_strike -tau_a 2 -tau_b 10}
} -match glob -result {1 *SWEPT-CMD-3: define_strike: the strike name is missing*Usage: define_strike name \[-tau_a time\]*}

test bad-writelib-netlist {write_lib after plain-only cells names the default netlist and what was characterised} -body {
    swept_script "read_kit; define_corner TT -models TT; define_cell INVx1 -flavour R -netlist plain; char_run -what delay -corners TT
        write_lib [file join $::swept_tmp plain_only.lib] -corner TT"
} -match glob -result {1 *SWEPT-LIBW-1: write_lib: no characterised cells with -netlist extracted (the default); characterised at TT: -netlist plain -flavour R (INVx1)*}

test bad-header-notime {a header without time_unit: the error names the file and the line of the library group} -body {
    swept_script "read_kit -liberty [file join $::swept_repo tests cases bad_header_notime]; define_corner TT -models TT"
} -match glob -result {1 *SWEPT-LIB-2: Liberty group library(bad_header_notime) (*bad_header_notime/asap7sc7p5t_INVBUF_RVT_TT_nldm_bad.lib, line 4) has no attribute 'time_unit'*}

# bin/swept: an error that is not SWEPT's is printed once, traceback only
# on request.
test bad-script-missing {a missing script: one line, no traceback} -body {
    set rc [catch {exec [file join $::swept_repo bin swept] [file join $::swept_tmp no_such_script.tcl] 2>@1} out]
    # (Tcl's exec adds its own line about the exit status.)
    regsub {\nchild process exited abnormally$} $out "" out
    list $rc [llength [split [string trim $out] \n]] [regexp {does not exist} $out] [regexp {while executing|invoked from} $out]
} -result {1 1 1 0}

test bad-script-syntax {a Tcl syntax error: printed once with its file and line, traceback only with -debug or SWEPT_DEBUG} -body {
    set f [::tcltest::makeFile "read_kit\nputs \"a\"\nif \{1 \{\n  puts x\n" syntax_[pid].tcl $::swept_tmp]
    catch {exec [file join $::swept_repo bin swept] $f 2>@1} out1
    catch {exec [file join $::swept_repo bin swept] -debug $f 2>@1} out2
    set ::env(SWEPT_DEBUG) 1
    catch {exec [file join $::swept_repo bin swept] $f 2>@1} out3
    unset ::env(SWEPT_DEBUG)
    list [regexp -all {missing close-brace} $out1] [regexp {line 3\)} $out1] [regexp {while executing|invoked from} $out1] \
        [regexp -all {missing close-brace} $out2] [regexp {invoked from} $out2] [regexp {invoked from} $out3]
} -result {1 1 0 2 1 1}

# A deck ngspice cannot integrate ("Timestep too small") is run again with
# the runner's solver fallbacks; the result is cached under the original
# deck's key with a note of the fallback.  This deck (plain OAI22 at SS, a
# floating internal node) fails with rshunt=1e12 and passes with 1e13.
test solver-fallback {a deck that does not converge is retried with the stated fallback, and says so} -body {
    if {[catch {::swept::kit::corner SS}]} { define_corner SS -models SS }
    set key [define_cell OAI22xp5 -flavour R -netlist plain]
    set cell [::swept::arcs::cell $key]
    foreach a [dict get $cell arcs] {
        if {[dict get $a pin] eq "B1" && [dict get $a when] eq "(A1 * A2 * !B2)"} { set arc $a }
    }
    set job [::swept::arcs::point_job $cell $arc fall 5 1.44 SS]
    set r [lindex [::swept::runner::run [list $job] fallback] 0]
    set key [lindex [::swept::runner::hash_texts [list [dict get $job text]]] 0]
    set f [open [::swept::runner::cache_path $key]]; set entry [read $f]; close $f
    list [expr {[dict get $r delay] > 0}] [regexp {# solver fallback: rshunt=1e12 -> rshunt=1e13} $entry]
} -cleanup {
    swept_fresh
} -result {1 1}

test solver-fallback-2 {the fallback edits only the .options line and stops when none applies} -body {
    set j [dict create name x text "* t\n.options klu rshunt=1e12 autostop\nR1 a b 1e12\n" expect {}]
    set a [::swept::runner::fallback $j]
    set b [::swept::runner::fallback $a]
    set c [::swept::runner::fallback $b]
    set d [::swept::runner::fallback $c]
    list [lindex [split [dict get $a text] \n] 1] [lindex [split [dict get $a text] \n] 2] \
        [lindex [split [dict get $b text] \n] 1] [lindex [split [dict get $c text] \n] 1] [llength $d]
} -result {{.options klu rshunt=1e13 autostop} {R1 a b 1e12} {.options rshunt=1e12 autostop} {.options klu rshunt=1e12 method=gear autostop} 0}

test cache-intact {the cache entries made before the failures are all there, unchanged} -body {
    lassign $::before n0 sums0
    lassign [cache_snapshot] n1 -
    set changed 0
    dict for {p s} $sums0 {
        if {![file exists $p] || [lindex [exec sha256sum $p] 0] ne $s} { incr changed }
    }
    list [expr {$n0 > 0}] [expr {$n1 >= $n0}] $changed
} -result {1 1 0}

cleanupTests

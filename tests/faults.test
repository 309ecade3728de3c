# The CI gate's planted faults.  Each is a patch this file applies at run
# time to a copy (of a written Liberty or SET tables file, of a rendered
# deck, of the kit's SPICE netlist file), never to a committed source and
# never through a switch in SWEPT; each patched copy starts with lines that
# say it is a deliberate test bug.  Each must be caught by a value on its arc
# against its stated tolerance, while the unplanted run passes the same
# check in the same test.
source [file join [file dirname [info script]] common.tcl]

set ::fault_dir [expr {[info exists ::swept_tmp] ? [file join $::swept_tmp faults] : "/tmp/swept-tests/faults"}]
file mkdir $::fault_dir
set ::fault_cases [file join $::swept_repo tests cases]

# A Liberty-syntax comment (written Liberty and SET tables files) that opens
# a planted copy: what was changed, and that it must be caught.
proc fault_note {what} {
    return "/* DELIBERATE TEST BUG, planted by tests/faults.test in this copy for one test run:\n   $what\n   SWEPT's checks must catch it.  Not a library to use. */\n"
}

# A copy of Liberty file SRC with EDIT applied to the text of cell CELL only,
# opened by a comment saying so (WHAT: the change, for the comment).
proc fault_lib {src cell dst edit what} {
    set f [open $src]
    set t [read $f]
    close $f
    set a [string first "  cell ($cell)" $t]
    if {$a < 0} { error "no cell $cell in $src" }
    set b [string first "\n  cell (" $t [expr {$a + 10}]]
    if {$b < 0} { set b [string last "\n\}" $t] }
    set body [string range $t $a $b]
    set body2 [{*}$edit $body]
    if {$body2 eq $body} { error "the edit changed nothing in $cell" }
    ::swept::write_text $dst "[fault_note "$what (cell $cell only; copied from $src)."][string range $t 0 [expr {$a - 1}]]$body2[string range $t [expr {$b + 1}] end]"
    return $dst
}

# --- 1. tp_LH and tp_HL swapped on NOR3xp33: the NAND3/NOR3 chain check -------------

# In the Liberty: cell_rise <-> cell_fall.  In the SET tables (what the
# transfer model reads for widths): the data of the two pulse polarities, and
# tp_lh <-> tp_hl.
proc swap_rise_fall {body} {
    string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $body
}
proc swap_set_polarity {body} {
    string map {"pulse_polarity : rise" "pulse_polarity : fall" "pulse_polarity : fall" "pulse_polarity : rise"
                "output_leading_edge : rise" "output_leading_edge : fall" "output_leading_edge : fall" "output_leading_edge : rise"
                "tp_lh (" "tp_hl (" "tp_hl (" "tp_lh ("} $body
}

test fault-1-nor3-tp-swap {tp_LH and tp_HL swapped on NOR3xp33: the Load3 NAND3/NOR3 chain leaves the 10 % of its ngspice playback, the true library does not} -body {
    swept_fresh
    ::swept::setchar::clear
    define_strike finfet7
    foreach k {INVx1 NAND3xp33 NOR3xp33} { define_cell $k -flavour R }
    char_run -what set -corners TT
    set nl [::swept::netlist::read [file join $::fault_cases chains chain_nn_l3_R.v] chain_nn_l3_R]
    set data [::swept::surrogate::prepare $nl TT finfet7]
    set lib [file join $::fault_dir swept_R_TT.lib]
    set set [file join $::fault_dir swept_edge_set_R_TT.set]
    write_lib $lib -corner TT -flavour R
    # the edge models' tables (a comparison; the transfer model reads them)
    ::swept::edgetab::write $set [::swept::arcs::cell_keys] TT
    set data [::swept::surrogate::load [dict create R [list $lib $set]]]
    fault_lib $lib NOR3xp33_ASAP7_75t_R [file join $::fault_dir nor3_swapped.lib] swap_rise_fall \
        "every cell_rise table renamed cell_fall and every cell_fall renamed cell_rise"
    fault_lib $set NOR3xp33_ASAP7_75t_R [file join $::fault_dir nor3_swapped.set] swap_set_polarity \
        "pulse_polarity rise and fall swapped, output_leading_edge rise and fall swapped, tp_lh and tp_hl swapped"
    set bad [::swept::surrogate::load [dict create R [list [file join $::fault_dir nor3_swapped.lib] [file join $::fault_dir nor3_swapped.set]]]]
    set out {}
    foreach pol {rise fall} {
        set dcv [::swept::netlist::dc $nl [dict create in [expr {$pol eq "rise" ? 0 : 1}]]]
        set s [lindex [lmap x [::swept::setproof::stimuli $nl $data] {expr {[dict get $x stim] eq "wide" && [dict get $x pol] eq $pol ? $x : [continue]}}] 0]
        set job [::swept::cone::job $nl $dcv [dict get $s site] TT $data]
        set sim [::swept::cone::measured $job [lindex [::swept::runner::run [list $job] "fault 1 playback"] 0] $dcv]
        foreach {tag d} [list true $data planted $bad] {
            set rows [::swept::surrogate::propagate $nl $dcv $d transfer [dict get $s site]]
            set last [lindex [lmap r $rows {expr {[dict get $r net] eq "out" ? $r : [continue]}}] 0]
            set ws [dict get $sim out width]
            set wm [dict get $last width_ps]
            # The chain check: both filtered agrees; one filtered is a miss;
            # else the final width within 10 %.
            set ok [expr {$ws == 0 || $wm == 0 ? ($ws == $wm) : abs($wm - $ws) <= 0.10 * $ws}]
            set e [expr {$ws > 0 ? [format "%+.1f %%" [expr {100 * ($wm - $ws) / $ws}]] : "-"}]
            puts [format "fault 1 %-7s %s pulse of %s ps, chain_nn_l3_R out (u20 NOR3xp33 arc A): model %.2f ps, ngspice %.2f ps, error %s (tolerance 10 %%; both filtered agrees): %s" \
                $tag $pol [dict get $s site width] $wm $ws $e [expr {$ok ? "passes" : "CAUGHT"}]]
            lappend out $tag $ok
        }
    }
    set out
} -result {true 1 planted 0 true 1 planted 0}

# --- 2. the strike current scaled by 1000: the critical-charge check ---------------------

# The patch goes into each rendered deck (a copy: the template and the
# product are untouched) while fault_on is 1; the patched deck opens with
# comment lines that say so (ngspice reads the first line as the title).
test fault-2-strike-x1000 {the strike current source x1000 in the deck: the simulated charge leaves 1 % of the analytic, the true deck does not} -setup {
    rename ::swept::qcrit::job ::swept::qcrit::job_true
    proc ::swept::qcrit::job {p q {window 0} {receivers {}}} {
        set j [::swept::qcrit::job_true $p $q $window $receivers]
        if {$::fault_on} {
            set t [dict get $j text]
            if {![regexp -line {^(ISTRIKE \S+ \S+ EXP\(0 )(\S+)( .*)$} $t - a i0 b]} { error "no ISTRIKE line to patch" }
            set t [string map [list "$a$i0$b" "$a[expr {$i0 * 1000}]$b"] $t]
            dict set j text "* DELIBERATE TEST BUG, planted by tests/faults.test (fault-2-strike-x1000) in this copy of the deck:\n*   the ISTRIKE amplitude is 1000 times the rendered $i0 A; the charge check must catch it.\n$t"
        }
        return $j
    }
} -body {
    if {[catch {::swept::arcs::cell INVx1_ASAP7_75t_R/extracted}]} { define_cell INVx1 -flavour R }
    if {[catch {::swept::qcrit::strike finfet7}]} { define_strike finfet7 }
    set p [lindex [::swept::qcrit::problems [::swept::arcs::cell INVx1_ASAP7_75t_R/extracted] TT finfet7 {0.72}] 0]
    set out {}
    foreach on {0 1} {
        set ::fault_on $on
        set ok [expr {![catch {::swept::qcrit::search [list $p] fault2} msg]}]
        puts "fault 2 [expr {$on ? "planted" : "true   "}] INVx1_ASAP7_75t_R A=0 held high, load 0.72 fF: [expr {$ok ? "charge check passes" : "CAUGHT: $msg"}]"
        lappend out [expr {$on ? "planted" : "true"}] $ok [expr {$ok ? "" : [regexp {SWEPT-QC-7: .*simulated charge [0-9.]+ fC differs from the analytic [0-9.]+ fC by more than 1 %} $msg]}]
    }
    set out
} -cleanup {
    rename ::swept::qcrit::job {}
    rename ::swept::qcrit::job_true ::swept::qcrit::job
} -result {true 1 {} planted 0 1}

# --- 3. an inverted timing sense on AOI21xp5: the timed-path check -------------------------

proc flip_sense {body} {
    string map {"timing_sense : negative_unate" "timing_sense : positive_unate"} $body
}

test fault-3-aoi21-sense {AOI21xp5's timing_sense inverted: STA vs ngspice on INVx1 -> AOI21xp5 A1 -> NOR3xp33 leaves 10 %, the true library does not} -body {
    set libs [swept_ci_libs]
    set lib [dict get $libs R]
    set badlib [fault_lib $lib AOI21xp5_ASAP7_75t_R [file join $::fault_dir aoi21_sense.lib] flip_sense \
        "every timing_sense negative_unate written as positive_unate"]
    set chain [::swept::path::chain {INVx1 {AOI21xp5 A1 {A2 1 B 0}} {NOR3xp33 A {B 0 C 0}}} R]
    set out {}
    foreach {tag l} [list true $lib planted $badlib] {
        set r [::swept::path::compare $chain $l 10 3 TT]
        set errs [lmap row [dict get $r rows] {dict get $row error}]
        set ok [expr {max(abs([lindex $errs 0]), abs([lindex $errs 1])) <= 0.10}]
        foreach row [dict get $r rows] {
            puts [format "fault 3 %-7s path INVx1/A AOI21xp5/A1 NOR3xp33/A, input %s: STA %.2f ps (output %s), ngspice %.2f ps (output %s), error %+.1f %% (tolerance 10 %%)" \
                $tag [dict get $row edge] [dict get $row sta] [dict get $row sta_out_edge] [dict get $row spice] [dict get $row out_edge] [expr {100 * [dict get $row error]}]]
        }
        lappend out $tag $ok
    }
    set out
} -result {true 1 planted 0}

# --- 4. one series NFET of NAND3xp33 with its length doubled --------------------------------

# Median |error| per table kind of NAND3xp33 R against the shipped TT tables,
# from a separate SWEPT process (the cell read from a copied netlist file
# keeps the kit cell's name), with the kit's netlist or with -spice SPICE.
proc nand3_medians {spice} {
    set e [expr {$spice eq "" ? "" : "-spice {$spice}"}]
    lassign [swept_script "read_kit; define_corner TT -models TT
define_cell NAND3xp33 -flavour R $e
char_run -what delay -corners TT
foreach r \[::swept::report::compare NAND3xp33_ASAP7_75t_R/extracted TT\] {
    puts \"ROW \[dict get \$r pin\] \[dict get \$r table\] \[::swept::report::median \[lmap x \[dict get \$r errs\] {expr {abs(\$x)}}\]\]\"
}"] rc text
    if {$rc != 0} { error $text }
    set out {}
    foreach {- pin table med} [regexp -all -inline -line {^ROW (\S+) (\S+) (\S+)$} $text] {
        lappend out [list $pin $table $med]
    }
    return $out
}

proc nand3_bad_copy {} {
    set dst [file join $::fault_dir nand3_m2_long.sp]
    if {[file exists $dst]} { return $dst }
    if {[catch {::swept::kit::netlist_file R extracted}]} { read_kit }
    set kit [::swept::kit::netlist_file R extracted]
    return [lindex [swept_spice_copy $kit $dst NAND3xp33_ASAP7_75t_R M2 L=2e-08 L=4e-08 \
"DELIBERATE TEST BUG, planted by tests/faults.test (fault-4) in this copy for one test run.
A copy of the kit's $kit with one line changed: in subcircuit NAND3xp33_ASAP7_75t_R,
transistor M2 (the NFET gated by C at the bottom of the pull-down stack) has L=4e-08 instead of
the kit's L=2e-08, twice its length.  SWEPT's accuracy check must catch it.  Not a netlist to use."] 0]
}

# In the kit's extracted NAND3xp33_ASAP7_75t_R, M2 is the NFET whose gate
# net reaches pin C (through PM_NAND3xp33_ASAP7_75t_R%C) and whose drain is
# VSS: the bottom of the series pull-down stack.
test fault-4-nand3-nfet {the NFET at C (the stack's bottom, in every pull-down path) of NAND3xp33 doubled in length, in a copy of the kit's netlist file read with -spice: tp_HL (cell_fall) of every arc leaves the 10 % median against the shipped tables; tp_LH (cell_rise) stays inside, and the true cell passes both} -body {
    set bad [nand3_bad_copy]
    set out {}
    foreach {tag spice} [list true "" planted $bad] {
        foreach row [nand3_medians $spice] {
            lassign $row pin table med
            if {$table ni {cell_rise cell_fall}} continue
            set ok [expr {$med <= 0.10}]
            puts [format "fault 4 %-7s NAND3xp33_R %s %s: median |error| vs shipped %.1f %% (tolerance 10 %%)%s" $tag $pin $table \
                [expr {100 * $med}] [expr {$ok ? "" : ": CAUGHT"}]]
            lappend out "$tag $pin $table $ok"
        }
    }
    lsort $out
} -result [lsort {{true A cell_rise 1} {true A cell_fall 1} {true B cell_rise 1} {true B cell_fall 1} {true C cell_rise 1} {true C cell_fall 1}
    {planted A cell_rise 1} {planted A cell_fall 0} {planted B cell_rise 1} {planted B cell_fall 0} {planted C cell_rise 1} {planted C cell_fall 0}}]

# The same planted copy through write_lib: the library written with it leaves
# NAND3xp33 out and names it (the kit median of its cell_fall arcs) in the
# left-out list beside it; with the kit's netlist the cell is written.
proc nand3_written {spice tag} {
    set e [expr {$spice eq "" ? "" : "-spice {$spice}"}]
    set lib [file join $::fault_dir nand3_$tag.lib]
    lassign [swept_script "read_kit; define_corner TT -models TT
define_cell NAND3xp33 -flavour R $e
define_cell INVx1 -flavour R
char_run -what delay -corners TT
write_lib $lib -corner TT -flavour R"] rc text
    if {$rc != 0} { error $text }
    set lo [::swept::gates::read_leftout [file rootname $lib].leftout]
    list [lsort [::swept::tools::lib_cells $lib]] \
        [lsort -unique [lmap l $lo {string cat [dict get $l cell] " " [lindex [dict get $l item] end] " " [dict get $l gate]}]]
}

test fault-4-nand3-leaves {the library written with the planted NAND3xp33 leaves it out and names it (kit median of cell_fall and fall_transition); the true library keeps it} -body {
    list [nand3_written "" true] [nand3_written [nand3_bad_copy] planted]
} -result {{{INVx1_ASAP7_75t_R NAND3xp33_ASAP7_75t_R} {}} {INVx1_ASAP7_75t_R {{NAND3xp33_ASAP7_75t_R cell_fall kit_median_extracted} {NAND3xp33_ASAP7_75t_R fall_transition kit_median_extracted}}}}

cleanupTests

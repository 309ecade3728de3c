# The waveform SET model: per-stage current-source models (CSM room: DC
# currents and capacitance matrices from the extracted netlists), written as
# Liberty (ccsn_first_stage and SWEPT's swept_csm_stage) and integrated
# through the cone (wave room, src/csmsim.c).  A fixed CI sample, afresh on
# every landing, R at TT: the stages of INVx1 (2-D) and of NAND3xp33/NOR3xp33
# on pin A and pin C (3-D, a stack's internal node a state); their
# tables against fresh ngspice at points the grids never saw; the Liberty
# read by OpenSTA, Yosys (abc) and SWEPT's reader; strikes into struck nodes
# against ngspice playback; critical charge against SWEPT's search; bad
# input.  The chains are in set.test (with the other two models).
source [file join [file dirname [info script]] common.tcl]

set ::wave_dir [file join $::swept_tmp wave]
file mkdir $::wave_dir
set ::wave_cases [file join $::swept_repo tests cases]

# The CI sample's stages, characterised once per run (cache after that).
proc wave_setup {} {
    if {[info exists ::wave_stages]} { return $::wave_stages }
    set libs [swept_ci_libs]
    define_strike finfet7
    set t0 [clock milliseconds]
    set st0 [::swept::runner::stats]
    set ::wave_stages [list \
        [::swept::csm::stage INVx1_ASAP7_75t_R/extracted A {}] \
        [::swept::csm::stage NAND3xp33_ASAP7_75t_R/extracted A {B 1 C 1}] \
        [::swept::csm::stage NAND3xp33_ASAP7_75t_R/extracted C {A 1 B 1}] \
        [::swept::csm::stage NOR3xp33_ASAP7_75t_R/extracted A {B 0 C 0}] \
        [::swept::csm::stage NOR3xp33_ASAP7_75t_R/extracted C {A 0 B 0}]]
    ::swept::csm::char_run $::wave_stages TT
    set st [::swept::runner::stats]
    puts [format "CSM sample: %d stages, %d decks, %d ngspice runs, %.1f s" [llength $::wave_stages] \
        [expr {[dict get $st decks] - [dict get $st0 decks]}] [expr {[dict get $st ngspice_runs] - [dict get $st0 ngspice_runs]}] \
        [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $::wave_stages
}

# --- the stage: terminals and the internal node -------------------------------------------

# NAND3xp33/NOR3xp33 on A: the switching transistor sits at the output on
# top of two held transistors; the stack node below it is the state (far
# side, csm::far_net: measured on the L SS chain that hovers at its
# filtering edge); NAND2xp5 on B (one held transistor below) stays 2-D.
test wave-internal-node {the internal node is a state exactly where the switching transistor is away from the output (far-side stack nodes off: csm::far_stack); found in the extracted netlist} -body {
    swept_fresh
    foreach k {INVx1 NAND2xp5 NAND3xp33 NOR3xp33} { define_cell $k -flavour R }
    set out {}
    foreach {kind pin side} {INVx1 A {} NAND2xp5 A {B 1} NAND2xp5 B {A 1} NAND3xp33 A {B 1 C 1} NAND3xp33 B {A 1 C 1}
                             NAND3xp33 C {A 1 B 1} NOR3xp33 A {B 0 C 0} NOR3xp33 B {A 0 C 0} NOR3xp33 C {A 0 B 0}} {
        set st [::swept::csm::stage ${kind}_ASAP7_75t_R/extracted $pin $side]
        set node [dict get $st int_node]
        # The extracted node must be a transistor terminal of that cell's netlist.
        set text [dict get [::swept::arcs::cell ${kind}_ASAP7_75t_R/extracted] netlist_text]
        lappend out "$kind/$pin:[expr {[dict get $st int_net] eq "" ? "-" : [dict get $st int_net]}][expr {$node ne "" && ![regexp "\\s$node\\s" $text] ? " (node $node not found)" : ""}]"
    }
    set out
} -result {INVx1/A:- NAND2xp5/A:net16 NAND2xp5/B:- NAND3xp33/A:- NAND3xp33/B:net22 NAND3xp33/C:net21 NOR3xp33/A:- NOR3xp33/B:net22 NOR3xp33/C:net21}

test wave-multistage-refused {a kind whose network has several stages (BUFx2, XOR2xp5) has no stage tables yet: refused by name} -body {
    swept_fresh
    foreach k {BUFx2 XOR2xp5} { define_cell $k -flavour R }
    list [catch {::swept::csm::stage BUFx2_ASAP7_75t_R/extracted A {}} m1] $m1 \
        [catch {::swept::csm::stage XOR2xp5_ASAP7_75t_R/extracted A {B 0}} m2] $m2
} -match glob -result {1 {*SWEPT-CSM-2: BUFx2_ASAP7_75t_R: not a single channel-connected stage*} 1 {*SWEPT-CSM-2: XOR2xp5_ASAP7_75t_R*}}

# --- the tables against fresh ngspice ---------------------------------------------------------

# The gate on a table value (gates::csm_ok): |table - ngspice| within 5 % of
# the simulated value, or within the reference's measured resolution for its
# kind (reports/csm_resolution.txt: capacitances 4.9e-4 fF, iout 5.5e-5 uA,
# iint 4.0e-4 uA, iin 4.2e-11 uA).
proc wave_table_ok {kind table sim} { ::swept::gates::csm_ok $kind $table $sim }

test wave-table-gate {the table gate: 4.9 % either way passes, 5.1 % either way fails; within the measured floor passes near zero, past it fails, for a capacitance and a current} -body {
    set out {}
    foreach v {1.049 0.951 1.051 0.949} { lappend out [wave_table_ok c:in,out [expr {$v * 1e-15}] 1e-15] }
    foreach v {1.049 0.951 1.051 0.949} { lappend out [wave_table_ok iout [expr {$v * 1e-5}] 1e-5] }
    set fc [expr {[::swept::gates::bound csm_floor_cap_fF] * 1e-15}]
    foreach f {0.99 -0.99 1.01 -1.01} { lappend out [wave_table_ok c:int,out [expr {$f * $fc}] 0.0] }
    set out
} -result {1 1 0 0 1 1 0 0 1 1 0 0}

proc wave_check_rows {} {
    if {[info exists ::wave_check_memo]} { return $::wave_check_memo }
    set ::wave_check_memo [::swept::csm::check [wave_setup] TT 10]
}

# The stages whose tables miss are exactly the stages UNMET.md leaves out of
# the waveform model for the table gate (a listed miss, measured here).
test wave-tables-offgrid {every DC current and capacitance entry of the sample's stages vs a fresh operating point and AC run at 10 off-grid points each: the stages that miss are the ones UNMET.md leaves out} -body {
    set rows [wave_check_rows]
    set bad {}
    set badst {}
    set by [dict create]
    foreach r $rows {
        set e [expr {abs([dict get $r table] - [dict get $r sim]) / max(abs([dict get $r sim]), 1e-30)}]
        dict lappend by [dict get $r kind] $e
        if {![wave_table_ok [dict get $r kind] [dict get $r table] [dict get $r sim]]} {
            lappend bad "[dict get $r stage] [dict get $r kind] at [lmap v [dict get $r pt] {format %.3f $v}] V: table [format %.4g [dict get $r table]], ngspice [format %.4g [dict get $r sim]]"
            set st [dict get $r stage]
            if {$st ni $badst} { lappend badst $st }
        }
    }
    dict for {k es} $by {
        puts [format "CSM tables vs fresh ngspice, %-9s %3d points: median %.2f %%, worst %.2f %% (relative)" \
            $k [llength $es] [expr {100 * [::swept::report::median $es]}] [expr {100 * [tcl::mathfunc::max {*}$es]}]]
    }
    foreach b $bad { puts "CSM table miss: $b" }
    # (UNMET.md names a stage left out by kind and pin, e.g. "NAND3xp33 C")
    set want [lmap x [::swept_unmet_leftouts waveform-model] {expr {[regexp {^[A-Za-z0-9]+ [A-Z][0-9]?$} $x] ? $x : [continue]}}]
    set got [lmap st $badst {list [regsub {_ASAP7_75t_.*} [lindex $st 0] ""] [lindex $st 1]}]
    list [llength $rows] [expr {[lsort -unique $got] eq [lsort -unique $want] ? "same" : "missed: $got; UNMET.md: $want"}]
} -result {420 same}

test wave-left-out-listed {the stages the waveform model refuses (wave::left_out) are exactly the stages UNMET.md leaves out of it} -body {
    # (UNMET.md: "kind pin" where every flavour and corner leaves, else
    # "kind pin flavour corner")
    set want [lmap x [::swept_unmet_leftouts waveform-model] {expr {[regexp {^[A-Za-z0-9]+ [A-Z][0-9]?( [A-Z]+ [A-Za-z_]+)?$} $x] ? $x : [continue]}}]
    set have [lmap k [dict keys $::swept::wave::left_out] {expr {[lrange $k 2 3] eq {* *} ? [join [lrange $k 0 1]] : [join $k]}}]
    expr {[lsort $have] eq [lsort $want] ? "same" : "$have vs $want"}
} -result same

# Each left-out stage names the UNMET.md row that lists it (the row its
# refusal cites); a stage that is not left out has no row.
test wave-left-out-rows {every stage in wave::left_out names a row of UNMET.md whose leaves list that stage; unmet_id of a stage not left out is an error} -body {
    set f [open [file join $::swept_repo UNMET.md]]; set text [read $f]; close $f
    set leaves [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\| (leftout-[a-z0-9-]+) \| ([^|]*) \|} $line - id items]} continue
        dict set leaves $id [lmap x [split [string map {"; " \x1f} [string trim $items]] \x1f] {string trim $x}]
    }
    set bad {}
    foreach k [dict keys $::swept::wave::left_out] {
        set id [::swept::wave::unmet_id $k]
        set item [expr {[lrange $k 2 3] eq {* *} ? [join [lrange $k 0 1]] : [join $k]}]
        if {![dict exists $leaves $id] || $item ni [dict get $leaves $id]} { lappend bad "$k -> $id" }
    }
    list $bad [catch {::swept::wave::unmet_id {INVx1 A R TT}} m] [string match "*SWEPT-WAVE-10*INVx1 A R TT*" $m]
} -result {{} 1 1}

# Planted in copies of the checked values, never in the tables: each mistake
# must fail the same gate on at least one point of its kind.
test wave-tables-mutants {a table x2, a current of the wrong sign, C(in,out) swapped with C(out,in), and the internal node's current read for the output's: each caught} -body {
    set rows [wave_check_rows]
    set byk [dict create]
    foreach r $rows { dict lappend byk "[dict get $r stage]|[dict get $r pt]" $r }
    set caught {}
    foreach {name kind fn} {
        x2            iout     {{r other} {expr {2.0 * [dict get $r table]}}}
        sign          iout     {{r other} {expr {-[dict get $r table]}}}
        miller-swap   c:in,out {{r other} {dict get $other c:out,in}}
        int-for-out   iout     {{r other} {expr {[dict exists $other iint] ? [dict get $other iint] : [dict get $r table]}}}
    } {
        set n 0
        dict for {k rs} $byk {
            set other [dict create]
            foreach r $rs { dict set other [dict get $r kind] [dict get $r table] }
            foreach r $rs {
                if {[dict get $r kind] ne $kind} continue
                set v [apply $fn $r $other]
                if {![wave_table_ok [dict get $r kind] $v [dict get $r sim]]} { incr n }
            }
        }
        lappend caught $name [expr {$n > 0}]
    }
    set caught
} -result {x2 1 sign 1 miller-swap 1 int-for-out 1}

# --- Liberty: ccsn_first_stage and swept_csm_stage ----------------------------------------

test wave-ccsn-liberty {write_lib -ccsn: the stages whose tables miss their gate (NAND3xp33/NOR3xp33 on C) left out and named; OpenSTA reads it with no warning, Yosys maps a design with abc on it, SWEPT's reader gives back every table value from the Liberty and its companion} -body {
    wave_setup
    set lib [file join $::wave_dir swept_R_TT_ccsn.lib]
    write_lib $lib -corner TT -flavour R -ccsn
    set sta [check_lib_sta $lib]
    set ymap [check_lib_yosys $lib -design [file join $::wave_cases adder4.v] -top adder4]
    set back [::swept::ccsn::read $lib]
    set bad {}
    set n 0
    foreach b $back {
        set orig {}
        foreach o [::swept::csm::all_results] {
            if {[dict get $o cell] eq [dict get $b cell] && [dict get $o pin] eq [dict get $b pin] && [dict get $o when] eq [dict get $b when]} { set orig $o }
        }
        if {$orig eq ""} { lappend bad "[dict get $b cell] [dict get $b pin] [dict get $b when]: not characterised"; continue }
        if {[dict get $b terms] ne [join [dict get $orig terms] " "] || [dict get $b int_node] ne [dict get $orig int_node]} {
            lappend bad "[dict get $b cell] [dict get $b pin]: terminals [dict get $b terms] / [dict get $b int_node]"
        }
        foreach part {dc cap} {
            dict for {k vals} [dict get $orig $part] {
                foreach x $vals y [dict get $b $part $k] {
                    incr n
                    # ("nan": not characterised, input and output past the near band)
                    if {[string equal nan $x] || [string equal nan $y]} {
                        if {$x ne $y} { lappend bad "[dict get $b cell] [dict get $b pin] $k: $x vs $y" }
                    } elseif {abs($x - $y) > 1e-5 * abs($x) + 1e-12 * ($part eq "dc" ? 1 : 1e-3)} { lappend bad "[dict get $b cell] [dict get $b pin] $k: $x vs $y" }
                }
            }
        }
        # The Liberty dc_current of a 2-D stage is its output current (mA),
        # over the inputs of the near band.
        if {[llength [dict get $orig terms]] == 2} {
            lassign [::swept::csm::near_band [dict get $orig vdd]] nlo nhi
            set ai [lindex [dict get $orig dc_axes] 0]
            set no [llength [lindex [dict get $orig dc_axes] 1]]
            set want {}
            set i 0
            foreach v $ai {
                if {$v >= $nlo - 1e-9 && $v <= $nhi + 1e-9} { lappend want {*}[lrange [dict get $orig dc iout] [expr {$i * $no}] [expr {$i * $no + $no - 1}]] }
                incr i
            }
            if {[llength $want] != [llength [dict get $b ccsn dc_current]]} { lappend bad "[dict get $b cell] dc_current: [llength [dict get $b ccsn dc_current]] values, [llength $want] expected" }
            foreach x $want y [dict get $b ccsn dc_current] {
                if {abs($x * 1e3 - $y) > 1e-5 * abs($x * 1e3) + 1e-12} { lappend bad "[dict get $b cell] dc_current: $x vs $y"; break }
            }
        }
        # Miller capacitances: positive and below the input's own capacitance.
        foreach e {rise fall} {
            set m [dict get $b ccsn miller_cap_$e]
            if {$m <= 0 || $m > 2.0} { lappend bad "[dict get $b cell] [dict get $b pin] miller_cap_$e $m fF" }
        }
    }
    set lo [::swept::gates::read_leftout "[file rootname $lib].leftout"]
    set named [lsort [lmap l $lo {expr {[dict get $l gate] eq "csm_table" ? "[regsub {_ASAP7_75t_.*} [dict get $l cell] {}] [lindex [dict get $l item] 0]" : [continue]}}]]
    lappend bad {*}[lmap b $back {expr {[dict get $b pin] eq "C" ? "[dict get $b cell] C written" : [continue]}}]
    list $sta [expr {[llength [dict get $ymap cells]] > 0}] [llength $back] [expr {$n > 50000}] [lrange $bad 0 3] $named \
        [file exists [::swept::ccsn::companion $lib]]
} -result {{} 1 3 1 {} {{NAND3xp33 C} {NOR3xp33 C}} 1}

# The Liberty Miller capacitances against fresh ngspice: -C(in,out) from a
# fresh operating point and AC run at every point of the static transfer
# curve they average (ccsn::miller_points), per output edge.
proc wave_miller_ok {written fresh} { expr {abs($written - $fresh) <= [::swept::gates::bound miller] * abs($fresh)} }

test wave-miller-gate {the Miller gate (2 %): 0.1 % of the limit inside passes, past it fails, on either side} -body {
    list [wave_miller_ok 1.0199 1.0] [wave_miller_ok 1.0201 1.0] [wave_miller_ok 0.9801 1.0] [wave_miller_ok 0.9799 1.0]
} -result {1 0 1 0}

test wave-miller-fresh {miller_cap_rise/fall as written against fresh ngspice at the transfer curve's points; x2 and rise for fall caught} -body {
    set sts [wave_setup]
    set lib [file join $::wave_dir swept_R_TT_miller.lib]
    write_lib $lib -corner TT -flavour R -ccsn
    set back [::swept::ccsn::read $lib]
    set jobs {}
    set info {}
    foreach st $sts {
        set res [::swept::csm::result $st TT]
        lassign [::swept::ccsn::dc2 $res] ai iout2
        set mp [::swept::ccsn::miller_points $res $iout2 $ai]
        set pts [concat [dict get $mp rise] [dict get $mp fall]]
        lappend jobs [::swept::csm::check_job $res TT $pts]
        lappend info [list $res [llength [dict get $mp rise]] [llength $pts]]
    }
    set meas [::swept::runner::run $jobs "csm: Miller check"]
    set bad {}
    set caught [dict create x2 0 swap 0]
    foreach inf $info m $meas {
        lassign $inf res nr np
        set nt [llength [dict get $res terms]]
        set w [expr {1 + $nt + $nt * $nt}]
        # C(in,out): after the currents, row "in", last column.
        set col [expr {1 + $nt + $nt - 1}]
        set data [dict get $m file:ac.txt]
        set fresh {}
        foreach {lo hi} [list 0 $nr $nr $np] {
            set sum 0.0
            for {set k $lo} {$k < $hi} {incr k} { set sum [expr {$sum - [lindex $data [expr {$k * $w + $col}]]}] }
            lappend fresh [expr {$hi > $lo ? $sum / ($hi - $lo) / 1e-15 : 0.0}]
        }
        foreach b $back {
            if {[dict get $b cell] ne [dict get $res cell] || [dict get $b pin] ne [dict get $res pin] || [dict get $b when] ne [dict get $res when]} continue
            set wr [list [dict get $b ccsn miller_cap_rise] [dict get $b ccsn miller_cap_fall]]
            foreach e {rise fall} x $wr f $fresh {
                puts [format "Miller %s %-40s written %.5f fF, fresh ngspice %.5f fF (%+.2f %%)" $e [::swept::csm::stage_name $res] $x $f [expr {100 * ($x / $f - 1)}]]
                if {![wave_miller_ok $x $f]} { lappend bad "[::swept::csm::stage_name $res] $e: $x vs $f fF" }
                if {![wave_miller_ok [expr {2 * $x}] $f]} { dict incr caught x2 }
            }
            if {![wave_miller_ok [lindex $wr 1] [lindex $fresh 0]] || ![wave_miller_ok [lindex $wr 0] [lindex $fresh 1]]} { dict incr caught swap }
        }
    }
    # (the stages written: those whose tables passed their gate)
    list $bad [expr {[dict get $caught x2] == 2 * [llength $back]}] [expr {[dict get $caught swap] > 0}]
} -result {{} 1 1}

# --- strikes: the node and its readers, critical charge --------------------------------------

# A measured figure against its row in UNMET.md (within 0.5 of its unit).
proc unmet_agrees {id value} {
    set row [::swept_unmet_row $id]
    if {abs($value - [lindex $row 0]) <= 0.5} { return ok }
    return "$id: UNMET.md says [lindex $row 0], measured [format %.2f $value]"
}

# Gates of the strike figures: near the filtering edge 3 ps, the critical
# charge 2 % of SWEPT's search.
proc wave_near_ok {d} { expr {abs($d) <= [::swept::gates::bound strike_near_ps]} }
proc wave_qcrit_ok {e} { expr {abs($e) <= [::swept::gates::bound qcrit_model]} }

test wave-strike-gates {the near-edge (3 ps) and critical-charge (2 %) gates: just inside passes, just past fails, on either side} -body {
    list [wave_near_ok 2.99] [wave_near_ok 3.01] [wave_near_ok -2.99] [wave_near_ok -3.01] \
        [wave_qcrit_ok 0.0199] [wave_qcrit_ok 0.0201] [wave_qcrit_ok -0.0199] [wave_qcrit_ok -0.0201]
} -result {1 0 1 0 1 0 1 0}

proc wave_strikes {} {
    if {[info exists ::wave_strike_memo]} { return $::wave_strike_memo }
    wave_setup
    set t0 [clock milliseconds]
    set ::wave_strike_memo [::swept::setproof::strikes [file join $::wave_cases set_strike_R.v] set_strike_R TT \
        {si1 si3 si6 sa1 sa3 sa6 so1 so3 so6} {1.1 3 10} {high low}]
    puts "strike cases: [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    return $::wave_strike_memo
}

proc wave_rel_ok {e} { expr {abs($e) <= [::swept::gates::bound strike]} }

test wave-strikes {strikes of 1.1, 3 and 10 x qcrit into INVx1, NAND3xp33 and NOR3xp33 read by 1, 3 and 6 gates, held high and low: the waveform model's width at the node and at every reader vs ngspice; within the proven range (1.1-7 x qcrit) every bound met, 10 x qcrit (refused to users) measured as UNMET.md lists it} -body {
    set rows [wave_strikes]
    set in [lmap r $rows {expr {[dict get $r proven] ? $r : [continue]}}]
    set out [lmap r $rows {expr {[dict get $r proven] ? [continue] : $r}}]
    set e [::swept::setproof::strike_errors $rows]
    set ei [::swept::setproof::strike_errors $in]
    set eo [::swept::setproof::strike_errors $out]
    puts "within the proven range:\n[::swept::setproof::strike_summary $ei]"
    puts "past it (10 x qcrit):\n[::swept::setproof::strike_summary $eo]"
    # The bound is 5 % (widths >= 3 tp) and 3 ps near the edge; past the
    # range the figure is UNMET.md leftout-strike-range's (the range that
    # leaves the model).
    list [expr {[dict get $ei n] > 90}] [expr {[dict get $eo n] > 50}] [dict get $e one_only] [wave_rel_ok [dict get $ei worst_rel]] \
        [wave_near_ok [dict get $e worst_near]] [unmet_agrees leftout-strike-range [expr {100 * [dict get $eo worst_rel]}]]
} -result {1 1 0 1 1 ok}

test wave-rel-gate {the 5 % gate of the strike widths: just inside passes, just past fails, on either side} -body {
    list [wave_rel_ok 0.0499] [wave_rel_ok 0.0501] [wave_rel_ok -0.0499] [wave_rel_ok -0.0501]
} -result {1 0 1 0}

# The waveform model refuses a strike past the charges it is proven over
# (::swept::wave::proven, from reports/strikes.txt), naming the node, the
# charge, its critical charge and the range; just inside, it runs.
test wave-strike-refused {a strike just past 7 x the struck node's critical charge (the model's own) is refused by name (SWEPT-WAVE-8); just inside it runs} -body {
    wave_setup
    set file [file join $::wave_cases set_strike_R.v]
    set nl [::swept::netlist::read $file set_strike_R]
    set data [::swept::surrogate::prepare $nl TT [list finfet7] 0]
    set dcv [::swept::netlist::dc $nl [dict create a 1]]
    set q [dict get [::swept::wave::qcrit $nl $dcv so6 finfet7 TT $data 0.0] qcrit]
    set hi [lindex $::swept::wave::proven 1]
    set out {}
    foreach f {1.01 0.99} {
        set c [format %.5g [expr {$f * $hi * $q}]]
        set code [catch {propagate_set -verilog $file -top set_strike_R -corner TT -site so6 -strike finfet7 -charge $c -values {a 1} -model waveform} m]
        if {$f > 1} {
            set want "*SWEPT-WAVE-8: strike of [format %.4g $c] fC at node so6 (NOR3xp33_ASAP7_75t_R) is * x its critical charge ([format %.4g $q] fC by the waveform model*proven over 1.1-$hi x qcrit*"
            lappend out [expr {$code && [string match $want $m] ? 1 : $m}]
        } else {
            if {$code} { lappend out $m; continue }
            set by [dict create]
            foreach r $m { dict set by [dict get $r net] [dict get $r width_ps] }
            lappend out [expr {[dict get $by so6] > 0 && [dict get $by ro6_2] > 0}]
        }
    }
    set out
} -result {1 1}

test wave-qcrit {critical charge by the waveform model vs SWEPT's critical-charge search (ngspice), INVx1, NAND3xp33, NOR3xp33, both states, three loads: within 2 %} -body {
    wave_setup
    set bad {}
    set worst 0.0
    set rows [::swept::setproof::qcrit_compare [file join $::wave_cases set_qcrit_R.v] set_qcrit_R TT {0.72 2.88 11.52}]
    foreach r $rows {
        set e [expr {[dict get $r q_model] / [dict get $r q_search] - 1}]
        set worst [expr {max($worst, abs($e))}]
        if {![wave_qcrit_ok $e]} { lappend bad "[dict get $r cell] [dict get $r state] [dict get $r load] fF: model [dict get $r q_model], search [dict get $r q_search] fC" }
    }
    puts [format "qcrit, waveform model vs search: %d cases, worst %.2f %%" [llength $rows] [expr {100 * $worst}]]
    list [llength $rows] $bad
} -result {18 {}}

# --- bad input --------------------------------------------------------------------------------

test wave-bad-range {a strike that drives a node past the tables' voltage range is refused, naming the stage table and the voltage (never extrapolated)} -body {
    wave_setup
    # (1000 fC is far past the proven range, which propagate_set refuses
    # first (WAVE-8): the proof's own switch lets the integration reach the
    # tables' edge, as the proof measures past the range)
    set ::swept::wave::measure_beyond 1
    catch {propagate_set -verilog [file join $::wave_cases chains chain_inv1_l3_R.v] -top chain_inv1_l3_R -corner TT \
        -site n1 -strike finfet7 -charge 1000 -values {in 0} -model waveform} m
    set ::swept::wave::measure_beyond 0
    set m
} -match regexp -result {SWEPT-WAVE-3: waveform integration failed.*table [0-9]+ \(INVx1_ASAP7_75t_R A [a-z]+\): (axis [0-9] value [-0-9.e]+ outside|a point not characterised \(nan\) at in=[-0-9.e]+ out=[-0-9.e]+ V)}

test wave-bad-reconvergent {a cell with two inputs in the cone is refused by the waveform model, naming it} -body {
    wave_setup
    catch {propagate_set -verilog [file join $::wave_cases set_reconv_R.v] -top set_reconv_R -corner TT -site a -width 40 -polarity rise -model waveform} m
    set m
} -match glob -result {*SWEPT-WAVE-2: * inputs (*) are in the cone of a*}

test wave-bad-kind {a multi-stage kind in the cone is refused by the waveform model, naming the cell} -body {
    wave_setup
    catch {propagate_set -verilog [file join $::wave_cases set_noninv_R.v] -top set_noninv_R -corner TT -site a -width 30 -polarity rise -values {b 0} -model waveform} m
    set m
} -match glob -result {*SWEPT-CSM-2: BUFx2_ASAP7_75t_R: not a single channel-connected stage*}

test wave-bad-cone {a site with no fanout cone} -body {
    wave_setup
    catch {propagate_set -verilog [file join $::wave_cases set_reconv_R.v] -top set_reconv_R -corner TT -site o1 -strike finfet7 -charge 5 -values {a 0} -model waveform} m
    set m
} -match glob -result {*SWEPT-SUR-10: site o1 has no fanout cone*}

cleanupTests

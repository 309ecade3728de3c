# Milestone 2: the SET pulse-width surrogate.  A fixed CI sample, afresh on
# every landing: the R flavour at TT, the cells of the proof chains (INVx1,
# NAND3xp33, NOR3xp33: also k's reference kinds) and of the non-inverting and
# reconvergent cases (BUFx2, XOR2xp5, NAND2xp5); the SET tables written, read
# back, and played back in ngspice.
source [file join [file dirname [info script]] common.tcl]

set ::set_dir [expr {[info exists ::swept_tmp] ? [file join $::swept_tmp set] : "/tmp/swept-tests/set"}]
file mkdir $::set_dir
set ::set_cases [file join $::swept_repo tests cases]

proc set_sample {} {
    if {[info exists ::set_memo]} { return $::set_memo }
    swept_fresh
    ::swept::setchar::clear
    define_strike finfet7
    set keys {}
    foreach k {INVx1 NAND3xp33 NOR3xp33 BUFx2 XOR2xp5 NAND2xp5} { lappend keys [define_cell $k -flavour R] }
    set t0 [clock milliseconds]
    set st0 [::swept::runner::stats]
    char_run -what set -corners TT
    set st [::swept::runner::stats]
    puts [format "SET sample: %d decks, %d ngspice runs, %.1f s" [expr {[dict get $st decks] - [dict get $st0 decks]}] \
        [expr {[dict get $st ngspice_runs] - [dict get $st0 ngspice_runs]}] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set ::set_memo $keys
    return $keys
}
set ::set_keys [set_sample]

# The edge models' tables, a comparison (SWEPT's SET data is the waveform
# model's: write_set_tables, tests/setdata.test), through the internal
# writer propagate_set uses for -model transfer|paper.
set ::set_file [file join $::set_dir swept_edge_set_R_TT.set]
::swept::edgetab::write $::set_file $::set_keys TT

test set-tables-sane {every arc and polarity: filtering edge > 0 and output width growing with input width} -body {
    set bad {}
    set n 0
    foreach key $::set_keys {
        foreach a [dict get [::swept::setchar::result $key TT] arcs] {
            incr n
            foreach row [dict get $a wmin] { foreach w $row { if {$w <= 0} { lappend bad "$key [dict get $a pin] wmin $w" } } }
            set tr [dict get $a transfer]
            for {set r 1} {$r < [llength $tr]} {incr r} {
                foreach rowa [lindex $tr [expr {$r - 1}]] rowb [lindex $tr $r] {
                    foreach x $rowa y $rowb { if {$y <= $x} { lappend bad "$key [dict get $a pin] [dict get $a pol] ratio $r: $y <= $x" } }
                }
            }
        }
    }
    list $n [lrange $bad 0 5]
} -result {28 {}}

# The filtering edge played back: fresh decks 2 % below and above it must
# stay below and cross VDD/2 (the search resolution is 0.5 %).
test set-filter-playback {2 % under the filtering edge the output stays, 2 % over it crosses VDD/2, every arc and polarity} -body {
    set jobs {}
    set what {}
    foreach key $::set_keys {
        set r [::swept::setchar::result $key TT]
        set ai 0
        foreach a [dict get $r arcs] {
            set arc [dict create pin [dict get $a pin] when [dict get $a when] side [dict get $a side] sense [dict get $a sense]]
            foreach {si li} {1 1 3 2} {
                set w [lindex [dict get $a wmin] $si $li]
                foreach f {0.98 1.02} {
                    lappend jobs [::swept::setchar::pulse_job $key TT $arc [dict get $a pol] [format %.6g [expr {$f * $w}]] \
                        [lindex [dict get $r slews] $si] [lindex [dict get $r loads] $li]]
                    lappend what $f
                }
            }
        }
    }
    set meas [::swept::runner::run $jobs "SET filter playback"]
    set bad {}
    foreach j $jobs m $meas f $what {
        set w [::swept::setchar::out_width $j $m]
        if {($f < 1 && $w > 0) || ($f > 1 && $w <= 0)} { lappend bad "[dict get $j name]: output width $w" }
    }
    list [llength $jobs] $bad
} -result {112 {}}

test set-roundtrip {the edge-model tables (a comparison) written and read back by SWEPT's reader: every table value and k equal (6 digits)} -body {
    set back [::swept::edgetab::read $::set_file]
    set bad {}
    set n 0
    foreach key $::set_keys {
        set r [::swept::setchar::result $key TT]
        set name [dict get [::swept::arcs::cell $key] name]
        set b [dict get $back cells $name]
        foreach a [dict get $r arcs] ba [dict get $b arcs] {
            foreach k {wmin tp dt transfer} {
                foreach x [concat {*}[concat {*}[dict get $a $k]]] y [concat {*}[concat {*}[dict get $ba $k]]] {
                    incr n
                    if {abs($x - $y) > 1e-5 * max(abs($x), 1e-3)} { lappend bad "$name [dict get $a pin] $k: $x vs $y" }
                }
            }
        }
        foreach s [dict get $r strikes] bs [dict get $b strikes] {
            foreach k {width lead trail qcrit} {
                foreach x [concat {*}[dict get $s $k]] y [concat {*}[dict get $bs $k]] {
                    incr n
                    if {abs($x - $y) > 1e-5 * max(abs($x), 1e-3)} { lappend bad "$name strike $k: $x vs $y" }
                }
            }
            if {[lsort [dict keys [dict get $s receivers]]] ne [lsort [dict keys [dict get $bs receivers]]]} {
                lappend bad "$name strike receivers: [dict keys [dict get $s receivers]] vs [dict keys [dict get $bs receivers]]"
            }
            dict for {rname rt} [dict get $s receivers] {
                dict for {k rows} $rt {
                    foreach x [concat {*}$rows] y [concat {*}[dict get $bs receivers $rname $k]] {
                        incr n
                        if {abs($x - $y) > 1e-5 * max(abs($x), 1e-3)} { lappend bad "$name strike into $rname $k: $x vs $y" }
                    }
                }
            }
        }
    }
    set k [::swept::setchar::k_fit [lmap key [::swept::setchar::k_keys $::set_keys] {::swept::setchar::result $key TT}]]
    list [expr {$n > 5000}] [lrange $bad 0 3] [expr {abs([dict get $back k k] - [dict get $k k]) < 1e-5}]
} -result {1 {} 1}

test set-k-fit {k is fitted on INVx1, NAND3xp33 and NOR3xp33 and reported with its spread and runs} -body {
    set back [::swept::edgetab::read $::set_file]
    set k [dict get $back k]
    puts [format "k (R, TT): %.3f, 10..90 %%: %.3f..%.3f, min..max %.3f..%.3f, %d points, %d search decks (paper: 1.1)" \
        [dict get $k k] [dict get $k lo] [dict get $k hi] [dict get $k min] [dict get $k max] [dict get $k n] [dict get $k runs]]
    # Points: 7 arcs x 2 polarities x 5 edges x 4 loads.
    list [dict get $k n] [expr {[dict get $k lo] <= [dict get $k k] && [dict get $k k] <= [dict get $k hi]}]
} -result {280 1}

# Proof 4: the strike-width table at charges and loads it never saw.
test set-strike-offgrid {strike widths interpolated at unseen charges and loads vs fresh strike decks} -body {
    set jobs {}
    set pred {}
    foreach key [lrange $::set_keys 0 2] {
        set cell [::swept::arcs::cell $key]
        set sc [::swept::edgetab::read $::set_file]
        set ct [dict get $sc cells [dict get $cell name]]
        set sr [dict get $ct strike_ratios]
        foreach tab [lrange [dict get $ct strikes] 0 3] {
            set ld [dict get $tab loads]
            foreach {li ri} {0 1 1 3 2 5 0 6} {
                set c [format %.4g [expr {sqrt([lindex $ld $li] * [lindex $ld [expr {$li + 1}]])}]]
                set ratio [expr {([lindex $sr $ri] + [lindex $sr [expr {$ri + 1}]]) / 2.0}]
                set q0 [::swept::surrogate::strike_lookup $tab $sr 1.0 $c]
                set q [expr {$ratio * [dict get $q0 qcrit]}]
                set p [dict create cell $cell corner TT strike finfet7 state [dict get $tab state] side [dict get $tab side] load $c]
                lappend jobs [::swept::qcrit::job $p [expr {$q * 1e-15}] 2e-9]
                lappend pred [list $p [::swept::surrogate::strike_lookup $tab $sr $q $c]]
            }
        }
    }
    set meas [::swept::runner::run $jobs "SET strike off-grid"]
    set worst 0.0
    set where ""
    set errs {}
    foreach j $jobs m $meas pr $pred {
        lassign $pr p lk
        lassign [::swept::setchar::strike_pulse $p $j $m] w
        set e [expr {([dict get $lk width] - $w) / $w}]
        lappend errs [expr {abs($e)}]
        if {abs($e) > abs($worst)} { set worst $e; set where "[dict get $j name]: table [format %.2f [dict get $lk width]] ps, ngspice [format %.2f $w] ps" }
    }
    puts [format "strike widths off-grid: %d points, median |error| %.1f %%, worst %+.1f %% (%s)" [llength $errs] \
        [expr {100 * [::swept::report::median $errs]}] [expr {100 * $worst}] $where]
    # The figure asked of points the tables never saw (5 %); PCHIP along the
    # charge ratio (interp.tcl) is what meets it.
    expr {abs($worst) <= [::swept::gates::bound offgrid]}
} -result 1

# The struck edges' receiver-equivalent corrections (fitted per receiver
# kind at two loads), at the same unseen charges and node loads, read by
# receivers at loads the fit never used: the receiver's output width
# predicted from the tables vs fresh strike decks with that receiver, with
# and without the corrections.
proc set_arc_tables {key} {
    set g [::swept::arcs::grid [::swept::arcs::cell $key] TT]
    foreach a [dict get [::swept::arcs::result $key TT] arcs] {
        if {![dict get $a default]} break
    }
    set t [dict create]
    foreach kind {cell_rise cell_fall} {
        dict set t $kind [dict create index_1 [dict get $g index_1] index_2 [dict get $g index_2] values [dict get $a tables $kind]]
    }
    return [dict create tables $t sense [dict get $a sense] pin [dict get $a pin]]
}
proc set_strike_receiver {rkind loads} {
    set rkey ${rkind}_ASAP7_75t_R/extracted
    set rname ${rkind}_ASAP7_75t_R
    set rarc [set_arc_tables $rkey]
    set sc [::swept::edgetab::read $::set_file]
    set jobs {}
    set pred {}
    foreach key [lrange $::set_keys 0 2] {
        set cell [::swept::arcs::cell $key]
        set ct [dict get $sc cells [dict get $cell name]]
        set sr [dict get $ct strike_ratios]
        foreach tab [lrange [dict get $ct strikes] 0 3] {
            set ld [dict get $tab loads]
            foreach {li ri} {0 3 1 4 2 5} {
                set c [format %.4g [expr {sqrt([lindex $ld $li] * [lindex $ld [expr {$li + 1}]])}]]
                set ratio [expr {([lindex $sr $ri] + [lindex $sr [expr {$ri + 1}]]) / 2.0}]
                set q [expr {$ratio * [dict get [::swept::surrogate::strike_lookup $tab $sr 1.0 $c] qcrit]}]
                set lk [::swept::surrogate::strike_lookup $tab $sr $q $c]
                set p [dict create cell $cell corner TT strike finfet7 state [dict get $tab state] side [dict get $tab side] load $c]
                lappend jobs [::swept::qcrit::job $p [expr {$q * 1e-15}] 2e-9 [list [dict create key $rkey loads $loads]]]
                set first [expr {[dict get $tab state] eq "high" ? "fall" : "rise"}]
                set second [expr {$first eq "fall" ? "rise" : "fall"}]
                set e1 [::swept::arcs::out_edge [dict get $rarc sense] $first]
                set e2 [::swept::arcs::out_edge [dict get $rarc sense] $second]
                # The corrections the surrogate gives this receiver.
                set fl_ [::swept::surrogate::delay_fix [dict get $lk fix_lead] lead $rname R [dict get $rarc pin] $e1]
                set ft_ [::swept::surrogate::delay_fix [dict get $lk fix_trail] trail $rname R [dict get $rarc pin] $e2]
                set w {}
                foreach cl $loads {
                    foreach fix {1 0} {
                        set dl [::swept::surrogate::delay $rarc cell_$e1 [dict get $lk s_lead] $cl [expr {$fix ? $fl_ : {}}]]
                        set dtr [::swept::surrogate::delay $rarc cell_$e2 [dict get $lk s_trail] $cl [expr {$fix ? $ft_ : {}}]]
                        lappend w [expr {[dict get $lk width] + $dtr - $dl}]
                    }
                }
                lappend pred $w
            }
        }
    }
    set meas [::swept::runner::run $jobs "SET strike into $rkind"]
    set errs {}
    set errs0 {}
    set worst 0.0
    set where ""
    foreach j $jobs m $meas w $pred {
        foreach r {1 2} {
            lassign [lrange $w [expr {2 * ($r - 1)}] end] wfix wraw
            set ws [expr {([dict get $m t_rcv1_${r}_2] - [dict get $m t_rcv1_${r}_1]) / 1e-12}]
            set e [expr {($wfix - $ws) / $ws}]
            lappend errs [expr {abs($e)}]
            lappend errs0 [expr {abs(($wraw - $ws) / $ws)}]
            if {abs($e) > abs($worst)} {
                set worst $e
                set where "[dict get $j name] $rkind load [lindex $loads [expr {$r - 1}]]: tables [format %.2f $wfix] ps, ngspice [format %.2f $ws] ps"
            }
        }
    }
    set over [llength [lmap e $errs {expr {$e > [::swept::gates::bound strike] ? $e : [continue]}}]]
    set res [dict create n [llength $errs] median [::swept::report::median $errs] worst $worst over $over \
        median_raw [::swept::report::median $errs0] worst_raw [tcl::mathfunc::max {*}$errs0]]
    puts [format "strike into %s: %d widths, corrected median %.1f %%, worst %+.1f %% (%s), %d over 5 %%; uncorrected median %.1f %%, worst %.1f %%" \
        $rkind [dict get $res n] [expr {100 * [dict get $res median]}] [expr {100 * $worst}] $where $over \
        [expr {100 * [dict get $res median_raw]}] [expr {100 * [dict get $res worst_raw]}]]
    return $res
}
# Each receiver must be nearer the ngspice width with the corrections than
# without (median).  The figure of a gate reading a struck node is now the
# waveform model's (tests/wave.test, UNMET.md leftout-strike-range); the
# transfer model's worst is printed beside it.
set ::set_rcv_worst 0.0
foreach {rk loads} {INVx1 {1.2 1.8} NOR3xp33 {0.5 1.0} BUFx2 {1.1 2.3}} {
    test set-strike-receiver-$rk "a $rk reading a struck node at unseen charges, node loads and its own loads: output width nearer ngspice with the corrections than without (median)" -body {
        set r [set_strike_receiver $rk $loads]
        set ::set_rcv_worst [expr {max($::set_rcv_worst, abs([dict get $r worst]))}]
        expr {[dict get $r median] < [dict get $r median_raw]}
    } -result 1
}
test set-strike-receiver-worst {the transfer model's worst receiver width error over unseen strike points: measured and printed, far above the waveform model's} -body {
    puts [format "transfer model, a gate reading a struck node: worst %.1f %% (the waveform model at 10 qcrit: UNMET.md leftout-strike-range)" [expr {100 * $::set_rcv_worst}]]
    expr {100 * $::set_rcv_worst > [lindex [::swept_unmet_row leftout-strike-range] 0]}
} -result 1

# --- chains against ngspice ------------------------------------------------------

proc set_chain_cases {} {
    if {[info exists ::set_chain_memo]} { return $::set_chain_memo }
    set r [::swept::setproof::run [file join $::set_cases chains] R TT {inv1_l3 nn_l3}]
    set ::set_chain_memo $r
    puts [::swept::setproof::summary $r]
    return $r
}

# The transfer model (an edge model, selectable) meets the final-width bound
# on every chain where both it and ngspice carry a pulse to the end; its
# per-stage, near-edge and filtering figures are printed by the summary (the
# bounds are met by the default, waveform, model below).

test set-chains-transfer {SWEPT's transfer model vs ngspice on Load3 chains: final width within 10 % where both carry a pulse} -body {
    set r [set_chain_cases]
    set e [::swept::setproof::errors [dict get $r cases] transfer]
    list [dict get $e n_final] [dict get $e final_over_10]
} -result {6 0}

# The full proof is a committed report (make set-chains): the waveform
# model's figures over the 432 chains switched on pin A must meet the chain
# gates; the summary states the edge models' figures beside them.
proc set_summary_model {file model {block ""}} {
    set f [open [file join $::swept_repo reports $file]]
    set text [read $f]
    close $f
    if {$block eq ""} { set block "model $model:" }
    set at [string first $block $text]
    if {$at < 0} { error "$file: no block '$block'" }
    set w [string range $text $at end]
    set d [dict create]
    regexp {per stage \(both widths >= 3 tp\): [0-9]+ points, median \|error\| [0-9.]+ %, worst ([-+0-9.]+) %} $w - x; dict set d stage $x
    regexp {near the filtering edge \(a width < 3 tp\): [0-9]+ points, median \|error\| [0-9.]+ ps, worst ([-+0-9.]+) ps} $w - x; dict set d near $x
    regexp {final width \(([0-9]+) chains\): ([0-9]+) with a pulse in both, median \|error\| [0-9.]+ %, worst ([-+0-9.]+) %[^;]*, ([0-9]+) over 10 %;\s*[0-9]+ filtered in both; ([0-9]+) filtered in one only} $w - n both wf over one
    dict set d chains $n
    dict set d over $over
    dict set d one $one
    regexp {filtered by the model but alive in ngspice: ([0-9]+) stage\(s\); filtered in ngspice but alive in the model: ([0-9]+)} $w - fm fs
    dict set d stages_one [expr {$fm + $fs}]
    return $d
}

test set-chains-full-report {reports/chains_summary.txt (make set-chains, the committed run): the three models reported; the waveform model meets every chain gate on the 432 chains switched on pin A but those through a stage it leaves out, whose worst figures are UNMET.md's} -body {
    set d [set_summary_model chains_summary.txt waveform]
    set l [set_summary_model chains_summary.txt waveform "model waveform, chains through a stage it leaves out"]
    set m [::swept_unmet_numbers leftout-wave-pin-a-l-ss]
    set f2 [::swept_unmet_numbers leftout-wave-filter]
    list [expr {[dict get $d chains] + [dict get $l chains]}] [expr {abs([dict get $d stage]) <= 100 * [::swept::gates::bound chain_stage]}] \
        [expr {abs([dict get $d near]) <= [::swept::gates::bound chain_near_ps]}] [dict get $d over] \
        [dict get $d stages_one] [dict get $d one] \
        [expr {[dict size [set_summary_model chains_summary.txt paper]] == 6 && [dict size [set_summary_model chains_summary.txt transfer]] == 6}] \
        [expr {abs(abs([dict get $l stage]) - [lindex $m 0]) <= 0.5 && abs(abs([dict get $l near]) - [lindex $m 1]) <= 0.5 ? "ok" : "left out: [dict get $l stage] % [dict get $l near] ps vs $m"}] \
        [expr {[dict get $l stages_one] == [lindex $f2 0] ? "ok" : "left out: [dict get $l stages_one] stages filtered in one only vs [lindex $f2 0]"}]
} -result {432 1 1 0 0 0 1 ok ok}

test set-chains-local {stage-local (each stage fed the pulse ngspice measured at its input): the transfer model within 10 % where the output is >= 3 tp} -body {
    set r [set_chain_cases]
    set le [::swept::setproof::local_errors [dict get $r cases] transfer]
    list [expr {[dict get $le n] > 50}] [expr {abs([dict get $le worst e]) <= [::swept::gates::bound chain_stage]}]
} -result {1 1}

test set-chains-paper {the paper's model on the same chains (a comparison, left out of SWEPT's SET data): its final-width and filtering misses are the ones UNMET.md lists (leftout-model-paper)} -body {
    set r [set_chain_cases]
    set e [::swept::setproof::errors [dict get $r cases] paper]
    set m [::swept_unmet_numbers leftout-model-paper]
    list [expr {abs(100 * abs([dict get $e worst_final e]) - [lindex $m 0]) <= 0.5 ? "ok" : "final [format %.2f [expr {100 * abs([dict get $e worst_final e])}]] vs [lindex $m 0]"}] \
        [expr {[dict get $e filtered_in_sim_only] == [lindex $m 1] ? "ok" : "filtered [dict get $e filtered_in_sim_only] vs [lindex $m 1]"}]
} -result {ok ok}

test set-chains-transfer-listed {the transfer model on the same chains (a comparison, left out of SWEPT's SET data): its per-stage, near-edge and filtering misses are the ones UNMET.md lists (leftout-model-transfer)} -body {
    set r [set_chain_cases]
    set e [::swept::setproof::errors [dict get $r cases] transfer]
    set m [::swept_unmet_numbers leftout-model-transfer]
    set got [list [expr {100 * abs([dict get $e worst_stage e])}] [expr {abs([dict get $e worst_near e])}] \
        [expr {[dict get $e filtered_by_model_only] + [dict get $e filtered_in_sim_only]}]]
    set out {}
    foreach g $got w [lrange $m 0 2] { lappend out [expr {abs($g - $w) <= 0.5 ? "ok" : "[format %.2f $g] vs $w"}] }
    set out
} -result {ok ok ok}

test set-chains-direction {Load3 chains broaden one polarity and attenuate the other; the model's direction matches ngspice in every chain} -body {
    set r [set_chain_cases]
    set out {}
    foreach m {paper transfer waveform} {
        lassign [::swept::setproof::direction [dict get $r cases] $m] ag dis bad
        lappend out $m $ag $dis
    }
    set out
} -result {paper 4 0 transfer 4 0 waveform 4 0}

# The waveform model (per-stage current sources integrated in time) against
# the proof's bounds: per stage where both widths are >= 3 tp within 10 %,
# near the filtering edge within 3 ps, the final width within 10 %, no stage
# filtered in one only.  Returns the list the tests compare.
proc set_wave_bounds {e} {
    list [expr {abs([dict get $e worst_stage e]) <= [::swept::gates::bound chain_stage]}] \
        [expr {abs([dict get $e worst_near e]) <= [::swept::gates::bound chain_near_ps]}] \
        [expr {abs([dict get $e worst_final e]) <= [::swept::gates::bound chain_final]}] \
        [expr {[dict get $e filtered_by_model_only] + [dict get $e filtered_in_sim_only]}] [llength [dict get $e final_miss]]
}

test set-wave-gate {the waveform bounds: 0.1 % (or 0.01 ps) inside passes, just past fails, on either side and of each kind} -body {
    set base [dict create worst_stage {e 0.0} worst_near {e 0.0} worst_final {e 0.0} filtered_by_model_only 0 filtered_in_sim_only 0 final_miss {}]
    set out {}
    foreach {k v} {worst_stage 0.0999 worst_stage 0.1001 worst_stage -0.0999 worst_stage -0.1001
                   worst_near 2.99 worst_near 3.01 worst_near -2.99 worst_near -3.01
                   worst_final 0.0999 worst_final 0.1001 worst_final -0.0999 worst_final -0.1001} {
        lappend out [expr {[set_wave_bounds [dict replace $base $k [dict create e $v]]] eq {1 1 1 0 0}}]
    }
    foreach {k v} {filtered_by_model_only 1 filtered_in_sim_only 1 final_miss {{one chain}}} {
        lappend out [expr {[set_wave_bounds [dict replace $base $k $v]] eq {1 1 1 0 0}}]
    }
    set out
} -result {1 0 1 0 1 0 1 0 1 0 1 0 0 0 0}

test set-chains-waveform {the waveform model vs ngspice on the Load3 chains (INVx1, NAND3/NOR3 on pin A; wide, narrow, strike; both polarities): every bound met} -body {
    set r [set_chain_cases]
    set_wave_bounds [::swept::setproof::errors [dict get $r cases] waveform]
} -result {1 1 1 0 0}

# NAND3xp33/NOR3xp33 switched on pin C: the stack's internal nodes sit
# between the switching transistor and the output, so the waveform model
# carries the node next to the switching transistor as a state (3-D tables).
proc set_chain_c_cases {} {
    if {[info exists ::set_chain_c_memo]} { return $::set_chain_c_memo }
    set r [::swept::setproof::run [file join $::set_cases chains] R TT {nnc_l3}]
    puts [::swept::setproof::summary $r]
    set ::set_chain_c_memo $r
}

test set-chains-pin-c {NAND3/NOR3 switched on pin C (left out of the waveform model): propagate_set refuses them by name; measured, the edge models run to the end, and the waveform model's near-edge and per-stage misses are the ones UNMET.md lists (leftout-wave-pin-c)} -body {
    set r [set_chain_c_cases]
    set e [::swept::setproof::errors [dict get $r cases] waveform]
    set te [::swept::setproof::errors [dict get $r cases] transfer]
    set m [::swept_unmet_numbers leftout-wave-pin-c]
    set near [expr {abs([dict get $e worst_near e])}]
    set stage [expr {100 * abs([dict get $e worst_stage e])}]
    set refused [catch {propagate_set -verilog [file join $::set_cases chains chain_nnc_l3_R.v] -top chain_nnc_l3_R -corner TT \
        -site in -width 60 -polarity rise} msg]
    list [dict get $te n_cases] [set_wave_bounds $e] [expr {abs($near - [lindex $m 0]) <= 0.5 ? "ok" : "near [format %.2f $near] vs [lindex $m 0]"}] \
        [expr {abs($stage - [lindex $m 1]) <= 0.5 ? "ok" : "stage [format %.2f $stage] vs [lindex $m 1]"}] \
        $refused [string match "*SWEPT-WAVE-9*NAND3xp33*pin C*left out of the waveform model*" $msg]
} -result {6 {0 0 1 0 0} ok ok 1 1}

# The full pin-C proof (reports/chains_pinC_summary.txt, the committed run):
# its near-edge figure is within the row's range, and no chain ends filtered
# in one only.
test set-chains-pin-c-report {reports/chains_pinC_summary.txt: 144 chains; the waveform model's near-edge worst is the one UNMET.md lists for the full proof; no chain filtered in one only} -body {
    # (every chain here switches a left-out stage: in a summary written since
    # the covered/left-out split they are the second waveform block)
    set f [open [file join $::swept_repo reports chains_pinC_summary.txt]]; set text [read $f]; close $f
    set blk [expr {[string first "model waveform, chains through" $text] >= 0 ? "model waveform, chains through" : "model waveform:"}]
    set d [set_summary_model chains_pinC_summary.txt waveform $blk]
    set m [::swept_unmet_numbers leftout-wave-pin-c]
    list [dict get $d chains] [expr {abs(abs([dict get $d near]) - [lindex $m 2]) <= 0.5 ? "ok" : "near [dict get $d near] vs [lindex $m 2]"}] [dict get $d one]
} -result {144 ok 0}

# The SL FF proof (reports/chains_SL_FF_summary.txt, the committed run C4):
# every chain there switches NAND3xp33 on A, left out of the waveform model
# at SL FF; the left-out block's stages filtered in one only are UNMET.md's.
test set-chains-sl-ff-report {reports/chains_SL_FF_summary.txt: 16 chains, none covered by the waveform model (NAND3xp33 A SL FF left out); the stages filtered in one only are the ones UNMET.md lists (leftout-wave-filter-sl-ff)} -body {
    set f [open [file join $::swept_repo reports chains_SL_FF_summary.txt]]
    set text [read $f]
    close $f
    set covered [regexp {model waveform:\n  no chain here switches only stages the model covers \(0 cases\)} $text]
    set l [set_summary_model chains_SL_FF_summary.txt waveform "model waveform, chains through a stage it leaves out"]
    set m [::swept_unmet_numbers leftout-wave-filter-sl-ff]
    list [dict get $l chains] $covered [expr {[dict get $l stages_one] == [lindex $m 0] ? "ok" : "[dict get $l stages_one] stages filtered in one only vs [lindex $m 0]"}] \
        [dict exists $::swept::wave::left_out {NAND3xp33 A SL FF}] [::swept::wave::unmet_id {NAND3xp33 A SL FF}]
} -result {16 1 ok 1 leftout-wave-filter-sl-ff}

# Non-inverting arcs: the leading edge is the one that starts the output's
# departure, so tp is that edge's delay (cell_rise for a 0->1->0 pulse through
# BUFx2) and dt = D(trailing) - tp; the broadening sign then matches ngspice.
test set-noninverting {BUFx2 and XOR2xp5 (B=0): tp is the leading edge's delay; widths vs ngspice within 5 %} -body {
    set out {}
    foreach pol {rise fall} {
        set res [::swept::surrogate::command check_set [list -verilog [file join $::set_cases set_noninv_R.v] -top set_noninv_R \
            -corner TT -site a -width 30 -polarity $pol -values {b 0} -model transfer]]
        set res [::swept::cone::compare $res]
        set rows [dict get $res rows]
        set n1 [lindex $rows 1]
        set lib [dict get $res data R lib BUFx2_ASAP7_75t_R arcs [list A ""] tables cell_$pol]
        set tp [::swept::surrogate::lookup2 $lib 5.0 [dict get $n1 load_ff]]
        lappend out [expr {abs($tp - [dict get $n1 tp_ps]) < 1e-6}]
        foreach r [lrange $rows 1 end] {
            set e [expr {([dict get $r width_ps] - [dict get $r width_sim_ps]) / [dict get $r width_sim_ps]}]
            if {abs($e) > [::swept::gates::bound setdata_width]} { lappend out "$pol [dict get $r net]: [format %+.1f [expr {100 * $e}]] %" }
        }
    }
    set out
} -result {1 1}

test set-reconvergence {pulses meeting at one gate: overlap through NAND2, union through NOR3, vs ngspice within 10 % (or the near-edge bound under 3 tp)} -body {
    set out {}
    foreach pol {rise fall} {
        set res [::swept::surrogate::command check_set [list -verilog [file join $::set_cases set_reconv_R.v] -top set_reconv_R \
            -corner TT -site a -width 40 -polarity $pol -model transfer]]
        set res [::swept::cone::compare $res]
        set by [dict create]
        foreach r [dict get $res rows] { dict set by [dict get $r net] $r }
        foreach n {y1 y2} {
            set r [dict get $by $n]
            set e [expr {([dict get $r width_ps] - [dict get $r width_sim_ps]) / [dict get $r width_sim_ps]}]
            set d [expr {[dict get $r width_ps] - [dict get $r width_sim_ps]}]
            set near [expr {[dict get $r width_sim_ps] < 3 * [dict get $r tp_ps]}]
            # Near the edge: the transfer model's own near-edge worst on the
            # CI chains bounds it (an edge model; the bounds are the waveform
            # model's).
            set tnear [expr {abs([dict get [::swept::setproof::errors [dict get [set_chain_cases] cases] transfer] worst_near e])}]
            set ok [expr {$near ? abs($d) <= $tnear : abs($e) <= [::swept::gates::bound chain_stage]}]
            lappend out [expr {$ok ? "ok" : "$pol $n [format %+.1f [expr {100 * $e}]] % ([format %+.2f $d] ps)"}]
        }
        # NAND2 passes the overlap (narrower than the input) for a 0->1->0
        # pulse and the union for 1->0->1; NOR3 the reverse.
        set w1 [dict get $by y1 width_in_ps]
        set w2 [dict get $by y2 width_in_ps]
        lappend out [expr {$pol eq "rise" ? ($w1 < 40 && $w2 > 40) : ($w1 > 40 && $w2 < 40)}]
    }
    set out
} -result {ok ok 1 ok ok 1}

# --- the command, as a user runs it ----------------------------------------------------

test set-propagate-script {propagate_set from a script that only reads the kit and defines the corner} -body {
    set tsv [file join $::set_dir prop.tsv]
    lassign [swept_script "read_kit; define_corner TT -models TT
propagate_set -verilog [file join $::set_cases chains chain_inv1_l1_R.v] -top chain_inv1_l1_R -corner TT -site in -width 40 -polarity rise -tsv $tsv"] rc out
    set f [open $tsv]
    set lines [lmap l [split [string trim [read $f]] \n] {expr {[string match #* $l] ? [continue] : $l}}]
    close $f
    set cols [split [lindex $lines 0] \t]
    set need {net cell stage polarity region tp_ps dt_ps width_in_ps width_ps}
    list $rc [expr {[llength [lmap c $need {expr {$c in $cols ? $c : [continue]}}]] == [llength $need]}] [expr {[llength $lines] - 1}]
} -result {0 1 21}

test set-bad-net {an unknown site net is named} -body {
    catch {propagate_set -verilog [file join $::set_cases set_reconv_R.v] -top set_reconv_R -corner TT -site nosuch -width 30 -polarity rise} m
    set m
} -match glob -result {*SWEPT-NET-12: net nosuch is not in module set_reconv_R*}

test set-bad-cone {a site with no fanout cone} -body {
    catch {propagate_set -verilog [file join $::set_cases set_reconv_R.v] -top set_reconv_R -corner TT -site o1 -strike finfet7 -charge 5 -values {a 0}} m
    set m
} -match glob -result {*SWEPT-SUR-10: site o1 has no fanout cone*}

test set-bad-cell {a cell that is not in the kit} -body {
    set v [file join $::set_dir bad.v]
    ::swept::write_text $v "module bad (a, y); input a; output y; FOOx1_ASAP7_75t_R u1 (.A(a), .Y(y)); endmodule\n"
    catch {propagate_set -verilog $v -top bad -corner TT -site a -width 30 -polarity rise} m
    set m
} -match glob -result {*SWEPT-NET-3: cell FOOx1_ASAP7_75t_R is not in the kit*}

test set-bad-polarity {a rise pulse on an input held at 1} -body {
    catch {propagate_set -verilog [file join $::set_cases set_noninv_R.v] -top set_noninv_R -corner TT -site a -width 30 -polarity rise -values {a 1 b 0}} m
    set m
} -match glob -result {*SWEPT-SUR-9: site a is held at 1: a rise pulse (0->1->0) cannot start there*}

test set-bad-values {a free primary input without a DC value} -body {
    catch {propagate_set -verilog [file join $::set_cases set_noninv_R.v] -top set_noninv_R -corner TT -site a -width 30 -polarity rise} m
    set m
} -match glob -result {*SWEPT-NET-14: primary input b of set_noninv_R has no DC value*}

test set-bad-args {-width without -polarity, both -width and -strike} -body {
    set v [file join $::set_cases set_noninv_R.v]
    list [catch {propagate_set -verilog $v -top set_noninv_R -site a -width 30} m1] $m1 \
        [catch {propagate_set -verilog $v -top set_noninv_R -site a -width 30 -strike finfet7 -charge 3} m2] $m2
} -match glob -result {1 {*-width needs -polarity*} 1 {*give either -width and -polarity*}}

# The strike decks' reference receiver is SWEPT's, not the user's: with
# only NAND2xp5 defined, char_run -what set characterises INVx1 for the
# receiver, and neither write_lib nor a second char_run picks it up.
test set-receiver-internal {a user who defines NAND2xp5 alone gets NAND2xp5 alone in the Liberty; the edge-model tables name INVx1 as the receiver} -body {
    swept_fresh
    ::swept::setchar::clear
    define_strike finfet7
    define_cell NAND2xp5 -flavour R
    char_run -what set -corners TT
    set lib [file join $::set_dir nand2_only.lib]
    write_lib $lib -corner TT -flavour R
    set f [open $lib]
    set text [read $f]
    close $f
    set setf [file join $::set_dir nand2_only.set]
    ::swept::edgetab::write $setf [::swept::arcs::cell_keys] TT
    set back [::swept::edgetab::read $setf]
    set rcv [lsort -unique [concat {*}[lmap s [dict get $back cells NAND2xp5_ASAP7_75t_R strikes] {dict keys [dict get $s receivers]}]]]
    list [regexp -all {cell \(} $text] [string match *INVx1* $text] [dict keys [dict get $back cells]] $rcv [::swept::arcs::cell_keys]
} -result {1 0 NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R/extracted}

cleanupTests

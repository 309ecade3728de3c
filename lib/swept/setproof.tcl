# SET proof room: runs the surrogate (both models) and the ngspice playback
# of the same netlists on a set of chains, flavours and corners, and reports
# per-stage and whole-chain errors, the regions, filtering disagreements, the
# broadening direction and k.  Used by scripts/set_chains.tcl (reports) and
# tests/set.test (CI sample).
#
# Stimuli of each chain (stated here, chosen from the chain's own first stage):
#   wide    trapezoid at the input, width 6 x tp1, edge 5 ps (10-90 %)
#   narrow  trapezoid at the input, width 2 x tp1, edge 5 ps
#   strike  the default strike at n1 with 3 x its critical charge there
# where tp1 is the first stage's leading-edge delay at that edge and its load.
# Pulse polarity: rise = 0->1->0 at the stimulated net.

namespace eval ::swept::setproof {
    # 0: no strike stimulus and no strike tables (SL at FF: some strike decks
    # at 7-10 qcrit cannot be integrated, UNMET.md leftout-edge-strikes-sl-ff).
    variable with_strikes 1
    variable edge 5.0
    variable wide 6.0
    variable narrow 2.0
    variable strike_ratio 3.0
    variable strike finfet7
}

# Chain nodes in order: in, n1 .. n19, out (the dummies are not chain nodes).
proc ::swept::setproof::chain_nets {nl} {
    set out {}
    foreach n [concat [dict get $nl inputs] [lsort -dictionary [dict keys [dict get $nl nets]]] [dict get $nl outputs]] {
        if {[regexp {^(in|n\d+|out)$} $n] && $n ni $out} { lappend out $n }
    }
    return [lsort -command {apply {{a b} {
        set ka [expr {$a eq "in" ? 0 : ($a eq "out" ? 1000 : [string range $a 1 end])}]
        set kb [expr {$b eq "in" ? 0 : ($b eq "out" ? 1000 : [string range $b 1 end])}]
        expr {$ka - $kb}
    }}} $out]
}

# The stimuli of one chain at one corner (see above).
proc ::swept::setproof::stimuli {nl data} {
    variable edge
    variable wide
    variable narrow
    variable strike_ratio
    variable strike
    set out {}
    foreach pol {rise fall} {
        set dcv [::swept::netlist::dc $nl [dict create in [expr {$pol eq "rise" ? 0 : 1}]]]
        set probe [::swept::surrogate::propagate $nl $dcv $data paper \
            [dict create net in width 1000.0 edge $edge polarity $pol]]
        set tp1 [dict get [lindex $probe 1] tp_ps]
        foreach {tag m} [list wide $wide narrow $narrow] {
            lappend out [dict create stim $tag pol $pol dcv $dcv \
                site [dict create net in width [format %.4g [expr {$m * $tp1}]] edge $edge polarity $pol]]
        }
        # The strike at n1: its state follows from the input's DC value.
        if {!$::swept::setproof::with_strikes} continue
        set inst [lindex [dict get $nl nets n1 driver] 0]
        set sp [::swept::surrogate::strike_pulse $nl $dcv $data $inst $strike 1.0]
        set q [format %.4g [expr {$strike_ratio * [dict get $sp qcrit]}]]
        lappend out [dict create stim strike pol [expr {[dict get $dcv n1] ? "fall" : "rise"}] dcv $dcv \
            site [dict create net n1 strike $strike charge $q]]
    }
    return $out
}

# Run everything.  Returns dict: cases (list), k (dict "fl,corner" -> k fit),
# runs (set decks/ngspice runs), surrogate_us, playback_decks.
proc ::swept::setproof::run {cases_dir flavours corners chains} {
    # The proof measures every stage, those left out of the waveform model
    # too (wave::left_out: their listed misses).
    set was $::swept::wave::measure_left_out
    set ::swept::wave::measure_left_out 1
    set code [catch {Run $cases_dir $flavours $corners $chains} res opts]
    set ::swept::wave::measure_left_out $was
    return -options $opts $res
}
proc ::swept::setproof::Run {cases_dir flavours corners chains} {
    # Characterise every cell of every chain (and k's reference kinds) at
    # every corner in one batch, so that the pool stays full; the per-chain
    # preparation below is then served by the results in memory.
    set keys {}
    foreach fl $flavours {
        foreach ch $chains {
            set nl [::swept::netlist::read [file join $cases_dir chain_${ch}_$fl.v] chain_${ch}_$fl]
            foreach kf [::swept::netlist::cell_kinds $nl] { lappend keys $kf }
        }
        foreach k $::swept::setchar::k_kinds { lappend keys [list $k $fl] }
    }
    set keys [lmap kf [lsort -unique $keys] {
        lassign $kf kind fl
        set key [::swept::arcs::full_name $kind $fl]/extracted
        if {$key ni [::swept::arcs::cell_keys]} { ::swept::arcs::define_cell $kind $fl extracted {} }
        set key
    }]
    ::swept::arcs::char_run $corners $keys
    set strikes [expr {$::swept::setproof::with_strikes ? [list $::swept::setproof::strike] : {}}]
    ::swept::setchar::char_run $corners $strikes $keys
    set cases {}
    set jobs {}
    set kfits [dict create]
    set us 0
    set wus 0
    set st0 [::swept::runner::stats]
    foreach fl $flavours {
        foreach corner $corners {
            foreach ch $chains {
                set file [file join $cases_dir chain_${ch}_$fl.v]
                set nl [::swept::netlist::read $file chain_${ch}_$fl]
                set data [::swept::surrogate::prepare $nl $corner $strikes]
                dict set kfits $fl,$corner [dict get $data $fl set k]
                foreach s [stimuli $nl $data] {
                    set c [dict create chain $ch flavour $fl corner $corner \
                        vdd [dict get [::swept::kit::corner $corner] vdd] stim [dict get $s stim] pol [dict get $s pol] \
                        site [dict get $s site] nets [chain_nets $nl] nl $nl data $data]
                    foreach model $::swept::surrogate::models {
                        # (the waveform model runs all cases of a corner at once, below)
                        if {$model eq "waveform"} continue
                        set t [clock microseconds]
                        set rows [::swept::surrogate::propagate $nl [dict get $s dcv] $data $model [dict get $s site]]
                        incr us [expr {[clock microseconds] - $t}]
                        dict set c rows_$model $rows
                    }
                    set job [::swept::cone::job $nl [dict get $s dcv] [dict get $s site] $corner $data]
                    dict set c job $job
                    dict set c dcv [dict get $s dcv]
                    lappend jobs $job
                    lappend cases $c
                }
            }
        }
    }
    # The waveform model: every case of a corner in one csmsim run, after one
    # pool of stage-table decks.
    set wdecks [::swept::runner::stats]
    set byc [dict create]
    set i 0
    foreach c $cases {
        dict lappend byc [dict get $c corner] $i
        incr i
    }
    # (every corner's stage tables in one pool first)
    set pairs {}
    dict for {corner idxs} $byc {
        lappend pairs {*}[::swept::wave::need [lmap i $idxs {
            set c [lindex $cases $i]
            list [dict get $c nl] [dict get $c dcv] [dict get $c site]
        }] $corner]
    }
    ::swept::csm::char_pairs $pairs
    dict for {corner idxs} $byc {
        set wc [lmap i $idxs {
            set c [lindex $cases $i]
            list [dict get $c nl] [dict get $c dcv] [dict get $c site] [dict get $c data]
        }]
        set t [clock microseconds]
        set sims [::swept::wave::simulate $wc $corner {}]
        incr wus [expr {[clock microseconds] - $t}]
        foreach i $idxs sim $sims w $wc {
            set c [lindex $cases $i]
            dict set c rows_waveform [::swept::wave::rows [lindex $w 0] [lindex $w 1] [lindex $w 2] $sim]
            lset cases $i $c
        }
    }
    set st1 [::swept::runner::stats]
    set meas [::swept::runner::run $jobs "SET chain playback"]
    set out {}
    foreach c $cases m $meas {
        dict set c sim [::swept::cone::measured [dict get $c job] $m [dict get $c dcv]]
        dict unset c job
        lappend out $c
    }
    set st2 [::swept::runner::stats]
    return [dict create cases $out k $kfits surrogate_us $us waveform_us $wus playback_decks [llength $jobs] \
        csm_decks [expr {[dict get $st1 decks] - [dict get $wdecks decks]}] \
        char_decks [expr {[dict get $st1 decks] - [dict get $st0 decks]}] \
        char_runs [expr {[dict get $st1 ngspice_runs] - [dict get $st0 ngspice_runs]}] \
        playback_runs [expr {[dict get $st2 ngspice_runs] - [dict get $st1 ngspice_runs]}]]
}

# Rows of one case along the chain: list of dicts net stage cell region
# w_sim w_paper w_transfer.
proc ::swept::setproof::stage_rows {c} {
    set byp [dict create]
    set byt [dict create]
    set byw [dict create]
    foreach r [dict get $c rows_paper] { dict set byp [dict get $r net] $r }
    foreach r [dict get $c rows_transfer] { dict set byt [dict get $r net] $r }
    foreach r [dict get $c rows_waveform] { dict set byw [dict get $r net] $r }
    set out {}
    foreach n [dict get $c nets] {
        if {![dict exists $byp $n]} continue
        set p [dict get $byp $n]
        set t [dict get $byt $n]
        lappend out [dict create net $n stage [dict get $p stage] cell [dict get $p cell] \
            region [dict get $p region] region_transfer [dict get $t region] \
            w_in_paper [dict get $p width_in_ps] w_in_transfer [dict get $t width_in_ps] \
            w_sim [dict get $c sim $n width] w_paper [dict get $p width_ps] w_transfer [dict get $t width_ps] \
            w_waveform [dict get $byw $n width_ps] peak_waveform [dict get $byw $n peak_v]]
    }
    return $out
}

proc ::swept::setproof::chains_tsv {res} {
    set L {}
    lappend L "# SET chains: surrogate (paper model = width_model_ps; SWEPT's transfer model = width_transfer_ps) vs ngspice"
    lappend L "# playback of the same netlist (width_sim_ps); widths at VDD/2 in ps, 0 = filtered.  stimulus: wide/narrow"
    lappend L "# trapezoid at the input (6 / 2 x the first stage's tp, edge 5 ps) or strike (finfet7, 3 x qcrit at n1)."
    lappend L "# width_waveform_ps: the waveform model (per-stage current sources integrated in time); peak_waveform_v its"
    lappend L "# largest excursion of the net from its DC value (V)."
    lappend L [join {chain flavour corner vdd polarity stimulus stage net cell region width_sim_ps width_model_ps width_transfer_ps region_transfer width_waveform_ps peak_waveform_v} \t]
    foreach c [dict get $res cases] {
        foreach r [stage_rows $c] {
            lappend L [join [list [dict get $c chain] [dict get $c flavour] [dict get $c corner] [format %.2f [dict get $c vdd]] \
                [dict get $c pol] [dict get $c stim] [dict get $r stage] [dict get $r net] [dict get $r cell] [dict get $r region] \
                [format %.2f [dict get $r w_sim]] [format %.2f [dict get $r w_paper]] [format %.2f [dict get $r w_transfer]] \
                [dict get $r region_transfer] [format %.2f [dict get $r w_waveform]] [format %.3f [dict get $r peak_waveform]]] \t]
        }
    }
    return "[join $L \n]\n"
}

proc ::swept::setproof::k_tsv {res} {
    set L {}
    lappend L "# k = filter_width / tp over every arc, pulse polarity, edge and load of the SET sweeps of the cells in"
    lappend L "# the chains (spread: 10th..90th percentile); runs = ngspice decks of the filtering-edge searches."
    lappend L "# The paper's k = 1.1 (0.25 um bulk) is for comparison only."
    lappend L [join {flavour corner vdd k spread_lo spread_hi k_min k_max points runs} \t]
    dict for {key k} [dict get $res k] {
        lassign [split $key ,] fl corner
        lappend L [join [list $fl $corner [format %.2f [dict get [::swept::kit::corner $corner] vdd]] \
            [format %.3f [dict get $k k]] [format %.3f [dict get $k lo]] [format %.3f [dict get $k hi]] \
            [format %.3f [dict get $k min]] [format %.3f [dict get $k max]] [format %.0f [dict get $k n]] [format %.0f [dict get $k runs]]] \t]
    }
    return "[join $L \n]\n"
}

# Error figures of one model over a set of cases.  Per stage: error of the
# model's width against the simulated width where both pulses exist; final:
# the chain's last node.  Near the filtering edge (simulated or modelled
# width under NEAR x the stage's tp) errors are counted in ps only.
proc ::swept::setproof::errors {cases model {near 3.0}} {
    set rel {}
    set abs_near {}
    set final {}
    set worst_stage [dict create e 0.0]
    set worst_final [dict create e 0.0]
    set worst_near [dict create e 0.0]
    set filt_model 0
    set filt_sim 0
    set final_miss {}
    set final_both_filtered 0
    set regions [dict create]
    foreach c $cases {
        set rows [dict get $c rows_$model]
        set byn [dict create]
        foreach r $rows { dict set byn [dict get $r net] $r }
        # The stage's tp decides what is near the edge: the model's own; for
        # the waveform model, which has none, the driver's from its delay
        # tables (net_tp: a 5 ps edge, the net's load), defined on every net.
        set tpof [dict create]
        set last ""
        foreach n [dict get $c nets] {
            if {![dict exists $byn $n]} continue
            set r [dict get $byn $n]
            if {[dict get $r region] in {site strike}} continue
            set wm [dict get $r width_ps]
            set ws [dict get $c sim $n width]
            dict incr regions [dict get $r region]
            set tp [dict get $r tp_ps]
            if {$model eq "waveform"} {
                if {![dict exists $tpof $n]} { dict set tpof $n [net_tp [dict get $c nl] [dict get $c data] $n] }
                set tp [dict get $tpof $n]
            }
            set where "[dict get $c chain] [dict get $c flavour] [dict get $c corner] [dict get $c pol] [dict get $c stim] $n"
            if {$wm == 0 && $ws > 0} { incr filt_model; set last [list $wm $ws $where $tp]; continue }
            if {$ws == 0 && $wm > 0} { incr filt_sim; set last [list $wm $ws $where $tp]; continue }
            if {$ws == 0 && $wm == 0} { set last [list 0 0 $where $tp]; continue }
            if {[string is double -strict $tp] && min($ws, $wm) < $near * $tp} {
                lappend abs_near [expr {abs($wm - $ws)}]
                if {abs($wm - $ws) > abs([dict get $worst_near e])} {
                    set worst_near [dict create e [expr {$wm - $ws}] where $where model $wm sim $ws]
                }
            } else {
                set e [expr {($wm - $ws) / $ws}]
                lappend rel [expr {abs($e)}]
                if {abs($e) > abs([dict get $worst_stage e])} {
                    set worst_stage [dict create e $e where $where model $wm sim $ws]
                }
            }
            set last [list $wm $ws $where $tp]
        }
        # The chain's last node: both filtered agrees; one filtered and the
        # other not is a miss of the whole chain (counted apart).
        lassign $last wm ws where
        if {$ws > 0 && $wm > 0} {
            set e [expr {($wm - $ws) / $ws}]
            lappend final [expr {abs($e)}]
            if {abs($e) > abs([dict get $worst_final e])} {
                set worst_final [dict create e $e where $where model $wm sim $ws]
            }
        } elseif {$ws > 0 || $wm > 0} {
            lappend final_miss "$where: model [format %.2f $wm] ps, ngspice [format %.2f $ws] ps"
        } else {
            incr final_both_filtered
        }
    }
    return [dict create n_rel [llength $rel] median [::swept::report::median $rel] worst_stage $worst_stage \
        n_near [llength $abs_near] median_near [::swept::report::median $abs_near] worst_near $worst_near \
        n_final [llength $final] median_final [::swept::report::median $final] worst_final $worst_final \
        filtered_by_model_only $filt_model filtered_in_sim_only $filt_sim regions $regions \
        final_over_10 [llength [lmap f $final {expr {$f > 0.10 ? 1 : [continue]}}]] \
        final_miss $final_miss final_both_filtered $final_both_filtered n_cases [llength $cases]]
}

# Stage-local errors: each chain stage evaluated by the model with the
# pulse ngspice measured at its input (its width; the model's edge slews
# there), against ngspice's output.  This is the model's own error per stage,
# without the errors of the stages before it.  Returns dict: n, median,
# worst (relative, output >= 3 tp), n_near, median_near, worst_near (ps),
# filt_model (ngspice passes, the model filters), filt_sim (the reverse).
proc ::swept::setproof::local_errors {cases model {near 3.0}} {
    set rel {}
    set nearl {}
    set worst [dict create e 0.0 where ""]
    set worst_near [dict create e 0.0 where ""]
    set fm 0
    set fs 0
    foreach c $cases {
        set nl [dict get $c nl]
        set byn [dict create]
        foreach r [dict get $c rows_$model] { dict set byn [dict get $r net] $r }
        set nets [dict get $c nets]
        set start [lsearch $nets [dict get $c site net]]
        for {set i [expr {$start + 1}]} {$i < [llength $nets]} {incr i} {
            set in [lindex $nets [expr {$i - 1}]]
            set out [lindex $nets $i]
            set wi [dict get $c sim $in width]
            set wo [dict get $c sim $out width]
            if {$wi <= 0} continue
            # Slews at the input: the model's where it carried a pulse there.
            set r [dict get $byn $in]
            if {![dict exists $r s_lead_ps]} continue
            set pulses [dict create $in [list [dict create t_lead 0.0 s_lead [dict get $r s_lead_ps] \
                t_trail $wi s_trail [dict get $r s_trail_ps]]]]
            set inst [lindex [dict get $nl nets $out driver] 0]
            set o [lindex [::swept::surrogate::gate $nl [dict get $c dcv] [dict get $c data] $model $inst $pulses] 0]
            set wm [dict get $o width]
            set where "[dict get $c chain] [dict get $c flavour] [dict get $c corner] [dict get $c pol] [dict get $c stim] $out"
            if {$wm == 0 && $wo > 0} { incr fm; continue }
            if {$wo == 0 && $wm > 0} { incr fs; continue }
            if {$wo == 0} continue
            if {min($wo, $wm) < $near * [dict get $o tp]} {
                lappend nearl [expr {abs($wm - $wo)}]
                if {abs($wm - $wo) > abs([dict get $worst_near e])} {
                    set worst_near [dict create e [expr {$wm - $wo}] where "$where: model [format %.2f $wm], ngspice [format %.2f $wo] ps from [format %.2f $wi] ps"]
                }
            } else {
                set e [expr {($wm - $wo) / $wo}]
                lappend rel [expr {abs($e)}]
                if {abs($e) > abs([dict get $worst e])} {
                    set worst [dict create e $e where "$where: model [format %.2f $wm], ngspice [format %.2f $wo] ps from [format %.2f $wi] ps"]
                }
            }
        }
    }
    return [dict create n [llength $rel] median [::swept::report::median $rel] worst $worst \
        n_near [llength $nearl] median_near [::swept::report::median $nearl] worst_near $worst_near filt_model $fm filt_sim $fs]
}

# Broadening direction of the Load3 chains: sign of (final - first stage
# width) in the model and in ngspice.  Returns {agree disagree list}.
proc ::swept::setproof::direction {cases model} {
    set agree 0
    set bad {}
    foreach c $cases {
        if {![string match *_l3 [dict get $c chain]] || [dict get $c stim] ne "wide"} continue
        set rows [dict get $c rows_$model]
        set nets [dict get $c nets]
        set first [lindex $nets 1]
        set lastn [lindex $nets end]
        set byn [dict create]
        foreach r $rows { dict set byn [dict get $r net] $r }
        set m [expr {[dict get $byn $lastn width_ps] - [dict get $byn $first width_ps]}]
        set s [expr {[dict get $c sim $lastn width] - [dict get $c sim $first width]}]
        if {($m > 0) == ($s > 0)} { incr agree } else {
            lappend bad "[dict get $c chain] [dict get $c flavour] [dict get $c corner] [dict get $c pol]: model [format %+.2f $m] ps, ngspice [format %+.2f $s] ps"
        }
    }
    return [list $agree [llength $bad] $bad]
}

proc ::swept::setproof::summary {res} {
    set cases [dict get $res cases]
    set L {}
    if {!$::swept::setproof::with_strikes} {
        lappend L "(trapezoids only: no strike stimulus and no strike tables here; UNMET.md leftout-edge-strikes-sl-ff)"
    }
    lappend L "SET chains: [llength $cases] cases ([dict get $res playback_decks] ngspice playback decks),\
[dict get $res char_decks] characterisation decks ([dict get $res char_runs] run now, [dict get $res csm_decks] of them stage-table decks of the waveform model);\
edge models [format %.1f [expr {[dict get $res surrogate_us] / 1000.0}]] ms for all cases, waveform model [format %.1f [expr {[dict get $res waveform_us] / 1000.0}]] ms"
    # The waveform model is judged on the chains through no stage it leaves
    # out (wave::left_out); the others are measured and reported apart.
    set covered {}
    set out {}
    foreach c $cases {
        set site [dict get $c site]
        if {[dict exists $c dcv] && [::swept::wave::left_out_of [dict get $c nl] [dict get $c dcv] $site [dict get $c corner]] ne ""} {
            lappend out $c
        } else {
            lappend covered $c
        }
    }
    set blocks {}
    foreach model $::swept::surrogate::models {
        if {$model eq "waveform"} {
            lappend blocks [list $model "model $model:" $covered]
            if {[llength $out]} {
                lappend blocks [list $model "model waveform, chains through a stage it leaves out (UNMET.md), measured: [llength $out] cases" $out]
            }
        } else {
            lappend blocks [list $model "model $model:" $cases]
        }
    }
    foreach blk $blocks {
        lassign $blk model title bcases
        if {![llength $bcases]} {
            lappend L "$title"
            lappend L "  no chain here switches only stages the model covers (0 cases): every chain is in the block below"
            continue
        }
        set e [errors $bcases $model]
        lappend L $title
        lappend L [format "  per stage (both widths >= 3 tp): %d points, median |error| %.1f %%, worst %+.1f %% (%s: model %.2f ps, ngspice %.2f ps)" \
            [dict get $e n_rel] [expr {100 * [dict get $e median]}] [expr {100 * [dict get $e worst_stage e]}] \
            [dict get $e worst_stage where] [dict get $e worst_stage model] [dict get $e worst_stage sim]]
        if {[dict get $e n_near]} {
            lappend L [format "  near the filtering edge (a width < 3 tp): %d points, median |error| %.2f ps, worst %+.2f ps (%s)" \
                [dict get $e n_near] [dict get $e median_near] [dict get $e worst_near e] [dict get $e worst_near where]]
        }
        lappend L [format "  final width (%d chains): %d with a pulse in both, median |error| %.1f %%, worst %+.1f %% (%s), %d over 10 %%;\
%d filtered in both; %d filtered in one only" \
            [dict get $e n_cases] [dict get $e n_final] [expr {100 * [dict get $e median_final]}] [expr {100 * [dict get $e worst_final e]}] \
            [dict get $e worst_final where] [dict get $e final_over_10] [dict get $e final_both_filtered] [llength [dict get $e final_miss]]]
        foreach m [dict get $e final_miss] { lappend L "    filtered in one only: $m" }
        lappend L "  filtered by the model but alive in ngspice: [dict get $e filtered_by_model_only] stage(s); filtered in ngspice but alive in the model: [dict get $e filtered_in_sim_only]"
        lappend L "  paper regions of the stages: [join [lmap {k v} [dict get $e regions] {string cat $k " " $v}] {, }]"
        if {$model eq "waveform"} {
            lappend L "  (stage-local errors: not for the waveform model, which carries the waveform between stages, not a width)"
            lassign [direction $bcases $model] ag dis bad
            lappend L "  Load3 broadening direction (wide pulses): $ag agree with ngspice, $dis disagree[expr {$dis ? ": [join $bad {; }]" : ""}]"
            continue
        }
        set le [local_errors $bcases $model]
        lappend L [format "  stage-local (each stage fed the pulse ngspice measured at its input): %d points, median |error| %.1f %%, worst %+.1f %% (%s)" \
            [dict get $le n] [expr {100 * [dict get $le median]}] [expr {100 * [dict get $le worst e]}] [dict get $le worst where]]
        lappend L [format "    near the edge: %d points, median |error| %.2f ps, worst %+.2f ps (%s); filtered by the model only: %d, by ngspice only: %d" \
            [dict get $le n_near] [dict get $le median_near] [dict get $le worst_near e] [dict get $le worst_near where] \
            [dict get $le filt_model] [dict get $le filt_sim]]
        lassign [direction $bcases $model] ag dis bad
        lappend L "  Load3 broadening direction (wide pulses): $ag agree with ngspice, $dis disagree[expr {$dis ? ": [join $bad {; }]" : ""}]"
    }
    return "[join $L \n]\n"
}

# Picture: simulated and modelled width along one broadening and one
# attenuating chain (wide pulses of the first flavour and corner that has
# both), gnuplot PNG.
proc ::swept::setproof::plot {res png} {
    if {[auto_execok gnuplot] eq ""} {
        ::swept::fail REP-4 "gnuplot is not installed (make deps installs gnuplot-nox)"
    }
    set pick {}
    foreach want {broadening attenuating} {
        foreach c [dict get $res cases] {
            if {[dict get $c stim] ne "wide" || ![string match *_l3 [dict get $c chain]]} continue
            set rows [stage_rows $c]
            set d [expr {[dict get [lindex $rows end] w_sim] - [dict get [lindex $rows 1] w_sim]}]
            if {($want eq "broadening") == ($d > 0) && [dict get [lindex $rows end] w_sim] > 0} {
                lappend pick $want $c
                break
            }
        }
    }
    if {[llength $pick] != 4} { ::swept::fail SET-14 "no broadening and attenuating pair of chains to plot" }
    # And a narrow pulse (2 tp) that ngspice filters on the way: near the
    # filtering edge, where the edge models keep it alive.
    foreach c [dict get $res cases] {
        if {[dict get $c stim] ne "narrow"} continue
        set rows [stage_rows $c]
        if {[dict get [lindex $rows end] w_sim] == 0 && [dict get [lindex $rows end] w_transfer] > 0} {
            lappend pick "narrow pulse" $c
            break
        }
    }
    file mkdir [file dirname $png]
    set base [file rootname $png]
    set gp $base.gp
    set L [list "set terminal pngcairo size [expr {450 * [llength $pick] / 2}],380 noenhanced" "set output '$png'" "set multiplot layout 1,[expr {[llength $pick] / 2}]" \
        "set grid" "set xlabel 'stage'" "set ylabel 'pulse width at VDD/2 (ps)'" "set key left top"]
    set i 0
    foreach {want c} $pick {
        set dat $base.$i.dat
        set f [open $dat w]
        foreach r [stage_rows $c] {
            puts $f "[dict get $r stage] [dict get $r w_sim] [dict get $r w_paper] [dict get $r w_transfer] [dict get $r w_waveform]"
        }
        close $f
        lappend L "set title '$want: [dict get $c chain] [dict get $c flavour] [dict get $c corner] [dict get $c pol] pulse'"
        lappend L "plot '$dat' using 1:2 with linespoints pt 7 lw 2 title 'ngspice', '$dat' using 1:3 with lines lw 2 title 'paper model', '$dat' using 1:4 with lines lw 2 dt 2 title 'transfer model', '$dat' using 1:5 with points pt 6 ps 1.5 title 'waveform model'"
        incr i
    }
    lappend L "unset multiplot"
    set f [open $gp w]
    puts $f [join $L \n]
    close $f
    if {[catch {exec gnuplot $gp 2>@1} err]} {
        ::swept::fail REP-4 "gnuplot failed on $gp: $err"
    }
    file delete $gp {*}[glob -nocomplain $base.\[0-9\].dat]
    return $png
}

# Bench: the surrogate (the transfer model, every stage of every case, REPEAT
# times; the waveform model, all cases in one integrator run) against ngspice
# playing back the same chains, each timed on one core, one after the other
# (cache bypassed: the decks run in a scratch folder).  Returns dict: cases,
# surrogate_s (per evaluation of all cases), ngspice_s, ratio, stages,
# waveform_s, waveform_ratio.
proc ::swept::setproof::bench {cases_dir flavour corner chains {repeat 20}} {
    set items {}
    foreach ch $chains {
        set nl [::swept::netlist::read [file join $cases_dir chain_${ch}_$flavour.v] chain_${ch}_$flavour]
        set data [::swept::surrogate::prepare $nl $corner [list $::swept::setproof::strike]]
        foreach s [stimuli $nl $data] { lappend items [list $nl $data $s] }
    }
    set stages 0
    set t0 [clock microseconds]
    for {set i 0} {$i < $repeat} {incr i} {
        foreach it $items {
            lassign $it nl data s
            set rows [::swept::surrogate::propagate $nl [dict get $s dcv] $data transfer [dict get $s site]]
            if {$i == 0} { incr stages [expr {[llength $rows] - 1}] }
        }
    }
    set sur [expr {([clock microseconds] - $t0) / 1e6 / $repeat}]
    # The waveform model: every case in one csmsim run (stage tables
    # characterised before the clock starts; the first run formats them).
    set wc [lmap it $items {
        lassign $it nl data s
        list $nl [dict get $s dcv] [dict get $s site] $data
    }]
    ::swept::wave::prepare $wc $corner
    ::swept::wave::simulate $wc $corner {}
    set wrep [expr {max(1, $repeat / 5)}]
    set t0 [clock microseconds]
    for {set i 0} {$i < $wrep} {incr i} { ::swept::wave::simulate $wc $corner {} }
    set wav [expr {([clock microseconds] - $t0) / 1e6 / $wrep}]
    set t0 [clock microseconds]
    foreach it $items {
        lassign $it nl data s
        set job [::swept::cone::job $nl [dict get $s dcv] [dict get $s site] $corner $data]
        set dir [::swept::kit::work bench [pid]]
        file delete -force $dir
        file mkdir $dir
        ::swept::write_text [file join $dir deck.sp] [dict get $job text]
        ::swept::write_text [file join $dir .spiceinit] [::swept::runner::spiceinit_text]
        catch {exec sh -c "cd $dir && ngspice -b -o log deck.sp >/dev/null 2>&1"}
        file delete -force $dir
    }
    set sp [expr {([clock microseconds] - $t0) / 1e6}]
    return [dict create cases [llength $items] stages $stages surrogate_s $sur ngspice_s $sp ratio [expr {$sp / $sur}] \
        waveform_s $wav waveform_ratio [expr {$sp / $wav}]]
}

# --- strikes: the waveform model at a struck node and its readers ---------------------------

# Strikes into the struck nodes SITES of the netlist FILE (top TOP, input a
# holding them high with 0 and low with 1), at RATIOS x the node's critical
# charge (the model's own, at that node), in the waveform model and in
# ngspice playback of the same netlist.  Ratios past the model's proven range
# (::swept::wave::proven), which propagate_set refuses (WAVE-8), are measured
# too: the proof turns the refusal off (::swept::wave::measure_beyond) for
# its own runs.  Returns a list of dicts: site state ratio q net role
# (node|receiver) w_model w_sim peak_model proven (ratio within the range).
proc ::swept::setproof::strikes {file top corner sites ratios states} {
    variable strike
    set nl [::swept::netlist::read $file $top]
    set data [::swept::surrogate::prepare $nl $corner [list $strike] 0]
    set cases {}
    set meta {}
    foreach state $states {
        set dcv [::swept::netlist::dc $nl [dict create a [expr {$state eq "high" ? 0 : 1}]]]
        foreach net $sites {
            set q [dict get [::swept::wave::qcrit $nl $dcv $net $strike $corner $data 0.0] qcrit]
            foreach r $ratios {
                lappend cases [list $nl $dcv [dict create net $net strike $strike charge [format %.5g [expr {$r * $q}]]] $data]
                lappend meta [list $state $net $r $q]
            }
        }
    }
    ::swept::wave::prepare $cases $corner
    set was $::swept::wave::measure_beyond
    set ::swept::wave::measure_beyond 1
    set code [catch {::swept::wave::simulate $cases $corner $data} sims opts]
    set ::swept::wave::measure_beyond $was
    if {$code} { return -options $opts $sims }
    # (8 crossings per net: a node struck at 10 qcrit kicks its readers'
    # outputs through their gate-drain capacitance more than once)
    set jobs [lmap c $cases { ::swept::cone::job [lindex $c 0] [lindex $c 1] [lindex $c 2] $corner $data 8 }]
    set meas [::swept::runner::run $jobs "SET strike playback"]
    set out {}
    foreach c $cases sim $sims j $jobs m $meas md $meta {
        lassign $c nl dcv site
        lassign $md state net r q
        set rows [::swept::wave::rows $nl $dcv $site $sim]
        set ms [::swept::cone::measured $j $m $dcv]
        foreach row $rows {
            set n [dict get $row net]
            lappend out [dict create site $net state $state ratio $r q [dict get $site charge] qcrit $q net $n \
                role [expr {$n eq $net ? "node" : "receiver"}] cell [dict get $row cell] tp [net_tp $nl $data $n] \
                w_model [dict get $row width_ps] w_sim [dict get $ms $n width] peak_model [dict get $row peak_v] \
                proven [expr {$r <= [lindex $::swept::wave::proven 1]}]]
        }
    }
    return $out
}

# Critical charge by the waveform model (struck cell alone, its output
# loaded by a capacitor) against SWEPT's critical-charge search (qcrit room)
# on the same cell, state and loads.  Returns a list of dicts: cell state
# load q_model q_search runs_model runs_search.
proc ::swept::setproof::qcrit_compare {file top corner loads} {
    variable strike
    set nl [::swept::netlist::read $file $top]
    set data [::swept::surrogate::prepare $nl $corner [list $strike] 0]
    set out {}
    set problems {}
    set model {}
    foreach state {high low} {
        set dcv [::swept::netlist::dc $nl [dict create a [expr {$state eq "high" ? 0 : 1}]]]
        dict for {i d} [dict get $nl insts] {
            set key [::swept::arcs::full_name [dict get $d type] [dict get $d flavour]]/extracted
            set cell [::swept::arcs::cell $key]
            set side [dict create]
            foreach p [dict get $d inputs] { dict set side $p [dict get $dcv [dict get $d pins $p]] }
            foreach p [::swept::qcrit::problems $cell $corner $strike $loads] {
                if {[dict get $p side] ne $side} continue
                lappend problems $p
                set w [::swept::wave::qcrit $nl $dcv [dict get $d out_net] $strike $corner $data [dict get $p load]]
                lappend model $w
            }
        }
    }
    set found [::swept::qcrit::search $problems "qcrit (search) vs the waveform model"]
    foreach p $found w $model {
        lappend out [dict create cell [dict get $p cell name] state [dict get $p state] load [dict get $p load] \
            q_model [dict get $w qcrit] q_search [expr {[dict get $p qcrit] * 1e15}] runs_model [dict get $w runs] runs_search [dict get $p runs]]
    }
    return $out
}

# A net's tp for the near-edge rule of the strike proof: the mean of its
# driver's cell_rise and cell_fall (first arc of its Liberty) at a 5 ps edge
# and the net's load, as the chains' rule reads the paper model's tp.
proc ::swept::setproof::net_tp {nl data net} {
    variable edge
    set i [lindex [dict get $nl nets $net driver] 0]
    set d [dict get $nl insts $i]
    set arcs [dict get $data [dict get $d flavour] lib [dict get $d type] arcs]
    set arc [lindex [dict values $arcs] 0]
    set c [::swept::surrogate::net_load $nl $data $net rise]
    set a [::swept::surrogate::lookup2 [dict get $arc tables cell_rise] $edge $c]
    set b [::swept::surrogate::lookup2 [dict get $arc tables cell_fall] $edge $c]
    return [expr {($a + $b) / 2.0}]
}

# Errors of strike rows (strikes): where both widths are >= 3 tp, relative;
# below, absolute (ps); a pulse in one only is counted apart.
proc ::swept::setproof::strike_errors {rows {near 3.0}} {
    set rel {}
    set nearl {}
    set worst_rel [dict create e 0.0 where ""]
    set worst_near [dict create e 0.0 where ""]
    set one {}
    set both0 0
    foreach r $rows {
        set wm [dict get $r w_model]
        set ws [dict get $r w_sim]
        set where "[dict get $r site] [dict get $r state] [dict get $r ratio] x qcrit ([format %.3g [dict get $r q]] fC) [dict get $r net] ([dict get $r role]): model [format %.2f $wm] ps, ngspice [format %.2f $ws] ps"
        if {$wm == 0 && $ws == 0} { incr both0; continue }
        if {$wm == 0 || $ws == 0} { lappend one $where; continue }
        if {min($wm, $ws) < $near * [dict get $r tp]} {
            set e [expr {$wm - $ws}]
            lappend nearl [expr {abs($e)}]
            if {abs($e) > abs([dict get $worst_near e])} { set worst_near [dict create e $e where $where] }
        } else {
            set e [expr {($wm - $ws) / $ws}]
            lappend rel [expr {abs($e)}]
            if {abs($e) > abs([dict get $worst_rel e])} { set worst_rel [dict create e $e where $where] }
        }
    }
    return [dict create n [expr {[llength $rel] + [llength $nearl]}] n_rel [llength $rel] n_near [llength $nearl] \
        median_rel [::swept::report::median $rel] worst_rel [expr {abs([dict get $worst_rel e])}] worst_rel_at [dict get $worst_rel where] \
        median_near [::swept::report::median $nearl] worst_near [expr {abs([dict get $worst_near e])}] worst_near_at [dict get $worst_near where] \
        one_only [llength $one] one_only_at $one both_filtered $both0]
}

proc ::swept::setproof::strike_summary {e} {
    set L {}
    lappend L [format "strikes, waveform model vs ngspice: %d widths (%d >= 3 tp: median %.2f %%, worst %.2f %% at %s)" \
        [dict get $e n] [dict get $e n_rel] [expr {100 * [dict get $e median_rel]}] [expr {100 * [dict get $e worst_rel]}] [dict get $e worst_rel_at]]
    lappend L [format "  near the edge (< 3 tp): %d widths, median %.2f ps, worst %.2f ps at %s" \
        [dict get $e n_near] [dict get $e median_near] [dict get $e worst_near] [dict get $e worst_near_at]]
    lappend L "  a pulse in one only: [dict get $e one_only][expr {[dict get $e one_only] ? " ([join [lrange [dict get $e one_only_at] 0 4] {; }])" : ""}]; filtered in both: [dict get $e both_filtered]"
    return [join $L \n]
}

# Proposed for tests/set.test (or a file of its own): a cell that filters no
# pulse.  Run alone: tclsh allpass.test
source [file join [file dirname [info script]] common.tcl]

# The search room: a search whose every try passes is an error by default and
# x 0 with all_pass_ok; one that never passes stays an error either way.  The
# runner is replaced by a margin function of x, so no ngspice runs.
test search-all-pass-ok {search: all_pass_ok turns "passes at every x down to x_min" into x 0; never passing stays an error} -setup {
    rename ::swept::runner::run ::swept::runner::run_real
    proc ::swept::runner::run {jobs label} { lmap j $jobs {dict create x $j} }
    proc t_margin {level p job meas} { expr {$level eq "always" ? 1.0 : ($level eq "never" ? -1.0 : [dict get $meas x] - $level)} }
} -body {
    set base [dict create job {apply {{p x} {return $x}}} first {apply {{p} {return 10.0}}} what {apply {{p} {return "t"}}} \
        x_min 0.01 x_max 1000 code T-1]
    set out {}
    foreach {level ok} {always 0 always 1 never 1 3.0 1 3.0 0} {
        set cfg [dict merge $base [dict create margin [list t_margin $level] all_pass_ok $ok]]
        if {[catch {lindex [::swept::search::run [list p] $cfg] 0} r]} {
            lappend out [list $level $ok error [string match "*no bracket*" $r]]
        } else {
            lappend out [list $level $ok [format %.3g [dict get $r x]] [format %.3g [dict get $r x_lo]] \
                [dict exists $r all_pass] [expr {[dict exists $r x_pass] && [dict get $r x_pass] >= 0.01 && [dict get $r x_pass] < 0.04}] \
                [expr {[dict get $r job] == ([dict exists $r x_pass] ? [dict get $r x_pass] : [dict get $r x])}]]
        }
    }
    set out
} -cleanup {
    rename ::swept::runner::run {}
    rename ::swept::runner::run_real ::swept::runner::run
    rename t_margin {}
} -result {{always 0 error 1} {always 1 0 0 1 1 1} {never 1 error 1} {3.0 1 3.01 2.99 0 0 1} {3.0 0 3.01 2.99 0 0 1}}

# NAND3xp33 C and NOR3xp33 A in SL at FF, a rise pulse with an 80 ps edge at
# 0.25x load: the output crosses VDD/2 at every width down to 0.01 ps.  Their
# filtering edges and transfer tables (no strike widths: 16 of those decks at
# SL FF fail every solver fallback, see the report), the edge-model tables
# (a comparison) written and read back, and one unloaded NOR3xp33 through the transfer model against ngspice.
proc allpass_sample {} {
    if {[info exists ::allpass_memo]} { return $::allpass_memo }
    swept_fresh
    ::swept::setchar::clear
    define_corner FF -models FF
    set keys {}
    foreach k {NAND3xp33 NOR3xp33} { lappend keys [define_cell $k -flavour SL] }
    char_run -what delay -corners FF
    set problems {}
    foreach key $keys { lappend problems {*}[::swept::setchar::edge_problems $key FF] }
    set points [::swept::setchar::edge_points $problems]
    foreach key $keys {
        set arcs {}
        set ai 0
        foreach arc [::swept::setchar::cell_arcs $key] {
            foreach pol {rise fall} {
                set pts {}
                foreach p $problems pt $points {
                    if {[dict get $p key] eq $key && [dict get $p ai] == $ai && [dict get $p pol] eq $pol} { lappend pts $pt }
                }
                lappend arcs [::swept::setchar::assemble_arc $key FF $arc $pol $pts]
            }
            incr ai
        }
        set ::swept::setchar::results($key,FF) [dict create key $key corner FF slews [::swept::setchar::slews FF] \
            loads [::swept::setchar::loads $key FF] ratios $::swept::setchar::ratios \
            strike_ratios $::swept::setchar::strike_ratios arcs $arcs strikes {}]
    }
    set ::allpass_memo $keys
    return $keys
}

test set-all-pass-tables {SL FF: the points that pass every width are recorded with filter_width 0, a transfer row against tp, and left out of k} -body {
    set keys [allpass_sample]
    set out {}
    set bad {}
    foreach key $keys {
        set r [::swept::setchar::result $key FF]
        foreach a [dict get $r arcs] {
            foreach s [dict get $r slews] wrow [dict get $a wmin] si [lsearch -all [dict get $r slews] *] {
                foreach l [dict get $r loads] w $wrow li [lsearch -all [dict get $r loads] *] {
                    if {$w > 0} continue
                    lappend out [list [dict get [::swept::arcs::cell $key] kind] [dict get $a pin] [dict get $a pol] $s $l]
                    set tr [lmap blk [dict get $a transfer] {lindex $blk $si $li}]
                    set tp [lindex [dict get $a tp] $si $li]
                    set pass [lindex [dict get $a pass] $si $li]
                    set po [lindex [dict get $a pass_out] $si $li]
                    if {[lindex [dict get $a base] $si $li] != $tp} { lappend bad "base not tp" }
                    if {!($pass >= 0.01 && $pass < 0.04)} { lappend bad "pass width $pass" }
                    if {!($po > 0 && $po < [lindex $tr 0])} { lappend bad "pass output $po vs [lindex $tr 0]" }
                    foreach x [lrange $tr 0 end-1] y [lrange $tr 1 end] { if {$y <= $x} { lappend bad "transfer $x -> $y" } }
                    if {[lindex [dict get $a k] $si $li] != 0} { lappend bad "k not 0" }
                }
            }
            # Where wmin > 0 the base is wmin itself.
            foreach wrow [dict get $a wmin] brow [expr {[dict exists $a base] ? [dict get $a base] : [dict get $a wmin]}] {
                foreach w $wrow b $brow { if {$w > 0 && $b != $w} { lappend bad "base $b for wmin $w" } }
            }
        }
    }
    set kf [::swept::setchar::k_fit [lmap key $keys {::swept::setchar::result $key FF}]]
    list $out $bad [dict get $kf all_pass] [dict get $kf n] [expr {[dict get $kf min] > 0}]
} -result {{{NAND3xp33 C rise 80 0.152} {NOR3xp33 A rise 80 0.152}} {} 2 238 1}

test set-all-pass-roundtrip {SL FF: the edge-model tables (a comparison) written and read back round-trip filter_width 0 and the transfer_base / pass tables; an arc without a zero reads base = filter_width} -body {
    set keys [allpass_sample]
    set f [file join $::swept_tmp swept_edge_set_SL_FF.set]
    ::swept::edgetab::write $f $keys FF
    set back [::swept::edgetab::read $f]
    set n 0
    set bad {}
    set with 0
    foreach key $keys {
        set r [::swept::setchar::result $key FF]
        set b [dict get $back cells [dict get [::swept::arcs::cell $key] name]]
        foreach a [dict get $r arcs] ba [dict get $b arcs] {
            set names {wmin tp dt k transfer}
            if {[dict exists $a pass_out]} {
                incr with
                lappend names base pass pass_out
            } elseif {[dict get $ba base] ne [dict get $ba wmin] || [dict exists $ba pass]} {
                lappend bad "[dict get $a pin] [dict get $a pol]: base is not filter_width"
            }
            foreach k $names {
                foreach x [concat {*}[concat {*}[dict get $a $k]]] y [concat {*}[concat {*}[dict get $ba $k]]] {
                    incr n
                    if {abs($x - $y) > 1e-5 * max(abs($x), 1e-3)} { lappend bad "[dict get $a pin] $k: $x vs $y" }
                }
            }
        }
    }
    list [expr {$n > 2000}] $with [lrange $bad 0 3] [dict get $back k all_pass]
} -result {1 2 {} 2}

# The paper model (a comparison) filters below k tp, with tp read from the
# delay tables: on the kit's grid it filtered the 0.5 and 2 ps pulses; on
# the tables as SWEPT writes them now (refined where the kit's grid bends)
# it filters the 0.5 ps pulse and passes 2 ps (15.10 ps; ngspice 13.28 ps),
# measured 2026-12-17.
test set-all-pass-surrogate {SL FF: an unloaded NOR3xp33 read on A with an 80 ps edge: the transfer model never filters, within 20 % of ngspice; the paper model filters the narrowest} -body {
    set keys [allpass_sample]
    set lib [file join $::swept_tmp swept_SL_FF.lib]
    set set [file join $::swept_tmp swept_edge_set_SL_FF_2.set]
    ::swept::libwrite::write $lib $keys FF
    ::swept::edgetab::write $set $keys FF
    set data [::swept::surrogate::load [dict create SL [list $lib $set]]]
    dict set data SL corner FF
    set v [::tcltest::makeFile "module ap (in, out);\n  input in;\n  output out;\n  NOR3xp33_ASAP7_75t_SL u1 (.A(in), .B(1'b0), .C(1'b0), .Y(out));\nendmodule\n" ap_nor3.v $::swept_tmp]
    set nl [::swept::netlist::read $v ap]
    set dcv [::swept::netlist::dc $nl [dict create in 0]]
    set out {}
    foreach w {0.5 2 5} {
        set site [dict create net in width $w edge 80.0 polarity rise]
        set job [::swept::cone::job $nl $dcv $site FF $data]
        set ws [dict get [::swept::cone::measured $job [lindex [::swept::runner::run [list $job] "all-pass playback"] 0] $dcv] out width]
        set wt [dict get [lindex [::swept::surrogate::propagate $nl $dcv $data transfer $site] 1] width_ps]
        set wp [dict get [lindex [::swept::surrogate::propagate $nl $dcv $data paper $site] 1] width_ps]
        puts [format "all-pass NOR3xp33 SL FF, edge 80 ps, width %.1f ps: transfer %.2f, paper %.2f, ngspice %.2f ps" $w $wt $wp $ws]
        lappend out [list $w [expr {$ws > 0 && $wt > 0 && abs($wt - $ws) <= 0.2 * $ws}] [expr {$wp == 0}]]
    }
    set out
} -result {{0.5 1 1} {2 1 0} {5 1 0}}

cleanupTests

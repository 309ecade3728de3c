# Milestone 3: SET-aware effective setup.  report_set_setup on a cone that
# feeds a flop (struck at three sites, the widest pulse at D against ngspice
# of the whole cone with the flop as the load) and on an 8-bit accumulator
# synthesised by Yosys onto SWEPT's own library.  The CI sample: R at TT, the
# cells of set.test and the flop on seq.test's stated subset of its grid.
source [file join [file dirname [info script]] common.tcl]

set ::ss_dir [file join $::swept_tmp setsetup]
file mkdir $::ss_dir
set ::ss_cases [file join $::swept_repo tests cases]

proc ss_sample {} {
    if {[info exists ::ss_memo]} { return $::ss_memo }
    swept_fresh
    ::swept::setchar::clear
    define_strike finfet7
    set keys {}
    foreach k {INVx1 NAND3xp33 NOR3xp33 BUFx2 XOR2xp5 NAND2xp5} { lappend keys [define_cell $k -flavour R] }
    # The flop on seq.test's subset (served by its cache entries).
    lappend keys [define_cell DFFHQNx1 -flavour R -max_slew 40 -max_load 5.76 -max_constraint_slew 20]
    char_run -what set -corners TT
    set ::ss_memo $keys
    return $keys
}
set ::ss_keys [ss_sample]

test setsetup-cone-report {report_set_setup on the cone: one flop, three sites, T_SET, 3 x T_SET; the flop's setup said to be left out (its tables miss the kit), never a number} -body {
    set res [report_set_setup -verilog [file join $::ss_cases set_cone_R.v] -top set_cone_R -corner TT \
        -sites {n1 n4 n6} -charge 5 -file [file join $::ss_dir cone.txt]]
    set f [dict get $res flops ff]
    set f2 [open [file join $::ss_dir cone.txt]]
    set text [read $f2]
    close $f2
    list [dict size [dict get $res flops]] [llength [dict get $res sites]] [expr {[dict get $f t_set] > 0}] \
        [regexp {design: 1 flops, 3 sites, widest T_SET [0-9.]+ ps \(flop ff from n[146]\), effective setup [0-9.]+ ps} $text] \
        [regexp {DFFHQNx1_ASAP7_75t_R: setup not judged, the flop is left out of SWEPT's library \(setup D fall [0-9.]+ %, hold D rise [0-9.]+ %} $text] \
        [regexp {\n(ff)\s+n8\s+[0-9.]+\s+n[146]\s+[0-9.]+\s+left out\n} $text]
} -result {1 3 1 1 1 1}

# Proof 1: the widest pulse at D from each site, surrogate vs ngspice of the
# whole cone (strike site to D, the flop's D pin the load, its clock low).
test setsetup-cone-ngspice {struck at n1, n4 and n6: the pulse at the flop's D against ngspice within 10 % (or 3 ps, the near-edge bound, under 3 tp)} -body {
    set nl [::swept::netlist::read [file join $::ss_cases set_cone_R.v] set_cone_R]
    set state [dict create ff [lindex [dict get [::swept::netlist::cell_info DFFHQNx1_ASAP7_75t_R R] next] 0]]
    set dcv [::swept::netlist::dc $nl {a 0 b 1 clk 0} $state]
    set data [::swept::surrogate::prepare $nl TT finfet7]
    set jobs {}
    set preds {}
    set out {}
    foreach site {n1 n4 n6} {
        set s [dict create net $site strike finfet7 charge 5.0]
        set rows [::swept::surrogate::propagate $nl $dcv $data transfer $s]
        set r [lindex [lmap x $rows {expr {[dict get $x net] eq "n8" ? $x : [continue]}}] 0]
        lappend preds $r
        lappend jobs [::swept::cone::job $nl $dcv $s TT $data]
    }
    set meas [::swept::runner::run $jobs "set_setup cone playback"]
    foreach site {n1 n4 n6} r $preds j $jobs m $meas {
        set sim [dict get [::swept::cone::measured $j $m $dcv] n8 width]
        set wm [dict get $r width_ps]
        set d [expr {$wm - $sim}]
        set near [expr {min($wm, $sim) < 3 * [dict get $r tp_ps]}]
        set ok [expr {$near ? abs($d) <= [::swept::gates::bound chain_near_ps] : abs($d) <= [::swept::gates::bound chain_stage] * $sim}]
        puts [format "struck at %s (5 fC): pulse at D (n8) model %.2f ps, ngspice %.2f ps, %+.2f ps (%+.1f %%)%s" $site $wm $sim $d \
            [expr {100.0 * $d / $sim}] [expr {$ok ? "" : " OUT"}]]
        if {!$ok} { lappend out $site }
    }
    set out
} -result {}

test setsetup-acc8 {report_set_setup on acc8 synthesised by Yosys onto SWEPT's R library (the cells above and the flop): every flop reported, in seconds} -body {
    # Yosys maps the design onto an unjudged scratch copy written by the same
    # writer (GATE 0): write_lib leaves the flop out (UNMET.md
    # leftout-flop-constraints), and dfflibmap needs one; report_set_setup
    # then prepares its own, judged, data (the flop a load, its setup not
    # reported).
    set lib [file join $::ss_dir unjudged_R_TT_set.lib]
    ::swept::libwrite::write $lib $::ss_keys TT 0 0
    set m [::swept::tools::yosys_map $lib [file join $::ss_cases acc8.v] acc8 $::ss_dir]
    if {![dict get $m ok]} { error "yosys: [dict get $m errors] [dict get $m outside] [dict get $m internal]" }
    set t0 [clock milliseconds]
    set res [report_set_setup -verilog [dict get $m netlist] -top acc8 -corner TT -charge 5 -file [file join $::ss_dir acc8.txt]]
    set s [expr {([clock milliseconds] - $t0) / 1000.0}]
    set nsites [llength [dict get $res sites]]
    puts "acc8: [llength [dict get $m cells]] cell types, $nsites sites, [dict size [dict get $res flops]] flops, report in $s s (surrogate [expr {[dict get $res us] / 1e6}] s)"
    list [dict size [dict get $res flops]] [expr {$nsites > 20}] [expr {[dict get $res us] / 1e6 < 10}]
} -result {9 1 1}

test setsetup-acc32 {report_set_setup on a few hundred cells (acc32 synthesised by Yosys onto the same library): every flop reported, in seconds} -body {
    set lib [file join $::ss_dir unjudged_R_TT_set.lib]
    if {![file exists $lib]} { ::swept::libwrite::write $lib $::ss_keys TT 0 0 }
    set m [::swept::tools::yosys_map $lib [file join $::ss_cases acc32.v] acc32 $::ss_dir]
    if {![dict get $m ok]} { error "yosys: [dict get $m errors] [dict get $m outside] [dict get $m internal]" }
    set t0 [clock milliseconds]
    set res [report_set_setup -verilog [dict get $m netlist] -top acc32 -corner TT -charge 5 -file [file join $::ss_dir acc32.txt]]
    set s [expr {([clock milliseconds] - $t0) / 1000.0}]
    set nsites [llength [dict get $res sites]]
    puts "acc32: $nsites sites, [dict size [dict get $res flops]] flops, report in $s s (surrogate [expr {[dict get $res us] / 1e6}] s)"
    list [dict size [dict get $res flops]] [expr {$nsites >= 300}] [expr {$s < 30}]
} -result {33 1 1}

test setsetup-bad {a design without flops, an unknown -state flop} -body {
    list [catch {report_set_setup -verilog [file join $::ss_cases set_reconv_R.v] -top set_reconv_R -corner TT} m1] \
        [string match "*SSU-1*has no flip-flop*" $m1] \
        [catch {report_set_setup -verilog [file join $::ss_cases set_cone_R.v] -top set_cone_R -corner TT -state {nosuch 1}} m2] \
        [string match "*SSU-2*nosuch is not a flop*" $m2]
} -result {1 1 1 1}

cleanupTests

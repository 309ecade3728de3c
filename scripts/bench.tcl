# make bench: ngspice decks per second at 1, 2 and all cores; where a deck's
# wall time goes (process + OSDI + model/netlist set-up vs. operating point vs.
# transient); and whether one ngspice process per arc running many grid
# points beats one deck per point.  Usage: swept scripts/bench.tcl OUT.txt
# Every timed run uses a fresh, empty work folder (no cache hits); all
# temporary folders are deleted at the end.
set out [expr {[llength $argv] ? [lindex $argv 0] : "reports/bench.txt"}]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] swept-bench-[pid]]
file delete -force $tmp
file mkdir $tmp
set nwork 0
proc fresh_work {} {
    global tmp nwork
    set d [file join $tmp work[incr nwork]]
    read_kit -work $d
    return $d
}
proc say {msg} { puts stderr "bench: $msg" }

# --- machine state ---------------------------------------------------------------
proc cpu_busy {secs} {
    # Fraction of all CPUs busy over SECS, from /proc/stat.
    set read {{} {
        set f [open /proc/stat r]; set l [lindex [split [read $f] \n] 0]; close $f
        set v [lrange $l 1 end]
        set idle [expr {[lindex $v 3] + [lindex $v 4]}]
        return [list [tcl::mathop::+ {*}$v] $idle]
    }}
    lassign [apply $read] t0 i0
    after [expr {int($secs * 1000)}]
    lassign [apply $read] t1 i1
    return [expr {1.0 - double($i1 - $i0) / max(1, $t1 - $t0)}]
}
# CPU jiffies: {busy of the whole machine, ours (self + waited-for children)}.
proc snap {} {
    set f [open /proc/stat r]; set l [lindex [split [read $f] \n] 0]; close $f
    set v [lrange $l 1 end]
    set busy [expr {[tcl::mathop::+ {*}$v] - [lindex $v 3] - [lindex $v 4]}]
    set f [open /proc/self/stat r]; set st [read $f]; close $f
    set st [string range $st [string last ")" $st]+2 end]
    set ours [expr {[lindex $st 11] + [lindex $st 12] + [lindex $st 13] + [lindex $st 14]}]
    return [list $busy $ours [clock milliseconds]]
}
# Mean number of CPUs used by other processes since snapshot S (100 jiffies/s).
proc others_since {s} {
    lassign $s b0 o0 t0
    lassign [snap] b1 o1 t1
    return [expr {max(0.0, (($b1 - $b0) - ($o1 - $o0)) / 100.0 / max(0.001, ($t1 - $t0) / 1000.0))}]
}
set during {}
proc note_during {phase v} {
    global during
    if {![dict exists $during $phase] || $v > [dict get $during $phase]} { dict set during $phase $v }
}
proc loadavg {} {
    set f [open /proc/loadavg r]; set l [read $f]; close $f
    return [lrange $l 0 2]
}
# Before a timed phase: wait (up to 5 min) until other processes use < 15 %
# of the machine; record what was seen.
set phase_notes {}
proc quiet {phase} {
    global phase_notes nproc
    set t0 [clock seconds]
    while {[set b [cpu_busy 2]] > 0.15 && [clock seconds] - $t0 < 300} {
        say "machine busy ([format %.0f [expr {$b*100}]] % CPU) before $phase; waiting"
        after 5000
    }
    set v [expr {$b * $nproc}]
    if {![dict exists $phase_notes $phase] || $v > [dict get $phase_notes $phase]} { dict set phase_notes $phase $v }
    return $b
}

set nproc [exec nproc]
set cpu "?"
set f [open /proc/cpuinfo r]
foreach line [split [read $f] \n] {
    if {[regexp {^model name\s*:\s*(.*)$} $line - cpu]} break
}
close $f
set uptime_start [string trim [exec uptime]]

# --- the deck set -----------------------------------------------------------------
# 4 cells (R, extracted), the first measured arc of each, both input edges,
# the full 7x7 slew x load grid of each: 4 x 2 x 49 = 392 delay decks.
fresh_work
define_corner TT -models TT
set cells {INVx1 NAND3xp33 OAI22xp5 XOR2xp5}
set jobs {}
set groups {}   ;# group name -> list of job indices (one cell arc + edge)
foreach kind $cells {
    set key [::swept::arcs::define_cell $kind R extracted {}]
    set cell [::swept::arcs::cell $key]
    set arc {}
    foreach a [dict get $cell arcs] {
        if {![dict get $a default]} { set arc $a; break }
    }
    set g [::swept::arcs::grid $cell TT]
    foreach edge {rise fall} {
        set gname "$kind [dict get $arc pin] $edge"
        foreach slew [dict get $g index_1] {
            foreach load [dict get $g index_2] {
                dict lappend groups $gname [llength $jobs]
                lappend jobs [::swept::arcs::point_job $cell $arc $edge $slew $load TT]
            }
        }
    }
}
set N [llength $jobs]
say "$N decks"

# --- 1. throughput through the production runner ------------------------------
# ROUNDS rounds of jobs = 1, 2, nproc/2, nproc (interleaved, so slow spells of
# the host spread over all settings); the median round is reported.
set rounds [expr {[info exists ::env(BENCH_ROUNDS)] ? $::env(BENCH_ROUNDS) : 3}]
set jobset [lsort -unique -integer [list 1 2 [expr {max(1, $nproc / 2)}] $nproc]]
# Reference without the Tcl runner: the same decks in prepared run folders,
# started by `xargs -P n` (ngspice only: no hashing, no log parsing, no cache).
set xdir [file join $tmp xargs]
file mkdir $xdir
set xlist [file join $tmp xargs.txt]
set fh [open $xlist w]
set i 0
foreach j $jobs {
    set d [file join $xdir [incr i]]
    file mkdir $d
    set f [open [file join $d deck.sp] w]; fconfigure $f -translation lf
    puts -nonewline $f [dict get $j text]; close $f
    set f [open [file join $d .spiceinit] w]; puts -nonewline $f [::swept::runner::spiceinit_text]; close $f
    puts $fh $d
}
close $fh
set xthr {}
set gnupar {}
set thr {}
for {set r 1} {$r <= $rounds} {incr r} {
    foreach n $jobset {
        quiet jobs$n
        set w [fresh_work]
        set keep [expr {$n == 1 && $r == 1}]
        ::swept::runner::configure -jobs $n -keep $keep
        ::swept::runner::reset_stats
        set s0 [snap]
        set t0 [clock microseconds]
        set res [::swept::runner::run $jobs bench-j$n]
        set el [expr {([clock microseconds] - $t0) / 1e6}]
        note_during jobs$n [others_since $s0]
        set st [::swept::runner::stats]
        if {[dict get $st cache_hits] != 0 || [dict get $st ngspice_runs] != $N} {
            error "jobs $n: expected $N ngspice runs and no cache hits, got $st"
        }
        dict lappend thr $n [list $el [expr {[dict get $st seconds] / $N}]]
        say [format "round %d jobs %d: %.1f s, %.1f decks/s" $r $n $el [expr {$N / $el}]]
        quiet xargs$n
        set s0 [snap]
        set t0 [clock microseconds]
        exec xargs -P $n -I@ sh -c {cd @ && exec ngspice -b -o ngspice.log deck.sp >/dev/null 2>&1} < $xlist
        set xel [expr {([clock microseconds] - $t0) / 1e6}]
        note_during xargs$n [others_since $s0]
        dict lappend xthr $n $xel
        if {$n == $nproc} {
            # The runner's other engine (GNU parallel; collects after all ran).
            quiet gnupar$n
            set w [fresh_work]
            ::swept::runner::configure -jobs $n -engine parallel
            set s0 [snap]
            set t0 [clock microseconds]
            ::swept::runner::run $jobs bench-par$n
            lappend gnupar [expr {([clock microseconds] - $t0) / 1e6}]
            note_during gnupar$n [others_since $s0]
            ::swept::runner::configure -engine local
            file delete -force $w
        }
        say [format "round %d xargs -P %d: %.1f s, %.1f decks/s" $r $n $xel [expr {$N / $xel}]]
        if {$keep} {
            set res1 $res
            set work1 $w
        } else {
            file delete -force $w
        }
    }
}
proc median {l} {
    set l [lsort -real $l]
    return [lindex $l [expr {[llength $l] / 2}]]
}
::swept::runner::configure -keep 0

# ngspice's own clocks in the kept logs of the jobs=1 run.
set sum_an 0.0; set sum_el 0.0; set nlog 0
foreach lf [glob [file join $work1 runs * ngspice.log]] {
    set fh [open $lf r]; set t [read $fh]; close $fh
    if {[regexp {Total analysis time \(seconds\) = (\S+)} $t - an] &&
        [regexp {Total elapsed time \(seconds\) = (\S+)} $t - el]} {
        set sum_an [expr {$sum_an + $an}]
        set sum_el [expr {$sum_el + $el}]
        incr nlog
    }
}
if {$nlog != $N} { error "found $nlog of $N logs with ngspice timing lines" }

# --- 2. where a deck's time goes: variants run one at a time --------------------
# A full deck; B the same with .tran and .meas replaced by .op; C the same
# with no analysis at all (parse only); D only an empty circuit (process
# start + .spiceinit with OSDI load); E D plus the .include of the models.
set vdir [file join $tmp variants]
file mkdir $vdir
set fh [open [file join $vdir .spiceinit] w]
puts -nonewline $fh [::swept::runner::spiceinit_text]
close $fh
proc run_deck {dir text {noanalysis 0}} {
    set fh [open [file join $dir deck.sp] w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $text
    close $fh
    set old [pwd]
    cd $dir
    set t0 [clock microseconds]
    set rc [catch {exec ngspice -b -o ngspice.log deck.sp >/dev/null 2>@1} err]
    set w [expr {([clock microseconds] - $t0) / 1e6}]
    cd $old
    set fh [open [file join $dir ngspice.log] r]; set log [read $fh]; close $fh
    # A deck without analysis ends "no simulations run!" with exit 1.
    if {$rc && !($noanalysis && [string match "*no simulations run*" $log])} {
        error "ngspice failed in $dir: $err"
    }
    return [list $w $log]
}
proc variant {text kind} {
    set lines {}
    foreach l [split $text \n] {
        if {[regexp {^\.(tran|meas)} $l]} {
            if {$kind eq "op" && [string match .tran* $l]} { lappend lines .op }
            continue
        }
        lappend lines $l
    }
    return [join $lines \n]
}
set models [::swept::kit::model_file TT]
set empty "* empty\nR1 a 0 1\nV1 a 0 1\n.op\n.end\n"
set withmodels "* models only\n.include \"$models\"\nR1 a 0 1\nV1 a 0 1\n.op\n.end\n"
quiet variants
set s0 [snap]
array set vsum {full 0.0 op 0.0 parse 0.0 empty 0.0 models 0.0}
set op_an 0.0; set full_an 0.0
foreach j $jobs {
    set text [dict get $j text]
    lassign [run_deck $vdir $text] w log
    set vsum(full) [expr {$vsum(full) + $w}]
    regexp {Total analysis time \(seconds\) = (\S+)} $log - an
    set full_an [expr {$full_an + $an}]
    lassign [run_deck $vdir [variant $text op]] w log
    set vsum(op) [expr {$vsum(op) + $w}]
    regexp {Total analysis time \(seconds\) = (\S+)} $log - an
    set op_an [expr {$op_an + $an}]
    lassign [run_deck $vdir [variant $text parse] 1] w log
    set vsum(parse) [expr {$vsum(parse) + $w}]
    lassign [run_deck $vdir $empty] w log
    set vsum(empty) [expr {$vsum(empty) + $w}]
    lassign [run_deck $vdir $withmodels] w log
    set vsum(models) [expr {$vsum(models) + $w}]
}
note_during variants [others_since $s0]
foreach k [array names vsum] { set vmean($k) [expr {$vsum($k) / $N * 1000}] }

# --- 3. amortisation: one ngspice per (cell arc, edge) running its 49 points ---
# The deck keeps the DUT and the .meas lines (autostop still ends each run);
# the input ramp end, the load and q_end's time are .params; a .control block
# does, per point: alterparam, reset, tran (each point's own tstep/tmax).
proc loop_deck {texts} {
    set first [lindex $texts 0]
    set body {}
    foreach l [split $first \n] {
        if {[regexp {^VIN in 0 PWL\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)} $l - a b c d e f]} {
            set l "VIN in 0 PWL($a $b $c $d {tend} $f)"
        } elseif {[regexp {^CLOAD out 0 } $l]} {
            set l "CLOAD out 0 {cl}"
        } elseif {[regexp {^\.meas tran q_end FIND v\(qmeter\) AT=} $l]} {
            set l ".meas tran q_end FIND v(qmeter) AT={tend}"
        } elseif {[string match .tran* $l] || [string trim $l] eq ".end"} {
            continue
        } elseif {[string match .include* $l]} {
            lappend body $l ".param tend=1e-10 cl=1e-15"
            continue
        }
        lappend body $l
    }
    lappend body .control
    set i 0
    foreach t $texts {
        regexp {\nVIN in 0 PWL\(\S+ \S+ \S+ \S+ (\S+) \S+\)} $t - tend
        regexp {\nCLOAD out 0 (\S+)} $t - cl
        regexp {\n(\.tran [^\n]*)} $t - tran
        lappend body "alterparam tend=$tend" "alterparam cl=$cl" reset \
            "echo POINT [incr i]" [string range $tran 1 end]
    }
    lappend body "echo POINT end" .endc .end
    return [join $body \n]\n
}
# Per-point values from a loop log: measurements after each POINT marker.
proc loop_values {log} {
    set out {}
    set cur ""
    foreach line [split $log \n] {
        if {[regexp {^POINT (\S+)} $line - cur]} continue
        if {[string is integer -strict $cur] &&
                [regexp {^([a-z_]+)\s+=\s+(\S+)} $line - n v] && [string is double -strict $v]} {
            dict set out $cur $n $v
        }
    }
    return $out
}
set ldir [file join $tmp loop]
file mkdir $ldir
file copy [file join $vdir .spiceinit] $ldir
quiet loop
set s0 [snap]
set loop_sum 0.0; set point_sum 0.0; set maxdev 0.0
set loop_jobs {}
set lrows {}
dict for {gname idx} $groups {
    set texts [lmap i $idx {dict get [lindex $jobs $i] text}]
    set deck [loop_deck $texts]
    lappend loop_jobs [dict create name "loop $gname" text $deck expect {delay}]
    lassign [run_deck $ldir $deck] wl log
    set vals [loop_values $log]
    # Same numbers as the per-point decks?
    set k 0
    foreach i $idx {
        incr k
        set ref [lindex $res1 $i]
        foreach m {delay transition v_out_initial q_end} {
            set a [dict get $vals $k $m]
            set b [dict get $ref $m]
            if {$m eq "v_out_initial"} {
                set dev [expr {abs($a - $b)}]
            } else {
                set dev [expr {abs($a - $b) / max(abs($b), 1e-30)}]
            }
            if {$m ne "v_out_initial" && $dev > $maxdev} { set maxdev $dev }
        }
    }
    # One deck per point, same points, run one at a time just before.
    set wp 0.0
    foreach t $texts {
        lassign [run_deck $vdir $t] w -
        set wp [expr {$wp + $w}]
    }
    set loop_sum [expr {$loop_sum + $wl}]
    set point_sum [expr {$point_sum + $wp}]
    lappend lrows [format "  %-20s 49 decks %6.2f s   1 loop %6.2f s" $gname $wp $wl]
}
note_during loop [others_since $s0]
# The 8 loop decks through the runner's pool at nproc (fresh work folder).
set lp {}
for {set r 1} {$r <= $rounds} {incr r} {
    quiet loopj$nproc
    set w [fresh_work]
    ::swept::runner::configure -jobs $nproc
    set s0 [snap]
    set t0 [clock microseconds]
    ::swept::runner::run $loop_jobs bench-loop
    lappend lp [expr {([clock microseconds] - $t0) / 1e6}]
    note_during loopj$nproc [others_since $s0]
    file delete -force $w
}
set loop_par [median $lp]
::swept::runner::configure -jobs 0

# --- report -------------------------------------------------------------------------
set uptime_end [string trim [exec uptime]]
set el1 [median [lmap x [dict get $thr 1] {lindex $x 0}]]
set mw1 [lindex [lsort -real -index 0 [dict get $thr 1]] [expr {[llength [dict get $thr 1]] / 2}] 1]
set pre [expr {($sum_el - $sum_an) / $nlog * 1000}]
set an_ms [expr {$sum_an / $nlog * 1000}]
set wall1 [expr {[lindex [dict get $thr 1] 0 1] * 1000}]
set op_an_ms [expr {$op_an / $N * 1000}]
set L {}
lappend L "SWEPT make bench ([clock format [clock seconds] -format {%Y-%m-%d %H:%M %Z}])"
lappend L "machine: $nproc cpus, $cpu; ngspice [::swept::runner::ngspice_version]"
lappend L "load: start \[$uptime_start\]"
lappend L "      end   \[$uptime_end\]"
lappend L "      other processes, max CPUs busy before / during each phase (/proc/stat minus our own jiffies):"
lappend L "      [join [lmap {k v} $during {format "%s %.2f/%.2f" $k [dict get $phase_notes $k] $v}] {, }]"
lappend L "decks: $N delay decks = INVx1 NAND3xp33 OAI22xp5 XOR2xp5 (R, extracted, TT), first arc"
lappend L "       of each, rise+fall, full 7x7 slew x load grid; each run in a fresh work folder (0 cache hits)."
lappend L ""
lappend L "1. Throughput, ::swept::runner::run (one ngspice -b per deck, incl. hashing, run folders, parsing, cache)"
lappend L "   median of $rounds rounds (decks/s range over the rounds); per-deck wall = launch to exit of ngspice"
lappend L "   jobs   wall s   decks/s  (range)        wall per deck ms   speed-up | xargs -P, ngspice only: decks/s"
dict for {n v} $thr {
    set els [lmap x $v {lindex $x 0}]
    set el [median $els]
    set mw [lindex [lsort -real -index 0 $v] [expr {[llength $v] / 2}] 1]
    lappend L [format "   %4d   %6.1f   %7.1f  (%5.1f-%5.1f)   %16.1f   %7.2fx" $n $el [expr {$N / $el}] \
        [expr {$N / [tcl::mathfunc::max {*}$els]}] [expr {$N / [tcl::mathfunc::min {*}$els]}] [expr {$mw * 1000}] [expr {$el1 / $el}]]
    set xel [median [dict get $xthr $n]]
    lset L end "[lindex $L end] | [format {%6.1f (%.2fx)} [expr {$N / $xel}] [expr {[median [dict get $xthr 1]] / $xel}]]"
}
set gp [median $gnupar]
lappend L [format "   runner -engine parallel (GNU parallel) at jobs=%d: %.1f s, %.1f decks/s (%.2fx)" $nproc $gp [expr {$N / $gp}] [expr {$el1 / $gp}]]
lappend L ""
lappend L "2. Where a deck's time goes: the same $N decks and variants, one process at a time, means"
lappend L [format "   wall: empty circuit + .spiceinit/OSDI %.1f ms; + .include 7nm_TT.pm %.1f ms; whole deck but no" $vmean(empty) $vmean(models)]
lappend L [format "     analysis %.1f ms; .tran -> .op %.1f ms (ngspice analysis clock %.1f ms); full deck %.1f ms (clock %.1f ms)." \
    $vmean(parse) $vmean(op) $op_an_ms $vmean(full) [expr {$full_an / $N * 1000}]]
set fixed [expr {$vmean(op) - $op_an_ms}]
lappend L [format "   model loading (process + OSDI + model file) %.1f ms = %.0f%% of a full deck; all set-up outside" \
    $vmean(models) [expr {100 * $vmean(models) / $vmean(full)}]]
lappend L [format "     ngspice's analysis clock (.op deck wall - its analysis time) %.1f ms = %.0f%%; OP %.0f%%; transient %.0f%%." \
    $fixed [expr {100 * $fixed / $vmean(full)}] [expr {100 * $op_an_ms / $vmean(full)}] [expr {100 * ($vmean(full) - $vmean(op)) / $vmean(full)}]]
lappend L [format "   cross-check, kept logs of runner round 1, jobs=1: Total elapsed - Total analysis %.1f ms, analysis %.1f ms, wall %.1f ms." $pre $an_ms $wall1]
lappend L ""
lappend L "3. Amortisation: one ngspice per cell arc+edge, 49 points in a .control loop"
lappend L "   (alterparam tend/cl, reset, tran; .meas + autostop as in the deck) vs 49 decks, one at a time:"
lappend L {*}$lrows
lappend L [format "   total: 49-deck runs %.2f s, loops %.2f s => loop is %.2fx the time (%s)." $point_sum $loop_sum \
    [expr {$loop_sum / $point_sum}] [expr {$loop_sum < $point_sum ? "faster" : "slower"}]]
lappend L [format "   %d loops in the pool at jobs=%d (median of $rounds): %.1f s vs %d decks at jobs=%d: %.1f s." [llength $loop_jobs] $nproc $loop_par $N $nproc [median [lmap x [dict get $thr $nproc] {lindex $x 0}]]]
lappend L [format "   loop results vs per-point decks: max relative difference (delay, transition, q_end) %.1e." $maxdev]
set par_ratio [expr {$loop_par / [median [lmap x [dict get $thr $nproc] {lindex $x 0}]]}]
if {$par_ratio < 0.8 && $loop_sum < 0.8 * $point_sum} {
    lappend L [format "   verdict: loops win (%.2fx serial, %.2fx pooled); worth a runner option keyed per arc deck." [expr {$loop_sum / $point_sum}] $par_ratio]
} else {
    lappend L [format "   verdict: no big win (%.2fx serial, %.2fx pooled): the runner stays one deck per point, cache key" [expr {$loop_sum / $point_sum}] $par_ratio]
    lappend L "     = sha256 of each point's full deck text (a loop deck could only be cached per arc+edge)."
}
set fh [open $out w]
puts $fh [join $L \n]
close $fh
puts [join $L \n]
file delete -force $tmp

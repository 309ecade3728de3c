# The runner on bad or long decks: bounds checked before anything runs, a
# wall-clock limit per ngspice, progress from the start, interrupts that
# leave no ngspice and no run folder behind, and solver-fallback labels.
# Decks here are small RC circuits (no kit models) whose run time is set by
# their time step; each carries a unique comment so it is never cached.
source [file join [file dirname [info script]] common.tcl]
read_kit

# A deck taking about SECONDS of ngspice time (2e5 steps of 0.1 ps ~ 1 s;
# the runner's bound of 2e6 steps allows up to ~9 s).
proc slow_deck {name seconds} {
    set stop [format %.3g [expr {2e-8 * $seconds}]]
    return [dict create name $name expect vb text "* $name [pid] [clock microseconds] [incr ::slow_n]
V1 a 0 PULSE(0 1 0 1n 1n 1n 2n)
R1 a b 1k
C1 b 0 1p
.tran 1e-13 $stop 0 1e-13
.meas tran vb FIND v(b) AT=[format %.3g [expr {$stop / 2}]]
.end
"]
}

# A bin/swept script that runs N slow decks in work folder WORK.
proc slow_script {work n seconds {jobs 2} {progress 5}} {
    return "read_kit -work $work
source [file join $::swept_tmp runner_procs.tcl]
::swept::runner::configure -jobs $jobs -progress $progress
set jobs {}
for {set i 0} {\$i < $n} {incr i} { lappend jobs \[slow_deck \"slow RC \$i\" $seconds\] }
::swept::runner::run \$jobs slowtest
"
}

# The ngspice processes running in folder DIR or under it (other users' and other
# test runs' ngspice are not counted).
proc ngspice_in {dir} {
    set n 0
    if {[catch {exec pgrep -x ngspice} pids]} { return 0 }
    foreach p $pids {
        if {![catch {file readlink /proc/$p/cwd} cwd] && ($cwd eq $dir || [string match $dir/* $cwd])} { incr n }
    }
    return $n
}

proc run_folders {work} {
    llength [glob -nocomplain -type d -directory [file join $work runs] *]
}

# Start a SWEPT script in a session of its own (as from a terminal: the pool
# must not see the signal), wait until its ngspice are running, send SIG,
# wait for it to end.  Returns {exit-code output ngspice-during folders-during}.
proc interrupt_run {work sig} {
    set f [::tcltest::makeFile [slow_script $work 24 1.0 3] intr_[pid].tcl $::swept_tmp]
    set out [file join $::swept_tmp intr_[pid].out]
    set sh [string map [list @SWEPT@ [file join $::swept_repo bin swept] @F@ $f @OUT@ $out @SIG@ $sig @WORK@ $work] {
        setsid @SWEPT@ @F@ > @OUT@ 2>&1 &
        p=$!
        i=0
        while [ $i -lt 300 ] && ! grep -q "decks:" @OUT@ 2>/dev/null; do sleep 0.1; i=$((i+1)); done
        sleep 1.5
        echo "during $(ls @WORK@/runs | wc -l)"
        kill -@SIG@ $p
        wait $p
        echo "rc $?"
    }]
    set res [exec sh -c $sh 2>/dev/null]
    # The counts are taken once the process has ended and its pool has been
    # stopped: at most 10 s (the watcher gives ngspice 2 s to leave on TERM).
    for {set i 0} {$i < 100 && ([ngspice_in $work] || [run_folders $work])} {incr i} { after 100 }
    after 300
    set during [expr {[regexp {during (\d+)} $res - d] ? $d : -1}]
    regexp {rc (\d+)} $res - rc
    set fh [open $out]; set text [read $fh]; close $fh
    return [list $rc $text $during]
}

# Procs the scripts need, written beside this file for them to source.
set ::procs_file [file join $::swept_tmp runner_procs.tcl]
set fh [open $::procs_file w]
puts $fh "proc slow_deck {[info args slow_deck]} {[info body slow_deck]}"
close $fh

test runner-bound-time {a deck simulating beyond the bound is refused by name before anything runs} -body {
    set j [slow_deck "too long" 1]
    dict set j text [string map {".tran 1e-13 2e-08 0 1e-13" ".tran 1e-12 1e-5"} [dict get $j text]]
    ::swept::runner::reset_stats
    set rc [catch {::swept::runner::run [list $j [slow_deck short 0.01]] bound} e opts]
    list $rc [dict get $opts -errorcode] [string match "*deck 'too long' would simulate 1e-05 s, beyond the runner's bound of 1e-06 s*" $e] \
        [dict get [::swept::runner::stats] ngspice_runs]
} -result {1 {SWEPT RUN-8} 1 0}

test runner-bound-steps {a deck with too many time steps is refused} -body {
    set j [slow_deck "too fine" 1]
    dict set j text [string map {".tran 1e-13 2e-08 0 1e-13" ".tran 1f 100n 0 1f"} [dict get $j text]]
    catch {::swept::runner::run [list $j] bound} e
    string match "*deck 'too fine' would take 1e+08 time steps*" $e
} -result 1

test runner-timeout {an ngspice past the wall-clock limit is stopped; the error names the deck and the limit} -body {
    read_kit -work [file join $::swept_tmp work-timeout]
    ::swept::runner::configure -deck_timeout 0.5
    set t0 [clock milliseconds]
    set rc [catch {::swept::runner::run [list [slow_deck "slow one" 5]] timeout} e opts]
    set el [expr {([clock milliseconds] - $t0) / 1000.0}]
    # The deck's own folder (the shared cache's other runs are not ours).
    regexp {\(([^()]*)/deck.sp\)} $e - dir
    list $rc [dict get $opts -errorcode] [expr {$el < 4}] \
        [string match "*deck 'slow one' (*deck.sp): ngspice ran past the wall-clock limit of 0.5 s and was stopped*" $e] \
        [ngspice_in $dir]
} -cleanup {
    ::swept::runner::configure -deck_timeout 120
    read_kit
} -result {1 {SWEPT RUN-1} 1 1 0}

test runner-killed-outside {an ngspice killed by someone else is named as such, not as a timeout} -body {
    set w [file join $::swept_tmp work-killed]
    read_kit -work $w
    # In a second, KILL the ngspice running in this test's own work folder.
    exec sh -c [string map [list @W@ $w] {
        sleep 1.5
        for q in $(pgrep -x ngspice); do
            case "$(readlink /proc/$q/cwd)" in @W@/*) kill -KILL $q;; esac
        done
    }] &
    set rc [catch {::swept::runner::run [list [slow_deck "killed one" 5]] killed} e opts]
    list $rc [dict get $opts -errorcode] \
        [string match "*deck 'killed one' (*deck.sp): ngspice was ended by signal 9 from outside SWEPT*" $e] \
        [regexp {ran past the wall-clock} $e]
} -cleanup {
    read_kit
} -result {1 {SWEPT RUN-1} 1 0}

test runner-timeout-env {SWEPT_DECK_TIMEOUT sets the limit; a bad value is named} -body {
    set w [file join $::swept_tmp work-env]
    set ::env(SWEPT_DECK_TIMEOUT) 0.3
    lassign [swept_script [slow_script $w 1 5]] rc1 out1
    set ::env(SWEPT_DECK_TIMEOUT) soon
    lassign [swept_script [slow_script $w 1 0.01]] rc2 out2
    unset ::env(SWEPT_DECK_TIMEOUT)
    list $rc1 [regexp {wall-clock limit of 0.3 s} $out1] $rc2 [regexp {SWEPT_DECK_TIMEOUT\) must be a positive number of seconds, got 'soon'} $out2]
} -result {1 1 1 1}

test runner-progress {the plan is printed at once, then a line at a steady interval; no estimate before a few decks} -body {
    set w [file join $::swept_tmp work-progress]
    lassign [swept_script [slow_script $w 3 1.5 1 0.3]] rc out
    set lines [lmap l [split $out \n] {expr {[string match "SWEPT: slowtest*" $l] ? $l : [continue]}}]
    set first [lindex $lines 0]
    # Lines printed while no deck had finished yet: the interval, not the
    # decks, drives them (before, a line came only when a deck ended).
    set early [llength [lsearch -all -glob $lines "*: 0/3 decks done*"]]
    set premature [llength [lsearch -all -regexp $lines {: [1-4]/3 decks done.*~[0-9]+ s left}]]
    list $rc [string match "SWEPT: slowtest: 3 decks: 0 from cache, 3 to run on 1 ngspice processes" $first] \
        [expr {$early >= 1}] $premature [string match "*3/3 decks done*" [lindex $lines end]]
} -result {0 1 1 0 1}

test runner-fallback-label {a solver-fallback round says what changed, once, however many rounds} -setup {
    rename ::swept::runner::Pool ::swept::runner::Pool_real
    set ::labels {}
    # Every deck fails as ngspice does on "Timestep too small" until no
    # fallback is left.
    proc ::swept::runner::Pool {pending label total} {
        lappend ::labels $label
        lmap item $pending {list {*}$item "deck failed" 1}
    }
} -body {
    set j [slow_deck "fallback" 0.01]
    dict set j text [string map {".tran" ".options klu rshunt=1e12 autostop\n.tran"} [dict get $j text]]
    catch {::swept::runner::run [list $j] fb} e
    # No label repeats the word: each says its own round's change once.
    list $::labels [llength [lmap l $::labels {expr {[regexp {fallback.*fallback} $l] ? $l : [continue]}}]]
} -cleanup {
    rename ::swept::runner::Pool {}
    rename ::swept::runner::Pool_real ::swept::runner::Pool
} -result {{fb {fb, solver fallback rshunt=1e12 -> rshunt=1e13} {fb, solver fallback klu dropped (sparse solver), rshunt=1e12 kept} {fb, solver fallback gear integration (method=gear), rshunt=1e12 kept}} 0}

# Interrupts.  bin/swept traps SIGINT/SIGTERM (Tclx): it stops the pool,
# removes the unfinished run folders and says it was interrupted.  SIGKILL
# cannot be trapped: then the pool's watcher does the same (pool.sh).
foreach {sig code msg} {
    INT  130 {*Error SWEPT-RUN-7: interrupted (SIGINT) during 'slowtest' after * of 24 decks*the ngspice pool was stopped and * run folders removed*}
    TERM 143 {*Error SWEPT-RUN-7: interrupted (SIGTERM)*}
    KILL 137 {*SWEPT: interrupted: the SWEPT process ended while its ngspice pool ran; stopped the pool and removed the * run folders left*}
} {
    test runner-interrupt-$sig "SIG$sig during a run: no ngspice and no run folder remain, and the user is told" -body {
        set w [file join $::swept_tmp work-intr-$sig]
        lassign [interrupt_run $w $sig] rc text during
        list $rc [expr {$during > 0}] [ngspice_in $w] [run_folders $w] [string match $msg $text] \
            [regexp {pool ended after} $text]
    } -result [list $code 1 0 0 1 0]
}

test runner-stale-folders {run folders left by a SWEPT process on this host that is gone are removed when cached or never run} -body {
    set w [file join $::swept_tmp work-stale]
    read_kit -work $w
    set j [slow_deck "stale" 0.01]
    ::swept::runner::run [list $j] stale
    set key [lindex [::swept::runner::hash_texts [list [dict get $j text]]] 0]
    # A dead pid: ours is alive, pid 2^22+1 cannot exist on Linux.
    set dead 4194305
    set host [info hostname]
    # Older SWEPT named folders KEY.PID; now KEY.HOST.PID.  Another host's
    # folders are never touched (its processes are not in our /proc).
    foreach d [list $key.$dead [string repeat a 64].$host.$dead [string repeat b 64].$host.$dead \
            [string repeat c 64].other-host.example.$dead] {
        file mkdir [file join $w runs $d]
    }
    ::swept::tools::write_file [file join $w runs [string repeat b 64].$host.$dead ngspice.log] "Error"
    unset -nocomplain ::swept::runner::swept_stale
    ::swept::runner::run [list [slow_deck "another" 0.01]] stale
    lsort [lmap d [glob -nocomplain -tails -directory [file join $w runs] *] {string range $d 0 3}]
} -cleanup {
    read_kit
} -result {bbbb cccc}

file delete $::procs_file
cleanupTests

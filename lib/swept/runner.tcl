# Runner room: renders nothing itself; takes rendered decks, looks each up in
# the cache (key: sha256 of the deck's full text, which names the content
# hashes of every file it includes), runs the misses as `ngspice -b` in a pool
# of N processes, parses their .meas results and stores them atomically.
# A deck whose run or measurement fails is an error naming the deck; results
# of the decks that did finish are cached first, so nothing computed is lost.

namespace eval ::swept::runner {
    variable pool_sh [file join [file dirname [info script]] pool.sh]
    variable opt
    # deck_timeout: wall-clock limit of one ngspice run, in seconds.  The
    # longest deck define_strike allows (10/5000 ps, 1.25e5 steps; XOR2 plain
    # netlist at SS 0.5 V) took 22 s on a machine loaded 13 on 8 cores; a
    # delay deck takes 10-400 ms.
    # progress: seconds between progress lines while a pool runs.
    array set opt {jobs 0 engine local keep 0 deck_timeout 120 progress 5}
    if {[info exists ::env(SWEPT_KEEP_RUNS)]} { set opt(keep) 1 }
    if {[info exists ::env(SWEPT_DECK_TIMEOUT)]} { set opt(deck_timeout) $::env(SWEPT_DECK_TIMEOUT) }
    # Bounds on what one deck may ask of ngspice, checked before anything
    # runs: simulated time (s) and number of time steps (.tran stop / max
    # step).  SWEPT's longest decks simulate 125 ns (a 5 ns strike tail) and
    # take about 1e5 steps.
    variable max_sim_time 1e-6
    variable max_steps 2e6
    # An estimate of the time left is printed once this many decks are done.
    variable eta_after 5
    variable stats
    array set stats {ngspice_runs 0 cache_hits 0 decks 0 seconds 0.0}
    variable file_hashes
    array set file_hashes {}
    # When ngspice cannot integrate a deck ("Timestep too small"), the deck is
    # run again with these edits of its .options line, in order; the cache
    # entry (still keyed by the original text) records which one was used.
    # Measured: a plain-netlist OAI22 at SS failed with rshunt=1e12 at a
    # floating internal node and passed with 1e13 and with 1e11, delays equal
    # to 6 digits; a shunt of 1e10 moved some 0.5 V values by up to 13 %, so
    # only a weaker shunt or another solver is tried.
    # A strike of ten times the critical charge (NAND3xp33_SL, 54 fC into
    # 4.4 fF: the node driven to -3.8 V) failed the first two with "Timestep
    # too small" at an internal node and passed with gear integration.
    # Each entry: the edit (string map) and what it changes, for people.
    variable solver_fallbacks {
        {{rshunt=1e12 rshunt=1e13} "rshunt=1e12 -> rshunt=1e13"}
        {{"klu rshunt=1e12" "rshunt=1e12"} "klu dropped (sparse solver), rshunt=1e12 kept"}
        {{rshunt=1e12 "rshunt=1e12 method=gear"} "gear integration (method=gear), rshunt=1e12 kept"}
    }
    # Interrupt flag set by a signal handler (bin/swept, with Tclx).
    variable interrupted ""
}

proc ::swept::runner::jobs {} {
    variable opt
    if {$opt(jobs) > 0} { return $opt(jobs) }
    if {[info exists ::env(SWEPT_JOBS)] && [string is integer -strict $::env(SWEPT_JOBS)]
            && $::env(SWEPT_JOBS) > 0} {
        return $::env(SWEPT_JOBS)
    }
    if {[catch {exec nproc} n]} { set n 2 }
    return $n
}

proc ::swept::runner::configure {args} {
    variable opt
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {$k in {deck_timeout progress} && (![string is double -strict $v] || $v <= 0)} {
            ::swept::fail RUN-4 "runner: -$k wants a positive number of seconds, got '$v'"
        }
        set opt($k) $v
    }
}

# Why a deck simulating TSTOP seconds with steps of at most TMAX is refused,
# or "" when it is within the bounds.
proc ::swept::runner::span_problem {tstop tmax} {
    variable max_sim_time
    variable max_steps
    if {$tstop > $max_sim_time} {
        return "simulate [format %.4g $tstop] s, beyond the runner's bound of [format %g $max_sim_time] s"
    }
    if {$tmax > 0 && $tstop / $tmax > $max_steps} {
        return "take [format %.3g [expr {$tstop / $tmax}]] time steps ([format %.3g $tmax] s over [format %.3g $tstop] s),\
beyond the runner's bound of [format %g $max_steps]"
    }
    return ""
}

# A SPICE number (plain or with a scale suffix) in SI units, or "".
proc ::swept::runner::spice_num {s} {
    if {[string is double -strict $s]} { return $s }
    if {[regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkgt])[a-z]*$} $s - n u]
            && [string is double -strict $n]} {
        return [expr {$n * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $u]]}]
    }
    return ""
}

# The deck's .tran bound check: "" or why it is refused.
proc ::swept::runner::deck_problem {text} {
    if {![regexp -line -nocase {^[ \t]*\.tran[ \t]+(\S+)[ \t]+(\S+)(?:[ \t]+(\S+)(?:[ \t]+(\S+))?)?} $text - step stop - tmax]} {
        return ""
    }
    set stop [spice_num $stop]
    set step [spice_num $step]
    set tmax [expr {$tmax ne "" ? [spice_num $tmax] : $step}]
    if {$stop eq "" || $step eq "" || $tmax eq ""} {
        return "have a .tran line SWEPT cannot read"
    }
    # ngspice's own default step limit is (stop - start) / 50.
    if {$tmax <= 0} { set tmax [expr {$stop / 50.0}] }
    return [span_problem $stop $tmax]
}

proc ::swept::runner::cache_dir {} {
    return [::swept::kit::work cache]
}

proc ::swept::runner::reset_stats {} {
    variable stats
    array set stats {ngspice_runs 0 cache_hits 0 decks 0 seconds 0.0}
}

proc ::swept::runner::stats {} {
    variable stats
    return [array get stats]
}

# sha256 of many texts with one sha256sum process per 500 files (pure-Tcl
# sha256 costs ~70 ms per deck; this costs well under 1 ms).
proc ::swept::runner::hash_files {paths {label ""}} {
    set out {}
    for {set i 0} {$i < [llength $paths]} {incr i 500} {
        if {$label ne ""} { busy $label "hashing decks" $i [llength $paths] }
        set chunk [lrange $paths $i [expr {$i + 499}]]
        set res [exec sha256sum {*}$chunk]
        foreach line [split $res \n] {
            lappend out [lindex $line 0]
        }
    }
    return $out
}

proc ::swept::runner::file_hash {path} {
    variable file_hashes
    file stat $path st
    set k "$path:$st(mtime):$st(size)"
    if {![info exists file_hashes($k)]} {
        if {![file readable $path]} {
            ::swept::fail RUN-2 "file $path (included by a deck) is not readable"
        }
        set file_hashes($k) [lindex [exec sha256sum $path] 0]
    }
    return $file_hashes($k)
}

proc ::swept::runner::ngspice_version {} {
    variable ngspice_version
    if {![info exists ngspice_version]} {
        if {[catch {exec ngspice -v} v]} {
            # ngspice -v exits 1 on some builds; its text is still the version.
        }
        if {![regexp {ngspice-(\S+)} $v - ngspice_version]} {
            ::swept::fail RUN-3 "ngspice not found on PATH (needed to run decks)"
        }
    }
    return $ngspice_version
}

# The text every deck carries in its 'depends' line: content hashes of the
# model file, the OSDI library and the start-up file, and the ngspice version.
proc ::swept::runner::depends {models_path} {
    variable depends_cache
    if {[info exists depends_cache($models_path)]} { return $depends_cache($models_path) }
    set init [spiceinit_text]
    set h [hash_texts [list $init]]
    return [set depends_cache($models_path) "models [file tail $models_path]=[string range [file_hash $models_path] 0 15]\
osdi=[string range [file_hash [::swept::kit::osdi]] 0 15]\
spiceinit=[string range [lindex $h 0] 0 15] ngspice=[ngspice_version]"]
}

proc ::swept::runner::spiceinit_text {} {
    return [::swept::decks::render spiceinit [dict create OSDI [::swept::kit::osdi]]]
}

proc ::swept::runner::hash_texts {texts {label ""}} {
    set dir [::swept::kit::work stage [pid]]
    file mkdir $dir
    set paths {}
    set i 0
    foreach t $texts {
        set p [file join $dir [incr i].sp]
        if {$label ne "" && $i % 1000 == 0} { busy $label "staging decks for hashing" $i [llength $texts] }
        set f [open $p w]
        fconfigure $f -translation lf
        puts -nonewline $f $t
        close $f
        lappend paths $p
    }
    set keys [hash_files $paths $label]
    file delete -force $dir
    return $keys
}

proc ::swept::runner::cache_path {key} {
    return [file join [cache_dir] [string range $key 0 1] $key.meas]
}

proc ::swept::runner::cache_read {key} {
    set p [cache_path $key]
    if {![file exists $p]} { return {} }
    set f [open $p r]
    set d [dict create]
    foreach line [split [read $f] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} { close $f; return {} }
        dict set d {*}$line
    }
    close $f
    return $d
}

proc ::swept::runner::cache_write {key values name} {
    set p [cache_path $key]
    file mkdir [file dirname $p]
    set tmp $p.[pid].tmp
    set f [open $tmp w]
    puts $f "# $name"
    dict for {k v} $values {
        puts $f [list $k $v]
    }
    close $f
    file rename -force $tmp $p
}

# Run a list of jobs; each job is a dict with
#   name   text naming the deck for people (cell, arc, point)
#   text   the rendered deck
#   expect names of .meas results that must be present
# Returns the list of result dicts (measurement -> value), in job order.
proc ::swept::runner::run {jobs {label decks}} {
    variable stats
    variable opt
    if {[llength $jobs] >= 1000} {
        puts stderr "SWEPT: $label: looking up [llength $jobs] decks in the cache"
    }
    set keys [hash_texts [lmap j $jobs {dict get $j text}] $label]
    set results {}
    set pending {}
    set byKey [dict create]
    set i 0
    foreach j $jobs key $keys {
        set r [cache_read $key]
        if {[dict size $r]} {
            incr stats(cache_hits)
        } elseif {![dict exists $byKey $key]} {
            dict set byKey $key $i
            lappend pending [list $key $j]
        }
        lappend results $r
        incr i
    }
    incr stats(decks) [llength $jobs]
    if {[llength $pending]} {
        # Nothing runs when a deck asks for more than the bounds allow.
        set refused {}
        foreach item $pending {
            set why [deck_problem [dict get [lindex $item 1] text]]
            if {$why ne ""} { lappend refused "deck '[dict get [lindex $item 1] name]' would $why" }
        }
        if {[llength $refused]} {
            ::swept::fail RUN-8 "[llength $refused] deck(s) refused, nothing was run:\n  [join [lrange $refused 0 9] "\n  "]"
        }
        if {$opt(engine) ni {local parallel}} {
            ::swept::fail RUN-4 "unknown engine $opt(engine)"
        }
        sweep_stale
        set errors {}
        set round_label $label
        while {[llength $pending]} {
            # The plan, before anything is prepared or run.
            puts stderr [format "SWEPT: %s: %d decks: %d from cache, %d to run on %d %s" \
                $round_label [llength $jobs] [expr {[llength $jobs] - [llength $pending]}] [llength $pending] [jobs] \
                [expr {$opt(engine) eq "parallel" ? "GNU parallel job slots" : "ngspice processes"}]]
            set failed [Pool $pending $round_label [llength $jobs]]
            set pending {}
            set how {}
            foreach f $failed {
                lassign $f key job problem retryable
                set next [expr {$retryable ? [fallback $job] : {}}]
                if {[llength $next]} {
                    lappend pending [list $key $next]
                    lappend how [dict get $next solver]
                } else {
                    lappend errors $problem
                }
            }
            if {[llength $pending]} {
                set round_label "$label, solver fallback [join [lsort -unique $how] {; }]"
            }
        }
        # Fill results for the decks just run (duplicates share the key).
        set i 0
        foreach key $keys {
            if {![dict size [lindex $results $i]]} {
                lset results $i [cache_read $key]
            }
            incr i
        }
        if {[llength $errors]} {
            set n [llength $errors]
            set shown [lrange $errors 0 9]
            set more [expr {$n > 10 ? "\n  ... and [expr {$n-10}] more" : ""}]
            ::swept::fail RUN-1 "$n deck(s) failed (results of the others are cached):\n  [join $shown "\n  "]$more"
        }
    }
    return $results
}

# The job with its next solver fallback applied, or {} when none is left or
# the edit does not apply to this deck.
proc ::swept::runner::fallback {job} {
    variable solver_fallbacks
    set step [expr {[dict exists $job solver_step] ? [dict get $job solver_step] : 0}]
    set orig [expr {[dict exists $job original] ? [dict get $job original] : [dict get $job text]}]
    while {$step < [llength $solver_fallbacks]} {
        lassign [lindex $solver_fallbacks $step] map what
        incr step
        set lines {}
        set changed 0
        foreach line [split $orig \n] {
            if {[string match -nocase .options* $line]} {
                set new [string map $map $line]
                if {$new ne $line} { set changed 1 }
                set line $new
            }
            lappend lines $line
        }
        if {$changed} {
            return [dict merge $job [dict create text [join $lines \n] original $orig \
                solver_step $step solver $what]]
        }
    }
    return {}
}

proc ::swept::runner::prepare_rundir {key job} {
    # One folder per host, process and deck: two SWEPT runs sharing a work
    # folder never touch each other's run; the cache entry is what they share.
    set dir [::swept::kit::work runs $key.[info hostname].[pid]]
    file mkdir $dir
    # Data files a deck appends to start empty: a solver fallback runs the
    # deck again in the same folder.
    if {[dict exists $job files]} {
        foreach fn [dict get $job files] { file delete [file join $dir $fn] }
    }
    set f [open [file join $dir deck.sp] w]
    fconfigure $f -translation lf
    puts -nonewline $f [dict get $job text]
    close $f
    set f [open [file join $dir .spiceinit] w]
    puts -nonewline $f [spiceinit_text]
    close $f
    return $dir
}

# Read a finished run: check measurements, cache them, or return a problem.
proc ::swept::runner::collect {key job dir status} {
    variable opt
    set log [file join $dir ngspice.log]
    set text ""
    if {[file exists $log]} {
        set f [open $log r]
        set text [read $f]
        close $f
    }
    set parsed [::swept::measure::parse_log $text]
    set probs [::swept::measure::problems $parsed [dict get $job expect]]
    # ngspice exits 1 when any .meas fails; that is expected for an optional
    # measurement (a crossing that does not happen) and for nothing else.
    set optional [expr {[dict exists $job optional] ? [string tolower [dict get $job optional]] : {}}]
    set unexplained [lmap m [dict get $parsed failed] {expr {$m in $optional ? [continue] : $m}}]
    if {$status != 0 && ![llength $probs] && ([llength $unexplained] || ![llength [dict get $parsed failed]])} {
        set probs [list "ngspice exit status $status"]
    }
    # timeout -v notes in timeout.log when it stopped ngspice at the
    # wall-clock limit; any other signal came from outside SWEPT.
    set timed_out 0
    if {[file exists [file join $dir timeout.log]]} {
        set f [open [file join $dir timeout.log] r]
        set timed_out [regexp {sending signal} [read $f]]
        close $f
    }
    if {$timed_out} {
        set probs [list "ngspice ran past the wall-clock limit of [expr {[info exists ::swept::runner::P(limit)] ? $::swept::runner::P(limit) : $opt(deck_timeout)}] s and was stopped\
(SWEPT_DECK_TIMEOUT sets the limit)"]
    } elseif {[string is integer -strict $status] && $status > 128} {
        set probs [linsert $probs 0 "ngspice was ended by signal [expr {$status - 128}] from outside SWEPT\
(not its wall-clock limit: another process or the system stopped it)"]
    }
    if {[llength $probs]} {
        set retry [expr {!$timed_out && [regexp -nocase {timestep too small} [join [dict get $parsed errors] \n]]}]
        set how [expr {[dict exists $job solver] ? " (with solver fallback [dict get $job solver])" : ""}]
        return [list "deck '[dict get $job name]'$how ([file join $dir deck.sp]): [join $probs {; }]" $retry]
    }
    set vals [dict create]
    # Data files the deck writes itself (tables from .control loops): each
    # stored whole as the value file:NAME, a list of numbers.
    if {[dict exists $job files]} {
        foreach fn [dict get $job files] {
            set fp [file join $dir $fn]
            if {![file readable $fp]} {
                return [list "deck '[dict get $job name]' ([file join $dir deck.sp]): data file $fn missing" 0]
            }
            set h [open $fp r]
            dict set vals file:$fn [regexp -all -inline {\S+} [read $h]]
            close $h
        }
    }
    foreach m [dict get $job expect] {
        dict set vals [string tolower $m] [dict get $parsed values [string tolower $m]]
    }
    # Optional measurements (e.g. crossings that exist only when the output
    # flips) are kept when present and simply absent otherwise.
    if {[dict exists $job optional]} {
        foreach m [dict get $job optional] {
            set m [string tolower $m]
            if {[dict exists $parsed values $m]} { dict set vals $m [dict get $parsed values $m] }
        }
    }
    set note [dict get $job name]
    if {[dict exists $job solver]} { append note "\n# solver fallback: [dict get $job solver]" }
    cache_write $key $vals $note
    if {!$opt(keep)} {
        file delete -force $dir
    }
    return {}
}

# The pool: lib/swept/pool.sh, started under setsid so that it leads a
# process group of its own, runs the folders through `xargs -P N` (local) or
# GNU parallel (which can spread them over hosts with --sshloginfile; hosts
# must share the work folder at the same path) and prints "status folder" as
# each deck ends; Tcl's event loop collects them.  Each ngspice runs under a
# wall-clock limit.  The pool reads a pipe from this process: when SWEPT ends
# in any way, the pool's whole group is stopped.  (Forking ngspice from this
# process itself costs more per deck than the run at 8 jobs: the interpreter
# holds the kit's netlists and Liberty text.  See reports/bench.txt.)
proc ::swept::runner::Pool {pending label total} {
    variable stats
    variable opt
    variable P
    variable interrupted
    array unset P
    set P(running) 1
    set P(done) 0
    set P(n) [llength $pending]
    set P(errors) {}
    set P(t0) [clock milliseconds]
    set P(label) $label
    set P(hits) [expr {$total - $P(n)}]
    set P(total) $total
    set items [dict create]
    set dirs {}
    set i 0
    foreach item $pending {
        lassign $item key job
        set dir [prepare_rundir $key $job]
        dict set items $dir [list $key $job]
        lappend dirs $dir
        busy $label "writing run folders" [incr i] $P(n)
    }
    set P(items) $items
    # The list goes in a file: feeding it through the pipe that reports
    # completions would deadlock once both pipe buffers fill.
    set list [::swept::kit::work pool.[pid].txt]
    set f [open $list w]
    puts $f [join $dirs \n]
    close $f
    if {![string is double -strict $opt(deck_timeout)] || $opt(deck_timeout) <= 0} {
        ::swept::fail RUN-4 "the deck wall-clock limit (SWEPT_DECK_TIMEOUT) must be a positive number of seconds, got '$opt(deck_timeout)'"
    }
    set hosts [expr {[info exists opt(sshloginfile)] ? $opt(sshloginfile) : ""}]
    if {$opt(engine) eq "parallel" && [auto_execok parallel] eq ""} {
        ::swept::fail RUN-5 "engine parallel: GNU parallel is not installed"
    }
    # A job may ask for a longer limit (key timeout, seconds): a whole
    # netlist played back (cone decks) runs far longer than one cell.
    set limit $opt(deck_timeout)
    foreach item $pending {
        set job [lindex $item 1]
        if {[dict exists $job timeout]} { set limit [expr {max($limit, [dict get $job timeout])}] }
    }
    set P(limit) $limit
    set cmd [list setsid sh $::swept::runner::pool_sh $opt(engine) $list [jobs] $limit $hosts]
    if {[catch {open "|$cmd 2>@stderr" r+} ch]} {
        ::swept::fail RUN-3 "cannot start the ngspice pool: $ch"
    }
    set P(ch) $ch
    fconfigure $ch -blocking 0 -buffering line
    fileevent $ch readable [list ::swept::runner::Finished $ch $items]
    # A line at a steady interval (run printed the plan).
    set P(timer) [after [expr {int($opt(progress) * 1000)}] ::swept::runner::Tick]
    set code [catch {
        while {$P(running) && $interrupted eq ""} {
            vwait ::swept::runner::P(tick)
        }
    } err eopts]
    after cancel $P(timer)
    set stats(seconds) [expr {$stats(seconds) + ([clock milliseconds] - $P(t0)) / 1000.0}]
    if {$code || $interrupted ne ""} {
        # Stopped before the end: stop the pool's group, remove the folders
        # of decks that did not finish (failed decks keep theirs).
        Stop $ch
        set failed [dict create]
        foreach e $P(errors) { dict set failed [lindex $e 0] 1 }
        set n 0
        dict for {dir kj} $items {
            if {[file isdirectory $dir] && ![dict exists $failed [lindex $kj 0]]} {
                file delete -force $dir
                incr n
            }
        }
        file delete $list
        if {$code} {
            return -options $eopts $err
        }
        set sig $interrupted
        set interrupted ""
        ::swept::fail RUN-7 "interrupted ($sig) during '$label' after [expr {$P(done) + $P(hits)}] of $P(total) decks\
([expr {$P(done) - [llength $P(errors)]}] run now and cached, $P(hits) from cache);\
the ngspice pool was stopped and $n run folders removed"
    }
    file delete $list
    Progress 1
    if {$P(done) != $P(n)} {
        ::swept::fail RUN-6 "the ngspice pool ended after $P(done) of $P(n) decks without being interrupted (see the messages above)"
    }
    return $P(errors)
}

# Stop a running pool: tell it on its stdin; its watcher stops its group.
proc ::swept::runner::Stop {ch} {
    catch {fileevent $ch readable {}}
    catch {puts $ch stop; flush $ch}
    catch {fconfigure $ch -blocking 1}
    catch {close $ch}
}

# Called by a signal handler (bin/swept traps SIGINT, SIGTERM and SIGHUP
# when Tclx is there).  Inside a pool: the pool ends, removes its unfinished
# run folders and fails with RUN-7; returns 1.  Elsewhere returns 0 and the
# caller ends the process.
proc ::swept::runner::interrupt {sig} {
    variable interrupted
    variable last_signal
    variable P
    set last_signal $sig
    if {[info exists P(running)] && $P(running)} {
        set interrupted $sig
        set P(tick) 1
        return 1
    }
    return 0
}

# Progress of a long step before the pool runs (rendering, hashing, writing
# run folders): a line at most every opt(progress) seconds.  TOTAL may be "".
proc ::swept::runner::busy {label what done total} {
    variable opt
    variable busy_last
    set now [clock milliseconds]
    # A step's first call starts its clock.
    if {![info exists busy_last] || $done <= 1} { set busy_last $now }
    if {$now - $busy_last < $opt(progress) * 1000} return
    set busy_last $now
    puts stderr "SWEPT: $label: $what: $done[expr {$total ne "" ? "/$total" : ""}]"
}

proc ::swept::runner::Tick {} {
    variable P
    variable opt
    if {!$P(running)} return
    Progress 0
    set P(timer) [after [expr {int($opt(progress) * 1000)}] ::swept::runner::Tick]
}

proc ::swept::runner::Finished {ch items} {
    variable P
    variable stats
    while {[gets $ch line] >= 0} {
        set status [lindex $line 0]
        set dir [lrange $line 1 end]
        if {![dict exists $items $dir]} continue
        lassign [dict get $items $dir] key job
        incr stats(ngspice_runs)
        set problem [collect $key $job $dir $status]
        if {[llength $problem]} { lappend P(errors) [list $key $job {*}$problem] }
        incr P(done)
    }
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        catch {close $ch}
        set P(running) 0
        set P(tick) 1
    }
}

# Progress for long runs: decks done/total, cache hits, time left (once a
# few decks have finished: the first ones say little about the rest).
proc ::swept::runner::Progress {final} {
    variable P
    variable eta_after
    set now [clock milliseconds]
    set el [expr {($now - $P(t0)) / 1000.0}]
    if {$final} {
        set left ""
    } elseif {$P(done) >= min($eta_after, $P(n))} {
        set left [format ", ~%.0f s left" [expr {$el / $P(done) * ($P(n) - $P(done))}]]
    } else {
        set left ", time left: after $eta_after decks"
    }
    set done [expr {$P(done) + $P(hits)}]
    puts stderr [format "SWEPT: %s: %d/%d decks done (%d from cache), %.1f s elapsed%s%s" \
        $P(label) $done $P(total) $P(hits) $el $left [expr {[llength $P(errors)] ? ", [llength $P(errors)] failed" : ""}]]
}

# Run folders of SWEPT processes on this host that are gone: removed when
# their result is cached or they never ran (no log); a failed deck's folder
# stays for people to read.  Once per process.
proc ::swept::runner::sweep_stale {} {
    variable swept_stale
    if {[info exists swept_stale]} return
    set swept_stale 1
    set host [info hostname]
    foreach dir [glob -nocomplain -type d -directory [::swept::kit::work runs] *.*] {
        set tail [file tail $dir]
        set key [string range $tail 0 63]
        set owner [lindex [split $tail .] end]
        # KEY.PID (older SWEPT, this host) or KEY.HOST.PID.
        set h [string range $tail 65 end-[expr {[string length $owner] + 1}]]
        if {$h ne "" && $h ne $host} continue
        if {![string is integer -strict $owner] || $owner == [pid] || [file exists /proc/$owner]} continue
        if {[file exists [cache_path $key]] || ![file exists [file join $dir ngspice.log]]} {
            file delete -force $dir
        }
    }
}

# Runner room: renders nothing itself; takes rendered decks, looks each up in
# the cache (key: sha256 of the deck's full text, which names the content
# hashes of every file it includes), runs the misses as `ngspice -b` in a pool
# of N processes, parses their .meas results and stores them atomically.
# A deck whose run or measurement fails is an error naming the deck; results
# of the decks that did finish are cached first, so nothing computed is lost.

namespace eval ::swept::runner {
    variable opt
    array set opt {jobs 0 engine local keep 0}
    if {[info exists ::env(SWEPT_KEEP_RUNS)]} { set opt(keep) 1 }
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
    # 4.4 fF: the node driven to -3.8 V) failed all of these with "Timestep
    # too small" at an internal node and passed with gear integration.
    variable solver_fallbacks {
        {rshunt=1e12 rshunt=1e13}
        {"klu rshunt=1e12" "rshunt=1e12"}
        {rshunt=1e12 "rshunt=1e12 method=gear"}
    }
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
        set opt([string trimleft $k -]) $v
    }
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
proc ::swept::runner::hash_files {paths} {
    set out {}
    for {set i 0} {$i < [llength $paths]} {incr i 500} {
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

proc ::swept::runner::hash_texts {texts} {
    set dir [::swept::kit::work stage [pid]]
    file mkdir $dir
    set paths {}
    set i 0
    foreach t $texts {
        set p [file join $dir [incr i].sp]
        set f [open $p w]
        fconfigure $f -translation lf
        puts -nonewline $f $t
        close $f
        lappend paths $p
    }
    set keys [hash_files $paths]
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
    set keys [hash_texts [lmap j $jobs {dict get $j text}]]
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
        set errors {}
        while {[llength $pending]} {
            switch -- $opt(engine) {
                local    { set failed [Pool $pending $label [llength $jobs]] }
                parallel { set failed [Parallel $pending $label [llength $jobs]] }
                default  { ::swept::fail RUN-4 "unknown engine $opt(engine)" }
            }
            set pending {}
            foreach f $failed {
                lassign $f key job problem retryable
                set next [expr {$retryable ? [fallback $job] : {}}]
                if {[llength $next]} {
                    lappend pending [list $key $next]
                } else {
                    lappend errors $problem
                }
            }
            if {[llength $pending]} {
                set label "$label (solver fallback)"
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
        set map [lindex $solver_fallbacks $step]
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
                solver_step $step solver [join $map " -> "]]]
        }
    }
    return {}
}

proc ::swept::runner::prepare_rundir {key job} {
    # One folder per process and deck: two SWEPT runs sharing a work folder
    # never touch each other's run; the cache entry is what they share.
    set dir [::swept::kit::work runs $key.[pid]]
    file mkdir $dir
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
    if {[llength $probs]} {
        set retry [regexp -nocase {timestep too small} [join [dict get $parsed errors] \n]]
        set how [expr {[dict exists $job solver] ? " (with solver fallback [dict get $job solver])" : ""}]
        return [list "deck '[dict get $job name]'$how ([file join $dir deck.sp]): [join $probs {; }]" $retry]
    }
    set vals [dict create]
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

# Local pool: one `xargs -P N` process starts the ngspice runs and prints
# "status dir" as each ends; Tcl's event loop collects them.  (Forking ngspice
# from this process itself costs more per deck than the run at 8 jobs: the
# interpreter holds the kit's netlists and Liberty text.  See reports/bench.txt.)
proc ::swept::runner::Pool {pending label total} {
    variable stats
    variable P
    array unset P
    set P(running) 1
    set P(done) 0
    set P(n) [llength $pending]
    set P(errors) {}
    set P(t0) [clock milliseconds]
    set P(last) 0
    set P(label) $label
    set P(hits) [expr {$total - $P(n)}]
    set P(total) $total
    set items [dict create]
    set dirs {}
    foreach item $pending {
        lassign $item key job
        set dir [prepare_rundir $key $job]
        dict set items $dir [list $key $job]
        lappend dirs $dir
    }
    # The list goes in a file (xargs -a): feeding it through the same pipe
    # that reports completions would deadlock once both pipe buffers fill.
    set list [::swept::kit::work pool.[pid].txt]
    set f [open $list w]
    puts $f [join $dirs \n]
    close $f
    set cmd [list xargs -a $list -d \n -n 1 -P [jobs] sh -c \
        {cd "$1" && ngspice -b -o ngspice.log deck.sp >/dev/null 2>&1; echo "$? $1"} sh]
    if {[catch {open "|$cmd 2>@stderr" r} ch]} {
        ::swept::fail RUN-3 "cannot start the ngspice pool: $ch"
    }
    fconfigure $ch -blocking 0 -buffering line
    fileevent $ch readable [list ::swept::runner::Finished $ch $items]
    while {$P(running)} {
        vwait ::swept::runner::P(tick)
    }
    set stats(seconds) [expr {$stats(seconds) + ([clock milliseconds] - $P(t0)) / 1000.0}]
    file delete $list
    Progress 1
    if {$P(done) != $P(n)} {
        ::swept::fail RUN-6 "the ngspice pool ended after $P(done) of $P(n) decks"
    }
    return $P(errors)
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
        Progress 0
    }
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        catch {close $ch}
        set P(running) 0
        set P(tick) 1
    }
}

# Progress for long runs: decks done/total, cache hits, time left.
proc ::swept::runner::Progress {final} {
    variable P
    set now [clock milliseconds]
    if {!$final && $now - $P(last) < 2000} return
    set P(last) $now
    set el [expr {($now - $P(t0)) / 1000.0}]
    set left "?"
    if {$P(done) > 0} {
        set left [format %.0f [expr {$el / $P(done) * ($P(n) - $P(done))}]]
    }
    set done [expr {$P(done) + $P(hits)}]
    puts stderr [format "SWEPT: %s: %d/%d decks done (%d from cache), %.1f s elapsed, ~%s s left%s" \
        $P(label) $done $P(total) $P(hits) $el $left [expr {[llength $P(errors)] ? ", [llength $P(errors)] failed" : ""}]]
}

# GNU parallel engine: the same run folders handed to `parallel`, which can
# spread them over hosts (--sshloginfile); results come back through the same
# collect/cache path.  Hosts must share the work folder (same path).
proc ::swept::runner::Parallel {pending label total} {
    variable opt
    variable stats
    if {[auto_execok parallel] eq ""} {
        ::swept::fail RUN-5 "engine parallel: GNU parallel is not installed"
    }
    set dirs {}
    foreach item $pending {
        lassign $item key job
        lappend dirs [prepare_rundir $key $job]
    }
    set list [::swept::kit::work parallel.[pid].txt]
    set f [open $list w]
    puts $f [join $dirs \n]
    close $f
    set cmd [list parallel --will-cite -j [jobs]]
    if {[info exists opt(sshloginfile)] && $opt(sshloginfile) ne ""} {
        lappend cmd --sshloginfile $opt(sshloginfile)
    }
    lappend cmd {cd {} && ngspice -b -o ngspice.log deck.sp >/dev/null 2>&1; echo $? > status} :::: $list
    set t0 [clock milliseconds]
    catch {exec {*}$cmd 2>@stderr}
    set stats(seconds) [expr {$stats(seconds) + ([clock milliseconds] - $t0) / 1000.0}]
    file delete $list
    set errors {}
    foreach item $pending dir $dirs {
        lassign $item key job
        incr stats(ngspice_runs)
        set status 1
        if {[file exists $dir/status]} {
            set f [open $dir/status r]
            set status [string trim [read $f]]
            close $f
        }
        set problem [collect $key $job $dir $status]
        if {[llength $problem]} { lappend errors [list $key $job {*}$problem] }
    }
    puts stderr "SWEPT: $label: [llength $pending] decks run by GNU parallel, [expr {$total - [llength $pending]}] from cache"
    return $errors
}

# Bad input: each a clear error naming the cause, a non-zero exit code, and
# the cache entries computed before it left intact.
source [file join [file dirname [info script]] common.tcl]

# Snapshot of (part of) the cache before the failing runs.
proc cache_snapshot {} {
    set files [lsort [glob -nocomplain -directory [file join $::env(SWEPT_WORK) cache] */*.meas]]
    set pick [lrange $files 0 199]
    set sums [dict create]
    if {[llength $pick]} {
        foreach line [split [exec sha256sum {*}$pick] \n] {
            dict set sums [lindex $line 1] [lindex $line 0]
        }
    }
    return [list [llength $files] $sums]
}
# Make sure there is something in the cache to protect.
swept_ci_libs
set ::before [cache_snapshot]

test bad-cell {an unknown cell name} -body {
    swept_script {read_kit; define_cell NOSUCHx1 -flavour R}
} -match glob -result {1 *unknown cell NOSUCHx1_ASAP7_75t_R*}

test bad-pin-flavour {a flavour the kit does not have} -body {
    swept_script {read_kit; define_cell INVx1 -flavour XL}
} -match glob -result {1 *-flavour must be one of R, L, SL*}

test bad-kit-path {a missing kit folder is named} -body {
    swept_script {read_kit -pdk /nonexistent/asap7}
} -match glob -result {1 *kit folder /nonexistent/asap7 does not exist*}

test bad-liberty-path {a missing shipped-Liberty folder is named} -body {
    swept_script {read_kit -liberty /nonexistent/NLDM}
} -match glob -result {1 *shipped Liberty folder /nonexistent/NLDM does not exist*}

test bad-header {a malformed Liberty header (unknown time unit) is named} -body {
    swept_script "read_kit -liberty [file join $::swept_repo tests cases bad_header]; define_corner TT -models TT"
} -match glob -result {1 *malformed Liberty header in *asap7sc7p5t_INVBUF_RVT_TT_nldm_bad.lib: time_unit '1parsec'*}

test bad-deck {a deck ngspice rejects: the error names the deck, ngspice's message and the measurement} -body {
    swept_script {read_kit; define_corner TT -models TT; define_cell INVx1 -flavour R -edit {M0 L bogus}; char_run}
} -match glob -result {1 *SWEPT-RUN-1: 98 deck(s) failed*deck 'INVx1_ASAP7_75t_R A *deck.sp): ngspice: Undefined parameter \[bogus\]*measurement delay missing*}

test bad-edit {an edit naming a parameter the device does not have} -body {
    swept_script {read_kit; define_cell INVx1 -flavour R -edit {M0 nosuch 1}}
} -match glob -result {1 *device M0 of INVx1_ASAP7_75t_R has no nosuch=*}

test bad-corner {char_run on a corner never defined} -body {
    swept_script {read_kit; define_cell INVx1 -flavour R; char_run -corners XX}
} -match glob -result {1 *unknown corner XX*}

# A deck ngspice cannot integrate ("Timestep too small") is run again with
# the runner's solver fallbacks; the result is cached under the original
# deck's key with a note of the fallback.  This deck (plain OAI22 at SS, a
# floating internal node) fails with rshunt=1e12 and passes with 1e13.
test solver-fallback {a deck that does not converge is retried with the stated fallback, and says so} -body {
    if {[catch {::swept::kit::corner SS}]} { define_corner SS -models SS }
    set key [define_cell OAI22xp5 -flavour R -netlist plain]
    set cell [::swept::arcs::cell $key]
    foreach a [dict get $cell arcs] {
        if {[dict get $a pin] eq "B1" && [dict get $a when] eq "(A1 * A2 * !B2)"} { set arc $a }
    }
    set job [::swept::arcs::point_job $cell $arc fall 5 1.44 SS]
    set r [lindex [::swept::runner::run [list $job] fallback] 0]
    set key [lindex [::swept::runner::hash_texts [list [dict get $job text]]] 0]
    set f [open [::swept::runner::cache_path $key]]; set entry [read $f]; close $f
    list [expr {[dict get $r delay] > 0}] [regexp {# solver fallback: rshunt=1e12 -> rshunt=1e13} $entry]
} -cleanup {
    swept_fresh
} -result {1 1}

test solver-fallback-2 {the fallback edits only the .options line and stops when none applies} -body {
    set j [dict create name x text "* t\n.options klu rshunt=1e12 autostop\nR1 a b 1e12\n" expect {}]
    set a [::swept::runner::fallback $j]
    set b [::swept::runner::fallback $a]
    set c [::swept::runner::fallback $b]
    list [lindex [split [dict get $a text] \n] 1] [lindex [split [dict get $a text] \n] 2] \
        [lindex [split [dict get $b text] \n] 1] [llength $c]
} -result {{.options klu rshunt=1e13 autostop} {R1 a b 1e12} {.options rshunt=1e12 autostop} 0}

test cache-intact {the cache entries made before the failures are all there, unchanged} -body {
    lassign $::before n0 sums0
    lassign [cache_snapshot] n1 -
    set changed 0
    dict for {p s} $sums0 {
        if {![file exists $p] || [lindex [exec sha256sum $p] 0] ne $s} { incr changed }
    }
    list [expr {$n0 > 0}] [expr {$n1 >= $n0}] $changed
} -result {1 1 0}

cleanupTests

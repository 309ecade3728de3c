# UNMET.md's rows for `make lib`'s products against the left-out lists that
# make lib wrote beside them (committed copies in samples/make_lib/, run M3
# in the README): the Liberty's ccsn stages left out by the stage-table gate,
# and the SET data's arcs left out by its check or not built.  Every item in
# one must be in the other.
source [file join [file dirname [info script]] common.tcl]

proc unmet_make_lib_liberty {file} {
    set f [open $file]; set text [read $f]; close $f
    set out {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set c [lmap x [split $line |] {string trim $x}]
        if {[llength $c] < 6} { error "$file: unparsed line '$line'" }
        if {![regexp {^(.*) stage tables$} [lindex $c 1] - item] || [lindex $c 2] ne "csm_table"} {
            error "$file: a left-out item that is not a stage's tables: '$line'"
        }
        lappend out "[regsub {_ASAP7_75t_R$} [lindex $c 0] {}] $item"
    }
    return $out
}

# The SET data's list, less what other rows hold: stages left out of the
# waveform model (leftout-wave-*) and kinds with several stages
# (wave-multistage).
proc unmet_make_lib_set {file} {
    set out {}
    foreach row [::swept::settab::read_leftout $file] {
        if {[llength $row] < 4} { error "$file: unparsed row '$row'" }
        lassign $row cell arc pol what
        set cell [regsub {_ASAP7_75t_R$} $cell {}]
        if {[string match "left out:*" $what] || [string match "not built: several channel-connected*" $what]} continue
        set item [expr {[string match "not built:*" $what] ? "$cell $arc" : "$cell $arc $pol"}]
        if {$item ni $out} { lappend out $item }
    }
    return $out
}

test unmet-make-lib-liberty {UNMET.md leftout-ccsn-make-lib names exactly the stages make lib's Liberty left out (samples/make_lib/swept_R_TT_0p70V_25C.leftout)} -body {
    set have [unmet_make_lib_liberty [file join $::swept_repo samples make_lib swept_R_TT_0p70V_25C.leftout]]
    set want [::swept_unmet_leftouts make-lib]
    list [llength $have] [expr {[lsort $have] eq [lsort $want] ? "same" : "file: $have; UNMET.md: $want"}]
} -result {16 same}

test unmet-make-lib-set {UNMET.md leftout-setdata-make-lib names exactly the arcs and stages make lib's SET data left out by its check or could not build (samples/make_lib/swept_set_R_TT_0p70V_25C.set.leftout)} -body {
    set have [unmet_make_lib_set [file join $::swept_repo samples make_lib swept_set_R_TT_0p70V_25C.set.leftout]]
    set want [::swept_unmet_leftouts make-lib-set]
    list [llength $have] [expr {[lsort $have] eq [lsort $want] ? "same" : "file: $have; UNMET.md: $want"}]
} -result {19 same}

# A list with one item more or less than UNMET.md's, in a copy: each caught.
test unmet-make-lib-planted {a copy of the Liberty's left-out list with one stage removed, and one with a stage added, no longer match UNMET.md; a garbled line is an error} -body {
    set src [file join $::swept_repo samples make_lib swept_R_TT_0p70V_25C.leftout]
    set f [open $src]; set lines [split [read $f] \n]; close $f
    set k [lsearch -glob $lines "NAND2xp5_ASAP7_75t_R |*"]
    set want [lsort [::swept_unmet_leftouts make-lib]]
    set out {}
    set less [file join $::swept_tmp unmet-less.leftout]
    ::swept::write_text $less [join [lreplace $lines $k $k] \n]
    lappend out [expr {[lsort [unmet_make_lib_liberty $less]] eq $want}]
    set more [file join $::swept_tmp unmet-more.leftout]
    ::swept::write_text $more [join [linsert $lines $k "INVx1_ASAP7_75t_R | A stage tables | csm_table | 6.00 % | 5.00 % | planted"] \n]
    lappend out [expr {[lsort [unmet_make_lib_liberty $more]] eq $want}]
    set bad [file join $::swept_tmp unmet-bad.leftout]
    ::swept::write_text $bad [join [lreplace $lines $k $k "NAND2xp5_ASAP7_75t_R A when B"] \n]
    lappend out [catch {unmet_make_lib_liberty $bad} m] [string match "*unmet-bad.leftout: unparsed line*" $m]
    set out
} -result {0 0 1 1}

cleanupTests

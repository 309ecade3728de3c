# Shared set-up for SWEPT's tests: the package, a work folder outside the
# repo, and number matching with a stated tolerance.
package require tcltest 2.5
namespace import -force ::tcltest::*
set ::swept_repo [file normalize [file join [file dirname [info script]] ..]]
if {[lsearch $auto_path [file join $::swept_repo lib]] < 0} {
    lappend auto_path [file join $::swept_repo lib]
}
package require swept
if {![info exists ::env(SWEPT_WORK)]} {
    set ::env(SWEPT_WORK) [file join $::env(HOME) .cache swept]
}
# One temporary folder per test run, made under TMPDIR (default /tmp) and
# removed at the end: two runs on one machine never share a path.  Every
# file a test writes goes under it, and TMPDIR points into it for the tools
# the tests start (abc in Yosys writes its yosys-abc-* folders there).
if {![info exists ::swept_tmp]} {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set ::swept_tmp [file join $base swept-tests-[pid]-[clock milliseconds]]
    file mkdir [file join $::swept_tmp tmp]
    set ::swept_tmp_base $base
    unset base
    proc ::swept_tmp_cleanup {} {
        file delete -force $::swept_tmp
        set ::env(TMPDIR) $::swept_tmp_base
    }
    # A test file run alone removes the folder when its tests end; under
    # all.tcl the folder stays until every file has run (all.tcl removes it).
    if {![info exists ::swept_totals]} {
        proc ::tcltest::cleanupTestsHook {} { ::swept_tmp_cleanup }
    }
}
# (Set for each test file: tcltest restores the environment after each.)
set ::env(TMPDIR) [file join $::swept_tmp tmp]

# customMatch within: expected is "value tolerance" (relative, e.g. "1.5 0.01"
# means within 1 %); the result must be a number inside it.
proc ::swept_within {expected actual} {
    lassign $expected value tol
    if {![string is double -strict $actual]} { return 0 }
    if {$value == 0} { return [expr {abs($actual) <= $tol}] }
    return [expr {abs($actual - $value) <= $tol * abs($value)}]
}
::tcltest::customMatch within ::swept_within

# Run a SWEPT script in a separate process (as a user would); returns
# {exit-code output}.
proc ::swept_script {text} {
    set f [::tcltest::makeFile $text swept_script_[pid].tcl $::swept_tmp]
    set rc 0
    if {[catch {exec [file join $::swept_repo bin swept] $f 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] 2]
        if {$rc eq ""} { set rc 1 }
    }
    return [list $rc $out]
}

# Fresh characterisation state for a test file.
proc ::swept_fresh {} {
    # Whoever starts afresh invalidates the CI sample's memo: its cells are gone.
    unset -nocomplain ::swept_ci_libs_memo
    ::swept::arcs::clear_cells
    # (stage tables are keyed by cell and netlist source: a cell redefined
    # from a planted copy of a netlist file is another stage)
    ::swept::csm::clear
    ::swept::kit::clear_corners
    ::swept::qcrit::clear
    ::swept::runner::reset_stats
    read_kit
    define_corner TT -models TT
}

# The CI sample: every kind in R (a complete library that Yosys can map) plus
# one cell of each other flavour and two plain-netlist cells.
set ::swept_ci_sample {
    {INVx1 R extracted} {INVx4 R extracted} {NAND3xp33 R extracted} {NOR3xp33 R extracted}
    {AOI21xp5 R extracted} {OAI22xp5 R extracted} {MAJIxp5 R extracted} {XOR2xp5 R extracted}
    {BUFx2 R extracted} {NAND2xp5 R extracted}
    {NAND3xp33 L extracted} {NOR3xp33 SL extracted}
    {INVx1 R plain} {AOI21xp5 R plain}
}

# Characterise the CI sample once per test run (later calls hit the cache and
# the memo) and write its libraries.  Returns a dict:
#   R L SL -> extracted libraries of those flavours, plain -> plain R library.
proc ::swept_ci_libs {} {
    if {[info exists ::swept_ci_libs_memo]} { return $::swept_ci_libs_memo }
    swept_fresh
    foreach c $::swept_ci_sample {
        lassign $c kind flavour netlist
        define_cell $kind -flavour $flavour -netlist $netlist
    }
    set t0 [clock milliseconds]
    char_run -corners TT
    puts "CI sample characterised in [expr {([clock milliseconds]-$t0)/1000.0}] s: [::swept::runner::stats]"
    set dir [file join $::swept_tmp lib]
    file mkdir $dir
    set out [dict create]
    foreach fl {R L SL} {
        dict set out $fl [file join $dir swept_${fl}_TT_0p70V_25C.lib]
        write_lib [dict get $out $fl] -corner TT -flavour $fl
    }
    dict set out plain [file join $dir swept_R_TT_0p70V_25C_plain.lib]
    write_lib [dict get $out plain] -corner TT -flavour R -netlist plain
    set ::swept_ci_libs_memo $out
    return $out
}

# Compare every table value and pin capacitance of the cells in FRESH with the
# same cells in COMMITTED; "ok N" (values compared) or the worst difference.
proc compare_libs {fresh committed tol} {
    set a [::swept::lib::read_library $fresh]
    set b [::swept::lib::read_library $committed]
    set worst 0.0
    set n 0
    set where ""
    foreach ca [::swept::lib::groups $a cell] {
        set name [lindex $ca 2 0]
        set cb [::swept::lib::group $b cell $name]
        if {![llength $cb]} { return "cell $name missing from $committed" }
        foreach pa [::swept::lib::groups $ca pin] {
            set pb [::swept::lib::group $cb pin [lindex $pa 2 0]]
            foreach k {rise_capacitance fall_capacitance} {
                set va [::swept::lib::attr $pa $k ""]
                if {$va eq ""} continue
                set e [expr {abs($va - [::swept::lib::attr $pb $k]) / abs([::swept::lib::attr $pb $k])}]
                incr n
                if {$e > $worst} { set worst $e; set where "$name $k" }
            }
            foreach ta [::swept::lib::groups $pa timing] {
                set tb [::swept::lib::timing_of $cb [lindex $pa 2 0] [::swept::lib::attr $ta related_pin] [::swept::lib::attr $ta when ""]]
                if {![llength $tb]} { return "$name: arc missing from $committed" }
                if {[::swept::lib::attr $ta timing_sense] ne [::swept::lib::attr $tb timing_sense]} {
                    return "$name [::swept::lib::attr $ta related_pin]: timing_sense [::swept::lib::attr $ta timing_sense] vs [::swept::lib::attr $tb timing_sense]"
                }
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    set tta [::swept::lib::timing_table $ta $kind]
                    set ttb [::swept::lib::timing_table $tb $kind]
                    # The same index points (refinement adds its own per table).
                    foreach ax {index_1 index_2} {
                        if {[llength [dict get $tta $ax]] != [llength [dict get $ttb $ax]]} {
                            return "$name [::swept::lib::attr $ta related_pin] $kind: $ax has [llength [dict get $tta $ax]] points, [llength [dict get $ttb $ax]] in $committed"
                        }
                        foreach xa [dict get $tta $ax] xb [dict get $ttb $ax] {
                            if {abs($xa - $xb) > 1e-6 * max(abs($xb), 1e-9)} {
                                return "$name [::swept::lib::attr $ta related_pin] $kind: $ax point $xa vs $xb in $committed"
                            }
                        }
                    }
                    set xa [dict get $tta values]
                    set xb [dict get $ttb values]
                    foreach ra $xa rb $xb {
                        foreach va $ra vb $rb {
                            set e [expr {abs($va - $vb) / max(abs($vb), 1.0)}]
                            incr n
                            if {$e > $worst} { set worst $e; set where "$name $kind" }
                        }
                    }
                }
            }
        }
    }
    if {$worst > $tol} { return "worst [format %.4f $worst] at $where" }
    return "ok $n"
}

# A planted bug in a SPICE netlist file: a copy of SRC at DST with one device
# line of subcircuit CELL changed (in the line of device DEV, FROM replaced
# by TO, once), opened by SPICE comment lines NOTE, which must say that it is
# a deliberate test bug.  Nothing else differs from SRC.  Returns {DST N}: N
# is the changed line's number in the copy.
proc ::swept_spice_copy {src dst cell dev from to note} {
    if {![string match "DELIBERATE TEST BUG*" $note]} { error "a planted copy's first line says DELIBERATE TEST BUG" }
    set f [open $src]
    set t [read $f]
    close $f
    set a [string first "\n.subckt $cell " $t]
    if {$a < 0} { error "no .subckt $cell in $src" }
    set e [string first "\n.ends" $t $a]
    set d [string first "\n$dev " $t $a]
    if {$d < 0 || $d > $e} { error "no device $dev in $cell of $src" }
    set eol [string first "\n" $t [expr {$d + 1}]]
    set line [string range $t [expr {$d + 1}] [expr {$eol - 1}]]
    set at [string first $from $line]
    if {$at < 0} { error "device $dev of $cell in $src has no '$from': $line" }
    set line2 [string replace $line $at [expr {$at + [string length $from] - 1}] $to]
    set head [lmap l [split $note \n] {string cat "* " $l}]
    ::swept::write_text $dst "[join $head \n]\n[string range $t 0 $d]$line2[string range $t $eol end]"
    set n [expr {[llength $head] + [regexp -all \n [string range $t 0 $d]] + 1}]
    return [list $dst $n]
}

# A row of UNMET.md (the one list) by its id, in any of its tables: returns
# the measured value (the first number in its 'measured' column) and its
# 'bound' column.  A row without a number in 'measured' is an error.
proc ::swept_unmet_row {id} {
    set f [open [file join $::swept_repo UNMET.md]]
    set text [read $f]
    close $f
    set header {}
    foreach line [split $text \n] {
        if {![string match |* $line]} { set header {}; continue }
        set cells [lmap c [split [string trim $line |] |] {string trim $c}]
        if {![llength $header]} { set header $cells; continue }
        if {[lindex $cells 0] eq $id} {
            set mi [lsearch -exact $header measured]
            set bi [lsearch -exact $header bound]
            if {$mi < 0 || ![regexp {[-+]?[0-9]+(\.[0-9]+)?} [lindex $cells $mi] v]} {
                error "UNMET.md row $id has no measured number"
            }
            return [list $v [expr {$bi >= 0 ? [lindex $cells $bi] : ""}]]
        }
    }
    error "UNMET.md has no row $id"
}

# Every number in the 'measured' column of UNMET.md's row ID, in order.
proc ::swept_unmet_numbers {id} {
    set f [open [file join $::swept_repo UNMET.md]]
    set text [read $f]
    close $f
    set header {}
    foreach line [split $text \n] {
        if {![string match |* $line]} { set header {}; continue }
        set cells [lmap c [split [string trim $line |] |] {string trim $c}]
        if {![llength $header]} { set header $cells; continue }
        if {[lindex $cells 0] eq $id} {
            set mi [lsearch -exact $header measured]
            return [regexp -all -inline {[-+]?[0-9]+(?:\.[0-9]+)?} [lindex $cells $mi]]
        }
    }
    error "UNMET.md has no row $id"
}

# The left-out rows of UNMET.md ("## Left out": | id | leaves | in | gate |
# bound | measured | where | measured reason |) for the product or sample IN
# (ci-sample, corner-sample, libs-all, waveform-model, ...): a list of the
# items each row names in its 'leaves' column ("cell item gate[@corner]",
# separated by "; ").
proc ::swept_unmet_leftouts {in} {
    set f [open [file join $::swept_repo UNMET.md]]
    set text [read $f]
    close $f
    set out {}
    set sect ""
    foreach line [split $text \n] {
        if {[regexp {^## (.*)$} $line - sect]} continue
        if {$sect ne "Left out" || ![regexp {^\| [a-z0-9]+(-[a-z0-9]+)+ \|} $line]} continue
        set cells [lmap c [split [string trim $line |] |] {string trim $c}]
        if {[lindex $cells 2] ne $in} continue
        foreach item [split [string map {"; " \x1f} [string trim [lindex $cells 1] `]] \x1f] {
            lappend out [string trim $item " `"]
        }
    }
    return $out
}

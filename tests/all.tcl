# Runs every tests/*.test in this interpreter and ends with "N passed, N failed".
# tcltest's runAllTests exits 0 and resets its counters before it returns; in
# one process the counters are cumulative at each cleanupTests call, so the
# hook keeps the latest values.
package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
set ::swept_totals [dict create passed 0 failed 0 skipped 0 skipped_constraint 0 t0 [clock milliseconds]]
set ::swept_stage_t [clock milliseconds]
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    # Each test file is a CI stage: say how long it took.
    set now [clock milliseconds]
    if {[file tail [info script]] ne "all.tcl"} {
        puts [format "stage %-16s %6.1f s" [file tail [info script]] [expr {($now - $::swept_stage_t) / 1000.0}]]
    }
    set ::swept_stage_t $now
    dict set ::swept_totals passed $numTests(Passed)
    dict set ::swept_totals failed $numTests(Failed)
    dict set ::swept_totals skipped $numTests(Skipped)
    # A test skipped by a constraint passes by doing nothing: count them (this
    # file's; tcltest empties the array after each file).  Tests left out by
    # the caller's -match/-skip are not counted.
    variable skippedBecause
    foreach {why n} [array get skippedBecause] {
        if {![string match userSpecified* $why]} {
            dict incr ::swept_totals skipped_constraint $n
            puts "$n test(s) of [file tail [info script]] skipped by constraint '$why'"
            unset skippedBecause($why)
        }
    }
}
tcltest::configure -testdir $here -singleproc 1 -verbose {body error} {*}$argv
set rc [tcltest::runAllTests]
# A test file that dies before its tests run counts as a failure too.
if {$rc && [dict get $::swept_totals failed] == 0} {
    puts "a test file exited with an error (see 'Test file error' above)"
    dict set ::swept_totals failed 1
}
# Nothing may be skipped (a skipped test passes by doing nothing): each
# skip counts as a failure.
set unasked [dict get $::swept_totals skipped_constraint]
if {$unasked > 0} {
    puts "$unasked test(s) skipped by a constraint: a skipped test counts as failed"
    dict incr ::swept_totals failed $unasked
}
if {[llength [info commands ::swept_tmp_cleanup]]} { ::swept_tmp_cleanup }
set el [expr {([clock milliseconds] - [dict get $::swept_totals t0]) / 1000.0}]
puts "tests took [format %.0f $el] s, [dict get $::swept_totals skipped] skipped"
puts "[dict get $::swept_totals passed] passed, [dict get $::swept_totals failed] failed"
exit [expr {[dict get $::swept_totals failed] > 0 ? 1 : 0}]

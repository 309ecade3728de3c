# Runs every tests/*.test in this interpreter and ends with "N passed, N failed".
# tcltest's runAllTests exits 0 and resets its counters at the end of each
# file, so totals are gathered in cleanupTestsHook.
package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
set ::swept_totals [dict create passed 0 failed 0 skipped 0 t0 [clock milliseconds]]
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    dict incr ::swept_totals passed $numTests(Passed)
    dict incr ::swept_totals failed $numTests(Failed)
    dict incr ::swept_totals skipped $numTests(Skipped)
}
tcltest::configure -testdir $here -singleproc 1 -verbose {body error} {*}$argv
tcltest::runAllTests
set el [expr {([clock milliseconds] - [dict get $::swept_totals t0]) / 1000.0}]
puts "tests took [format %.0f $el] s, [dict get $::swept_totals skipped] skipped"
puts "[dict get $::swept_totals passed] passed, [dict get $::swept_totals failed] failed"
exit [expr {[dict get $::swept_totals failed] > 0 ? 1 : 0}]

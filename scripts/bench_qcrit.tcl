# Critical-charge search cost: ngspice runs per critical charge and wall time
# per cell, plain bisection (fixed 1 fC start, halve the bracket) against the
# secant search (C*VDD/2 start, Illinois regula falsi, probe across), both to
# 0.5 % of Q, each cell in a fresh work folder (no cache hits).
# Usage: swept scripts/bench_qcrit.tcl OUT
set out [expr {[llength $argv] ? [lindex $argv 0] : "reports/bench_qcrit.txt"}]
set base [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] swept-bench-qcrit-[pid]]
set jobs [expr {[info exists ::env(SWEPT_JOBS)] ? $::env(SWEPT_JOBS) : [exec nproc]}]
set L {}
lappend L "SWEPT critical-charge search cost ([clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, $jobs jobs, [exec nproc] cpus)"
lappend L "strike finfet7 (2/10 ps), TT 0.7 V, R flavour, loads 0.72 2.88 11.52 fF, every input state, resolution 0.5 % of Q"
lappend L [format "%-10s %5s | %-8s %6s %6s %8s | %-8s %6s %6s %8s | %s" cell cases bisect runs/Q max wall_s secant runs/Q max wall_s "max |Q diff|"]
foreach kind {INVx1 NOR3xp33 OAI22xp5 XOR2xp5} {
    set row {}
    set qs {}
    foreach method {bisect secant} {
        file delete -force $base
        ::swept::arcs::clear_cells
        ::swept::kit::clear_corners
        ::swept::qcrit::clear
        read_kit -work $base
        define_corner TT -models TT
        define_cell $kind -flavour R
        define_strike finfet7
        set t0 [clock milliseconds]
        char_run -what qcrit -qcrit_method $method -jobs $jobs
        set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
        set res [::swept::qcrit::all_results]
        set runs [lmap r $res {dict get $r runs}]
        lappend row $method [format %.2f [expr {[::tcl::mathop::+ {*}$runs] / double([llength $runs])}]] \
            [tcl::mathfunc::max {*}$runs] [format %.1f $wall]
        lappend qs [lmap r $res {dict get $r qcrit}]
    }
    set d 0
    foreach a [lindex $qs 0] b [lindex $qs 1] { set d [expr {max($d, abs($a - $b) / $b)}] }
    lappend L [format "%-10s %5d | %-8s %6s %6s %8s | %-8s %6s %6s %8s | %.2f %%" $kind [llength $res] {*}$row [expr {100*$d}]]
}
file delete -force $base
lappend L "Both stop when the bracket is within 0.5 % of Q and report its upper end, so they agree to about 0.5 %."
file mkdir [file dirname $out]
set f [open $out w]
puts $f [join $L \n]
close $f
puts [join $L \n]

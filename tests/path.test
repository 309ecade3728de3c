# Proof 3: a whole timed path.  A chain of different cells, written as
# Verilog and timed by OpenSTA with SWEPT's own Liberty, against ngspice of
# the same chain of extracted transistor netlists: path delay within 10 %
# for a rising and a falling input edge, at a few input slews and loads.
source [file join [file dirname [info script]] common.tcl]

set ::path_t0 [clock milliseconds]
set ::path_libs [swept_ci_libs]
set ::path_lib [dict get $::path_libs R]

# Nine stages, nine different cells.  Side inputs chosen so that four of the
# stages sit in one of several sensitising states (a 'when' arc in the
# Liberty): AOI21 B, OAI22 A1, MAJI A, XOR2 A.
set ::path_cells {
    INVx1
    {NAND3xp33 A {B 1 C 1}}
    {NOR3xp33 A {B 0 C 0}}
    {AOI21xp5 B {A1 0 A2 1}}
    {OAI22xp5 A1 {A2 0 B1 1 B2 0}}
    {MAJIxp5 A {B 1 C 0}}
    {XOR2xp5 A {B 0}}
    BUFx2
    INVx4
}
# The same kinds through other pins and other states (XOR2 inverting, OAI22
# and MAJI through their last pins), ending non-inverting.
set ::path_cells2 {
    {XOR2xp5 B {A 1}}
    {MAJIxp5 C {A 0 B 1}}
    {OAI22xp5 B2 {A1 1 A2 1 B1 0}}
    INVx1
    {AOI21xp5 A1 {A2 1 B 0}}
    {NOR3xp33 C {A 0 B 0}}
    {NAND3xp33 B {A 1 C 1}}
    INVx4
}
set ::path_chain [::swept::path::chain $::path_cells R]
set ::path_chain2 [::swept::path::chain $::path_cells2 R]
set ::path_results {}

# Compare one chain at one point; keeps the result for the summary.
proc path_point {chain slew load} {
    set r [::swept::path::compare $chain $::path_lib $slew $load TT]
    lappend ::path_results $r
    puts -nonewline [::swept::path::table $r]
    return $r
}

# |error| of both edges, one line, so a failure shows both numbers.
proc path_errors {r} {
    return [lmap row [dict get $r rows] {format %.4f [dict get $row error]}]
}

proc path_within {expected actual} {
    foreach e $actual {
        if {![string is double -strict $e] || abs($e) > $expected} { return 0 }
    }
    return [expr {[llength $actual] == 2}]
}
customMatch pathwithin path_within

test path-1.0 {the chain has at least 6 different cells, each its own kit cell} -body {
    set kinds [lsort -unique [lmap s [dict get $::path_chain stages] {dict get $s name}]]
    list [expr {[llength $kinds] >= 6}] [llength [dict get $::path_chain stages]]
} -result {1 9}

test path-1.1 {sta vs ngspice, 9-cell chain, slew 10 ps, load 3 fF: within 10 % both edges} -body {
    set ::path_r1 [path_point $::path_chain 10 3]
    path_errors $::path_r1
} -match pathwithin -result 0.10

test path-1.2 {sta vs ngspice, 9-cell chain, slew 80 ps, load 15 fF: within 10 % both edges} -body {
    set ::path_r2 [path_point $::path_chain 80 15]
    path_errors $::path_r2
} -match pathwithin -result 0.10

test path-1.3 {sta vs ngspice, other pins and states, slew 40 ps, load 8 fF: within 10 %} -body {
    set ::path_r3 [path_point $::path_chain2 40 8]
    path_errors $::path_r3
} -match pathwithin -result 0.10

test path-1.4 {sta printed no line starting with Warning or Error} -body {
    set bad {}
    foreach r [list $::path_r1 $::path_r2 $::path_r3] {
        lappend bad {*}[regexp -all -inline -line {^(?:Warning|Error).*$} [dict get $r sta log]]
    }
    list [expr {[string length [dict get $::path_r1 sta log]] > 0}] $bad
} -result {1 {}}

test path-1.5 {sta timed each stage through the arc of its side-input state} -body {
    dict get $::path_r1 sta arcs
} -result {u1 {} u2 {} u3 {} u4 !A1*A2 u5 (!A2*B1)*!B2 u6 B*!C u7 !B u8 {} u9 {}}

test path-1.6 {edges: the 9-cell chain inverts, the 8-cell one does not; ngspice saw the slew asked for} -body {
    set out {}
    foreach r [list $::path_r1 $::path_r3] {
        foreach row [dict get $r rows] {
            lappend out [dict get $row edge]->[dict get $row out_edge]
        }
    }
    lappend out [format %.2f [dict get $::path_r2 spice rise in_slew]] [format %.2f [dict get $::path_r2 spice fall in_slew]]
} -result {rise->fall fall->rise rise->rise fall->fall 80.00 80.00}

test path-1.7 {stage arrivals grow along the chain in both tools} -body {
    set bad {}
    foreach who {sta spice} {
        foreach e {rise fall} {
            set prev 0
            foreach a [dict get $::path_r1 $who $e arrivals] {
                if {$a <= $prev} { lappend bad "$who $e $a" }
                set prev $a
            }
        }
    }
    list [llength [dict get $::path_r1 spice rise arrivals]] $bad
} -result {9 {}}

test path-2.1 {check_path prints the table and returns the comparison (cached decks)} -body {
    set r [check_path -liberty $::path_lib -flavour R -cells $::path_cells -slew 10 -load 3 -corner TT]
    list [llength [dict get $r rows]] [expr {[dict get $r rows] eq [dict get $::path_r1 rows]}]
} -match glob -output "path: INVx1/A NAND3xp33/A(B=1,C=1) *rise->fall *fall->rise *" -result {2 1}

test path-2.2 {side values that do not sensitise the pin are an error naming the stage} -body {
    ::swept::path::chain {INVx1 {NAND3xp33 A {B 0 C 1}}} R
} -returnCodes error -match glob -result {*SWEPT-PATH-5*NAND3xp33 A {B 0 C 1}*does not follow A*}

test path-2.3 {check_path needs -liberty; a missing Liberty file is an error} -body {
    list [catch {check_path -cells {INVx1}} e1] $e1 \
        [catch {check_path -cells {INVx1} -corner TT -liberty $::swept_tmp/no-such.lib} e2] $e2
} -match glob -result {1 {*-liberty is required*} 1 {*PATH-9*no-such.lib*}}

# Summary for the log: delays, errors, time.
set ::path_worst 0.0
foreach r $::path_results {
    foreach row [dict get $r rows] {
        set ::path_worst [expr {max($::path_worst, abs([dict get $row error]))}]
    }
}
puts [format "path.test: %d comparisons, worst |error| %.2f %%, %.1f s (including the CI sample)" \
    [llength $::path_results] [expr {100 * $::path_worst}] [expr {([clock milliseconds] - $::path_t0) / 1000.0}]]
puts -nonewline [::swept::path::stage_table $::path_chain $::path_r1]

# The CI gate: the timed path's SDF, written by OpenSTA and read back by it.
test path-sdf {write_sdf then read_sdf of the 9-cell path: no Warning or Error line, the same arrivals (0.01 ps)} -body {
    set r [::swept::path::sdf_roundtrip $::path_chain $::path_lib 10 3]
    set same 1
    foreach e {rise fall} {
        if {abs([dict get $r arrivals_lib $e] - [dict get $r arrivals_sdf $e]) > 0.01} { set same 0 }
    }
    puts "SDF round trip: [string length [dict get $r sdf]] bytes, arrivals [dict get $r arrivals_lib] (library) / [dict get $r arrivals_sdf] (SDF)"
    list [dict get $r warnings] $same [regexp {\(COND } [dict get $r sdf]]
} -result {{} 1 1}

cleanupTests

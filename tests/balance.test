# Milestone 3: report_balance.  On the CI sample (R, TT): the report, and the
# ranking by SWEPT's tables against ngspice on fanout-3 chains of four kinds
# whose per-stage broadening differs by more than the tables' error there
# (0.8 ps, reports/balance_check.txt); the full ten-kind ranking is a row of
# UNMET.md.
source [file join [file dirname [info script]] common.tcl]

set ::bal_dir [expr {[info exists ::swept_tmp] ? [file join $::swept_tmp balance] : "/tmp/swept-tests/balance"}]
file mkdir $::bal_dir
swept_ci_libs

test balance-report {report_balance ranks every R cell by |dt_chain|, names the polarity it broadens, writes text and picture} -body {
    set rows [report_balance -corner TT -file [file join $::bal_dir b.txt] -png [file join $::bal_dir b.png]]
    set rows [lmap r $rows {expr {[dict get $r flavour] eq "R" ? $r : [continue]}}]
    set sorted 1
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {abs([dict get [lindex $rows $i] dt_chain]) > abs([dict get [lindex $rows [expr {$i-1}]] dt_chain])} { set sorted 0 }
    }
    list [llength $rows] $sorted [lsort -unique [lmap r $rows {dict get $r broadens}]] \
        [file exists [file join $::bal_dir b.png]] [dict get [lindex $rows 0] kind]
} -result {10 1 {0->1->0 1->0->1} 1 XOR2xp5}

test balance-polarity-rule {dt > 0 broadens 1->0->1 through an inverting arc, 0->1->0 through a non-inverting one} -body {
    set out {}
    foreach r [::swept::balance::rows TT] {
        set inv [expr {[dict get $r sense] ne "positive_unate"}]
        set want [expr {([dict get $r dt_chain] > 0) == $inv ? "1->0->1" : "0->1->0"}]
        if {$want ne [dict get $r broadens]} { lappend out [dict get $r name] }
    }
    set out
} -result {}

test balance-ngspice {the ranking of XOR2xp5, NOR3xp33, NAND3xp33 and INVx1 agrees with ngspice's per-stage broadening on fanout-3 chains} -body {
    set rows [lmap r [::swept::balance::rows TT] {
        expr {[dict get $r flavour] eq "R" && [dict get $r kind] in {XOR2xp5 NOR3xp33 NAND3xp33 INVx1} ? $r : [continue]}}]
    set m [::swept::balance::measure $rows TT $::bal_dir]
    puts [::swept::balance::check_text $m]
    set c [::swept::balance::check $m]
    list [dict get $c table] [expr {[dict get $c table] eq [dict get $c sim]}]
} -result {{XOR2xp5 NOR3xp33 NAND3xp33 INVx1} 1}

cleanupTests

# SET proof on the chains of tests/cases/chains: the surrogate (paper,
# transfer and waveform models) against ngspice playback of the same netlists.
#   bin/swept scripts/set_chains.tcl OUTDIR [R,L,SL] [TT:TT:0,TT_lv:TT:1,...] [inv1_l1,...] [PREFIX]
# contexts: corner:models:reduced (default TT and SS at nominal and 0.5 V).  Writes OUTDIR/PREFIX.tsv,
# OUTDIR/PREFIX_summary.txt, OUTDIR/PREFIX.png (PREFIX: chains) and OUTDIR/k_fit.tsv (with the default prefix).
set out [lindex $argv 0]
proc arg {i default} {
    set v [expr {[llength $::argv] > $i ? [lindex $::argv $i] : $default}]
    return [split $v ,]
}
set flavours [arg 1 R,L,SL]
set contexts [lmap c [arg 2 TT:TT:0,TT_lv:TT:1,SS:SS:0,SS_lv:SS:1] {split $c :}]
set chains [arg 3 inv1_l1,inv1_l3,inv4_l1,inv4_l3,nn_l1,nn_l3]
set prefix [expr {[llength $argv] > 4 ? [lindex $argv 4] : "chains"}]
# A 6th argument nostrike: trapezoids only, no strike tables (SL at FF).
if {[lindex $argv 5] eq "nostrike"} { set ::swept::setproof::with_strikes 0 }
set cases [file join $::swept::home tests cases chains]
read_kit
foreach ctx $contexts {
    lassign $ctx name models red
    if {$red} { define_corner $name -models $models -reduced } else { define_corner $name -models $models }
}
define_strike finfet7
set t0 [clock milliseconds]
set res [::swept::setproof::run $cases $flavours [lmap c $contexts {lindex $c 0}] $chains]
file mkdir $out
# Every stage of every chain goes to build/reports/chains_all.tsv (about 700 KiB);
# the committed chains.tsv keeps the R flavour's rows (every corner, supply and chain)
# so that the repository holds short reports only.
set tsv [::swept::setproof::chains_tsv $res]
file mkdir build/reports
::swept::write_text build/reports/${prefix}_all.tsv $tsv
set keep {}
foreach line [split [string trimright $tsv \n] \n] {
    if {$prefix ne "chains" || [string match "#*" $line] || [string match "chain\t*" $line] || [lindex [split $line \t] 1] eq "R"} { lappend keep $line }
}
::swept::write_text [file join $out $prefix.tsv] "[join $keep \n]\n"
if {$prefix eq "chains"} { ::swept::write_text [file join $out k_fit.tsv] [::swept::setproof::k_tsv $res] }
set sum [::swept::setproof::summary $res]
::swept::write_text [file join $out ${prefix}_summary.txt] $sum
puts $sum
::swept::setproof::plot $res [file join $out $prefix.png]
puts "set_chains: [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"

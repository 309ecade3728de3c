# Balance reports: every cell kind x flavour at every corner and supply
# (reports/balance_<corner>_<vdd>.txt, bar charts in PICDIR), and the ranking
# checked against ngspice on 20-stage fanout-3 chains of each kind (R, TT:
# reports/balance_check.txt).
#   bin/swept scripts/balance.tcl [REPORTDIR] [PICDIR]
lassign $argv repdir picdir
if {$repdir eq ""} { set repdir reports }
if {$picdir eq ""} { set picdir build/reports }
source [file join [file dirname [info script]] full_set.tcl]
char_run -what delay
foreach corner [::swept::kit::corner_names] {
    set tag [::swept::report::qcrit_file_tag $corner]
    report_balance -corner $corner -file $repdir/balance_$tag.txt -png $picdir/balance_$tag.png
}
# The check: R at TT.
set rows [lmap r [::swept::balance::rows TT] {expr {[dict get $r flavour] eq "R" ? $r : [continue]}}]
set dir [::swept::kit::work balance [pid]]
file mkdir $dir
set m [::swept::balance::measure $rows TT $dir]
file delete -force $dir
::swept::write_text $repdir/balance_check.txt [::swept::balance::check_text $m]
puts [::swept::balance::check_text $m]

# All 18 libraries: 10 cell kinds x R/L/SL x TT/FF/SS at nominal supply and at
# the reduced supply (0.5 V), extracted netlists, with delays and the critical
# charge of the default strike; and the per-corner critical-charge reports.
# Usage: swept scripts/corners.tcl LIBDIR REPORTDIR PICTUREDIR
lassign $argv libdir repdir picdir
foreach {v d} {libdir build/libs repdir reports picdir build/reports} {
    if {[set $v] eq ""} { set $v $d }
}
source [file join [file dirname [info script]] full_set.tcl]
# Delays and critical charge (the SET tables of all 18 are 'make set-all').
char_run -what delay
char_run -what qcrit
file mkdir $libdir
foreach corner [::swept::kit::corner_names] {
    foreach flavour {R L SL} {
        set name [::swept::libwrite::lib_name $flavour [::swept::kit::corner $corner]]
        write_lib $libdir/$name.lib -corner $corner -flavour $flavour
        puts "wrote $libdir/$name.lib"
    }
    set tag [::swept::report::qcrit_file_tag $corner]
    report_qcrit -corner $corner -tsv $repdir/qcrit_$tag.tsv -histogram $repdir/qcrit_hist_$tag.txt \
        -png $picdir/qcrit_hist_$tag.png
}

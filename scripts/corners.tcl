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
# The gates write_lib ran on each library (gates::liberty): a short report
# of what was judged and what was left out (each library's own list is
# beside it in LIBDIR, <name>.leftout).
set L {}
lappend L "Gates of the 18 libraries (write_lib: kit median per arc and table kind at nominal supply, off-grid"
lappend L "against fresh ngspice at every grid cell's geometric midpoint, critical-charge playback); swept scripts/corners.tcl"
lappend L [format "%-28s %5s %5s %8s %8s %8s  %s" library cells left kitmed offgrid qcrit "off-grid worst"]
set lefts {}
foreach corner [::swept::kit::corner_names] {
    foreach flavour {R L SL} {
        set name [::swept::libwrite::lib_name $flavour [::swept::kit::corner $corner]]
        set g $::swept::libwrite::verdicts([file normalize $libdir/$name.lib])
        set vs [dict get $g verdicts]
        set cnt [dict create]
        foreach v $vs {
            set k [expr {[string match kit_median* [dict get $v gate]] ? "kitmed" : [dict get $v gate]}]
            dict incr cnt "$k n"
            if {![dict get $v pass]} {
                dict incr cnt "$k miss"
                lappend lefts "$name | [dict get $v cell] | [dict get $v item] | [dict get $v gate] | [::swept::gates::fmt_value [dict get $v measured] [dict get $v unit]] | [dict get $v where]"
            }
        }
        set f {}
        foreach k {kitmed offgrid qcrit_playback} {
            set n [expr {[dict exists $cnt "$k n"] ? [dict get $cnt "$k n"] : 0}]
            set m [expr {[dict exists $cnt "$k miss"] ? [dict get $cnt "$k miss"] : 0}]
            lappend f "$m/$n"
        }
        set og [dict get $g offgrid]
        set out [lsort -unique [lmap v $vs {expr {[dict get $v pass] || [dict get $v gate] eq "qcrit_playback" ? [continue] : [dict get $v cell]}}]]
        set ncells [llength [lsort -unique [lmap v $vs {dict get $v cell}]]]
        lappend L [format "%-28s %5d %5d %8s %8s %8s  %+.2f %%" $name [expr {$ncells - [llength $out]}] [llength $out] {*}$f \
            [expr {100 * [dict get $og worst]}]]
    }
}
lappend L "(kitmed, offgrid, qcrit: items missed / judged)"
lappend L ""
lappend L "Left out ([llength $lefts]): library | cell | item | gate | measured | worst point"
lappend L {*}$lefts
::swept::write_text $repdir/gates_libs.txt "[join $L \n]\n"
puts [join $L \n]

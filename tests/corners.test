# Milestone 1b: corners TT/FF/SS at nominal supply and at 0.5 V.  A fixed CI
# sample (INVx1 and NOR3xp33, R) is characterised fresh at all six corners;
# the committed R libraries of every corner serve the path checks.
source [file join [file dirname [info script]] common.tcl]

set ::corner_names {TT FF SS TT_lv FF_lv SS_lv}
proc corner_libs {} {
    if {[info exists ::corner_libs_memo]} { return $::corner_libs_memo }
    swept_fresh
    foreach m {TT FF SS} {
        if {[catch {::swept::kit::corner $m}]} { define_corner $m -models $m }
        define_corner ${m}_lv -models $m -reduced
    }
    define_cell INVx1 -flavour R
    define_cell NOR3xp33 -flavour R
    set t0 [clock milliseconds]
    char_run -corners $::corner_names
    puts "corner sample: [::swept::runner::stats], [expr {([clock milliseconds]-$t0)/1000.0}] s"
    set out [dict create]
    file mkdir $::swept_tmp/corners
    foreach c $::corner_names {
        set name [::swept::libwrite::lib_name R [::swept::kit::corner $c]]
        dict set out $c $::swept_tmp/corners/$name.lib
        write_lib [dict get $out $c] -corner $c -flavour R
    }
    set ::corner_libs_memo $out
    return $out
}
set libs [corner_libs]

# --- each library says its own conditions ------------------------------------
foreach {c name vdd temp} {
    TT swept_R_TT_0p70V_25C 0.7 25   FF swept_R_FF_0p77V_0C 0.77 0    SS swept_R_SS_0p63V_100C 0.63 100
    TT_lv swept_R_TT_0p50V_25C 0.5 25 FF_lv swept_R_FF_0p50V_0C 0.5 0 SS_lv swept_R_SS_0p50V_100C 0.5 100
} {
    test corner-header-$c "$c: library name, nom_voltage, nom_temperature, voltage_map, operating_conditions" -body {
        set lib [::swept::lib::read_library [dict get $libs $c]]
        set oc [lindex [::swept::lib::groups $lib operating_conditions] 0]
        list [lindex $lib 2 0] [::swept::lib::attr $lib nom_voltage] [::swept::lib::attr $lib nom_temperature] \
            [lindex [::swept::lib::cattrs $lib voltage_map] 0] [::swept::lib::attr $oc voltage] \
            [::swept::lib::attr $oc temperature] [expr {[::swept::lib::attr $lib default_operating_conditions] eq [lindex $oc 2 0]}]
    } -result [list $name $vdd $temp [list VDD $vdd] $vdd $temp 1]
}

test corner-nominal-from-header {nominal supply and temperature are read from each shipped header} -body {
    lmap m {TT FF SS} {
        set h [::swept::kit::header [lindex [::swept::kit::lib_files R $m] 0]]
        set c [::swept::kit::corner $m]
        expr {[dict get $c vdd] == [dict get $h nom_voltage] && [dict get $c temp] == [dict get $h nom_temperature]}
    }
} -result {1 1 1}

# --- Proof 1 at FF and SS: against the shipped tables ---------------------------
foreach m {TT FF SS} {
    foreach class {delay transition} {
        test corner-accuracy-$m-$class "$m nominal: median |error| of $class vs the shipped tables at most 10 %" -body {
            set errs {}
            foreach r [::swept::report::accuracy_data $m] {
                if {[dict get $r class] eq $class} {
                    lappend errs {*}[lmap e [dict get $r errs] {expr {abs($e)}}]
                }
            }
            set med [::swept::report::median $errs]
            expr {[llength $errs] >= 196 && $med <= 0.10 ? "ok" : "median $med over [llength $errs]"}
        } -result ok
    }
}

test corner-no-reference-at-0p5 {at 0.5 V there is no shipped reference: nothing is compared} -body {
    llength [::swept::report::accuracy_data {TT_lv FF_lv SS_lv}]
} -result 0

# --- committed R samples of every corner reproduced within 0.5 % ---------------
foreach c $::corner_names {
    test corner-samples-$c "$c: fresh INVx1/NOR3xp33 reproduce the committed R sample within 0.5 %" -body {
        set name [file tail [dict get $libs $c]]
        set r [compare_libs [dict get $libs $c] [file join $::swept_repo samples $name] 0.005]
        expr {[string match "ok *" $r] ? "ok" : $r}
    } -result ok
}

# --- Proof 2 at every corner: the gates write_lib ran on each library --------------
# The same gates as char.test (gates::liberty): at the nominal corners the
# kit median and the off-grid check; at 0.5 V, with no shipped reference,
# the off-grid check against fresh ngspice (5 %, or the deck's measured
# resolution) alone.  Every verdict passes, or its cell is a left-out row of
# UNMET.md for this sample.
foreach c $::corner_names {
    test corner-gates-$c "$c: every gate verdict of the R library: the misses are exactly UNMET.md's left-out rows for the corner sample" -body {
        set g $::swept::libwrite::verdicts([file normalize [dict get $libs $c]])
        set og [dict get $g offgrid]
        puts "off-grid at $c: [dict get $og decks] decks, worst [format %+.2f [expr {100*[dict get $og worst]}]] % ([dict get $og where])"
        set missed {}
        foreach v [dict get $g verdicts] {
            if {![dict get $v pass]} { lappend missed "[dict get $v cell] [dict get $v item] [dict get $v gate]" }
        }
        set want [lmap x [::swept_unmet_leftouts corner-sample] {expr {[string match "*@$c" $x] ? [string range $x 0 end-[string length "@$c"]] : [continue]}}]
        list [expr {[dict get $og n] > 0}] [expr {[lsort $missed] eq [lsort $want] ? "same" : "missed: $missed; UNMET.md: $want"}]
    } -result {1 same}
}

# --- Proof 2 at 0.5 V: a timed path of 9 different cells at each corner ------
set ::corner_chain [::swept::path::chain {
    INVx1 {NAND3xp33 A {B 1 C 1}} {NOR3xp33 A {B 0 C 0}} {AOI21xp5 B {A1 0 A2 1}}
    {OAI22xp5 A1 {A2 0 B1 1 B2 0}} {MAJIxp5 A {B 1 C 0}} {XOR2xp5 A {B 0}} BUFx2 INVx4
} R]
foreach c {TT_lv FF_lv SS_lv} {
    test corner-path-$c "$c: STA with the committed R library vs ngspice, 9-cell chain, within 10 % both edges" -body {
        set lib [file join $::swept_repo samples [::swept::libwrite::lib_name R [::swept::kit::corner $c]].lib]
        set r [::swept::path::compare $::corner_chain $lib 40 4 $c]
        puts -nonewline "$c: [::swept::path::table $r]"
        set errs [lmap row [dict get $r rows] {dict get $row error}]
        set warn [llength [dict get $r sta warnings]]
        expr {$warn == 0 && [llength $errs] == 2 && max(abs([lindex $errs 0]), abs([lindex $errs 1])) <= 0.10 ? "ok" : "errors $errs warnings $warn"}
    } -result ok
}

# --- Proof 3: several corners at once in OpenSTA; SS > TT > FF at nominal -------
test corner-sta-multi {define_corners ss tt ff with the committed R libraries: SS > TT > FF on both edges} -body {
    set libs3 [dict create]
    foreach {c m} {ss SS tt TT ff FF} {
        dict set libs3 $c [file join $::swept_repo samples [::swept::libwrite::lib_name R [::swept::kit::corner $m]].lib]
    }
    set r [::swept::path::sta_corners $::corner_chain $libs3 40 4]
    puts "multi-corner STA (ps): [lmap c {ss tt ff} {list $c [dict get $r $c rise] [dict get $r $c fall]}]"
    set ok [llength [dict get $r warnings]]
    foreach e {rise fall} {
        if {!([dict get $r ss $e] > [dict get $r tt $e] && [dict get $r tt $e] > [dict get $r ff $e])} { incr ok }
    }
    set ok
} -result 0

cleanupTests

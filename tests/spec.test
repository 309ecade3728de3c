# The specification (tests/cases/spec.tcl) against what SWEPT uses, writes
# and checks: gate bounds, corners (models, supply, temperature), the
# reduced supply, thresholds, units, index grids, pin limits, the strikes and
# the critical-charge definition, the SDC of the timed-path checks, and no
# derate written.  Each value is compared both ways (a key in one and not the
# other fails), and a garbled or missing spec fails.
source [file join [file dirname [info script]] common.tcl]

set ::spec_file [file join $::swept_repo tests cases spec.tcl]
source $::spec_file
set ::spec $::swept_spec

proc spec_same {a b} {
    # Two dicts of numbers or strings: equal keys, equal values (numbers by value).
    set bad {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        if {![dict exists $a $k]} { lappend bad "$k: missing from the first"; continue }
        if {![dict exists $b $k]} { lappend bad "$k: missing from the second"; continue }
        set x [dict get $a $k]
        set y [dict get $b $k]
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {$x != $y} { lappend bad "$k: $x vs $y" }
        } elseif {$x ne $y} { lappend bad "$k: $x vs $y" }
    }
    return $bad
}

test spec-gates {every gate bound SWEPT judges by equals the spec's, and no gate is in one only} -body {
    spec_same [dict get $::spec gates] [::swept::gates::bounds]
} -result {}

test spec-gates-garbled {a spec whose bound differs by 0.1 % of itself, or that lacks a bound, or has one SWEPT lacks, is caught} -body {
    set g [dict get $::spec gates]
    set k [lindex [dict keys $g] 0]
    set out {}
    lappend out [llength [spec_same [dict replace $g $k [expr {[dict get $g $k] * 1.001}]] [::swept::gates::bounds]]]
    lappend out [llength [spec_same [dict remove $g $k] [::swept::gates::bounds]]]
    lappend out [llength [spec_same [dict replace $g nosuch_gate 1] [::swept::gates::bounds]]]
    set out
} -result {1 1 1}

test spec-file-garbled {a spec file cut short is an error, not an empty spec} -body {
    set f [open $::spec_file]; set t [read $f]; close $f
    set cut [file join $::swept_tmp spec_cut.tcl]
    ::swept::write_text $cut [string range $t 0 [expr {[string length $t] / 2}]]
    set i [interp create]
    set rc [catch {$i eval [list source $cut]} m]
    interp delete $i
    set rc
} -result 1

test spec-corners {define_corner gives the spec's models, supply, temperature and nominal flag for each corner; -reduced the spec's supply} -body {
    swept_fresh
    set out {}
    dict for {name c} [dict get $::spec corners] {
        set m [dict get $c models]
        if {[dict get $c nominal]} {
            if {[catch {::swept::kit::corner $name}]} { define_corner $name -models $m }
        } else {
            define_corner $name -models $m -reduced
        }
        set got [::swept::kit::corner $name]
        lappend out {*}[spec_same $c [dict create models [dict get $got models] vdd [dict get $got vdd] temp [dict get $got temp] nominal [dict get $got nominal]]]
    }
    list $out [expr {$::swept::reduced_vdd == [dict get $::spec reduced_vdd]}]
} -result {{} 1}

test spec-headers {every shipped header SWEPT reads (R/L/SL x TT/FF/SS) has the spec's thresholds, units and delay grids} -body {
    set bad {}
    foreach fl [dict get $::spec flavours] {
        foreach m {TT FF SS} {
            foreach f [::swept::kit::lib_files $fl $m] {
                set h [::swept::kit::header $f]
                dict for {k v} [dict get $::spec thresholds] {
                    if {[dict get $h $k] != $v} { lappend bad "[file tail $f] $k [dict get $h $k]" }
                }
                foreach k {time_unit voltage_unit} {
                    if {[dict get $h $k] ne [dict get $::spec units $k]} { lappend bad "[file tail $f] $k [dict get $h $k]" }
                }
                if {[dict get $h cap_unit] ne [dict get $::spec units cap_unit]} { lappend bad "[file tail $f] cap_unit [dict get $h cap_unit]" }
                dict for {tn t} [dict get $h templates] {
                    if {![string match delay_template_7x7_* $tn]} continue
                    # The templates' own indices (the cells override index_2 per drive).
                    set fam x1
                    if {[dict get $t index_1] ne [dict get $::spec slew_index]} { lappend bad "[file tail $f] $tn index_1" }
                    if {[lmap x [dict get $t index_2] {expr {double($x)}}] ne [lmap x [dict get $::spec load_index $fam] {expr {double($x)}}]} {
                        lappend bad "[file tail $f] $tn index_2 [dict get $t index_2]"
                    }
                }
            }
        }
    }
    set bad
} -result {}

test spec-nominal-from-header {the nominal corners' supply and temperature are the shipped headers' (the spec agrees with the kit)} -body {
    set bad {}
    dict for {name c} [dict get $::spec corners] {
        if {![dict get $c nominal]} continue
        set h [::swept::kit::header [lindex [::swept::kit::lib_files R [dict get $c models]] 0]]
        if {[dict get $h nom_voltage] != [dict get $c vdd] || [dict get $h nom_temperature] != [dict get $c temp]} {
            lappend bad "$name: header [dict get $h nom_voltage] V [dict get $h nom_temperature] C"
        }
    }
    set bad
} -result {}

test spec-grids-used {the grid SWEPT characterises for each kind is the spec's slew index and the load index of its family} -body {
    swept_fresh
    set bad {}
    foreach k [dict get $::spec kinds] {
        set key [define_cell $k -flavour R]
        set g [::swept::arcs::grid [::swept::arcs::cell $key] TT]
        regexp {(x[0-9]+|xp)[0-9]*$} $k - fam
        if {[dict get $g index_1] ne [dict get $::spec slew_index]} { lappend bad "$k index_1 [dict get $g index_1]" }
        if {[lmap x [dict get $g index_2] {expr {double($x)}}] ne [lmap x [dict get $::spec load_index $fam] {expr {double($x)}}]} {
            lappend bad "$k index_2 [dict get $g index_2]"
        }
    }
    set bad
} -result {}

test spec-written-library {a written library carries the spec's thresholds, units, pin limits and no derate} -body {
    set lib [dict get [swept_ci_libs] R]
    set L [::swept::lib::read_library $lib]
    set bad {}
    dict for {k v} [dict get $::spec thresholds] {
        if {[::swept::lib::attr $L $k] != $v} { lappend bad "$k [::swept::lib::attr $L $k]" }
    }
    if {[::swept::lib::attr $L time_unit] ne [dict get $::spec units time_unit]} { lappend bad time_unit }
    if {[::swept::lib::attr $L default_max_transition] != [dict get $::spec pin_limits max_transition]} { lappend bad default_max_transition }
    foreach c [::swept::lib::groups $L cell] {
        foreach p [::swept::lib::groups $c pin] {
            set mt [::swept::lib::attr $p max_transition ""]
            if {$mt ne "" && $mt != [dict get $::spec pin_limits max_transition]} { lappend bad "[lindex $c 2 0] [lindex $p 2 0] max_transition $mt" }
        }
    }
    set f [open $lib]; set t [read $f]; close $f
    if {[regexp -nocase {derate|ocv_} [string map {slew_derate_from_library {}} $t]]} { lappend bad "a derate or ocv entry is written" }
    list $bad [dict get $::spec derates]
} -result {{} {}}

test spec-strikes {the strikes SWEPT knows, the default strike, and the critical-charge threshold, loads and resolution are the spec's} -body {
    set bad {}
    dict for {n s} [dict get $::spec strikes] {
        if {![dict exists $::swept::qcrit::known $n]} { lappend bad "$n unknown"; continue }
        lassign [dict get $::swept::qcrit::known $n] a b
        if {$a != [dict get $s tau_a] || $b != [dict get $s tau_b]} { lappend bad "$n $a/$b" }
    }
    foreach n [dict keys $::swept::qcrit::known] {
        if {![dict exists [dict get $::spec strikes] $n]} { lappend bad "$n not in the spec" }
    }
    if {$::swept::qcrit::loads ne [dict get $::spec qcrit loads]} { lappend bad "loads $::swept::qcrit::loads" }
    if {$::swept::qcrit::resolution != [dict get $::spec qcrit resolution]} { lappend bad "resolution" }
    # The default strike of char_run -what qcrit when none is defined.
    set f [open [file join $::swept_repo lib swept swept.tcl]]; set t [read $f]; close $f
    if {![regexp {define_strike (\w+)\n\s+set strikes (\w+)} $t - d1 d2] || $d1 ne [dict get $::spec default_strike] || $d2 ne $d1} {
        lappend bad "default strike"
    }
    # The threshold: the search's margin is the excursion minus this fraction of VDD.
    if {$::swept::qcrit::threshold != [dict get $::spec qcrit threshold]} { lappend bad "threshold $::swept::qcrit::threshold" }
    set bad
} -result {}

test spec-sdc {the SDC of the timed-path checks: clock periods, input transition and output load are the spec's} -body {
    set f [open [file join $::swept_repo lib swept tools.tcl]]; set t [read $f]; close $f
    set f [open [file join $::swept_repo lib swept seq.tcl]]; set s [read $f]; close $f
    set sdc [dict get $::spec sdc]
    set bad {}
    if {![regexp {create_clock -name vclk -period (\S+)} $t - p] || $p != [dict get $sdc comb_clock_period]} { lappend bad "comb clock" }
    if {![regexp {set_input_transition (\S+) \[all_inputs\]} $t - x] || $x != [dict get $sdc comb_input_transition]} { lappend bad "input transition" }
    if {![regexp {set_load (\S+) \[all_outputs\]} $t - x] || $x != [dict get $sdc comb_output_load]} { lappend bad "output load" }
    if {![regexp {create_clock -name clk -period (\S+) } $s - x] || $x != [dict get $sdc reg_clock_period]} { lappend bad "register clock" }
    set bad
} -result {}

test spec-kinds {the default sample (make lib) and the CI sample are the spec's kinds; the flop is the spec's} -body {
    set f [open [file join $::swept_repo scripts default_sample.tcl]]; set t [read $f]; close $f
    regexp {foreach kind \{([^\}]*)\}} $t - kinds
    set ci [lsort -unique [lmap c $::swept_ci_sample {lindex $c 0}]]
    list [expr {[lsort $kinds] eq [lsort [dict get $::spec kinds]]}] [expr {$ci eq [lsort [dict get $::spec kinds]]}] \
        [::swept::seq::is_sequential [lindex [dict get $::spec flops] 0]_ASAP7_75t_R R]
} -result {1 1 1}

cleanupTests

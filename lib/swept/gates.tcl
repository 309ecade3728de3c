# Gates room: the bounds SWEPT judges its models by, the verdicts, and the
# left-out list.  A gate is judged per item (a cell's arc and table kind at a
# corner, a stage, a critical-charge case); an item that misses leaves what
# SWEPT writes and is named, with its measured error, in the left-out list
# written beside the product.  The bounds are the specification's
# (tests/cases/spec.tcl; tests/spec.test holds them equal); none is widened
# or floored to pass.

namespace eval ::swept::gates {
    # Every bound, by name (relative bounds as fractions, absolute ones in
    # the library's time unit where the name ends _ps).
    variable bounds [dict create \
        kit_median_extracted 0.10 \
        kit_median_plain     0.25 \
        kit_floor_ps         1.0 \
        offgrid              0.05 \
        offgrid_floor_delay_ps      0.036 \
        offgrid_floor_transition_ps 0.31 \
        path                 0.10 \
        chain_stage          0.10 \
        chain_near_ps        3.0 \
        chain_final          0.10 \
        chain_filtered       0 \
        near_tp              3.0 \
        strike               0.05 \
        strike_near_ps       3.0 \
        qcrit_integral       0.01 \
        qcrit_play_under     0.99 \
        qcrit_play_over      1.01 \
        qcrit_model          0.02 \
        flop_median          0.10 \
        flop_offgrid         0.05 \
        csm_table            0.05 \
        csm_floor_cap_fF     4.9e-4 \
        csm_floor_iout_uA    5.5e-5 \
        csm_floor_iint_uA    4.0e-4 \
        csm_floor_iin_uA     4.2e-11 \
        miller               0.02 \
        setdata_width        0.05 \
        setdata_near_ps      3.0 \
        setdata_filter_play  0.02]
}

proc ::swept::gates::bound {name} {
    variable bounds
    if {![dict exists $bounds $name]} {
        ::swept::fail GATE-1 "no gate named $name (known: [join [dict keys $bounds] {, }])"
    }
    return [dict get $bounds $name]
}

proc ::swept::gates::bounds {} {
    variable bounds
    return $bounds
}

# |VALUE - REF| within BOUND of |REF|, or within FLOOR absolute (FLOOR: the
# reference's own measured resolution where the value nears zero; 0 = none).
proc ::swept::gates::rel_ok {value ref bound {floor 0.0}} {
    set d [expr {abs($value - $ref)}]
    expr {$d <= $bound * abs($ref) || $d <= $floor}
}

# A stage-table entry of KIND (iout, iin, iint, c:r,c) in SI units against a
# fresh ngspice value: within the stage-table bound of the simulated value,
# or within the reference's measured resolution for that kind.
proc ::swept::gates::csm_ok {kind table sim} {
    switch -glob -- $kind {
        c:*  { set floor [expr {[bound csm_floor_cap_fF] * 1e-15}] }
        iout { set floor [expr {[bound csm_floor_iout_uA] * 1e-6}] }
        iint { set floor [expr {[bound csm_floor_iint_uA] * 1e-6}] }
        iin  { set floor [expr {[bound csm_floor_iin_uA] * 1e-6}] }
        default { ::swept::fail GATE-1 "stage-table entry kind $kind has no gate" }
    }
    rel_ok $table $sim [bound csm_table] $floor
}

# The relative error of VALUE against REF with the denominator floored at
# FLOOR (the kit-table error of the accuracy reports: floor 1 time unit).
proc ::swept::gates::rel_err {value ref {floor 0.0}} {
    set den [expr {max(abs($ref), $floor)}]
    if {$den == 0} { return [expr {$value == 0 ? 0.0 : Inf}] }
    expr {($value - $ref) / double($den)}
}

# A median of |errors| within BOUND.  An empty list is a check that could not
# run: it fails (never a pass, never a zero).
proc ::swept::gates::median_ok {errs bound} {
    if {![llength $errs]} { return 0 }
    expr {[::swept::report::median [lmap e $errs {expr {abs($e)}}]] <= $bound}
}

# --- verdicts ---------------------------------------------------------------------------------

# One verdict: ITEM names what is judged (cell, pin, when, table kind, stage
# ...), GATE the bound's name, MEASURED the value compared (with UNIT), PASS
# 0/1, WHERE the worst point in words.
proc ::swept::gates::verdict {cell item gate measured unit pass {where ""} {bound ""}} {
    if {$bound eq ""} { set bound [bound $gate] }
    dict create cell $cell item $item gate $gate measured $measured unit $unit \
        bound $bound pass [expr {$pass ? 1 : 0}] where $where
}

# Cells with at least one failing verdict of a gate that leaves the whole
# cell out (not a stage's tables or a critical-charge group, which leave
# alone).
proc ::swept::gates::failing_cells {verdicts} {
    set out {}
    foreach v $verdicts {
        if {[dict get $v gate] in {csm_table qcrit_playback}} continue
        if {![dict get $v pass] && [dict get $v cell] ni $out} { lappend out [dict get $v cell] }
    }
    return [lsort $out]
}

proc ::swept::gates::fmt_value {v unit} {
    if {![string is double -strict $v]} { return $v }
    if {$unit eq "%"} { return [format "%.2f %%" [expr {100.0 * $v}]] }
    if {$unit eq ""} { return [format %g $v] }
    return [format "%.3g %s" $v $unit]
}

# The left-out list of one product: a header, one line per failing verdict,
# and a count of the verdicts judged per gate.
proc ::swept::gates::leftout_text {product verdicts {extra {}}} {
    set L {}
    lappend L "# SWEPT left-out list for $product"
    lappend L "# Each line: an item whose gate missed; it is not in $product."
    lappend L "# cell | item | gate | measured | bound | worst point"
    set n 0
    foreach v $verdicts {
        if {[dict get $v pass]} continue
        incr n
        lappend L [join [list [dict get $v cell] [dict get $v item] [dict get $v gate] \
            [fmt_value [dict get $v measured] [dict get $v unit]] [fmt_value [dict get $v bound] [dict get $v unit]] \
            [dict get $v where]] " | "]
    }
    foreach line $extra { lappend L $line }
    set per [dict create]
    foreach v $verdicts {
        dict incr per "[dict get $v gate] judged"
        if {![dict get $v pass]} { dict incr per "[dict get $v gate] missed" }
    }
    set counts {}
    foreach g [lsort -unique [lmap v $verdicts {dict get $v gate}]] {
        set j [dict get $per "$g judged"]
        set m [expr {[dict exists $per "$g missed"] ? [dict get $per "$g missed"] : 0}]
        lappend counts "$g: $j judged, $m missed"
    }
    lappend L "# gates: [join $counts {; }]"
    set fc [failing_cells $verdicts]
    lappend L "# left out: $n item(s)[expr {[llength $fc] ? "; whole cells: [join $fc {, }]" : ""}]"
    return "[join $L \n]\n"
}

# Read a left-out list back: a list of dicts cell item gate measured bound where.
proc ::swept::gates::read_leftout {path} {
    if {![file exists $path]} {
        ::swept::fail GATE-2 "left-out list $path is missing"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    set lineno 0
    set seen_counts 0
    foreach line [split $text \n] {
        incr lineno
        if {[string match "# gates:*" $line]} { set seen_counts 1 }
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set parts [lmap p [split [string map {" | " \x1f} $line] \x1f] {string trim $p}]
        if {[llength $parts] != 6} {
            ::swept::fail GATE-3 "$path:$lineno: a left-out line has [llength $parts] fields, 6 expected: $line"
        }
        lassign $parts cell item gate measured bound where
        lappend out [dict create cell $cell item $item gate $gate measured $measured bound $bound where $where]
    }
    if {!$seen_counts} {
        ::swept::fail GATE-3 "$path: no '# gates:' line (the list was cut short or is not SWEPT's)"
    }
    return $out
}

# --- the gates of a written Liberty ---------------------------------------------------------------

# Judge the library FILE as written, for the characterised cells KEYS at
# CORNER: per combinational cell, arc (pin, when) and table kind the median
# against the kit's shipped table (nominal corners: the shipped tables exist
# there only) and the worst against fresh ngspice at off-grid points; per
# flop and table the median against the kit and its off-grid
# clock-to-output; per critical-charge group the playback at 0.99 and 1.01
# of the written charge.  Returns a dict: verdicts, offgrid (the off-grid
# figures), and text (a few lines saying what was judged).
proc ::swept::gates::liberty {file keys corner} {
    set verdicts {}
    set lib [::swept::lib::read_library $file]
    set comb {}
    set flops {}
    foreach key $keys {
        if {[dict exists [::swept::arcs::cell $key] seq]} { lappend flops $key } else { lappend comb $key }
    }
    set text {}
    set c [::swept::kit::corner $corner]
    # Kit median per arc and table kind, on the kit's points of the written table.
    if {[dict get $c nominal]} {
        foreach key $comb {
            lappend verdicts {*}[kit_median_verdicts $lib $key $corner]
        }
        foreach key $flops {
            lappend verdicts {*}[flop_median_verdicts $key $corner]
        }
    } else {
        lappend text "kit median: no shipped tables at $corner ([dict get $c vdd] V); judged against fresh ngspice only"
    }
    set og {}
    if {[llength $comb]} {
        set og [::swept::arcs::offgrid_gate $comb $corner $file]
        lappend verdicts {*}[dict get $og verdicts]
        lappend text [format "off-grid: %d decks, %d values, median |error| %.2f %%, worst %+.2f %% (%s)" \
            [dict get $og decks] [dict get $og n] [expr {100 * [dict get $og median]}] [expr {100 * [dict get $og worst]}] [dict get $og where]]
    }
    foreach key $flops {
        set fo [::swept::seq::offgrid_check $key $corner $file]
        set name [dict get [::swept::arcs::cell $key] name]
        set bad {}
        foreach r [dict get $fo rows] {
            lassign $r kind slew load v spice e
            if {![rel_ok $v $spice [bound flop_offgrid] [bound offgrid_floor_[expr {[string match cell_* $kind] ? "delay" : "transition"}]_ps]]} {
                lappend bad $r
            }
        }
        lappend verdicts [verdict $name "clock-to-output and transition" flop_offgrid [dict get $fo worst] % \
            [expr {![llength $bad] && [dict get $fo n] > 0}] "[dict get $fo n] points, [llength $bad] missed; [dict get $fo where]"]
    }
    # Critical charge as written: playback just under and just over it.
    lappend verdicts {*}[qcrit_verdicts $file $comb $corner]
    return [dict create verdicts $verdicts offgrid $og text $text]
}

# The written table KIND of a timing group at the point (X1, X2), which must
# be one of its index points (refinement keeps the kit's points).
proc ::swept::gates::on_grid {tab x1 x2} {
    set i [lsearch -real [dict get $tab index_1] $x1]
    set j [lsearch -real [dict get $tab index_2] $x2]
    if {$i < 0 || $j < 0} {
        foreach {ax x k} [list index_1 $x1 $i index_2 $x2 $j] {
            if {$k >= 0} continue
            set k [lsearch -exact [lmap v [dict get $tab $ax] {expr {abs($v - $x) <= 1e-6 * abs($x)}}] 1]
            if {$ax eq "index_1"} { set i $k } else { set j $k }
        }
    }
    if {$i < 0 || $j < 0} { return "" }
    lindex [dict get $tab values] $i $j
}

proc ::swept::gates::kit_median_verdicts {lib key corner} {
    set cell [::swept::arcs::cell $key]
    set name [dict get $cell name]
    set bound [bound [expr {[dict get $cell netlist] eq "extracted" ? "kit_median_extracted" : "kit_median_plain"}]]
    set gate [expr {[dict get $cell netlist] eq "extracted" ? "kit_median_extracted" : "kit_median_plain"}]
    set floor [bound kit_floor_ps]
    set lc [::swept::lib::group $lib cell $name]
    if {![llength $lc]} { ::swept::fail GATE-4 "kit median: $name is not in the written library" }
    set models [dict get [::swept::kit::corner $corner] models]
    lassign [::swept::kit::ref_cell $name [dict get $cell flavour] $models] f refcell
    set out [dict get $cell info output]
    set g [::swept::arcs::grid $cell $corner]
    set verdicts {}
    foreach arc [dict get $cell arcs] {
        set item "[dict get $arc pin][expr {[dict get $arc when] ne {} ? " when [dict get $arc when]" : ""}]"
        set rt [::swept::lib::timing_of $refcell $out [dict get $arc pin] [dict get $arc when]]
        set mt [::swept::lib::timing_of $lc $out [dict get $arc pin] [dict get $arc when]]
        if {![llength $mt]} { ::swept::fail GATE-4 "kit median: $name $item has no timing group in the written library" }
        if {![llength $rt]} {
            # The kit has no such arc: nothing to compare with (named).
            lappend verdicts [verdict $name "$item (all tables)" $gate 0.0 % 0 "the shipped library has no arc $item to compare with"]
            continue
        }
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set ref [::swept::lib::timing_table $rt $kind]
            set mine [::swept::lib::timing_table $mt $kind]
            if {![llength $mine]} { ::swept::fail GATE-4 "kit median: $name $item has no $kind table in the written library" }
            set errs {}
            set worst 0.0
            set where ""
            foreach x [dict get $g index_1] {
                foreach y [dict get $g index_2] {
                    set a [on_grid $mine $x $y]
                    set b [on_grid $ref $x $y]
                    if {$a eq "" || $b eq ""} {
                        ::swept::fail REP-2 "$name $item $kind: the point slew=$x load=$y is not on [expr {$a eq "" ? "the written" : "the shipped"}] table's grid"
                    }
                    set e [rel_err $a $b $floor]
                    lappend errs $e
                    if {abs($e) > abs($worst)} { set worst $e; set where "slew=$x load=$y ([format %.4g $a] vs [format %.4g $b])" }
                }
            }
            set med [::swept::report::median [lmap e $errs {expr {abs($e)}}]]
            lappend verdicts [verdict $name "$item $kind" $gate $med % [median_ok $errs $bound] \
                "median of [llength $errs] points; worst [format %+.1f [expr {100 * $worst}]] % at $where"]
        }
    }
    return $verdicts
}

proc ::swept::gates::flop_median_verdicts {key corner} {
    set verdicts {}
    set bound [bound flop_median]
    foreach r [::swept::seq::compare $key $corner] {
        set errs [::swept::seq::rel_errs $r]
        set med [::swept::report::median [lmap e $errs {expr {abs($e)}}]]
        set w [dict get $r worst]
        set wtxt [expr {[dict get $r mode] eq "abs" ? [format "%+.2f ps" $w] : [format "%+.1f %%" [expr {100 * $w}]]}]
        lappend verdicts [verdict [dict get $r cell] [dict get $r table] flop_median $med % [median_ok $errs $bound] \
            "median of [llength $errs] points, relative to max(|shipped|, 1 ps); worst $wtxt at [dict get $r where]"]
    }
    return $verdicts
}

# Playback of every written critical charge: a fresh strike deck at 0.99 of
# it must stay short of VDD/2 and one at 1.01 must reach it.
proc ::swept::gates::qcrit_verdicts {file keys corner} {
    set written [::swept::qcrit::read_lib $file]
    if {![llength $written]} { return {} }
    set under [bound qcrit_play_under]
    set over [bound qcrit_play_over]
    set jobs {}
    set info {}
    foreach key $keys {
        set name [dict get [::swept::arcs::cell $key] name]
        foreach r [::swept::qcrit::cell_results $key $corner] {
            set tag [::swept::libwrite::qcrit_tag $r]
            set w [lsearch -inline -all -index 0 [lmap x $written {list "[dict get $x cell]/[dict get $x name]" $x}] "$name/$tag"]
            if {![llength $w]} {
                ::swept::fail GATE-4 "qcrit gate: $name has no swept_qcrit ($tag) in $file"
            }
            set q [expr {[dict get [lindex $w 0 1] qcrit_fC] * 1e-15}]
            lappend jobs [::swept::qcrit::job $r [expr {$under * $q}]] [::swept::qcrit::job $r [expr {$over * $q}]]
            lappend info [list $name $tag $r $q]
        }
    }
    set meas [::swept::runner::run $jobs "qcrit gate: playback $corner"]
    set verdicts {}
    set i 0
    foreach inf $info {
        lassign $inf name tag r q
        set below [::swept::qcrit::margin $r [lindex $jobs $i] [lindex $meas $i]]
        set above [::swept::qcrit::margin $r [lindex $jobs $i+1] [lindex $meas $i+1]]
        set ok [expr {$below < 0 && $above >= 0}]
        lappend verdicts [verdict $name "swept_qcrit ($tag)" qcrit_playback \
            [format "margin %+.3g V at %.2f Q, %+.3g V at %.2f Q" $below $under $above $over] "" $ok \
            [format "Q = %.6g fC as written" [expr {$q * 1e15}]] [format "< 0 at %.2f Q, >= 0 at %.2f Q" $under $over]]
        incr i 2
    }
    return $verdicts
}

# The stage tables a -ccsn library would write (ccsn::all_stages), each
# against fresh operating points and AC runs at ten off-grid points
# (csm::check): a stage passes when every entry is within csm_ok.  One
# verdict per stage (dict with stage: its csm::stage_name).
proc ::swept::gates::ccsn_verdicts {keys corner} {
    set stages [::swept::ccsn::all_stages $keys $corner]
    if {![llength $stages]} { return {} }
    set rows [::swept::csm::check $stages $corner 10]
    set by [dict create]
    foreach r $rows { dict lappend by [dict get $r stage] $r }
    set out {}
    foreach st $stages {
        set name [::swept::csm::stage_name $st]
        set n 0
        set miss 0
        set worst 0.0
        set where ""
        foreach r [dict get $by $name] {
            incr n
            set e [expr {abs([dict get $r table] - [dict get $r sim]) / max(abs([dict get $r sim]), 1e-30)}]
            if {![csm_ok [dict get $r kind] [dict get $r table] [dict get $r sim]]} {
                incr miss
                if {$e > $worst} {
                    set worst $e
                    set where "[dict get $r kind] at [lmap v [dict get $r pt] {format %.3f $v}] V: table [format %.4g [dict get $r table]], ngspice [format %.4g [dict get $r sim]]"
                }
            }
        }
        set v [verdict [dict get $st cell] "[regsub {^\S+ } $name {}] stage tables" csm_table $worst % [expr {$n > 0 && !$miss}] \
            "$n entries, $miss missed[expr {$miss ? "; worst $where" : ""}]"]
        dict set v stage $name
        lappend out $v
    }
    return $out
}

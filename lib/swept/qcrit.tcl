# Qcrit room: the smallest collected charge that moves a cell's output by
# VDD/2 (the reference papers' definition of a transient), found by bracketing
# and then closing in on the charge of a double-exponential strike, one deck
# per step, all open searches batched per round through the runner (so a rerun
# is served by the cache).
#
# Sign convention.  The paper writes I(t) = I0 (e^{-t/tau_a} - e^{-t/tau_b})
# with tau_a < tau_b, which is negative for t > 0.  SWEPT uses the magnitude
#   I(t) = I0 (e^{-t/tau_fall} - e^{-t/tau_rise}) >= 0,
#   tau_rise = min(tau_a, tau_b), tau_fall = max(tau_a, tau_b),
# and always drives the node away from its held value (discharging a high
# node, charging a low one).  The collected charge is the integral of the
# pulse: Q = I0 (tau_fall - tau_rise) = I0 |tau_b - tau_a|.

namespace eval ::swept::qcrit {
    variable strikes
    array set strikes {}
    variable results
    array set results {}
    # Default loads (library cap units): the same absolute loads for every
    # cell so that cells can be compared (INVx4 vs INVx1).
    variable loads {0.72 2.88 11.52}
    # The critical charge flips the node: its peak excursion reaches this
    # fraction of VDD.
    variable threshold 0.5
    # Search settings: resolution relative to Q; bracket limits in coulombs.
    variable resolution 0.005
    variable q_min 1e-21
    variable q_max 1e-12
    variable max_rounds 40
    # Simulated window after the strike, in units of tau_fall (the current is
    # e^-25 of its peak by then), but at least this long.
    variable window_taus 25
    variable window_min 200e-12
    # Allowed disagreement of the simulator's integral with the analytic Q.
    variable q_check 0.01
    # Search method: secant (Illinois regula falsi from a C*VDD/2 start) or
    # bisect (the plain reference: fixed 1 fC start, halve the bracket).
    variable method secant
    # Accepted time constants, in library time units (ps in the ASAP7 kit):
    # from a sub-ps fin collection to the slowest bulk diffusion tails of a
    # few ns (the paper's longest is 2 ns).  Outside this a "strike" is not a
    # single-event current, and its deck would run for minutes or hours.
    variable tau_range {0.1 5000}
    # Known strikes (library time units, ps): the default for a 7 nm FinFET
    # junction, and the reference paper's Table 2 (0.25 um bulk) for comparison.
    # finfet7: charge in a fin-based drain is collected within a few ps (a
    # short rise) and the tail lasts ~10 ps; these are stated assumptions, not
    # measurements -- give your own with -tau_a/-tau_b.
    variable known {
        finfet7      {2 10}
        paper_chain1 {10 360}
        paper_chain2 {10 560}
        paper_chain3 {10 2000}
    }
}

# --- strikes ---------------------------------------------------------------------

# A strike time constant given to a command: a number inside tau_range.
proc ::swept::qcrit::check_tau {cmd key value} {
    variable tau_range
    ::swept::check_positive $cmd $key $value "library time units, ps in the kit"
    lassign $tau_range lo hi
    if {$value < $lo || $value > $hi} {
        ::swept::fail CMD-4 "$cmd: $key $value is outside the physical range of a strike time constant, $lo..$hi (library time units, ps in the kit). Usage: [::swept::usage $cmd]"
    }
    return $value
}

# Simulated window and largest time step of a strike deck (seconds), from the
# time constants in seconds: the window covers window_taus of tau_fall, and
# the step resolves the rising edge.
proc ::swept::qcrit::deck_span {taur tauf {window 0}} {
    variable window_taus
    variable window_min
    set t0 5e-12
    set tstop [expr {$t0 + max($window_taus * $tauf, $window_min, $window)}]
    set tmax [expr {min($taur / 10.0, 1e-12)}]
    return [list $t0 $tstop $tmax]
}

proc ::swept::qcrit::define_strike {name tau_a tau_b polarity node} {
    variable strikes
    if {$tau_a <= 0 || $tau_b <= 0 || $tau_a == $tau_b} {
        ::swept::fail QC-1 "define_strike $name: time constants must be positive and different (got $tau_a, $tau_b)"
    }
    # The deck this strike makes must fit the runner's bounds (taken in ps,
    # the kit's time unit; the runner checks each rendered deck again).
    lassign [deck_span [expr {min($tau_a, $tau_b) * 1e-12}] [expr {max($tau_a, $tau_b) * 1e-12}]] - tstop tmax
    set why [::swept::runner::span_problem $tstop $tmax]
    if {$why ne ""} {
        ::swept::fail QC-1 "define_strike $name: tau $tau_a/$tau_b gives strike decks that $why"
    }
    set strikes($name) [dict create name $name tau_a $tau_a tau_b $tau_b \
        tau_rise [expr {min($tau_a, $tau_b)}] tau_fall [expr {max($tau_a, $tau_b)}] \
        polarity $polarity node $node]
    return $strikes($name)
}

proc ::swept::qcrit::strike {name} {
    variable strikes
    if {![info exists strikes($name)]} {
        ::swept::fail QC-2 "unknown strike $name (define_strike first)"
    }
    return $strikes($name)
}

proc ::swept::qcrit::strike_names {} {
    variable strikes
    return [lsort [array names strikes]]
}

proc ::swept::qcrit::clear {} {
    variable strikes
    variable results
    array unset strikes
    array unset results
}

# --- the searches -------------------------------------------------------------------

# Every (state, side-input vector, load) a strike can flip for CELL: each input
# vector that holds the output high (a discharging strike) or low (a charging
# one), as the strike's polarity allows.
proc ::swept::qcrit::problems {cell corner strikename loads} {
    set st [strike $strikename]
    set info [dict get $cell info]
    set inputs [dict get $info inputs]
    set out [dict get $info output]
    if {[dict get $st node] ni [list "" OUT $out]} {
        ::swept::fail QC-3 "[dict get $cell name]: strike node [dict get $st node] is not the output $out (only outputs are struck so far)"
    }
    set out_list {}
    set m 0
    foreach v [dict get $info truth] {
        set state [expr {$v ? "high" : "low"}]
        set pol [dict get $st polarity]
        if {$pol eq "auto" || ($pol eq "fall" && $state eq "high") || ($pol eq "rise" && $state eq "low")} {
            foreach load $loads {
                lappend out_list [dict create cell $cell corner $corner strike $strikename state $state \
                    side [::swept::logic::vector $inputs $m] load $load]
            }
        }
        incr m
    }
    return $out_list
}

proc ::swept::qcrit::side_text {side} {
    set l {}
    dict for {k v} $side { lappend l "$k=$v" }
    return [join $l ,]
}

# One strike deck as a runner job: charge Q (coulombs) at problem P.
# WINDOW (seconds, optional) lengthens the simulated time after the strike
# (a node struck far above its critical charge recovers slowly).
# RECEIVERS (strike-width decks): a list of dicts {key, loads {c1 c2}}, each
# naming a characterised cell whose copies, behind one ideal buffer, listen
# to the struck node at two loads (library units); empty for critical-charge
# decks, whose text this leaves exactly as it was.

# The arc a receiver reads a node through: its first measured (not default) arc.
proc ::swept::qcrit::first_arc {cell} {
    foreach a [dict get $cell arcs] {
        if {![dict get $a default]} { return $a }
    }
}

proc ::swept::qcrit::job {p q {window 0} {receivers {}}} {
    set cell [dict get $p cell]
    set corner [dict get $p corner]
    set st [strike [dict get $p strike]]
    set cond [::swept::arcs::conditions $cell $corner]
    set ts [dict get $cond time_scale]
    set cs [dict get $cond cap_scale]
    set taur [expr {[dict get $st tau_rise] * $ts}]
    set tauf [expr {[dict get $st tau_fall] * $ts}]
    set i0 [expr {$q / ($tauf - $taur)}]
    set high [expr {[dict get $p state] eq "high"}]
    set out [dict get $cell info output]
    set nodes [::swept::kit::port_nodes [dict get $cell name] [dict get $cell ports] \
        [dict create $out out] [dict get $p side]]
    lassign [deck_span $taur $tauf $window] t0 tstop tmax
    set models [::swept::kit::model_file [dict get $cond models]]
    set num ::swept::decks::num
    set values [dict create \
        CELL [dict get $cell name] FLAVOUR [dict get $cell flavour] NETLIST_KIND [dict get $cell netlist] \
        CORNER [dict get $cond name] VDD [$num [dict get $cond vdd]] TEMP [$num [dict get $cond temp]] \
        OUT $out STATE [dict get $p state] SIDE [side_text [dict get $p side]] \
        LOAD "[$num [dict get $p load]] [join [dict get $cond cap_unit] {}]" \
        STRIKE [dict get $st name] I0 [$num $i0] TAU_RISE [$num $taur] TAU_FALL [$num $tauf] Q [$num $q] \
        DIRECTION [expr {$high ? "down" : "up"}] DEPENDS [::swept::runner::depends $models] MODELS $models \
        NETLIST [dict get $cell netlist_text] DUT_NODES [join $nodes " "] \
        LOAD_F [$num [expr {[dict get $p load] * $cs}]] \
        FROM [expr {$high ? "out" : "0"}] TO [expr {$high ? "0" : "out"}] T_STRIKE [$num $t0] \
        TSTEP [$num $tmax] TSTOP [$num $tstop] TMAX [$num $tmax] \
        T_FINAL [$num [expr {$t0 + 0.98 * ($tstop - $t0)}]] T_CHECK [$num [expr {$t0 / 2.0}]] \
        V_HALF [$num [expr {[dict get $cond vdd] / 2.0}]] V_40 [$num [expr {[dict get $cond vdd] * 0.4}]] \
        V_60 [$num [expr {[dict get $cond vdd] * 0.6}]] PEAK [expr {$high ? "MIN" : "MAX"}] RECEIVERS ""]
    set optional {t_half_1 t_half_2 t_40_1 t_40_2 t_60_1 t_60_2}
    if {[llength $receivers]} {
        set frags [list [::swept::decks::render strike_buffer.sp {}]]
        set netlists [list [dict get $cell netlist_text]]
        set k 0
        foreach rv $receivers {
            incr k
            set rc [::swept::arcs::cell [dict get $rv key]]
            lassign [dict get $rv loads] c1 c2
            # The receiver reads the node on the pin of its first measured
            # arc, its other inputs tied as that arc sensitises them.
            set rarc [first_arc $rc]
            set rin [dict get $rarc pin]
            set rout [dict get $rc info output]
            # Its output moves up first when the node falls through an
            # inverting receiver or rises through a non-inverting one.
            set up_first [expr {$high == ([dict get $rarc sense] eq "negative_unate")}]
            set vals [dict create K $k RCV_CELL [dict get $rc name] RCV_PIN $rin RCV_SIDE [side_text [dict get $rarc side]] \
                RCV_LOAD_1 "[$num $c1] [join [dict get $cond cap_unit] {}]" RCV_LOAD_2 "[$num $c2] [join [dict get $cond cap_unit] {}]" \
                RCV_C1 [$num [expr {$c1 * $cs}]] RCV_C2 [$num [expr {$c2 * $cs}]] V_HALF [dict get $values V_HALF] \
                RCV_LEAD [expr {$up_first ? "RISE" : "FALL"}] RCV_TRAIL [expr {$up_first ? "FALL" : "RISE"}]]
            foreach i {1 2} {
                dict set vals RCV_NODES_$i [join [::swept::kit::port_nodes [dict get $rc name] [dict get $rc ports] \
                    [dict create $rin rin $rout rcv${k}_$i] [dict get $rarc side]] " "]
                foreach e {1 2} { lappend optional t_rcv${k}_${i}_$e }
            }
            lappend frags [::swept::decks::render strike_receiver.sp $vals]
            if {[dict get $rc netlist_text] ni $netlists} { lappend netlists [dict get $rc netlist_text] }
        }
        dict set values RECEIVERS [join $frags ""]
        dict set values NETLIST [join $netlists \n]
    }
    set name "[dict get $cell name] [dict get $p state] [side_text [dict get $p side]] load=[dict get $p load]\
strike=[dict get $st name] Q=[format %.5g [expr {$q * 1e15}]]fC \[$corner [dict get $cell netlist]\]"
    return [dict create name $name text [::swept::decks::render strike.sp $values] \
        expect {v_out_initial v_peak q_sim v_out_final} optional $optional q $q window [expr {$tstop - $t0}] \
        taur $taur tauf $tauf receivers $receivers]
}

# Signed distance past the flip threshold: > 0 when the output crossed VDD/2.
proc ::swept::qcrit::margin {p job meas} {
    set cond [::swept::arcs::conditions [dict get $p cell] [dict get $p corner]]
    set vdd [dict get $cond vdd]
    set high [expr {[dict get $p state] eq "high"}]
    set v0 [dict get $meas v_out_initial]
    if {abs($v0 - ($high ? $vdd : 0.0)) > 0.1 * $vdd} {
        ::swept::fail QC-4 "deck '[dict get $job name]': output starts at $v0 V, not [dict get $p state] (operating point)"
    }
    set vp [dict get $meas v_peak]
    return [expr {$high ? $vdd / 2.0 - $vp : $vp - $vdd / 2.0}]
}

# The simulator's collected charge against the analytic charge of the window.
proc ::swept::qcrit::q_analytic {job} {
    set q [dict get $job q]
    set r [dict get $job taur]
    set f [dict get $job tauf]
    set w [dict get $job window]
    set i0 [expr {$q / ($f - $r)}]
    return [expr {$i0 * ($f * (1 - exp(-$w / $f)) - $r * (1 - exp(-$w / $r)))}]
}

# First guess: the charge that moves the load plus a nominal 1 fF of the
# cell's own output by VDD/2, ignoring the restoring current.
proc ::swept::qcrit::first_guess {p} {
    variable method
    if {$method eq "bisect"} { return 1e-15 }
    set cond [::swept::arcs::conditions [dict get $p cell] [dict get $p corner]]
    set c [expr {[dict get $p load] * [dict get $cond cap_scale] + 1e-15}]
    return [expr {$c * [dict get $cond vdd] / 2.0}]
}

# How far the output moved from its held value (guides the bracketing).
proc ::swept::qcrit::excursion {p job meas} {
    set high [expr {[dict get $p state] eq "high"}]
    return [expr {$high ? [dict get $meas v_out_initial] - [dict get $meas v_peak] : [dict get $meas v_peak] - [dict get $meas v_out_initial]}]
}

proc ::swept::qcrit::what {p} {
    return "[dict get $p cell name] [dict get $p state] [side_text [dict get $p side]] load=[dict get $p load] [dict get $p corner]"
}

proc ::swept::qcrit::half {p} {
    variable threshold
    set cond [::swept::arcs::conditions [dict get $p cell] [dict get $p corner]]
    return [expr {[dict get $cond vdd] * $threshold}]
}

# Run every search in PROBLEMS to its resolution (search room).  Returns the
# list of result dicts: problem fields plus qcrit (C), q_sim (C), runs, q_lo.
proc ::swept::qcrit::search {problems {label qcrit}} {
    variable max_rounds
    variable q_check
    variable resolution
    variable q_min
    variable q_max
    variable method
    set cfg [dict create job ::swept::qcrit::job margin ::swept::qcrit::margin \
        excursion ::swept::qcrit::excursion first ::swept::qcrit::first_guess \
        what ::swept::qcrit::what half_of ::swept::qcrit::half \
        resolution $resolution x_min $q_min x_max $q_max method $method max_rounds $max_rounds \
        unit_scale 1e-15 unit fC code QC-5 \
        msg_all_pass "the output flips at every charge tried down to" \
        msg_none_pass "the output never crosses VDD/2 up to"]
    set found [::swept::search::run $problems $cfg $label]
    set out {}
    foreach p $problems f $found {
        set j [dict get $f job]
        set m [dict get $f meas]
        set qa [q_analytic $j]
        set qs [dict get $m q_sim]
        if {abs($qs - $qa) > $q_check * $qa} {
            ::swept::fail QC-7 "deck '[dict get $j name]': simulated charge [format %.5g [expr {$qs*1e15}]] fC differs from the analytic [format %.5g [expr {$qa*1e15}]] fC by more than [format %g [expr {100*$q_check}]] % (time step or window too coarse)"
        }
        lappend out [dict merge $p [dict create qcrit [dict get $f x] q_sim $qs runs [dict get $f runs] \
            q_lo [dict get $f x_lo]]]
    }
    return $out
}

# Characterise critical charge for every defined cell, corner and strike.
proc ::swept::qcrit::char_run {corners strikes loads} {
    variable results
    set problems {}
    foreach key [::swept::arcs::cell_keys] {
        set cell [::swept::arcs::cell $key]
        foreach corner $corners {
            foreach sn $strikes {
                lappend problems {*}[problems $cell $corner $sn $loads]
            }
        }
    }
    set t0 [clock milliseconds]
    set res [search $problems]
    set el [expr {([clock milliseconds] - $t0) / 1000.0}]
    foreach r $res {
        unset -nocomplain results([dict get $r cell key],[dict get $r corner],[dict get $r strike])
    }
    foreach r $res {
        set k [dict get $r cell key],[dict get $r corner],[dict get $r strike]
        lappend results($k) $r
    }
    return [list [llength $problems] [::tcl::mathop::+ 0 {*}[lmap r $res {dict get $r runs}]] $el]
}

proc ::swept::qcrit::result {key corner strike} {
    variable results
    if {![info exists results($key,$corner,$strike)]} { return {} }
    return $results($key,$corner,$strike)
}

# All results for one cell and corner, every strike.
proc ::swept::qcrit::cell_results {key corner} {
    variable results
    set out {}
    foreach k [lsort [array names results "$key,$corner,*"]] {
        lappend out {*}$results($k)
    }
    return $out
}

proc ::swept::qcrit::all_results {} {
    variable results
    set out {}
    foreach k [lsort [array names results]] {
        lappend out {*}$results($k)
    }
    return $out
}

# Playback: fresh decks at (1 - f) Q and (1 + f) Q must stay below and go
# above VDD/2.  Returns a list of problems (empty when all agree).
proc ::swept::qcrit::playback {results {f 0.01}} {
    set jobs {}
    foreach r $results {
        lappend jobs [job $r [expr {(1.0 - $f) * [dict get $r qcrit]}]]
        lappend jobs [job $r [expr {(1.0 + $f) * [dict get $r qcrit]}]]
    }
    set meas [::swept::runner::run $jobs "qcrit playback"]
    set bad {}
    set i 0
    foreach r $results {
        set below [margin $r [lindex $jobs $i] [lindex $meas $i]]
        set above [margin $r [lindex $jobs [expr {$i+1}]] [lindex $meas [expr {$i+1}]]]
        if {!($below < 0 && $above >= 0)} {
            lappend bad "[dict get [lindex $jobs $i] name]: margin at -[expr {100*$f}] % [format %.4g $below] V, at +[expr {100*$f}] % [format %.4g $above] V"
        }
        incr i 2
    }
    return $bad
}

# Read the critical charges back from a SWEPT library (OpenSTA cannot return
# user attributes).  Returns a list of dicts: cell, pin and every attribute of
# each swept_qcrit group.
proc ::swept::qcrit::read_lib {path} {
    set lib [::swept::lib::read_library $path]
    set out {}
    foreach c [::swept::lib::groups $lib cell] {
        foreach p [::swept::lib::groups $c pin] {
            foreach g [::swept::lib::groups $p swept_qcrit] {
                set d [dict create cell [lindex $c 2 0] pin [lindex $p 2 0] name [lindex $g 2 0]]
                foreach a [::swept::lib::children $g] {
                    if {[lindex $a 0] eq "attr"} { dict set d [lindex $a 1] [lindex $a 2] }
                }
                lappend out $d
            }
        }
    }
    return $out
}

# Steps of each group in array ARR (lists of {x q}) where q does not grow with
# x.  Returns {steps-checked violations}.
proc ::swept::qcrit::increasing {arrName what} {
    upvar 1 $arrName arr
    set n 0
    set bad {}
    foreach k [array names arr] {
        set pts [lsort -real -index 0 $arr($k)]
        for {set i 1} {$i < [llength $pts]} {incr i} {
            incr n
            if {[lindex $pts $i 1] <= [lindex $pts [expr {$i-1}] 1]} {
                lappend bad "$what: $k: $pts"
            }
        }
    }
    return [list $n $bad]
}

# Physical sanity of a set of results.  Returns {violations text}:
#  - qcrit grows with load (same cell, corner, strike, state, inputs);
#  - qcrit grows with VDD (same cell, model corner, strike, state, inputs, load);
#  - INVx4 needs more charge than INVx1 (same flavour, corner, strike, state, load);
#  - the median per flavour and corner, in order, for the report.
proc ::swept::qcrit::sanity {results} {
    set bad {}
    set L {}
    array set byLoad {}
    array set byVdd {}
    array set inv {}
    array set fl {}
    foreach r $results {
        set cell [dict get $r cell]
        set c [::swept::kit::corner [dict get $r corner]]
        set q [dict get $r qcrit]
        set base [list [dict get $cell name] [dict get $r strike] [dict get $r state] [side_text [dict get $r side]]]
        lappend byLoad([list {*}$base [dict get $r corner]]) [list [dict get $r load] $q]
        lappend byVdd([list {*}$base [dict get $c models] [dict get $r load]]) [list [dict get $c vdd] $q]
        if {[dict get $cell kind] in {INVx1 INVx4}} {
            set inv([list [dict get $cell flavour] [dict get $r corner] [dict get $r strike] [dict get $r state] [dict get $r load] [dict get $cell kind]]) $q
        }
        lappend fl([dict get $r corner],[dict get $cell flavour]) $q
    }
    lassign [increasing byLoad "qcrit does not grow with load"] n_load b1
    lassign [increasing byVdd "qcrit does not grow with VDD"] n_vdd b2
    lappend bad {*}$b1 {*}$b2
    set n_inv 0
    foreach k [array names inv] {
        if {[lindex $k end] ne "INVx1"} continue
        set k4 [lreplace $k end end INVx4]
        if {![info exists inv($k4)]} continue
        incr n_inv
        if {$inv($k4) <= $inv($k)} {
            lappend bad "INVx4 needs no more charge than INVx1: [lrange $k 0 end-1]: [expr {$inv($k4)*1e15}] vs [expr {$inv($k)*1e15}] fC"
        }
    }
    lappend L "checked: $n_load load steps, $n_vdd supply steps, $n_inv INVx4/INVx1 pairs; [llength $bad] violations"
    set corners [lsort -unique [lmap k [array names fl] {lindex [split $k ,] 0}]]
    foreach c $corners {
        set meds {}
        foreach f {R L SL} {
            if {[info exists fl($c,$f)]} {
                lappend meds [list $f [::swept::report::median $fl($c,$f)]]
            }
        }
        set order [lmap m [lsort -real -decreasing -index 1 $meds] {lindex $m 0}]
        lappend L [format "%-6s median qcrit by flavour: %s; order %s" $c \
            [join [lmap m $meds {format "%s %.3g fC" [lindex $m 0] [expr {[lindex $m 1]*1e15}]}] ", "] [join $order " > "]]
    }
    return [list $bad [join $L \n]]
}

# Milestone 1c: critical charge.  A fixed CI sample (INVx1, INVx4, NOR3xp33 in
# R, INVx1 in L and SL) at TT nominal and 0.5 V, struck by the default strike.
source [file join [file dirname [info script]] common.tcl]

proc qcrit_sample {} {
    if {[info exists ::qcrit_memo]} { return $::qcrit_memo }
    swept_fresh
    ::swept::qcrit::clear
    define_corner TT_lv -models TT -reduced
    foreach {k f} {INVx1 R INVx4 R NOR3xp33 R INVx1 L INVx1 SL} { define_cell $k -flavour $f }
    define_strike finfet7
    set t0 [clock milliseconds]
    lassign [::swept::qcrit::char_run {TT TT_lv} finfet7 $::swept::qcrit::loads] n runs el
    puts "qcrit sample: $n cases, $runs strike decks ([format %.2f [expr {double($runs)/$n}]] per case), [expr {([clock milliseconds]-$t0)/1000.0}] s"
    set ::qcrit_memo [::swept::qcrit::all_results]
    return $::qcrit_memo
}
set res [qcrit_sample]

test qcrit-cases {every input state holding the output high or low, at three loads, two supplies} -body {
    # INVx1 2 states; NOR3 8 input vectors; x 3 loads x 2 corners; 5 cells.
    llength $res
} -result [expr {(2 + 2 + 8 + 2 + 2) * 3 * 2}]

# Proof 2: the simulator's integral of the strike current against Q.
test qcrit-charge-integral {simulated charge equals the analytic charge within 1 % for every value} -body {
    set bad {}
    foreach r $res {
        set j [::swept::qcrit::job $r [dict get $r qcrit]]
        set qa [::swept::qcrit::q_analytic $j]
        if {abs([dict get $r q_sim] - $qa) > 0.01 * $qa} { lappend bad [dict get $j name] }
    }
    set bad
} -result {}

# Proof 1: playback just below and just above.
test qcrit-playback {fresh decks at 0.99 Q stay below VDD/2 and at 1.01 Q cross it, every case} -body {
    ::swept::qcrit::playback $res 0.01
} -result {}

# Proof 3: sanity.
test qcrit-sanity {qcrit grows with load and with VDD; INVx4 needs more than INVx1} -body {
    lassign [::swept::qcrit::sanity $res] bad text
    puts $text
    list [llength $bad] [regexp {checked: (\d+) load steps, (\d+) supply steps, (\d+) INVx4} $text - a b c] \
        [expr {$a >= 32 && $b >= 48 && $c >= 12}] $bad
} -result {0 1 1 {}}

# The committed reports are reproduced: the search is deterministic and cached.
foreach {corner tag} {TT TT_0p70V TT_lv TT_0p50V} {
    test qcrit-reports-$tag "fresh values reproduce reports/qcrit_$tag.tsv within 0.5 %" -body {
        set f [open [file join $::swept_repo reports qcrit_$tag.tsv]]
        set lines [split [string trim [read $f]] \n]
        close $f
        set committed [dict create]
        foreach line [lrange $lines 1 end] {
            lassign [split $line \t] kind fl st side load ta tb q qs runs
            dict set committed [list $kind $fl $st $side $load] $q
        }
        set bad {}
        set n 0
        foreach r $res {
            if {[dict get $r corner] ne $corner} continue
            set k [list [dict get $r cell kind] [dict get $r cell flavour] [dict get $r state] \
                [::swept::qcrit::side_text [dict get $r side]] [dict get $r load]]
            if {![dict exists $committed $k]} { lappend bad "missing $k"; continue }
            set q [expr {[dict get $r qcrit] * 1e15}]
            set c [dict get $committed $k]
            incr n
            if {abs($q - $c) > 0.005 * $c} { lappend bad "$k: $q vs $c" }
        }
        list $n $bad
    } -result [list 48 {}]
}

# Liberty: user attributes that OpenSTA reads silently and SWEPT reads back.
test qcrit-liberty {written as swept_qcrit groups: OpenSTA reads with no message, SWEPT's reader returns the values} -body {
    set lib $::swept_tmp/qcrit_R_TT.lib
    char_run -what delay -corners TT
    write_lib $lib -corner TT -flavour R
    set back [::swept::qcrit::read_lib $lib]
    set mism 0
    foreach r $res {
        if {[dict get $r corner] ne "TT" || [dict get $r cell flavour] ne "R"} continue
        set hit 0
        foreach b $back {
            if {[dict get $b cell] eq [dict get $r cell name] && [dict get $b struck_state] eq [dict get $r state]
                && [dict get $b side_inputs] eq [::swept::qcrit::side_text [dict get $r side]]
                && [dict get $b load] == [dict get $r load]} {
                set hit 1
                if {abs([dict get $b qcrit_fC] - [dict get $r qcrit]*1e15) > 1e-5 * [dict get $b qcrit_fC]} { incr mism }
            }
        }
        if {!$hit} { incr mism }
    }
    list [llength $back] $mism [dict get [::swept::tools::sta_check $lib] messages]
} -result {36 0 {}}

test qcrit-tsv {the TSV report has the stated columns} -body {
    set p $::swept_tmp/qcrit_TT.tsv
    ::swept::report::qcrit_tsv TT $p
    set f [open $p]; set first [gets $f]; set second [gets $f]; close $f
    list $first [llength [split $second \t]]
} -result [list "cell\tflavour\tstruck_state\tside_inputs\tload_fF\ttau_a_ps\ttau_b_ps\tqcrit_fC\tq_sim_fC\truns" 10]

test qcrit-histogram {the text histogram counts every case once} -body {
    set t [::swept::report::qcrit_histogram TT]
    set total 0
    foreach line [split $t \n] {
        if {[regexp {^\s*[0-9.]+ - [0-9.]+\s+(.*)$} $line - counts]} {
            foreach c $counts { incr total $c }
        }
    }
    set total
} -result 48

# The planted strike-current fault (x1000) is in faults.test with the CI
# gate's other planted faults.

test qcrit-no-bracket {a search that cannot bracket is an error naming the case} -body {
    set keep $::swept::qcrit::q_max
    set ::swept::qcrit::q_max 1e-16
    set p [lindex [::swept::qcrit::problems [::swept::arcs::cell INVx1_ASAP7_75t_R/extracted] TT finfet7 {11.52}] 0]
    catch {::swept::qcrit::search [list $p] nobracket} msg
    set ::swept::qcrit::q_max $keep
    set msg
} -match glob -result {*SWEPT-QC-5: INVx1_ASAP7_75t_R high A=0 load=11.52 TT: no bracket in *the output never crosses VDD/2 up to*}

test qcrit-sign-convention {the paper's tau_a < tau_b: rise = smaller, fall = larger, Q = I0 (tau_b - tau_a)} -cleanup {
    unset -nocomplain ::swept::qcrit::strikes(paper_chain1)
} -body {
    define_strike paper_chain1
    set p [lindex [::swept::qcrit::problems [::swept::arcs::cell INVx1_ASAP7_75t_R/extracted] TT paper_chain1 {0.72}] 0]
    set j [::swept::qcrit::job $p 1e-15]
    regexp -line {^ISTRIKE (\S+) strike EXP\(0 (\S+) \S+ (\S+) \S+ (\S+)\)} [dict get $j text] - from i0 tr tf
    list $from [format %.4g $i0] $tr $tf [format %.4g [expr {$i0 * ($tf - $tr)}]]
} -result {out 2.857e-06 1e-11 3.6e-10 1e-15}

test qcrit-define-strike-errors {equal time constants, an unknown strike without them} -body {
    list [catch {define_strike x -tau_a 5 -tau_b 5} e1] $e1 [catch {define_strike nosuch} e2] $e2
} -match glob -result {1 {*time constants must be positive and different*} 1 {*nosuch is not a known strike*}}

cleanupTests

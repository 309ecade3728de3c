# Balance room: which cells broaden SET pulses.  From SWEPT's own delay
# tables: tp_LH (cell_rise), tp_HL (cell_fall) and dt = tp_HL - tp_LH of every
# measured arc at a fanout-of-4 operating point, and the worst |dt| over the
# grid; cells ranked by |dt| (the paper: balanced tp_LH/tp_HL keep pulses from
# broadening).  A stage broadens the input pulse polarity whose trailing edge
# is the slower one: for an inverting arc dt > 0 broadens 1->0->1 input pulses
# (the paper's Delta t for 1->0->1), for a non-inverting arc 0->1->0.
#
# Operating point (stated): the cell drives three copies of itself (load = 3
# x its largest input capacitance, Liberty max: the papers' Load3 fanout) and
# is driven by a copy of itself in the same place (the input slew is the mean
# of its own rise and fall output transitions there, iterated to a fixed
# point from 20 ps).
#
# That dt overstates what a chain does: in a chain of an inverting cell the
# slow output edge of one stage is the slow input edge of the next, whose
# delay it lengthens on the other transition, so most of dt is given back.
# Measured on 20-stage fanout-3 chains in ngspice (R, TT): NOR3xp33 dt -15.4
# ps at the operating point, -2.3 ps per stage in the chain.  So the ranking
# is by dt_chain: the per-stage width change in a long fanout-3 chain of the
# cell itself, each edge carried with its own slew through SWEPT's tables (as
# the surrogate does), averaged over the last ten of twenty stages.

namespace eval ::swept::balance {
    variable fanout 3
}

# Per-stage width change of a wide pulse in a chain of ARC at LOAD (tables
# T, grid G), sign convention of dt (positive: 1->0->1 input pulses broaden
# through an inverting arc, 0->1->0 through a non-inverting one).
proc ::swept::balance::chain_dt {g t sense load s0} {
    set inv [expr {$sense ne "positive_unate"}]
    # Input pulse 0->1->0: leading edge rises.
    set lead rise
    set sl $s0
    set st $s0
    set acc {}
    for {set n 0} {$n < 20} {incr n} {
        set ol [expr {$inv ? ($lead eq "rise" ? "fall" : "rise") : $lead}]
        set ot [expr {$ol eq "rise" ? "fall" : "rise"}]
        set dl [lookup $g [dict get $t cell_$ol] $sl $load]
        set dtr [lookup $g [dict get $t cell_$ot] $st $load]
        set sigma [expr {($inv && $lead eq "fall") || (!$inv && $lead eq "rise") ? 1.0 : -1.0}]
        if {$n >= 10} { lappend acc [expr {$sigma * ($dtr - $dl)}] }
        set sl [lookup $g [dict get $t ${ol}_transition] $sl $load]
        set st [lookup $g [dict get $t ${ot}_transition] $st $load]
        set lead $ol
    }
    return [expr {[::tcl::mathop::+ {*}$acc] / [llength $acc]}]
}

proc ::swept::balance::lookup {g tab s l} {
    ::swept::interp::table2 [dict get $g index_1] [dict get $g index_2] $tab $s $l
}

# One row per cell: the measured arc with the largest |dt| at the operating
# point.  Returns dict with kind flavour name arc pin when sense slew load
# tp_lh tp_hl dt worst worst_at broadens.
proc ::swept::balance::cell_row {key corner} {
    variable fanout
    set res [::swept::arcs::result $key $corner]
    set g [dict get $res grid]
    set cell [dict get $res cell]
    set load [expr {$fanout * [::swept::arcs::max_cap $res]}]
    set best {}
    foreach arc [dict get $res arcs] {
        if {[dict get $arc default]} continue
        set t [dict get $arc tables]
        set s 20.0
        for {set i 0} {$i < 8} {incr i} {
            set s [expr {([lookup $g [dict get $t rise_transition] $s $load] + [lookup $g [dict get $t fall_transition] $s $load]) / 2.0}]
        }
        set lh [lookup $g [dict get $t cell_rise] $s $load]
        set hl [lookup $g [dict get $t cell_fall] $s $load]
        set dt [expr {$hl - $lh}]
        set worst 0.0
        set at ""
        set si 0
        foreach rr [dict get $t cell_rise] rf [dict get $t cell_fall] {
            set li 0
            foreach a $rr b $rf {
                if {abs($b - $a) > abs($worst)} {
                    set worst [expr {$b - $a}]
                    set at "slew [lindex [dict get $g index_1] $si], load [lindex [dict get $g index_2] $li]"
                }
                incr li
            }
            incr si
        }
        set inv [expr {[dict get $arc sense] ne "positive_unate"}]
        # The chain's receivers are the same pin of the next stage: their
        # effective load is the low end of that pin's capacitance range (the
        # transfer model's reasoning, surrogate.tcl).
        set pc [dict get $res caps [dict get $arc pin]]
        set ceff [expr {$fanout * ([lindex [dict get $pc rise] 1] + [lindex [dict get $pc fall] 1]) / 2.0}]
        set dtc [chain_dt $g $t [dict get $arc sense] $ceff $s]
        set broadens [expr {($dtc > 0) == $inv ? "1->0->1" : "0->1->0"}]
        set row [dict create kind [dict get $cell kind] flavour [dict get $cell flavour] name [dict get $cell name] \
            key $key pin [dict get $arc pin] when [dict get $arc when] side [dict get $arc side] sense [dict get $arc sense] \
            slew $s load $load tp_lh $lh tp_hl $hl dt $dt dt_chain $dtc worst $worst worst_at $at broadens $broadens]
        if {$best eq "" || abs($dtc) > abs([dict get $best dt_chain])} { set best $row }
    }
    return $best
}

# Rows of every extracted cell characterised at CORNER, ranked by |dt|.
proc ::swept::balance::rows {corner {keys {}}} {
    if {![llength $keys]} { set keys [::swept::arcs::cell_keys] }
    set rows {}
    foreach key $keys {
        if {[dict get [::swept::arcs::cell $key] netlist] ne "extracted"} continue
        if {[catch {::swept::arcs::result $key $corner}]} continue
        lappend rows [cell_row $key $corner]
    }
    if {![llength $rows]} {
        ::swept::fail BAL-1 "report_balance: no cell characterised at $corner (char_run first)"
    }
    return [lsort -decreasing -command {apply {{a b} {
        set x [expr {abs([dict get $a dt_chain])}]
        set y [expr {abs([dict get $b dt_chain])}]
        expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}
    }}} $rows]
}

proc ::swept::balance::text {corner rows} {
    variable fanout
    set c [::swept::kit::corner $corner]
    set L {}
    lappend L "Broadening risk by cell: $corner ([dict get $c models], [format %.2f [dict get $c vdd]] V, [format %g [dict get $c temp]] C), from SWEPT's delay tables."
    lappend L "Operating point: fanout of $fanout of its own kind (load = $fanout x its largest input capacitance), input slew = its own"
    lappend L "output transition there.  dt = tp_HL - tp_LH there; worst = largest |tp_HL - tp_LH| over the 7x7 grid."
    lappend L "dt_chain = width change per stage in a long chain of the cell at that fanout, edges carried with their own slews"
    lappend L "(ranked by |dt_chain|; per cell the arc with the largest).  broadens: the input pulse polarity that a stage widens."
    lappend L [format "%-4s %-10s %-3s %-20s %7s %7s %7s %7s %8s %8s %8s %-8s %s" rank kind fl arc "slew" "load" "tp_LH" "tp_HL" "dt" "dt_chain" "worst" broadens "worst at"]
    set i 0
    foreach r $rows {
        incr i
        set arc [dict get $r pin][expr {[dict get $r when] ne "" ? "([dict get $r when])" : ""}]
        lappend L [format "%-4d %-10s %-3s %-20s %7.2f %7.2f %7.2f %7.2f %+8.2f %+8.2f %+8.2f %-8s %s" $i [dict get $r kind] [dict get $r flavour] \
            $arc [dict get $r slew] [dict get $r load] [dict get $r tp_lh] [dict get $r tp_hl] [dict get $r dt] [dict get $r dt_chain] [dict get $r worst] \
            [dict get $r broadens] [dict get $r worst_at]]
    }
    lappend L "(times in ps, loads in fF)"
    return "[join $L \n]\n"
}

proc ::swept::balance::plot {corner rows png} {
    if {[auto_execok gnuplot] eq ""} {
        ::swept::fail REP-4 "gnuplot is not installed (make deps installs gnuplot-nox)"
    }
    file mkdir [file dirname $png]
    set base [file rootname $png]
    set f [open $base.dat w]
    set i 0
    foreach r $rows {
        puts $f "$i [format %.4f [expr {abs([dict get $r dt])}]] [format %.4f [expr {abs([dict get $r dt_chain])}]] [dict get $r kind]_[dict get $r flavour]"
        incr i
    }
    close $f
    set f [open $base.gp w]
    puts $f "set terminal pngcairo size 900,400 noenhanced"
    puts $f "set output '$png'"
    puts $f "set title 'broadening risk: |dt| at a fanout of 3 and per stage in a chain of itself, $corner'"
    puts $f "set style fill solid 0.6"
    puts $f "set style data histograms"
    puts $f "set style histogram clustered gap 1"
    puts $f "set ylabel '|dt| (ps)'"
    puts $f "set xtics rotate by 60 right"
    puts $f "set grid ytics"
    puts $f "plot '$base.dat' using 2:xtic(4) title '|dt| at the operating point', '' using 3 title '|dt_chain| per stage'"
    close $f
    if {[catch {exec gnuplot $base.gp 2>@1} err]} {
        ::swept::fail REP-4 "gnuplot failed on $base.gp: $err"
    }
    file delete $base.dat $base.gp
    return $png
}

# --- proof: fanout-3 chains of one kind in ngspice ---------------------------------

# Verilog of an N-stage chain of the cell of ROW through its arc, every
# stage's output also driving two more copies (fanout 3).
proc ::swept::balance::chain_verilog {row {n 20}} {
    set type [dict get $row name]
    set pin [dict get $row pin]
    set info [dict get [::swept::arcs::cell [dict get $row key]] info]
    set out [dict get $info output]
    set conn {{in y} {
        upvar 1 info info pin pin row row out out
        set c {}
        foreach p [dict get $info inputs] {
            if {$p eq $pin} { lappend c ".$p\($in\)" } else { lappend c ".$p\(1'b[dict get $row side $p]\)" }
        }
        lappend c ".$out\($y\)"
        return [join $c {, }]
    }}
    set mod bal_[dict get $row kind]_[dict get $row flavour]
    set L [list "module $mod (in, out);" "  input in;" "  output out;"]
    set nets [list in]
    for {set i 1} {$i < $n} {incr i} { lappend nets n$i }
    lappend nets out
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $nets $i]
        set y [lindex $nets [expr {$i + 1}]]
        lappend L "  $type u[expr {$i + 1}] ([apply $conn $a $y]);"
        if {$i + 1 < $n} {
            foreach j {0 1} { lappend L "  $type d[expr {$i + 1}]_$j ([apply $conn $y x[expr {$i + 1}]_$j]);" }
        }
    }
    lappend L endmodule
    return [list $mod "[join $L \n]\n"]
}

# Broadening per stage measured in ngspice on the fanout-3 chain of each row:
# mean over stages of sigma * (w_out - w_in), sigma = +1 where the stage's
# input pulse has the polarity that a positive dt broadens.  Returns a list
# of dicts: row fields plus dt_sim, chain_stages.
proc ::swept::balance::measure {rows corner dir} {
    set jobs {}
    set meta {}
    foreach r $rows {
        lassign [chain_verilog $r] mod text
        set vf [file join $dir $mod.v]
        ::swept::write_text $vf $text
        set nl [::swept::netlist::read $vf $mod]
        set data [::swept::surrogate::prepare $nl $corner {} 0]
        # A pulse wide enough to stay far from the filtering edge: 10 x the
        # operating point's slower delay, starting 0->1->0 at the input.
        set w [format %.4g [expr {10.0 * max([dict get $r tp_lh], [dict get $r tp_hl])}]]
        set dcv [::swept::netlist::dc $nl [dict create in 0]]
        set site [dict create net in width $w edge 5.0 polarity rise]
        lappend jobs [::swept::cone::job $nl $dcv $site $corner $data]
        lappend meta [list $r $nl $dcv]
    }
    set meas [::swept::runner::run $jobs "balance chains"]
    set out {}
    foreach m $meas j $jobs x $meta {
        lassign $x r nl dcv
        set sim [::swept::cone::measured $j $m $dcv]
        set nets [::swept::setproof::chain_nets $nl]
        set inv [expr {[dict get $r sense] ne "positive_unate"}]
        set acc {}
        for {set i 1} {$i < [llength $nets]} {incr i} {
            set a [lindex $nets [expr {$i - 1}]]
            set b [lindex $nets $i]
            set wa [dict get $sim $a width]
            set wb [dict get $sim $b width]
            if {$wa <= 0 || $wb <= 0} continue
            # Input polarity at stage i: 0->1->0 where the net's DC value is 0.
            set rise [expr {[dict get $dcv $a] == 0}]
            set sigma [expr {($inv && !$rise) || (!$inv && $rise) ? 1.0 : -1.0}]
            lappend acc [expr {$sigma * ($wb - $wa)}]
        }
        if {![llength $acc]} {
            ::swept::fail BAL-2 "[dict get $r name]: the chain filtered the pulse (deck '[dict get $j name]')"
        }
        lappend out [dict merge $r [dict create dt_sim [expr {[::tcl::mathop::+ {*}$acc] / [llength $acc]}] \
            chain_stages [llength $acc]]]
    }
    return $out
}

# --- user command ---------------------------------------------------------------------

::swept::define_cmd_args report_balance {[-corner name] [-file report] [-png picture]}
proc report_balance {args} {
    ::swept::parse_key_args report_balance args keys {-corner -file -png}
    ::swept::check_positional report_balance $args 0 0
    set corners [::swept::corners_or_default [expr {[info exists keys(-corner)] ? $keys(-corner) : ""}]]
    if {[llength $corners] != 1} {
        ::swept::fail CMD-9 "report_balance: several corners ([join $corners {, }]); choose one with -corner"
    }
    set corner [lindex $corners 0]
    set rows [::swept::balance::rows $corner]
    set text [::swept::balance::text $corner $rows]
    if {[info exists keys(-file)]} { ::swept::write_text $keys(-file) $text }
    if {[info exists keys(-png)]} { ::swept::balance::plot $corner $rows $keys(-png) }
    puts -nonewline $text
    return $rows
}

# Ranking by the tables against ranking by ngspice (|dt_chain| vs |dt_sim|).
# Returns dict: table (kinds in table order), sim (kinds in ngspice order),
# top_agree, bottom_agree (the first / last three in the same order).
proc ::swept::balance::check {measured} {
    set cmp {{k} {apply {{k a b} {
        set x [expr {abs([dict get $a $k])}]
        set y [expr {abs([dict get $b $k])}]
        expr {$x < $y ? 1 : ($x > $y ? -1 : 0)}
    }} $k}}
    set t [lmap r [lsort -command [list apply {{a b} {
        set x [expr {abs([dict get $a dt_chain])}]; set y [expr {abs([dict get $b dt_chain])}]
        expr {$x < $y ? 1 : ($x > $y ? -1 : 0)}}}] $measured] {dict get $r kind}]
    set s [lmap r [lsort -command [list apply {{a b} {
        set x [expr {abs([dict get $a dt_sim])}]; set y [expr {abs([dict get $b dt_sim])}]
        expr {$x < $y ? 1 : ($x > $y ? -1 : 0)}}}] $measured] {dict get $r kind}]
    return [dict create table $t sim $s top_agree [expr {[lrange $t 0 2] eq [lrange $s 0 2]}] \
        bottom_agree [expr {[lrange $t end-2 end] eq [lrange $s end-2 end]}]]
}

proc ::swept::balance::check_text {measured} {
    set c [check $measured]
    set L {}
    lappend L "Broadening per stage: SWEPT's tables (dt_chain, edges carried with their own slews) against ngspice on"
    lappend L "20-stage chains of each cell, every stage at fanout 3 of its own kind, a 0->1->0 pulse of 10 tp at the input."
    lappend L "dt_sim = mean over the stages of (w_out - w_in) x (+1 where the stage's input polarity is the one a positive dt broadens)."
    lappend L [format "%-10s %-22s %9s %9s %9s" kind arc "dt_op" "dt_chain" "dt_sim"]
    foreach r $measured {
        lappend L [format "%-10s %-22s %+9.2f %+9.2f %+9.2f" [dict get $r kind] \
            [dict get $r pin][expr {[dict get $r when] ne "" ? "([dict get $r when])" : ""}] \
            [dict get $r dt] [dict get $r dt_chain] [dict get $r dt_sim]]
    }
    lappend L "ranking by |dt_chain|: [join [dict get $c table] { > }]"
    lappend L "ranking by |dt_sim|:   [join [dict get $c sim] { > }]"
    lappend L "top three in the same order: [expr {[dict get $c top_agree] ? "yes" : "no"}]; bottom three: [expr {[dict get $c bottom_agree] ? "yes" : "no"}]"
    return "[join $L \n]\n"
}

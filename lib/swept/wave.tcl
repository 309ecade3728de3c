# Waveform room: the SET pulse as a waveform.  Every net of the site's fanout
# cone is integrated in time from the per-stage current-source models of the
# CSM room (each cell a current source I(Vin[,Vint],Vout) with its
# voltage-dependent capacitance matrix), so that a pulse that loses amplitude
# near the filtering edge is seen as it is, where two edges cannot be.  A
# trapezoid at a primary input is an ideal source; a strike is its current
# added at the struck node (no strike-width table, no receiver correction).
# The inner loop is src/csmsim.c (built by make, -O2): this room writes its
# input, runs it and reads the crossings of VDD/2 and each net's extremes.
# Times in library units (ps) at this room's interface.

namespace eval ::swept::wave {
    # Stimulus start (s), as in the playback decks (cone.tcl).
    variable t_start 20e-12
    # Integration controls: largest voltage step of any node per time step
    # (fraction of VDD) and the largest time step (s).  Measured on 24 chain
    # cases (R TT, INVx1 and NAND3/NOR3, Load1 and Load3): widths move by at
    # most 0.018 ps from 0.5 % to 1 % of VDD and 0.065 ps to 2 %, which takes
    # the integration from 1.14 to 0.51 s; 0.1 % gave the 0.5 % widths.
    variable dvmax_frac 0.02
    variable hmax 0.5e-12
    variable table_text
    array set table_text {}
    variable runs 0
    # The strike charges the model is proven over, in multiples of the
    # struck node's critical charge (the model's own, at that node with its
    # readers): reports/strikes.txt (R at TT and TT 0.5 V; INVx1, NAND3xp33
    # and NOR3xp33 struck, read by 1, 3 and 6 gates, held high and low; 1.1,
    # 1.5, 2, 3, 5, 7 and 10 qcrit).  Up to 7 every width >= 3 tp is within
    # 4.27 % of ngspice and every width near the filtering edge within
    # 1.71 ps; at 10 (TT) a NOR3xp33 reading on A a node driven 2.25 V past
    # the rail is 7.2 % off and a struck NAND3xp33 itself 5.3 %, the same
    # with a 20 times finer integration step and with ngspice at a quarter of
    # its time step (UNMET.md leftout-strike-range).  A larger strike is
    # refused by name (WAVE-8).
    variable proven {1.1 7}
    # Internal, never a user option: the proof (setproof::strikes) sets it
    # while it measures the model past the proven range, against ngspice.
    variable measure_beyond 0
    # Stages left out of the waveform model, {kind pin flavour corner} ->
    # {the UNMET.md row that lists it, the measured reason} ("*": every
    # flavour, every corner; a corner by its models at their nominal
    # supply): a cone that switches one of them is refused by name (WAVE-9)
    # before any stage is characterised.  NAND3xp33/NOR3xp33 switched on C: the stack
    # has two nodes between the switching transistor and the output, the
    # model carries one (the switching transistor's own) and settles the
    # other with the terminals; a single NAND3xp33 R TT stage on C is +0.094
    # ps wide of ngspice, +0.286 ps with 0.1 fF added on the settled node and
    # +0.110 ps with it on the carried one, and attenuating chains add that
    # up: near the filtering edge 4.0-13.6 ps over R/L/SL x TT/SS x nominal
    # and 0.5 V (bound 3 ps), per stage 2.4-17.8 % (bound 10 %); the stage
    # tables miss their 5 % off the grid (C(int,out) +47 %).  A 4-D stage
    # (both nodes as states) was costed, not built: its DC deck 35-159 s at
    # 21-31 points per axis, its AC deck about 10-32 min.
    variable left_out {
        {NAND3xp33 C * *} {leftout-wave-pin-c {chains switched on C: near the filtering edge 4.0-13.6 ps, bound 3 ps; per stage 2.4-17.8 %, bound 10 %; reports/chains_pinC_summary.txt}}
        {NOR3xp33 C * *}  {leftout-wave-pin-c {chains switched on C: near the filtering edge 4.0-13.6 ps, bound 3 ps; per stage 2.4-17.8 %, bound 10 %; reports/chains_pinC_summary.txt}}
        {NAND3xp33 A L SS} {leftout-wave-pin-a-l-ss {the NAND3/NOR3 Load1 chain of L at SS: per stage 32.6 %, bound 10 %; near the filtering edge 15.41 ps, bound 3 ps; reports/chains_summary.txt}}
        {NOR3xp33 A L SS}  {leftout-wave-pin-a-l-ss {the NAND3/NOR3 Load1 chain of L at SS: per stage 32.6 %, bound 10 %; near the filtering edge 15.41 ps, bound 3 ps; reports/chains_summary.txt}}
        {INVx4 A R TT}     {leftout-wave-filter {a narrow pulse kept (3.82 ps) where ngspice filters it; bound: no stage filtered in one only; reports/chains_summary.txt}}
        {INVx4 A L TT}     {leftout-wave-filter {a narrow pulse kept (0.70 ps) where ngspice filters it; reports/chains_summary.txt}}
        {INVx4 A L SS_lv}  {leftout-wave-filter {narrow pulses kept (3.57, 3.84 ps) where ngspice filters them; reports/chains_summary.txt}}
        {INVx4 A SL TT}    {leftout-wave-filter {a narrow pulse kept (2.72 ps) where ngspice filters it; reports/chains_summary.txt}}
        {INVx4 A SL TT_lv} {leftout-wave-filter {a narrow pulse kept (3.40 ps) where ngspice filters it; reports/chains_summary.txt}}
        {INVx4 A SL SS}    {leftout-wave-filter {narrow pulses kept (2.33, 2.60 ps) where ngspice filters them; reports/chains_summary.txt}}
        {INVx4 A SL SS_lv} {leftout-wave-filter {a narrow pulse kept (1.31 ps) where ngspice filters it; reports/chains_summary.txt}}
        {INVx1 A R TT_lv}  {leftout-wave-filter {a narrow pulse kept (1.89 ps) where ngspice filters it; reports/chains_summary.txt}}
        {NAND3xp33 A L TT_lv} {leftout-wave-filter {a runt after a strike kept (1.26 ps) where ngspice filters it; reports/chains_summary.txt}}
        {NOR3xp33 A L TT_lv}  {leftout-wave-filter {a narrow pulse filtered where ngspice keeps 5.53 ps; reports/chains_summary.txt}}
        {NAND3xp33 A SL FF}   {leftout-wave-filter-sl-ff {a narrow pulse filtered (peak 0.377 V, VDD/2 0.385 V) where ngspice keeps 1.50 ps; reports/chains_SL_FF_summary.txt}}
    }
    # Internal, never a user option: the proof (setproof::run) sets it while
    # it measures the left-out stages against ngspice (the listed misses).
    variable measure_left_out 0
    variable qcrit_memo
    array set qcrit_memo {}
}

# The integrator's binary, built by make from src/csmsim.c when missing or
# older than its source: the one the Makefile names (SWEPT_CSMSIM, under its
# BUILD), else build/bin/csmsim in the checkout.  make's own variables are
# not passed on, so a caller's BUILD=... cannot move the target.
proc ::swept::wave::binary {} {
    set home $::swept::home
    set src [file join $home src csmsim.c]
    if {[info exists ::env(SWEPT_CSMSIM)] && $::env(SWEPT_CSMSIM) ne ""} {
        set bin [file normalize $::env(SWEPT_CSMSIM)]
        set build [file dirname [file dirname $bin]]
    } else {
        set build [file join $home build]
        set bin [file join $build bin csmsim]
    }
    if {![file exists $bin] || [file mtime $bin] < [file mtime $src]} {
        if {[catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -s -C $home BUILD=$build $bin 2>@1} msg]} {
            ::swept::fail WAVE-1 "cannot build the waveform integrator from $src (make $bin): $msg"
        }
    }
    return $bin
}

# Stage (CSM room) of each instance of the cone from SITE: dict instance ->
# stage dict, plus the struck instance's own stage for a strike.  Every cell
# of the cone switches on one input (the one on a moving net); a cell with
# two moving inputs (reconvergence) is refused.
proc ::swept::wave::stages {nl dcv site corner} {
    set net [dict get $site net]
    if {[dict exists $site width]} { ::swept::surrogate::check_width_site $nl $dcv $site }
    set moving [dict create $net 1]
    set cone [::swept::netlist::cone $nl $net]
    if {![llength $cone] && ![dict exists $site allow_empty]} {
        ::swept::fail SUR-10 "site $net has no fanout cone (no cell reads it)"
    }
    foreach i $cone { dict set moving [dict get $nl insts $i out_net] 1 }
    set out [dict create]
    foreach i $cone {
        set d [dict get $nl insts $i]
        set mv [lmap p [dict get $d inputs] {expr {[dict exists $moving [dict get $d pins $p]] ? $p : [continue]}}]
        if {[llength $mv] != 1} {
            ::swept::fail WAVE-2 "$i ([dict get $d type]): [llength $mv] inputs ([join $mv {, }]) are in the cone of $net;\
the waveform model switches one input per cell so far (reconvergent cones: next issue)"
        }
        check_left_out $i [dict get $d type] [lindex $mv 0] $corner
        dict set out $i [inst_stage $nl $dcv $i [lindex $mv 0]]
    }
    if {[dict exists $site strike]} {
        set drv [dict get $nl nets $net driver]
        set i [lindex $drv 0]
        if {![dict exists $nl insts $i]} {
            ::swept::fail SUR-7 "site $net is not a cell output: a strike needs a struck cell (use -width for a primary input)"
        }
        set d [dict get $nl insts $i]
        if {[::swept::netlist::is_seq $d]} {
            ::swept::fail WAVE-4 "site $net is a flop output ($i): the waveform model strikes combinational cells only"
        }
        # Its inputs hold still: any pin gives the output's current; the one
        # without an internal node is the simplest model of that network
        # (far 0: no far-side stack node, csm::stage; a struck output swings
        # far past the rails, where an internal node's table axis ends).
        set pick ""
        foreach p [dict get $d inputs] {
            set st [inst_stage $nl $dcv $i $p 0]
            if {$pick eq "" || ([dict get $pick int_net] ne "" && [dict get $st int_net] eq "")} { set pick $st }
        }
        dict set out $i $pick
    }
    return $out
}

# Corner C (a dict of kit::corner) as a left_out tag: TT, FF, SS (the
# models at their nominal supply) or TT_lv, FF_lv, SS_lv (at the reduced
# supply, ::swept::reduced_vdd).
proc ::swept::wave::corner_is {c tag} {
    if {[regexp {^(TT|FF|SS)_lv$} $tag - m]} {
        return [expr {[dict get $c models] eq $m && abs([dict get $c vdd] - $::swept::reduced_vdd) < 1e-9}]
    }
    expr {[dict get $c models] eq $tag && [dict get $c nominal]}
}

# The UNMET.md row of a left_out entry (each entry names its own row).
proc ::swept::wave::unmet_id {k} {
    variable left_out
    if {![dict exists $left_out $k]} { ::swept::fail WAVE-10 "no stage $k is left out of the waveform model" }
    return [lindex [dict get $left_out $k] 0]
}

# Why the stage of KIND (a kit kind, e.g. NAND3xp33) switched on PIN, in
# flavour FL at CORNER, is left out of the model (variable left_out), or "".
proc ::swept::wave::left_out_reason {kind pin fl corner} {
    variable left_out
    set c [::swept::kit::corner $corner]
    dict for {k entry} $left_out {
        lassign $k lk lp lf lc
        lassign $entry id why
        if {$lk ne $kind || $lp ne $pin} continue
        if {$lf ne "*" && $lf ne $fl} continue
        if {$lc ne "*" && ![corner_is $c $lc]} continue
        set where [expr {$lf eq "*" && $lc eq "*" ? "" : " in $fl at $corner"}]
        return "the stage $kind $pin is left out of the waveform model$where ($why; UNMET.md $id)"
    }
    return ""
}

# Refuse a cone through a stage left out of the model at CORNER.
proc ::swept::wave::check_left_out {inst type pin corner} {
    variable measure_left_out
    if {$measure_left_out} return
    set why [left_out_reason [regsub {_ASAP7_75t_.*} $type ""] $pin [regsub {^.*_ASAP7_75t_} $type ""] $corner]
    if {$why ne ""} {
        ::swept::fail WAVE-9 "$inst ($type) switches on pin $pin: $why; the edge models (-model transfer) are comparisons only"
    }
}

# "" when the cone of SITE switches no stage left out of the model at
# CORNER, else the refusal (for the proof's summaries: covered or left out).
proc ::swept::wave::left_out_of {nl dcv site corner} {
    variable measure_left_out
    set was $measure_left_out
    set measure_left_out 0
    set code [catch {stages $nl $dcv $site $corner} msg]
    set measure_left_out $was
    if {$code && [string match "*SWEPT-WAVE-9*" $msg]} { return $msg }
    if {$code} { return -code error -errorcode $::errorCode $msg }
    return ""
}

proc ::swept::wave::inst_stage {nl dcv i pin {far 1}} {
    set d [dict get $nl insts $i]
    set side [dict create]
    foreach p [dict get $d inputs] {
        if {$p ne $pin} { dict set side $p [dict get $dcv [dict get $d pins $p]] }
    }
    set key [::swept::arcs::full_name [dict get $d type] [dict get $d flavour]]/extracted
    if {![::swept::arcs::defined $key]} {
        ::swept::fail WAVE-5 "$i: cell [dict get $d type] is not defined (propagate_set defines the netlist's cells)"
    }
    return [::swept::csm::stage $key $pin $side $far]
}

# Characterise every stage the sites need at CORNER (one pool).  CASES: list
# of {nl dcv site}.
proc ::swept::wave::prepare {cases corner} {
    ::swept::csm::char_pairs [need $cases $corner]
}

# The {stage corner} pairs CASES need at CORNER.
proc ::swept::wave::need {cases corner} {
    set need {}
    foreach c $cases {
        lassign $c nl dcv site
        dict for {i st} [stages $nl $dcv $site $corner] { lappend need [list $st $corner] }
    }
    return $need
}

# Table text of one characterised stage for csmsim, with table ids from
# BASE: returns {text ids} where ids is dict name -> id (iout iin [iint]
# and c:r,c).
proc ::swept::wave::tables {res base} {
    variable table_text
    # (formatting a stage's tables costs more than integrating a chain: kept)
    set mk [list [stage_key $res] [dict get $res corner] $base]
    if {[info exists table_text($mk)]} { return $table_text($mk) }
    set name [::swept::csm::stage_name $res]
    set L {}
    set ids [dict create]
    set id $base
    set dims {{axes} { join [lmap a $axes {llength $a}] " " }}
    # ("nan": a point not characterised; csmsim stops if it is ever reached)
    set fmt {{l} { join [lmap x $l {if {[string equal nan $x]} {string cat nan} else {format %.7g $x}}] " " }}
    set dax [dict get $res dc_axes]
    foreach t [dict keys [dict get $res dc]] {
        lappend L "table $id [llength $dax] [apply $dims $dax] $name $t"
        foreach a $dax { lappend L [apply $fmt $a] }
        lappend L [apply $fmt [dict get $res dc $t]]
        dict set ids $t $id
        incr id
    }
    set cax [dict get $res cap_axes]
    dict for {rc vals} [dict get $res cap] {
        lappend L "table $id [llength $cax] [apply $dims $cax] $name C($rc)"
        foreach a $cax { lappend L [apply $fmt $a] }
        lappend L [apply $fmt $vals]
        dict set ids c:$rc $id
        incr id
    }
    return [set table_text($mk) [list [join $L \n] $ids]]
}

# The csmsim circuit of one site: returns dict text (circuit lines), nets
# (csmsim name -> netlist net), mnets (site first, then the cone's outputs),
# tstop (s).  TABLES: dict stagekey -> ids.
proc ::swept::wave::circuit {label nl dcv site corner data sts tabids} {
    variable t_start
    variable dvmax_frac
    variable hmax
    set net [dict get $site net]
    set c [::swept::kit::corner $corner]
    set insts [dict get $nl insts]
    set any [lindex [dict keys $sts] 0]
    set cond [::swept::arcs::conditions [::swept::arcs::cell [dict get $sts $any key]] $corner]
    set vdd [dict get $c vdd]
    set ts [dict get $cond time_scale]
    set cs [dict get $cond cap_scale]
    set idx [dict create]
    set name {{n} {
        upvar 1 idx idx
        if {![dict exists $idx $n]} { dict set idx $n w[dict size $idx] }
        return [dict get $idx $n]
    }}
    set L [list "circuit $label" "option dvmax [format %.6g [expr {$dvmax_frac * $vdd}]]" "option hmax [format %.6g $hmax]"]
    # Nets: the moving ones are free, every other net a stage touches is held.
    set free [dict create]
    dict for {i st} $sts { dict set free [dict get $insts $i out_net] 1 }
    set netlines {}
    set pwl ""
    set strike ""
    if {[dict exists $site width]} {
        lassign [::swept::cone::site_pwl $site $dcv [dict merge $cond [dict create vdd $vdd]] $t_start] pwl span
        dict unset free $net
    } else {
        lassign [::swept::cone::strike_current $site $ts] i0 taur tauf
        # A node held high is pulled down: the current leaves it.
        if {[dict get $dcv $net]} { set i0 [expr {-$i0}] }
        set strike "strike [apply $name $net] [format %.9g $i0] [format %.9g $t_start] [format %.9g $taur] [format %.9g $tauf]"
        set span [expr {25 * $tauf}]
    }
    set stl {}
    set held [dict create]
    dict for {i st} $sts {
        set d [dict get $insts $i]
        set terms [dict create in [dict get $d pins [dict get $st pin]] out [dict get $d out_net]]
        foreach t {in out} {
            set n [dict get $terms $t]
            if {$n ne $net && ![dict exists $free $n]} { dict set held $n 1 }
        }
        set line "stage $i in [apply $name [dict get $terms in]] out [apply $name [dict get $terms out]]"
        set ids [dict get $tabids [stage_key $st]]
        if {[dict get $st int_net] ne ""} {
            set k "$i/[dict get $st int_net]"
            append line " int [apply $name $k]"
            # The internal node's guess: the output's level (the DC solve settles it).
            lappend netlines "net [apply $name $k] free [format %.6g [expr {[dict get $dcv [dict get $d out_net]] ? $vdd : 0.0}]]"
            append line " iint [dict get $ids iint]"
        }
        append line " iout [dict get $ids iout] iin [dict get $ids iin]"
        dict for {k v} $ids {
            if {[string match c:* $k]} {
                lassign [split [string range $k 2 end] ,] r cc
                append line " cap $r $cc $v"
            }
        }
        lappend stl $line
    }
    foreach n [lsort [dict keys $free]] {
        lappend netlines "net [apply $name $n] free [format %.6g [expr {[dict get $dcv $n] ? $vdd : 0.0}]]"
    }
    if {$pwl ne ""} {
        lappend netlines "net [apply $name $net] pwl $pwl"
    } elseif {![dict exists $free $net]} {
        lappend netlines "net [apply $name $net] free [format %.6g [expr {[dict get $dcv $net] ? $vdd : 0.0}]]"
    }
    foreach n [lsort [dict keys $held]] {
        if {$n eq $net} continue
        set v [expr {$n eq "1'b1" ? 1 : ($n eq "1'b0" ? 0 : [dict get $dcv $n])}]
        lappend netlines "net [apply $name $n] fixed [format %.6g [expr {$v ? $vdd : 0.0}]]"
    }
    # Loads that are not cells of the model: a flop's data pin (its Liberty
    # capacitance, the larger of rise and fall).
    set loads {}
    foreach n [concat [list $net] [dict keys $free]] {
        if {![dict exists $nl nets $n]} continue
        foreach ld [dict get $nl nets $n loads] {
            lassign $ld li lp
            set d [dict get $insts $li]
            if {![::swept::netlist::is_seq $d]} continue
            set fl [dict get $d flavour]
            set cap [expr {max([dict get $data $fl lib [dict get $d type] caps $lp rise], [dict get $data $fl lib [dict get $d type] caps $lp fall])}]
            lappend loads "load [apply $name $n] [format %.6g [expr {$cap * $cs}]]"
        }
    }
    # An explicit capacitance at the site (fF), as the critical-charge decks load it.
    if {[dict exists $site cload]} {
        lappend loads "load [apply $name $net] [format %.6g [expr {[dict get $site cload] * $cs}]]"
    }
    set bound [::swept::cone::window $nl $net $data $corner]
    set tstop [expr {$t_start + $span + 2.0 * $bound * $ts + 100e-12}]
    set L [concat $L $netlines $loads $stl [expr {$strike ne "" ? [list $strike] : {}}] [list "run 0 [format %.9g $tstop]"]]
    set cone [::swept::netlist::cone $nl $net]
    set mnets [concat [list $net] [lmap i $cone {dict get $insts $i out_net}]]
    set back [dict create]
    dict for {n w} $idx { dict set back $w $n }
    return [dict create text [join $L \n] names $back mnets $mnets tstop $tstop ts $ts vdd $vdd]
}

proc ::swept::wave::stage_key {st} {
    ::swept::csm::rkey $st ""
}

# Run csmsim on CASES (list of {nl dcv site [data]}) at CORNER with DATA
# (the netlists' Liberty index, unless the case brings its own): one
# csmsim run for all.  Returns one {result circuit} pair per case.
proc ::swept::wave::simulate {cases corner data} {
    variable runs
    check_charges $cases $corner $data
    set bin [binary]
    set tabtext {}
    set tabids [dict create]
    set next 1
    set circs {}
    set k 0
    foreach c $cases {
        lassign $c nl dcv site cdata
        if {$cdata eq ""} { set cdata $data }
        set sts [stages $nl $dcv $site $corner]
        dict for {i st} $sts {
            set sk [stage_key $st]
            if {[dict exists $tabids $sk]} continue
            lassign [tables [::swept::csm::result $st $corner] $next] text ids
            lappend tabtext $text
            dict set tabids $sk $ids
            incr next [dict size $ids]
        }
        lappend circs [circuit c[incr k] $nl $dcv $site $corner $cdata $sts $tabids]
    }
    set vdd [dict get [::swept::kit::corner $corner] vdd]
    set dir [::swept::kit::work wave [pid].[incr runs]]
    file mkdir $dir
    set in [file join $dir problem.txt]
    set f [open $in w]
    puts $f "vdd [format %.9g $vdd]"
    puts $f [join $tabtext \n]
    foreach cc $circs { puts $f [dict get $cc text] }
    close $f
    if {[catch {exec $bin $in 2>@1} out opts]} {
        set code [lindex [dict get $opts -errorcode] end]
        ::swept::fail WAVE-3 "waveform integration failed ($in, exit $code): [string trim $out]"
    }
    set res {}
    set cur -1
    set per {}
    foreach line [split $out \n] {
        if {[lindex $line 0] eq "circuit"} {
            if {$cur >= 0} { lappend res $per }
            set per [dict create steps [lindex $line 3]]
            incr cur
        } elseif {[lindex $line 0] eq "net"} {
            set d [dict create]
            foreach {k v} [lrange $line 2 end] {
                if {$k eq "cross"} break
                dict set d $k $v
            }
            set ci [lsearch -exact $line cross]
            dict set d cross [lrange $line [expr {$ci + 2}] end]
            set w [lindex $line 1]
            set cc [lindex $circs $cur]
            if {[dict exists $cc names $w]} { dict set per nets [dict get $cc names $w] $d }
        }
    }
    if {$cur >= 0} { lappend res $per }
    if {[llength $res] != [llength $circs]} {
        ::swept::fail WAVE-3 "waveform integration ($in): [llength $res] results for [llength $circs] circuits"
    }
    file delete -force $dir
    set out {}
    foreach r $res cc $circs { lappend out [list $r $cc] }
    return $out
}

# Refuse a strike past the proven range (variable proven): its charge
# against the critical charge of the struck node by the model itself, at
# that node with its readers (and the site's cload), as the proof measures
# it.  The critical-charge searches' own strikes are not checked, and the
# proof turns the check off while it measures past the range
# (measure_beyond).
proc ::swept::wave::check_charges {cases corner data} {
    variable proven
    variable measure_beyond
    if {$measure_beyond} return
    foreach c $cases {
        lassign $c nl dcv site cdata
        if {![dict exists $site strike] || [dict exists $site qcrit_probe]} continue
        if {$cdata eq ""} { set cdata $data }
        set net [dict get $site net]
        set cload [expr {[dict exists $site cload] ? [dict get $site cload] : 0.0}]
        set q [node_qcrit $nl $dcv $net [dict get $site strike] $corner $cdata $cload]
        set hi [lindex $proven 1]
        set charge [dict get $site charge]
        if {$charge > $hi * $q * (1 + 1e-9)} {
            set drv [lindex [dict get $nl nets $net driver] 0]
            set cell [expr {[dict exists $nl insts $drv] ? " ([dict get $nl insts $drv type])" : ""}]
            ::swept::fail WAVE-8 "strike of [format %.4g $charge] fC at node $net$cell is [format %.2f [expr {$charge / $q}]] x its\
critical charge ([format %.4g $q] fC by the waveform model, strike [dict get $site strike], $corner): the waveform model is\
proven over [lindex $proven 0]-$hi x qcrit (reports/strikes.txt); past it a reader of a node driven far past the rail\
is off ngspice by more than its 5 % bound (UNMET.md leftout-strike-range)"
        }
    }
}

# The model's critical charge at a struck node (fC), once per netlist,
# node, DC state, strike, corner and load.
proc ::swept::wave::node_qcrit {nl dcv net strike corner data cload} {
    variable qcrit_memo
    set key [list [dict get $nl file] [dict get $nl top] $net $strike $corner $cload [lsort -stride 2 [dict get $dcv]]]
    if {![info exists qcrit_memo($key)]} {
        set qcrit_memo($key) [dict get [qcrit $nl $dcv $net $strike $corner $data $cload] qcrit]
    }
    return $qcrit_memo($key)
}

# Rows (as the surrogate's, plus peak_v: the largest excursion from the
# net's DC value, V) of one simulated case.
proc ::swept::wave::rows {nl dcv site sim} {
    lassign $sim r cc
    set ts [dict get $cc ts]
    set vdd [dict get $cc vdd]
    set insts [dict get $nl insts]
    set net [dict get $site net]
    set pulses [dict create]
    set t_site ""
    foreach n [dict get $cc mnets] {
        set d [dict get $r nets $n]
        set cr [dict get $d cross]
        if {[llength $cr] % 2} {
            ::swept::fail WAVE-6 "waveform model: net $n crossed VDD/2 [llength $cr] times and did not return within [format %.4g [expr {[dict get $cc tstop] / $ts}]] ps"
        }
        set w 0.0
        foreach {a b} $cr { set w [expr {max($w, ($b - $a) / $ts)}] }
        set peak [expr {[dict get $dcv $n] ? $vdd - [dict get $d vmin] : [dict get $d vmax]}]
        dict set pulses $n [dict create width $w n [expr {[llength $cr] / 2}] cr $cr peak $peak]
        if {$n eq $net && [llength $cr]} { set t_site [lindex $cr 0] }
    }
    set rows {}
    set stage [dict create $net 0]
    foreach n [dict get $cc mnets] {
        set p [dict get $pulses $n]
        if {$n eq $net} {
            set drv [lindex [dict get $nl nets $n driver] 0]
            set cell [expr {[dict exists $site strike] ? [dict get $insts $drv type] : "input"}]
            set pol [expr {[dict get $dcv $n] ? "fall" : "rise"}]
            set row [dict create net $n cell $cell stage 0 polarity $pol region [expr {[dict exists $site strike] ? "strike" : "site"}] \
                tp_ps - dt_ps - width_in_ps - width_ps [dict get $p width] pulses [dict get $p n]]
        } else {
            set i [lindex [dict get $nl nets $n driver] 0]
            set d [dict get $insts $i]
            set st 0
            set win 0.0
            foreach q [dict get $d inputs] {
                set m [dict get $d pins $q]
                if {[dict exists $stage $m]} { set st [expr {max($st, [dict get $stage $m] + 1)}] }
                if {[dict exists $pulses $m]} { set win [expr {max($win, [dict get $pulses $m width])}] }
            }
            dict set stage $n $st
            set row [dict create net $n cell [dict get $d type] stage $st polarity [expr {[dict get $dcv $n] ? "fall" : "rise"}] \
                region [expr {[dict get $p width] > 0 ? "waveform" : "filtered"}] tp_ps - dt_ps - width_in_ps $win \
                width_ps [dict get $p width] pulses [dict get $p n]]
        }
        if {[dict get $p n] && $t_site ne ""} {
            dict set row t_lead_ps [expr {([lindex [dict get $p cr] 0] - $t_site) / $ts}]
        }
        dict set row peak_v [dict get $p peak]
        lappend rows $row
    }
    return $rows
}

# The surrogate's walk, by the waveform model: rows for one site.
proc ::swept::wave::propagate {nl dcv data site corner} {
    prepare [list [list $nl $dcv $site]] $corner
    return [rows $nl $dcv $site [lindex [simulate [list [list $nl $dcv $site]] $corner $data] 0]]
}

# Critical charge by the waveform model: the smallest charge of STRIKE at
# the output NET of a struck cell (loaded by CLOAD fF besides its netlist
# readers) whose node crosses VDD/2, by bisection to RES (relative) after
# bracketing by doubling.  Returns dict qcrit (fC), runs.
proc ::swept::wave::qcrit {nl dcv net strike corner data cload {res 0.005}} {
    set site [dict create net $net strike $strike charge 1.0 cload $cload allow_empty 1 qcrit_probe 1]
    prepare [list [list $nl $dcv $site]] $corner
    set high [dict get $dcv $net]
    set vdd [dict get [::swept::kit::corner $corner] vdd]
    set runs 0
    set flips {{q} {
        upvar 1 site site nl nl dcv dcv corner corner data data high high vdd vdd net net runs runs
        dict set site charge $q
        incr runs
        set r [lindex [::swept::wave::simulate [list [list $nl $dcv $site]] $corner $data] 0 0]
        set d [dict get $r nets $net]
        expr {$high ? [dict get $d vmin] <= $vdd / 2.0 : [dict get $d vmax] >= $vdd / 2.0}
    }}
    set lo 0.0
    set hi 1.0
    while {![apply $flips $hi]} {
        set lo $hi
        set hi [expr {2.0 * $hi}]
        if {$hi > 1e4} { ::swept::fail WAVE-7 "critical charge at $net: no flip up to 1e4 fC" }
    }
    if {$lo == 0.0} {
        set lo [expr {$hi / 2.0}]
        while {[apply $flips $lo]} {
            set hi $lo
            set lo [expr {$lo / 2.0}]
            if {$lo < 1e-4} { ::swept::fail WAVE-7 "critical charge at $net: flips down to 1e-4 fC" }
        }
    }
    while {$hi - $lo > $res * $hi} {
        set m [expr {($lo + $hi) / 2.0}]
        if {[apply $flips $m]} { set hi $m } else { set lo $m }
    }
    return [dict create qcrit $hi q_lo $lo runs $runs]
}

# The stage-table check's reference resolution (tests/cases/spec.tcl csm_floor_*): how far fresh ngspice
# values of the CSM check move between equivalent decks.  Usage: swept scripts/csm_resolution.tcl OUT.tsv;
# then python3 scripts/csm_resolution.py OUT.tsv (the per-kind table of reports/csm_resolution.txt).
read_kit
define_corner TT -models TT
foreach k {INVx1 NAND3xp33 NOR3xp33} { define_cell $k -flavour R }
set stages [list \
    [::swept::csm::stage INVx1_ASAP7_75t_R/extracted A {}] \
    [::swept::csm::stage NAND3xp33_ASAP7_75t_R/extracted A {B 1 C 1}] \
    [::swept::csm::stage NAND3xp33_ASAP7_75t_R/extracted C {A 1 B 1}] \
    [::swept::csm::stage NOR3xp33_ASAP7_75t_R/extracted A {B 0 C 0}] \
    [::swept::csm::stage NOR3xp33_ASAP7_75t_R/extracted C {A 0 B 0}]]
::swept::csm::char_run $stages TT
proc names_of {res} {
    set terms [dict get $res terms]
    set names {}
    foreach t {out in int} { if {$t in $terms} { lappend names i$t } }
    foreach r $terms { foreach c $terms { lappend names c:$r,$c } }
    return $names
}
proc parse {res m pts scale} {
    set names [names_of $res]
    set data [dict get $m file:ac.txt]
    set w [expr {1 + [llength $names]}]
    if {[llength $data] != $w * [llength $pts]} { error "bad ac.txt [llength $data]" }
    set out {}
    for {set k 0} {$k < [llength $pts]} {incr k} {
        set d [dict create]
        foreach nm $names x [lrange $data [expr {$k * $w + 1}] [expr {$k * $w + $w - 1}]] {
            dict set d $nm [expr {[string match c:* $nm] ? $x * $scale : $x}]
        }
        lappend out $d
    }
    return $out
}
set f [open [lindex $argv 0] w]
puts $f [join {stage pt kind table sim_100M sim_10M sim_1G sim_ac0.1 gridpt_table gridpt_sim} \t]
set jobs {}
set info {}
foreach st $stages {
    set res [::swept::csm::result $st TT]
    set pts [::swept::csm::offgrid_points $res 10]
    # on-grid: nearest DC grid point (currents) and nearest cap grid point (caps)
    set gdc [lmap pt $pts { lmap a [dict get $res dc_axes] x $pt { lindex $a [::swept::csm::nearest $a $x] } }]
    set gcap [lmap pt $pts { lmap a [dict get $res cap_axes] x $pt { lindex $a [::swept::csm::nearest $a $x] } }]
    foreach var {100M 10M 1G amp dcgrid capgrid} {
        set ::swept::csm::freq [dict get {100M 1e8 10M 1e7 1G 1e9 amp 1e8 dcgrid 1e8 capgrid 1e8} $var]
        set p [expr {$var eq "dcgrid" ? $gdc : ($var eq "capgrid" ? $gcap : $pts)}]
        set j [::swept::csm::check_job $res TT $p]
        if {$var eq "amp"} { dict set j text [regsub -all -line { AC 1$} [dict get $j text] { AC 0.1}] }
        lappend jobs $j
        lappend info [list $res $var $p [expr {$var eq "amp" ? 10.0 : 1.0}]]
    }
    set ::swept::csm::freq 1e8
}
set meas [::swept::runner::run $jobs "csm resolution"]
set by [dict create]
foreach inf $info m $meas {
    lassign $inf res var p sc
    dict set by [::swept::csm::stage_name $res] $var [parse $res $m $p $sc]
    dict set by [::swept::csm::stage_name $res] res $res
    dict set by [::swept::csm::stage_name $res] pts_$var $p
}
dict for {sn d} $by {
    set res [dict get $d res]
    for {set k 0} {$k < 10} {incr k} {
        set pt [lindex [dict get $d pts_100M] $k]
        set tab [::swept::csm::table_at $res $pt]
        foreach nm [names_of $res] {
            set gv [expr {[string match c:* $nm] ? "capgrid" : "dcgrid"}]
            set gpt [lindex [dict get $d pts_$gv] $k]
            set gtab [dict get [::swept::csm::table_at $res $gpt] $nm]
            set l [list $sn [join [lmap v $pt {format %.4f $v}] ,] $nm [dict get $tab $nm]]
            foreach var {100M 10M 1G amp} { lappend l [dict get [lindex [dict get $d $var] $k] $nm] }
            lappend l $gtab [dict get [lindex [dict get $d $gv] $k] $nm]
            puts $f [join $l \t]
        }
    }
}
close $f

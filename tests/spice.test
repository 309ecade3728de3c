# define_cell -spice FILE: a cell's subcircuit read from the user's SPICE file
# instead of the kit's netlist, with the same rewrites.  An unmodified copy
# of the kit's file must give the kit cell's decks and tables; the cases that
# must fail are in badinput.test, the planted fault in faults.test.
source [file join [file dirname [info script]] common.tcl]

read_kit
set ::spice_dir [file join $::swept_tmp spice]
file mkdir $::spice_dir
# An unmodified copy of the kit's extracted R netlist file (nothing planted).
set ::spice_copy [file join $::spice_dir asap7sc7p5t_28_R_copy.sp]
file copy -force [::swept::kit::netlist_file R extracted] $::spice_copy

# Every delay deck of cell KEY at CORNER, in char_run's order: {name text}.
proc spice_deck_texts {key corner} {
    set cell [::swept::arcs::cell $key]
    set g [::swept::arcs::grid $cell $corner]
    set out {}
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc default]} continue
        foreach edge {rise fall} {
            foreach slew [dict get $g index_1] {
                foreach load [dict get $g index_2] {
                    set j [::swept::arcs::point_job $cell $arc $edge $slew $load $corner]
                    lappend out [list [dict get $j name] [dict get $j text]]
                }
            }
        }
    }
    return $out
}

# The copy's decks run in a work folder of their own, so that its tables come
# from its own ngspice runs and not from the cache entries of the kit cell's
# (the two decks being the same text, they would share them).
test spice-copy-same-tables {-spice on an unmodified copy of the kit's extracted R file: every delay deck of NAND3xp33 at TT has the kit cell's text, and the tables, from ngspice runs of their own, have the kit cell's values} -setup {
    swept_fresh
} -body {
    set key [define_cell NAND3xp33 -flavour R]
    set kit [spice_deck_texts $key TT]
    char_run -what delay -corners TT
    set rk [::swept::arcs::result $key TT]
    read_kit -work [file join $::spice_dir work]
    ::swept::runner::reset_stats
    define_cell NAND3xp33 -flavour R -spice $::spice_copy
    set mine [spice_deck_texts $key TT]
    char_run -what delay -corners TT
    set runs [dict get [::swept::runner::stats] ngspice_runs]
    set rm [::swept::arcs::result $key TT]
    set differ [llength [lmap a $kit b $mine {expr {$a eq $b ? [continue] : [lindex $a 0]}}]]
    # Every table value and every pin capacitance, compared as numbers.
    set n 0
    set unequal 0
    foreach a [dict get $rk arcs] b [dict get $rm arcs] {
        if {[dict get $a pin] ne [dict get $b pin] || [dict get $a when] ne [dict get $b when]} { incr unequal; continue }
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            foreach ra [dict get $a tables $kind] rb [dict get $b tables $kind] {
                foreach va $ra vb $rb { incr n; if {$va != $vb} { incr unequal } }
            }
        }
    }
    dict for {pin d} [dict get $rk caps] {
        dict for {edge v} $d {
            foreach va $v vb [dict get $rm caps $pin $edge] { incr n; if {$va != $vb} { incr unequal } }
        }
    }
    puts "spice: NAND3xp33 R at TT, kit netlist vs -spice copy: [llength $kit] delay decks, $differ with another text;\
$runs decks run afresh for the copy (its delay decks and table refinement's probes, none from the cache); $n values compared, $unequal unequal"
    list [llength $kit] $differ [expr {$runs >= [llength $mine] && [dict get [::swept::runner::stats] cache_hits] == 0}] [expr {$n > 0}] $unequal
} -cleanup {
    swept_fresh
} -result {294 0 1 1 0}

# No ngspice: the cell records.  A flop read from the copy is the kit's flop
# (same netlist text, ports and function); a waveform-model stage of a cell
# read from the copy is the kit's stage under another key (its source).
test spice-flop-and-stage {-spice on the copy: DFFHQNx1 is the kit's flop; NAND3xp33's stage from C is the kit's, keyed apart} -setup {
    swept_fresh
} -body {
    set out {}
    foreach kind {DFFHQNx1 NAND3xp33} {
        set key [define_cell $kind -flavour R]
        set a [::swept::arcs::cell $key]
        if {$kind eq "NAND3xp33"} { set sa [::swept::csm::stage $key C {A 1 B 1}] }
        define_cell $kind -flavour R -spice $::spice_copy
        set b [::swept::arcs::cell $key]
        lappend out $kind [dict exists $b seq] [lmap f {netlist_text ports info function area} {expr {[dict get $a $f] eq [dict get $b $f]}}] \
            [string match "$::spice_copy sha256=*" [dict get $b source]]
        if {$kind eq "NAND3xp33"} {
            set sb [::swept::csm::stage $key C {A 1 B 1}]
            lappend out [expr {[dict remove $sa source] eq [dict remove $sb source]}] [expr {[::swept::csm::rkey $sa TT] ne [::swept::csm::rkey $sb TT]}]
        }
    }
    set out
} -cleanup {
    swept_fresh
} -result {DFFHQNx1 1 {1 1 1 1 1} 1 NAND3xp33 0 {1 1 1 1 1} 1 1 1}

# Logic analysis needs a plain netlist: the kit's plain netlist of the cell
# when the kit has one; else the file's own subcircuit when it is plain;
# else an error naming the file.
test spice-logic-netlist {transistors for logic: the kit's plain netlist first, the file's plain subcircuit for a cell the kit lacks, an error naming the file otherwise} -body {
    set f [file join $::spice_dir own_cells.sp]
    ::swept::write_text $f "* Written by tests/spice.test: cells that the kit does not have.
.subckt OWNINVx1_ASAP7_75t_R A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ends
.subckt OWNRCx1_ASAP7_75t_R A VDD VSS Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
C1 Y VSS 0.1f
.ends
"
    set kit [::swept::kit::transistors INVx1_ASAP7_75t_R R]
    list [expr {[::swept::kit::transistors INVx1_ASAP7_75t_R R $f] eq $kit}] \
        [::swept::kit::transistors OWNINVx1_ASAP7_75t_R R $f] \
        [dict get [::swept::logic::analyse OWNINVx1_ASAP7_75t_R R $f] truth] \
        [catch {::swept::kit::transistors OWNRCx1_ASAP7_75t_R R $f} m] \
        [string match "*SWEPT-KIT-13: OWNRCx1_ASAP7_75t_R: no plain netlist for logic evaluation*SPICE file $f (line 6) is not a plain netlist*" $m]
} -result {1 {{A VDD VSS Y} {{MM0 Y A VSS n} {MM1 Y A VDD p}}} {1 0} 1 1}

cleanupTests

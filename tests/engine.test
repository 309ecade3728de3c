# The GNU parallel engine (char_run -engine parallel) on localhost: the same
# rendered decks, the same cache, the same Liberty bytes as the local pool.
source [file join [file dirname [info script]] common.tcl]

proc engine_run {engine work} {
    file delete -force $work
    ::swept::arcs::clear_cells
    ::swept::runner::reset_stats
    read_kit -work $work
    define_corner TT -models TT
    define_cell INVx1 -flavour R
    define_cell NAND2xp5 -flavour SL
    char_run -engine $engine -jobs 2 -corners TT
    set lib $work/out.lib
    write_lib $lib -corner TT -flavour R
    set f [open $lib rb]; set t [read $f]; close $f
    set lib2 $work/out2.lib
    write_lib $lib2 -corner TT -flavour SL
    set f [open $lib2 rb]; append t [read $f]; close $f
    return [list [dict get [::swept::runner::stats] ngspice_runs] $t]
}

# 907 decks for the two cells at TT (294 before table refinement, arcs.tcl,
# added its midpoint probes); both engines must run the same count.
test engine-parallel-1 {GNU parallel on localhost runs every deck and gives the local pool's bytes} -body {
    set base $::swept_tmp/engine-[pid]
    lassign [engine_run local $base/local] n1 t1
    lassign [engine_run parallel $base/parallel] n2 t2
    list $n1 $n2 [expr {[string length $t1] > 1000 && $t1 eq $t2}]
} -cleanup {
    ::swept::runner::configure -engine local -jobs 0
    file delete -force $::swept_tmp/engine-[pid]
    ::swept::arcs::clear_cells
    read_kit
} -result {907 907 1}

test engine-parallel-2 {with the parallel engine a warm cache runs nothing} -body {
    set w $::swept_tmp/engine2-[pid]
    engine_run parallel $w
    lassign [engine_run_again parallel $w] n
    set n
} -setup {
    proc engine_run_again {engine work} {
        ::swept::arcs::clear_cells
        ::swept::runner::reset_stats
        read_kit -work $work
        define_corner TT -models TT
        define_cell INVx1 -flavour R
        define_cell NAND2xp5 -flavour SL
        char_run -engine $engine -jobs 2 -corners TT
        return [dict get [::swept::runner::stats] ngspice_runs]
    }
} -cleanup {
    ::swept::runner::configure -engine local -jobs 0
    file delete -force $::swept_tmp/engine2-[pid]
    ::swept::arcs::clear_cells
    read_kit
} -result 0

cleanupTests

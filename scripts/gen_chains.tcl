# Writes the SET proof chains (tests/cases/chains/*.v): 20-stage chains of the
# papers' Load1 (fanout 1 at every node) and Load3 (every odd node fanout 3,
# the two extra loads being cells of the next stage's kind with their outputs
# open), for INVx1, INVx4 and alternating NAND3xp33/NOR3xp33 (side inputs
# non-controlling: NAND3 B=C=1, NOR3 B=C=0), in each flavour; and the same
# NAND3xp33/NOR3xp33 chains switched on pin C (nnc, side inputs A and B).
#   tclsh scripts/gen_chains.tcl [dir]
set dir [expr {[llength $argv] ? [lindex $argv 0] : [file join [file dirname [info script]] .. tests cases chains]}]
file mkdir $dir
set n 20
# PIN: the switched input of NAND3xp33/NOR3xp33: A (next to the output) or
# C (next to the rail: the stack's internal nodes sit between it and the
# output; the nnc chains).
proc inst {kind fl name in out {pin A}} {
    switch -- $kind {
        NAND3xp33 - NOR3xp33 {
            set side [expr {$kind eq "NAND3xp33" ? "1'b1" : "1'b0"}]
            set conn {}
            foreach p {A B C} { lappend conn ".${p}([expr {$p eq $pin ? $in : $side}])" }
            return "  ${kind}_ASAP7_75t_$fl $name ([join $conn {, }], .Y($out));"
        }
        default   { return "  ${kind}_ASAP7_75t_$fl $name (.A($in), .Y($out));" }
    }
}
foreach fl {R L SL} {
    foreach {tag kinds} {inv1 {INVx1} inv4 {INVx4} nn {NAND3xp33 NOR3xp33} nnc {NAND3xp33 NOR3xp33}} {
        set pin [expr {$tag eq "nnc" ? "C" : "A"}]
        foreach load {1 3} {
            set mod chain_${tag}_l${load}_$fl
            set L {}
            lappend L "// SWEPT SET proof chain: $n stages of [join $kinds /] ($fl[expr {$pin ne "A" ? ", switched on pin $pin" : ""}]), Load$load\
[expr {$load == 3 ? "(odd nodes fanout 3)" : "(fanout 1)"}]; written by scripts/gen_chains.tcl"
            lappend L "module $mod (in, out);"
            lappend L "  input in;"
            lappend L "  output out;"
            set nets [list in]
            for {set i 1} {$i < $n} {incr i} { lappend nets n$i }
            lappend nets out
            lappend L "  wire [join [lrange $nets 1 end-1] {, }];"
            for {set i 0} {$i < $n} {incr i} {
                set kind [lindex $kinds [expr {$i % [llength $kinds]}]]
                set y [lindex $nets [expr {$i + 1}]]
                lappend L [inst $kind $fl u[expr {$i + 1}] [lindex $nets $i] $y $pin]
                if {$load == 3 && ($i + 1) % 2 == 1 && $i + 1 < $n} {
                    set next [lindex $kinds [expr {($i + 1) % [llength $kinds]}]]
                    foreach j {0 1} {
                        lappend L [inst $next $fl d[expr {$i + 1}]_$j $y x[expr {$i + 1}]_$j $pin]
                    }
                }
            }
            lappend L "endmodule"
            set f [open [file join $dir $mod.v] w]
            puts $f [join $L \n]
            close $f
        }
    }
}

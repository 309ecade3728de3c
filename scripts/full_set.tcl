# The full set shared by the corner scripts: the kit, TT/FF/SS at nominal
# supply and at 0.5 V, 10 cell kinds in R/L/SL (extracted), the default strike.
read_kit
foreach m {TT FF SS} {
    define_corner $m -models $m
    define_corner ${m}_lv -models $m -reduced
}
foreach flavour {R L SL} {
    foreach kind {INVx1 INVx4 NAND3xp33 NOR3xp33 AOI21xp5 OAI22xp5 MAJIxp5 XOR2xp5 BUFx2 NAND2xp5} {
        define_cell $kind -flavour $flavour
    }
}
define_strike finfet7
# With SWEPT_FLOPS=1 (make libs-all SWEPT_FLOPS=1) the libraries carry the
# flip-flop too (about 20 min per flavour and corner at JOBS=4; make flops
# writes the same libraries into build/libs_flop).
if {[info exists ::env(SWEPT_FLOPS)] && $::env(SWEPT_FLOPS) eq "1"} {
    foreach flavour {R L SL} { define_cell DFFHQNx1 -flavour $flavour }
}

# Unit tests: Liberty reader, logic evaluation, deck rendering, command
# parsing, .meas parsing.  No ngspice runs.
source [file join [file dirname [info script]] common.tcl]
read_kit

test lib-parse-1 {simple, complex attributes and groups; an attribute ended by a newline} -body {
    set n [::swept::lib::parse {library (x) { time_unit : "1ps" ;
        area : 0.5
        capacitive_load_unit (1,ff); cell (A) { pin (Y) { direction : output; } } }}]
    set lib [lindex $n 0]
    list [::swept::lib::attr $lib time_unit] [::swept::lib::attr $lib area] \
        [::swept::lib::cattrs $lib capacitive_load_unit] \
        [::swept::lib::attr [::swept::lib::group [::swept::lib::group $lib cell A] pin Y] direction]
} -result {1ps 0.5 {{1 ff}} output}

test lib-parse-2 {a malformed group is an error naming the text} -body {
    ::swept::lib::parse {library (x) { cell (A) { pin (Y) { direction : output; } } } extra (} "case"
} -returnCodes error -match glob -result {*malformed Liberty in case*}

test lib-parse-3 {a malformed statement is named by file and line, comments and continuations counted} -body {
    ::swept::lib::parse "library (x) {\n /* two\n lines */ time_unit : \"1ps\" ;\n values ( \\\n \"1\" ) ;\n cell (A) {\n pin (Y) ( ;\n } }" \
        "case" case.lib 1
} -returnCodes error -match glob -result {*SWEPT-LIB-1: malformed Liberty in case (case.lib, line 7): *}

test lib-parse-4 {every node knows its file and line; a missing attribute is named with them} -body {
    set n [::swept::lib::parse "\n\nlibrary (x) {\n  /* c */\n  area : 1\n  cell (A) {\n  }\n}" x x.lib 10]
    set lib [lindex $n 0]
    list [::swept::lib::where $lib] [::swept::lib::where $lib area] [::swept::lib::where [::swept::lib::group $lib cell A]] \
        [catch {::swept::lib::attr $lib time_unit} e] $e
} -result {{x.lib, line 12} {x.lib, line 14} {x.lib, line 15} 1 {Error SWEPT-LIB-2: Liberty group library(x) (x.lib, line 12) has no attribute 'time_unit'}}

test lib-parse-5 {lines in a shipped library: a cell read out of the file knows its own line} -body {
    set f [::swept::kit::lib_file_of INVx1_ASAP7_75t_R R TT]
    set c [::swept::lib::read_cell $f INVx1_ASAP7_75t_R]
    set line [lindex [split [::swept::lib::where $c] " "] end]
    set text [::swept::lib::read_text $f]
    string match "*cell*INVx1_ASAP7_75t_R*" [lindex [split $text \n] [expr {$line - 1}]]
} -result 1

test lib-table-1 {values table with continuation lines} -body {
    set n [::swept::lib::parse "cell_rise (t) { index_1 (\"1, 2\"); index_2 (\"3, 4\"); values ( \\\n \"1, 2\", \\\n \"3, 4\" ); }"]
    dict get [::swept::lib::table [lindex $n 0]] values
} -result {{1 2} {3 4}}

test kit-header-1 {shipped header parsed: units and thresholds are numbers} -body {
    set h [::swept::kit::header [::swept::kit::lib_file_of INVx1_ASAP7_75t_R R TT]]
    list [dict get $h time_scale] [dict get $h cap_scale] [dict get $h slew_lower_threshold_pct_rise] \
        [dict get $h slew_upper_threshold_pct_fall] [expr {[dict get $h nom_voltage] > 0}]
} -result {1e-12 1e-15 10 90 1}

test kit-grid-1 {x1, xp33 and x4 cells use different load grids} -body {
    lmap c {INVx1_ASAP7_75t_R NAND3xp33_ASAP7_75t_R INVx4_ASAP7_75t_R} {
        set g [::swept::kit::delay_grid $c R TT]
        list [lindex [dict get $g index_2] 0] [lindex [dict get $g index_2] end] [llength [dict get $g index_1]]
    }
} -result {{0.72 46.08 7} {0.36 23.04 7} {2.88 184.32 7}}

test kit-netlist-1 {OSDI rewrites: N prefix, no W=, tie resistors raised, L and nfin kept} -body {
    set t [::swept::kit::cell_netlist NOR3xp33_ASAP7_75t_R R extracted]
    list [regexp -line {^M} $t] [regexp -nocase {\sW=} $t] [regexp {\s1e-05\s*$} $t] \
        [regexp -line {^NM0 .* L=2e-08 nfin=2$} $t] [regexp {\$X=} $t]
} -result {0 0 0 1 0}

test kit-netlist-2 {an unknown cell is an error naming it} -body {
    ::swept::kit::cell_netlist NOSUCHx1_ASAP7_75t_R R extracted
} -returnCodes error -match glob -result {*unknown cell NOSUCHx1_ASAP7_75t_R*}

test kit-area-1 {area from the LEF SIZE} -body {
    format %.5f [::swept::kit::area INVx1_ASAP7_75t_R R]
} -result 0.04374

# Truth tables from the transistor network against independent expressions.
foreach {kind expr} {
    INVx1     {!$A}
    INVx4     {!$A}
    BUFx2     {$A}
    NAND2xp5  {!($A && $B)}
    NAND3xp33 {!($A && $B && $C)}
    NOR3xp33  {!($A || $B || $C)}
    AOI21xp5  {!(($A1 && $A2) || $B)}
    OAI22xp5  {!(($A1 || $A2) && ($B1 || $B2))}
    MAJIxp5   {!(($A && $B) || ($A && $C) || ($B && $C))}
    XOR2xp5   {$A != $B}
} {
    foreach flavour {R SL} {
        test logic-$kind-$flavour "truth table of $kind ($flavour) from its transistors" -body {
            set info [::swept::logic::analyse ${kind}_ASAP7_75t_$flavour $flavour]
            set ok 1
            set m 0
            foreach v [dict get $info truth] {
                dict for {p b} [::swept::logic::vector [dict get $info inputs] $m] { set $p $b }
                if {$v != [expr $expr]} { set ok 0 }
                incr m
            }
            set ok
        } -result 1
    }
}

test logic-sop-1 {minimal sums of products in the kit's style} -body {
    lmap kind {INVx1 NAND3xp33 AOI21xp5 XOR2xp5 BUFx2} {
        set i [::swept::logic::analyse ${kind}_ASAP7_75t_R R]
        ::swept::logic::sop [dict get $i inputs] [dict get $i truth]
    }
} -result {!A {(!A) + (!B) + (!C)} {(!A1 * !B) + (!A2 * !B)} {(A * !B) + (!A * B)} A}

test logic-arcs-1 {XOR2: two conditional arcs per pin with opposite senses, no default} -body {
    set arcs [::swept::logic::arcs [::swept::logic::analyse XOR2xp5_ASAP7_75t_R R]]
    lmap a $arcs { list [dict get $a pin] [dict get $a when] [dict get $a sense] [dict get $a default] }
} -result {{A !B positive_unate 0} {A B negative_unate 0} {B !A positive_unate 0} {B A negative_unate 0}}

test logic-arcs-2 {AOI21 B: three side states plus a default arc; A1, A2 one arc each} -body {
    set arcs [::swept::logic::arcs [::swept::logic::analyse AOI21xp5_ASAP7_75t_R R]]
    lmap a $arcs { list [dict get $a pin] [dict get $a when] }
} -result {{A1 {}} {A2 {}} {B {(!A1 * !A2)}} {B {(!A1 * A2)}} {B {(A1 * !A2)}} {B {}}}

test deck-render-1 {a placeholder left without a value is an error} -body {
    ::swept::decks::render delay.sp {CELL x}
} -returnCodes error -match glob -result {*template delay.sp: missing values*}

test deck-render-2 {a value without a placeholder is an error} -body {
    ::swept::decks::render spiceinit {OSDI x BOGUS y}
} -returnCodes error -match glob -result {*unused values {BOGUS}*}

test cmd-args-1 {an unknown -flag names the command and its usage} -body {
    define_cell INVx1 -flavor R
} -returnCodes error -match glob -result {*define_cell: unknown option -flavor. Usage: define_cell name -flavour*}

test cmd-args-2 {a flavour outside R/L/SL is refused} -body {
    define_cell INVx1 -flavour X
} -returnCodes error -match glob -result {*-flavour must be one of R, L, SL*}

test measure-1 {.meas lines parsed; failed and missing measurements named} -body {
    set p [::swept::measure::parse_log "delay               =  1.505105e-11 targ=  3.1e-11 trig=  1.6e-11\n .meas tran transition trig v(y) val=0.63 fall=1 targ v(y) val=0.9 fall=1 failed!\nv_out_initial       =  6.999998e-01\n"]
    list [dict get $p values delay] [dict get $p failed] [::swept::measure::problems $p {delay transition q_end}]
} -result {1.505105e-11 transition {{measurement transition failed} {measurement q_end missing}}}

test interp-1 {bilinear lookup: exact on grid points, linear between, extrapolates} -body {
    set rows {{1 2} {3 4}}
    list [::swept::interp::table2 {0 1} {0 1} $rows 0 0] [::swept::interp::table2 {0 1} {0 1} $rows 0.5 0.5] \
        [::swept::interp::table2 {0 1} {0 1} $rows 2 0]
} -result {1.0 2.5 5.0}

cleanupTests

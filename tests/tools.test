# Proof 4: the written Liberty works in the tools that read it.  OpenSTA reads
# every library with no Warning/Error line and times every cell; Yosys maps a
# 4-bit adder and a majority voter onto each full library's cells only.
# Negative tests show that both checks can fail.
source [file join [file dirname [info script]] common.tcl]

set ::tools_work $::swept_tmp/tools
file delete -force $::tools_work
file mkdir $::tools_work
set ::cases [file join $::swept_repo tests cases]
set ::kinds {INVx1 INVx4 NAND3xp33 NOR3xp33 AOI21xp5 OAI22xp5 MAJIxp5 XOR2xp5 BUFx2 NAND2xp5}
set ::designs {adder4 majority}

# Libraries under test: the CI sample's, then the committed samples.
set ::ci [swept_ci_libs]
set ::tools_t0 [clock milliseconds]
set ::checked {}
dict for {tag path} $::ci { lappend ::checked ci-$tag $path }
set ::samples [lsort [glob -nocomplain [file join $::swept_repo samples swept_*.lib]]]
foreach path $::samples {
    lappend ::checked sample-[regsub {^swept_} [file rootname [file tail $path]] {}] $path
}

# Kinds (cell names without the _ASAP7_75t_X suffix) defined in a library.
proc lib_kinds {path} {
    lsort -unique [lmap c [::swept::tools::lib_cells $path] {regsub {_ASAP7_75t_[A-Z]+$} $c {}}]
}
proc full_lib {path} {
    set have [lib_kinds $path]
    foreach k $::kinds { if {$k ni $have} { return 0 } }
    return 1
}

test tools-samples-present "the committed samples exist: TT of each flavour, R at every corner and supply, L/SL at TT 0.5 V" -body {
    lmap p $::samples {file tail $p}
} -result {swept_L_TT_0p50V_25C.lib swept_L_TT_0p70V_25C.lib swept_R_FF_0p50V_0C.lib swept_R_FF_0p77V_0C.lib swept_R_SS_0p50V_100C.lib swept_R_SS_0p63V_100C.lib swept_R_TT_0p50V_25C.lib swept_R_TT_0p70V_25C.lib swept_SL_TT_0p50V_25C.lib swept_SL_TT_0p70V_25C.lib}

# Which libraries the Yosys check covers is decided by content; make sure it
# does not silently cover none: the CI R library and every sample are full.
test tools-full-libs "the CI R library and the samples hold all ten kinds" -body {
    set out {}
    foreach {tag path} $::checked {
        if {[full_lib $path]} { lappend out $tag }
    }
    set out
} -result {ci-R sample-L_TT_0p50V_25C sample-L_TT_0p70V_25C sample-R_FF_0p50V_0C sample-R_FF_0p77V_0C sample-R_SS_0p50V_100C sample-R_SS_0p63V_100C sample-R_TT_0p50V_25C sample-R_TT_0p70V_25C sample-SL_TT_0p50V_25C sample-SL_TT_0p70V_25C}

# --- OpenSTA: zero warnings, every cell timed -----------------------------------------
set ::sta_report {}
foreach {tag path} $::checked {
    test tools-sta-$tag "OpenSTA reads [file tail $path] with no Warning/Error and times every cell" -body {
        set r [::swept::tools::sta_check $path $::tools_work]
        set ncells [llength [::swept::tools::lib_cells $path]]
        lappend ::sta_report [format "%-10s %-32s cells %2d outputs %2d paths %2d messages %d" $tag \
            [file tail $path] [dict get $r cells] [dict get $r outputs] [dict get $r paths] \
            [llength [dict get $r messages]]]
        set bad {}
        if {[dict get $r rc] ne "0"} { lappend bad "rc [dict get $r rc]" }
        if {[llength [dict get $r messages]]} { lappend bad {*}[dict get $r messages] }
        if {$ncells < 1 || [dict get $r cells] != $ncells} {
            lappend bad "sta saw [dict get $r cells] cells, the file defines $ncells"
        }
        if {[dict get $r outputs] < $ncells || [dict get $r paths] != 2 * [dict get $r outputs]} {
            lappend bad "[dict get $r paths] paths for [dict get $r outputs] outputs"
        }
        join $bad \n
    } -result {}
}

test tools-sta-command "check_lib_sta returns no lines for a clean library" -body {
    check_lib_sta [dict get $::ci R] -work $::tools_work
} -result {}

# --- OpenSTA negative: a library that draws known warnings -------------------------
set ::bad_lib [file join $::tools_work bad_table.lib]
::swept::tools::write_file $::bad_lib {library (swept_bad) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("1, 2");
  }
  cell (BADINV) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "Q";
        timing_sense : negative_unate;
        cell_rise (t2x2) {
          values ("1, 2", "3, 4");
        }
        cell_fall (t2x2) {
          values ("1, 2, 3", "3, 4, 5");
        }
        rise_transition (t2x2) {
          values ("1, 2", "3, 4");
        }
        fall_transition (t2x2) {
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
}

test tools-sta-negative "check_lib_sta reports warnings 1259 (table vs axis) and 1294 (missing related_pin)" -body {
    set msgs [check_lib_sta $::bad_lib -work $::tools_work]
    list [expr {[llength [lsearch -all -regexp $msgs {^Warning 1259: .*bad_table.lib line \d+}]] > 0}] \
         [expr {[llength [lsearch -all -regexp $msgs {^Warning 1294: .*port Q not found}]] > 0}]
} -result {1 1}

test tools-sta-negative-paths "the bad library's arc is not timed" -body {
    set r [::swept::tools::sta_check $::bad_lib $::tools_work]
    list [dict get $r cells] [dict get $r outputs] [dict get $r paths]
} -result {1 1 0}

test tools-sta-missing-file "check_lib_sta on a missing file fails with TOOL-1" -body {
    catch {check_lib_sta $::swept_tmp/tools/no_such.lib} msg opts
    list [dict get $opts -errorcode] $msg
} -result [list {SWEPT TOOL-1} "Error SWEPT-TOOL-1: check_lib_sta: cannot read Liberty file $::swept_tmp/tools/no_such.lib"]

# --- Yosys: map both designs onto each full library -------------------------------
set ::yosys_report {}
foreach {tag path} $::checked {
    if {![full_lib $path]} continue
    regexp {swept_([A-Z]+)_} [file tail $path] -> fl
    foreach top $::designs {
        test tools-yosys-$tag-$top "Yosys maps $top only onto [file tail $path]'s cells" -body {
            set r [check_lib_yosys $path -design [file join $::cases $top.v] -top $top -work $::tools_work]
            lappend ::yosys_report [format "%-10s %-9s %s | %s" $tag $top \
                [join [lmap c [dict get $r cells] {regsub {_ASAP7_75t_[A-Z]+$} $c {}}] { }] [dict get $r area]]
            set bad {}
            if {![dict get $r ok]} { lappend bad "not ok" }
            foreach c [dict get $r cells] {
                if {![string match *_ASAP7_75t_$fl $c]} { lappend bad "cell $c is not of flavour $fl" }
            }
            if {!([dict get $r area_value] > 0)} { lappend bad "area '[dict get $r area]'" }
            if {![file size [dict get $r netlist]]} { lappend bad "no mapped netlist" }
            join $bad \n
        } -result {}
    }
}

# The majority voter's parity must end up on the library's XOR2.
test tools-yosys-xor "majority maps its parity onto XOR2xp5" -body {
    set r [::swept::tools::yosys_map [dict get $::ci R] [file join $::cases majority.v] majority $::tools_work]
    expr {"XOR2xp5_ASAP7_75t_R" in [dict get $r cells]}
} -result 1

# --- Yosys negative: libraries that cannot map the designs -------------------------
# The CI L library holds NAND3xp33 alone: abc cannot build the adder from it.
test tools-yosys-negative-onecell "check_lib_yosys reports a one-cell library as an error, TOOL-4" -body {
    set rc [catch {check_lib_yosys [dict get $::ci L] -design [file join $::cases adder4.v] \
        -top adder4 -work $::tools_work} msg opts]
    list $rc [dict get $opts -errorcode] [string match "*yosys failed mapping adder4*ERROR*" $msg]
} -result {1 {SWEPT TOOL-4} 1}

# Cut cell groups out of a SWEPT library (into the test run's temporary folder): a library missing a class.
# A copy of library SRC at DST without the cells of KINDS, opened by a comment
# saying so (a deliberate test input).
proc drop_cells {src dst kinds} {
    set text [::swept::tools::read_file $src]
    foreach k $kinds {
        if {![regexp -indices "\n  cell \\(${k}_ASAP7_75t_\[A-Z\]+\\) \\\{" $text m]} {
            error "cell $k not in $src"
        }
        set i [lindex $m 1]
        set depth 1
        while {$depth > 0} {
            incr i
            switch -- [string index $text $i] {
                "\{" { incr depth }
                "\}" { incr depth -1 }
            }
        }
        set text [string replace $text [lindex $m 0] $i]
    }
    ::swept::tools::write_file $dst "/* DELIBERATE TEST BUG, planted by tests/tools.test in this copy of\n   $src for one test run: the cells of [join $kinds {, }] removed.\n   The check must report the library, not crash.  Not a library to use. */\n$text"
}

test tools-yosys-negative-noinv "a library without inverters or buffers is reported, not crashed on" -body {
    set lib [file join $::tools_work swept_R_noinv.lib]
    drop_cells [dict get $::ci R] $lib {INVx1 INVx4 BUFx2}
    set r [::swept::tools::yosys_map $lib [file join $::cases adder4.v] adder4 $::tools_work]
    set rc [catch {check_lib_yosys $lib -design [file join $::cases adder4.v] -top adder4 \
        -work $::tools_work} msg opts]
    list [lib_kinds $lib] [dict get $r ok] [expr {[llength [dict get $r errors]] > 0}] \
        $rc [dict get $opts -errorcode]
} -result {{AOI21xp5 MAJIxp5 NAND2xp5 NAND3xp33 NOR3xp33 OAI22xp5 XOR2xp5} 0 1 1 {SWEPT TOOL-4}}

test tools-classify "internal gates and foreign cells are told apart from library cells" -body {
    ::swept::tools::classify {{$_AND_} {$scopeinfo} INVx1_ASAP7_75t_R INVx1_ASAP7_75t_L} \
        {INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R}
} -result {{{$_AND_} {$scopeinfo}} INVx1_ASAP7_75t_L}

test tools-yosys-args "check_lib_yosys without -top names the missing option" -body {
    catch {check_lib_yosys [dict get $::ci R] -design [file join $::cases adder4.v]} msg opts
    list [dict get $opts -errorcode] [string match "*-top is required*" $msg]
} -result {{SWEPT CMD-1} 1}

# The waveform model's integrator where the Makefile names it: a make run
# with BUILD outside the checkout (make lib BUILD=...) exports SWEPT_CSMSIM,
# and a sub-make must not inherit the caller's BUILD.
test tools-csmsim-where "wave::binary builds the integrator at SWEPT_CSMSIM, with a caller's MAKEFLAGS naming another BUILD" -body {
    set dir [file join $::swept_tmp csmsim-[pid]]
    file delete -force $dir
    set saved [array get ::env]
    set ::env(SWEPT_CSMSIM) [file join $dir bin csmsim]
    set ::env(MAKEFLAGS) " -- BUILD=[file join $dir elsewhere]"
    set rc [catch {::swept::wave::binary} bin]
    array unset ::env
    array set ::env $saved
    list $rc [expr {$bin eq [file normalize [file join $dir bin csmsim]]}] [file executable [file join $dir bin csmsim]] [file exists [file join $dir elsewhere]]
} -cleanup {
    file delete -force [file join $::swept_tmp csmsim-[pid]]
} -result {0 1 1 0}

puts "OpenSTA checks:\n  [join $::sta_report "\n  "]"
puts "Yosys mappings:\n  [join $::yosys_report "\n  "]"
puts "tools.test took [format %.1f [expr {([clock milliseconds] - $::tools_t0) / 1000.0}]] s (after the CI sample)"

cleanupTests

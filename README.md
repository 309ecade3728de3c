# SWEPT

SWEPT characterises ASAP7 7 nm standard cells with ngspice and writes Liberty
that OpenSTA and Yosys read, for designers of low-voltage sensor chips who need
to know which cells let a particle-induced transient (SET) grow wide enough to
be latched. Every number SWEPT writes comes from its own ngspice runs. The kit's
shipped Liberty is used only for its header (units, thresholds, index grids)
and as an independent reference to compare against.

## Two commands

On a fresh machine these do all the set-up. They install the Debian packages
SWEPT uses with `apt-get` (tcllib, tclx8.4, gnuplot-nox, GNU parallel,
procps, gcc and libc6-dev for the waveform model's integrator), and only when
a package is missing; `scripts/install_deps.sh` says
so on the line before it runs `apt-get`.

    make lib     # main job: characterise the default sample and write its Liberty
    make test    # run the tests (CI runs this through .ci/run)

`make lib` characterises ten cell kinds in the R flavour at TT (0.7 V, 25 C)
from the kit's extracted netlists: delays (refined where interpolation
would miss), the critical charge under the default strike, and SWEPT's SET
data, the waveform model's: the stage tables of every arc state of the
single-stage kinds, judged against fresh ngspice at off-grid points and
written with `-ccsn` where they pass, and the output-width tables with
their filtering edges, checked against fresh ngspice (`write_set_tables`,
below). It writes, in `build/lib/`, `swept_R_TT_0p70V_25C.lib` (with
`ccsn_first_stage`), `swept_R_TT_0p70V_25C_csm.lib` (SWEPT's full stage
tables), `swept_set_R_TT_0p70V_25C.set`, the left-out lists beside them
(`swept_R_TT_0p70V_25C.leftout`, `swept_set_R_TT_0p70V_25C.set.leftout`),
an accuracy report against the shipped tables, the critical-charge TSV and
a histogram picture. The edge models' tables are not written (a
comparison: `propagate_set -model transfer|paper` makes them on demand).

What the last run wrote and left out (runs M2 and M3 in "Runs behind the
figures"; the left-out lists and the accuracy report are committed in
`samples/make_lib/`): the Liberty holds all ten kinds, every delay table
within the gates (kit median 184 of 184 items, the worst per-cell median
3.6 %; off-grid 2,736 decks, median 0.34 %, worst -3.07 %; critical-charge
playback 186 of 186); of its 28 stages, the 12 without an internal node are
written as `ccsn` groups, and the 16 with one are left out by the
stage-table gate (worst 38.7 %, on the aF capacitances between the output
and the internal node; `UNMET.md` leftout-ccsn-make-lib).  The SET data
holds 39 arc tables; 17 are left out by their check (AOI21xp5, MAJIxp5,
OAI22xp5, mostly the filtering edge's playback at a 5 ps edge into the
smallest loads; worst +10.2 ps near the edge), two OAI22xp5 stages are not
built (their AC decks fail every solver fallback), and the stages the
waveform model leaves out (INVx4 A at R TT, NAND3xp33/NOR3xp33 C) and the
kinds with several stages (BUFx2, XOR2xp5) have none (`UNMET.md`
leftout-setdata-make-lib, leftout-wave-*, wave-multistage).  Sizes: 3.0 MB,
8.7 MB and 0.76 MB; OpenSTA reads the Liberty in 51 ms with no warning (the
companion is not for a timing tool: read after it, OpenSTA takes it for a
second library of the same cells and warns, 1110 and 1111, that they lack
the ports and arcs).

Time, cold (an empty work folder, `JOBS=4`, on the 8-core machine while
other SWEPT jobs ran beside it, run M2): delays 6,496 decks (3,724 on the
kit's grids, 2,772 of refinement) in 121 s; critical charge 1,143 strike
decks in 51 s; stage tables 60 decks in 2,200 s, of which 12 failed their
first attempt and took 2,273 s more of solver fallbacks (10 then passed, 2
failed every one).  M2 then stopped: `make lib` with `BUILD` outside the
checkout could not build the integrator (fixed in ded0f7d).  The rest, run
M3 (`JOBS=5`, warm: failed decks are not cached, so the two that fail every
fallback ran again, 855 s): integration 240 s, the SET data check 6,832
pulse decks in 161 s, the Liberty's gates and writer after that; M3 took
1,351 s in all.  A cold run is thus about 86 min at `JOBS=4` (M2's 4,692 s
plus M3's 1,351 s less its 855 s of repeated fallbacks); at `JOBS=2` the
ngspice phases take about twice as long (not run).

Other targets, run by hand. Times: "8 cores" is from earlier runs on an
idle machine; "JOBS=4" was measured for issue 10 on the same 8-core machine
while other ngspice runs kept the load average at 8-14, with the shared
cache warm only where said; runs named L1, C1, ... are listed in "Runs
behind the figures" at the end.

| target | product | time |
|---|---|---|
| `make libs-all` | all 18 libraries in `build/libs/`: R/L/SL x TT/FF/SS x nominal supply and 0.5 V, 10 kinds each (67,032 delay decks on the kit's grids and 56,639 of table refinement, then the critical-charge search: 3,348 cases, about 20,000 strike decks), each judged by its gates (below) with its left-out list beside it; `reports/gates_libs.txt` | cold 2 h 13 min at JOBS=3 while 7-9 other ngspice processes ran (run L1 in "Runs behind the figures"); warm 10 min at JOBS=4 (L2) |
| `make samples` | the committed `samples/`: TT of every flavour, every corner and supply of R, TT 0.5 V of L and SL (copies from `libs-all`, each with its `.leftout` list) | builds `libs-all` first; then 0.1 s |
| `make report-full` | `reports/accuracy_TT.txt`: all 30 cells, extracted and plain, against the shipped tables (22,344 decks) | 4.4 min at JOBS=4 after `libs-all` (the extracted half cached) |
| `make report-corners` | the same for FF and SS, the tp_LH/tp_HL table at nominal vs 0.5 V (`reports/tp_TT.txt`), and OpenSTA/Yosys on all 18 libraries (`reports/libs_check.txt`) | builds `libs-all` first; then 14.6 min at JOBS=4 (22,344 plain decks run) |
| `make qcrit-check` | `reports/qcrit_check.txt`: playback at 0.99 Q and 1.01 Q of all 3,348 cases, charge integral and sanity | builds `libs-all` first; then 4.0 min at JOBS=4 |
| `make bench` | `reports/bench.txt` and `reports/bench_qcrit.txt`: decks per second at 1, 2, 4 and 8 processes, model loading against transient time, search cost of bisect vs secant. **Overwrites the committed bench reports.** | about 8 min (it chooses its own process counts) |
| `make refs` | copies the reference papers from `../shared/refs` into `docs/refs/`, named by authors and title as there (older copies removed) | seconds |
| `make balance` | `reports/balance_<corner>_<vdd>.txt` (all 30 cells per corner and supply, ranked by broadening risk), bar charts in `build/reports/` (TT's committed as `reports/balance_TT_0p70V.png`), and `reports/balance_check.txt`: the ranking against ngspice on fanout-3 chains | about 2 min after `libs-all` |
| `make flops` | `reports/flop_accuracy.txt`: the ten kinds and DFFHQNx1, R/L/SL, full grids, libraries in `build/libs_flop/` (`FLOP_CORNERS`, `FLOP_FLAVOURS` choose); write_lib leaves the flop out of them (its setup and hold tables miss the kit median: "The flip-flop") | cold: FF 8.4 min, SS 58.7 min at JOBS=6 (an earlier session's run, 2026-12-16); warm 1.2 min |
| `make set-chains` | `reports/chains.tsv` (R rows, every corner and supply; all flavours in `build/reports/chains_all.tsv`), `reports/k_fit.tsv`, `reports/chains_summary.txt`, `reports/chains.png`: the SET models (the waveform model and the two edge models) against ngspice on the proof chains, R/L/SL x TT/SS x nominal/0.5 V; the same for NAND3/NOR3 switched on pin C (`reports/chains_pinC*`) and for NAND3/NOR3 of SL at FF (`reports/chains_SL_FF*`); `reports/strikes.txt` | pin A: 94 min cold at 8 processes beside 4-6 others (run C1), 5 min warm (C3) |

`make lib` and the targets above print their plan at once and a progress
line every 5 s; a warm run of any of them is much faster, since results are
cached by deck text.

Variables: `WORK` is the run and cache folder (default `~/.cache/swept`,
outside the repository). `JOBS` is the number of ngspice processes (default:
`SWEPT_JOBS` from the environment, else all cores). `TMPDIR` (default `/tmp`) holds temporary files: the tests make
one folder per run under it and remove it at the end. In the environment,
`SWEPT_DECK_TIMEOUT` is the wall-clock limit of one ngspice run in seconds
(default 120) and `SWEPT_DEBUG=1` adds Tcl tracebacks to errors.

## Using SWEPT

`bin/swept script.tcl` runs a Tcl script with the SWEPT commands loaded, the way
`sta` runs one. `package require swept` does the same from any tclsh that has
`lib/` on its `auto_path`.

    read_kit                               ;# $PDK_ROOT/asap7, $FLOW_HOME/platforms/asap7/lib/NLDM and lef
    define_corner TT -models TT            ;# supply and temperature from the shipped TT header
    define_corner SS_lv -models SS -reduced  ;# 0.5 V (or -vdd V) at SS's own temperature
    define_cell NAND3xp33 -flavour R       ;# -netlist extracted (default) | plain
    define_cell NAND3xp33 -flavour R -spice my.sp  ;# NAND3xp33_ASAP7_75t_R from your SPICE file, not the kit's
    char_run -jobs 8                       ;# progress: decks done/total, cache hits, time left
    char_run -engine parallel [-sshloginfile hosts]  ;# the same decks through GNU parallel
    write_lib out/swept_R_TT.lib -corner TT -flavour R  ;# judged by its gates: out/swept_R_TT.leftout says what was left out
    write_lib out/swept_R_TT.lib -corner TT -flavour R -ccsn  ;# + ccsn_first_stage; SWEPT's stage tables in out/swept_R_TT_csm.lib
    report_accuracy -file out/accuracy.txt ;# against the shipped tables, point by point
    define_strike finfet7                  ;# or -tau_a T -tau_b T [-polarity auto|fall|rise]
    char_run -what all                     ;# delays, then critical charge by search on the strike
    report_qcrit -corner TT -tsv reports/qcrit_TT_0p70V.tsv -png build/reports/qcrit.png
    check_lib_sta out/swept_R_TT.lib       ;# OpenSTA reads it: list of Warning/Error lines
    check_lib_yosys out/swept_R_TT.lib -design tests/cases/adder4.v -top adder4
    check_path -liberty out/swept_R_TT.lib -flavour R -cells {...}  ;# STA vs ngspice on a chain

Library names say flavour, model corner, supply and temperature
(`swept_R_SS_0p50V_100C`); each carries its own `operating_conditions`,
`nom_voltage`, `nom_temperature` and `voltage_map`. At 0.5 V there is no
shipped reference: SWEPT checks itself there against direct ngspice runs
(off-grid points, timed paths). A delay that never completes is an error
naming the deck; `define_cell -max_slew/-max_load` cuts the grid explicitly,
and nothing is ever extrapolated or defaulted.

`-engine parallel` hands the rendered run folders to GNU parallel (which also
spreads them over hosts with `--sshloginfile`, sharing the work folder at the
same path); results come back through the same cache. SLURM is not on this
machine, so there is no `sbatch` engine yet.

Each command prints its usage when given a wrong option or a missing
argument, and refuses a load, slew, width, charge or time constant that is
not positive. `define_strike` takes time constants from 0.1 to 5000 library
time units (ps in the kit: from a sub-ps fin collection to the few-ns tails
of bulk diffusion; the paper's longest is 2 ns), and only those whose strike
deck stays within the runner's bounds below. Errors read
`Error SWEPT-<code>: ...` and name the cell, file (and line, for Liberty),
deck or measurement at fault. `bin/swept` then exits 1. An error that is not
SWEPT's (a missing script, a Tcl syntax error) is printed once, with the
script line; `bin/swept -debug script.tcl` or `SWEPT_DEBUG=1` adds the Tcl
traceback.

### Runs, progress and interrupts

- Before anything runs, every deck's `.tran` is checked: at most 1 us of
  simulated time and 2e6 time steps (SWEPT's own decks stay below 125 ns and
  about 1e5 steps). A deck beyond either is refused by name (`RUN-8`).
- Each ngspice runs under a wall-clock limit, 120 s by default
  (`SWEPT_DECK_TIMEOUT` seconds); a deck that hits it is an error naming the
  deck. The longest deck `define_strike` allows (a 10/5000 ps strike on a
  plain XOR2 at SS 0.5 V) took 22 s on a loaded machine.
- `char_run` prints its plan at once (decks, cache hits, runs to do, on how
  many processes), then a line every 5 s; the time left is estimated once
  five decks have finished.
- The ngspice pool (`lib/swept/pool.sh`, `xargs` or GNU parallel) runs in a
  process group of its own and watches a pipe from SWEPT: no ngspice outlives
  the SWEPT process that started it, whether SWEPT ends normally, on an
  error, on Ctrl-C or by `kill -9`.
- Ctrl-C (SIGINT), SIGTERM or SIGHUP: `bin/swept` (with Tclx) stops the pool,
  removes the run folders of decks that did not finish, and ends with
  `Error SWEPT-RUN-7: interrupted (SIGINT) ... after N of M decks` and exit
  code 130 (143, 129). Finished decks stay cached, so the next run resumes.
  Without Tclx, or on `kill -9`, the pool's watcher does the same clean-up and
  says `SWEPT: interrupted: ...`.
- Run folders are removed once their result is cached. A failed deck keeps
  its folder (the error names it); folders left by SWEPT processes that are
  gone are removed at the next run when cached or never run.

## How it works

Data flows one way: definitions, then decks, then runs, then measurements,
then tables, then writers. There is one file per concern in `lib/swept/`:

- `kit.tcl` finds the kit files. It parses the shipped header: `time_unit`,
  `capacitive_load_unit`, the thresholds, `slew_derate_from_library`,
  `nom_voltage`, `nom_temperature`, and the 7x7 slew x load grid each cell's
  tables use (x1, xp33 and x4 load grids). It writes each cell's subcircuit
  for ngspice's OSDI BSIM-CMG: device names start with N, `W=` is dropped, and
  the 1e-5 ohm tie resistors are raised to 0.01 ohm. `L=` and `nfin=` stay as
  the kit has them. Cell area comes from the LEF `SIZE`.
- `logic.tcl` evaluates the plain netlist's transistor network at switch
  level. From that it gets the function and the arcs: every side-input state
  that makes the output sensitive to a pin. A pin with several such states
  gets one `when` arc per state. A unate pin also gets a default arc that
  copies, output edge by output edge, the state whose cell table of that
  edge is the slowest (the kit's own convention in 272 of its 296 such
  tables of the ten kinds, read from which of its conditional tables equals
  its default one; the other 24 are states whose delays lie close
  together). XOR2 gets conditional arcs only, each with its own
  `timing_sense`.
- `decks.tcl` renders `templates/*.sp` (named `@PLACEHOLDER@`s). A missing or
  unused value is an error.
- `runner.tcl` keys the cache by sha256 of the deck's full text. That text
  includes the content hashes of the model file, the OSDI library,
  `.spiceinit` and the ngspice version. It runs the misses as `ngspice -b` in
  a pool of N processes and writes each result atomically. A failed deck is an
  error naming the deck, ngspice's message and the missing measurement. The
  decks that did finish stay cached. A deck that ngspice cannot integrate
  ("Timestep too small") is run once more with a weaker shunt (`rshunt=1e13`),
  then without KLU. The progress label and the cache entry say which change
  was made (`rshunt=1e12 -> rshunt=1e13`, `klu dropped (sparse solver),
  rshunt=1e12 kept`), and if both fail the deck is an error (reason and
  measurement in `runner.tcl`). `lib/swept/pool.sh` runs the decks (see
  "Runs, progress and interrupts"); `char_run -engine parallel` has it hand
  the same run folders to GNU parallel instead.
- `search.tcl` is the bracket-and-close-in search (Illinois regula falsi or
  bisection) that the critical charge and the SET filtering edge share.
- `setchar.tcl` runs the SET sweeps (`templates/pulse.sp`), `set_tables.tcl`
  builds, checks, writes and reads SWEPT's SET data (the waveform model's
  output-width tables), `edge_tables.tcl` the edge models' tables (a
  comparison), `netlist.tcl` reads Verilog through Yosys
  (blackbox stubs from SWEPT's own logic analysis) and evaluates DC values,
  `surrogate.tcl` propagates pulses (never ngspice), `cone.tcl` plays a
  netlist back in ngspice (`templates/cone.sp`), and `setproof.tcl` compares
  the two on the proof chains.
- `csm.tcl` characterises the waveform model's stages (per-stage current
  sources: `templates/csm_dc.sp`, `templates/csm_ac.sp`), `ccsn.tcl` writes
  and reads them as Liberty, `wave.tcl` builds the circuit of a site's cone
  and runs the integrator `src/csmsim.c` (C99, built by make at `-O2` into
  `build/bin/csmsim`; see "SET pulses as waveforms").
- `measure.tcl` parses `.meas` output. `arcs.tcl` builds one deck per arc,
  input edge, slew and load, assembles the tables, refines them where the
  kit's grid bends (next section) and runs the off-grid gate.
  `liberty_write.tcl` writes one fragment per cell and a header (`mk/merge.mk`
  merges them), judges the written file by the gates and writes it again
  without what missed. `gates.tcl` holds the bounds and the verdicts, and
  writes and reads the left-out lists. `report.tcl` compares against the
  shipped tables.

The delay deck (`templates/delay.sp`) drives a linear ramp whose 10-90 % time is
the index slew times `slew_derate_from_library`. It ties side inputs to the
rails at their sensitising values and loads the output with the index
capacitance. It runs with `.options klu rshunt=1e12 autostop`. It measures:

- the delay, from 50 % of the input to 50 % of the output;
- the output transition, 10-90 %;
- the charge drawn from the input source during the ramp. This gives
  `rise_capacitance` and `fall_capacitance` (the largest over the grid) and
  their `_range`;
- the output level before the edge, which catches a bad operating point.

One deck per point costs 10-400 ms; model loading is about 10 ms of that (see
`reports/bench.txt`).

## Gates: what SWEPT writes, and what it leaves out

SWEPT's specification is one file, `tests/cases/spec.tcl`: the kinds and
flavours, the corners (TT 0.7 V 25 C, FF 0.77 V 0 C, SS 0.63 V 100 C from
the shipped headers, and 0.5 V at each corner's temperature), thresholds,
units, grids, pin limits, the SDC of the timed-path checks, the strikes and
the critical-charge definition, and every gate's bound.  `lib/swept/gates.tcl`
holds the bounds SWEPT judges by; `tests/spec.test` holds the two equal and
compares the rest with what SWEPT reads from the kit, uses and writes.

| gate | bound | judged on |
|---|---|---|
| kit median | 10 % extracted, 25 % plain; error = (SWEPT - shipped) / max(|shipped|, 1 ps) | each cell, arc (pin, `when`) and table kind at a nominal corner, on the kit's points of the table as written |
| off-grid | 5 %, or the delay deck's measured resolution: 0.036 ps (delay), 0.31 ps (transition) | each arc and table kind against fresh ngspice at the geometric midpoint of every grid cell (36 points per arc and input edge) |
| flop | 10 % median per table kind against the kit; 5 % off-grid clock-to-output | the flop |
| critical charge | playback at 0.99 Q stays short of VDD/2 and at 1.01 Q reaches it; simulated charge within 1 % of the analytic | each `swept_qcrit` group as written |
| stage tables | 5 %, or the reference's measured resolution per kind (4.9e-4 fF, 5.5e-5 uA output, 4.0e-4 uA internal node, 4.2e-11 uA input current) | each stage against fresh operating points and AC runs at 10 off-grid points |
| SET data | 5 % (both widths >= 3 tp), 3 ps near the filtering edge, no pulse in one only; the filtering edge played back 2 % under and over | each arc and polarity against fresh single-stage pulse decks at unseen widths and loads |
| SET chains | per stage 10 % (>= 3 tp), 3 ps near the edge, final width 10 %, no stage filtered in one only | each chain of the proof against ngspice of the whole netlist |
| strikes | 5 % (>= 3 tp), 3 ps near the edge; critical charge model vs search 2 % | each struck node and reader against ngspice |
| timed paths | 10 % | OpenSTA against ngspice of the same path |

Where a gate misses, what missed leaves what SWEPT writes, by name:

- `write_lib` judges the library it writes (the file as written, read back)
  and writes it again without a cell that misses a kit-median, off-grid or
  flop gate (a cell without one of its arcs would leave STA without a path
  through that pin), without a `swept_qcrit` group whose playback misses,
  and, with `-ccsn`, without the stage tables of a stage that misses (the
  cell's timing stays).  The left-out list goes beside the library
  (`<library>.leftout`: cell, item, gate, measured, bound, worst point, and
  a count of what each gate judged) and to the terminal.  `make lib`,
  `make libs-all` and `make samples` write theirs beside their libraries
  (`samples/*.leftout`, `reports/gates_libs.txt`).
- Where the kit's grid bends between its points (a light-loaded cell under a
  slow input), bilinear interpolation of exact grid values misses: SWEPT
  keeps the kit's index points and adds its own to that table.  Every grid
  cell's arithmetic midpoint is probed by a fresh deck; where interpolation
  misses it by more than 0.6 x the off-grid bound (3 %) and the deck's
  resolution, the cell's midpoints join that table's indices and the new
  sub-cells are probed once more.  Such a table names a template of its own
  size (ABC in Yosys asserts that a table's index has as many points as its
  template's).  The off-grid gate then judges the written tables at points
  neither the grid nor the probes used.  Over the 18 libraries of `make
  libs-all`: 1,368 tables probed, 134 gained points (56,639 decks with the
  probes); the CI sample (14 cells at TT): 100 tables, 8 gained points.
- `write_set_tables` writes only the arcs whose output-width tables pass,
  and lists the others in `FILE.leftout`.
- `propagate_set` and `check_set` refuse by name a cone through a stage the
  waveform model leaves out (`SWEPT-WAVE-9`), and a strike past the charge
  range the model was proven over (`SWEPT-WAVE-8`, 1.1-7 x qcrit).
- The edge models (`-model transfer|paper`) stay selectable and are reported
  beside the waveform model on every proof, but their tables are not SWEPT's
  SET data.

`UNMET.md` names each of these by id, with its measured error and reason,
beside the figures not met that are not gates (coverage, speed) and the
items of open issues not built yet; tests compare each left-out list with
it.  No accuracy gate stands there: a test fails CI when one is missed.

## Critical charge

`define_strike` describes a double-exponential strike current at the cell
output. SWEPT writes the current as a positive magnitude,
I(t) = I0 (e^{-t/tau_fall} - e^{-t/tau_rise}), with tau_rise = min(tau_a, tau_b)
and tau_fall = max(tau_a, tau_b). The current always drives the node away
from its held value: it discharges a high node and charges a low one. The
collected charge is Q = I0 |tau_b - tau_a|.

The reference paper's Table 2 lists tau_a < tau_b, which makes its formula
negative as written. Its strikes are available as `paper_chain1..3` (10/360,
10/560 and 10/2000 ps). The default, `finfet7` (2/10 ps), is a stated
assumption for a 7 nm fin junction, not a measurement.

The critical charge is the smallest Q whose peak excursion of the output
reaches VDD/2. SWEPT finds it for every input state that holds the output
high or low, at loads of 0.72, 2.88 and 11.52 fF (`-loads`), at every corner:

1. Bracket from C*VDD/2.
2. Close in with Illinois regula falsi and a probe across the estimate, down
   to 0.5 % of Q. `-qcrit_method bisect` is the plain reference.
3. Report the upper end of the bracket.

Each step is one cached deck (`templates/strike.sp`), and all open searches
run together each round. The simulator's integral of the current through a
0 V sense source must match the analytic Q within 1 %; otherwise the run is
an error. Results go to `reports/qcrit_<corner>_<vdd>.tsv` and to a text
histogram per corner (a PNG picture in `build/reports/`). In Liberty they are
`swept_qcrit` groups on the output pin (`define_group`/`define` in the
header). OpenSTA reads them silently; `::swept::qcrit::read_lib` reads them
back.

## SET pulse widths: the surrogate

The question SWEPT answers: if a particle strikes here, how wide is the pulse
when it reaches a flop?  `char_run -what set` (part of `-what all`) measures,
through the same runner and cache, from single-stage decks
(`templates/pulse.sp`):

- the filtering edge of every arc and pulse polarity: the narrowest input
  pulse whose output crosses VDD/2, found by the search room (the same
  bracket-and-Illinois search as the critical charge) at input edges of
  5-80 ps (10-160 ps at a reduced supply) and loads of 0.25, 1, 3 and 8 times
  the cell's own input capacitance; k = filter width / tp at each point;
- the width transfer: output width at 1.02-5 times that edge;
- strike to first width: the critical charge at those loads and the width
  (and edge slews) of the struck output at 1.1-10 times it, read between
  charges by monotone cubic interpolation (PCHIP: just above the critical
  charge the width rises like a square root, where linear interpolation
  missed fresh strike decks by up to 8.6 %);
- how a gate reads a struck node: the node swings past the rail and
  recovers along a slow tail, so a gate reading it responds unlike one
  reading a ramp of the edge's slope.  Each strike-width deck carries a
  reference receiver (INVx1 of the flavour, at fanouts 1 and 4, behind an
  ideal buffer so the node keeps the table's load; SWEPT characterises it
  when you have not defined it, and keeps it out of your libraries), and each struck edge
  gets a receiver-equivalent correction: a receiver's delay is its table
  delay plus `shift + (drive - 1) b C` (b: its table's slope in load).  The
  trailing (tail) correction applies to every receiver; the leading
  (overdrive) one only where the reading transistor switches the output
  alone, as in an inverter (not through a NOR3's series pull-up, nor BUFx2's
  inner stage).

These edge-model tables are a comparison, not SWEPT's SET data: `propagate_set
-model transfer|paper` (and `check_set`, `report_set_setup`) characterise
and read them on demand (`lib/swept/edge_tables.tcl`, a Liberty-style file
in a run folder, with k, tp_lh, tp_hl and dt per edge and load, and the
paper model's output-width table).

`write_set_tables FILE -corner C -flavour F` writes SWEPT's SET data: the
waveform model's (next section), the model that passes its gates.  Per arc
(related_pin, when) and pulse polarity of every single-stage kind of that
flavour characterised at C: the filtering edge F (slew x load: the narrowest
input width at VDD/2 whose output crosses VDD/2, found by search on the
integrator) and, per input slew (5, 20, 80 ps; 10, 40, 160 ps at a reduced
supply), the output width at VDD/2 of a trapezoid of width W into a load C,
indexed by the width above the edge (W - F, 27 points from 0 to 20 times the
largest F, dense at the edge) and the load (21 loads, 0.25-8 times the cell's
input capacitance in steps of 2^(1/4)).  Read it as F linear in load, W < F
filtered, else bilinear in (W - F, C); the layout and the rule are at the top
of `lib/swept/set_tables.tcl`, and `::swept::settab::read` reads it back.
Every value is the integrator on one stage (milliseconds per point; stage
tables characterised on demand through the cache).  Before anything is
written, every arc and polarity is played back in fresh ngspice (the
extracted cell's single-stage pulse deck) at 80 widths and loads the tables
never saw and at the filtering edge 2 % under and over at 21 loads; an arc
whose tables miss (5 % where both widths are >= 3 tp, tp the arc's delay
from SWEPT's delay table; 3 ps nearer the edge; a pulse in only one of the
two; the edge's playback) is left out of FILE and listed, with what missed,
the measured value and the bound, in `FILE.leftout` and on the terminal.
Kinds with several stages (BUFx2, XOR2xp5) have no stage tables yet: the
`.leftout` file names them as not built.  Each written arc carries its own
check figures.  A stage the waveform model leaves out (`UNMET.md`
leftout-wave-*) writes no SET data and is named in `FILE.leftout`.
Measured in CI (`tests/setdata.test`, R TT, run CI2): INVx1, NAND3xp33 and
NOR3xp33 on A, 6 arc tables built and 6 written (NAND3xp33/NOR3xp33 on C
are left out of the waveform model, so none is built for them; BUFx2 and
XOR2xp5 not built); 738 decks, 732 of them run; against fresh ngspice, 120
points with both widths >= 3 tp: median 0.007 %, worst 0.075 %; 240 points
near the edge: median 0.039 ps, worst 0.242 ps; every edge played back
2 % under and over at 21 loads as the tables say.

`propagate_set -verilog FILE -top MODULE -corner C -site NET (-width PS
-polarity rise|fall [-edge PS] | -strike NAME -charge FC) [-values {net 0|1}]
[-model waveform|transfer|paper] [-tsv FILE]` reads the netlist through Yosys,
evaluates every net's DC value, characterises what it needs (through the
cache), and walks the fanout cone.  Pulses are carried as two edges (arrival
and slew at VDD/2); pulses meeting at one gate combine by its function over
time (overlap through an AND-like gate, union through an OR-like one).  It
prints one TSV row per net: `net cell stage polarity region tp_ps dt_ps
width_in_ps width_ps ...`.  A primary-input site sees the trapezoid's edge; a
struck output the edges measured in its strike table.  `check_set` takes the
same arguments and plays the netlist back in ngspice beside the surrogate.

Three models; `waveform` is the default of `propagate_set` and `check_set`
(the least error on the proof chains, next section); the two edge models
stay selectable and are reported beside it:

- `paper` (as asked): Ribeiro/Wirth/Kastensmidt's four regions with
  SWEPT's k (fitted per flavour, corner and supply on INVx1, NAND3xp33 and
  NOR3xp33: R TT k = 1.19, 10-90 % spread 0.99-1.41, against the paper's
  1.1); tp = the delay of the edge that starts the output pulse and dt =
  D(trailing) - tp, from SWEPT's delay tables at the edge's slew and the
  net's load (for inverting arcs this is the paper's rule; it also holds for
  BUFx2 and XOR2 in a positive-unate state).
- `transfer` (SWEPT's improvement): the measured filtering edge and width
  transfer, plus the delay tables' difference between the actual edges, at
  the low end of the receivers' capacitance range (the charge moved before
  the driver's output reaches VDD/2 carries no Miller charge of the
  receivers: INVx1 into three INVx1 behaves as 3 x 0.45 fF, not 3 x 0.615).

Measured (`reports/chains_summary.txt`, `make set-chains`, run C3: 20-stage
Load1 and Load3 chains of INVx1, INVx4 and NAND3/NOR3 in R/L/SL at TT and SS,
at nominal supply and 0.5 V; a wide (6 tp) and a narrow (2 tp) trapezoid and
a strike of 3 qcrit at the first node, both polarities: 432 chains, each
played back in ngspice from the same Verilog; the final widths per stimulus
from `build/reports/chains_all.tsv` of the same run):

| | paper | transfer |
|---|---|---|
| final width, wide trapezoids (120 with a pulse in both): median / worst / over 10 % | 2.4 % / 61.7 % / 37 | 2.1 % / 18.3 % / 4 |
| final width, strikes (108 / 111 with a pulse in both): median / worst / over 10 % | 8.3 % / 66.8 % / 52 | 3.9 % / 88.5 % / 11 |
| the same before the receiver corrections (an earlier session, committed at d90fdff) | 21.4 % / 67.1 % / 61 | 7.0 % / 74.7 % / 38 |
| each stage fed the pulse ngspice measured at its input (>= 3 tp): median / worst | 0.9 % / 20.5 % | 0.4 % / 14.5 % |
| the same near the filtering edge (< 3 tp): median / worst | 4.48 / 55.66 ps | 1.66 / 37.94 ps |
| stages filtered in ngspice but alive in the model | 1781 | 1173 |
| Load3 broadening direction as ngspice (72 chains) | 72 | 72 |

The strikes gained most from the receiver-equivalent corrections: in the R
flavour the transfer model's final widths after a strike went from a median
of 11.2 % (19 of 34 chains over 10 %) to 4.1 % (5 of 34).  The first stage
after the struck node, which the tables had short by 1.6-5.2 ps in R at TT
(up to 16 ps at 0.5 V), is now off by -0.4 to +4.0 ps at TT over R/L/SL (up
to 9.6 ps at 0.5 V); INVx1 R TT Load1: 28.9 -> 32.1 ps in ngspice, 28.6 ->
31.5 ps in the model, 28.5 -> 30.0 ps before.  Gates reading a struck node
at charges and loads the tables never saw (`tests/set.test`, 60 widths each):
median 1.0 % (INVx1), 2.3 % (NOR3xp33), 7.3 % (BUFx2) against 6.6, 5.8 and
9.8 % without the corrections; the worst points (19-25 %, 4-6 qcrit with the
node driven volts past the rail) are printed by `tests/set.test` beside the
waveform model's (the transfer model is a comparison: `UNMET.md`
leftout-model-transfer).  The cone into a flop of `report_set_setup` meets
its 10 % at all three strike sites.

Near the filtering edge the transfer model errs on the side a designer can
budget for: in the 51 chains where only one of the two carries a pulse to
the end, it is the model that keeps it alive and ngspice that filters it;
it filtered 6 stages that ngspice kept, against 1,173 the other way (the
paper's model: 136 stages filtered that ngspice kept; run C3).

k (`reports/k_fit.tsv`) is 1.14-1.29 over flavours, corners and supplies
(1.25-1.29 at 0.5 V), against the paper's 1.1.  The narrow pulses are the
models' limit: a pulse of 2 tp loses amplitude in a chain, which tables
indexed by width and edge cannot see.  Both edge models miss the chain
gates, so they are comparisons, not SWEPT's SET data (`UNMET.md`
leftout-model-paper, leftout-model-transfer).  `make bench` adds `reports/bench_set.txt`: the surrogate against
ngspice on the same chains, one core each.

## SET pulses as waveforms

Near the filtering edge a pulse loses amplitude: it crosses VDD/2 for a
while but turns before the rail, and two edges cannot carry that.  The
`waveform` model integrates every net of the site's cone in time, each cell
a current source with its capacitances, the way CCS noise models a stage:

- **Stage tables** (`char_run -what csm`, or on demand): a stage is a cell
  seen from one switching input with the other inputs held (every arc's
  side-input state).  From the extracted netlist, one nested DC sweep
  (`templates/csm_dc.sp`) gives the current the cell drives into each
  terminal, I(Vin, Vout), and one small-signal AC deck
  (`templates/csm_ac.sp`) the capacitance matrix C(r, c) = -Im(Y)/omega
  (input, output, both Miller terms; quasi-static at 100 MHz).  Where the
  switching transistor is not next to the output (NAND3xp33/NOR3xp33 on B
  and C, NAND2xp5 on A, the complex gates' stacked inputs), the stack's node
  next to it is a third terminal and a state of the model (3-D tables); it
  is found by switch-level analysis of the plain netlist and matched to the
  extracted node by the transistors on it.  One internal node per stage:
  where both networks hold the switching transistor away from the output
  (AOI21xp5 A2, MAJIxp5 C), the pull-down's.  Grids, in VDD (why in
  `lib/swept/csm.tcl`): 85 core points from -0.1 to 1.1 VDD (21 points had
  put a stage 21.6 ps off near the edge), coarse wings to -8 and +9 VDD for
  struck nodes (a node struck at 10 qcrit swings to -2.3 / +3.5 V at 0.7 V);
  the internal node -0.3 to 1.3 VDD.  A voltage the integration reaches
  outside the tables is an error naming the stage table and the voltage,
  never an extrapolation.  The sweeps run from the core outwards (an
  extracted NAND3xp33 failed its operating point when a sweep started at
  -5.6 V).  Two decks per stage: INVx1 1.5-3 s, a stage with an internal node
  about 1-2 min.
- **Integration** (`src/csmsim.c`, built by make, `-O2`): every net's
  equation, the capacitance entries of every pin on it times dV/dt equal to
  its drivers' currents, by the trapezoidal rule with the capacitance at the
  step's midpoint, Newton with a sparse LU in topological order, steps ending
  on every breakpoint and moving no node more than 2 % of VDD (widths within
  0.07 ps of 0.5 %, except a marginal chain, below), and, over the first 10
  rise constants of a strike, steps of at most tau_rise/40 (a reader's runt
  at its filtering edge at 0.5 V took 1.14 ps at the former tau_rise/4, 5.14
  ps converged, ngspice converged 6.64 ps; the other 950 strike widths moved
  by under 0.03 ps and the integration steps by +2.3 %).  A trapezoid is an
  ideal source at the site; a strike is its current added at the struck
  node (no strike-width table, no receiver correction).  The first state is
  a DC solution of the same tables.
- **Liberty** (`write_lib FILE -ccsn`): Liberty's own CCS noise names where
  they cover the model, in each input pin, one per `when`:
  `ccsn_first_stage` with `is_needed`, `is_inverting`, `stage_type`,
  `miller_cap_rise`/`_fall` (-C(in,out) along the static transfer curve) and
  `dc_current` (input x output voltage, current_unit 1mA; with an internal
  node, at its DC balance).  SWEPT's documented `swept_csm_stage` groups
  (`define_group`), with every terminal's current over the full grid and the
  full capacitance matrix, go to a companion file `FILE`'s root + `_csm.lib`
  (no timing tool reads them; in `make lib`'s run M3 it holds the 12
  stages without an internal node, 8.7 MB, the 16 with one having missed
  the gate below).
  Each stage is judged first against fresh operating points and AC runs at
  ten off-grid points (the stage-table gate); a stage that misses is left
  out of both files and named in the left-out list.  OpenSTA reads the
  library with no warning, Yosys maps onto it, `::swept::ccsn::read` reads
  every value back from both files.
- **Cost** (`make bench`, `reports/bench_set.txt`): the 36 chain cases of
  R at TT (1,068 stages) take 0.75 s in one integrator run against 272 s of
  ngspice playback, one core each (365x; Garg/Khatri's figure is 275x).
  Two decks per stage against 480-1,430 decks of SET tables per cell.  A
  cold `propagate_set` on `tests/cases/chains/chain_mixed_R.v` (ten cells,
  six of them with an internal node) at JOBS=3: 3,252 decks in 15.5 min,
  against 18,885 decks in 8.8 min for the transfer model: a sixth of the
  decks, but the DC deck of a stage with an internal node runs 3-5 min on
  its own.

`propagate_set ... -model waveform` prints the same TSV columns as the edge
models plus `peak_v`, each net's largest excursion from its DC value (V).  A
cell whose network has several stages (BUFx2, XOR2xp5) has no stage tables
yet, and a cell with two inputs in the cone (reconvergence) is refused by
name: both come with a later issue; `-model transfer` (a comparison) covers
them today.  Refused by name too, before any stage is characterised
(`SWEPT-WAVE-9`): a cone that switches a stage the model leaves out
(`lib/swept/wave.tcl` left_out, `UNMET.md`): NAND3xp33/NOR3xp33 on C in every
flavour and corner; NAND3xp33/NOR3xp33 on A in L at SS and at TT 0.5 V;
INVx4 in R at TT, L at TT and SS 0.5 V, SL at TT, TT 0.5 V, SS and SS 0.5 V;
INVx1 in R at TT 0.5 V.  And a strike of more than 7 times the struck
node's critical charge (`SWEPT-WAVE-8`: the model is proven over 1.1-7
qcrit).
`report_set_setup` keeps `transfer` as its default for that reason (a
design's cones reconverge), and `report_balance` ranks from the delay tables.

Measured in CI (`tests/wave.test`, `tests/set.test`; R at TT; the figures
of run CI1):

- stage tables against fresh operating points and AC runs at 10 off-grid
  points per stage (5 stages, 420 values), each within 5 % or the
  reference's measured resolution for its kind (the floors in "Gates"):
  INVx1 and NAND3xp33/NOR3xp33 on A pass; NAND3xp33/NOR3xp33 on C miss
  (C(int,out) 47 %, C(out,int) 24 %, iin 10 %, iout 6.3 % near zero
  crossings of the 3-D tables) and are left out;
- the Load3 INVx1 and NAND3/NOR3 chains (12 cases): per stage worst 0.3 %,
  near the edge (< 3 tp) worst 0.67 ps, final width worst 0.1 %, no stage
  filtered in one only (the transfer model on the same chains: 18.2 %,
  37.8 ps, 39 stages);
- strikes of 1.1, 3 and 10 qcrit into INVx1, NAND3xp33 and NOR3xp33 read by
  1, 3 and 6 gates, held high and low (174 widths at the node and every
  reader): within the proven range (1.1 and 3 qcrit) every width within 5 %
  and 3 ps near the edge, no pulse in one only; at 10 qcrit (refused to
  users) 7.21 %;
- critical charge by the model against SWEPT's search, 18 cases: worst
  0.43 % (the two searches' resolution is 0.5 %).

Strikes in full (`reports/strikes.txt`, `swept scripts/set_strikes.tcl`
at 83d1b47, 2026-12-17: R at TT and TT 0.5 V, 1.1 to 10 qcrit, 950 widths at
struck nodes and their readers): within 1.1-7 qcrit the worst is 4.27 % at
TT (a struck NAND3xp33 at 7 qcrit: 47.91 against 45.95 ps) and 0.51 % at
0.5 V, near the edge 0.58 ps (TT) and 1.71 ps (0.5 V, a reader's runt:
5.17 against 6.88 ps, where ngspice itself moves 1.6 ps between its time
step and a quarter of it); at 10 qcrit 7.21 % (a NOR3xp33 reading on A a
node struck 2.25 V past the rail; a 20 times finer integration step gives
the same, and so does ngspice at a quarter of its step): the model refuses
strikes past 7 qcrit (`UNMET.md` leftout-strike-range).  No pulse alive in
one only; the critical charge within 0.43 % of SWEPT's search at both
supplies.

The full proof (`make set-chains`, run C3 for pin A; the edge models'
figures in the same reports; the waveform model is judged on the chains
through no stage it leaves out, and the others are measured apart):

| chains, against ngspice | waveform: 312 covered | waveform: 120 through a left-out stage | transfer (432) | paper (432) |
|---|---|---|---|---|
| switched on pin A (`reports/chains_summary.txt`): per stage, >= 3 tp: median / worst | 0.0 % / 2.0 % | 0.1 % / 32.6 % | 2.1 % / 125.6 % | 3.4 % / 84.6 % |
| the same, near the edge (< 3 tp): median / worst | 0.07 / 2.28 ps | 0.12 / 15.41 ps | 3.45 / 68.70 ps | 11.88 / 115.70 ps |
| final width (with a pulse in both): median / over 10 % | 0.0 % / 0 of 168 | 0.1 % / 1 of 71 | 2.7 % / 23 of 239 | 5.1 % / 97 of 236 |
| chains ending filtered in one only; stages | 0; 0 | 0; 12 | 51; 1179 | 116; 1917 |
| 144 NAND3/NOR3 switched on pin C (`reports/chains_pinC_summary.txt`, 2026-12-16; all left out): per stage median / worst | | 0.6 % / 17.8 % | 3.1 % / 17.0 % | 13.0 % / 38.9 % |
| the same, near the edge: median / worst | | 0.63 / 13.54 ps | 3.16 / 64.21 ps | 11.40 / 101.90 ps |
| the same, final width (55 with a pulse in both): median / over 10 %; chains ending filtered in one only | | 1.0 % / 2; 0 | 6.0 % / 6; 24 | 24.3 % / 46; 59 |

On pin A the covered chains meet every bound (10 % per stage and final,
3 ps near the edge, nothing filtered in one only).  What is left out: one
narrow pulse that hovers at the filtering edge for ten stages of the L
flavour's NAND3/NOR3 chain at SS before it recovers (each stage's width
error doubles at the next; carrying the held stack's node below A as a
state meets this chain's gates, but its 3-D tables miss the stage-table
gate; `UNMET.md` leftout-wave-pin-a-l-ss), and 12 stages where a narrow
pulse decays to a runt of 0.7-3.8 ps that the model keeps and ngspice
filters, or the reverse (9 of them INVx4; `UNMET.md` leftout-wave-filter).
The 16 NAND3/NOR3 chains of SL at FF (`reports/chains_SL_FF_summary.txt`,
run C4) add one such stage: NAND3xp33 on A, where the model's peak stops
8 mV short of VDD/2 and ngspice keeps a 1.50 ps runt; that stage leaves at
SL FF (`UNMET.md` leftout-wave-filter-sl-ff), so the model covers none of
those chains (all 16 measured apart: per stage worst +12.7 %, on a chain
switched on C; near the edge +1.12 ps; no chain ending filtered in one
only).
On pin C (the stack's two internal nodes between the switching transistor
and the output) the model carries one of them as a state: per stage it is
within 0.6 % in median, but it keeps a pulse 0.3-0.5 ps wider per stage
than ngspice, which an attenuating chain carries to the filtering edge
(finer 3-D tables and a 5 times smaller integration step change it by under
0.1 ps; 0.1 fF added on the settled node widens a single stage's error from
0.094 to 0.286 ps, on the carried one to 0.110 ps): left out (`UNMET.md`
leftout-wave-pin-c; the pin-C figures above are from the committed report
of an earlier session, 2026-12-16).

## The flip-flop: DFFHQNx1

**Left out of SWEPT's libraries** (`UNMET.md` leftout-flop-constraints,
leftout-flop-full): its setup and hold tables miss the kit median (10 % per
table kind) at every flavour and corner measured, so `write_lib` judges the
flop like every cell and writes the library without it, naming the tables
that missed.  Its clock-to-output, transition, minimum pulse width and pin
capacitances meet their gates; the tests check them on an unjudged scratch
copy written by the same writer.  `report_set_setup` takes the flop as a
load by its input pin capacitances and says that its setup is left out.

`define_cell DFFHQNx1 -flavour R` (L, SL) adds the kit's flop; `char_run`
characterises it with the combinational cells and `write_lib` judges it
for the same library.  Its function is derived from the transistor network
(switch level, clock phase by clock phase): `ff (IQN,IQNN)` with
`clocked_on : "CLK"` and `next_state : "!D"`, as the kit's own SEQ library
says (a test checks the two agree; SWEPT does not read it from there).  It
writes the `rising_edge` arc CLK->QN (cell_rise/cell_fall, transitions) over
the shipped 7x7 slew x load grid, `setup_rising` and `hold_rising` on D
(rise_constraint/fall_constraint over D slew x CLK slew, in the kit
template's order), `min_pulse_width` on CLK (high and low, `when` D and !D),
and pin capacitances.

- Criterion: a constraint is the data-to-clock offset at which the
  clock-to-output delay has grown by 10 % over its value at relaxed timing
  (300 ps before and after the edge at 0.7 V, scaled by (0.7/VDD)^4 below),
  with the output ending in the new state.  The offset is bracketed, then
  closed to 0.2 ps with the secant search of the critical charge (7.8 decks
  per setup point and 8.2 per hold point on the full grids, plus one relaxed
  deck).  Minimum pulse width: the narrowest clock pulse that still captures
  by the same criterion and swings past the slew thresholds (bisection,
  4-5 decks per point).  Negative setup and hold are kept as found.
- `define_cell DFFHQNx1 ... -max_slew T -max_load C -max_constraint_slew T`
  cuts the grids explicitly (CI uses 40 ps, 5.76 fF and 20 ps).
- `check_reg_path -liberty F -cells {...}` times a register-to-register path
  through the flop with OpenSTA and plays the same path in ngspice;
  `check_lib_yosys F -design V -top M -sim_clock clk -sim_reset rst` maps a
  design with flops (`dfflibmap` + `abc`) onto the library and simulates
  the mapped netlist against its RTL with iverilog.
- `make flops` writes `reports/flop_accuracy.txt`: all ten kinds and the flop,
  R/L/SL, full grids, one library per flavour and corner, each read by
  OpenSTA with no warning, and the flop against the shipped SEQ tables.
  Cold, FF took 8.4 min and SS 58.7 min at `JOBS=6` on a machine loaded 6-8
  (SS's slow corner needs more search rounds); warm, 1.2 min for all three
  (an earlier session, 2026-12-16; the committed report is from then, before
  write_lib judged the flop).  `make libs-all SWEPT_FLOPS=1` characterises
  the flop for all 18 libraries, which leave it out.

Measured against the shipped SEQ tables (`reports/flop_accuracy.txt`, TT/FF/SS,
R/L/SL, full grids, an earlier session's run; median |error| per table kind):

| corner | clock-to-output | transition | setup | hold | min pulse width | pin cap |
|---|---|---|---|---|---|---|
| TT | 4.5 % | 2.4 % | 1.63 ps | 2.05 ps | 0.7 % | 1.1 % |
| FF | 3.4 % | 1.4 % | 1.59 ps | 1.88 ps | 0.7 % | 1.1 % |
| SS | 6.0 % | 3.9 % | 2.11 ps | 2.00 ps | 0.7 % | 1.2 % |

- Clock-to-output is worst at the slowest clock slew (320 ps) and lightest
  load, +9 to +14 %.
- Setup and hold cross zero; the gate judges them in % of max(|shipped|,
  1 ps), per table kind, at 10 %.  Measured (`reports/flop_criterion.txt`,
  2026-12-17, on e8817ca..db81add, full grids): R TT 12.9 / 17.1 / 43.0 /
  10.0 % (setup rise, setup fall, hold rise, hold fall) with SWEPT's 10 %
  push-out; no push-out level, relative or absolute, fits all four (at the
  kit's values the push-out is 9-13 % for setup rise, 8.5 % for setup fall,
  8.5-12 % for hold fall and 0-2 % for hold rise), and the best rule measured
  (9 % push-out, the new data settled 16 ps before the clock in hold decks,
  `::swept::seq::hold_settle`, off by default) passes the R TT CI subset but
  no full grid (R TT 13.4 / 13.3 / 35.1 / 12.0 %; hold rise 111-144 % in
  L/SL and at FF, where the kit's values lie within about 2 ps of zero).
  The errors follow the slews: at clock slews of 160-320 ps SWEPT's
  clock-to-output is 5.3-9.3 ps slower than the kit's, and setup comes 3-9
  ps small and hold 2-8 ps large there.  SWEPT's own value moves at most
  0.075 ps when the search resolution halves; the kit's tables change
  direction 0-35 times per row or column, by a median 0.68 ps
  (`reports/flop_roughness.txt`).
- Minimum pulse width: at clock slews of 40 ps and more both SWEPT and the
  kit are limited by the slew itself (80 vs 80.57 ps), which sets the
  0.7 % median.  Over the 98 points below that limit the median is 3.4 %,
  worst 19.1 % (FF L, 10.86 vs 13.43 ps).  The shipped values sit on a
  2.44 ps ladder (13.43, 15.87, 18.31 ... ps).

Against fresh ngspice (tests/seq.test, R at TT, every CI run): off-grid
clock-to-output and transition, 36 values, median 0.43 %, worst -0.88 %;
register-to-register paths timed by OpenSTA against ngspice of the same path,
+4.1 % to +6.6 % on two paths of 4 and 6 cells, both launch edges, with the
setup check using the flop's own table.  At 0.5 V there is no shipped reference; R, L and SL
at TT and FF 0.5 V (`reports/flop_0p50V.txt`, full grids; `make flop-lowv
FLAVOUR=SL CORNER=FF_lv` adds one, 45-67 min cold at 3-4 processes, 7.5-8.9
decks per setup/hold point) against fresh ngspice: off-grid 48 values each,
medians 0.28-0.35 %, worst -1.14 %; the same two register paths +1.4 % to
+6.9 %.  The three at SS 0.5 V come from `make libs-all SWEPT_FLOPS=1` and
are not measured yet (a row of `UNMET.md`).  These figures are an earlier
session's (2026-12-16).

## Balance: which cells broaden pulses

`report_balance [-corner C] [-file F] [-png F]` ranks every characterised
cell by the width change per stage a pulse gets in a chain of that cell at a
fanout of 3 (`dt_chain`, each edge carried with its own slew through SWEPT's
tables), and prints beside it tp_LH, tp_HL and dt = tp_HL - tp_LH at that
operating point, the worst |dt| over the grid, and the input polarity each
cell broadens.  dt at one operating point alone overstates a chain 2-6x: the
slow output edge of one stage is the slow input edge of the next.  Against
ngspice on 20-stage fanout-3 chains (R, TT, `reports/balance_check.txt`):
XOR2xp5 17.6 vs 18.1 ps per stage, MAJIxp5 6.4 vs 7.6, NOR3xp33 5.1 vs 4.3;
the top and bottom three are not in ngspice's order where neighbours differ
by less than the tables' 0.8 ps error (a row of `UNMET.md`).

## SET-aware effective setup

`report_set_setup -verilog FILE -top MODULE [-corner C] [-strike NAME -charge
FC | -width PS] [-sites NETS] [-values {...}] [-state {flop 0|1}]` strikes every
combinational cell output (or the listed sites; by default the `finfet7`
strike at 5 fC), carries each pulse with the surrogate (transfer model) to
every flop's D input, and prints per flop the widest pulse T_SET, the site it
came from, the effective setup 3 x T_SET (Hass/Gambles) and the flop's own
characterised setup time beside it, then a one-line design summary.  The
flop DFFHQNx1 is left out of SWEPT's libraries (its setup and hold tables
miss the kit median): the report takes it as a load by its input pin
capacitances, which pass their gates, and says its setup is left out
instead of printing a number.  The transfer model it runs on is a
comparison model (the sign-off issue moves it to the waveform model).  Free
inputs sit at 0 and flops hold 0 unless given.  On `tests/cases/acc8.v`
synthesised by Yosys onto SWEPT's R library (an unjudged scratch copy with
the flop, for `dfflibmap`; 104 sites, 9 flops) the report
takes about 1 s, 0.15 s of it in the surrogate; on `tests/cases/acc32.v`
(398 sites, 33 flops, a few hundred cells) 3.9-4.4 s, about 2 s of it in the
surrogate (an earlier session's timings).  Against ngspice of a cone
into a flop (`tests/cases/set_cone_R.v`, struck at three sites with 5 fC):
-2.8 %, +2.5 % and -5.9 % at D (before the receiver corrections -4.8, -8.0
and -10.8 %; an earlier session's figures, which `tests/setsetup.test`
bounds at 10 % on every run).

## Accuracy (measured; details in `reports/`)

Against the shipped TT tables, over every point of every table of all 30 cells
(`reports/accuracy_TT.txt`, `make report-full`, an earlier session's run;
the kit's points of the tables are unchanged by refinement, which adds
points between them):

- extracted netlists: median |error| is 2.5 % for delay and 2.1 % for
  transition;
- plain netlists: median |error| is 5.9 % and 6.0 %.

The worst points are at the slowest input slew with the lightest load. There
SWEPT's `cell_fall` is 4-7 ps above the kit's, on delays of 0-30 ps.

At FF and SS (nominal supply, `reports/accuracy_{FF,SS}.txt`, the same
session):

| corner | extracted delay | extracted transition | plain delay | plain transition |
|---|---|---|---|---|
| FF | 2.0 % | 1.5 % | 6.3 % | 6.5 % |
| SS | 3.4 % | 2.9 % | 5.7 % | 5.4 % |

Critical charge (`reports/qcrit_check.txt`, `make qcrit-check`, an earlier
session's run; `make libs-all` run L1 played back every written charge again
as a gate: 3,348 of 3,348 pass) covers 3,348 cases (10 kinds x 3 flavours x
6 corners x every held input state x 3 loads):

- 19,816 strike decks, 5.9 per case.
- Playback at 0.99 Q and 1.01 Q: 3,348 of 3,348 cases land below and above
  VDD/2 as expected.
- Simulated against analytic charge: worst 0.013 %.
- Sanity: no case violates the load, supply or INVx4 > INVx1 ordering.
- Median critical charge by flavour is SL > L > R at every corner. At the same
  supply, a lower threshold voltage gives the restoring transistor more
  current, so more charge is needed to flip the output.

Off-grid, the gate of every library (`reports/gates_libs.txt`, `make
libs-all` run L3): every arc and table kind of the 18 libraries against fresh
ngspice at the geometric midpoint of every grid cell (49,248 decks, 98,496
values), interpolated from the written Liberty as OpenSTA does: no item
misses; the worst relative error is -3.40 % or less in 16 of the 18
libraries, and -75 % (SL TT) and -34 % (SL FF) at points that pass by the
floor, delays within the deck's 0.036 ps resolution of ngspice.  Before refinement the
worst was -6.1 % (NOR3xp33_SL A cell_fall at 226 ps: 6.26 against 6.66 ps;
the kit's own tables miss 11 % off their grid).

## The CI gate

`.ci/run` runs `make test` and ends with `N passed, N failed`. Each test file
is a stage and prints its time. On a fixed sample, from a cold cache:

- delays of 14 cells (every kind in R, one L, one SL, two plain) are
  characterised afresh and refined, written as Liberty (judged by the
  gates: every verdict must pass or be a left-out row of `UNMET.md`), read
  by OpenSTA with zero Warning/Error lines and mapped by Yosys; medians
  against the shipped tables per flavour and table kind and per cell;
- the spec (`tests/spec.test`): the gates' bounds, corners, supplies,
  temperatures, thresholds, units, grids, pin limits, strikes, SDC and no
  derate, against what SWEPT uses and writes, and a garbled spec caught;
- the gates on just-past-the-limit values on each side and of each kind
  (4.9 / 5.1 % off-grid either way, within and past the measured floor; 9.9
  / 10.1 % and 24.9 / 25.1 % kit medians; the stage-table, SET-data, chain,
  strike, critical-charge and Miller bounds), and on planted copies of the
  written libraries (one table 10 % fast, one 10 % slow, a row of added
  index points 20 % off: the gates name that table alone);
- whole timed paths against fresh ngspice; the timed path's SDF is written
  by OpenSTA and read back (zero warnings, same arrivals);
- critical charges are played back at 0.99 and 1.01 of their value; SET
  chains (R, TT, Load3 INVx1 and NAND3/NOR3 on pin A and on pin C) in
  ngspice, all three models; the edge models' tables (filtering edges,
  strike widths at unseen charges and loads) and gates that filter no pulse
  (NAND3xp33 and NOR3xp33 SL at FF, `tests/allpass.test`);
- SWEPT's SET data (`tests/setdata.test`): the waveform model's output-width
  tables of INVx1 and NAND3xp33/NOR3xp33, written, read back, judged
  against fresh pulse decks, planted misses in copies caught;
- the waveform model (`tests/wave.test`): five stages (INVx1, NAND3xp33 and
  NOR3xp33 on A, the two on C with their internal node) characterised
  afresh, every table entry against fresh operating points and AC runs at
  off-grid points (the stages on C miss and are left out; planted mistakes
  in copies of the values: x2, a sign, the Miller terms swapped, the
  internal node's current for the output's, each caught), written with
  `-ccsn` and read by OpenSTA, Yosys and SWEPT; strikes into struck nodes
  and their readers against ngspice, the refusal past 7 qcrit; critical
  charge against SWEPT's search; bad input;
- the flop DFFHQNx1 (R, TT, a stated 4x4 / 3x3 subset of its grids) is
  characterised afresh; `write_lib` leaves it out and names its setup and
  hold tables; on an unjudged scratch copy it is read by OpenSTA with no
  warning, timed on register-to-register paths against ngspice, and used
  by Yosys to map an 8-bit accumulator (`dfflibmap` + `abc`) that iverilog
  then simulates against its RTL; `report_set_setup` runs on that mapped
  accumulator and on a cone into a flop played back in ngspice;
- planted faults (`tests/faults.test`, each a patch on a copy whose first
  lines say it is a deliberate test bug), each caught by a value on its
  arc, with the unplanted run passing the same check: NOR3xp33's tp_LH/tp_HL
  swapped in the edge model's tables (the NAND3/NOR3 chain's final width
  leaves 10 %), the strike current x1000 (the charge check), an inverted
  timing_sense on AOI21xp5 (STA vs ngspice on INVx1 -> AOI21xp5 A1 ->
  NOR3xp33), NAND3xp33's bottom NFET at twice its length in a copy of the
  kit's netlist read with `define_cell -spice` (cell_fall leaves the 10 %
  median against the shipped tables on every arc, and `write_lib` leaves the
  cell out naming it);
- `UNMET.md`'s rows read back (`tests/unmet.test` and the tests above):
  the measured values of its left-out rows against fresh runs where CI
  makes them, and the items `make lib` left out (`samples/make_lib/`)
  against its `make-lib` and `make-lib-set` rows, with a copy one item
  short, one long and one garbled, each caught.

Time (run CI3: `.ci/run` on a clean clone of 4e99ce0, empty HOME, pinned
to two cores with `taskset -c 0,1` on an otherwise idle machine, so
`JOBS=2`): 348 passed, 0 failed in 2,678 s (44.6 min), cold.  The stages:
set.test 849 s, seq.test 372 s, badinput.test 319 s (it makes the CI
sample first), faults.test 297 s, wave.test 183 s, corners.test 145 s,
allpass.test 131 s, balance.test 121 s, engine.test 64 s, qcrit.test 61 s,
setdata.test 44 s, the other nine under 25 s each; about 89 % of the time
is spent in the ngspice pools.  The same on two cores while other SWEPT jobs ran on the other
six (CI2, 22f4f08): 3,668 s.  The project's CI on b40a01d printed 1,588 s
with 8 ngspice processes.

`UNMET.md` is the one list: models and cells left out by name (with the
measured error that leaves them), figures not met that are not gates, and
the items of open issues not built yet; CI prints it on every run, tests
read its measured values and left-out items back, and `make release`
refuses while it holds a row.

## Runs behind the figures

Each figure above names its report and, where it comes from this issue's
work, one of these runs (all on this 8-core machine, whose other cores ran
other SWEPT jobs at the same time, so wall times are upper bounds).  Figures
said to be "an earlier session's" come from the commits of 2026-12-16 that
wrote them (`git log -- <report>` names each).

| run | command | commit | date | what it gave |
|---|---|---|---|---|
| L1 | `make libs-all JOBS=3` (cold but for the CI sample) | 6c5fc78 | 2026-12-17, 09:40-11:53 | 123,671 delay decks (67,032 on the kit's grids, 56,639 of refinement: 1,368 tables probed, 134 gained points), 3,348 critical-charge cases; the gates left out MAJIxp5 (B cell_rise, the default arc: 10.0-20.4 %) in six libraries, which the per-edge default arc (533861c) fixed |
| L2 | `make libs-all JOBS=4` (warm) | 533861c | 2026-12-17 | 10 min; nothing left out |
| L3 | `make libs-all JOBS=2` (warm) | 0c98df7 | 2026-12-17 | nothing left out; `samples/`, `reports/gates_libs.txt` |
| R1 | `swept scripts/resolution.tcl reports/resolution.txt` | 6c5fc78 | 2026-12-17 | the off-grid floors (0.036 ps, 0.31 ps) |
| R2 | `swept scripts/csm_resolution.tcl` + `scripts/csm_resolution.py` | 83d1b47 | 2026-12-17 | the stage-table floors (`reports/csm_resolution.txt`) |
| S1 | `swept scripts/set_strikes.tcl reports/strikes.txt` | 83d1b47 | 2026-12-17 | `reports/strikes.txt` |
| F1 | the flop criterion study (`reports/flop_criterion.txt`, `reports/flop_roughness.txt`) | e8817ca-db81add | 2026-12-17 | no criterion passes; the flop leaves |
| C1 | `swept scripts/set_chains.tcl reports` (8 processes, cold ngspice) | 93b73ca | 2026-12-17, 12:20-13:54 | with far-side stack nodes as states: per stage 5.5 %, but near the edge 6.17 ps (nn_l1 L TT_lv) and 11 stages filtered in ngspice only; superseded by C3 |
| C3 | `swept scripts/set_chains.tcl reports` (warm, 3 processes, 291 s) | a38fe24 | 2026-12-17 | `reports/chains.tsv`, `chains_summary.txt`, `chains.png`, `k_fit.tsv` |
| C4 | `swept scripts/set_chains.tcl reports SL FF:FF:0 nn_l1,nn_l3,nnc_l1,nnc_l3 chains_SL_FF nostrike` (2 processes; cold in about 6 min, 14:52-14:57, until its summary failed on no covered chain; re-run warm after the fix, 18 s) | d1d832e | 2026-12-17 | `reports/chains_SL_FF*`: NAND3xp33 A left out at SL FF |
| M1 | `make lib` cold, `JOBS=2`, two sessions on one work folder | 6515eb0-bd4254d | 2026-12-17 | an earlier cold run (about 2.8 h at `JOBS=2` less repeated attempts), superseded by M2 and M3 |
| M2 | `make lib BUILD=... WORK=<empty> JOBS=4` on a clean clone | d1d832e | 2026-12-17, 15:14-16:32 | the cold phase times of "Two commands" up to the stage tables; stopped at the integrator (WAVE-1, fixed in ded0f7d) |
| M3 | the same, warm on M2's work folder, `JOBS=5` | ded0f7d | 2026-12-17, 16:35-16:57 | `samples/make_lib/`: the left-out lists and accuracy report of "Two commands" |
| CI1 | `.ci/run` on a clean clone, empty HOME, `SWEPT_JOBS=6` | b40a01d | 2026-12-17 | 5 failures (test expectations behind the left-out pin-C stages and the refinement's deck counts), fixed in d1d832e and 22f4f08 |
| CI2 | `.ci/run` on a clean clone, empty HOME, `taskset -c 0,1`, other SWEPT jobs on the other cores | 22f4f08 | 2026-12-17 | 347 passed, 0 failed, 3,668 s; the SET data figures of `tests/setdata.test` |
| CI3 | `.ci/run` on a clean clone, empty HOME, `taskset -c 0,1`, machine otherwise idle | 4e99ce0 | 2026-12-17, 17:02-17:47 | 348 passed, 0 failed, 2,678 s; the CI time above |
| CI4 | `.ci/run` on a clean clone, empty HOME, 8 processes | 8c83418 | 2026-12-17, 17:49-18:07 | 351 passed, 0 failed, 1,073 s (with `tests/unmet.test`) |
| CI5 | the same | cfbde28 | 2026-12-17, 18:08-18:27 | 352 passed, 0 failed, 1,147 s (each left-out stage naming its row) |

## Tools used, and substitutes

- ngspice 45 with the kit's `bsimcmg.osdi`, OpenSTA 3.1 (`sta`) and Yosys 0.69,
  as found on the machine.
- The waveform model's inner loop is a small C file built by make with
  Debian's gcc (not `critcl`, which the issue named as one option: a plain
  C program fed a text file needs no Tcl build glue and runs the same from
  the tests, the scripts and a user's shell).
- Hashing uses coreutils' `sha256sum`, not tcllib's pure-Tcl sha256, which
  takes about 70 ms per deck.
- Tests use tcltest; numbers are matched with a stated tolerance through
  `customMatch within`.

## Layout

`lib/swept/` is the package and `bin/swept` the runner. `src/` holds the
waveform model's C integrator (built by make). `templates/` holds the
SPICE deck templates and `mk/` the merge makefile. `scripts/` holds the
scripts behind the make targets. `tests/` holds the tcltest files;
`tests/cases/` has inputs written for the tests. `samples/` has the committed
Liberty samples and `reports/` the short committed reports.

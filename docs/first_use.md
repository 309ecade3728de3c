# First use: bad input and interrupts, before and after issue 10

Measured on 2026-12-16 on the 8-core machine, shared with another engineer's
ngspice runs (load average 8-14). "Before" is commit 001f026 (main before
issue 10), run from an exported copy; "after" is branch issue10. Each case
is a one-line script run with `bin/swept script.tcl` (`SWEPT_JOBS=4`, the
shared cache); the message is the first error line, shortened where marked.

## Bad input

| input | before: exit, message | after: exit, message |
|---|---|---|
| `char_run -what qcrit -loads {-1}` | 1, `SWEPT-RUN-1: 2 deck(s) failed ... deck 'INVx1_ASAP7_75t_R low A=1 load=-1 strike=finfet7 Q=0fC [TT extracted]' (with solver fallback klu rshunt=1e12 -> rshunt=1e12) ...: Timestep too small` (ngspice run 3 times per deck) | 1, `SWEPT-CMD-4: char_run: -loads must be positive (library capacitance units), got '-1'. Usage: char_run ...` (no deck rendered) |
| `char_run -what qcrit -loads {0}` | 0, ran 17 progress lines of strike decks at a 0 fF load | 1, `SWEPT-CMD-4: char_run: -loads must be positive ..., got '0'. Usage: ...` |
| `char_run -what qcrit -loads {}` | 0, ran with no loads | 1, `SWEPT-CMD-4: char_run: -loads is empty. Usage: ...` |
| `define_cell INVx1 -flavour R -max_slew 0` | 0, accepted | 1, `SWEPT-CMD-4: define_cell: -max_slew must be positive, got '0'. Usage: ...` |
| `check_path -liberty x.lib -cells INVx1 -load 0` | 1, `SWEPT-PATH-9: Liberty file x.lib does not exist` (0 fF accepted) | 1, `SWEPT-CMD-4: check_path: -load must be positive (fF), got '0'. Usage: ...` |
| `define_strike big -tau_a 2 -tau_b 1e9` | 0, accepted; `char_run -what qcrit -strikes big` then printed nothing for 15 s, and after SIGTERM left 2 ngspice running (counted 15 s later, then killed by pid) | 1, `SWEPT-CMD-4: define_strike: -tau_b 1e9 is outside the physical range of a strike time constant, 0.1..5000 (library time units, ps in the kit). Usage: ...` |
| `define_strike s -tau_a 0.1 -tau_b 5000` | 0, accepted | 1, `SWEPT-QC-1: define_strike s: tau 0.1/5000 gives strike decks that take 1.25e+07 time steps (1e-14 s over 1.25e-07 s), beyond the runner's bound of 2e+06` |
| `define_strike s -tau_a 2 -tau_b abc` | 1, `SWEPT-CMD-4: define_strike: -tau_b wants a number, got 'abc'` | 1, the same |
| `define_strike -tau_a 2 -tau_b 10` (no name) | 1, `SWEPT-CMD-3: define_strike: wrong number of arguments. Usage: ...` | 1, `SWEPT-CMD-3: define_strike: the strike name is missing (the first argument, e.g. define_strike mystrike -tau_a 2 -tau_b 10). Usage: define_strike name [-tau_a time] ...` |
| `define_cell INVx1 -flavour R -netlist plain; char_run -what delay; write_lib x.lib -corner TT` | 1, `SWEPT-LIBW-1: write_lib x.lib: no characterised cells to write` | 1, `SWEPT-LIBW-1: write_lib: no characterised cells with -netlist extracted (the default); characterised at TT: -netlist plain -flavour R (INVx1)` |
| header without `time_unit` (`tests/cases/bad_header_notime`) | 1, `SWEPT-LIB-2: Liberty group library(bad_header_notime) has no attribute 'time_unit'` | 1, `SWEPT-LIB-2: Liberty group library(bad_header_notime) (.../bad_header_notime/asap7sc7p5t_INVBUF_RVT_TT_nldm_bad.lib, line 4) has no attribute 'time_unit'` |
| header with `time_unit : "1parsec"` (`tests/cases/bad_header`) | 1, `SWEPT-LIB-4: malformed Liberty header in .../asap7sc7p5t_INVBUF_RVT_TT_nldm_bad.lib: time_unit '1parsec'` | 1, `SWEPT-LIB-4: malformed Liberty header in .../asap7sc7p5t_INVBUF_RVT_TT_nldm_bad.lib, line 5: time_unit '1parsec'` |
| a deck simulating 10 us (runner API) | 0, ran for 42.7 s | 1, `SWEPT-RUN-8: 1 deck(s) refused, nothing was run: deck 'long10us' would simulate 1e-05 s, beyond the runner's bound of 1e-06 s` (0.1 s) |
| `SWEPT_DECK_TIMEOUT=0.5`, a 5 s deck | 0, ran 4.4 s (no limit) | 1, `SWEPT-RUN-1: 1 deck(s) failed ...: deck 'slow5s' (.../deck.sp): ngspice ran past the wall-clock limit of 0.5 s and was stopped (SWEPT_DECK_TIMEOUT sets the limit)` (1.3 s) |
| `SWEPT_DECK_TIMEOUT=soon` | 0, ignored | 1, `SWEPT-RUN-4: the deck wall-clock limit (SWEPT_DECK_TIMEOUT) must be a positive number of seconds, got 'soon'` |
| `bin/swept no_such.tcl` | 1, `Error: couldn't read file "no_such.tcl": no such file or directory` twice, then a traceback | 1, `Error: script no_such.tcl does not exist or cannot be read` (one line) |
| a script with an unclosed `{` on line 3 | 1, `Error: missing close-brace` twice, then a traceback | 1, `Error: missing close-brace (in case17.tcl, line 3)` and a hint: `(run with swept -debug or SWEPT_DEBUG=1 for the Tcl traceback)` |

## Interrupted runs

A cold `char_run -what delay -jobs 4` of six R cells at TT (3,038 decks) in
a fresh work folder, started with `setsid bin/swept script.tcl &`, signalled
12 s later. ngspice processes are counted by their working folder (only
those under that work folder; the other engineer's are not counted), run
folders with `ls WORK/runs | wc -l`, after the SWEPT process ended and its
pool was stopped (at most 2.5 s).

| signal | tree | during: ngspice, run folders | exit code | after: ngspice, run folders | last line |
|---|---|---|---|---|---|
| SIGINT to the process group (Ctrl-C) | before | 4, 2,791 | 1 | 0, 2,791 | `SWEPT-RUN-6: the ngspice pool ended after 247 of 3038 decks` |
| SIGINT to the process group (Ctrl-C) | after | 3, 2,898 | 130 | 0, 0 | `SWEPT-RUN-7: interrupted (SIGINT) during 'char_run' after 140 of 3038 decks (140 run now and cached, 0 from cache); the ngspice pool was stopped and 2898 run folders removed` |
| SIGINT to SWEPT only | after | 2, 2,845 | 130 | 0, 0 | `SWEPT-RUN-7: interrupted (SIGINT) ... 2845 run folders removed` |
| SIGTERM to SWEPT | before | 1, 2,858 | 143 | 0, 2,858 | (nothing; `xargs: sh: terminated by signal 13`) |
| SIGTERM to SWEPT | after | 1, 3,001 | 143 | 0, 0 | `SWEPT-RUN-7: interrupted (SIGTERM) ... 3000 run folders removed` |
| SIGKILL to SWEPT | before | 3, 2,888 | 137 | 0, 2,888 | (nothing) |
| SIGKILL to SWEPT | after | 4, 2,839 | 137 | 0, 0 | `SWEPT: interrupted: the SWEPT process ended while its ngspice pool ran; stopped the pool and removed the 2838 run folders left` (printed by the pool's watcher) |

The delay decks are short, so before the fix the orphaned ngspice left on
their own within seconds. With long decks they do not: the 1 ms strike of
the first table (before) left 2 ngspice running 15 s after SIGTERM. After the
fix, 8 slow RC decks of ~8 s each on 2 processes: SIGTERM 6 s in gave exit
143, 0 ngspice and 0 run folders 3 s later; SIGKILL gave exit 137, 0 and 0,
and the watcher's line.

The same checks run in `tests/runner.test` (runner-interrupt-INT, -TERM,
-KILL: 24 one-second decks on 3 processes; each asserts 0 ngspice and 0 run
folders afterwards, the message and the exit code).

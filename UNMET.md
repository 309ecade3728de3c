# UNMET: the one list

Everything SWEPT does not yet do as asked, in three tables: models left out
of what SWEPT writes (by name, with the measured error that leaves them
out), figures not met that are not accuracy gates (coverage, speed), and
the items of open issues not built yet.  An accuracy gate (the kit median,
unseen points against fresh ngspice, timed paths, whole SET chains,
strikes, critical charge) is never a row here: a test fails CI when it is
missed, and what misses it leaves the product and stands in the first
table.  `.ci/run` prints this file on every run; `make release` refuses
while it holds a row.  Tests read each row's `measured` column back and
fail when a fresh run no longer agrees with it (within 0.5 of its unit),
and compare the items of `leaves` with what the product leaves out.

## Left out

Column `in`: the product or sample the row applies to (`waveform-model`:
what `propagate_set`/`check_set` refuse by name; `comparison-models`: the
edge models, selectable with `-model`, reported beside the default, never
written as SWEPT's SET data; `ci-sample`, `corner-sample`, `libs-all`:
cells a written library leaves out, as `cell item gate@corner`).  None of
the CI sample's, the corner sample's or the 18 libraries' cells is left out
today (reports/gates_libs.txt).

| id | leaves | in | gate | bound | measured | where | measured reason |
|----|--------|----|------|-------|----------|-------|-----------------|
| leftout-wave-pin-c | NAND3xp33 C; NOR3xp33 C | waveform-model | chain_near_ps, chain_stage, csm_table | 3 ps; 10 %; 5 % | 13.54 ps near the edge, 14.0 % per stage (CI sample); 13.54 ps and 17.8 % over the full proof; stage table C(int,out) 47 % | tests/set.test set-chains-pin-c (R TT, 6 chain cases switched on C); reports/chains_pinC_summary.txt (144 chains, R/L/SL x TT/SS x nominal/0.5 V: every flavour and corner misses near the edge, 4.0-13.6 ps); tests/wave.test wave-tables-offgrid | the stack has two nodes between the switching transistor and the output and the model carries one (the switching transistor's own); the other settles with the terminals.  One NAND3xp33 R TT stage on C is +0.094 ps wide of ngspice, +0.286 ps with 0.1 fF added on the settled node and +0.110 ps with it on the carried one, and attenuating chains add that up.  Not the tables' grid, not the integration step (measured in the previous issue).  A 4-D stage was costed, not built: its DC deck 35 s (21 points per axis) to 159 s (31), its AC deck about 10-32 min, and src/csmsim.c carries at most three terminals. |
| leftout-strike-range | strikes past 7 x the struck node's critical charge (WAVE-8) | waveform-model | strike | 5 % | 5.46 % at 10 qcrit (CI sample) | tests/wave.test wave-strikes (R TT: 1.1, 3 and 10 qcrit into INVx1, NAND3xp33 and NOR3xp33 read by 1, 3 and 6 gates); reports/strikes.txt | within 1.1-7 qcrit every width meets 5 % and 3 ps near the edge (reports/strikes.txt); at 10 qcrit the struck node is driven about 2.25 V past the rail and the readers' stacks' inner nodes, settled with the terminals, are kicked past the rails through the gate coupling; a 20 times finer integration step and ngspice at a quarter of its time step give the same figure. |
| leftout-model-paper | the paper's four-region model (selectable; not written as SET data) | comparison-models | chain_final, chain_filtered | 10 %; 0 | 53.3 % final width; 48 stages filtered in ngspice only | tests/set.test set-chains-paper (R TT, Load3 INVx1 and NAND3/NOR3, 12 cases); reports/chains_summary.txt | at 7 nm a pulse of 2-4 tp passes a stage changed only by dt, while region 3, (tau^2 - tp^2)/tau + dt, takes tp^2/tau (1-3 ps) off at every stage; region 4's floor, (k+1) tp (1 - e^-tau/tp) + dt >= 1.4 tp, keeps pulses alive that ngspice filters. |
| leftout-model-transfer | the transfer model (selectable; not written as SET data) | comparison-models | chain_stage, chain_near_ps, chain_filtered | 10 %; 3 ps; 0 | 18.2 % per stage; 37.78 ps near the edge; 39 stages filtered in one only | tests/set.test set-chains-transfer-listed (R TT, 12 cases); reports/chains_summary.txt | two edges cannot carry a pulse that loses amplitude near the filtering edge: it crosses VDD/2 but turns before the rail. |
| leftout-edge-strikes-sl-ff | the edge models' strike tables of NAND3xp33/NOR3xp33 in SL at FF at 7-10 qcrit (an edge-model strike there is an error naming the decks) | comparison-models | every deck runs | all | 16 of 512 decks fail every solver fallback | char_run -what set -corners FF on SL NAND3xp33/NOR3xp33 (previous issue) | measured with BSIM-CMG alone: once the struck output is driven 3-5 V past the rail, the transistors' capacitance at the stack's inner node turns negative (M3+M4 of NOR3xp33: +0.024 fF at Y = 3.0 V, -0.021 fF at 3.85 V) and cancels the node's 0.0345 fF extracted capacitance; about 750 solver option sets were tried, none a solver setting that leaves other widths alone.  The waveform model needs no strike table. |
| flop-setup-relative | DFFHQNx1 setup_rising vs the shipped SEQ tables: median error in % of max(abs(shipped), 1 ps) | 10 % (median, per table kind) | 16.56 % (CI subset: R, TT, D/CLK slews 5-20 ps, 18 points; 0.73 ps absolute) | tests/seq.test seq-accuracy-setup-relative; full grids (reports/flop_accuracy.txt, R/L/SL, 294 points per corner): TT 16.7 %, FF 22.1 %, SS 15.7 % (1.63, 1.59, 2.11 ps) | the values cross zero (-47 .. +52 ps, many within 5 ps of 0), so 1-2 ps of scatter is 10-30 % of them; the tests bound the median at 3 ps absolute instead.  The criterion is not the cause: SWEPT's 10 % clock-to-output push-out gives a signed median of -0.19 / -0.77 ps (D rise / fall, R TT full grid) against the shipped tables, 5 % gives +1.38 / +5.69 ps and 20 % gives -1.50 / -3.45 ps, so 10 % is the closest of the three and the residual is scatter, not bias.  The kit's driver waveform instead of ramps moves setup by under 0.5 ps (reports/flop_waveform.txt). |
| flop-hold-relative | DFFHQNx1 hold_rising vs the shipped SEQ tables: median error in % of max(abs(shipped), 1 ps) | 10 % (median, per table kind) | 15.89 % (CI subset: R, TT, 18 points; 0.70 ps absolute) | tests/seq.test seq-accuracy-hold-relative; full grids: TT 22.8 %, FF 23.8 %, SS 17.0 % (2.05, 1.88, 2.00 ps) | as flop-setup-relative: hold of a rising D lies within a few ps of zero on most of the grid (shipped -32 .. +6 ps), where a 2 ps difference is over 100 %; push-out 10 % gives signed medians -1.13 / +0.02 ps (D rise / fall), 5 % -0.76 / +3.92, 20 % -1.45 / -1.76. |

## Not met (coverage, speed)

| id | figure | bound | measured | where | measured reason |
|----|--------|-------|----------|-------|-----------------|
| flop-lowvdd-coverage | DFFHQNx1 at the reduced supply: every flavour and corner characterised and checked against fresh ngspice | 9 of 9 (R/L/SL x TT/FF/SS at 0.5 V) | 7 of 9 (R, L and SL at TT and FF, R at SS, 0.5 V: off-grid worst -1.04 / -0.94 / -1.05 / -1.11 / -1.04 / -1.14 / -1.10 %, register paths within 7.4 %) | reports/flop_0p50V.txt (scripts/flop_lowv.tcl, make flop-lowv FLAVOUR= CORNER=; make libs-all SWEPT_FLOPS=1 writes all nine, SS_lv unchecked) | time, not a failed check: a 0.5 V flop needs about 5,800-6,000 decks (L FF_lv 66.5 min cold at 3 processes, SL TT_lv 63.8 min at 3, SL FF_lv 45.2 min at 4; R TT_lv re-run cold here 59.8 min at 3 with the same figures); SS at 0.5 V is slower again (R SS_lv: 5,969 decks, 71.7 min at 3 processes); L and SL at SS_lv are not run yet. |
| balance-rank | report_balance (a ranking, not an accuracy gate; stays until the sign-off issue): ranking by dt (absolute) against ngspice's broadening per stage on 20-stage fanout-3 chains (R, TT), top three and bottom three in the same order | same order | 2 of 6 places differ: 3rd (NOR3xp33 by the tables, OAI22xp5 in ngspice: 4.33 vs 4.58 ps per stage) and 3rd from last (NAND3xp33 vs NAND2xp5: 1.15 vs 0.74 ps) | reports/balance_check.txt (scripts/balance.tcl) | the tables' per-stage broadening (each edge carried with its own slew) differs from ngspice by up to 0.8 ps per stage (NOR3xp33 5.14 vs 4.33, NAND2xp5 1.41 vs 0.74), more than the gaps between neighbours in ngspice (0.25 ps between OAI22xp5 and NOR3xp33; 0.14-0.41 ps among NAND2xp5, BUFx2 and NAND3xp33). Ranked by dt at the operating point alone (mean slew for both edges) the error is 6x larger (NOR3xp33 -11.9 vs -4.3 ps), because a slow output edge comes back as the next stage's slow input edge. |

## Not built yet

One row per open issue's item that is not built; each names the issue by title.  `make release`
refuses while any row stands.

| id | issue | what is not built | measured or stated where |
|----|-------|-------------------|--------------------------|
| power-internal | Power | internal_power (rise_power, fall_power, input-pin power, VDD and VSS views) for every cell SWEPT writes, checked against the kit and fresh ngspice | issue text |
| power-leakage | Power | leakage_power per state and without `when`, the shipped-vs-ngspice leakage difference explained | issue text |
| power-report | Power | OpenSTA report_power on a Yosys-mapped design with SWEPT's library against the kit's and ngspice | issue text |
| newuser-strike-reader | The waveform model as a new user meets it | a moderate strike into a net read by a stage with an internal node stops the run (reader's inner node past its axis) instead of running or refusing before characterisation | issue text (INVx1 -> NAND2xp5 A, about 3.4 qcrit) |
| newuser-garbage-currents | The waveform model as a new user meets it | stage-table operating points checked: impossible currents (about 1e17 mA, NOR3xp33 R TT pin A) are kept in tables, Liberty and the integrator's input | issue text |
| newuser-silent-noops | The waveform model as a new user meets it | write_lib -ccsn without stage tables, char_run -what lists, -what all without csm, -state in propagate_set/check_set, refusals before characterisation, debris of failed runs, progress naming the stage | issue text |
| ci-mutants | CI a library engineer trusts | `make mutants` and reports/mutants.txt: 8 writer/flop/report mutants and 6 waveform-model mutants that survived the suite, each to be caught on a value | issue text |
| ci-flop-sample | CI a library engineer trusts | a committed flop sample (TT R with DFFHQNx1) | issue text |
| house-rooms | A house with one room per concern | lib/swept/ in folders by concern, one message number per place raised, a help command, src/csmsim tests, seq.tcl (1,825 lines) and csm.tcl (887) split under 800 lines | issue text |
| engine-cache | Kit-scale engine | the deck cache in SQLite (one file per deck today) with migration and the interrupt/resume guarantees | issue text |
| engine-decks | Kit-scale engine | cheaper decks (time step tied to the slew, several points per ngspice, DC grids split over the pool) with every value unchanged within 0.1 % or 0.01 ps | issue text |
| kit-kinds | The whole combinational kit | 159 of the kit's 169 combinational kinds (SWEPT writes 10), `make kit`, the arc-set equality test, gcd mapped and timed | issue text |
| wave-multistage | Waveform SET model for every kind | stage tables of multi-stage kinds (BUFx2, XOR2xp5 among the ten): propagate_set -model waveform refuses them by name; write_set_tables writes no SET data for them | lib/swept/csm.tcl is_single_stage |
| wave-reconvergence | Waveform SET model for every kind | several switching inputs (a pulse reaching one gate on two inputs): refused by name | tests/wave.test wave-bad-reconvergent |
| wave-stage-cost | Waveform SET model for every kind | 3-D stage DC decks of 3-5 min; cold propagate_set on chain_mixed_R.v under 3 min on 8 cores | README "SET pulses as waveforms" |
| wave-ccsn-size | Waveform SET model for every kind | `write_lib -ccsn` at the resolution a noise tool reads (about 10 MB per 3-D stage today) | issue text |
| signoff-set-setup | Sign-off on the waveform model | report_set_setup and report_balance on the waveform model; flops as loads; gcd | issue text |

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
cells a written library leaves out, as `cell item gate@corner`; `make-lib`,
`make-lib-set`: the stages `make lib`'s Liberty leaves out of its ccsn
groups and the arcs and stages its SET data leaves out, as listed in
`samples/make_lib/`).  None of
the CI sample's, the corner sample's or the 18 libraries' cells is left out
today (reports/gates_libs.txt).

| id | leaves | in | gate | bound | measured | where | measured reason |
|----|--------|----|------|-------|----------|-------|-----------------|
| leftout-wave-pin-c | NAND3xp33 C; NOR3xp33 C | waveform-model | chain_near_ps, chain_stage, csm_table | 3 ps; 10 %; 5 % | 13.54 ps near the edge, 14.0 % per stage (CI sample); 13.54 ps and 17.8 % over the full proof; stage table C(int,out) 47 % | tests/set.test set-chains-pin-c (R TT, 6 chain cases switched on C); reports/chains_pinC_summary.txt (144 chains, R/L/SL x TT/SS x nominal/0.5 V: every flavour and corner misses near the edge, 4.0-13.6 ps); tests/wave.test wave-tables-offgrid | the stack has two nodes between the switching transistor and the output and the model carries one (the switching transistor's own); the other settles with the terminals.  One NAND3xp33 R TT stage on C is +0.094 ps wide of ngspice, +0.286 ps with 0.1 fF added on the settled node and +0.110 ps with it on the carried one, and attenuating chains add that up.  Not the tables' grid, not the integration step (measured in the previous issue).  A 4-D stage was costed, not built: its DC deck 35 s (21 points per axis) to 159 s (31), its AC deck about 10-32 min, and src/csmsim.c carries at most three terminals. |
| leftout-wave-pin-a-l-ss | NAND3xp33 A L SS; NOR3xp33 A L SS | waveform-model | chain_stage, chain_near_ps, chain_final | 10 %; 3 ps; 10 % | 32.6 % per stage; 15.41 ps near the edge; 19.7 % final width | reports/chains_summary.txt (make set-chains: the block of chains through a left-out stage) | one chain: a narrow (2 tp) 1->0->1 pulse into the NAND3/NOR3 Load1 chain of L at SS hovers at the filtering edge for ten stages; each stage's width error doubles at the next (a 0.05 ps wider input takes the end from filtered to 92 ps), and the first stage's rising edge is 0.034-0.064 ps late because the held stack's node below A settles with the terminals.  Carrying that node as a state (3-D, csm::far_stack) meets the four chain gates on this chain (per stage +5.1 %, near the edge +1.89 ps, final +2.4 %), but those 3-D tables miss the stage-table gate at off-grid points (NAND3xp33 A iout 20.6 %, NOR3xp33 A C(out,int) 129 % at R TT), so it is off and the stages leave at L SS.  ngspice itself moves 1.5 ps at the end and 1.22 ps at n10 between tmax 0.5 and 0.0625 ps on this chain. |
| leftout-wave-filter | INVx4 A R TT; INVx4 A L TT; INVx4 A L SS_lv; INVx4 A SL TT; INVx4 A SL TT_lv; INVx4 A SL SS; INVx4 A SL SS_lv; INVx1 A R TT_lv; NAND3xp33 A L TT_lv; NOR3xp33 A L TT_lv | waveform-model | chain_filtered | 0 | 12 stages filtered in one of the model and ngspice only | reports/chains_summary.txt (make set-chains, 432 chains switched on pin A: the block of chains through a left-out stage; build/reports/chains_all.tsv has every stage) | narrow (2 tp) pulses that decay along a Load1 or Load3 chain: at one stage the model keeps a runt of 0.7-3.8 ps that ngspice filters (11 stages; 9 of them INVx4, the model's peak 4-79 mV past VDD/2), or filters one ngspice keeps at 5.53 ps (NOR3xp33 L TT_lv); every other gate is met on those chains.  Not yet measured: how far ngspice's own peak at those stages moves when its time step halves (a runt 0-4 mV past VDD/2 in the model may be within the reference's resolution); INVx4's extracted netlist has fingers with gate resistance that a 2-D stage (input, output) settles quasi-statically. |
| leftout-wave-filter-sl-ff | NAND3xp33 A SL FF | waveform-model | chain_filtered | 0 | 1 stage filtered in one of the model and ngspice only | reports/chains_SL_FF_summary.txt (make set-chains, the 16 NAND3/NOR3 chains of SL at FF: the block of chains through a left-out stage) | a wide 0->1->0 pulse decaying along the NAND3/NOR3 Load3 chain (nn_l3): at stage n17 (NAND3xp33) the model's peak is 0.377 V, 8 mV short of VDD/2, where ngspice keeps a 1.50 ps runt; on the 8 chains switched on A only (nn_l1, nn_l3) every other chain gate is met (per stage worst +1.3 %, near the edge -0.35 ps, final +1.3 %: run C4 before this stage left); the 8 switched on C (nnc_*) also pass NAND3xp33/NOR3xp33 C, left out on every corner (leftout-wave-pin-c; per stage +12.7 % here).  With this stage out the model covers none of the 16 chains at SL FF.  Not yet measured: how far ngspice's peak at n17 moves when its time step halves. |
| leftout-strike-range | strikes past 7 x the struck node's critical charge (WAVE-8) | waveform-model | strike | 5 % | 7.21 % at 10 qcrit (CI sample) | tests/wave.test wave-strikes (R TT: 1.1, 3 and 10 qcrit into INVx1, NAND3xp33 and NOR3xp33 read by 1, 3 and 6 gates); reports/strikes.txt | within 1.1-7 qcrit every width meets 5 % and 3 ps near the edge (reports/strikes.txt); at 10 qcrit the struck node is driven about 2.25 V past the rail and the readers' stacks' inner nodes, settled with the terminals, are kicked past the rails through the gate coupling; a 20 times finer integration step and ngspice at a quarter of its time step give the same figure. |
| leftout-model-paper | the paper's four-region model (selectable; not written as SET data) | comparison-models | chain_final, chain_filtered | 10 %; 0 | 53.3 % final width; 48 stages filtered in ngspice only | tests/set.test set-chains-paper (R TT, Load3 INVx1 and NAND3/NOR3, 12 cases); reports/chains_summary.txt | at 7 nm a pulse of 2-4 tp passes a stage changed only by dt, while region 3, (tau^2 - tp^2)/tau + dt, takes tp^2/tau (1-3 ps) off at every stage; region 4's floor, (k+1) tp (1 - e^-tau/tp) + dt >= 1.4 tp, keeps pulses alive that ngspice filters. |
| leftout-model-transfer | the transfer model (selectable; not written as SET data) | comparison-models | chain_stage, chain_near_ps, chain_filtered | 10 %; 3 ps; 0 | 18.2 % per stage; 37.78 ps near the edge; 39 stages filtered in one only | tests/set.test set-chains-transfer-listed (R TT, 12 cases); reports/chains_summary.txt | two edges cannot carry a pulse that loses amplitude near the filtering edge: it crosses VDD/2 but turns before the rail. |
| leftout-edge-strikes-sl-ff | the edge models' strike tables of NAND3xp33/NOR3xp33 in SL at FF at 7-10 qcrit (an edge-model strike there is an error naming the decks) | comparison-models | every deck runs | all | 16 of 512 decks fail every solver fallback | char_run -what set -corners FF on SL NAND3xp33/NOR3xp33 (previous issue) | measured with BSIM-CMG alone: once the struck output is driven 3-5 V past the rail, the transistors' capacitance at the stack's inner node turns negative (M3+M4 of NOR3xp33: +0.024 fF at Y = 3.0 V, -0.021 fF at 3.85 V) and cancels the node's 0.0345 fF extracted capacitance; about 750 solver option sets were tried, none a solver setting that leaves other widths alone.  The waveform model needs no strike table. |
| leftout-flop-constraints | DFFHQNx1_ASAP7_75t_R setup D fall flop_median@TT; DFFHQNx1_ASAP7_75t_R hold D rise flop_median@TT | ci-flop | flop_median | 10 % | 26.66 % setup D fall; 67.13 % hold D rise | tests/seq.test seq-left-out (R TT, the CI subset of the grids: D and CLK slews 5-20 ps, 9 points per table); write_lib leaves the flop out of the library and names these tables beside it | the flop's setup and hold against the kit's SEQ tables, median of (SWEPT - shipped) / max(|shipped|, 1 ps) per table kind; setup D rise and hold D fall pass on this subset (the gate judges each table kind). |
| leftout-flop-full | DFFHQNx1 of R, L and SL at TT, FF and SS (setup and hold tables of every flavour and corner measured) | make-flops | flop_median | 10 % | R TT: 12.9 % setup rise, 17.1 % setup fall, 43.0 % hold rise, 10.0 % hold fall | reports/flop_criterion.txt (full 7x7 grids: R/L/SL at TT and FF, R at SS; L and SS at SS not run); make flops writes its libraries through write_lib, which leaves the flop out | no criterion measured passes every table kind: at the kit's values the push-out is about 9-13 % for setup rise, 8.5 % for setup fall and 8.5-12 % for hold fall but 0-2 % for hold rise, so no single push-out level fits the four (10 %: 3.4 / 29.1 / 67.5 / 2.2 % on the CI subset); the best rule measured (9 % push-out, the new data settled 16 ps before the clock in hold decks) passes the R TT CI subset (5.6 / 7.4 / 9.0 / 4.4 %) but no full grid (R TT 13.4 / 13.3 / 35.1 / 12.0 %; L TT hold rise 144 %, the kit's L and SL hold rise values lie within about 2 ps of zero).  The errors follow the slews: at clock slews of 160-320 ps SWEPT's clock-to-output is 5.3-9.3 ps slower than the kit's (extracted netlist; the plain one is 37-52 % faster), so setup comes 3-9 ps small and hold 2-8 ps large there.  Resolutions: SWEPT's value moves at most 0.075 ps when the search resolution halves and 0.005 ps when the time step halves; the kit's own tables change direction 0-35 times per row or column, by a median 0.68 ps (reports/flop_roughness.txt). |
| leftout-ccsn-make-lib | AOI21xp5 A1 when (A2 * !B); AOI21xp5 A2 when (A1 * !B); MAJIxp5 B when (!A * C); MAJIxp5 B when (A * !C); MAJIxp5 C when (!A * B); MAJIxp5 C when (A * !B); NAND2xp5 A when B; NAND3xp33 B when (A * C); NOR3xp33 B when (!A * !C); OAI22xp5 A1 when (!A2 * !B1 * B2); OAI22xp5 A1 when (!A2 * B1 * !B2); OAI22xp5 A1 when (!A2 * B1 * B2); OAI22xp5 B1 when (A1 * !A2 * !B2); OAI22xp5 B1 when (A1 * A2 * !B2); OAI22xp5 B2 when (!A1 * A2 * !B1); OAI22xp5 B2 when (A1 * !A2 * !B1) | make-lib | csm_table | 5 % | 16 of 28 stages; worst 38.70 % (OAI22xp5 A1 when (!A2 * B1 * !B2), c:out,int) | samples/make_lib/swept_R_TT_0p70V_25C.leftout (make lib, run M3: write_lib -ccsn's gate, each stage's entries against fresh ngspice at 10 off-grid points) | stages with an internal node (2-4 of 120 entries each): the coupling capacitances between the output and the internal node (1.3-10 aF, 0.5-1.0 aF apart, past the 0.49 aF floor) or the internal node's current (MAJIxp5: 0.36-0.75 uA, 0.09-0.13 uA apart); the Liberty leaves these stages' ccsn groups out.  The waveform model itself still integrates them: propagate_set refuses only the stages the chain proof measured (wave-refuse-stage-misses below). |
| leftout-setdata-make-lib | AOI21xp5 A2 rise; AOI21xp5 A2 fall; AOI21xp5 B when (A1 * !A2) rise; MAJIxp5 A when (!B * C) fall; MAJIxp5 A when (B * !C) rise; MAJIxp5 B when (!A * C) rise; MAJIxp5 B when (A * !C) fall; MAJIxp5 C when (!A * B) rise; MAJIxp5 C when (!A * B) fall; MAJIxp5 C when (A * !B) rise; MAJIxp5 C when (A * !B) fall; OAI22xp5 A1 when (!A2 * B1 * !B2) fall; OAI22xp5 A2 when (!A1 * B1 * !B2) fall; OAI22xp5 B1 when (A1 * !A2 * !B2) rise; OAI22xp5 B1 when (A1 * !A2 * !B2) fall; OAI22xp5 B1 when (A1 * A2 * !B2) rise; OAI22xp5 B1 when (A1 * A2 * !B2) fall; OAI22xp5 B1 when (!A1 * A2 * !B2); OAI22xp5 B2 when (A1 * A2 * !B1) | make-lib-set | setdata_width, setdata_near_ps, a pulse in one only, setdata_filter_play | 5 %; 3 ps; 0; 2 % under and over | 17 of 56 arc tables; worst near the edge +10.209 ps (MAJIxp5 C when (!A * B) fall); 2 stages not built | samples/make_lib/swept_set_R_TT_0p70V_25C.set.leftout (make lib, run M3: 80 unseen widths and loads and the edge 2 % under and over at 21 loads per arc, fresh ngspice) | all on stages with an internal node (AOI21xp5, MAJIxp5, OAI22xp5), most first at a 5 ps edge into the smallest loads: the filtering edge's playback crosses VDD/2 2 % under the edge or not 2 % over it; the OAI22xp5 stages B1 when (!A1 * A2 * !B2) and B2 when (A1 * A2 * !B1) are not built: their AC decks fail every solver fallback (rshunt 1e13, KLU dropped, gear). |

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
| wave-refuse-stage-misses | Waveform SET model for every kind | propagate_set/check_set refusing a cone through a stage whose stage tables miss the stage-table gate (today only the stages the chain proof measured are refused; the 16 R TT stages of leftout-ccsn-make-lib are integrated; other flavours and corners not checked) | samples/make_lib/swept_R_TT_0p70V_25C.leftout |
| wave-reconvergence | Waveform SET model for every kind | several switching inputs (a pulse reaching one gate on two inputs): refused by name | tests/wave.test wave-bad-reconvergent |
| wave-stage-cost | Waveform SET model for every kind | 3-D stage DC decks of 3-5 min; cold propagate_set on chain_mixed_R.v under 3 min on 8 cores | README "SET pulses as waveforms" |
| wave-ccsn-size | Waveform SET model for every kind | `write_lib -ccsn` at the resolution a noise tool reads (about 10 MB per 3-D stage today) | issue text |
| signoff-set-setup | Sign-off on the waveform model | report_set_setup and report_balance on the waveform model; flops as loads; gcd | issue text |

# Unmet figures

One row per figure SWEPT does not meet as asked: the bound asked, the value
measured, where it is measured, and the measured reason.  Every bound widened
in a test is here too.  `.ci/run` prints this list on every run; `make
release` refuses while it holds a row.  Tests read the `measured` column back
and fail when a fresh run no longer agrees with it (within 0.5 of its unit),
so a row cannot go stale silently.

| id | figure | bound | measured | where | measured reason |
|----|--------|-------|----------|-------|-----------------|
| char-offgrid-floor | off-grid delay/transition vs fresh ngspice (worst) | 5 % | 6.05 % (NOR3xp33_SL A cell_fall, slew 226 ps, load 0.51 fF: table 6.26 ps, ngspice 6.66 ps) | tests/char.test offgrid-1/2 (CI sample, TT) | the delay falls 6.55 -> 0.66 ps between the kit's grid slews 160 and 320 ps, so bilinear interpolation of exact grid values misses by 0.40 ps; a 2 ps against a 0.1 ps time step moves the point by 0.02 ps. The test accepts 0.5 ps absolute where 5 % is under it, for under 1 % of values, none beyond 10 %. |
| set-paper-final | SET chains, the paper's four-region model: final width vs ngspice (worst, chains with a pulse in both) | 10 % | 53.3 % (inv1_l3 R TT rise strike out: model 16.59 ps vs ngspice 35.48 ps) | tests/set.test set-chains-paper (R, TT; Load3 INVx1 and NAND3/NOR3 chains, 12 cases); full proof reports/chains_summary.txt (432 cases): 95 of 235 over 10 %, worst 66.8 % | at 7 nm a pulse of 2-4 tp passes a stage changed only by dt (INVx1: 30 ps in, 30.9 ps out, tp 5 ps), while region 3, (tau^2 - tp^2)/tau + dt, takes tp^2/tau (1-3 ps) off at every stage; region 4's floor, (k+1) tp (1 - e^-tau/tp) + dt >= 1.4 tp, keeps pulses alive that ngspice filters. |
| set-paper-filter | SET chains, the paper's model: stages filtered in ngspice but alive in the model | 0 | 48 stages, 3 of 12 chains end alive in the model only | tests/set.test set-chains-paper; full proof: 1798 stages, 118 of 432 chains | region 4's floor (see set-paper-final): a narrow pulse never shrinks below (k+1) tp (1 - e^-k) + dt in the model. |
| set-wave-stage | SET chains, the waveform model (propagate_set's default): per-stage width vs ngspice along the chain (worst, both widths >= 3 tp) | 10 % | 32.6 % (nn_l1 L SS fall narrow n13: model 34.89 ps, ngspice 51.77 ps) | reports/chains_summary.txt (make set-chains: 432 chains switched on pin A, R/L/SL x TT/SS x nominal/0.5 V); the CI sample (tests/set.test set-chains-waveform: R TT Load3 INVx1 and NAND3/NOR3, 12 cases) meets it: worst 0.3 % | one chain: a narrow (2 tp) 1->0->1 pulse into the NAND3/NOR3 Load1 chain of L at SS hovers at the filtering edge for ten stages (its peak 0.51-0.55 of VDD in the model and in ngspice alike) before it recovers; the model's stages come out 0.03-0.3 ps narrower each (n1-n6), which decides the stage where the pulse recovers (ngspice n7, the model n10) and leaves it 20 ps behind at the end.  Not the tables' resolution: the output axis at 169 instead of 85 core points, or the capacitances at 49 instead of 25, move the end by under 3 ps (ngspice 90.0 ps, the model 72.3 ps); the integration step moves it as much (0.5 % of VDD per step: 69.9 ps, 2 %: 72.3 ps) where it moves the other 431 chains by under 0.07 ps: the chain amplifies whatever differs.  Over the 8,929 stage widths of the 432 chains, 47 differ from ngspice by more than 1 ps; outside this chain 5 stages pass 3 ps, each the last stage of a narrow pulse (3.4-3.8 ps in one, 0 in the other: set-wave-filter). |
| set-wave-near | SET chains, the waveform model: width error near the filtering edge (a width < 3 tp of the net's driver), absolute, along the chain | 3 ps | 15.41 ps (nn_l1 L SS fall narrow n12: model 31.81 ps, ngspice 47.22 ps) | reports/chains_summary.txt; the CI sample meets it: worst 0.67 ps (the edge models on the same chains: transfer 37.78 ps, paper 55.66 ps stage-local) | as set-wave-stage (the same chain): near the edge a stage's output width moves by 2-3 ps per ps of input width, so 0.1-0.3 ps per stage of the model against ngspice, carried along a pulse that hovers there, grows to 15 ps; the median near the edge over 677 widths is 0.07 ps. |
| set-wave-filter | SET chains, the waveform model: stages filtered in one of the model and ngspice only | 0 | 12 stages (11 alive in the model only, 1 in ngspice only), no chain ends filtered in one only | reports/chains_summary.txt; the CI sample meets it: 0 (the transfer model: 1185 stages, 53 chains; the paper model: 1937 stages, 118 chains) | as set-wave-near: the same marginal pulses; no chain ends filtered in one only. |
| set-wave-final-full | SET chains, the waveform model: final width vs ngspice over the full proof (chains with a pulse in both) | 10 % | 1 of 239 chains over 10 %: 19.7 % (nn_l1 L SS fall narrow out: model 72.3 ps, ngspice 90.0 ps); median 0.1 % | reports/chains_summary.txt (the transfer model: 23 of 239 over 10 %, worst 88.6 %; the paper model: 95 of 235) | as set-wave-near. |
| set-wave-pin-c | SET chains of NAND3xp33/NOR3xp33 switched on pin C (the switching transistor next to the rail, the stack's internal nodes between it and the output), the waveform model: near the filtering edge, absolute | 3 ps | 13.54 ps (nnc_l3 R TT rise wide n18: model 18.45 ps, ngspice 4.90 ps) | tests/set.test set-chains-pin-c (R TT nnc_l3, 6 cases); reports/chains_pinC_summary.txt (144 chains: per stage median 0.6 %, worst 17.8 %; near the edge median 0.63 ps, worst 13.54 ps; final width 2 of 55 over 10 %; no chain ends filtered in one only, 10 stages alive in the model only; the transfer model there: 64.21 ps, 6 of 55, 24 chains); SL at FF (reports/chains_SL_FF_summary.txt, 16 chains): per stage worst 12.7 % and 1 of 8 final widths over 10 % (both nnc_l1 SL FF rise wide out, pin C), near the edge worst 1.12 ps, no chain filtered in one only; on its pin-A chains one stage where ngspice keeps a 1.5 ps runt the model filters; the edge models run to the end there now (transfer: 3 of 8 over 10 %, 1 chain filtered in one only) | the stack has two internal nodes between the switching transistor and the output and the model carries one (the switching transistor's own, 3-D tables); the other settles with the terminals.  Per stage the model keeps the pulse 0.3-0.5 ps wider than ngspice (nnc_l3 R TT, 60 ps in: +0.11, +0.41, +0.64, +1.06, +1.56 ps at n1-n5), and an attenuating chain carries that to the filtering edge (+3.7 ps at n6).  Not the tables: 85 x 65 x 85 points instead of 43 x 49 x 43 change the widths by under 0.1 ps, capacitance tables of 9 or 25 points per axis by under 0.5 ps; not the integration: a 5 times smaller voltage step and time step give the same widths to 0.01 ps.  The other node as the state fails (it overshoots to 1.5 VDD); both as states need 4-D tables. |
| set-wave-pin-c-stage | the same chains (NAND3xp33/NOR3xp33 switched on pin C), the waveform model: per-stage width vs ngspice (worst, both widths >= 3 tp) | 10 % | 14.1 % (nnc_l3 R TT rise wide n16: model 39.11 ps, ngspice 34.30 ps) | tests/set.test set-chains-pin-c; reports/chains_pinC_summary.txt: median 0.6 %, worst 17.8 % (nnc_l3 SL TT_lv rise wide out) | as set-wave-pin-c: the stage keeps the pulse 0.3-0.5 ps wider than ngspice at every NAND3/NOR3 on C, which an attenuating chain adds up (the widths here fall from 60-100 ps to 30-40 ps over 16-20 stages). |
| set-strike-receiver | a gate reading a struck node, the waveform model: its output width vs fresh ngspice of the struck node and its readers (worst, widths >= 3 tp) | 5 % | 7.6 % (so6 held low, 10 qcrit = 24.1 fC: NOR3xp33 reading the struck NOR3xp33 on A, model 103.31 ps, ngspice 96.00 ps) | tests/wave.test wave-strikes (R TT: INVx1, NAND3xp33 and NOR3xp33 struck, read by 1, 3 and 6 gates, held high and low, 1.1 / 3 / 10 qcrit: 174 widths); reports/strikes.txt (R at TT and TT 0.5 V, 1.1-10 qcrit, 950 widths: worst 7.62 % at TT, the same reader at 10 qcrit, 0.52 % at 0.5 V; up to 7 qcrit every width within 2 ps of ngspice but one reader's runt at its filtering edge (set-strike-near), no pulse in one only) | at 10 qcrit the node is driven to 2.95 V (+2.25 V past the rail) and a NOR3xp33 reads it on A: its PMOS stack's inner nodes above A, quasi-static in the 2-D stage, are kicked past VDD through the gate coupling; the INVx1 and NAND3xp33 readers of the same node are within 0.7 ps.  Carrying the inner node next to A as a state (3-D, tried) moves that reader to -5.69 ps and the node itself from -0.67 to -2.18 ps: one state is not enough, two need 4-D tables.  The struck node itself (widths at 1.1-10 qcrit) and the critical charge (model vs search, 18 cases: 0.32 %) are within their bounds; the edge models' strike tables with receiver corrections gave 24.8 % here (tests/set.test prints it). |
| set-strike-near | a gate reading a struck node, the waveform model: its output width near its filtering edge (a width < 3 tp), absolute | 3 ps | 5.75 ps (0.5 V, so6 held high, 1.5 qcrit = 1.36 fC: a NAND3xp33 reader's runt, model 1.14 ps, ngspice 6.88 ps) | reports/strikes.txt (R at TT 0.5 V; at TT worst 0.67 ps, and tests/wave.test wave-strikes (TT) within 3 ps) | the reader sits at its filtering edge: its output width moves by several ps per ps of input there, so the model's integration step alone moves it (0.5 % of VDD per step: 4.60 ps, 2 %: 1.14 ps, against ngspice's 6.88 ps) while every other of the 464 widths at 0.5 V stays within 1.1 ps. |
| set-strike-tables-sl-ff | the edge models' strike-width tables of NAND3xp33 and NOR3xp33 in SL at FF, 1.1-10 qcrit | every deck runs | 16 of 512 decks (7-10 qcrit, 26-82 fC) fail every solver fallback ("Timestep too small" at the stack's inner node) | char_run -what set -corners FF on SL NAND3xp33/NOR3xp33; reports/chains_SL_FF_summary.txt runs the SL FF chains on trapezoids only | measured with BSIM-CMG alone: once the struck output is driven 3-5 V past the rail, the transistors' capacitance at the stack's inner node turns negative (M3+M4 of NOR3xp33: +0.024 fF at Y = 3.0 V, -0.021 fF at 3.85 V, -0.042 fF at 4.2 V) and cancels the node's 0.0345 fF extracted capacitance near Y = 4 V; the integrator then sends the node to -26 V (trapezoidal) or stalls (gear).  About 750 option sets were tried: those that pass (cshunt, gear with maxord=1) either fail at a 4x smaller step or change the widths by 45-59 % on decks that pass without them, so none is a solver setting.  A trapezoid site characterises no strike table now; the waveform model needs none (its strikes: set-strike-receiver). |
| balance-rank | report_balance: ranking by dt (absolute) against ngspice's broadening per stage on 20-stage fanout-3 chains (R, TT), top three and bottom three in the same order | same order | 2 of 6 places differ: 3rd (NOR3xp33 by the tables, OAI22xp5 in ngspice: 4.33 vs 4.58 ps per stage) and 3rd from last (NAND3xp33 vs NAND2xp5: 1.15 vs 0.74 ps) | reports/balance_check.txt (scripts/balance.tcl) | the tables' per-stage broadening (each edge carried with its own slew) differs from ngspice by up to 0.8 ps per stage (NOR3xp33 5.14 vs 4.33, NAND2xp5 1.41 vs 0.74), more than the gaps between neighbours in ngspice (0.25 ps between OAI22xp5 and NOR3xp33; 0.14-0.41 ps among NAND2xp5, BUFx2 and NAND3xp33). Ranked by dt at the operating point alone (mean slew for both edges) the error is 6x larger (NOR3xp33 -11.9 vs -4.3 ps), because a slow output edge comes back as the next stage's slow input edge. |
| flop-setup-relative | DFFHQNx1 setup_rising vs the shipped SEQ tables: median error in % of max(abs(shipped), 1 ps) | 10 % (median, per table kind) | 16.56 % (CI subset: R, TT, D/CLK slews 5-20 ps, 18 points; 0.73 ps absolute) | tests/seq.test seq-accuracy-setup-relative; full grids (reports/flop_accuracy.txt, R/L/SL, 294 points per corner): TT 16.7 %, FF 22.1 %, SS 15.7 % (1.63, 1.59, 2.11 ps) | the values cross zero (-47 .. +52 ps, many within 5 ps of 0), so 1-2 ps of scatter is 10-30 % of them; the tests bound the median at 3 ps absolute instead.  The criterion is not the cause: SWEPT's 10 % clock-to-output push-out gives a signed median of -0.19 / -0.77 ps (D rise / fall, R TT full grid) against the shipped tables, 5 % gives +1.38 / +5.69 ps and 20 % gives -1.50 / -3.45 ps, so 10 % is the closest of the three and the residual is scatter, not bias.  The kit's driver waveform instead of ramps moves setup by under 0.5 ps (reports/flop_waveform.txt). |
| flop-hold-relative | DFFHQNx1 hold_rising vs the shipped SEQ tables: median error in % of max(abs(shipped), 1 ps) | 10 % (median, per table kind) | 15.89 % (CI subset: R, TT, 18 points; 0.70 ps absolute) | tests/seq.test seq-accuracy-hold-relative; full grids: TT 22.8 %, FF 23.8 %, SS 17.0 % (2.05, 1.88, 2.00 ps) | as flop-setup-relative: hold of a rising D lies within a few ps of zero on most of the grid (shipped -32 .. +6 ps), where a 2 ps difference is over 100 %; push-out 10 % gives signed medians -1.13 / +0.02 ps (D rise / fall), 5 % -0.76 / +3.92, 20 % -1.45 / -1.76. |
| flop-lowvdd-coverage | DFFHQNx1 at the reduced supply: every flavour and corner characterised and checked against fresh ngspice | 9 of 9 (R/L/SL x TT/FF/SS at 0.5 V) | 7 of 9 (R, L and SL at TT and FF, R at SS, 0.5 V: off-grid worst -1.04 / -0.94 / -1.05 / -1.11 / -1.04 / -1.14 / -1.10 %, register paths within 7.4 %) | reports/flop_0p50V.txt (scripts/flop_lowv.tcl, make flop-lowv FLAVOUR= CORNER=; make libs-all SWEPT_FLOPS=1 writes all nine, SS_lv unchecked) | time, not a failed check: a 0.5 V flop needs about 5,800-6,000 decks (L FF_lv 66.5 min cold at 3 processes, SL TT_lv 63.8 min at 3, SL FF_lv 45.2 min at 4; R TT_lv re-run cold here 59.8 min at 3 with the same figures); SS at 0.5 V is slower again (R SS_lv: 5,969 decks, 71.7 min at 3 processes); L and SL at SS_lv are not run yet. |

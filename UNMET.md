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
| set-transfer-stage | SET chains, SWEPT's transfer model: per-stage width vs ngspice along the chain (worst, both widths >= 3 tp) | 10 % | 18.2 % (nn_l3 R TT fall narrow n2: model 38.70 ps, ngspice 32.73 ps) | tests/set.test set-chains-transfer; full proof: median 2.1 %, worst 125.6 % (nn_l1 L SS fall narrow n9) | errors of earlier stages carry along the chain.  Fed the pulse ngspice measured at its input, each stage is within 10 % (CI sample worst 7.9 %, median 0.6 %; full proof median 0.4 %, worst 14.6 % on the stage right after a strike, see set-transfer-strike). A pulse started at 2 tp reaches the next stages with less than full swing; the tables are measured with full-swing trapezoids, so the model keeps broadening a pulse that ngspice first holds, then filters (same chain: 30 -> 29 -> 32.7 -> 29.9 -> 31.4 -> 20.3 -> 0 ps). Wide pulses and strikes: median 1.8 %. |
| set-transfer-near | SET chains, SWEPT's transfer model: width error near the filtering edge (a width < 3 tp), absolute, along the chain | 3 ps | 37.78 ps (nn_l3 R TT fall narrow n5) | tests/set.test set-chains-transfer; full proof worst 68.70 ps | as set-transfer-stage: the error grows along a chain once the model misses the amplitude loss.  3 ps is the target from the transfer slope near the edge (about 2) times the leading-edge delay error of the tables in a chain (about 1 ps, measured on the INVx1 and NAND3/NOR3 chains). |
| set-transfer-local-near | the same, stage-local (each stage fed the pulse ngspice measured at its input) | 3 ps | 16.49 ps (nn_l3 R TT fall narrow n5: 31.40 ps in, model 36.83 ps, ngspice 20.35 ps) | tests/set.test set-chains-local; full proof: median 1.66 ps, worst 37.94 ps | the input there is a partial-swing pulse (it crossed VDD/2 for 31.4 ps and turned at 0.90 of the swing); the transfer tables are indexed by width and edge only, measured on full-swing (or same-slope triangular) pulses.  A table indexed by the peak as well would not close it: NAND3xp33 A fed a trapezoid of the same 31.4 ps, clipped at 0.90 of the swing (edges 9.3 or 21.9 ps, the chain's 3-receiver load) gives 27.8-30.3 ps where the chain's rounded pulse of that width and peak gives 20.35 ps (full swing: 30.1-33.8 ps; clipped at 0.8: 21.3-22.4 ps); the shape between the crossings matters, which no (width, edge, peak) index describes. |
| set-transfer-filter | SET chains, SWEPT's transfer model: stages filtered in ngspice but alive in the model | 0 | 39 stages, 2 of 12 chains end alive in the model only | tests/set.test set-chains-transfer; full proof: 1179 stages, 53 of 432 chains (45 of them the narrow stimuli) | as set-transfer-stage (the narrow stimuli: 2 tp at the input). |
| set-transfer-final-full | SET chains, SWEPT's transfer model: final width vs ngspice over the full proof (chains with a pulse in both) | 10 % | 23 of 239 chains over 10 %, worst 88.5 % (inv4_l3 SL SS_lv rise strike out: model 26.4 ps, ngspice 14.0 ps) | reports/chains_summary.txt (make set-chains: R/L/SL x TT/SS x 0.7/0.63/0.5 V, 432 cases); by stimulus: wide trapezoids 4 of 120 over (median 2.1 %, worst 17.9 %), strikes 11 of 111 (median 3.9 %; before the receiver corrections 38 of 107, median 7.0 %), narrow 8 of 8 | two kinds of chain remain.  Attenuating Load3 inverter chains near the filtering edge (6 of the 11 strikes, L and SL at TT 0.5 V and SS, rise at n1): ngspice shrinks the pulse to 14-23 ps with partial swing, the tables (indexed by width and edge, measured with full-swing or same-slope triangular pulses) keep it at 26-29 ps, as in set-transfer-stage.  Broadening and attenuating Load3 chains of R at 0.5 V (the other 5 strikes, the 4 wide ones): the tables' width change per stage is 23 % short of ngspice's (inv1_l3 R TT_lv: +1.81 against +2.34 ps per stage after a strike, -1.81 against -2.37 ps for the wide pulse of the other polarity), 20 stages add it up (0.5 ps a stage on pulses of 80-120 ps: within the stage-local median of 0.4 %; reading the delay tables by monotone cubic instead of bilinear interpolation changed nothing: R wide chains median 1.3 -> 1.2 %, worst 17.9 -> 18.3 %, and neither did the receivers' full capacitance for the output transitions); the first two stages after a strike add 4-7 ps more (strike table at the receivers' smaller capacitance: 59.0 against 61.9 ps; first stage +12.3 against +16.9 ps). |
| set-strike-receiver | a gate reading a struck node: its output width from the strike tables with the receiver-equivalent corrections vs fresh strike decks with that gate, at charges, node loads and its own loads the tables never saw (worst) | 5 % | 24.8 % (BUFx2 reading INVx1 struck up from low, node 3.0 fF, 18.5 fC = 6 qcrit, BUFx2 at 1.1 fF: tables 85.71 ps, ngspice 68.68 ps); INVx1 18.8 %, NOR3xp33 19.9 % | tests/set.test set-strike-receiver-* (R, TT: INVx1, NAND3xp33 and NOR3xp33 struck, 60 widths per receiver): over 5 % 7 (INVx1), 20 (NOR3xp33), 42 (BUFx2) of 60; medians 1.0, 2.3 and 7.3 % against 6.6, 5.8 and 9.8 % without the corrections | the corrections are fitted on one reference inverter at two loads and interpolated between grid charges.  At 5-7 qcrit the node is driven volts past the rail (INVx1 R TT, 5 qcrit on 0.6 fF: 3.5 V); a receiver's output is then kicked through its gate-drain capacitance and its first crossing moves by 10-25 ps between neighbouring grid charges, so the fit does not interpolate there (INVx1's 7 points over 5 % are all at 4-6 qcrit on 0.9-3 fF nodes struck up from low).  NOR3xp33 reads with one transistor of a three-high pull-up, BUFx2 with a small inner inverter: the reference's overdrive is not theirs (only its tail correction is applied to them, by logic::drives_alone).  Fitting each receiver kind in the same deck is the next step; tried on R TT, 10 of 896 decks with six receiver kinds on a struck node did not converge with any solver fallback. |
| balance-rank | report_balance: ranking by dt (absolute) against ngspice's broadening per stage on 20-stage fanout-3 chains (R, TT), top three and bottom three in the same order | same order | 2 of 6 places differ: 3rd (NOR3xp33 by the tables, OAI22xp5 in ngspice: 4.33 vs 4.58 ps per stage) and 3rd from last (NAND3xp33 vs NAND2xp5: 1.15 vs 0.74 ps) | reports/balance_check.txt (scripts/balance.tcl) | the tables' per-stage broadening (each edge carried with its own slew) differs from ngspice by up to 0.8 ps per stage (NOR3xp33 5.14 vs 4.33, NAND2xp5 1.41 vs 0.74), more than the gaps between neighbours in ngspice (0.25 ps between OAI22xp5 and NOR3xp33; 0.14-0.41 ps among NAND2xp5, BUFx2 and NAND3xp33). Ranked by dt at the operating point alone (mean slew for both edges) the error is 6x larger (NOR3xp33 -11.9 vs -4.3 ps), because a slow output edge comes back as the next stage's slow input edge. |
| flop-setup-relative | DFFHQNx1 setup_rising vs the shipped SEQ tables: median error in % of max(abs(shipped), 1 ps) | 10 % (median, per table kind) | 16.56 % (CI subset: R, TT, D/CLK slews 5-20 ps, 18 points; 0.73 ps absolute) | tests/seq.test seq-accuracy-setup-relative; full grids (reports/flop_accuracy.txt, R/L/SL, 294 points per corner): TT 16.7 %, FF 22.1 %, SS 15.7 % (1.63, 1.59, 2.11 ps) | the values cross zero (-47 .. +52 ps, many within 5 ps of 0), so 1-2 ps of scatter is 10-30 % of them; the tests bound the median at 3 ps absolute instead.  The criterion is not the cause: SWEPT's 10 % clock-to-output push-out gives a signed median of -0.19 / -0.77 ps (D rise / fall, R TT full grid) against the shipped tables, 5 % gives +1.38 / +5.69 ps and 20 % gives -1.50 / -3.45 ps, so 10 % is the closest of the three and the residual is scatter, not bias.  The kit's driver waveform instead of ramps moves setup by under 0.5 ps (reports/flop_waveform.txt). |
| flop-hold-relative | DFFHQNx1 hold_rising vs the shipped SEQ tables: median error in % of max(abs(shipped), 1 ps) | 10 % (median, per table kind) | 15.89 % (CI subset: R, TT, 18 points; 0.70 ps absolute) | tests/seq.test seq-accuracy-hold-relative; full grids: TT 22.8 %, FF 23.8 %, SS 17.0 % (2.05, 1.88, 2.00 ps) | as flop-setup-relative: hold of a rising D lies within a few ps of zero on most of the grid (shipped -32 .. +6 ps), where a 2 ps difference is over 100 %; push-out 10 % gives signed medians -1.13 / +0.02 ps (D rise / fall), 5 % -0.76 / +3.92, 20 % -1.45 / -1.76. |
| flop-lowvdd-coverage | DFFHQNx1 at the reduced supply: every flavour and corner characterised and checked against fresh ngspice | 9 of 9 (R/L/SL x TT/FF/SS at 0.5 V) | 7 of 9 (R, L and SL at TT and FF, R at SS, 0.5 V: off-grid worst -1.04 / -0.94 / -1.05 / -1.11 / -1.04 / -1.14 / -1.10 %, register paths within 7.4 %) | reports/flop_0p50V.txt (scripts/flop_lowv.tcl, make flop-lowv FLAVOUR= CORNER=; make libs-all SWEPT_FLOPS=1 writes all nine, SS_lv unchecked) | time, not a failed check: a 0.5 V flop needs about 5,800-6,000 decks (L FF_lv 66.5 min cold at 3 processes, SL TT_lv 63.8 min at 3, SL FF_lv 45.2 min at 4; R TT_lv re-run cold here 59.8 min at 3 with the same figures); SS at 0.5 V is slower again (R SS_lv: 5,969 decks, 71.7 min at 3 processes); L and SL at SS_lv are not run yet. |

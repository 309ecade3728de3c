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
| set-paper-final | SET chains, the paper's four-region model: final width vs ngspice (worst, chains with a pulse in both) | 10 % | 53.3 % (inv1_l3 R TT rise strike out: model 20.6 ps vs ngspice 44.1 ps) | tests/set.test set-chains-paper (R, TT; Load3 INVx1 and NAND3/NOR3 chains) | at 7 nm a pulse of 2-4 tp passes a stage with its width changed only by dt (INVx1: 30 ps in, 30.9 ps out, tp 5 ps), while region 3, (tau^2 - tp^2)/tau + dt, takes tp^2/tau (1-3 ps) off at every stage; region 4's floor, (k+1) tp (1 - e^-tau/tp) + dt >= 1.4 tp, keeps pulses alive that ngspice filters. |
| set-paper-filter | SET chains, the paper's model: stages filtered in ngspice but alive in the model | 0 | 48 stages, 3 of 12 chains end alive in the model only | tests/set.test set-chains-paper | region 4's floor (see set-paper-final): a narrow pulse never shrinks below (k+1) tp (1 - e^-k) + dt in the model. |
| set-transfer-stage | SET chains, SWEPT's transfer model: per-stage width vs ngspice (worst, both widths >= 3 tp) | 10 % | 18.3 % (nn_l3 R TT fall narrow n2: model 38.70 ps, ngspice 32.72 ps) | tests/set.test set-chains-transfer | a pulse started at 2 tp reaches the next stage with less than full swing; the transfer tables are measured with full-swing trapezoids into a capacitor, so the model keeps broadening a pulse that ngspice first holds, then filters (same chain: 30 -> 29 -> 32.7 -> 29.9 -> 31.4 -> 20.3 -> 0 ps in ngspice). Wide pulses and strikes: median 1.8 %. |
| set-transfer-near | SET chains, SWEPT's transfer model: width error near the filtering edge (a width < 3 tp), absolute | 3 ps | 37.83 ps (nn_l3 R TT fall narrow n5) | tests/set.test set-chains-transfer | as set-transfer-stage: the errors grow along a chain once the model misses the amplitude loss; 3 ps is the target from the transfer slope near the edge (about 2) times the leading-edge delay error of the tables in a chain (about 1 ps, measured on the INVx1 and NAND3/NOR3 chains). |
| set-transfer-filter | SET chains, SWEPT's transfer model: stages filtered in ngspice but alive in the model | 0 | 39 stages, 2 of 12 chains end alive in the model only | tests/set.test set-chains-transfer | as set-transfer-stage (the narrow stimuli: 2 tp at the input). |

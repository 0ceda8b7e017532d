# Glitch widths: inv_1 over the full tt grid

`glitch_inv_1_tt.csv`, written by `utflip glitch inv_1 --out DIR --holdout --jobs 2` on commit 79d13b5
(the defaults: 0.7-1.5 V in 0.1 V steps, -50, 0, 27, 125 and 200 C, tt, the extracted layout;
1825 rows; 27.3 min on 2 workers beside other runs: the table 18.4 min, the holdout with its
refinement 8.9 min): inv_1's output high (A=0) struck 1to0 at its nfet's drain and its output low
(A=1) struck 0to1 at its pfet's, with the Qcrit tables' pulse (tau 50 ps and 164 ps) at nine
charges from 1 to 100 fC, at the threshold charge where the output first reaches half the supply
(bisected to 1 %, status `threshold`) and at refine rows above it where the width bends (status
`refine`); the load is the pin inv_1 drives in the project's design (`utflip drivers`: dfrtp_2's D,
its own transistor netlist). Widths at half the supply in ps, peaks in V (past the rails where the
junctions clamp), `no_glitch` where the output never reaches half the supply. Rows at -50 and 200 C
are marked `extrapolated` (the models' stated range is -40 to 125 C).

The threshold charge against the supply, 27 C (fC):

| V | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 | 1.3 | 1.4 | 1.5 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1to0 (output high) | 0.835 | 1.13 | 1.79 | 3.13 | 5.23 | 7.99 | 11.3 | 15.1 | 19.3 |
| 0to1 (output low) | 1.25 | 2.76 | 6.10 | 11.3 | 17.8 | 25.0 | 32.8 | 41.0 | 49.6 |

At 0.7 V it rises with temperature (1to0: 0.75 fC at -50 C, 0.835 at 27 C, 2.69 at 200 C).

`--holdout` read the table between its rows (linear in log Q) at the geometric midpoints of
neighbouring glitching rows against direct ngspice before the file was written:
`glitch_holdout cell=inv_1 points=1352 below_floor=7 unjudged=0 left_out=0 mended=15
refine_rows=17 rounds=3 worst_err_pct=4.95 ok=yes` (at 0.9 V, 0 C, 1to0, 1.408 fC: 47.7 ps read,
50.19 ps ngspice); the command exited 0. Nothing was left out. The 1808 rows the table had before
the check are those of the sample written without `--holdout` on ff78f38, row for row; 15 strikes
missed at first, each in the interval next to its threshold, where the width rises steeply (on
ff78f38 the same 1808 rows read 17.6 % off at worst, at 1.2 V, 0 C, 1to0, 6.87 fC), and the missed
midpoints' ngspice runs became the 17 refine rows below (14 strikes mended in one round, 0.9 V,
27 C, 1to0 in three, the most allowed); the midpoints the final check compared are
between these rows, at charges no row was run at.

| V | C | direction | refine rows the check added (fC) |
|---|---:|---|---|
| 0.7 | 125 | 0to1 | 1.850 |
| 0.8 | -50 | 0to1 | 1.801 |
| 0.8 | 0 | 0to1 | 2.418 |
| 0.8 | 200 | 1to0 | 4.113 |
| 0.8 | 200 | 0to1 | 4.538 |
| 0.9 | -50 | 1to0 | 1.059 |
| 0.9 | 0 | 1to0 | 1.409 |
| 0.9 | 27 | 1to0 | 1.796, 1.797, 1.801 |
| 0.9 | 125 | 0to1 | 7.379 |
| 1.0 | 200 | 0to1 | 12.55 |
| 1.1 | 0 | 1to0 | 4.262 |
| 1.1 | 200 | 1to0 | 10.97 |
| 1.2 | 0 | 1to0 | 6.870 |
| 1.2 | 125 | 1to0 | 11.68 |
| 1.3 | 27 | 0to1 | 32.89 |

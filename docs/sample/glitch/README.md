# Glitch widths: inv_1 over the full tt grid

`glitch_inv_1_tt.csv`, written by `utflip glitch inv_1 --out DIR --jobs 2` (the defaults: 0.7-1.5 V in
0.1 V steps, -50, 0, 27, 125 and 200 C, tt, the extracted layout; 12 min on 2 workers, then the
holdout 8 min): inv_1's output high (A=0) struck 1to0 at its nfet's drain and its output low (A=1)
struck 0to1 at its pfet's, with the Qcrit tables' pulse (tau 50 ps and 164 ps) at nine charges
from 1 to 100 fC, at the threshold charge where the output first reaches half the supply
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

`utflip glitch inv_1 --holdout` reads the table between its rows (linear in log Q) at 1341
geometric midpoints with widths above 20 ps against direct ngspice: worst 17.6 % (1.2 V, 0 C, 1to0,
6.87 fC: 19.7 ps read, 23.9 ps ngspice), every miss in the interval next to the threshold, where
the width rises like the square root of the excess charge (UNMET.md U14).

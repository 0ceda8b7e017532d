# Liberty spine: dfxtp_1, inv_1, buf_1, nand2_1 at two operating points

Written by this project's ngspice runs on Magic's extracted layout (nothing taken from the kit's
Liberty, which stops at 1.28 V); the libraries and check reports by the code at 248aa15 (the
pulse-width tables built by measuring, pulseindex.py), the kit comparison at 046875e:

| file | command | made in |
|---|---|---|
| `utflip_sky130_fd_sc_hd__tt_027C_0v80.lib` | `utflip liberty --vdd 0.8 --temp 27 --out DIR --jobs 2` | 9.5 min into an empty cache, pinned to 2 cores beside other runs |
| `utflip_sky130_fd_sc_hd__tt_025C_1v80.lib` | `utflip liberty --vdd 1.8 --temp 25 --out DIR --jobs 2` | 7.0 min into an empty cache, pinned to 2 cores beside other runs |
| `check_report_tt_027C_0v80.md`, `check_report_tt_025C_1v80.md` | `utflip libcheck LIB --report FILE.md --jobs 2` | 2.8 min at 1.8 V on 2 cores, 6.2 min at 0.8 V |
| `kit_comparison.md` | `utflip libkit --report FILE.md --jobs 2` | 046875e; 4.1 min on 2 cores |

Index ranges fitted to each point as the kit fits its own (grid.py): input transitions from half the
fastest self-driven output transition up to 150 times that (the kit's 0.01-1.5 ns), so 0.093-13.9 ns
at 0.8 V and 0.004-0.606 ns at 1.8 V; each cell's loads from 0.5 fF up to where its slower output,
driven at the largest transition, is as slow as that transition (its max_capacitance: inv_1
8.85 fF at 0.8 V, 55.9 fF at 1.8 V; the kit's inv_1 at 1.8 V 181 fF over 0.01-1.5 ns). 7 index
points per axis chosen per arc among a grid pre-sweep (17 x 17 for the gates, 9 x 9 for dfxtp_1's
CLK->Q; every pair run; a bicubic model between its points, the worst bilinear error minimised over
both axes in turn), the tables the pre-sweep's own runs; min_pulse_width over the CLK transition,
each point the larger width over capturing 1 and 0, built by measuring: from the ends and middle of
a five-point pre-sweep, segments split at their log-midpoints until the table's straight lines are
within 2 % of every width measured inside them (1.8 V: 7 points high, 6 low; 0.8 V: 5 high, 3
low; three points chosen on a model missed direct ngspice by up to 9.5 % at 1.0 V, issue 39);
the smallest Qcrit per direction of dfxtp_1 at the point as `utflip_qcrit_min_1to0_fc` and
`utflip_qcrit_min_0to1_fc` (fC).

Left out of both libraries (utflip/liberty/leftout.py), each because its model misses an accuracy
gate, and named on UNMET.md with the measured miss: dfxtp_1's setup_rising and hold_rising tables
(U26: the 3x3 tables were 11-31 % off direct ngspice between their index points at f160531, and on
a 9 x 9 grid of constraint searches at 1.8 V no choice of middle points brought all four under
15 %) and every cell's leakage (U39: 71.6 % median against the kit's tables at f160531, the kit's
pfets leaking more than its netlist's pfet_01v8_hvt does here). On the plain netlist dfxtp_1 is
left out (U2). With no setup table, STA reports the paths to a register's D as unconstrained
arrivals (utflip/flow/sta_path.tcl).

What the check reports show: OpenSTA reads both with no error and no warning, Yosys maps
`tests/cases/liberty_spine.v` onto 13 dfxtp_1, 18 inv_1 and 24 nand2_1, and STA's arrival at the
capture D of the longest reg-to-reg path is within 4.8 % (1.8 V) and 8.6 % (0.8 V) of ngspice on
the mapped netlist (bound 10 %). Against direct ngspice at points no step of the flow saw (in every
index segment 0.35 or 0.65 of the way in log, whichever lies farther from the points the flow saw;
none an index point, a pre-sweep point or a sample the index choice scored its model at; the reports
list them; on the pulse-width axis the segments' log-midpoints, which the refinement measured, are
among the points kept away from), every entry type written meets the 5 % bound: worst 3.88 % at
1.8 V (rise_transition; the pulse widths 1.20 % high, 0.88 % low), 2.83 % at 0.8 V (the pulse widths
1.30 %, 0.01 %).

`kit_comparison.md` (`utflip libkit --report FILE.md`): our ngspice measurements at the kit's own
index points of its tt_025C_1v80 tables, per entry type written and per cell, on both netlists. On
the extracted layout the falls, dfxtp_1's CLK->Q delays, the pulse widths and the pin capacitances
lie within 10 % (medians); the single-stage pull-ups are 12-30 % slower than the kit's (per type
16.2 % cell_rise, 15.7 % rise_transition: within the project's class bound of 20 % for the rising
outputs on the extracted layout, whose measured reason is in utflip/spec.py).

The checks can fail: `python3 faults/run.py liberty` (faults/README.md) applies seven faults as
patches to a temporary copy of the project (rise and fall swapped, ps under ns, positive_unate on
inv_1, inv_1's nfet length doubled, falling_edge on the flop, the keeper of the flop's smallest
1to0 Qcrit with its length doubled, `capacitance` written as the smaller of rise and fall), runs
the faulted code there (a library, or for the keeper the one Qcrit search it needs) and judges its
output on the fault's arc by the comparison a clean library passes there.

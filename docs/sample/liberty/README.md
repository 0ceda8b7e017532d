# Liberty spine: dfxtp_1, inv_1, buf_1, nand2_1 at two operating points

Written by this project's ngspice runs on Magic's extracted layout (nothing taken from the kit's
Liberty, which stops at 1.28 V):

| file | command | made in |
|---|---|---|
| `utflip_sky130_fd_sc_hd__tt_027C_0v80.lib` | `utflip liberty --vdd 0.8 --temp 27 --out DIR --jobs 3` | 26.1 min into an empty cache, 3 workers beside other runs (4085 transients; `benchmarks/liberty_cost.py`) |
| `utflip_sky130_fd_sc_hd__tt_025C_1v80.lib` | `utflip liberty --vdd 1.8 --temp 25 --out DIR --jobs 3` | 22.5 min into an empty cache, 3 workers beside other runs (3617 transients) |
| `check_report_tt_027C_0v80.md`, `check_report_tt_025C_1v80.md` | `utflip libcheck LIB --report FILE.md --jobs 4` | 9.1 min and 8.3 min, 4 workers |

Index ranges fitted to each point as the kit fits its own (grid.py): input transitions from half the
fastest self-driven output transition up to 150 times that (the kit's 0.01-1.5 ns), so 0.093-13.9 ns
at 0.8 V and 0.004-0.606 ns at 1.8 V; each cell's loads from 0.5 fF up to where its slower output,
driven at the largest transition, is as slow as that transition (its max_capacitance: inv_1
8.85 fF at 0.8 V, 55.9 fF at 1.8 V; the kit's inv_1 at 1.8 V 181 fF over 0.01-1.5 ns). 7 index
points per axis chosen per arc among a 17 x 17 pre-sweep (every pair run; a bicubic model between
its points, the worst bilinear error minimised over both axes in turn), the tables the pre-sweep's
own runs; 3x3 constraint tables; min_pulse_width over the CLK transition with its middle point at
the bend where the flop's own width meets the width the CLK ramps allow; leakage per state
converged in gmin; the smallest Qcrit per direction of dfxtp_1 at the point as
`utflip_qcrit_min_1to0_fc` and `utflip_qcrit_min_0to1_fc` (fC).

What the check reports show: OpenSTA reads both with no error and no warning, Yosys maps
`tests/cases/liberty_spine.v` onto 13 dfxtp_1, 18 inv_1 and 24 nand2_1, and STA's arrival at the
capture D of the longest reg-to-reg path is within 4.7 % (1.8 V) and 8.6 % (0.8 V) of ngspice on
the mapped netlist (bound 10 %). Against direct ngspice at every off-grid midpoint, every delay
and transition table (worst 4.35 % at 1.8 V, 3.11 % at 0.8 V), the pulse widths, the pin
capacitances and the leakage meet the 5 % bound; the 3x3 setup and hold tables do not (up to
31 % at 1.8 V, 21 % at 0.8 V; UNMET.md U26): on a 9 x 9 grid of constraint searches at 1.8 V no
choice of middle points brings all four under 15 %. The earlier libraries, over 0.093-213 ns at
0.8 V with 7 points chosen from lines of pre-sweeps, missed by up to 11 % on the transition tables
and by up to 790 % on the constraints.

`kit_comparison.md` (`utflip libkit --report FILE.md`): our ngspice measurements at the kit's own
index points of its tt_025C_1v80 tables, per entry type and per cell, on both netlists. On the
extracted layout the falls, dfxtp_1's CLK->Q delays, hold_fall, the pulse widths and the pin
capacitances lie within 10 % (medians); the single-stage pull-ups are 12-30 % slower than the
kit's and the leakage through off pfets up to 3.9 times lower (UNMET.md U39, U40).

The checks can fail: `python3 faults/run.py liberty` (faults/README.md) applies seven faults as
patches to a temporary copy of the project (rise and fall swapped, ps under ns, positive_unate on
inv_1, inv_1's nfet length doubled, falling_edge on the flop, the keeper of the flop's smallest
1to0 Qcrit with its length doubled, `capacitance` written as the smaller of rise and fall), runs
the faulted code there (a library, or for the keeper the one Qcrit search it needs) and judges its
output on the fault's arc by the comparison a clean library passes there.

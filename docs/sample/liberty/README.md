# Liberty spine: dfxtp_1, inv_1, buf_1, nand2_1 at two operating points

Written by this project's ngspice runs on Magic's extracted layout (nothing taken from the kit's
Liberty, which stops at 1.28 V):

| file | command | made in |
|---|---|---|
| `utflip_sky130_fd_sc_hd__tt_027C_0v80.lib` | `utflip liberty --vdd 0.8 --temp 27 --out DIR --jobs 3` | 40 min, 3 workers beside other runs (dfxtp_1 35 min of it); written again with converged phases on that cache in 6.4 min, 4 workers |
| `utflip_sky130_fd_sc_hd__tt_025C_1v80.lib` | `utflip liberty --vdd 1.8 --temp 25 --out DIR --jobs 2` | 30.5 min, 2 workers |
| `check_report_tt_027C_0v80.md`, `check_report_tt_025C_1v80.md` | `utflip libcheck LIB --report FILE.md --jobs 3` | 21 min and 20 min into an empty cache |

Index ranges fitted to each point (input transitions 0.093-213 ns at 0.8 V against 0.004-1.68 ns
at 1.8 V; loads 0.5 fF up to 0.2 pF per um of drive), 7 index points per axis chosen from
pre-sweeps per arc, 3x3 constraint tables, min_pulse_width over the CLK transition, leakage per
state converged in gmin, and the smallest Qcrit per direction of dfxtp_1 at the point as
`utflip_qcrit_min_1to0_fc` and `utflip_qcrit_min_0to1_fc` (fC).

What the check reports show: OpenSTA reads both with no error and no warning, Yosys maps
`tests/cases/liberty_spine.v` onto 13 dfxtp_1, 18 inv_1 and 24 nand2_1, and STA's arrival at the
capture D of the longest reg-to-reg path is within 4.8 % (1.8 V) and 8.1 % (0.8 V) of ngspice on
the mapped netlist (bound 10 %). Against direct ngspice at every off-grid midpoint, leakage and
pin capacitance meet the 5 % bound, the delay and transition tables do not everywhere (up to 8 %
at 1.8 V, 11 % at 0.8 V, at inv_1's slowest inputs) and the constraint and pulse-width tables are
far off: 3 points over the CLK transition range cannot follow them (UNMET.md U26). A phase long
enough for Q to settle is not enough for D's old value to settle in the master at 0.8 V: the
phase doubles until the reference CLK->Q delay moves less than 0.5 % (the first 0.8 V library
had hold_rise +2.44 ns at CLK 0.093 ns, D 0.64 ns against -1.20 ns with the converged phase).

# Liberty check report

Made by `utflip libcheck LIB... --report FILE.md`. Tool checks (OpenSTA reads the library with no error and no warning, Yosys reads and maps the project's design, the STA arrival at the capture D against a transistor-level ngspice run of the mapped netlist, bound 10 %):

```
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: capacitance of 6 input pins = max(rise_capacitance, fall_capacitance)
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: OpenSTA reads it
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: Yosys reads it
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: Yosys maps liberty_spine.v onto 13 dfxtp_1, 18 inv_1, 24 nand2_1
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: STA arrival at _85_/D (rise) 84.51 ns, ngspice 92.46 ns, -8.60 % (_90_ -> _85_/D)
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: STA arrival at _85_/D (fall) 85.16 ns, ngspice 93.2 ns, -8.62 % (_90_ -> _85_/D)
```

## utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: every entry type against direct ngspice at points no step of the flow saw

Worst |error| per entry type (bound 5 %; time values referred to no less than 0.1 of the point's input transition).

| entry type | points | worst % | cell | where | library | ngspice | |
|---|---:|---:|---|---|---:|---:|---|
| cell_rise | 180 | 0.41 | nand2_1 | B->Y at 0.3093 ns, 0.5315 fF | 3.501 ns | 3.487 ns | pass |
| cell_fall | 180 | 1.23 | nand2_1 | A->Y at 9.249 ns, 2.921 fF | 6.541 ns | 6.623 ns | pass |
| rise_transition | 180 | 2.24 | inv_1 | A->Y at 9.249 ns, 0.5324 fF | 2.794 ns | 2.733 ns | pass |
| fall_transition | 180 | 2.83 | inv_1 | A->Y at 2.643 ns, 2.854 fF | 0.5225 ns | 0.5081 ns | pass |
| min_pulse_width_high | 4 | 1.30 | dfxtp_1 | CLK 1.759 ns | 15.09 ns | 14.9 ns | pass |
| min_pulse_width_low | 2 | 0.01 | dfxtp_1 | CLK 0.2226 ns | 33.98 ns | 33.98 ns | pass |
| pin_capacitance | 18 | 0.87 | buf_1 | A (through A->X at 1.248 ns, 2.323 fF) rise | 1.517 fF | 1.53 fF | pass |

### utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: where the entries were checked

The check points: in every segment of a table's index, 0.35 or 0.65 of the way along it in log, whichever lies farther from the points the flow saw before the check (utflip/liberty/offgrid.py): none is an index point, a point of the axis's pre-sweep (17 geometric points over the gates' delay and transition axes, 9 over the CLK->Q axes, 5 over the pulse-width axis) or one of the samples at which the index choice scored its model in the chosen segments, or on the pulse-width axis (built by measuring) the log-midpoint of each segment, which the refinement measured (within 1 % of a pre-sweep step, on the pulse-width axis of the segment where that is shorter, of one: refused). The pin capacitances at 1.1 (or 1.13, 1.16, ...) times the middle of the ranges, the first such point not seen.

| cell | table | index_1 (input or CLK transition) | index_2 (load) |
|---|---|---|---|
| dfxtp_1 | min_pulse_width_high | 0.22264, 1.7589, 4.9439, 9.2486 ns | - |
| dfxtp_1 | min_pulse_width_low | 0.22264, 2.7268 ns | - |
| dfxtp_1 | CLK->Q (cell_rise, cell_fall, rise_transition, fall_transition) | 0.14362, 0.40366, 0.75515, 1.4127, 2.6427, 6.1556 ns | 0.63861, 1.2848, 2.2874, 3.2445, 4.602, 6.5277 fF |
| dfxtp_1 | pin capacitance (through CLK->Q) | 1.2481 ns | 2.2264 fF |
| inv_1 | A->Y (cell_rise, cell_fall, rise_transition, fall_transition) | 0.19953, 1.0329, 1.7316, 2.6427, 4.9439, 9.2486 ns | 0.53244, 0.67851, 1.2495, 2.8543, 4.3529, 7.0059 fF |
| inv_1 | pin capacitance (through A->Y) | 1.2481 ns | 2.3137 fF |
| buf_1 | A->X (cell_rise, cell_fall, rise_transition, fall_transition) | 0.16025, 0.68743, 2.4058, 6.06, 8.2885, 11.337 ns | 0.56718, 1.0184, 1.748, 2.5515, 4.3796, 7.0582 fF |
| buf_1 | pin capacitance (through A->X) | 1.2481 ns | 2.3231 fF |
| nand2_1 | A->Y (cell_rise, cell_fall, rise_transition, fall_transition) | 0.24843, 1.9322, 3.2394, 4.4306, 6.06, 9.2486 ns | 0.53154, 0.63305, 1.0237, 2.9215, 6.1403, 7.313 fF |
| nand2_1 | pin capacitance (through A->Y) | 1.2481 ns | 2.2264 fF |
| nand2_1 | B->Y (cell_rise, cell_fall, rise_transition, fall_transition) | 0.30933, 3.2394, 4.4306, 6.06, 8.2885, 11.337 ns | 0.53154, 0.63305, 0.75395, 1.2192, 3.0787, 5.8267 fF |
| nand2_1 | pin capacitance (through B->Y) | 1.2481 ns | 2.2264 fF |

`libcheck libraries=1 passed`

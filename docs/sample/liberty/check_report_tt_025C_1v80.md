# Liberty check report

Made by `utflip libcheck LIB... --report FILE.md`. Tool checks (OpenSTA reads the library with no error and no warning, Yosys reads and maps the project's design, the STA arrival at the capture D against a transistor-level ngspice run of the mapped netlist, bound 10 %):

```
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: capacitance of 6 input pins = max(rise_capacitance, fall_capacitance)
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: OpenSTA reads it
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: Yosys reads it
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: Yosys maps liberty_spine.v onto 13 dfxtp_1, 18 inv_1, 24 nand2_1
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: STA arrival at _85_/D (rise) 1.001 ns, ngspice 1.051 ns, -4.77 % (_90_ -> _85_/D)
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: STA arrival at _85_/D (fall) 1.002 ns, ngspice 1.051 ns, -4.68 % (_90_ -> _85_/D)
```

## utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: every entry type against direct ngspice at points no step of the flow saw

Worst |error| per entry type (bound 5 %; time values referred to no less than 0.1 of the point's input transition).

| entry type | points | worst % | cell | where | library | ngspice | |
|---|---:|---:|---|---|---:|---:|---|
| cell_rise | 180 | 2.50 | inv_1 | A->Y at 0.09401 ns, 1.65 fF | 0.0692 ns | 0.07097 ns | pass |
| cell_fall | 180 | 3.85 | inv_1 | A->Y at 0.09401 ns, 1.65 fF | 0.03725 ns | 0.03874 ns | pass |
| rise_transition | 180 | 3.88 | inv_1 | A->Y at 0.03674 ns, 0.6814 fF | 0.02355 ns | 0.02267 ns | pass |
| fall_transition | 180 | 3.78 | inv_1 | A->Y at 0.09401 ns, 12.99 fF | 0.06759 ns | 0.06512 ns | pass |
| min_pulse_width_high | 6 | 1.20 | dfxtp_1 | CLK 0.09776 ns | 0.1819 ns | 0.1798 ns | pass |
| min_pulse_width_low | 5 | 0.88 | dfxtp_1 | CLK 0.1412 ns | 0.2791 ns | 0.2766 ns | pass |
| pin_capacitance | 18 | 1.56 | buf_1 | A (through A->X at 0.05442 ns, 5.19 fF) rise | 2.068 fF | 2.101 fF | pass |

### utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: where the entries were checked

The check points: in every segment of a table's index, 0.35 or 0.65 of the way along it in log, whichever lies farther from the points the flow saw before the check (utflip/liberty/offgrid.py): none is an index point, a point of the axis's pre-sweep (17 geometric points over the gates' delay and transition axes, 9 over the CLK->Q axes, 5 over the pulse-width axis) or one of the samples at which the index choice scored its model in the chosen segments, or on the pulse-width axis (built by measuring) the log-midpoint of each segment, which the refinement measured (within 1 % of a pre-sweep step, on the pulse-width axis of the segment where that is shorter, of one: refused). The pin capacitances at 1.1 (or 1.13, 1.16, ...) times the middle of the ranges, the first such point not seen.

| cell | table | index_1 (input or CLK transition) | index_2 (load) |
|---|---|---|---|
| dfxtp_1 | min_pulse_width_high | 0.009708, 0.061597, 0.097762, 0.11433, 0.14125, 0.2684 ns | - |
| dfxtp_1 | min_pulse_width_low | 0.009708, 0.061597, 0.10327, 0.14125, 0.2684 ns | - |
| dfxtp_1 | CLK->Q (cell_rise, cell_fall, rise_transition, fall_transition) | 0.0050294, 0.0094087, 0.017601, 0.051046, 0.21557, 0.40327 ns | 0.75407, 2.4392, 6.4249, 11.555, 20.783, 37.379 fF |
| dfxtp_1 | pin capacitance (through CLK->Q) | 0.054419 ns | 5.7549 fF |
| inv_1 | A->Y (cell_rise, cell_fall, rise_transition, fall_transition) | 0.0062621, 0.017601, 0.036741, 0.094009, 0.21557, 0.40327 ns | 0.68136, 1.6497, 3.6027, 6.496, 12.986, 31.441 fF |
| inv_1 | pin capacitance (through A->Y) | 0.054419 ns | 5.8135 fF |
| buf_1 | A->X (cell_rise, cell_fall, rise_transition, fall_transition) | 0.0069875, 0.029974, 0.084249, 0.15761, 0.29484, 0.49431 ns | 0.55159, 0.73025, 1.1766, 2.7301, 6.9886, 21.469 fF |
| buf_1 | pin capacitance (through A->X) | 0.054419 ns | 5.1902 fF |
| nand2_1 | A->Y (cell_rise, cell_fall, rise_transition, fall_transition) | 0.0077969, 0.032927, 0.061597, 0.11523, 0.21557, 0.40327 ns | 0.75407, 2.2011, 4.7908, 8.6164, 15.497, 30.887 fF |
| nand2_1 | pin capacitance (through A->Y) | 0.054419 ns | 5.7549 fF |
| nand2_1 | B->Y (cell_rise, cell_fall, rise_transition, fall_transition) | 0.0087001, 0.045036, 0.084249, 0.15761, 0.29484, 0.49431 ns | 0.75407, 2.2011, 4.7908, 8.6164, 15.497, 30.887 fF |
| nand2_1 | pin capacitance (through B->Y) | 0.054419 ns | 5.7549 fF |

`libcheck libraries=1 passed`

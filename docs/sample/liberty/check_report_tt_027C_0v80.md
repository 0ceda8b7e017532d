# Liberty check report

Made by `utflip libcheck LIB... --report FILE.md`. Tool checks (OpenSTA reads the library with no error and no warning, Yosys reads and maps the project's design, the STA arrival at the capture D against a transistor-level ngspice run of the mapped netlist, bound 10 %):

```
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: OpenSTA reads it
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: Yosys reads it
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: Yosys maps liberty_spine.v onto 13 dfxtp_1, 18 inv_1, 24 nand2_1
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: STA arrival at _85_ (rise) 85.18 ns, ngspice 92.46 ns, -7.88 % (_90_ -> _85_)
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: STA arrival at _85_ (fall) 85.7 ns, ngspice 93.2 ns, -8.05 % (_90_ -> _85_)
```

## utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: every entry type against direct ngspice off the tables' grid

Worst |error| per entry type (bound 5 %; time values referred to no less than 0.1 of the point's input transition).

| entry type | points | worst % | cell | where | library | ngspice | |
|---|---:|---:|---|---|---:|---:|---|
| cell_rise | 180 | 5.29 | inv_1 | A->Y at 111.9 ns, 1.339 fF | 65.72 ns | 69.39 ns | FAIL |
| cell_fall | 180 | 6.36 | inv_1 | A->Y at 111.9 ns, 1.339 fF | 39.82 ns | 42.52 ns | FAIL |
| rise_transition | 180 | 11.19 | inv_1 | A->Y at 111.9 ns, 12.09 fF | 27.96 ns | 25.15 ns | FAIL |
| fall_transition | 180 | 10.68 | inv_1 | A->Y at 30.79 ns, 81.79 fF | 9.497 ns | 8.581 ns | FAIL |
| setup_rise | 4 | 791.62 | dfxtp_1 | CLK 11.7 ns, D 1.689 ns | 2.55 ns | -0.3687 ns | FAIL |
| setup_fall | 4 | 15.39 | dfxtp_1 | CLK 11.7 ns, D 1.689 ns | 18.26 ns | 15.83 ns | FAIL |
| hold_rise | 4 | 43.78 | dfxtp_1 | CLK 11.7 ns, D 1.689 ns | 2.592 ns | 4.611 ns | FAIL |
| hold_fall | 4 | 25.84 | dfxtp_1 | CLK 11.7 ns, D 1.689 ns | 2.193 ns | 2.957 ns | FAIL |
| min_pulse_width_high | 2 | 41.74 | dfxtp_1 | CLK 11.7 ns | 33.32 ns | 23.51 ns | FAIL |
| min_pulse_width_low | 2 | 53.57 | dfxtp_1 | CLK 11.7 ns | 51.6 ns | 33.6 ns | FAIL |
| pin_capacitance | 12 | 1.13 | dfxtp_1 | CLK rise at 4.889 ns, 8.868 fF | 1.497 fF | 1.514 fF | pass |
| leakage | 20 | 0.06 | nand2_1 | when !A&!B | 0.0077 pW | 0.007705 pW | pass |

`libcheck libraries=1 FAILED`

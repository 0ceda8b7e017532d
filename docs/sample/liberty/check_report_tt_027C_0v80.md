# Liberty check report

Made by `utflip libcheck LIB... --report FILE.md`. Tool checks (OpenSTA reads the library with no error and no warning, Yosys reads and maps the project's design, the STA arrival at the capture D against a transistor-level ngspice run of the mapped netlist, bound 10 %):

```
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: OpenSTA reads it
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: Yosys reads it
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: Yosys maps liberty_spine.v onto 13 dfxtp_1, 18 inv_1, 24 nand2_1
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: STA arrival at _85_ (rise) 84.51 ns, ngspice 92.46 ns, -8.60 % (_90_ -> _85_)
pass utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: STA arrival at _85_ (fall) 85.17 ns, ngspice 93.2 ns, -8.62 % (_90_ -> _85_)
```

## utflip_sky130_fd_sc_hd__tt_027C_0v80.lib: every entry type against direct ngspice off the tables' grid

Worst |error| per entry type (bound 5 %; time values referred to no less than 0.1 of the point's input transition).

| entry type | points | worst % | cell | where | library | ngspice | |
|---|---:|---:|---|---|---:|---:|---|
| cell_rise | 180 | 0.58 | nand2_1 | B->Y at 0.5186 ns, 0.5457 fF | 3.653 ns | 3.632 ns | pass |
| cell_fall | 180 | 1.39 | nand2_1 | A->Y at 10.16 ns, 3.419 fF | 7.165 ns | 7.266 ns | pass |
| rise_transition | 180 | 2.54 | inv_1 | A->Y at 10.16 ns, 0.547 fF | 2.858 ns | 2.787 ns | pass |
| fall_transition | 180 | 3.11 | inv_1 | A->Y at 1.135 ns, 0.547 fF | 0.2165 ns | 0.21 ns | pass |
| setup_rise | 4 | 11.06 | dfxtp_1 | CLK 3.971 ns, D 7.428 ns | 9.737 ns | 8.767 ns | FAIL |
| setup_fall | 4 | 1.07 | dfxtp_1 | CLK 0.3242 ns, D 7.428 ns | 28.37 ns | 28.07 ns | pass |
| hold_rise | 4 | 13.47 | dfxtp_1 | CLK 0.3242 ns, D 0.6065 ns | -0.8534 ns | -0.9863 ns | FAIL |
| hold_fall | 4 | 20.52 | dfxtp_1 | CLK 3.971 ns, D 0.6065 ns | -0.1046 ns | -0.08676 ns | FAIL |
| min_pulse_width_high | 2 | 3.30 | dfxtp_1 | CLK 7.428 ns | 19.71 ns | 19.08 ns | pass |
| min_pulse_width_low | 2 | 0.12 | dfxtp_1 | CLK 3.971 ns | 34.01 ns | 33.97 ns | pass |
| pin_capacitance | 12 | 0.87 | buf_1 | A (through A->X at 1.248 ns, 2.323 fF) rise | 1.517 fF | 1.53 fF | pass |
| leakage | 20 | 0.06 | nand2_1 | when !A&!B | 0.0077 pW | 0.007705 pW | pass |

`libcheck libraries=1 FAILED`

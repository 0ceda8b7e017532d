# Liberty check report

Made by `utflip libcheck LIB... --report FILE.md`. Tool checks (OpenSTA reads the library with no error and no warning, Yosys reads and maps the project's design, the STA arrival at the capture D against a transistor-level ngspice run of the mapped netlist, bound 10 %):

```
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: OpenSTA reads it
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: Yosys reads it
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: Yosys maps liberty_spine.v onto 13 dfxtp_1, 18 inv_1, 24 nand2_1
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: STA arrival at _85_ (rise) 1.001 ns, ngspice 1.051 ns, -4.68 % (_90_ -> _85_)
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: STA arrival at _85_ (fall) 1.003 ns, ngspice 1.051 ns, -4.59 % (_90_ -> _85_)
```

## utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: every entry type against direct ngspice off the tables' grid

Worst |error| per entry type (bound 5 %; time values referred to no less than 0.1 of the point's input transition).

| entry type | points | worst % | cell | where | library | ngspice | |
|---|---:|---:|---|---|---:|---:|---|
| cell_rise | 180 | 2.79 | inv_1 | A->Y at 0.1082 ns, 1.884 fF | 0.0766 ns | 0.0788 ns | pass |
| cell_fall | 180 | 4.35 | inv_1 | A->Y at 0.1082 ns, 1.884 fF | 0.04054 ns | 0.04238 ns | pass |
| rise_transition | 180 | 4.16 | inv_1 | A->Y at 0.0423 ns, 0.778 fF | 0.02524 ns | 0.02423 ns | pass |
| fall_transition | 180 | 4.18 | inv_1 | A->Y at 0.1082 ns, 14.83 fF | 0.07704 ns | 0.07395 ns | pass |
| setup_rise | 4 | 25.11 | dfxtp_1 | CLK 0.3239 ns, D 0.02645 ns | 0.0192 ns | 0.01535 ns | FAIL |
| setup_fall | 4 | 20.48 | dfxtp_1 | CLK 0.3239 ns, D 0.02645 ns | 0.04768 ns | 0.03958 ns | FAIL |
| hold_rise | 4 | 31.32 | dfxtp_1 | CLK 0.3239 ns, D 0.02645 ns | 0.006813 ns | 0.00992 ns | FAIL |
| hold_fall | 4 | 23.87 | dfxtp_1 | CLK 0.3239 ns, D 0.02645 ns | 0.02459 ns | 0.0323 ns | FAIL |
| min_pulse_width_high | 2 | 0.99 | dfxtp_1 | CLK 0.02045 ns | 0.1682 ns | 0.1665 ns | pass |
| min_pulse_width_low | 2 | 2.61 | dfxtp_1 | CLK 0.02506 ns | 0.241 ns | 0.2349 ns | pass |
| pin_capacitance | 12 | 1.56 | buf_1 | A (through A->X at 0.05442 ns, 5.19 fF) rise | 2.068 fF | 2.101 fF | pass |
| leakage | 20 | 0.42 | dfxtp_1 | when CLK&!D&Q | 10.13 pW | 10.08 pW | pass |

`libcheck libraries=1 FAILED`

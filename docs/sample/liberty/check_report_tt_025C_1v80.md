# Liberty check report

Made by `utflip libcheck LIB... --report FILE.md`. Tool checks (OpenSTA reads the library with no error and no warning, Yosys reads and maps the project's design, the STA arrival at the capture D against a transistor-level ngspice run of the mapped netlist, bound 10 %):

```
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: OpenSTA reads it
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: Yosys reads it
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: Yosys maps liberty_spine.v onto 13 dfxtp_1, 18 inv_1, 24 nand2_1
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: STA arrival at _85_ (rise) 1 ns, ngspice 1.051 ns, -4.79 % (_90_ -> _85_)
pass utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: STA arrival at _85_ (fall) 1.004 ns, ngspice 1.051 ns, -4.53 % (_90_ -> _85_)
```

## utflip_sky130_fd_sc_hd__tt_025C_1v80.lib: every entry type against direct ngspice off the tables' grid

Worst |error| per entry type (bound 5 %; time values referred to no less than 0.1 of the point's input transition).

| entry type | points | worst % | cell | where | library | ngspice | |
|---|---:|---:|---|---|---:|---:|---|
| cell_rise | 180 | 3.94 | inv_1 | A->Y at 0.07741 ns, 1.192 fF | 0.05774 ns | 0.06011 ns | pass |
| cell_fall | 180 | 8.02 | inv_1 | A->Y at 0.4788 ns, 1.192 fF | 0.04365 ns | 0.04749 ns | FAIL |
| rise_transition | 180 | 4.08 | inv_1 | A->Y at 0.07741 ns, 4.263 fF | 0.06328 ns | 0.0608 ns | pass |
| fall_transition | 180 | 4.72 | inv_1 | A->Y at 0.07741 ns, 9.053 fF | 0.05075 ns | 0.04846 ns | pass |
| setup_rise | 4 | 166.32 | dfxtp_1 | CLK 0.7915 ns, D 0.01825 ns | 0.004342 ns | -0.006547 ns | FAIL |
| setup_fall | 4 | 95.80 | dfxtp_1 | CLK 0.7915 ns, D 0.01825 ns | -0.0008289 ns | -0.01976 ns | FAIL |
| hold_rise | 4 | 48.43 | dfxtp_1 | CLK 0.7915 ns, D 0.3724 ns | -0.02287 ns | -0.04435 ns | FAIL |
| hold_fall | 4 | 26.10 | dfxtp_1 | CLK 0.7915 ns, D 0.3724 ns | -0.05168 ns | -0.06994 ns | FAIL |
| min_pulse_width_high | 2 | 25.35 | dfxtp_1 | CLK 0.03878 ns | 0.2119 ns | 0.169 ns | FAIL |
| min_pulse_width_low | 2 | 15.45 | dfxtp_1 | CLK 0.03878 ns | 0.273 ns | 0.2365 ns | FAIL |
| pin_capacitance | 12 | 1.12 | dfxtp_1 | CLK rise at 0.09068 ns, 8.868 fF | 1.817 fF | 1.837 fF | pass |
| leakage | 20 | 0.42 | dfxtp_1 | when CLK&!D&Q | 10.13 pW | 10.08 pW | pass |

`libcheck libraries=1 FAILED`

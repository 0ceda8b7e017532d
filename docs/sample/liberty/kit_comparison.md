# Liberty against the kit

Made by `utflip libkit --report FILE.md --jobs 4` (both netlists; 12 min on 4 workers beside other runs). The kit's Liberty is read where it lies, to compare only.

## Against the kit's tt_025C_1v80 tables, at the kit's own index points

The kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` read in place (nothing copied); our ngspice measurement at each of its index points; |ours - kit| in % of the kit's value (time values floored at a tenth of the point's input transition). Bound on the median: extracted 10 %, plain 25 %.

| entry type | extracted: points | median % | worst % | worst at | plain: points | median % | worst % | worst at |
|---|---:|---:|---:|---|---:|---:|---:|---|
| cell_rise | 245 | 16.18 (FAIL) | 60.12 | inv_1 A->Y at 1.5 ns, 0.5 fF: ours 0.2936 ns, kit 0.1833 ns | 245 | 14.16 | 45.16 | dfxtp_1 CLK->Q at 1.5 ns, 0.5 fF: ours 0.2867 ns, kit 0.5228 ns |
| cell_fall | 245 | 4.97 | 36.09 | inv_1 A->Y at 1.5 ns, 0.5 fF: ours -0.02239 ns, kit 0.03175 ns | 245 | 10.85 | 70.09 | inv_1 A->Y at 0.6507 ns, 0.5 fF: ours 0.001123 ns, kit 0.04673 ns |
| rise_transition | 245 | 15.72 (FAIL) | 38.86 | inv_1 A->Y at 0.01 ns, 0.5 fF: ours 0.02019 ns, kit 0.01454 ns | 245 | 12.75 | 37.24 | dfxtp_1 CLK->Q at 0.01 ns, 0.5 fF: ours 0.01471 ns, kit 0.02344 ns |
| fall_transition | 245 | 4.33 | 19.87 | nand2_1 A->Y at 0.01 ns, 0.5 fF: ours 0.01723 ns, kit 0.01438 ns | 245 | 6.22 | 42.53 | inv_1 A->Y at 0.01 ns, 0.5 fF: ours 0.004486 ns, kit 0.007806 ns |
| setup_rise | 9 | 14.34 (FAIL) | 91.33 | dfxtp_1 CLK 0.5 ns, D 0.01 ns: ours -0.001572 ns, kit -0.01813 ns | 9 | 40.85 (FAIL) | 194.12 | dfxtp_1 CLK 1.5 ns, D 0.01 ns: ours 0.04273 ns, kit -0.0454 ns |
| setup_fall | 9 | 12.06 (FAIL) | 166.57 | dfxtp_1 CLK 0.5 ns, D 0.01 ns: ours 0.007195 ns, kit -0.01081 ns | 9 | 15.93 | 235.56 | dfxtp_1 CLK 0.5 ns, D 0.01 ns: ours 0.01465 ns, kit -0.01081 ns |
| hold_rise | 9 | 10.73 (FAIL) | 55.97 | dfxtp_1 CLK 1.5 ns, D 0.01 ns: ours 0.02551 ns, kit 0.05794 ns | 9 | 41.49 (FAIL) | 174.28 | dfxtp_1 CLK 1.5 ns, D 0.01 ns: ours -0.04304 ns, kit 0.05794 ns |
| hold_fall | 9 | 4.92 | 36.08 | dfxtp_1 CLK 1.5 ns, D 0.5 ns: ours -0.08144 ns, kit -0.05985 ns | 9 | 22.12 | 169.40 | dfxtp_1 CLK 1.5 ns, D 0.5 ns: ours -0.1612 ns, kit -0.05985 ns |
| min_pulse_width_high | 3 | 5.00 | 5.00 | dfxtp_1 CLK 0.5 ns: ours 0.875 ns, kit 0.8333 ns | 3 | 5.00 | 41.37 | dfxtp_1 CLK 0.01 ns: ours 0.0989 ns, kit 0.1687 ns |
| min_pulse_width_low | 3 | 5.00 | 12.01 | dfxtp_1 CLK 0.01 ns: ours 0.2332 ns, kit 0.2082 ns | 3 | 5.00 | 39.17 | dfxtp_1 CLK 0.01 ns: ours 0.1267 ns, kit 0.2082 ns |
| pin_capacitance | 12 | 4.98 | 9.74 | nand2_1 A (through A->Y at 0.1347 ns, 10.04 fF) rise: ours 2.144 fF, kit 2.375 fF | 12 | 23.46 | 42.52 | dfxtp_1 D fall at 0.1347 ns, 9.902 fF: ours 0.9663 fF, kit 1.681 fF |
| leakage | 20 | 71.57 (FAIL) | 132.89 | buf_1 when A: ours 2.75 pW, kit 1.181 pW | 20 | 73.72 (FAIL) | 135.76 | buf_1 when !A: ours 2.784 pW, kit 1.181 pW |

### Per cell: median |error| and median signed error (ours - kit)

| entry type | cell | extracted median \|err\| % | extracted median signed % | plain median \|err\| % | plain median signed % |
|---|---|---:|---:|---:|---:|
| cell_rise | buf_1 | 11.71 | +11.71 | 13.71 | -9.85 |
| cell_rise | dfxtp_1 | 3.14 | +1.82 | 28.42 | -28.42 |
| cell_rise | inv_1 | 25.76 | +25.76 | 18.98 | +18.98 |
| cell_rise | nand2_1 | 17.90 | +17.90 | 9.98 | +9.30 |
| cell_fall | buf_1 | 9.64 | +9.64 | 8.05 | -8.05 |
| cell_fall | dfxtp_1 | 3.76 | +3.76 | 37.89 | -37.89 |
| cell_fall | inv_1 | 3.92 | -3.92 | 10.72 | -10.72 |
| cell_fall | nand2_1 | 4.99 | +4.77 | 5.34 | -3.93 |
| rise_transition | buf_1 | 15.89 | +15.89 | 12.22 | +7.21 |
| rise_transition | dfxtp_1 | 14.56 | +14.58 | 13.38 | +5.14 |
| rise_transition | inv_1 | 29.55 | +29.55 | 16.82 | +9.93 |
| rise_transition | nand2_1 | 19.71 | +19.71 | 12.11 | +3.79 |
| fall_transition | buf_1 | 1.40 | +1.38 | 7.61 | -10.83 |
| fall_transition | dfxtp_1 | 3.47 | -1.60 | 8.63 | -15.28 |
| fall_transition | inv_1 | 3.20 | -1.70 | 7.04 | -7.04 |
| fall_transition | nand2_1 | 6.81 | +6.81 | 5.23 | -0.35 |
| setup_rise | dfxtp_1 | 14.34 | +18.00 | 40.85 | -9.87 |
| setup_fall | dfxtp_1 | 12.06 | +12.06 | 15.93 | +7.80 |
| hold_rise | dfxtp_1 | 10.73 | -10.52 | 41.49 | -6.47 |
| hold_fall | dfxtp_1 | 4.92 | -3.81 | 22.12 | -22.12 |
| min_pulse_width_high | dfxtp_1 | 5.00 | +5.00 | 5.00 | +5.00 |
| min_pulse_width_low | dfxtp_1 | 5.00 | +5.00 | 5.00 | +5.00 |
| pin_capacitance | buf_1 | 1.26 | +1.26 | 23.29 | -23.29 |
| pin_capacitance | dfxtp_1 | 4.32 | +1.61 | 32.84 | -32.84 |
| pin_capacitance | inv_1 | 5.21 | -5.21 | 19.57 | -19.57 |
| pin_capacitance | nand2_1 | 5.75 | -5.75 | 21.37 | -21.37 |
| leakage | buf_1 | 132.89 | +132.89 | 135.76 | +135.76 |
| leakage | dfxtp_1 | 80.38 | +80.38 | 83.35 | +83.35 |
| leakage | inv_1 | 72.66 | -72.66 | 72.34 | -72.34 |
| leakage | nand2_1 | 31.62 | -31.62 | 29.91 | -20.69 |

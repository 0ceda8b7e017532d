# Liberty against the kit

Made by `utflip libkit --report FILE.md`.

## Against the kit's tt_025C_1v80 tables, at the kit's own index points

The kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` read in place (nothing copied); our ngspice measurement at each of its index points; |ours - kit| in % of the kit's value (time values floored at a tenth of the point's input transition). Bound on the median: extracted 10 %, plain 25 % (rising outputs on the extracted layout 20 %, the project's class bound: utflip/spec.py).

| entry type | extracted: points | median % | worst % | worst at | plain: points | median % | worst % | worst at |
|---|---:|---:|---:|---|---:|---:|---:|---|
| cell_rise | 245 | 16.18 | 60.12 | inv_1 A->Y at 1.5 ns, 0.5 fF: ours 0.2936 ns, kit 0.1833 ns | 196 | 12.90 | 44.17 | buf_1 A->X at 1.5 ns, 0.5 fF: ours 0.06305 ns, kit 0.1293 ns |
| cell_fall | 245 | 4.97 | 36.09 | inv_1 A->Y at 1.5 ns, 0.5 fF: ours -0.02239 ns, kit 0.03175 ns | 196 | 7.19 | 70.09 | inv_1 A->Y at 0.6507 ns, 0.5 fF: ours 0.001123 ns, kit 0.04673 ns |
| rise_transition | 245 | 15.72 | 38.86 | inv_1 A->Y at 0.01 ns, 0.5 fF: ours 0.02019 ns, kit 0.01454 ns | 196 | 12.62 | 32.18 | buf_1 A->X at 0.02305 ns, 0.5 fF: ours 0.01359 ns, kit 0.02004 ns |
| fall_transition | 245 | 4.33 | 19.87 | nand2_1 A->Y at 0.01 ns, 0.5 fF: ours 0.01723 ns, kit 0.01438 ns | 196 | 5.73 | 42.53 | inv_1 A->Y at 0.01 ns, 0.5 fF: ours 0.004486 ns, kit 0.007806 ns |
| min_pulse_width_high | 3 | 5.00 | 5.00 | dfxtp_1 CLK 0.5 ns: ours 0.875 ns, kit 0.8333 ns | - | - | - | - |
| min_pulse_width_low | 3 | 5.00 | 12.01 | dfxtp_1 CLK 0.01 ns: ours 0.2332 ns, kit 0.2082 ns | - | - | - | - |
| pin_capacitance | 12 | 4.89 | 9.69 | nand2_1 A (through A->Y at 0.1384 ns, 10.31 fF) rise: ours 2.145 fF, kit 2.375 fF | 8 | 21.08 | 25.26 | buf_1 A (through A->X at 0.1384 ns, 9.111 fF) rise: ours 1.638 fF, kit 2.191 fF |

### Per cell: median |error| and median signed error (ours - kit)

| entry type | cell | extracted median \|err\| % | extracted median signed % | plain median \|err\| % | plain median signed % |
|---|---|---:|---:|---:|---:|
| cell_rise | buf_1 | 11.71 | +11.71 | 13.71 | -9.85 |
| cell_rise | dfxtp_1 | 3.14 | +1.82 | - | - |
| cell_rise | inv_1 | 25.76 | +25.76 | 18.98 | +18.98 |
| cell_rise | nand2_1 | 17.90 | +17.90 | 9.98 | +9.30 |
| cell_fall | buf_1 | 9.64 | +9.64 | 8.05 | -8.05 |
| cell_fall | dfxtp_1 | 3.76 | +3.76 | - | - |
| cell_fall | inv_1 | 3.92 | -3.92 | 10.72 | -10.72 |
| cell_fall | nand2_1 | 4.99 | +4.77 | 5.34 | -3.93 |
| rise_transition | buf_1 | 15.89 | +15.89 | 12.22 | +7.21 |
| rise_transition | dfxtp_1 | 14.56 | +14.58 | - | - |
| rise_transition | inv_1 | 29.55 | +29.55 | 16.82 | +9.93 |
| rise_transition | nand2_1 | 19.71 | +19.71 | 12.11 | +3.79 |
| fall_transition | buf_1 | 1.40 | +1.38 | 7.61 | -10.83 |
| fall_transition | dfxtp_1 | 3.47 | -1.60 | - | - |
| fall_transition | inv_1 | 3.20 | -1.70 | 7.04 | -7.04 |
| fall_transition | nand2_1 | 6.81 | +6.81 | 5.23 | -0.35 |
| min_pulse_width_high | dfxtp_1 | 5.00 | +5.00 | - | - |
| min_pulse_width_low | dfxtp_1 | 5.00 | +5.00 | - | - |
| pin_capacitance | buf_1 | 1.46 | +1.46 | 23.18 | -23.18 |
| pin_capacitance | dfxtp_1 | 4.46 | +1.91 | - | - |
| pin_capacitance | inv_1 | 5.18 | -5.18 | 19.55 | -19.55 |
| pin_capacitance | nand2_1 | 5.72 | -5.72 | 21.35 | -21.35 |

# Unmet: the one list of figures not yet met and parts of the issues not built

CI prints this list at its end (`.ci/run`). A row goes only with the measurement that meets it,
in the same commit. While any row is here the package version keeps its `.dev` part
(`tests/test_unmet.py`). Columns: the issue, what, its target, the measured value (or "not
built"), the command that measures it, and the commit of the measurement.

| id | issue | what | target | measured | command | measured at |
|---|---|---|---|---|---|---|
| U1 | 3 | solver CPU per Qcrit point against ngspice's | speedup >= 100 | 23.1 (8 points, median err 0 %, worst 0.66 %) | `python3 benchmarks/solver_vs_ngspice.py` | 91f7c39 |
| U2 | 10 | CLK-to-Q against the kit's tt_025C_1v80 Liberty on the plain netlist | median \|err\| <= 25 % | 35.2 % (14 arcs; the plain netlists lack about 8 fF of layout capacitance per cell; extracted layout: 5.9 %, met); again 35.2 % in the benchmark's pool version (402 s) | `python3 benchmarks/clk_to_q_vs_liberty.py` | b27218b, 7a7cbfa |
| U3 | 10 | solver against ngspice at refine points (reported, not bounded) | worst \|err\| <= 5 % | tt 0.86 % (81 points) and ss 4.23 % (293) met; ff 37 % (dlxbn_1 a_716_21# 1to0, 0.7 V, 0 C: 19.35 fC ngspice, 26.56 fC solver, next to a censored region where Qcrit rises steeply), 7 of 59 ff refine points above 5 %, all 1to0 on keeper storage nodes at 0.7-0.8 V | `utflip characterise --corner C --out DIR && utflip validate DIR --corner C` | e15b5d1 |
| U12 | 12 | glitch-width tables of the default driver set (`utflip drivers` on tests/cases/aon_timer.v: xor2_1, nor2_1, xnor2_1, and2_0, inv_1, mux2_1, nand2_1, o22ai_1), full grid, tt, ss, ff | built and run | `utflip glitch` writes the tables (every vector, both output states, 1-100 fC, the threshold and refine rows, the register pin each cell drives in the design as its load); run for inv_1 over the full tt grid (1808 rows, 12 min on 2 workers, ff78f38; with `--holdout` 1825 rows, docs/sample/glitch/, 79d13b5) and nand2_1 at 0.7 and 1.5 V, -50, 27, 200 C (ff78f38, and with `--holdout` 495 rows on 79d13b5); the other six cells and ss, ff not | `utflip glitch --out DIR` | ff78f38, 79d13b5 |
| U13 | 12 | latching window of dfxtp_1 at each (V, T, corner) | built | not built | `utflip glitch` | - |
| U16 | 12 | glitch fault: the two output states swapped | caught | not built | `utflip check --glitch` | - |
| U17 | 12 | glitch fault: widths in ns written as ps | caught | not built | `utflip check --glitch` | - |
| U18 | 12 | glitch fault: strike polarity reversed | caught | not built | `utflip check --glitch` | - |
| U19 | 12 | glitch fault: one transistor's length doubled in a driver cell | caught | not built | `utflip check --glitch` | - |
| U20 | 12 | glitch tables of the default driver set at tt, full grid | <= 15 min on 8 cores | not measured for the set: inv_1 alone (90 strikes, 1808 rows) took 12 min on 2 workers; `benchmarks/glitch_table.py` not written | `python3 benchmarks/glitch_table.py` | ff78f38 |
| U21 | 12 | report section: width against charge, threshold charge against supply, latching window | built | not built | `utflip report DIR` | - |
| U26 | 13 | every Liberty entry type against direct ngspice at every off-grid midpoint of its table, both points | worst <= 5 % per type | met at both points: cell_rise 2.79 / 0.58 %, cell_fall 4.35 / 1.39 %, rise_transition 4.16 / 2.54 %, fall_transition 4.18 / 3.11 %, min_pulse_width high 0.99 / 3.30 %, low 2.61 / 0.12 %, pin capacitance 1.56 / 0.87 %, leakage 0.42 / 0.06 % (1.8 V / 0.8 V), and setup_fall 1.07 % at 0.8 V; not met: the 3x3 setup and hold tables, 1.8 V setup_rise 25.1 %, setup_fall 20.5 %, hold_rise 31.3 %, hold_fall 23.9 % (each at CLK 0.324 ns, D 0.026 ns, values of 7-40 ps there, 3.9-7.7 ps off), 0.8 V setup_rise 11.1 %, hold_rise 13.5 %, hold_fall 20.5 %. Three points per axis over the 150x transition range cannot follow them: on a 9 x 9 grid of ngspice constraint searches at 1.8 V (bicubic between), the best middle points any choice gives reach 15.3 % worst with one pair of axes for the four tables, and 2.2 % (hold_rise), 3.0 % (setup_rise), 7.0 % (hold_fall), 7.5 % (setup_fall) with each table its own; 5 x 5 tables 14.5 % (6.6 % were the floor a tenth of the larger transition, not the smaller) | `utflip libcheck docs/sample/liberty/*.lib` | f160531 |
| U28 | 13 | register kind in a low-voltage Liberty: dfxtp_4 | in a library | not built | `utflip liberty` | - |
| U29 | 13 | register kind in a low-voltage Liberty: dfrtp_2 | in a library | not built | `utflip liberty` | - |
| U30 | 13 | register kind in a low-voltage Liberty: sdfxtp_1 | in a library | not built | `utflip liberty` | - |
| U31 | 13 | register kind in a low-voltage Liberty: dlxbn_1 | in a library | not built | `utflip liberty` | - |
| U32 | 13 | register kind in a low-voltage Liberty: dlclkp_1 | in a library | not built | `utflip liberty` | - |
| U33 | 13 | register kind in a low-voltage Liberty: edfxtp_1 | in a library | not built | `utflip liberty` | - |
| U39 | 14 | Liberty against the kit's tt_025C_1v80 per entry type at the kit's index points, extracted layout | median <= 10 % | met: cell_fall 4.97 %, fall_transition 4.33 %, hold_fall 4.92 %, min_pulse_width high 5.00 %, low 5.00 %, pin capacitance 4.98 %; not met: cell_rise 16.2 %, rise_transition 15.7 %, setup_rise 14.3 %, setup_fall 12.1 %, hold_rise 10.7 %, leakage 71.6 %. Measured where: the pull-ups (median signed error of cell_rise inv_1 +25.8 %, nand2_1 +17.9 %, buf_1 +11.7 %; rise_transition +29.6 %, +19.7 %, +15.9 %, dfxtp_1's Q +14.6 %) while the falls lie within -3.9..+9.6 % and dfxtp_1's CLK->Q delays within +1.8 / +3.8 %; leakage through off pfets (inv_1 with A high: kit 10.46 pW, ours 2.71 pW converged in gmin, 5.95 pW at ngspice's default gmin) against off nfets (inv_1 with A low: 0.196 against 0.205 pW): the kit's pfets drive and leak more than its netlist's pfet_01v8_hvt does here, on both netlists (docs/sample/liberty/kit_comparison.md) | `utflip libkit --netlist extracted` | f160531 |
| U40 | 14 | Liberty against the kit's tt_025C_1v80 per entry type at the kit's index points, plain netlist | median <= 25 % | met: cell_rise 14.2 %, cell_fall 10.9 %, rise_transition 12.8 %, fall_transition 6.2 %, setup_fall 15.9 %, hold_fall 22.1 %, min_pulse_width 5.00 / 5.00 %, pin capacitance 23.5 %; not met: setup_rise 40.9 %, hold_rise 41.5 %, leakage 73.7 %. Measured where: the plain netlist's missing layout capacitance (pin capacitance -19.6..-32.8 % per cell, dfxtp_1's D fall 0.97 fF against the kit's 1.68 fF; dfxtp_1's CLK->Q -28.4 / -37.9 %) on top of the pfet difference of U39 | `utflip libkit --netlist plain` | f160531 |
| U41 | 14 | Liberty cost against a brute force (every entry simulated, constraints bisected to 1 ps) | >= 10x | 0.305 at 1.8 V (3617 transients and 60 operating points against 1121 runs; 22.5 min on 3 workers beside other runs), 0.323 at 0.8 V (4085 and 72 against 1342; 26.1 min): the library costs three times the brute force. The 17 x 17 pre-sweep per arc (1445 of the transients) that keeps every delay and transition entry within 5 % off the grid, the index-range fitting and the constraint pre-sweep lines cost more than the 49 entries per arc and the 48 bisections they replace | `python3 benchmarks/liberty_cost.py --jobs 3` | f160531 |

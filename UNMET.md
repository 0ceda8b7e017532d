# Unmet: the one list of figures not yet met and parts of the issues not built

CI prints this list at its end (`.ci/run`). A row goes only with the measurement that meets it,
in the same commit. While any row is here the package version keeps its `.dev` part
(`tests/test_unmet.py`). Columns: the issue, what, its target, the measured value (or "not
built"), the command that measures it, and the commit of the measurement.

| id | issue | what | target | measured | command | measured at |
|---|---|---|---|---|---|---|
| U1 | 3 | solver CPU per Qcrit point against ngspice's | speedup >= 100 | 23.1 (8 points, median err 0 %, worst 0.66 %) | `python3 benchmarks/solver_vs_ngspice.py` | 91f7c39 |
| U2 | 10 | CLK-to-Q against the kit's tt_025C_1v80 Liberty on the plain netlist | median \|err\| <= 25 % | left out: dfxtp_1 is written into no library on the plain netlist (`utflip liberty --netlist plain` writes inv_1, buf_1 and nand2_1 and refuses dfxtp_1; utflip/liberty/leftout.py). Measured: 35.2 % over the seven registers' 14 arcs (the plain netlists lack about 8 fF of layout capacitance per cell; extracted layout: 5.9 %, met), again 35.2 % in the benchmark's pool version; dfxtp_1 at the kit's index points cell_rise 28.4 %, cell_fall 37.9 % (`utflip libkit --netlist plain` at f160531) | `python3 benchmarks/clk_to_q_vs_liberty.py` | b27218b, 7a7cbfa, f160531 |
| U3 | 10 | solver against ngspice at refine points (reported, not bounded) | worst \|err\| <= 5 % | tt 0.86 % (81 points) and ss 4.23 % (293) met; ff 37 % (dlxbn_1 a_716_21# 1to0, 0.7 V, 0 C: 19.35 fC ngspice, 26.56 fC solver, next to a censored region where Qcrit rises steeply), 7 of 59 ff refine points above 5 %, all 1to0 on keeper storage nodes at 0.7-0.8 V | `utflip characterise --corner C --out DIR && utflip validate DIR --corner C` | e15b5d1 |
| U12 | 12 | glitch-width tables of the default driver set (`utflip drivers` on tests/cases/aon_timer.v: xor2_1, nor2_1, xnor2_1, and2_0, inv_1, mux2_1, nand2_1, o22ai_1), full grid, tt, ss, ff | built and run | `utflip glitch` writes the tables (every vector, both output states, 1-100 fC, the threshold and refine rows, the register pin each cell drives in the design as its load); run for inv_1 over the full tt grid (1808 rows, 12 min on 2 workers, ff78f38; with `--holdout` 1825 rows, docs/sample/glitch/, 79d13b5) and nand2_1 at 0.7 and 1.5 V, -50, 27, 200 C (ff78f38, and with `--holdout` 495 rows on 79d13b5); the other six cells and ss, ff not | `utflip glitch --out DIR` | ff78f38, 79d13b5 |
| U13 | 12 | latching window of dfxtp_1 at each (V, T, corner) | built | not built | `utflip glitch` | - |
| U16 | 12 | glitch fault: the two output states swapped | caught | not built | `utflip check --glitch` | - |
| U17 | 12 | glitch fault: widths in ns written as ps | caught | not built | `utflip check --glitch` | - |
| U18 | 12 | glitch fault: strike polarity reversed | caught | not built | `utflip check --glitch` | - |
| U19 | 12 | glitch fault: one transistor's length doubled in a driver cell | caught | not built | `utflip check --glitch` | - |
| U20 | 12 | glitch tables of the default driver set at tt, full grid | <= 15 min on 8 cores | not measured for the set: inv_1 alone (90 strikes, 1808 rows) took 12 min on 2 workers; `benchmarks/glitch_table.py` not written | `python3 benchmarks/glitch_table.py` | ff78f38 |
| U21 | 12 | report section: width against charge, threshold charge against supply, latching window | built | not built | `utflip report DIR` | - |
| U26 | 13 | dfxtp_1 setup_rising and hold_rising (rise_constraint and fall_constraint) against direct ngspice between their index points | worst <= 5 % | left out of every library written, at every corner and on both netlists (utflip/liberty/leftout.py): neither characterised nor written. Measured on the 3x3 tables at f160531: tt 1.8 V, 25 C setup rise 25.1 %, setup fall 20.5 %, hold rise 31.3 %, hold fall 23.9 % (each at CLK 0.324 ns, D 0.026 ns, values of 7-40 ps there, 3.9-7.7 ps off); tt 0.8 V, 27 C setup rise 11.1 %, setup fall 1.07 %, hold rise 13.5 %, hold fall 20.5 %. Three points per axis over the 150x transition range cannot follow them: on a 9 x 9 grid of ngspice constraint searches at 1.8 V (bicubic between), the best middle points any choice gives reach 15.3 % worst with one pair of axes for the four tables, and 2.2 % (hold_rise), 3.0 % (setup_rise), 7.0 % (hold_fall), 7.5 % (setup_fall) with each table its own; 5 x 5 tables 14.5 % (6.6 % were the floor a tenth of the larger transition, not the smaller); an independent search (../shared/cases/c-setup-hold) at CLK 0.324 ns, D 0.026 ns, 1.8 V: setup rise 15.11 ps, setup fall 39.55 ps, hold rise 9.75 ps, hold fall 32.27 ps against the tables' 19.20, 47.68, 6.81, 24.59 ps | `utflip libcheck LIB` on a library with them | f160531 |
| U28 | 13 | register kind in a low-voltage Liberty: dfxtp_4 | in a library | not built | `utflip liberty` | - |
| U29 | 13 | register kind in a low-voltage Liberty: dfrtp_2 | in a library | not built | `utflip liberty` | - |
| U30 | 13 | register kind in a low-voltage Liberty: sdfxtp_1 | in a library | not built | `utflip liberty` | - |
| U31 | 13 | register kind in a low-voltage Liberty: dlxbn_1 | in a library | not built | `utflip liberty` | - |
| U32 | 13 | register kind in a low-voltage Liberty: dlclkp_1 | in a library | not built | `utflip liberty` | - |
| U33 | 13 | register kind in a low-voltage Liberty: edfxtp_1 | in a library | not built | `utflip liberty` | - |
| U39 | 14 | leakage_power and cell_leakage_power against the kit's tt_025C_1v80 tables at the kit's states | median \|err\| <= 10 % extracted, 25 % plain | left out of every library written, all four cells, every corner, both netlists (utflip/liberty/leftout.py): neither characterised nor written. Measured at f160531: median 71.6 % extracted (per cell buf_1 132.9 %, dfxtp_1 80.4 %, inv_1 72.7 %, nand2_1 31.6 %), 73.7 % plain: leakage through off pfets (inv_1 with A high: kit 10.46 pW, ours 2.71 pW converged in gmin, 5.95 pW at ngspice's default gmin) against off nfets (inv_1 with A low: 0.196 against 0.205 pW): the kit's pfets leak more than its netlist's pfet_01v8_hvt does here, on both netlists (against direct ngspice the leakage was within 0.42 %) | `utflip libkit` on a library with it | f160531 |
| U41 | 14 | Liberty cost against a brute force (every entry simulated, constraints bisected to 1 ps) | >= 10x | 0.305 at 1.8 V (3617 transients and 60 operating points against 1121 runs; 22.5 min on 3 workers beside other runs), 0.323 at 0.8 V (4085 and 72 against 1342; 26.1 min): the library costs three times the brute force. The 17 x 17 pre-sweep per arc (1445 of the transients) that keeps every delay and transition entry within 5 % off the grid, the index-range fitting and the constraint pre-sweep lines cost more than the 49 entries per arc and the 48 bisections they replace | `python3 benchmarks/liberty_cost.py --jobs 3` | f160531 |
| U42 | 14 | Liberty fault: hold written as setup (min for max) | caught | not plantable: setup and hold are left out of every library (U26) | `python3 faults/run.py liberty` | e922bb8 |
| U43 | 41 | Yosys maps a small design onto any cell library written: a library of fewer than three gate types (`utflip liberty inv_1 nand2_1`, or any one or two of the gates) | maps | fails, never passes: Yosys's ABC refuses a library of two gate types ("Library with only 2 cell classes cannot be used"), so `utflip libcheck` fails the Yosys step of such a library (tests/test_liberty_design_choice.py: buf_1 alone, inv_1 and nand2_1, dfxtp_1 and buf_1; the plain library's inv_1 and nand2_1 alone: `FAIL ...: Yosys maps liberty_comb.v (no flip-flop in the library): yosys map.ys failed (exit 1)`); libraries holding all three gates map (the plain library, the four-cell library) | `utflip libcheck LIB --tools-only` | f3ecf30 |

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
| U11 | 12 | `utflip drivers NETLIST.v` on the project's own always-on design (Yosys) | built | not built | `utflip drivers tests/cases/...v` | - |
| U12 | 12 | glitch-width tables of the default driver set, full grid, tt, ss, ff | built | not built | `utflip glitch --out DIR` | - |
| U13 | 12 | latching window of dfxtp_1 at each (V, T, corner) | built | not built | `utflip glitch` | - |
| U14 | 12 | glitch widths interpolated at unsimulated charges against direct ngspice (widths > 20 ps) | worst <= 5 % | not built | `utflip glitch` | - |
| U15 | 12 | glitch widths when the timestep is halved | under 1 % | not built | `pytest` | - |
| U16 | 12 | glitch fault: the two output states swapped | caught | not built | `utflip check --glitch` | - |
| U17 | 12 | glitch fault: widths in ns written as ps | caught | not built | `utflip check --glitch` | - |
| U18 | 12 | glitch fault: strike polarity reversed | caught | not built | `utflip check --glitch` | - |
| U19 | 12 | glitch fault: one transistor's length doubled in a driver cell | caught | not built | `utflip check --glitch` | - |
| U20 | 12 | glitch tables of the default driver set at tt, full grid | <= 15 min on 8 cores | not built | `python3 benchmarks/glitch_table.py` | - |
| U21 | 12 | report section: width against charge, threshold charge against supply, latching window | built | not built | `utflip report DIR` | - |
| U26 | 13 | every Liberty entry type against direct ngspice at every off-grid midpoint of its table, both points | worst <= 5 % per type | leakage (0.42 % at 1.8 V, 0.06 % at 0.8 V) and pin capacitance (1.12 %, 1.13 %) met; not met: 1.8 V cell_rise 3.94 %, cell_fall 8.02 % (inv_1 at 0.48 ns, 1.19 fF), transitions 4.08 % / 4.72 %, setup rise/fall 166 % / 95.8 %, hold 48.4 % / 26.1 %, min_pulse_width high/low 25.4 % / 15.5 %; 0.8 V cell_rise 5.29 %, cell_fall 6.36 %, rise_transition 11.2 %, fall_transition 10.7 % (inv_1 at 31-112 ns inputs: 7 points over 0.093-213 ns), setup 792 % / 15.4 %, hold 43.8 % / 25.8 %, min_pulse_width 41.7 % / 53.6 %, each worst at the midpoint CLK 11.7 ns between the CLK index points 0.64 and 213 ns (3 constraint points over a 2300x transition range; setup_rise there -0.37 ns against 2.55 ns interpolated). The hold anomaly of the first 0.8 V library (hold_rise +2.44 ns at CLK 0.093, D 0.64 ns against -0.79 ns around it: D's old value not settled in the master at the 18.1 ns phase where Q settles) is gone with phases doubled until the reference delay converges (-1.20 ns there now) | `utflip libcheck docs/sample/liberty/*.lib` | aaf012a |
| U45 | 13 | every check of the issue a CI step that fails on a miss | in CI | OpenSTA, Yosys and the STA path on both committed libraries are (`utflip libcheck docs/sample/liberty/*.lib --tools-only`); the entry checks (U26) are not, while they miss; CI checks the committed libraries rather than writing them afresh (0.8 V: 40 min on 3 workers beside other runs, 1.8 V: 30.5 min on 2) | `.ci/run` | e687f32 |
| U28 | 13 | register kind in a low-voltage Liberty: dfxtp_4 | in a library | not built | `utflip liberty` | - |
| U29 | 13 | register kind in a low-voltage Liberty: dfrtp_2 | in a library | not built | `utflip liberty` | - |
| U30 | 13 | register kind in a low-voltage Liberty: sdfxtp_1 | in a library | not built | `utflip liberty` | - |
| U31 | 13 | register kind in a low-voltage Liberty: dlxbn_1 | in a library | not built | `utflip liberty` | - |
| U32 | 13 | register kind in a low-voltage Liberty: dlclkp_1 | in a library | not built | `utflip liberty` | - |
| U33 | 13 | register kind in a low-voltage Liberty: edfxtp_1 | in a library | not built | `utflip liberty` | - |
| U34 | 14 | Liberty fault: rise and fall swapped | caught | not built | `utflip check --liberty --plant all` | - |
| U35 | 14 | Liberty fault: a unit off by 1000 | caught | not built | `utflip check --liberty --plant all` | - |
| U36 | 14 | Liberty fault: wrong timing sense on inv_1; falling_edge for rising_edge on the flop | caught | not built | `utflip check --liberty --plant all` | - |
| U37 | 14 | Liberty fault: one transistor's length doubled (inv_1 device, dfxtp_1 keeper) | caught | not built | `utflip check --liberty --plant all` | - |
| U38 | 14 | Liberty fault: hold constraints written as setup (min for max) | caught | not built | `utflip check --liberty --plant all` | - |
| U39 | 14 | Liberty against the kit's tt_025C_1v80 per entry type, extracted layout | median <= 10 % | not built | `utflip report` | - |
| U40 | 14 | Liberty against the kit's tt_025C_1v80 per entry type, plain netlist | median <= 25 % | not built | `utflip report` | - |
| U41 | 14 | Liberty cost against a brute force (every entry simulated, constraints bisected to 1 ps) | >= 10x | not built | `python3 benchmarks/liberty_cost.py` | - |

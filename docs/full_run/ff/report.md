# Utflip Qcrit report

Tables: qcrit_dfrtp_2_ff_extracted.csv, qcrit_dfxtp_1_ff_extracted.csv, qcrit_dfxtp_4_ff_extracted.csv, qcrit_dlclkp_1_ff_extracted.csv, qcrit_dlxbn_1_ff_extracted.csv, qcrit_edfxtp_1_ff_extracted.csv, qcrit_sdfxtp_1_ff_extracted.csv (in `.`, relative to this report). Every number below is computed from these tables (this project's runs); rows whose source is `solver` or `surrogate` are model values, labelled as such.

- cells (7): dfrtp_2, dfxtp_1, dfxtp_4, dlclkp_1, dlxbn_1, edfxtp_1, sdfxtp_1
- corners: ff
- netlist: extracted (the cells' layout as Magic extracts it: device junction areas and perimeters, parasitic capacitors)
- supply grid (V): 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5
- temperature grid (C): -50, 0, 27, 125, 200
- rows: 4410; searches (cell, corner, V, T, node, direction): 3240
- rows by status: censored 22, ok 4388
- rows by source: ngspice 850, solver 2, surrogate 3558
- resolution (bracket width) of ok searches: 0.02299 to 0.9416 fC, 0.76 % to 1.00 % of Qcrit

**Model range note.** Temperatures below -40 C or above 125 C (the grid's -50 C and 200 C) extrapolate the sky130 device models, which are stated for -40..125 C. Extrapolated rows in these tables: 1764 of 4410 (at -50, 200 C).

## Smallest Qcrit per cell and supply

Per cell, process corner and supply: the smallest Qcrit over all the cell's nodes and both directions at 27 C, and the worst (smallest) over every temperature of the tables (-50, 0, 27, 125, 200 C), each with the node, direction (and temperature) that has it and its source (ngspice: simulated; solver, surrogate: model values). Fall from 1.5 V = 100 x (Qcrit(1.5 V) - Qcrit(V)) / Qcrit(1.5 V), each of the same quantity; blank without a 1.5 V value. Only ok searches count: a censored one has no upset up to 100 fC (above every value here), and the others have no Qcrit; the last column counts both kinds (see the next two sections).

![ff smallest Qcrit vs supply](smallest_qcrit/qcrit_min_vs_vdd_ff.png)

### dfrtp_2 ff

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.549 | a_1217_47# | 1to0 | surrogate | 77.0 % | 2.31 | a_1217_47# | 1to0 | -50 (extrapolated) | ngspice | 78.0 % | censored 2 |
| 0.8 | 3.138 | a_1217_47# | 1to0 | surrogate | 71.7 % | 2.71 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 74.1 % |  |
| 0.9 | 3.899 | a_1217_47# | 1to0 | surrogate | 64.9 % | 3.271 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 68.8 % |  |
| 1 | 4.817 | a_1217_47# | 1to0 | surrogate | 56.6 % | 4.072 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 61.2 % |  |
| 1.1 | 5.869 | a_1217_47# | 1to0 | ngspice | 47.1 % | 5.06 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 51.7 % |  |
| 1.2 | 7.073 | a_1217_47# | 1to0 | ngspice | 36.3 % | 6.23 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 40.6 % |  |
| 1.3 | 8.317 | a_1217_47# | 1to0 | surrogate | 25.0 % | 7.548 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 28.0 % |  |
| 1.4 | 9.666 | a_1217_47# | 1to0 | surrogate | 12.9 % | 8.961 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 14.5 % |  |
| 1.5 | 11.09 | a_1217_47# | 1to0 | surrogate | 0.0 % | 10.48 | a_1217_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### dfxtp_1 ff

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.644 | a_592_47# | 1to0 | surrogate | 74.7 % | 2.491 | a_592_47# | 1to0 | -50 (extrapolated) | ngspice | 75.7 % | censored 3 |
| 0.8 | 3.234 | a_1017_47# | 1to0 | surrogate | 69.1 % | 2.922 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 71.5 % | censored 1 |
| 0.9 | 3.956 | a_1017_47# | 1to0 | surrogate | 62.2 % | 3.491 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 66.0 % |  |
| 1 | 4.83 | a_1017_47# | 1to0 | ngspice | 53.8 % | 4.276 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 58.3 % |  |
| 1.1 | 5.759 | a_1017_47# | 1to0 | ngspice | 44.9 % | 5.241 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 48.9 % |  |
| 1.2 | 6.83 | a_1017_47# | 1to0 | surrogate | 34.7 % | 6.364 | a_1017_47# | 1to0 | -50 (extrapolated) | surrogate | 38.0 % |  |
| 1.3 | 7.971 | a_1017_47# | 1to0 | surrogate | 23.7 % | 7.567 | a_1017_47# | 1to0 | -50 (extrapolated) | surrogate | 26.3 % |  |
| 1.4 | 9.174 | a_1017_47# | 1to0 | surrogate | 12.2 % | 8.862 | a_1017_47# | 1to0 | -50 (extrapolated) | surrogate | 13.6 % |  |
| 1.5 | 10.45 | a_1017_47# | 1to0 | surrogate | 0.0 % | 10.26 | a_1017_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### dfxtp_4 ff

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.624 | a_475_413# | 1to0 | surrogate | 75.7 % | 2.467 | a_475_413# | 1to0 | -50 (extrapolated) | ngspice | 76.3 % | censored 1 |
| 0.8 | 3.216 | a_572_47# | 1to0 | surrogate | 70.2 % | 2.899 | a_572_47# | 1to0 | -50 (extrapolated) | ngspice | 72.1 % | censored 1 |
| 0.9 | 3.954 | a_572_47# | 1to0 | surrogate | 63.3 % | 3.468 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 66.7 % |  |
| 1 | 4.84 | a_572_47# | 1to0 | surrogate | 55.1 % | 4.252 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 59.1 % |  |
| 1.1 | 5.838 | a_572_47# | 1to0 | ngspice | 45.9 % | 5.217 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 49.8 % |  |
| 1.2 | 6.951 | a_572_47# | 1to0 | surrogate | 35.5 % | 6.34 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 39.1 % |  |
| 1.3 | 8.193 | a_572_47# | 1to0 | ngspice | 24.0 % | 7.595 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 27.0 % |  |
| 1.4 | 9.431 | a_572_47# | 1to0 | surrogate | 12.5 % | 8.961 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 13.9 % |  |
| 1.5 | 10.78 | a_572_47# | 1to0 | surrogate | 0.0 % | 10.4 | a_572_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### dlclkp_1 ff

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.725 | a_651_47# | 1to0 | surrogate | 74.2 % | 2.632 | a_476_413# | 1to0 | -50 (extrapolated) | ngspice | 74.8 % | censored 2 |
| 0.8 | 3.315 | a_651_47# | 1to0 | surrogate | 68.6 % | 3.075 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 70.6 % | censored 1 |
| 0.9 | 4.048 | a_651_47# | 1to0 | surrogate | 61.6 % | 3.677 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 64.8 % |  |
| 1 | 4.906 | a_651_47# | 1to0 | surrogate | 53.5 % | 4.473 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 57.2 % |  |
| 1.1 | 5.853 | a_651_47# | 1to0 | ngspice | 44.5 % | 5.426 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 48.1 % |  |
| 1.2 | 6.931 | a_651_47# | 1to0 | surrogate | 34.3 % | 6.52 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 37.7 % |  |
| 1.3 | 8.098 | a_651_47# | 1to0 | ngspice | 23.3 % | 7.718 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 26.2 % |  |
| 1.4 | 9.263 | a_651_47# | 1to0 | surrogate | 12.2 % | 9.025 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 13.7 % |  |
| 1.5 | 10.55 | a_651_47# | 1to0 | surrogate | 0.0 % | 10.46 | a_651_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### dlxbn_1 ff

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.63 | a_560_47# | 1to0 | surrogate | 75.2 % | 2.511 | a_651_47# | 1to0 | -50 (extrapolated) | ngspice | 75.8 % | censored 1 |
| 0.8 | 3.205 | a_651_47# | 1to0 | surrogate | 69.8 % | 2.928 | a_560_47# | 1to0 | -50 (extrapolated) | ngspice | 71.8 % | censored 1 |
| 0.9 | 3.938 | a_651_47# | 1to0 | surrogate | 62.9 % | 3.52 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 66.1 % |  |
| 1 | 4.804 | a_651_47# | 1to0 | surrogate | 54.7 % | 4.291 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 58.7 % |  |
| 1.1 | 5.767 | a_651_47# | 1to0 | ngspice | 45.6 % | 5.244 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 49.5 % |  |
| 1.2 | 6.884 | a_651_47# | 1to0 | surrogate | 35.1 % | 6.363 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 38.7 % |  |
| 1.3 | 8.05 | a_651_47# | 1to0 | surrogate | 24.1 % | 7.576 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 27.0 % |  |
| 1.4 | 9.333 | a_651_47# | 1to0 | ngspice | 12.0 % | 8.915 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 14.1 % |  |
| 1.5 | 10.6 | a_651_47# | 1to0 | surrogate | 0.0 % | 10.38 | a_651_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### edfxtp_1 ff

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.585 | a_1101_47# | 1to0 | surrogate | 75.1 % | 2.463 | a_1101_47# | 1to0 | -50 (extrapolated) | ngspice | 75.7 % | censored 3 |
| 0.8 | 3.169 | a_1101_47# | 1to0 | surrogate | 69.5 % | 2.903 | a_1101_47# | 1to0 | -50 (extrapolated) | ngspice | 71.4 % | censored 1 |
| 0.9 | 3.875 | a_1101_47# | 1to0 | surrogate | 62.7 % | 3.468 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 65.8 % |  |
| 1 | 4.731 | a_1101_47# | 1to0 | surrogate | 54.5 % | 4.237 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 58.2 % |  |
| 1.1 | 5.688 | a_1101_47# | 1to0 | ngspice | 45.2 % | 5.178 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 48.9 % |  |
| 1.2 | 6.773 | a_1101_47# | 1to0 | ngspice | 34.8 % | 6.261 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 38.2 % |  |
| 1.3 | 7.893 | a_1101_47# | 1to0 | surrogate | 24.0 % | 7.47 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 26.3 % |  |
| 1.4 | 9.101 | a_1101_47# | 1to0 | surrogate | 12.4 % | 8.772 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 13.5 % |  |
| 1.5 | 10.39 | a_1101_47# | 1to0 | surrogate | 0.0 % | 10.14 | a_1101_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### sdfxtp_1 ff

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.594 | a_1349_413# | 1to0 | surrogate | 74.9 % | 2.467 | a_1030_47# | 1to0 | -50 (extrapolated) | ngspice | 75.7 % | censored 3 |
| 0.8 | 3.183 | a_1478_47# | 1to0 | ngspice | 69.2 % | 2.887 | a_1030_47# | 1to0 | -50 (extrapolated) | surrogate | 71.6 % | censored 2 |
| 0.9 | 3.893 | a_1478_47# | 1to0 | surrogate | 62.4 % | 3.468 | a_1030_47# | 1to0 | -50 (extrapolated) | surrogate | 65.8 % |  |
| 1 | 4.739 | a_1478_47# | 1to0 | surrogate | 54.2 % | 4.252 | a_1030_47# | 1to0 | -50 (extrapolated) | surrogate | 58.1 % |  |
| 1.1 | 5.681 | a_1478_47# | 1to0 | ngspice | 45.1 % | 5.192 | a_1478_47# | 1to0 | -50 (extrapolated) | surrogate | 48.9 % |  |
| 1.2 | 6.751 | a_1478_47# | 1to0 | surrogate | 34.7 % | 6.294 | a_1478_47# | 1to0 | -50 (extrapolated) | ngspice | 38.0 % |  |
| 1.3 | 7.877 | a_1478_47# | 1to0 | surrogate | 23.9 % | 7.473 | a_1478_47# | 1to0 | -50 (extrapolated) | surrogate | 26.4 % |  |
| 1.4 | 9.08 | a_1478_47# | 1to0 | surrogate | 12.2 % | 8.768 | a_1478_47# | 1to0 | -50 (extrapolated) | surrogate | 13.6 % |  |
| 1.5 | 10.34 | a_1478_47# | 1to0 | surrogate | 0.0 % | 10.15 | a_1478_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

## Where the cells stop working

No search is unwritable: every cell holds the written bit at every point of these tables.

## Censored

Censored searches: 22, with no upset up to Q_max = 100 fC: there a strike on the node in that direction cannot upset the cell (its Qcrit lies above 100 fC). Nodes censored at the same points share a line; every search is also in the full list further down.

| cell | corner | dir | nodes | searches | where (C: V) |
|---|---|---|---|---|---|
| dfrtp_2 | ff | 0to1 | a_761_289# | 1 | -50 C: 0.7 V |
| dfrtp_2 | ff | 1to0 | a_761_289# | 1 | -50 C: 0.7 V |
| dfxtp_1 | ff | 1to0 | a_1059_315# | 3 | -50 C: 0.7, 0.8 V; 0 C: 0.7 V |
| dfxtp_1 | ff | 1to0 | a_634_159# | 1 | -50 C: 0.7 V |
| dfxtp_4 | ff | 1to0 | a_634_183# | 2 | -50 C: 0.7, 0.8 V |
| dlclkp_1 | ff | 1to0 | a_642_307# | 3 | -50 C: 0.7, 0.8 V; 0 C: 0.7 V |
| dlxbn_1 | ff | 1to0 | a_716_21# | 2 | -50 C: 0.7, 0.8 V |
| edfxtp_1 | ff | 1to0 | a_1150_159# | 3 | -50 C: 0.7, 0.8 V; 0 C: 0.7 V |
| edfxtp_1 | ff | 1to0 | a_791_264# | 1 | -50 C: 0.7 V |
| sdfxtp_1 | ff | 1to0 | a_1092_183# | 2 | -50 C: 0.7, 0.8 V |
| sdfxtp_1 | ff | 1to0 | a_1520_315# | 3 | -50 C: 0.7, 0.8 V; 0 C: 0.7 V |

## Qcrit against supply and temperature

Only ok searches are plotted (filled markers: ngspice; hollow: solver/surrogate). Censored, no_state, unwritable, failed and non_monotonic searches are listed below, never plotted.

![dfrtp_2 Qcrit vs supply](qcrit_vs_vdd_dfrtp_2.png)

![dfrtp_2 Qcrit vs temperature](qcrit_vs_temp_dfrtp_2.png)

![dfxtp_1 Qcrit vs supply](qcrit_vs_vdd_dfxtp_1.png)

![dfxtp_1 Qcrit vs temperature](qcrit_vs_temp_dfxtp_1.png)

![dfxtp_4 Qcrit vs supply](qcrit_vs_vdd_dfxtp_4.png)

![dfxtp_4 Qcrit vs temperature](qcrit_vs_temp_dfxtp_4.png)

![dlclkp_1 Qcrit vs supply](qcrit_vs_vdd_dlclkp_1.png)

![dlclkp_1 Qcrit vs temperature](qcrit_vs_temp_dlclkp_1.png)

![dlxbn_1 Qcrit vs supply](qcrit_vs_vdd_dlxbn_1.png)

![dlxbn_1 Qcrit vs temperature](qcrit_vs_temp_dlxbn_1.png)

![edfxtp_1 Qcrit vs supply](qcrit_vs_vdd_edfxtp_1.png)

![edfxtp_1 Qcrit vs temperature](qcrit_vs_temp_edfxtp_1.png)

![sdfxtp_1 Qcrit vs supply](qcrit_vs_vdd_sdfxtp_1.png)

![sdfxtp_1 Qcrit vs temperature](qcrit_vs_temp_sdfxtp_1.png)

### Searches without a Qcrit (22)

| cell | corner | V | C | node | dir | status | source | message |
|---|---|---|---|---|---|---|---|---|
| dfrtp_2 | ff | 0.7 | -50 | a_761_289# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfrtp_2 | ff | 0.7 | -50 | a_761_289# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ff | 0.7 | -50 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ff | 0.7 | -50 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ff | 0.7 | 0 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ff | 0.8 | -50 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ff | 0.7 | -50 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ff | 0.8 | -50 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ff | 0.7 | -50 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ff | 0.7 | 0 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ff | 0.8 | -50 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ff | 0.7 | -50 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ff | 0.8 | -50 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ff | 0.7 | -50 | a_1150_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ff | 0.7 | -50 | a_791_264# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ff | 0.7 | 0 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ff | 0.8 | -50 | a_1150_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ff | 0.7 | -50 | a_1092_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ff | 0.7 | -50 | a_1520_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ff | 0.7 | 0 | a_1520_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ff | 0.8 | -50 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ff | 0.8 | -50 | a_1520_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |

## ngspice transients

Sum of n_transients per cell, one row per search (the rows of one search share it).

| cell | searches | transients (all) | by source |
|---|---|---|---|
| dfrtp_2 | 540 | 617 | ngspice 617, surrogate 0 |
| dfxtp_1 | 540 | 707 | ngspice 707, surrogate 0 |
| dfxtp_4 | 540 | 607 | ngspice 607, surrogate 0 |
| dlclkp_1 | 270 | 438 | ngspice 438, surrogate 0 |
| dlxbn_1 | 270 | 429 | ngspice 429, surrogate 0 |
| edfxtp_1 | 540 | 651 | ngspice 626, solver 25, surrogate 0 |
| sdfxtp_1 | 540 | 735 | ngspice 707, solver 28, surrogate 0 |
| **total** | 3240 | 4184 | |

## Solver against ngspice

From `validation_ff_extracted.csv`: every row where both engines found a Qcrit, at the roles the bounds apply to (design, holdout, direct); refine points, chosen because the solver is off there, are reported beside, not bounded (the same role sets as `utflip validate`). The **solver is this project's own engine; ngspice is the reference**. err = (solver - ngspice) / ngspice x 100, signed. Issue targets (unchanged): median |err| <= 2 %, worst |err| <= 5 %.

For scale: ngspice's own bracket width (resolution / Qcrit) on these rows is 1.00 % median, 1.00 % at most; both engines' values are bisection results within such brackets.

| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | median target | worst target |
|---|---|---|---|---|---|---|---|
| dfrtp_2 | 94 | 0.43 % | 1.37 % | a_1270_413# 0to1, 1.5 V, 200 C (design) | -1.37 % | **met** | **met** |
| dfxtp_1 | 94 | 0.43 % | 1.57 % | a_1059_315# 1to0, 0.7 V, 200 C (design) | +1.57 % | **met** | **met** |
| dfxtp_4 | 94 | 0.43 % | 2.58 % | a_1062_300# 1to0, 0.7 V, -50 C (design) | +2.58 % | **met** | **met** |
| dlclkp_1 | 47 | 0.46 % | 2.36 % | a_642_307# 1to0, 1.5 V, -50 C (design) | -2.36 % | **met** | **met** |
| dlxbn_1 | 47 | 0.43 % | 1.63 % | a_716_21# 1to0, 0.7 V, 200 C (design) | +1.63 % | **met** | **met** |
| edfxtp_1 | 93 | 0.42 % | 0.85 % | a_1077_413# 0to1, 0.8 V, -50 C (holdout) | -0.85 % | **met** | **met** |
| sdfxtp_1 | 94 | 0.43 % | 2.36 % | a_1520_315# 1to0, 1.5 V, -50 C (design) | -2.36 % | **met** | **met** |

Beside, not bounded (refine points):

| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) |
|---|---|---|---|---|
| dfrtp_2 | 6 | 0.85 % | 0.86 % | a_761_289# 0to1, 0.7 V, 0 C |
| dfxtp_1 | 11 | 1.21 % | 18.22 % | a_1059_315# 1to0, 0.7 V, 27 C |
| dfxtp_4 | 4 | 0.82 % | 0.85 % | a_634_183# 1to0, 0.8 V, 0 C |
| dlclkp_1 | 10 | 1.87 % | 22.49 % | a_642_307# 1to0, 0.7 V, 27 C |
| dlxbn_1 | 8 | 1.87 % | 37.26 % | a_716_21# 1to0, 0.7 V, 0 C |
| edfxtp_1 | 8 | 0.81 % | 0.83 % | a_1150_159# 1to0, 0.8 V, 0 C |
| sdfxtp_1 | 12 | 1.00 % | 17.06 % | a_1520_315# 1to0, 0.7 V, 27 C |

![solver error histograms](solver_error_hist.png)

Histogram bins (err in %, lower edge included):

| bin (%) | dfrtp_2 | dfxtp_1 | dfxtp_4 | dlclkp_1 | dlxbn_1 | edfxtp_1 | sdfxtp_1 |
|---|---|---|---|---|---|---|---|
| < -10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -10..-5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -5..-2 | 0 | 0 | 0 | 1 | 0 | 0 | 1 |
| -2..-1 | 2 | 11 | 5 | 13 | 13 | 0 | 9 |
| -1..+0 | 87 | 81 | 86 | 31 | 33 | 91 | 81 |
| +0..+1 | 5 | 1 | 1 | 1 | 0 | 2 | 2 |
| +1..+2 | 0 | 1 | 0 | 1 | 1 | 0 | 1 |
| +2..+5 | 0 | 0 | 2 | 0 | 0 | 0 | 0 |
| +5..+10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| >= +10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Status disagreements (one engine found a Qcrit, or a different non-ok status, where the other did not):

| cell | ngspice censored/failed, solver ok | solver censored/failed, ngspice ok | both non-ok, different status | both non-ok, same status (agree) |
|---|---|---|---|---|
| dfrtp_2 | 0 | 0 | 0 | 2 |
| dfxtp_1 | 0 | 0 | 0 | 4 |
| dfxtp_4 | 0 | 0 | 0 | 2 |
| dlclkp_1 | 0 | 0 | 0 | 3 |
| dlxbn_1 | 0 | 0 | 0 | 2 |
| edfxtp_1 | 0 | 0 | 0 | 3 |
| sdfxtp_1 | 0 | 0 | 0 | 4 |

## Surrogate holdout

From `validation_ff_extracted.csv`. The surrogate is the solver's Qcrit times a correction fitted to ngspice at the design points. **Holdout** points were never used in the fit: their error is the real out-of-sample error. err = (surrogate - ngspice) / ngspice x 100, signed, over points where ngspice is ok and the surrogate gives a value. Issue target (unchanged): worst holdout |err| <= 5 %.

**Holdout (out of sample)**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | pass (<= 5 %) |
|---|---|---|---|---|---|---|
| dfrtp_2 | 36 | 0.41 % | 0.63 % | a_1270_413# 0to1, 0.8 V, 125 C | +0.63 % | **pass** |
| dfxtp_1 | 36 | 0.41 % | 0.43 % | a_975_413# 0to1, 1 V, 27 C | -0.43 % | **pass** |
| dfxtp_4 | 35 | 0.42 % | 0.61 % | a_1062_300# 1to0, 0.8 V, -50 C | +0.61 % | **pass** |
| dlclkp_1 | 18 | 0.42 % | 0.61 % | a_600_413# 0to1, 1.4 V, 0 C | +0.61 % | **pass** |
| dlxbn_1 | 18 | 0.42 % | 0.62 % | a_674_413# 0to1, 1.4 V, 27 C | +0.62 % | **pass** |
| edfxtp_1 | 35 | 0.42 % | 0.60 % | a_791_264# 0to1, 1.2 V, 27 C | +0.60 % | **pass** |
| sdfxtp_1 | 36 | 0.42 % | 0.62 % | a_933_413# 1to0, 0.8 V, 27 C | +0.62 % | **pass** |

**Design points: in-sample residuals of the fit, not a test**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed |
|---|---|---|---|---|---|
| dfrtp_2 | 58 | 0.01 % | 0.27 % | a_1270_413# 0to1, 0.7 V, -50 C | -0.27 % |
| dfxtp_1 | 58 | 0.01 % | 0.28 % | a_1059_315# 1to0, 1.1 V, 27 C | -0.28 % |
| dfxtp_4 | 59 | 0.01 % | 0.66 % | a_1062_300# 1to0, 0.7 V, -50 C | +0.66 % |
| dlclkp_1 | 29 | 0.12 % | 0.62 % | a_476_413# 1to0, 0.7 V, -50 C | +0.62 % |
| dlxbn_1 | 29 | 0.21 % | 0.61 % | a_651_47# 1to0, 1.5 V, -50 C | -0.61 % |
| edfxtp_1 | 58 | 0.01 % | 0.02 % | a_1717_47# 1to0, 1.5 V, -50 C | -0.02 % |
| sdfxtp_1 | 58 | 0.01 % | 0.27 % | a_1026_413# 0to1, 0.7 V, -50 C | -0.27 % |

Holdout status disagreements (0): ngspice has no Qcrit where the surrogate gives one, or the reverse.

Refine points (the solver is not to be trusted there: next to design points where it is off, or next to points where it found no Qcrit; ngspice searched them and its value is in the tables): 66. Direct points (the solver found no Qcrit): 0. Holdouts lie outside these, where the tables use the surrogate.

## Run cost

From `run_summary_ff_extracted.json`. ngspice transients: simulated afresh in the run (the issue's cost) and taken from the run cache (simulated by an earlier run). Brute force = 16 transients (a direct 16-step bisection) x grid searches. Solver transients are our own engine's, not counted in the ratio. Issue target (unchanged): brute force / ngspice >= 20x, for the default run (tt; other corners '-').

| file | wall (s) | grid searches | ngspice transients (afresh) | ngspice cached | solver transients | brute-force transients | brute / ngspice afresh | brute / ngspice afresh+cached | target | wall <= 30 min |
|---|---|---|---|---|---|---|---|---|---|---|
| `run_summary_ff_extracted.json` | 3725.5 | 3240 | 2290 | 1841 | 53942 | 51840 | 22.6x | 12.5x | - | - |

Per cell (ngspice searches at design, holdout and direct points; transients simulated afresh):

| file | cell | ngspice searches | ngspice transients | transients / search |
|---|---|---|---|---|
| `run_summary_ff_extracted.json` | dfrtp_2 | 102 | 304 | 3.0 |
| `run_summary_ff_extracted.json` | dfxtp_1 | 109 | 397 | 3.6 |
| `run_summary_ff_extracted.json` | dfxtp_4 | 100 | 310 | 3.1 |
| `run_summary_ff_extracted.json` | dlclkp_1 | 60 | 281 | 4.7 |
| `run_summary_ff_extracted.json` | dlxbn_1 | 57 | 268 | 4.7 |
| `run_summary_ff_extracted.json` | edfxtp_1 | 104 | 327 | 3.1 |
| `run_summary_ff_extracted.json` | sdfxtp_1 | 110 | 403 | 3.7 |

## The seed paper's trends, compared (not required)

Seed: the DIL latch paper (Results and Discussion; Abstract; Conclusion). These are comparisons of this project's tables with the paper's statements about its DIL C-element latch (180 nm); a difference is a finding, not an error.

### (a) Qcrit rises with supply

Paper (seed:205-210): "as voltage increases, the current driving increases, and therefore the threshold will increase"; +124 % to +207 % from 0.7 to 1.5 V.

Series (cell, node, direction, temperature) over the supply grid, ok points only: **346 of 360 rise strictly at every step**, 14 do not.

Of the 14 counter-examples, 2 have their worst drop within the two points' resolution (bracket widths summed).

| cell | node | dir | C | step | Qcrit (fC) | change | within resolution |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | a_634_159# | 1to0 | -50 | 0.8 -> 0.9 V | 77.72 -> 12.58 [surrogate] | -83.8 % | no |
| edfxtp_1 | a_791_264# | 1to0 | -50 | 0.8 -> 0.9 V | 19.94 -> 8.916 | -55.3 % | no |
| dlclkp_1 | a_642_307# | 1to0 | 27 | 0.7 -> 0.8 V | 22.2 -> 11.09 | -50.1 % | no |
| dfrtp_2 | a_761_289# | 1to0 | -50 | 0.8 -> 0.9 V | 24.52 -> 12.27 [surrogate] | -50.0 % | no |
| dlxbn_1 | a_716_21# | 1to0 | 0 | 0.7 -> 0.8 V | 19.35 -> 11.94 | -38.3 % | no |
| dfrtp_2 | a_761_289# | 0to1 | 0 | 0.7 -> 0.8 V | 22.44 -> 15 | -33.2 % | no |
| dfxtp_1 | a_1059_315# | 1to0 | 27 | 0.7 -> 0.8 V | 16.44 -> 11.55 | -29.8 % | no |
| sdfxtp_1 | a_1520_315# | 1to0 | 27 | 0.7 -> 0.8 V | 14.55 -> 11.18 | -23.1 % | no |
| edfxtp_1 | a_1150_159# | 1to0 | 27 | 0.7 -> 0.8 V | 11.22 -> 9.075 | -19.1 % | no |
| dfrtp_2 | a_761_289# | 0to1 | 27 | 0.7 -> 0.8 V | 16.76 [surrogate] -> 15 [surrogate] | -10.5 % | no |
| ... 4 more | | | | | | | |

### (b) a weaker fall with temperature

Paper (seed:216-220, 256-258): Qcrit falls 3.7 % to 16.8 % from -50 to 200 C; "The temperature changes have a smaller effect compared with the voltage changes."

Relative change of Qcrit over the temperature range (lowest to highest ok temperature, at fixed supply) and over the supply range (at fixed temperature), per node and direction; medians and extremes per cell.

| cell | T range (C) | median dQ/Q over T | min..max over T | series rising with T | V range (V) | median dQ/Q over V | min..max over V |
|---|---|---|---|---|---|---|---|
| dfrtp_2 | -50..200 | +14.9 % | -48.5 %..+71.8 % | 72 of 108 | 0.7..1.5 | +353.4 % | +43.3 %..+992.5 % |
| dfxtp_1 | -50..200 | +10.2 % | -83.3 %..+78.1 % | 65 of 108 | 0.7..1.5 | +374.5 % | -58.5 %..+1231.7 % |
| dfxtp_4 | -50..200 | +13.4 % | -29.1 %..+93.8 % | 68 of 108 | 0.7..1.5 | +357.1 % | +150.9 %..+1247.6 % |
| dlclkp_1 | -50..200 | +8.1 % | -48.5 %..+67.7 % | 33 of 54 | 0.7..1.5 | +362.8 % | +52.0 %..+1151.4 % |
| dlxbn_1 | -50..200 | +11.2 % | -35.2 %..+83.0 % | 35 of 54 | 0.7..1.5 | +378.5 % | +87.0 %..+1173.2 % |
| edfxtp_1 | -50..200 | +10.9 % | -45.2 %..+71.9 % | 70 of 108 | 0.7..1.5 | +353.4 % | +29.0 %..+1139.2 % |
| sdfxtp_1 | -50..200 | +10.5 % | -30.8 %..+80.4 % | 67 of 108 | 0.7..1.5 | +378.6 % | +138.1 %..+1214.3 % |

Median |change| over temperature smaller than over supply in 7 of 7 cells; dfrtp_2: 21.3 % vs 353.4 %; dfxtp_1: 20.7 % vs 374.5 %; dfxtp_4: 20.9 % vs 357.1 %; dlclkp_1: 20.3 % vs 362.8 %; dlxbn_1: 21.1 % vs 378.5 %; edfxtp_1: 20.2 % vs 353.4 %; sdfxtp_1: 19.4 % vs 378.6 %.

Where Qcrit rises with temperature instead (410 series; largest first, at most 10):

| cell | node | dir | V | change over T |
|---|---|---|---|---|
| dfxtp_4 | a_891_413# | 0to1 | 0.7 | +93.8 % |
| dlxbn_1 | a_560_47# | 0to1 | 0.7 | +83.0 % |
| dfxtp_4 | a_975_413# | 0to1 | 0.7 | +82.8 % |
| sdfxtp_1 | a_1349_413# | 0to1 | 0.7 | +80.4 % |
| dfxtp_1 | a_891_413# | 0to1 | 0.7 | +78.1 % |
| dfxtp_4 | a_891_413# | 0to1 | 0.8 | +72.2 % |
| edfxtp_1 | a_986_413# | 0to1 | 0.7 | +71.9 % |
| dfrtp_2 | a_543_47# | 0to1 | 0.7 | +71.8 % |
| dlxbn_1 | a_674_413# | 0to1 | 0.7 | +69.8 % |
| dlclkp_1 | a_476_413# | 0to1 | 0.7 | +67.7 % |

### (c) NMOS drains more sensitive than PMOS drains

Paper (seed:10-12, 266, 471-472): the NMOS drain is more sensitive to voltage and temperature variation than the PMOS drain (note: seed:404-405 says the PMOS drain's *probability* is higher). Compared here as: Qcrit of 1to0 (charge pulled out of a high net: NMOS drain) below Qcrit of 0to1 (PMOS drain) on the same node and point.

1to0 < 0to1 in **1007 of 1059 pairs (95.1 %)**; exceptions: 52.

| cell | V | C | node | 1to0 (fC) | 0to1 (fC) | ratio |
|---|---|---|---|---|---|---|
| dfxtp_1 | 0.8 | -50 | a_634_159# | 77.72 | 12.22 [surrogate] | 6.36 |
| dlclkp_1 | 0.7 | 27 | a_642_307# | 22.2 | 7.703 [surrogate] | 2.88 |
| edfxtp_1 | 0.8 | -50 | a_791_264# | 19.94 | 8.9 | 2.24 |
| dlxbn_1 | 0.7 | 0 | a_716_21# | 19.35 | 8.991 [surrogate] | 2.15 |
| dfxtp_1 | 0.7 | 27 | a_1059_315# | 16.44 | 8.205 [surrogate] | 2 |
| sdfxtp_1 | 0.7 | 27 | a_1520_315# | 14.55 | 8.08 [surrogate] | 1.8 |
| dfrtp_2 | 0.7 | -50 | a_1283_21# | 6.682 | 4.377 | 1.53 |
| edfxtp_1 | 0.7 | 27 | a_1150_159# | 11.22 | 7.498 [surrogate] | 1.5 |
| dfxtp_4 | 0.7 | 0 | a_634_183# | 10.75 | 7.232 [surrogate] | 1.49 |
| dfrtp_2 | 0.8 | -50 | a_761_289# | 24.52 | 16.76 | 1.46 |
| ... 42 more | | | | | | |

## Relative upset probability

The probability columns are omitted: no reference Qs was given (it is an input, with its gate length; no value is assumed). The seed paper's gate-length fits, which scale a reference Qs to the cells' gate length, are printed below all the same.

### Qs gate-length fits (the DIL latch paper, Results and Discussion, Equations 2-9, seed:280-341; after Hazucha & Svensson 2000)

Qs(L) = Qs_ref * fV(L) fD(L) / (fV(L_ref) fD(L_ref))  (Eqs. 2-3), L in um.

#### Fits (Eqs. 4-7)

- fV_N = 0.16 L + 1.01  (seed:299)
- fV_P = 0.32 L + 0.79 for L <= 0.35; 0.0065 L + 0.9 above  (seed:300-302; OCR prints 10.0065)
- fD_N = 1.4 L + 0.14  (seed:304)
- fD_P = 1.85 L + 0.005  (seed:306)

#### Products fV*fD (Eqs. 8-9)

| product | recomputed | printed |
|---|---|---|
| N (Eq. 8) | 0.224 L^2 + 1.4364 L + 0.1414 | 0.22 L^2 + 1.44 L + 0.14 |
| P, L <= 0.35 um (Eq. 9) | 0.592 L^2 + 1.4631 L + 0.00395 | 0.59 L^2 + 1.46 L + 0.004 |
| P, L > 0.35 um (Eq. 9) | 0.012025 L^2 + 1.6650325 L + 0.0045 | 0.0129 L^2 + 1.67 L + 0.0045 |

#### Disagreements (rel_tol 1e-3)

- nfet L^0: printed 0.14, recomputed 0.1414 (rel diff 0.0099; rounding only)
- nfet L^1: printed 1.44, recomputed 1.4364 (rel diff 0.00251; rounding only)
- nfet L^2: printed 0.22, recomputed 0.224 (rel diff 0.0179; rounding only)
- pfet_short L^0: printed 0.004, recomputed 0.00395 (rel diff 0.0127; rounding only)
- pfet_short L^1: printed 1.46, recomputed 1.4631 (rel diff 0.00212; rounding only)
- pfet_short L^2: printed 0.59, recomputed 0.592 (rel diff 0.00338; rounding only)
- pfet_long L^1: printed 1.67, recomputed 1.6650325 (rel diff 0.00298; rounding only)
- pfet_long L^2: printed 0.0129, recomputed 0.012025 (rel diff 0.0728; NOT a rounding of the recomputed value)

#### Values

| L (um) | fV_N | fD_N | fV_N*fD_N | fV_P | fD_P | fV_P*fD_P | printed N | printed P |
|---|---|---|---|---|---|---|---|---|
| 0.15 | 1.034 | 0.35 | 0.3619 | 0.838 | 0.2825 | 0.236735 | 0.36095 | 0.236275 |
| 0.18 | 1.0388 | 0.392 | 0.40721 | 0.8476 | 0.338 | 0.286489 | 0.406328 | 0.285916 |

Qs(0.15)/Qs(0.18): N 0.888732, P 0.826332

# Utflip Qcrit report

Tables: qcrit_dfrtp_2_tt_extracted.csv, qcrit_dfxtp_1_tt_extracted.csv, qcrit_dfxtp_4_tt_extracted.csv, qcrit_dlclkp_1_tt_extracted.csv, qcrit_dlxbn_1_tt_extracted.csv, qcrit_edfxtp_1_tt_extracted.csv, qcrit_sdfxtp_1_tt_extracted.csv (in `.`, relative to this report). Every number below is computed from these tables (this project's runs); rows whose source is `solver` or `surrogate` are model values, labelled as such.

- cells (7): dfrtp_2, dfxtp_1, dfxtp_4, dlclkp_1, dlxbn_1, edfxtp_1, sdfxtp_1
- corners: tt
- netlist: extracted (the cells' layout as Magic extracts it: device junction areas and perimeters, parasitic capacitors)
- supply grid (V): 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5
- temperature grid (C): -50, 0, 27, 125, 200
- rows: 4410; searches (cell, corner, V, T, node, direction): 3240
- rows by status: censored 71, ok 4339
- rows by source: ngspice 865, solver 49, surrogate 3496
- resolution (bracket width) of ok searches: 0.02205 to 0.8559 fC, 0.99 % to 1.00 % of Qcrit

**Model range note.** Temperatures below -40 C or above 125 C (the grid's -50 C and 200 C) extrapolate the sky130 device models, which are stated for -40..125 C. Extrapolated rows in these tables: 1764 of 4410 (at -50, 200 C).

## Smallest Qcrit per cell and supply

Per cell, process corner and supply: the smallest Qcrit over all the cell's nodes and both directions at 27 C, and the worst (smallest) over every temperature of the tables (-50, 0, 27, 125, 200 C), each with the node, direction (and temperature) that has it and its source (ngspice: simulated; solver, surrogate: model values). Fall from 1.5 V = 100 x (Qcrit(1.5 V) - Qcrit(V)) / Qcrit(1.5 V), each of the same quantity; blank without a 1.5 V value. Only ok searches count: a censored one has no upset up to 100 fC (above every value here), and the others have no Qcrit; the last column counts both kinds (see the next two sections).

![tt smallest Qcrit vs supply](smallest_qcrit/qcrit_min_vs_vdd_tt.png)

### dfrtp_2 tt

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.393 | a_1108_47# | 1to0 | surrogate | 75.7 % | 2.248 | a_543_47# | 0to1 | -50 (extrapolated) | ngspice | 75.7 % | censored 6 |
| 0.8 | 2.832 | a_1108_47# | 1to0 | surrogate | 71.3 % | 2.62 | a_1108_47# | 1to0 | -50 (extrapolated) | surrogate | 71.6 % | censored 2 |
| 0.9 | 3.413 | a_1217_47# | 1to0 | surrogate | 65.4 % | 3.02 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 67.3 % | censored 1 |
| 1 | 4.166 | a_1217_47# | 1to0 | surrogate | 57.7 % | 3.569 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 61.4 % |  |
| 1.1 | 5.084 | a_1217_47# | 1to0 | ngspice | 48.4 % | 4.362 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 52.8 % |  |
| 1.2 | 6.154 | a_1217_47# | 1to0 | ngspice | 37.5 % | 5.374 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 41.9 % |  |
| 1.3 | 7.296 | a_1217_47# | 1to0 | surrogate | 26.0 % | 6.558 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 29.0 % |  |
| 1.4 | 8.536 | a_1217_47# | 1to0 | surrogate | 13.4 % | 7.845 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 15.1 % |  |
| 1.5 | 9.854 | a_1217_47# | 1to0 | surrogate | 0.0 % | 9.241 | a_1217_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### dfxtp_1 tt

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.412 | a_466_413# | 1to0 | surrogate | 74.5 % | 2.31 | a_891_413# | 0to1 | -50 (extrapolated) | ngspice | 75.0 % | censored 6 |
| 0.8 | 2.868 | a_592_47# | 1to0 | surrogate | 69.7 % | 2.746 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 70.2 % | censored 5 |
| 0.9 | 3.452 | a_592_47# | 1to0 | surrogate | 63.5 % | 3.177 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 65.6 % | censored 2 |
| 1 | 4.211 | a_891_413# | 1to0 | ngspice | 55.5 % | 3.75 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 59.4 % |  |
| 1.1 | 5.06 | a_1017_47# | 1to0 | ngspice | 46.5 % | 4.534 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 50.8 % |  |
| 1.2 | 6.041 | a_1017_47# | 1to0 | surrogate | 36.2 % | 5.523 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 40.1 % |  |
| 1.3 | 7.123 | a_1017_47# | 1to0 | surrogate | 24.7 % | 6.668 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 27.7 % |  |
| 1.4 | 8.269 | a_1017_47# | 1to0 | surrogate | 12.6 % | 7.939 | a_1017_47# | 1to0 | -50 (extrapolated) | surrogate | 13.9 % |  |
| 1.5 | 9.461 | a_1017_47# | 1to0 | surrogate | 0.0 % | 9.226 | a_1017_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### dfxtp_4 tt

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.393 | a_475_413# | 1to0 | surrogate | 75.2 % | 2.216 | a_891_413# | 0to1 | -50 (extrapolated) | ngspice | 76.1 % | censored 5 |
| 0.8 | 2.844 | a_475_413# | 1to0 | surrogate | 70.5 % | 2.707 | a_475_413# | 1to0 | -50 (extrapolated) | ngspice | 70.8 % | censored 3 |
| 0.9 | 3.428 | a_572_47# | 1to0 | surrogate | 64.4 % | 3.146 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 66.0 % | censored 2 |
| 1 | 4.174 | a_572_47# | 1to0 | surrogate | 56.7 % | 3.719 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 59.8 % |  |
| 1.1 | 5.052 | a_572_47# | 1to0 | ngspice | 47.6 % | 4.511 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 51.3 % |  |
| 1.2 | 6.064 | a_572_47# | 1to0 | surrogate | 37.1 % | 5.499 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 40.6 % |  |
| 1.3 | 7.214 | a_572_47# | 1to0 | ngspice | 25.1 % | 6.637 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 28.3 % |  |
| 1.4 | 8.379 | a_572_47# | 1to0 | surrogate | 13.0 % | 7.908 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 14.6 % |  |
| 1.5 | 9.634 | a_572_47# | 1to0 | surrogate | 0.0 % | 9.257 | a_572_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### dlclkp_1 tt

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.538 | a_476_413# | 1to0 | surrogate | 73.5 % | 2.534 | a_476_413# | 0to1 | -50 (extrapolated) | ngspice | 73.1 % | censored 3 |
| 0.8 | 3.013 | a_476_413# | 1to0 | surrogate | 68.6 % | 2.942 | a_476_413# | 1to0 | -50 (extrapolated) | surrogate | 68.7 % | censored 3 |
| 0.9 | 3.609 | a_651_47# | 1to0 | surrogate | 62.4 % | 3.397 | a_476_413# | 1to0 | -50 (extrapolated) | surrogate | 63.9 % | censored 1 |
| 1 | 4.346 | a_651_47# | 1to0 | surrogate | 54.7 % | 4.001 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 57.5 % |  |
| 1.1 | 5.225 | a_651_47# | 1to0 | ngspice | 45.5 % | 4.809 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 48.9 % |  |
| 1.2 | 6.198 | a_651_47# | 1to0 | surrogate | 35.3 % | 5.782 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 38.6 % |  |
| 1.3 | 7.293 | a_651_47# | 1to0 | ngspice | 23.9 % | 6.904 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 26.7 % |  |
| 1.4 | 8.41 | a_651_47# | 1to0 | surrogate | 12.3 % | 8.112 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 13.8 % |  |
| 1.5 | 9.587 | a_651_47# | 1to0 | surrogate | 0.0 % | 9.414 | a_651_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### dlxbn_1 tt

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.405 | a_560_47# | 1to0 | surrogate | 74.7 % | 2.255 | a_560_47# | 0to1 | -50 (extrapolated) | ngspice | 75.5 % | censored 3 |
| 0.8 | 2.856 | a_560_47# | 1to0 | surrogate | 70.0 % | 2.777 | a_560_47# | 1to0 | -50 (extrapolated) | ngspice | 69.8 % | censored 2 |
| 0.9 | 3.428 | a_651_47# | 1to0 | surrogate | 63.9 % | 3.201 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 65.2 % | censored 1 |
| 1 | 4.166 | a_651_47# | 1to0 | surrogate | 56.2 % | 3.774 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 59.0 % |  |
| 1.1 | 5.037 | a_651_47# | 1to0 | ngspice | 47.0 % | 4.558 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 50.5 % |  |
| 1.2 | 6.033 | a_651_47# | 1to0 | surrogate | 36.5 % | 5.531 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 39.9 % |  |
| 1.3 | 7.123 | a_651_47# | 1to0 | surrogate | 25.1 % | 6.653 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 27.8 % |  |
| 1.4 | 8.318 | a_651_47# | 1to0 | ngspice | 12.5 % | 7.892 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 14.3 % |  |
| 1.5 | 9.508 | a_651_47# | 1to0 | surrogate | 0.0 % | 9.21 | a_651_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### edfxtp_1 tt

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.365 | a_986_413# | 1to0 | surrogate | 74.7 % | 2.263 | a_986_413# | 0to1 | -50 (extrapolated) | ngspice | 75.0 % | censored 6 |
| 0.8 | 2.813 | a_1101_47# | 1to0 | surrogate | 69.9 % | 2.73 | a_1101_47# | 1to0 | -50 (extrapolated) | ngspice | 69.9 % | censored 5 |
| 0.9 | 3.381 | a_1101_47# | 1to0 | surrogate | 63.8 % | 3.154 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 65.2 % | censored 2 |
| 1 | 4.103 | a_1101_47# | 1to0 | surrogate | 56.0 % | 3.726 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 58.9 % |  |
| 1.1 | 4.966 | a_1101_47# | 1to0 | ngspice | 46.8 % | 4.503 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 50.3 % |  |
| 1.2 | 5.965 | a_1101_47# | 1to0 | ngspice | 36.1 % | 5.46 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 39.8 % |  |
| 1.3 | 6.998 | a_1101_47# | 1to0 | surrogate | 25.0 % | 6.574 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 27.5 % |  |
| 1.4 | 8.143 | a_1101_47# | 1to0 | surrogate | 12.8 % | 7.782 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 14.2 % |  |
| 1.5 | 9.335 | a_1101_47# | 1to0 | surrogate | 0.0 % | 9.069 | a_1101_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### sdfxtp_1 tt

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.365 | a_1349_413# | 1to0 | surrogate | 74.7 % | 2.251 | a_1349_413# | 0to1 | -50 (extrapolated) | ngspice | 75.3 % | censored 6 |
| 0.8 | 2.829 | a_1478_47# | 1to0 | ngspice | 69.8 % | 2.714 | a_1030_47# | 1to0 | -50 (extrapolated) | surrogate | 70.2 % | censored 5 |
| 0.9 | 3.397 | a_1478_47# | 1to0 | surrogate | 63.7 % | 3.146 | a_1030_47# | 1to0 | -50 (extrapolated) | surrogate | 65.5 % | censored 2 |
| 1 | 4.127 | a_1478_47# | 1to0 | surrogate | 55.9 % | 3.719 | a_1030_47# | 1to0 | -50 (extrapolated) | surrogate | 59.2 % |  |
| 1.1 | 4.982 | a_1478_47# | 1to0 | ngspice | 46.7 % | 4.503 | a_1030_47# | 1to0 | -50 (extrapolated) | surrogate | 50.6 % |  |
| 1.2 | 5.954 | a_1478_47# | 1to0 | surrogate | 36.3 % | 5.515 | a_1030_47# | 1to0 | -50 (extrapolated) | ngspice | 39.5 % |  |
| 1.3 | 7.029 | a_1478_47# | 1to0 | surrogate | 24.8 % | 6.605 | a_1478_47# | 1to0 | -50 (extrapolated) | surrogate | 27.5 % |  |
| 1.4 | 8.159 | a_1478_47# | 1to0 | surrogate | 12.8 % | 7.829 | a_1478_47# | 1to0 | -50 (extrapolated) | surrogate | 14.1 % |  |
| 1.5 | 9.351 | a_1478_47# | 1to0 | surrogate | 0.0 % | 9.116 | a_1478_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

## Where the cells stop working

No search is unwritable: every cell holds the written bit at every point of these tables.

## Censored

Censored searches: 71, with no upset up to Q_max = 100 fC: there a strike on the node in that direction cannot upset the cell (its Qcrit lies above 100 fC). Nodes censored at the same points share a line; every search is also in the full list further down.

| cell | corner | dir | nodes | searches | where (C: V) |
|---|---|---|---|---|---|
| dfrtp_2 | tt | 0to1 | a_761_289# | 3 | -50 C: 0.7 V; 0 C: 0.7 V; 27 C: 0.7 V |
| dfrtp_2 | tt | 1to0 | a_761_289# | 6 | -50 C: 0.7, 0.8, 0.9 V; 0 C: 0.7, 0.8 V; 27 C: 0.7 V |
| dfxtp_1 | tt | 1to0 | a_1059_315# | 7 | -50 C: 0.7, 0.8, 0.9 V; 0 C: 0.7, 0.8 V; 27 C: 0.7, 0.8 V |
| dfxtp_1 | tt | 1to0 | a_634_159# | 6 | -50 C: 0.7, 0.8, 0.9 V; 0 C: 0.7, 0.8 V; 27 C: 0.7 V |
| dfxtp_4 | tt | 1to0 | a_1062_300# | 4 | -50 C: 0.7, 0.8, 0.9 V; 0 C: 0.7 V |
| dfxtp_4 | tt | 1to0 | a_634_183# | 6 | -50 C: 0.7, 0.8, 0.9 V; 0 C: 0.7, 0.8 V; 27 C: 0.7 V |
| dlclkp_1 | tt | 1to0 | a_642_307# | 7 | -50 C: 0.7, 0.8, 0.9 V; 0 C: 0.7, 0.8 V; 27 C: 0.7, 0.8 V |
| dlxbn_1 | tt | 1to0 | a_716_21# | 6 | -50 C: 0.7, 0.8, 0.9 V; 0 C: 0.7, 0.8 V; 27 C: 0.7 V |
| edfxtp_1 | tt | 1to0 | a_1150_159# | 7 | -50 C: 0.7, 0.8, 0.9 V; 0 C: 0.7, 0.8 V; 27 C: 0.7, 0.8 V |
| edfxtp_1 | tt | 1to0 | a_791_264# | 6 | -50 C: 0.7, 0.8, 0.9 V; 0 C: 0.7, 0.8 V; 27 C: 0.7 V |
| sdfxtp_1 | tt | 1to0 | a_1092_183# | 6 | -50 C: 0.7, 0.8, 0.9 V; 0 C: 0.7, 0.8 V; 27 C: 0.7 V |
| sdfxtp_1 | tt | 1to0 | a_1520_315# | 7 | -50 C: 0.7, 0.8, 0.9 V; 0 C: 0.7, 0.8 V; 27 C: 0.7, 0.8 V |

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

### Searches without a Qcrit (71)

| cell | corner | V | C | node | dir | status | source | message |
|---|---|---|---|---|---|---|---|---|
| dfrtp_2 | tt | 0.7 | -50 | a_761_289# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfrtp_2 | tt | 0.7 | -50 | a_761_289# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfrtp_2 | tt | 0.7 | 0 | a_761_289# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | tt | 0.7 | 0 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | tt | 0.7 | 27 | a_761_289# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | tt | 0.7 | 27 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | tt | 0.8 | -50 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | tt | 0.8 | 0 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | tt | 0.9 | -50 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.7 | -50 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | -50 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | 0 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | 0 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | 27 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.7 | 27 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.8 | -50 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.8 | -50 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.8 | 0 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.8 | 0 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.8 | 27 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.9 | -50 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.9 | -50 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | tt | 0.7 | -50 | a_1062_300# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | tt | 0.7 | -50 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | tt | 0.7 | 0 | a_1062_300# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | tt | 0.7 | 0 | a_634_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | tt | 0.7 | 27 | a_634_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | tt | 0.8 | -50 | a_1062_300# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | tt | 0.8 | -50 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | tt | 0.8 | 0 | a_634_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | tt | 0.9 | -50 | a_1062_300# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | tt | 0.9 | -50 | a_634_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | tt | 0.7 | -50 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | tt | 0.7 | 0 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | tt | 0.7 | 27 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | tt | 0.8 | -50 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | tt | 0.8 | 0 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | tt | 0.8 | 27 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | tt | 0.9 | -50 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | tt | 0.7 | -50 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | tt | 0.7 | 0 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | tt | 0.7 | 27 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | tt | 0.8 | -50 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | tt | 0.8 | 0 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | tt | 0.9 | -50 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.7 | -50 | a_1150_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | tt | 0.7 | -50 | a_791_264# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | tt | 0.7 | 0 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.7 | 0 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.7 | 27 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.7 | 27 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.8 | -50 | a_1150_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | tt | 0.8 | -50 | a_791_264# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | tt | 0.8 | 0 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.8 | 0 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.8 | 27 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.9 | -50 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.9 | -50 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.7 | -50 | a_1092_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | tt | 0.7 | -50 | a_1520_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | tt | 0.7 | 0 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.7 | 0 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.7 | 27 | a_1092_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | tt | 0.7 | 27 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.8 | -50 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.8 | -50 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.8 | 0 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.8 | 0 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.8 | 27 | a_1520_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | tt | 0.9 | -50 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.9 | -50 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |

## ngspice transients

Sum of n_transients per cell, one row per search (the rows of one search share it).

| cell | searches | transients (all) | by source |
|---|---|---|---|
| dfrtp_2 | 540 | 841 | ngspice 657, solver 184, surrogate 0 |
| dfxtp_1 | 540 | 867 | ngspice 658, solver 209, surrogate 0 |
| dfxtp_4 | 540 | 813 | ngspice 657, solver 156, surrogate 0 |
| dlclkp_1 | 270 | 448 | ngspice 334, solver 114, surrogate 0 |
| dlxbn_1 | 270 | 428 | ngspice 337, solver 91, surrogate 0 |
| edfxtp_1 | 540 | 869 | ngspice 658, solver 211, surrogate 0 |
| sdfxtp_1 | 540 | 877 | ngspice 660, solver 217, surrogate 0 |
| **total** | 3240 | 5143 | |

## Solver against ngspice

From `validation_tt_extracted.csv`: every row where both engines found a Qcrit, at the roles the bounds apply to (design, holdout, direct); refine points, chosen because the solver is off there, are reported beside, not bounded (the same role sets as `utflip validate`). The **solver is this project's own engine; ngspice is the reference**. err = (solver - ngspice) / ngspice x 100, signed. Issue targets (unchanged): median |err| <= 2 %, worst |err| <= 5 %.

For scale: ngspice's own bracket width (resolution / Qcrit) on these rows is 1.00 % median, 1.00 % at most; both engines' values are bisection results within such brackets.

| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | median target | worst target |
|---|---|---|---|---|---|---|---|
| dfrtp_2 | 94 | 0.42 % | 1.41 % | a_1270_413# 0to1, 1.5 V, 200 C (design) | -1.41 % | **met** | **met** |
| dfxtp_1 | 92 | 0.42 % | 0.84 % | a_634_159# 0to1, 0.7 V, 0 C (holdout) | -0.84 % | **met** | **met** |
| dfxtp_4 | 92 | 0.42 % | 0.84 % | a_1062_300# 1to0, 1.4 V, 125 C (holdout) | -0.84 % | **met** | **met** |
| dlclkp_1 | 46 | 0.42 % | 1.41 % | a_600_413# 0to1, 1.5 V, 200 C (design) | -1.41 % | **met** | **met** |
| dlxbn_1 | 46 | 0.42 % | 1.41 % | a_674_413# 0to1, 1.5 V, 200 C (design) | -1.41 % | **met** | **met** |
| edfxtp_1 | 92 | 0.43 % | 1.36 % | a_1675_413# 0to1, 1.5 V, 200 C (design) | -1.36 % | **met** | **met** |
| sdfxtp_1 | 92 | 0.42 % | 0.85 % | a_1030_47# 1to0, 0.8 V, 27 C (holdout) | -0.85 % | **met** | **met** |

Beside, not bounded (refine points):

| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) |
|---|---|---|---|---|
| dfrtp_2 | 12 | 0.80 % | 0.85 % | a_761_289# 1to0, 0.7 V, 125 C |
| dfxtp_1 | 14 | 0.80 % | 0.86 % | a_634_159# 1to0, 0.8 V, 125 C |
| dfxtp_4 | 13 | 0.80 % | 0.86 % | a_634_183# 1to0, 0.8 V, 125 C |
| dlclkp_1 | 7 | 0.79 % | 0.83 % | a_642_307# 1to0, 0.9 V, 0 C |
| dlxbn_1 | 7 | 0.78 % | 0.83 % | a_716_21# 1to0, 0.9 V, 0 C |
| edfxtp_1 | 14 | 0.82 % | 0.85 % | a_1150_159# 1to0, 0.9 V, 125 C |
| sdfxtp_1 | 14 | 0.80 % | 0.86 % | a_1092_183# 1to0, 0.8 V, 125 C |

![solver error histograms](solver_error_hist.png)

Histogram bins (err in %, lower edge included):

| bin (%) | dfrtp_2 | dfxtp_1 | dfxtp_4 | dlclkp_1 | dlxbn_1 | edfxtp_1 | sdfxtp_1 |
|---|---|---|---|---|---|---|---|
| < -10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -10..-5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -5..-2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -2..-1 | 1 | 0 | 0 | 1 | 1 | 1 | 0 |
| -1..+0 | 86 | 90 | 90 | 43 | 45 | 90 | 91 |
| +0..+1 | 7 | 2 | 2 | 2 | 0 | 1 | 1 |
| +1..+2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| +2..+5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| +5..+10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| >= +10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Status disagreements (one engine found a Qcrit, or a different non-ok status, where the other did not):

| cell | ngspice censored/failed, solver ok | solver censored/failed, ngspice ok | both non-ok, different status | both non-ok, same status (agree) |
|---|---|---|---|---|
| dfrtp_2 | 0 | 0 | 0 | 2 |
| dfxtp_1 | 0 | 0 | 0 | 4 |
| dfxtp_4 | 0 | 0 | 0 | 4 |
| dlclkp_1 | 0 | 0 | 0 | 2 |
| dlxbn_1 | 0 | 0 | 0 | 2 |
| edfxtp_1 | 0 | 0 | 0 | 4 |
| sdfxtp_1 | 0 | 0 | 0 | 4 |

## Surrogate holdout

From `validation_tt_extracted.csv`. The surrogate is the solver's Qcrit times a correction fitted to ngspice at the design points. **Holdout** points were never used in the fit: their error is the real out-of-sample error. err = (surrogate - ngspice) / ngspice x 100, signed, over points where ngspice is ok and the surrogate gives a value. Issue target (unchanged): worst holdout |err| <= 5 %.

**Holdout (out of sample)**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | pass (<= 5 %) |
|---|---|---|---|---|---|---|
| dfrtp_2 | 36 | 0.41 % | 0.62 % | a_543_47# 1to0, 1.2 V, 27 C | +0.62 % | **pass** |
| dfxtp_1 | 34 | 0.40 % | 0.60 % | a_891_413# 0to1, 1 V, 27 C | +0.60 % | **pass** |
| dfxtp_4 | 34 | 0.41 % | 0.57 % | a_475_413# 1to0, 0.8 V, -50 C | +0.57 % | **pass** |
| dlclkp_1 | 17 | 0.43 % | 0.61 % | a_600_413# 0to1, 0.7 V, 125 C | +0.61 % | **pass** |
| dlxbn_1 | 17 | 0.41 % | 0.59 % | a_674_413# 0to1, 1 V, 125 C | +0.59 % | **pass** |
| edfxtp_1 | 34 | 0.40 % | 0.60 % | a_1675_413# 0to1, 1.2 V, 27 C | +0.60 % | **pass** |
| sdfxtp_1 | 34 | 0.41 % | 0.60 % | a_933_413# 1to0, 1.3 V, 200 C | +0.60 % | **pass** |

**Design points: in-sample residuals of the fit, not a test**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed |
|---|---|---|---|---|---|
| dfrtp_2 | 58 | 0.00 % | 0.30 % | a_1270_413# 0to1, 0.7 V, -50 C | -0.30 % |
| dfxtp_1 | 58 | 0.00 % | 0.02 % | a_561_413# 0to1, 1.5 V, -50 C | +0.02 % |
| dfxtp_4 | 58 | 0.00 % | 0.02 % | a_568_413# 0to1, 1.5 V, -50 C | +0.02 % |
| dlclkp_1 | 29 | 0.01 % | 0.30 % | a_600_413# 0to1, 0.7 V, -50 C | -0.30 % |
| dlxbn_1 | 29 | 0.01 % | 0.30 % | a_674_413# 0to1, 0.7 V, -50 C | -0.30 % |
| edfxtp_1 | 58 | 0.01 % | 0.28 % | a_1675_413# 0to1, 0.7 V, -50 C | -0.28 % |
| sdfxtp_1 | 58 | 0.00 % | 0.02 % | a_1026_413# 0to1, 1.5 V, -50 C | +0.02 % |

Holdout status disagreements (0): ngspice has no Qcrit where the surrogate gives one, or the reverse.

Refine points (the solver is not to be trusted there: next to design points where it is off, or next to points where it found no Qcrit; ngspice searched them and its value is in the tables): 81. Direct points (the solver found no Qcrit): 0. Holdouts lie outside these, where the tables use the surrogate.

## Run cost

From `run_summary_tt_extracted.json`. ngspice transients: simulated afresh in the run (the issue's cost) and taken from the run cache (simulated by an earlier run). Brute force = 16 transients (a direct 16-step bisection) x grid searches. Solver transients are our own engine's, not counted in the ratio. Issue target (unchanged): brute force / ngspice >= 20x, for the default run (tt; other corners '-').

| file | wall (s) | grid searches | ngspice transients (afresh) | ngspice cached | solver transients | brute-force transients | brute / ngspice afresh | brute / ngspice afresh+cached | target | wall <= 30 min |
|---|---|---|---|---|---|---|---|---|---|---|
| `run_summary_tt_extracted.json` | 1164.6 | 3240 | 2152 | 1809 | 55417 | 51840 | 24.1x | 13.1x | **met** | **met** |

Per cell (ngspice searches at design, holdout and direct points; transients simulated afresh):

| file | cell | ngspice searches | ngspice transients | transients / search |
|---|---|---|---|---|
| `run_summary_tt_extracted.json` | dfrtp_2 | 108 | 353 | 3.3 |
| `run_summary_tt_extracted.json` | dfxtp_1 | 110 | 359 | 3.3 |
| `run_summary_tt_extracted.json` | dfxtp_4 | 109 | 355 | 3.3 |
| `run_summary_tt_extracted.json` | dlclkp_1 | 55 | 180 | 3.3 |
| `run_summary_tt_extracted.json` | dlxbn_1 | 55 | 188 | 3.4 |
| `run_summary_tt_extracted.json` | edfxtp_1 | 110 | 356 | 3.2 |
| `run_summary_tt_extracted.json` | sdfxtp_1 | 110 | 361 | 3.3 |

## The seed paper's trends, compared (not required)

Seed: the DIL latch paper (Results and Discussion; Abstract; Conclusion). These are comparisons of this project's tables with the paper's statements about its DIL C-element latch (180 nm); a difference is a finding, not an error.

### (a) Qcrit rises with supply

Paper (seed:205-210): "as voltage increases, the current driving increases, and therefore the threshold will increase"; +124 % to +207 % from 0.7 to 1.5 V.

Series (cell, node, direction, temperature) over the supply grid, ok points only: **330 of 360 rise strictly at every step**, 30 do not.

Of the 30 counter-examples, 2 have their worst drop within the two points' resolution (bracket widths summed).

| cell | node | dir | C | step | Qcrit (fC) | change | within resolution |
|---|---|---|---|---|---|---|---|
| dlxbn_1 | a_716_21# | 1to0 | 27 | 0.8 -> 0.9 V | 71.45 -> 15.75 | -78.0 % | no |
| dlclkp_1 | a_642_307# | 1to0 | 0 | 0.9 -> 1 V | 42.67 -> 14.93 | -65.0 % | no |
| dfxtp_1 | a_1059_315# | 1to0 | 0 | 0.9 -> 1 V | 35.86 -> 15.63 | -56.4 % | no |
| dfrtp_2 | a_761_289# | 0to1 | -50 | 0.8 -> 0.9 V | 39.37 -> 17.54 [surrogate] | -55.4 % | no |
| dlclkp_1 | a_642_307# | 1to0 | 125 | 0.7 -> 0.8 V | 30.99 -> 14.65 | -52.7 % | no |
| sdfxtp_1 | a_1520_315# | 1to0 | 0 | 0.9 -> 1 V | 30.75 -> 15.18 | -50.6 % | no |
| edfxtp_1 | a_1150_159# | 1to0 | 0 | 0.9 -> 1 V | 22.84 -> 11.96 | -47.7 % | no |
| edfxtp_1 | a_791_264# | 1to0 | 27 | 0.8 -> 0.9 V | 18.75 -> 10.12 | -46.0 % | no |
| dlclkp_1 | a_642_307# | 1to0 | -50 | 1 -> 1.1 V | 26.71 -> 14.9 [surrogate] | -44.2 % | no |
| dfxtp_1 | a_1059_315# | 1to0 | -50 | 1 -> 1.1 V | 25.95 -> 15.78 [surrogate] | -39.2 % | no |
| ... 20 more | | | | | | | |

### (b) a weaker fall with temperature

Paper (seed:216-220, 256-258): Qcrit falls 3.7 % to 16.8 % from -50 to 200 C; "The temperature changes have a smaller effect compared with the voltage changes."

Relative change of Qcrit over the temperature range (lowest to highest ok temperature, at fixed supply) and over the supply range (at fixed temperature), per node and direction; medians and extremes per cell.

| cell | T range (C) | median dQ/Q over T | min..max over T | series rising with T | V range (V) | median dQ/Q over V | min..max over V |
|---|---|---|---|---|---|---|---|
| dfrtp_2 | -50..200 | +18.2 % | -61.9 %..+56.9 % | 78 of 108 | 0.7..1.5 | +311.0 % | +88.7 %..+857.8 % |
| dfxtp_1 | -50..200 | +14.3 % | -50.3 %..+71.4 % | 74 of 108 | 0.7..1.5 | +381.1 % | -6.0 %..+1405.4 % |
| dfxtp_4 | -50..200 | +17.3 % | -27.5 %..+75.0 % | 76 of 108 | 0.7..1.5 | +337.9 % | +81.2 %..+1377.9 % |
| dlclkp_1 | -50..200 | +9.4 % | -59.7 %..+55.6 % | 35 of 54 | 0.7..1.5 | +367.5 % | -23.7 %..+1004.3 % |
| dlxbn_1 | -50..200 | +16.6 % | -77.5 %..+63.1 % | 37 of 54 | 0.7..1.5 | +375.2 % | -48.5 %..+1079.5 % |
| edfxtp_1 | -50..200 | +15.8 % | -42.0 %..+58.0 % | 75 of 108 | 0.7..1.5 | +352.9 % | +12.4 %..+1083.0 % |
| sdfxtp_1 | -50..200 | +14.5 % | -42.8 %..+68.7 % | 74 of 108 | 0.7..1.5 | +385.4 % | +9.0 %..+1373.3 % |

Median |change| over temperature smaller than over supply in 7 of 7 cells; dfrtp_2: 20.5 % vs 311.0 %; dfxtp_1: 20.5 % vs 381.1 %; dfxtp_4: 21.5 % vs 337.9 %; dlclkp_1: 20.3 % vs 367.5 %; dlxbn_1: 19.8 % vs 375.2 %; edfxtp_1: 21.0 % vs 352.9 %; sdfxtp_1: 20.6 % vs 385.4 %.

Where Qcrit rises with temperature instead (449 series; largest first, at most 10):

| cell | node | dir | V | change over T |
|---|---|---|---|---|
| dfxtp_4 | a_891_413# | 0to1 | 0.8 | +75.0 % |
| dfxtp_1 | a_634_159# | 0to1 | 0.7 | +71.4 % |
| dfxtp_4 | a_634_183# | 0to1 | 0.7 | +69.5 % |
| dfxtp_4 | a_891_413# | 0to1 | 0.7 | +69.2 % |
| sdfxtp_1 | a_1092_183# | 0to1 | 0.7 | +68.7 % |
| dfxtp_4 | a_975_413# | 0to1 | 0.8 | +65.6 % |
| dlxbn_1 | a_560_47# | 0to1 | 0.7 | +63.1 % |
| sdfxtp_1 | a_1349_413# | 0to1 | 0.7 | +63.0 % |
| sdfxtp_1 | a_1349_413# | 0to1 | 0.8 | +62.5 % |
| dfxtp_4 | a_975_413# | 0to1 | 0.7 | +61.5 % |

### (c) NMOS drains more sensitive than PMOS drains

Paper (seed:10-12, 266, 471-472): the NMOS drain is more sensitive to voltage and temperature variation than the PMOS drain (note: seed:404-405 says the PMOS drain's *probability* is higher). Compared here as: Qcrit of 1to0 (charge pulled out of a high net: NMOS drain) below Qcrit of 0to1 (PMOS drain) on the same node and point.

1to0 < 0to1 in **931 of 1012 pairs (92.0 %)**; exceptions: 81.

| cell | V | C | node | 1to0 (fC) | 0to1 (fC) | ratio |
|---|---|---|---|---|---|---|
| dlxbn_1 | 0.8 | 27 | a_716_21# | 71.45 | 12.96 [surrogate] | 5.51 |
| dlclkp_1 | 0.7 | 125 | a_642_307# | 30.99 | 7.875 | 3.94 |
| dfxtp_1 | 0.7 | 125 | a_1059_315# | 23.6 | 8.362 [surrogate] | 2.82 |
| sdfxtp_1 | 0.7 | 125 | a_1520_315# | 21.3 | 8.236 [surrogate] | 2.59 |
| dlclkp_1 | 0.9 | 0 | a_642_307# | 42.67 | 16.97 [surrogate] | 2.51 |
| edfxtp_1 | 0.8 | 27 | a_791_264# | 18.75 | 7.939 [surrogate] | 2.36 |
| dfxtp_1 | 0.9 | 0 | a_1059_315# | 35.86 | 17.79 [surrogate] | 2.02 |
| edfxtp_1 | 0.7 | 125 | a_1150_159# | 13.89 | 7.499 [surrogate] | 1.85 |
| dlclkp_1 | 0.7 | 200 | a_642_307# | 15.09 | 8.315 | 1.81 |
| sdfxtp_1 | 0.9 | 0 | a_1520_315# | 30.75 | 17.6 [surrogate] | 1.75 |
| ... 71 more | | | | | | |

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

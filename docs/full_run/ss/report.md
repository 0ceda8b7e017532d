# Utflip Qcrit report

Tables: qcrit_dfrtp_2_ss_extracted.csv, qcrit_dfxtp_1_ss_extracted.csv, qcrit_dfxtp_4_ss_extracted.csv, qcrit_dlclkp_1_ss_extracted.csv, qcrit_dlxbn_1_ss_extracted.csv, qcrit_edfxtp_1_ss_extracted.csv, qcrit_sdfxtp_1_ss_extracted.csv (in `.`, relative to this report). Every number below is computed from these tables (this project's runs); rows whose source is `solver` or `surrogate` are model values, labelled as such.

- cells (7): dfrtp_2, dfxtp_1, dfxtp_4, dlclkp_1, dlxbn_1, edfxtp_1, sdfxtp_1
- corners: ss
- netlist: extracted (the cells' layout as Magic extracts it: device junction areas and perimeters, parasitic capacitors)
- supply grid (V): 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5
- temperature grid (C): -50, 0, 27, 125, 200
- rows: 4410; searches (cell, corner, V, T, node, direction): 3240
- rows by status: censored 152, no_state 6, ok 4162, unwritable 90
- rows by source: ngspice 1152, solver 122, surrogate 3136
- resolution (bracket width) of ok searches: 0.02006 to 0.9326 fC, 0.96 % to 1.00 % of Qcrit

**Model range note.** Temperatures below -40 C or above 125 C (the grid's -50 C and 200 C) extrapolate the sky130 device models, which are stated for -40..125 C. Extrapolated rows in these tables: 1764 of 4410 (at -50, 200 C).

## Smallest Qcrit per cell and supply

Per cell, process corner and supply: the smallest Qcrit over all the cell's nodes and both directions at 27 C, and the worst (smallest) over every temperature of the tables (-50, 0, 27, 125, 200 C), each with the node, direction (and temperature) that has it and its source (ngspice: simulated; solver, surrogate: model values). Fall from 1.5 V = 100 x (Qcrit(1.5 V) - Qcrit(V)) / Qcrit(1.5 V), each of the same quantity; blank without a 1.5 V value. Only ok searches count: a censored one has no upset up to 100 fC (above every value here), and the others have no Qcrit; the last column counts both kinds (see the next two sections).

![ss smallest Qcrit vs supply](smallest_qcrit/qcrit_min_vs_vdd_ss.png)

### dfrtp_2 ss

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.126 | a_543_47# | 0to1 | surrogate | 75.6 % | 2.099 | a_543_47# | 0to1 | 0 | ngspice | 74.5 % | censored 7, unwritable 12 |
| 0.8 | 2.636 | a_543_47# | 0to1 | surrogate | 69.7 % | 2.439 | a_543_47# | 0to1 | -50 (extrapolated) | ngspice | 70.3 % | censored 7 |
| 0.9 | 3.146 | a_1108_47# | 1to0 | surrogate | 63.9 % | 2.95 | a_1108_47# | 1to0 | -50 (extrapolated) | surrogate | 64.1 % | censored 3 |
| 1 | 3.718 | a_1217_47# | 1to0 | surrogate | 57.3 % | 3.35 | a_1108_47# | 1to0 | -50 (extrapolated) | surrogate | 59.3 % | censored 1 |
| 1.1 | 4.464 | a_1217_47# | 1to0 | ngspice | 48.7 % | 3.907 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 52.5 % |  |
| 1.2 | 5.381 | a_1217_47# | 1to0 | ngspice | 38.2 % | 4.722 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 42.6 % |  |
| 1.3 | 6.385 | a_1217_47# | 1to0 | surrogate | 26.7 % | 5.758 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 30.0 % |  |
| 1.4 | 7.515 | a_1217_47# | 1to0 | surrogate | 13.7 % | 6.934 | a_1217_47# | 1to0 | -50 (extrapolated) | surrogate | 15.6 % |  |
| 1.5 | 8.707 | a_1217_47# | 1to0 | surrogate | 0.0 % | 8.221 | a_1217_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### dfxtp_1 ss

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.072 | a_466_413# | 0to1 | ngspice | 75.3 % | 2.028 | a_466_413# | 0to1 | 0 | ngspice | 75.4 % | censored 10, unwritable 12 |
| 0.8 | 2.644 | a_891_413# | 1to0 | surrogate | 68.4 % | 2.43 | a_466_413# | 0to1 | -50 (extrapolated) | ngspice | 70.6 % | censored 8 |
| 0.9 | 3.103 | a_891_413# | 1to0 | surrogate | 63.0 % | 3.032 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 63.3 % | censored 6 |
| 1 | 3.709 | a_466_413# | 1to0 | ngspice | 55.7 % | 3.475 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 57.9 % | censored 3 |
| 1.1 | 4.417 | a_1017_47# | 1to0 | ngspice | 47.3 % | 4.056 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 50.9 % |  |
| 1.2 | 5.272 | a_1017_47# | 1to0 | surrogate | 37.1 % | 4.864 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 41.1 % |  |
| 1.3 | 6.236 | a_1017_47# | 1to0 | surrogate | 25.6 % | 5.883 | a_592_47# | 1to0 | -50 (extrapolated) | surrogate | 28.7 % |  |
| 1.4 | 7.279 | a_1017_47# | 1to0 | surrogate | 13.1 % | 7.028 | a_1017_47# | 1to0 | -50 (extrapolated) | surrogate | 14.8 % |  |
| 1.5 | 8.378 | a_1017_47# | 1to0 | surrogate | 0.0 % | 8.252 | a_1017_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### dfxtp_4 ss

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.071 | a_475_413# | 0to1 | surrogate | 75.6 % | 2.036 | a_475_413# | 0to1 | 0 | ngspice | 75.3 % | censored 8, unwritable 12 |
| 0.8 | 2.632 | a_475_413# | 1to0 | surrogate | 68.9 % | 2.378 | a_475_413# | 0to1 | -50 (extrapolated) | ngspice | 71.2 % | censored 6 |
| 0.9 | 3.083 | a_475_413# | 1to0 | surrogate | 63.6 % | 3.014 | a_572_47# | 1to0 | -50 (extrapolated) | ngspice | 63.5 % | censored 6 |
| 1 | 3.663 | a_572_47# | 1to0 | surrogate | 56.8 % | 3.436 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 58.4 % | censored 2 |
| 1.1 | 4.393 | a_572_47# | 1to0 | ngspice | 48.1 % | 4.016 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 51.3 % |  |
| 1.2 | 5.264 | a_572_47# | 1to0 | surrogate | 37.9 % | 4.832 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 41.4 % |  |
| 1.3 | 6.279 | a_572_47# | 1to0 | ngspice | 25.9 % | 5.844 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 29.2 % |  |
| 1.4 | 7.342 | a_572_47# | 1to0 | surrogate | 13.3 % | 6.997 | a_572_47# | 1to0 | -50 (extrapolated) | surrogate | 15.2 % |  |
| 1.5 | 8.472 | a_572_47# | 1to0 | surrogate | 0.0 % | 8.252 | a_572_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### dlclkp_1 ss

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.362 | a_476_413# | 0to1 | surrogate | 72.5 % | 2.316 | a_476_413# | 0to1 | 0 | ngspice | 72.7 % | censored 7, no_state 5 |
| 0.8 | 2.812 | a_476_413# | 1to0 | surrogate | 67.2 % | 2.769 | a_476_413# | 0to1 | -50 (extrapolated) | ngspice | 67.4 % | censored 5 |
| 0.9 | 3.287 | a_476_413# | 1to0 | surrogate | 61.7 % | 3.248 | a_476_413# | 1to0 | -50 (extrapolated) | surrogate | 61.7 % | censored 3 |
| 1 | 3.883 | a_476_413# | 1to0 | surrogate | 54.7 % | 3.711 | a_476_413# | 1to0 | -50 (extrapolated) | surrogate | 56.3 % | censored 2 |
| 1.1 | 4.621 | a_651_47# | 1to0 | ngspice | 46.2 % | 4.33 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 49.0 % |  |
| 1.2 | 5.483 | a_651_47# | 1to0 | surrogate | 36.1 % | 5.154 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 39.3 % |  |
| 1.3 | 6.473 | a_651_47# | 1to0 | ngspice | 24.6 % | 6.15 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 27.5 % |  |
| 1.4 | 7.499 | a_651_47# | 1to0 | surrogate | 12.6 % | 7.28 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 14.2 % |  |
| 1.5 | 8.582 | a_651_47# | 1to0 | surrogate | 0.0 % | 8.488 | a_651_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### dlxbn_1 ss

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.095 | a_560_47# | 0to1 | surrogate | 75.0 % | 2.056 | a_560_47# | 0to1 | 0 | ngspice | 74.9 % | censored 6, unwritable 6 |
| 0.8 | 2.628 | a_560_47# | 1to0 | surrogate | 68.6 % | 2.43 | a_560_47# | 0to1 | -50 (extrapolated) | ngspice | 70.3 % | censored 4 |
| 0.9 | 3.075 | a_560_47# | 1to0 | surrogate | 63.3 % | 3.025 | a_651_47# | 1to0 | -50 (extrapolated) | ngspice | 63.1 % | censored 3 |
| 1 | 3.648 | a_651_47# | 1to0 | surrogate | 56.5 % | 3.452 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 57.9 % | censored 2 |
| 1.1 | 4.377 | a_651_47# | 1to0 | ngspice | 47.8 % | 4.04 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 50.7 % |  |
| 1.2 | 5.24 | a_651_47# | 1to0 | surrogate | 37.5 % | 4.84 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 40.9 % |  |
| 1.3 | 6.213 | a_651_47# | 1to0 | surrogate | 25.8 % | 5.828 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 28.8 % |  |
| 1.4 | 7.292 | a_651_47# | 1to0 | ngspice | 13.0 % | 6.966 | a_651_47# | 1to0 | -50 (extrapolated) | surrogate | 14.9 % |  |
| 1.5 | 8.378 | a_651_47# | 1to0 | surrogate | 0.0 % | 8.189 | a_651_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### edfxtp_1 ss

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.051 | a_986_413# | 0to1 | surrogate | 75.2 % | 2.016 | a_986_413# | 0to1 | 0 | ngspice | 75.2 % | censored 10, unwritable 12 |
| 0.8 | 2.616 | a_986_413# | 1to0 | surrogate | 68.4 % | 2.398 | a_986_413# | 0to1 | -50 (extrapolated) | ngspice | 70.5 % | censored 7 |
| 0.9 | 3.063 | a_986_413# | 1to0 | surrogate | 62.9 % | 3.021 | a_1101_47# | 1to0 | -50 (extrapolated) | ngspice | 62.9 % | censored 6 |
| 1 | 3.624 | a_1101_47# | 1to0 | surrogate | 56.2 % | 3.444 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 57.7 % | censored 3 |
| 1.1 | 4.338 | a_1101_47# | 1to0 | ngspice | 47.5 % | 4.04 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 50.4 % |  |
| 1.2 | 5.215 | a_1101_47# | 1to0 | ngspice | 36.9 % | 4.832 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 40.7 % |  |
| 1.3 | 6.142 | a_1101_47# | 1to0 | surrogate | 25.7 % | 5.813 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 28.6 % |  |
| 1.4 | 7.185 | a_1101_47# | 1to0 | surrogate | 13.1 % | 6.934 | a_1101_47# | 1to0 | -50 (extrapolated) | surrogate | 14.8 % |  |
| 1.5 | 8.268 | a_1101_47# | 1to0 | surrogate | 0.0 % | 8.142 | a_1101_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

### sdfxtp_1 ss

| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V | worst over T (fC) | node | dir | C | source | fall from 1.5 V | not ok (all T) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 | 2.059 | a_933_413# | 0to1 | surrogate | 75.1 % | 2.024 | a_933_413# | 0to1 | 0 | ngspice | 75.1 % | censored 10, unwritable 12 |
| 0.8 | 2.596 | a_1349_413# | 1to0 | ngspice | 68.6 % | 2.386 | a_1349_413# | 0to1 | -50 (extrapolated) | ngspice | 70.7 % | censored 8 |
| 0.9 | 3.04 | a_1349_413# | 1to0 | surrogate | 63.2 % | 2.989 | a_1478_47# | 1to0 | -50 (extrapolated) | surrogate | 63.3 % | censored 6 |
| 1 | 3.616 | a_1478_47# | 1to0 | surrogate | 56.3 % | 3.42 | a_1478_47# | 1to0 | -50 (extrapolated) | surrogate | 58.0 % | censored 3 |
| 1.1 | 4.33 | a_1478_47# | 1to0 | ngspice | 47.6 % | 4.008 | a_1478_47# | 1to0 | -50 (extrapolated) | surrogate | 50.8 % |  |
| 1.2 | 5.185 | a_1478_47# | 1to0 | surrogate | 37.3 % | 4.837 | a_1478_47# | 1to0 | -50 (extrapolated) | ngspice | 40.6 % |  |
| 1.3 | 6.142 | a_1478_47# | 1to0 | surrogate | 25.7 % | 5.805 | a_1478_47# | 1to0 | -50 (extrapolated) | surrogate | 28.7 % |  |
| 1.4 | 7.185 | a_1478_47# | 1to0 | surrogate | 13.1 % | 6.918 | a_1478_47# | 1to0 | -50 (extrapolated) | surrogate | 15.0 % |  |
| 1.5 | 8.268 | a_1478_47# | 1to0 | surrogate | 0.0 % | 8.142 | a_1478_47# | 1to0 | -50 (extrapolated) | ngspice | 0.0 % |  |

## Where the cells stop working

A search is unwritable where the latch does not hold the written bit within the longest write phase tried (20.48 us): the cell does not work there as a register, whatever the strike. Unwritable searches: 66, at 6 points (cell, corner, V, T):

- **dfrtp_2 ss**: 0.7 V at -50 C
- **dfxtp_1 ss**: 0.7 V at -50 C
- **dfxtp_4 ss**: 0.7 V at -50 C
- **dlxbn_1 ss**: 0.7 V at -50 C
- **edfxtp_1 ss**: 0.7 V at -50 C
- **sdfxtp_1 ss**: 0.7 V at -50 C

| cell | corner | V | C | searches | nodes (direction) | message (first) |
|---|---|---|---|---|---|---|
| dfrtp_2 | ss | 0.7 | -50 | 12 | a_1108_47# (0to1, 1to0), a_1217_47# (1to0), a_1270_413# (0to1), a_1283_21# (0to1, 1to0), a_543_47# (0to1, 1to0), a_639_47# (1to0), a_651_413# (0to1), a_761_289# (0to1, 1to0) | latch a_1108_47#/a_1283_21# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1108_47#=0.696 V, a_1283_21#=0.000 V, q=0.700 V |
| dfxtp_1 | ss | 0.7 | -50 | 12 | a_1017_47# (1to0), a_1059_315# (0to1, 1to0), a_466_413# (0to1, 1to0), a_561_413# (0to1), a_592_47# (1to0), a_634_159# (0to1, 1to0), a_891_413# (0to1, 1to0), a_975_413# (0to1) | latch a_1059_315#/a_891_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1059_315#=0.000 V, a_891_413#=0.692 V, q=0.700 V |
| dfxtp_4 | ss | 0.7 | -50 | 12 | a_1020_47# (1to0), a_1062_300# (0to1, 1to0), a_475_413# (0to1, 1to0), a_568_413# (0to1), a_572_47# (1to0), a_634_183# (0to1, 1to0), a_891_413# (0to1, 1to0), a_975_413# (0to1) | latch a_1062_300#/a_891_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1062_300#=0.000 V, a_891_413#=0.697 V, q=0.700 V |
| dlxbn_1 | ss | 0.7 | -50 | 6 | a_560_47# (0to1, 1to0), a_651_47# (1to0), a_674_413# (0to1), a_716_21# (0to1, 1to0) | latch a_560_47#/a_716_21# did not settle with bit 1 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.000 V, not the written 1); at the longest phase a_560_47#=0.000 V, a_716_21#=0.700 V, q=0.000 V |
| edfxtp_1 | ss | 0.7 | -50 | 12 | a_1077_413# (0to1), a_1101_47# (1to0), a_1150_159# (0to1, 1to0), a_1591_413# (0to1, 1to0), a_1675_413# (0to1), a_1717_47# (1to0), a_791_264# (0to1, 1to0), a_986_413# (0to1, 1to0) | latch a_1150_159#/a_986_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1150_159#=0.700 V, a_986_413#=0.000 V, q=0.700 V |
| sdfxtp_1 | ss | 0.7 | -50 | 12 | a_1026_413# (0to1), a_1030_47# (1to0), a_1092_183# (0to1, 1to0), a_1349_413# (0to1, 1to0), a_1433_413# (0to1), a_1478_47# (1to0), a_1520_315# (0to1, 1to0), a_933_413# (0to1, 1to0) | latch a_1092_183#/a_933_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1092_183#=0.699 V, a_933_413#=0.000 V, q=0.700 V |

## Censored

Censored searches: 152, with no upset up to Q_max = 100 fC: there a strike on the node in that direction cannot upset the cell (its Qcrit lies above 100 fC). Nodes censored at the same points share a line; every search is also in the full list further down.

| cell | corner | dir | nodes | searches | where (C: V) |
|---|---|---|---|---|---|
| dfrtp_2 | ss | 0to1 | a_761_289# | 8 | -50 C: 0.8 V; 0 C: 0.7, 0.8 V; 27 C: 0.7, 0.8 V; 125 C: 0.7, 0.8 V; 200 C: 0.7 V |
| dfrtp_2 | ss | 1to0 | a_761_289# | 10 | -50 C: 0.8, 0.9, 1 V; 0 C: 0.7, 0.8, 0.9 V; 27 C: 0.7, 0.8, 0.9 V; 125 C: 0.7 V |
| dfxtp_1 | ss | 0to1 | a_1059_315# | 4 | -50 C: 0.8 V; 0 C: 0.7 V; 27 C: 0.7 V; 125 C: 0.7 V |
| dfxtp_1 | ss | 1to0 | a_1059_315# | 13 | -50 C: 0.8, 0.9, 1 V; 0 C: 0.7, 0.8, 0.9, 1 V; 27 C: 0.7, 0.8, 0.9 V; 125 C: 0.7, 0.8 V; 200 C: 0.7 V |
| dfxtp_1 | ss | 1to0 | a_634_159# | 10 | -50 C: 0.8, 0.9, 1 V; 0 C: 0.7, 0.8, 0.9 V; 27 C: 0.7, 0.8, 0.9 V; 125 C: 0.7 V |
| dfxtp_4 | ss | 0to1 | a_1062_300# | 2 | 0 C: 0.7 V; 27 C: 0.7 V |
| dfxtp_4 | ss | 1to0 | a_1062_300#, a_634_183# | 20 | -50 C: 0.8, 0.9, 1 V; 0 C: 0.7, 0.8, 0.9 V; 27 C: 0.7, 0.8, 0.9 V; 125 C: 0.7 V |
| dlclkp_1 | ss | 0to1 | a_642_307# | 4 | -50 C: 0.8 V; 0 C: 0.7 V; 27 C: 0.7 V; 125 C: 0.7 V |
| dlclkp_1 | ss | 1to0 | a_642_307# | 13 | -50 C: 0.8, 0.9, 1 V; 0 C: 0.7, 0.8, 0.9, 1 V; 27 C: 0.7, 0.8, 0.9 V; 125 C: 0.7, 0.8 V; 200 C: 0.7 V |
| dlxbn_1 | ss | 0to1 | a_716_21# | 2 | 0 C: 0.7 V; 27 C: 0.7 V |
| dlxbn_1 | ss | 1to0 | a_716_21# | 13 | -50 C: 0.8, 0.9, 1 V; 0 C: 0.7, 0.8, 0.9, 1 V; 27 C: 0.7, 0.8, 0.9 V; 125 C: 0.7, 0.8 V; 200 C: 0.7 V |
| edfxtp_1 | ss | 0to1 | a_1150_159# | 2 | 0 C: 0.7 V; 27 C: 0.7 V |
| edfxtp_1 | ss | 1to0 | a_1150_159# | 13 | -50 C: 0.8, 0.9, 1 V; 0 C: 0.7, 0.8, 0.9, 1 V; 27 C: 0.7, 0.8, 0.9 V; 125 C: 0.7, 0.8 V; 200 C: 0.7 V |
| edfxtp_1 | ss | 1to0 | a_791_264# | 11 | -50 C: 0.8, 0.9, 1 V; 0 C: 0.7, 0.8, 0.9 V; 27 C: 0.7, 0.8, 0.9 V; 125 C: 0.7 V; 200 C: 0.7 V |
| sdfxtp_1 | ss | 0to1 | a_1520_315# | 4 | -50 C: 0.8 V; 0 C: 0.7 V; 27 C: 0.7 V; 125 C: 0.7 V |
| sdfxtp_1 | ss | 1to0 | a_1092_183# | 10 | -50 C: 0.8, 0.9, 1 V; 0 C: 0.7, 0.8, 0.9 V; 27 C: 0.7, 0.8, 0.9 V; 125 C: 0.7 V |
| sdfxtp_1 | ss | 1to0 | a_1520_315# | 13 | -50 C: 0.8, 0.9, 1 V; 0 C: 0.7, 0.8, 0.9, 1 V; 27 C: 0.7, 0.8, 0.9 V; 125 C: 0.7, 0.8 V; 200 C: 0.7 V |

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

### Searches without a Qcrit (223)

| cell | corner | V | C | node | dir | status | source | message |
|---|---|---|---|---|---|---|---|---|
| dfrtp_2 | ss | 0.7 | 0 | a_761_289# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.7 | 0 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.7 | 27 | a_761_289# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.7 | 27 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.7 | 125 | a_761_289# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.7 | 125 | a_761_289# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfrtp_2 | ss | 0.7 | 200 | a_761_289# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfrtp_2 | ss | 0.8 | -50 | a_761_289# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.8 | -50 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.8 | 0 | a_761_289# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.8 | 0 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.8 | 27 | a_761_289# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.8 | 27 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.8 | 125 | a_761_289# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfrtp_2 | ss | 0.9 | -50 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.9 | 0 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.9 | 27 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 1 | -50 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.7 | -50 | a_1108_47# | 0to1 | unwritable | ngspice | latch a_1108_47#/a_1283_21# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1108_47#=0.696 V, a_1283_21#=0.000 V, q=0.700 V |
| dfrtp_2 | ss | 0.7 | -50 | a_1108_47# | 1to0 | unwritable | ngspice | latch a_1108_47#/a_1283_21# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1108_47#=0.696 V, a_1283_21#=0.000 V, q=0.700 V |
| dfrtp_2 | ss | 0.7 | -50 | a_1217_47# | 1to0 | unwritable | ngspice | latch a_1108_47#/a_1283_21# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1108_47#=0.696 V, a_1283_21#=0.000 V, q=0.700 V |
| dfrtp_2 | ss | 0.7 | -50 | a_1270_413# | 0to1 | unwritable | ngspice | latch a_1108_47#/a_1283_21# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1108_47#=0.696 V, a_1283_21#=0.000 V, q=0.700 V |
| dfrtp_2 | ss | 0.7 | -50 | a_1283_21# | 0to1 | unwritable | ngspice | latch a_1108_47#/a_1283_21# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1108_47#=0.696 V, a_1283_21#=0.000 V, q=0.700 V |
| dfrtp_2 | ss | 0.7 | -50 | a_1283_21# | 1to0 | unwritable | ngspice | latch a_1108_47#/a_1283_21# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1108_47#=0.696 V, a_1283_21#=0.000 V, q=0.700 V |
| dfrtp_2 | ss | 0.7 | -50 | a_543_47# | 0to1 | unwritable | ngspice | latch a_543_47#/a_761_289# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_543_47#=0.000 V, a_761_289#=0.699 V, q=0.700 V |
| dfrtp_2 | ss | 0.7 | -50 | a_543_47# | 1to0 | unwritable | ngspice | latch a_543_47#/a_761_289# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_543_47#=0.000 V, a_761_289#=0.699 V, q=0.700 V |
| dfrtp_2 | ss | 0.7 | -50 | a_639_47# | 1to0 | unwritable | ngspice | latch a_543_47#/a_761_289# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_543_47#=0.000 V, a_761_289#=0.699 V, q=0.700 V |
| dfrtp_2 | ss | 0.7 | -50 | a_651_413# | 0to1 | unwritable | ngspice | latch a_543_47#/a_761_289# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_543_47#=0.000 V, a_761_289#=0.699 V, q=0.700 V |
| dfrtp_2 | ss | 0.7 | -50 | a_761_289# | 0to1 | unwritable | ngspice | latch a_543_47#/a_761_289# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_543_47#=0.000 V, a_761_289#=0.699 V, q=0.700 V |
| dfrtp_2 | ss | 0.7 | -50 | a_761_289# | 1to0 | unwritable | ngspice | latch a_543_47#/a_761_289# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_543_47#=0.000 V, a_761_289#=0.699 V, q=0.700 V |
| dfxtp_1 | ss | 0.7 | 0 | a_1059_315# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.7 | 0 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.7 | 0 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.7 | 27 | a_1059_315# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.7 | 27 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.7 | 27 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.7 | 125 | a_1059_315# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.7 | 125 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.7 | 125 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.7 | 200 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.8 | -50 | a_1059_315# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.8 | -50 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.8 | -50 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.8 | 0 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.8 | 0 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.8 | 27 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.8 | 27 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.8 | 125 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.9 | -50 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.9 | -50 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.9 | 0 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.9 | 0 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.9 | 27 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.9 | 27 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 1 | -50 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 1 | -50 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 1 | 0 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.7 | -50 | a_1017_47# | 1to0 | unwritable | ngspice | latch a_1059_315#/a_891_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1059_315#=0.000 V, a_891_413#=0.692 V, q=0.700 V |
| dfxtp_1 | ss | 0.7 | -50 | a_1059_315# | 0to1 | unwritable | ngspice | latch a_1059_315#/a_891_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1059_315#=0.000 V, a_891_413#=0.692 V, q=0.700 V |
| dfxtp_1 | ss | 0.7 | -50 | a_1059_315# | 1to0 | unwritable | ngspice | latch a_1059_315#/a_891_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1059_315#=0.000 V, a_891_413#=0.692 V, q=0.700 V |
| dfxtp_1 | ss | 0.7 | -50 | a_466_413# | 0to1 | unwritable | ngspice | latch a_466_413#/a_634_159# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_466_413#=0.000 V, a_634_159#=0.699 V, q=0.700 V |
| dfxtp_1 | ss | 0.7 | -50 | a_466_413# | 1to0 | unwritable | ngspice | latch a_466_413#/a_634_159# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_466_413#=0.000 V, a_634_159#=0.699 V, q=0.700 V |
| dfxtp_1 | ss | 0.7 | -50 | a_561_413# | 0to1 | unwritable | ngspice | latch a_466_413#/a_634_159# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_466_413#=0.000 V, a_634_159#=0.699 V, q=0.700 V |
| dfxtp_1 | ss | 0.7 | -50 | a_592_47# | 1to0 | unwritable | ngspice | latch a_466_413#/a_634_159# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_466_413#=0.000 V, a_634_159#=0.699 V, q=0.700 V |
| dfxtp_1 | ss | 0.7 | -50 | a_634_159# | 0to1 | unwritable | ngspice | latch a_466_413#/a_634_159# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_466_413#=0.000 V, a_634_159#=0.699 V, q=0.700 V |
| dfxtp_1 | ss | 0.7 | -50 | a_634_159# | 1to0 | unwritable | ngspice | latch a_466_413#/a_634_159# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_466_413#=0.000 V, a_634_159#=0.699 V, q=0.700 V |
| dfxtp_1 | ss | 0.7 | -50 | a_891_413# | 0to1 | unwritable | ngspice | latch a_1059_315#/a_891_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1059_315#=0.000 V, a_891_413#=0.692 V, q=0.700 V |
| dfxtp_1 | ss | 0.7 | -50 | a_891_413# | 1to0 | unwritable | ngspice | latch a_1059_315#/a_891_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1059_315#=0.000 V, a_891_413#=0.692 V, q=0.700 V |
| dfxtp_1 | ss | 0.7 | -50 | a_975_413# | 0to1 | unwritable | ngspice | latch a_1059_315#/a_891_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1059_315#=0.000 V, a_891_413#=0.692 V, q=0.700 V |
| dfxtp_4 | ss | 0.7 | 0 | a_1062_300# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.7 | 0 | a_1062_300# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.7 | 0 | a_634_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.7 | 27 | a_1062_300# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.7 | 27 | a_1062_300# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.7 | 27 | a_634_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.7 | 125 | a_1062_300# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.7 | 125 | a_634_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.8 | -50 | a_1062_300# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 0.8 | -50 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 0.8 | 0 | a_1062_300# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.8 | 0 | a_634_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.8 | 27 | a_1062_300# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.8 | 27 | a_634_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.9 | -50 | a_1062_300# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.9 | -50 | a_634_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.9 | 0 | a_1062_300# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.9 | 0 | a_634_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.9 | 27 | a_1062_300# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.9 | 27 | a_634_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 1 | -50 | a_1062_300# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 1 | -50 | a_634_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.7 | -50 | a_1020_47# | 1to0 | unwritable | ngspice | latch a_1062_300#/a_891_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1062_300#=0.000 V, a_891_413#=0.697 V, q=0.700 V |
| dfxtp_4 | ss | 0.7 | -50 | a_1062_300# | 0to1 | unwritable | ngspice | latch a_1062_300#/a_891_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1062_300#=0.000 V, a_891_413#=0.697 V, q=0.700 V |
| dfxtp_4 | ss | 0.7 | -50 | a_1062_300# | 1to0 | unwritable | ngspice | latch a_1062_300#/a_891_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1062_300#=0.000 V, a_891_413#=0.697 V, q=0.700 V |
| dfxtp_4 | ss | 0.7 | -50 | a_475_413# | 0to1 | unwritable | ngspice | latch a_475_413#/a_634_183# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_475_413#=0.000 V, a_634_183#=0.699 V, q=0.700 V |
| dfxtp_4 | ss | 0.7 | -50 | a_475_413# | 1to0 | unwritable | ngspice | latch a_475_413#/a_634_183# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_475_413#=0.000 V, a_634_183#=0.699 V, q=0.700 V |
| dfxtp_4 | ss | 0.7 | -50 | a_568_413# | 0to1 | unwritable | ngspice | latch a_475_413#/a_634_183# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_475_413#=0.000 V, a_634_183#=0.699 V, q=0.700 V |
| dfxtp_4 | ss | 0.7 | -50 | a_572_47# | 1to0 | unwritable | ngspice | latch a_475_413#/a_634_183# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_475_413#=0.000 V, a_634_183#=0.699 V, q=0.700 V |
| dfxtp_4 | ss | 0.7 | -50 | a_634_183# | 0to1 | unwritable | ngspice | latch a_475_413#/a_634_183# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_475_413#=0.000 V, a_634_183#=0.699 V, q=0.700 V |
| dfxtp_4 | ss | 0.7 | -50 | a_634_183# | 1to0 | unwritable | ngspice | latch a_475_413#/a_634_183# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_475_413#=0.000 V, a_634_183#=0.699 V, q=0.700 V |
| dfxtp_4 | ss | 0.7 | -50 | a_891_413# | 0to1 | unwritable | ngspice | latch a_1062_300#/a_891_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1062_300#=0.000 V, a_891_413#=0.697 V, q=0.700 V |
| dfxtp_4 | ss | 0.7 | -50 | a_891_413# | 1to0 | unwritable | ngspice | latch a_1062_300#/a_891_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1062_300#=0.000 V, a_891_413#=0.697 V, q=0.700 V |
| dfxtp_4 | ss | 0.7 | -50 | a_975_413# | 0to1 | unwritable | ngspice | latch a_1062_300#/a_891_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1062_300#=0.000 V, a_891_413#=0.697 V, q=0.700 V |
| dlclkp_1 | ss | 0.7 | 0 | a_642_307# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.7 | 0 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.7 | 27 | a_642_307# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.7 | 27 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.7 | 125 | a_642_307# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 0.7 | 125 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 0.7 | 200 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 0.8 | -50 | a_642_307# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.8 | -50 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.8 | 0 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.8 | 27 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.8 | 125 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.9 | -50 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.9 | 0 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.9 | 27 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 1 | -50 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 1 | 0 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 0.7 | -50 | a_476_413# | 0to1 | no_state | ngspice | net at the same level (-0.009 V, 0.000 V) for both stored bits: no low state to strike |
| dlclkp_1 | ss | 0.7 | -50 | a_476_413# | 1to0 | no_state | ngspice | net at the same level (0.000 V, -0.009 V) for both stored bits: no high state to strike |
| dlclkp_1 | ss | 0.7 | -50 | a_642_307# | 0to1 | no_state | ngspice | net at the same level (0.700 V, 0.708 V) for both stored bits: no low state to strike |
| dlclkp_1 | ss | 0.7 | -50 | a_642_307# | 1to0 | no_state | ngspice | net at the same level (0.708 V, 0.700 V) for both stored bits: no high state to strike |
| dlclkp_1 | ss | 0.7 | -50 | a_651_47# | 1to0 | no_state | ngspice | net at the same level (0.000 V, -0.000 V) for both stored bits: no high state to strike |
| dlxbn_1 | ss | 0.7 | 0 | a_716_21# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | ss | 0.7 | 0 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | ss | 0.7 | 27 | a_716_21# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | ss | 0.7 | 27 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | ss | 0.7 | 125 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | ss | 0.7 | 200 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.8 | -50 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.8 | 0 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | ss | 0.8 | 27 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | ss | 0.8 | 125 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | ss | 0.9 | -50 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | ss | 0.9 | 0 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | ss | 0.9 | 27 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | ss | 1 | -50 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 1 | 0 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.7 | -50 | a_560_47# | 0to1 | unwritable | ngspice | latch a_560_47#/a_716_21# did not settle with bit 1 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.000 V, not the written 1); at the longest phase a_560_47#=0.000 V, a_716_21#=0.700 V, q=0.000 V |
| dlxbn_1 | ss | 0.7 | -50 | a_560_47# | 1to0 | unwritable | ngspice | latch a_560_47#/a_716_21# did not settle with bit 1 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.000 V, not the written 1); at the longest phase a_560_47#=0.000 V, a_716_21#=0.700 V, q=0.000 V |
| dlxbn_1 | ss | 0.7 | -50 | a_651_47# | 1to0 | unwritable | ngspice | latch a_560_47#/a_716_21# did not settle with bit 1 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.000 V, not the written 1); at the longest phase a_560_47#=0.000 V, a_716_21#=0.700 V, q=0.000 V |
| dlxbn_1 | ss | 0.7 | -50 | a_674_413# | 0to1 | unwritable | ngspice | latch a_560_47#/a_716_21# did not settle with bit 1 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.000 V, not the written 1); at the longest phase a_560_47#=0.000 V, a_716_21#=0.700 V, q=0.000 V |
| dlxbn_1 | ss | 0.7 | -50 | a_716_21# | 0to1 | unwritable | ngspice | latch a_560_47#/a_716_21# did not settle with bit 1 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.000 V, not the written 1); at the longest phase a_560_47#=0.000 V, a_716_21#=0.700 V, q=0.000 V |
| dlxbn_1 | ss | 0.7 | -50 | a_716_21# | 1to0 | unwritable | ngspice | latch a_560_47#/a_716_21# did not settle with bit 1 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.000 V, not the written 1); at the longest phase a_560_47#=0.000 V, a_716_21#=0.700 V, q=0.000 V |
| edfxtp_1 | ss | 0.7 | 0 | a_1150_159# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 0 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 0 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 27 | a_1150_159# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 27 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 27 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 125 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 125 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 200 | a_1150_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ss | 0.7 | 200 | a_791_264# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ss | 0.8 | -50 | a_1150_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ss | 0.8 | -50 | a_791_264# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ss | 0.8 | 0 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.8 | 0 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.8 | 27 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.8 | 27 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.8 | 125 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.9 | -50 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.9 | -50 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.9 | 0 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.9 | 0 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.9 | 27 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.9 | 27 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 1 | -50 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 1 | -50 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 1 | 0 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | -50 | a_1077_413# | 0to1 | unwritable | ngspice | latch a_1150_159#/a_986_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1150_159#=0.700 V, a_986_413#=0.000 V, q=0.700 V |
| edfxtp_1 | ss | 0.7 | -50 | a_1101_47# | 1to0 | unwritable | ngspice | latch a_1150_159#/a_986_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1150_159#=0.700 V, a_986_413#=0.000 V, q=0.700 V |
| edfxtp_1 | ss | 0.7 | -50 | a_1150_159# | 0to1 | unwritable | ngspice | latch a_1150_159#/a_986_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1150_159#=0.700 V, a_986_413#=0.000 V, q=0.700 V |
| edfxtp_1 | ss | 0.7 | -50 | a_1150_159# | 1to0 | unwritable | ngspice | latch a_1150_159#/a_986_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1150_159#=0.700 V, a_986_413#=0.000 V, q=0.700 V |
| edfxtp_1 | ss | 0.7 | -50 | a_1591_413# | 0to1 | unwritable | ngspice | latch a_1591_413#/a_791_264# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1591_413#=0.000 V, a_791_264#=0.700 V, q=0.700 V |
| edfxtp_1 | ss | 0.7 | -50 | a_1591_413# | 1to0 | unwritable | ngspice | latch a_1591_413#/a_791_264# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1591_413#=0.000 V, a_791_264#=0.700 V, q=0.700 V |
| edfxtp_1 | ss | 0.7 | -50 | a_1675_413# | 0to1 | unwritable | ngspice | latch a_1591_413#/a_791_264# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1591_413#=0.000 V, a_791_264#=0.700 V, q=0.700 V |
| edfxtp_1 | ss | 0.7 | -50 | a_1717_47# | 1to0 | unwritable | ngspice | latch a_1591_413#/a_791_264# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1591_413#=0.000 V, a_791_264#=0.700 V, q=0.700 V |
| edfxtp_1 | ss | 0.7 | -50 | a_791_264# | 0to1 | unwritable | ngspice | latch a_1591_413#/a_791_264# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1591_413#=0.000 V, a_791_264#=0.700 V, q=0.700 V |
| edfxtp_1 | ss | 0.7 | -50 | a_791_264# | 1to0 | unwritable | ngspice | latch a_1591_413#/a_791_264# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1591_413#=0.000 V, a_791_264#=0.700 V, q=0.700 V |
| edfxtp_1 | ss | 0.7 | -50 | a_986_413# | 0to1 | unwritable | ngspice | latch a_1150_159#/a_986_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1150_159#=0.700 V, a_986_413#=0.000 V, q=0.700 V |
| edfxtp_1 | ss | 0.7 | -50 | a_986_413# | 1to0 | unwritable | ngspice | latch a_1150_159#/a_986_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1150_159#=0.700 V, a_986_413#=0.000 V, q=0.700 V |
| sdfxtp_1 | ss | 0.7 | 0 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.7 | 0 | a_1520_315# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.7 | 0 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.7 | 27 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.7 | 27 | a_1520_315# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ss | 0.7 | 27 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.7 | 125 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.7 | 125 | a_1520_315# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.7 | 125 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.7 | 200 | a_1520_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ss | 0.8 | -50 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.8 | -50 | a_1520_315# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.8 | -50 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.8 | 0 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.8 | 0 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.8 | 27 | a_1092_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ss | 0.8 | 27 | a_1520_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ss | 0.8 | 125 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.9 | -50 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.9 | -50 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.9 | 0 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.9 | 0 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.9 | 27 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.9 | 27 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 1 | -50 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 1 | -50 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 1 | 0 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.7 | -50 | a_1026_413# | 0to1 | unwritable | ngspice | latch a_1092_183#/a_933_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1092_183#=0.699 V, a_933_413#=0.000 V, q=0.700 V |
| sdfxtp_1 | ss | 0.7 | -50 | a_1030_47# | 1to0 | unwritable | ngspice | latch a_1092_183#/a_933_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1092_183#=0.699 V, a_933_413#=0.000 V, q=0.700 V |
| sdfxtp_1 | ss | 0.7 | -50 | a_1092_183# | 0to1 | unwritable | ngspice | latch a_1092_183#/a_933_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1092_183#=0.699 V, a_933_413#=0.000 V, q=0.700 V |
| sdfxtp_1 | ss | 0.7 | -50 | a_1092_183# | 1to0 | unwritable | ngspice | latch a_1092_183#/a_933_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1092_183#=0.699 V, a_933_413#=0.000 V, q=0.700 V |
| sdfxtp_1 | ss | 0.7 | -50 | a_1349_413# | 0to1 | unwritable | ngspice | latch a_1349_413#/a_1520_315# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1349_413#=0.694 V, a_1520_315#=0.000 V, q=0.700 V |
| sdfxtp_1 | ss | 0.7 | -50 | a_1349_413# | 1to0 | unwritable | ngspice | latch a_1349_413#/a_1520_315# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1349_413#=0.694 V, a_1520_315#=0.000 V, q=0.700 V |
| sdfxtp_1 | ss | 0.7 | -50 | a_1433_413# | 0to1 | unwritable | ngspice | latch a_1349_413#/a_1520_315# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1349_413#=0.694 V, a_1520_315#=0.000 V, q=0.700 V |
| sdfxtp_1 | ss | 0.7 | -50 | a_1478_47# | 1to0 | unwritable | ngspice | latch a_1349_413#/a_1520_315# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1349_413#=0.694 V, a_1520_315#=0.000 V, q=0.700 V |
| sdfxtp_1 | ss | 0.7 | -50 | a_1520_315# | 0to1 | unwritable | ngspice | latch a_1349_413#/a_1520_315# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1349_413#=0.694 V, a_1520_315#=0.000 V, q=0.700 V |
| sdfxtp_1 | ss | 0.7 | -50 | a_1520_315# | 1to0 | unwritable | ngspice | latch a_1349_413#/a_1520_315# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1349_413#=0.694 V, a_1520_315#=0.000 V, q=0.700 V |
| sdfxtp_1 | ss | 0.7 | -50 | a_933_413# | 0to1 | unwritable | ngspice | latch a_1092_183#/a_933_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1092_183#=0.699 V, a_933_413#=0.000 V, q=0.700 V |
| sdfxtp_1 | ss | 0.7 | -50 | a_933_413# | 1to0 | unwritable | ngspice | latch a_1092_183#/a_933_413# did not settle with bit 0 at 0.7 V, -50.0 C within 20.48 us phases (at 20480 ns phases: output q at 0.700 V, not the written 0); at the longest phase a_1092_183#=0.699 V, a_933_413#=0.000 V, q=0.700 V |

## ngspice transients

Sum of n_transients per cell, one row per search (the rows of one search share it).

| cell | searches | transients (all) | by source |
|---|---|---|---|
| dfrtp_2 | 540 | 1314 | ngspice 927, solver 387, surrogate 0 |
| dfxtp_1 | 540 | 1472 | ngspice 996, solver 476, surrogate 0 |
| dfxtp_4 | 540 | 1461 | ngspice 966, solver 495, surrogate 0 |
| dlclkp_1 | 270 | 822 | ngspice 516, solver 306, surrogate 0 |
| dlxbn_1 | 270 | 855 | ngspice 597, solver 258, surrogate 0 |
| edfxtp_1 | 540 | 1472 | ngspice 947, solver 525, surrogate 0 |
| sdfxtp_1 | 540 | 1538 | ngspice 963, solver 575, surrogate 0 |
| **total** | 3240 | 8934 | |

## Solver against ngspice

From `validation_ss_extracted.csv`: every row where both engines found a Qcrit, at the roles the bounds apply to (design, holdout, direct); refine points, chosen because the solver is off there, are reported beside, not bounded (the same role sets as `utflip validate`). The **solver is this project's own engine; ngspice is the reference**. err = (solver - ngspice) / ngspice x 100, signed. Issue targets (unchanged): median |err| <= 2 %, worst |err| <= 5 %.

For scale: ngspice's own bracket width (resolution / Qcrit) on these rows is 1.00 % median, 1.00 % at most; both engines' values are bisection results within such brackets.

| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | median target | worst target |
|---|---|---|---|---|---|---|---|
| dfrtp_2 | 81 | 0.43 % | 0.85 % | a_543_47# 0to1, 0.8 V, 125 C (holdout) | -0.85 % | **met** | **met** |
| dfxtp_1 | 78 | 0.42 % | 1.42 % | a_1059_315# 0to1, 0.7 V, 200 C (design) | -1.42 % | **met** | **met** |
| dfxtp_4 | 82 | 0.42 % | 0.85 % | a_1062_300# 0to1, 0.9 V, -50 C (holdout) | -0.85 % | **met** | **met** |
| dlclkp_1 | 40 | 0.42 % | 0.84 % | a_600_413# 0to1, 0.7 V, 125 C (holdout) | -0.84 % | **met** | **met** |
| dlxbn_1 | 40 | 0.42 % | 0.84 % | a_651_47# 1to0, 0.9 V, -50 C (holdout) | -0.84 % | **met** | **met** |
| edfxtp_1 | 80 | 0.42 % | 1.39 % | a_1150_159# 0to1, 0.7 V, 200 C (design) | -1.39 % | **met** | **met** |
| sdfxtp_1 | 80 | 0.42 % | 1.41 % | a_1520_315# 0to1, 0.7 V, 200 C (design) | -1.41 % | **met** | **met** |

Beside, not bounded (refine points):

| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) |
|---|---|---|---|---|
| dfrtp_2 | 44 | 0.83 % | 0.86 % | a_1270_413# 0to1, 0.8 V, 0 C |
| dfxtp_1 | 50 | 0.82 % | 4.23 % | a_1059_315# 1to0, 1.1 V, -50 C |
| dfxtp_4 | 48 | 0.82 % | 1.20 % | a_1062_300# 1to0, 0.8 V, 125 C |
| dlclkp_1 | 24 | 0.83 % | 4.22 % | a_642_307# 1to0, 1.1 V, -50 C |
| dlxbn_1 | 26 | 0.82 % | 3.18 % | a_716_21# 1to0, 1.1 V, -50 C |
| edfxtp_1 | 47 | 0.80 % | 1.78 % | a_1150_159# 0to1, 0.7 V, 125 C |
| sdfxtp_1 | 48 | 0.82 % | 3.21 % | a_1520_315# 1to0, 1.1 V, -50 C |

![solver error histograms](solver_error_hist.png)

Histogram bins (err in %, lower edge included):

| bin (%) | dfrtp_2 | dfxtp_1 | dfxtp_4 | dlclkp_1 | dlxbn_1 | edfxtp_1 | sdfxtp_1 |
|---|---|---|---|---|---|---|---|
| < -10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -10..-5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -5..-2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -2..-1 | 0 | 1 | 0 | 0 | 0 | 1 | 1 |
| -1..+0 | 81 | 76 | 79 | 39 | 37 | 76 | 78 |
| +0..+1 | 0 | 1 | 3 | 1 | 3 | 3 | 1 |
| +1..+2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| +2..+5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| +5..+10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| >= +10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Status disagreements (one engine found a Qcrit, or a different non-ok status, where the other did not):

| cell | ngspice censored/failed, solver ok | solver censored/failed, ngspice ok | both non-ok, different status | both non-ok, same status (agree) |
|---|---|---|---|---|
| dfrtp_2 | 0 | 0 | 0 | 15 |
| dfxtp_1 | 0 | 0 | 0 | 20 |
| dfxtp_4 | 0 | 0 | 0 | 14 |
| dlclkp_1 | 0 | 0 | 0 | 10 |
| dlxbn_1 | 0 | 0 | 0 | 10 |
| edfxtp_1 | 0 | 0 | 0 | 16 |
| sdfxtp_1 | 0 | 0 | 0 | 16 |

## Surrogate holdout

From `validation_ss_extracted.csv`. The surrogate is the solver's Qcrit times a correction fitted to ngspice at the design points. **Holdout** points were never used in the fit: their error is the real out-of-sample error. err = (surrogate - ngspice) / ngspice x 100, signed, over points where ngspice is ok and the surrogate gives a value. Issue target (unchanged): worst holdout |err| <= 5 %.

**Holdout (out of sample)**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | pass (<= 5 %) |
|---|---|---|---|---|---|---|
| dfrtp_2 | 34 | 0.42 % | 0.44 % | a_1270_413# 0to1, 1.3 V, 0 C | -0.44 % | **pass** |
| dfxtp_1 | 31 | 0.41 % | 0.58 % | a_1059_315# 0to1, 1.3 V, 125 C | +0.58 % | **pass** |
| dfxtp_4 | 34 | 0.40 % | 0.60 % | a_1062_300# 1to0, 1.3 V, 27 C | +0.60 % | **pass** |
| dlclkp_1 | 16 | 0.40 % | 0.43 % | a_642_307# 1to0, 1.3 V, 27 C | -0.43 % | **pass** |
| dlxbn_1 | 17 | 0.40 % | 0.61 % | a_716_21# 1to0, 1.4 V, 27 C | +0.61 % | **pass** |
| edfxtp_1 | 34 | 0.42 % | 0.62 % | a_1717_47# 1to0, 1.2 V, 27 C | +0.62 % | **pass** |
| sdfxtp_1 | 33 | 0.42 % | 0.58 % | a_1520_315# 0to1, 1.3 V, 200 C | +0.58 % | **pass** |

**Design points: in-sample residuals of the fit, not a test**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed |
|---|---|---|---|---|---|
| dfrtp_2 | 47 | 0.00 % | 0.02 % | a_651_413# 0to1, 1.1 V, 27 C | +0.02 % |
| dfxtp_1 | 47 | 0.00 % | 0.29 % | a_1059_315# 0to1, 1.1 V, 27 C | +0.29 % |
| dfxtp_4 | 48 | 0.00 % | 0.27 % | a_1062_300# 1to0, 1.1 V, 27 C | -0.27 % |
| dlclkp_1 | 24 | 0.00 % | 0.02 % | a_476_413# 0to1, 1.1 V, 27 C | +0.02 % |
| dlxbn_1 | 23 | 0.00 % | 0.02 % | a_560_47# 0to1, 1.1 V, 27 C | +0.02 % |
| edfxtp_1 | 46 | 0.00 % | 0.28 % | a_1150_159# 0to1, 1.1 V, 27 C | +0.28 % |
| sdfxtp_1 | 47 | 0.00 % | 0.29 % | a_1520_315# 0to1, 1.1 V, 27 C | +0.29 % |

Holdout status disagreements (0): ngspice has no Qcrit where the surrogate gives one, or the reverse.

Refine points (the solver is not to be trusted there: next to design points where it is off, or next to points where it found no Qcrit; ngspice searched them and its value is in the tables): 293. Direct points (the solver found no Qcrit): 0. Holdouts lie outside these, where the tables use the surrogate.

## Run cost

From `run_summary_ss_extracted.json`. ngspice transients: simulated afresh in the run (the issue's cost) and taken from the run cache (simulated by an earlier run). Brute force = 16 transients (a direct 16-step bisection) x grid searches. Solver transients are our own engine's, not counted in the ratio. Issue target (unchanged): brute force / ngspice >= 20x, for the default run (tt; other corners '-').

| file | wall (s) | grid searches | ngspice transients (afresh) | ngspice cached | solver transients | brute-force transients | brute / ngspice afresh | brute / ngspice afresh+cached | target | wall <= 30 min |
|---|---|---|---|---|---|---|---|---|---|---|
| `run_summary_ss_extracted.json` | 4033.0 | 3240 | 3061 | 2851 | 55817 | 51840 | 16.9x | 8.8x | - | - |

Per cell (ngspice searches at design, holdout and direct points; transients simulated afresh):

| file | cell | ngspice searches | ngspice transients | transients / search |
|---|---|---|---|---|
| `run_summary_ss_extracted.json` | dfrtp_2 | 140 | 447 | 3.2 |
| `run_summary_ss_extracted.json` | dfxtp_1 | 148 | 528 | 3.6 |
| `run_summary_ss_extracted.json` | dfxtp_4 | 144 | 497 | 3.5 |
| `run_summary_ss_extracted.json` | dlclkp_1 | 74 | 292 | 3.9 |
| `run_summary_ss_extracted.json` | dlxbn_1 | 76 | 319 | 4.2 |
| `run_summary_ss_extracted.json` | edfxtp_1 | 143 | 481 | 3.4 |
| `run_summary_ss_extracted.json` | sdfxtp_1 | 144 | 497 | 3.5 |

## The seed paper's trends, compared (not required)

Seed: the DIL latch paper (Results and Discussion; Abstract; Conclusion). These are comparisons of this project's tables with the paper's statements about its DIL C-element latch (180 nm); a difference is a finding, not an error.

### (a) Qcrit rises with supply

Paper (seed:205-210): "as voltage increases, the current driving increases, and therefore the threshold will increase"; +124 % to +207 % from 0.7 to 1.5 V.

Series (cell, node, direction, temperature) over the supply grid, ok points only: **287 of 360 rise strictly at every step**, 73 do not.

Of the 73 counter-examples, 2 have their worst drop within the two points' resolution (bracket widths summed).

| cell | node | dir | C | step | Qcrit (fC) | change | within resolution |
|---|---|---|---|---|---|---|---|
| dlxbn_1 | a_716_21# | 0to1 | 125 | 0.7 -> 0.8 V | 93.73 -> 17.51 | -81.3 % | no |
| dlclkp_1 | a_642_307# | 1to0 | -50 | 1.1 -> 1.2 V | 89.47 -> 18.24 | -79.6 % | no |
| edfxtp_1 | a_1150_159# | 0to1 | 125 | 0.7 -> 0.8 V | 68.74 -> 14.55 | -78.8 % | no |
| dfxtp_1 | a_1059_315# | 1to0 | -50 | 1.1 -> 1.2 V | 80.56 -> 19.42 | -75.9 % | no |
| edfxtp_1 | a_791_264# | 1to0 | 125 | 0.8 -> 0.9 V | 61.07 -> 16 | -73.8 % | no |
| sdfxtp_1 | a_1520_315# | 1to0 | -50 | 1.1 -> 1.2 V | 67.32 -> 18.89 | -71.9 % | no |
| dlclkp_1 | a_642_307# | 1to0 | 27 | 1 -> 1.1 V | 58.34 -> 19.23 | -67.0 % | no |
| dfxtp_1 | a_1059_315# | 0to1 | 200 | 0.7 -> 0.8 V | 47.55 -> 15.79 | -66.8 % | no |
| sdfxtp_1 | a_1520_315# | 0to1 | 200 | 0.7 -> 0.8 V | 42.09 -> 15.37 | -63.5 % | no |
| edfxtp_1 | a_1150_159# | 1to0 | -50 | 1.1 -> 1.2 V | 35.53 -> 13.93 [surrogate] | -60.8 % | no |
| ... 63 more | | | | | | | |

### (b) a weaker fall with temperature

Paper (seed:216-220, 256-258): Qcrit falls 3.7 % to 16.8 % from -50 to 200 C; "The temperature changes have a smaller effect compared with the voltage changes."

Relative change of Qcrit over the temperature range (lowest to highest ok temperature, at fixed supply) and over the supply range (at fixed temperature), per node and direction; medians and extremes per cell.

| cell | T range (C) | median dQ/Q over T | min..max over T | series rising with T | V range (V) | median dQ/Q over V | min..max over V |
|---|---|---|---|---|---|---|---|
| dfrtp_2 | -50..200 | +13.7 % | -46.5 %..+46.2 % | 75 of 105 | 0.7..1.5 | +271.7 % | -0.4 %..+618.2 % |
| dfxtp_1 | -50..200 | +9.1 % | -69.6 %..+48.3 % | 70 of 104 | 0.7..1.5 | +273.4 % | -63.7 %..+764.7 % |
| dfxtp_4 | -50..200 | +13.6 % | -58.5 %..+46.5 % | 76 of 106 | 0.7..1.5 | +280.5 % | +34.3 %..+780.7 % |
| dlclkp_1 | -50..200 | +3.4 % | -73.4 %..+51.8 % | 31 of 51 | 0.7..1.5 | +251.7 % | -68.7 %..+776.4 % |
| dlxbn_1 | -50..200 | +8.0 % | -68.5 %..+44.4 % | 33 of 52 | 0.7..1.5 | +268.5 % | -40.4 %..+766.8 % |
| edfxtp_1 | -50..200 | +8.6 % | -58.1 %..+56.3 % | 72 of 105 | 0.7..1.5 | +269.1 % | -58.9 %..+769.8 % |
| sdfxtp_1 | -50..200 | +9.6 % | -64.0 %..+49.6 % | 70 of 104 | 0.7..1.5 | +276.4 % | -56.9 %..+775.5 % |

Median |change| over temperature smaller than over supply in 7 of 7 cells; dfrtp_2: 18.3 % vs 271.7 %; dfxtp_1: 18.5 % vs 273.4 %; dfxtp_4: 18.8 % vs 280.5 %; dlclkp_1: 15.5 % vs 251.7 %; dlxbn_1: 19.4 % vs 268.5 %; edfxtp_1: 17.2 % vs 269.1 %; sdfxtp_1: 19.0 % vs 276.4 %.

Where Qcrit rises with temperature instead (427 series; largest first, at most 10):

| cell | node | dir | V | change over T |
|---|---|---|---|---|
| edfxtp_1 | a_791_264# | 1to0 | 1.2 | +56.3 % |
| dlclkp_1 | a_642_307# | 1to0 | 1.3 | +51.8 % |
| edfxtp_1 | a_791_264# | 1to0 | 1.3 | +50.5 % |
| sdfxtp_1 | a_1520_315# | 1to0 | 1.3 | +49.6 % |
| dfxtp_1 | a_1059_315# | 1to0 | 1.3 | +48.3 % |
| edfxtp_1 | a_1150_159# | 1to0 | 1.3 | +47.6 % |
| dlclkp_1 | a_642_307# | 1to0 | 1.2 | +47.2 % |
| edfxtp_1 | a_1150_159# | 1to0 | 1.2 | +46.6 % |
| dfxtp_4 | a_891_413# | 0to1 | 0.9 | +46.5 % |
| dfrtp_2 | a_761_289# | 1to0 | 1.2 | +46.2 % |

### (c) NMOS drains more sensitive than PMOS drains

Paper (seed:10-12, 266, 471-472): the NMOS drain is more sensitive to voltage and temperature variation than the PMOS drain (note: seed:404-405 says the PMOS drain's *probability* is higher). Compared here as: Qcrit of 1to0 (charge pulled out of a high net: NMOS drain) below Qcrit of 0to1 (PMOS drain) on the same node and point.

1to0 < 0to1 in **824 of 928 pairs (88.8 %)**; exceptions: 104.

| cell | V | C | node | 1to0 (fC) | 0to1 (fC) | ratio |
|---|---|---|---|---|---|---|
| edfxtp_1 | 0.8 | 125 | a_791_264# | 61.07 | 8.566 [surrogate] | 7.13 |
| dlclkp_1 | 0.8 | 200 | a_642_307# | 50.77 | 13.95 | 3.64 |
| dlclkp_1 | 1.1 | -50 | a_642_307# | 89.47 | 29.92 [surrogate] | 2.99 |
| edfxtp_1 | 0.8 | 200 | a_791_264# | 25.57 | 9.146 [surrogate] | 2.8 |
| dlclkp_1 | 1 | 27 | a_642_307# | 58.34 | 21.71 [surrogate] | 2.69 |
| dfxtp_1 | 1.1 | -50 | a_1059_315# | 80.56 | 31.25 [surrogate] | 2.58 |
| dfxtp_1 | 0.8 | 200 | a_1059_315# | 39.56 | 15.79 | 2.51 |
| sdfxtp_1 | 0.8 | 200 | a_1520_315# | 36.31 | 15.37 | 2.36 |
| dlclkp_1 | 0.9 | 125 | a_642_307# | 37.93 | 16.81 [surrogate] | 2.26 |
| sdfxtp_1 | 1.1 | -50 | a_1520_315# | 67.32 | 30.99 [surrogate] | 2.17 |
| ... 94 more | | | | | | |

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

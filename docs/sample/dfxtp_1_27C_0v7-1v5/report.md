# Utflip Qcrit report

Tables: qcrit_dfxtp_1_tt.csv (in `docs/sample/dfxtp_1_27C_0v7-1v5`). Every number below is computed from these tables (this project's runs); rows whose source is `solver` or `surrogate` are model values, labelled as such.

- cells (1): dfxtp_1
- corners: tt
- supply grid (V): 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5
- temperature grid (C): 27
- rows: 144; searches (cell, corner, V, T, node, direction): 108
- rows by status: censored 8, failed 2, ok 134
- rows by source: ngspice 144
- resolution (bracket width) of ok searches: 0.007812 to 0.5625 fC, 0.51 % to 1.00 % of Qcrit

**Model range note.** Temperatures below -40 C or above 125 C (the grid's -50 C and 200 C) extrapolate the sky130 device models, which are stated for -40..125 C. Extrapolated rows in these tables: 0 of 144.

## Qcrit against supply and temperature

Only ok searches are plotted (filled markers: ngspice; hollow: solver/surrogate). Censored, failed and non_monotonic searches are listed below, never plotted.

![dfxtp_1 Qcrit vs supply](qcrit_vs_vdd_dfxtp_1.png)

### Searches without a Qcrit (8)

| cell | corner | V | C | node | dir | status | source | message |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | tt | 0.7 | 27 | a_1059_315# | 1to0 | censored | ngspice | no upset up to 100 fC |
| dfxtp_1 | tt | 0.7 | 27 | a_634_159# | 1to0 | censored | ngspice | no upset up to 100 fC |
| dfxtp_1 | tt | 0.7 | 27 | a_975_413# | 0to1 | censored | ngspice | no upset up to 100 fC |
| dfxtp_1 | tt | 0.8 | 27 | a_1059_315# | 1to0 | censored | ngspice | no upset up to 100 fC |
| dfxtp_1 | tt | 0.8 | 27 | a_891_413# | 0to1 | censored | ngspice | no upset up to 100 fC |
| dfxtp_1 | tt | 0.8 | 27 | a_975_413# | 0to1 | censored | ngspice | no upset up to 100 fC |
| dfxtp_1 | tt | 0.7 | 27 | a_466_413# | 1to0 | failed | ngspice | a_466_413# 1to0 1.266 fC: cell still metastable, undecided, after 4 post-strike windows |
| dfxtp_1 | tt | 0.7 | 27 | a_891_413# | 0to1 | failed | ngspice | a_891_413# 0to1 7.938 fC: cell still metastable, undecided, after 4 post-strike windows |

## ngspice transients

Sum of n_transients per cell, one row per search (the rows of one search share it).

| cell | searches | transients (all) | by source |
|---|---|---|---|
| dfxtp_1 | 108 | 2333 | ngspice 2333 |
| **total** | 108 | 2333 | |

## The seed paper's trends, compared (not required)

Seed: 000_59ccf4f2a90706e5.txt. These are comparisons of this project's tables with the paper's statements about its DIL C-element latch (180 nm); a difference is a finding, not an error.

### (a) Qcrit rises with supply

Paper (seed:205-210): "as voltage increases, the current driving increases, and therefore the threshold will increase"; +124 % to +207 % from 0.7 to 1.5 V.

Series (cell, node, direction, temperature) over the supply grid, ok points only: **9 of 12 rise strictly at every step**, 3 do not.

Of the 3 counter-examples, 0 have their worst drop within the two points' resolution (bracket widths summed).

| cell | node | dir | C | step | Qcrit (fC) | change | within resolution |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | a_975_413# | 0to1 | 27 | 0.9 -> 1 V | 94.38 -> 6.75 | -92.8 % | no |
| dfxtp_1 | a_634_159# | 0to1 | 27 | 0.7 -> 0.8 V | 97.75 -> 23.62 | -75.8 % | no |
| dfxtp_1 | a_891_413# | 0to1 | 27 | 0.9 -> 1 V | 8 -> 6.562 | -18.0 % | no |

### (b) a weaker fall with temperature

Paper (seed:216-220, 256-258): Qcrit falls 3.7 % to 16.8 % from -50 to 200 C; "The temperature changes have a smaller effect compared with the voltage changes."

Relative change of Qcrit over the temperature range (lowest to highest ok temperature, at fixed supply) and over the supply range (at fixed temperature), per node and direction; medians and extremes per cell.

| cell | T range (C) | median dQ/Q over T | min..max over T | series rising with T | V range (V) | median dQ/Q over V | min..max over V |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | 27..27 | - | -..- | 0 of 0 | 0.7..1.5 | +425.1 % | -76.8 %..+1231.5 % |

Not testable: the tables need at least two temperatures and two supplies.

### (c) NMOS drains more sensitive than PMOS drains

Paper (seed:10-12, 266, 471-472): the NMOS drain is more sensitive to voltage and temperature variation than the PMOS drain (note: seed:404-405 says the PMOS drain's *probability* is higher). Compared here as: Qcrit of 1to0 (charge pulled out of a high net: NMOS drain) below Qcrit of 0to1 (PMOS drain) on the same node and point.

1to0 < 0to1 in **30 of 30 pairs (100.0 %)**; exceptions: 0.

## Relative upset probability

The probability columns are omitted: no reference Qs was given (it is an input, with its gate length; no value is assumed).

# Utflip Qcrit report

Tables: qcrit_dfrtp_2_tt.csv, qcrit_dfxtp_1_tt.csv, qcrit_dfxtp_4_tt.csv, qcrit_dlclkp_1_tt.csv, qcrit_dlxbn_1_tt.csv, qcrit_edfxtp_1_tt.csv, qcrit_sdfxtp_1_tt.csv (in `docs/sample/all_cells_1v0_27C`). Every number below is computed from these tables (this project's runs); rows whose source is `solver` or `surrogate` are model values, labelled as such.

- cells (7): dfrtp_2, dfxtp_1, dfxtp_4, dlclkp_1, dlxbn_1, edfxtp_1, sdfxtp_1
- corners: tt
- supply grid (V): 1
- temperature grid (C): 27
- rows: 98; searches (cell, corner, V, T, node, direction): 72
- rows by status: ok 98
- rows by source: ngspice 98
- resolution (bracket width) of ok searches: 0.01562 to 0.25 fC, 0.53 % to 0.98 % of Qcrit

**Model range note.** Temperatures below -40 C or above 125 C (the grid's -50 C and 200 C) extrapolate the sky130 device models, which are stated for -40..125 C. Extrapolated rows in these tables: 0 of 98.

## Qcrit against supply and temperature

Only ok searches are plotted (filled markers: ngspice; hollow: solver/surrogate). Censored, failed and non_monotonic searches are listed below, never plotted.

![dfrtp_2 Qcrit vs supply](qcrit_vs_vdd_dfrtp_2.png)

![dfxtp_1 Qcrit vs supply](qcrit_vs_vdd_dfxtp_1.png)

![dfxtp_4 Qcrit vs supply](qcrit_vs_vdd_dfxtp_4.png)

![dlclkp_1 Qcrit vs supply](qcrit_vs_vdd_dlclkp_1.png)

![dlxbn_1 Qcrit vs supply](qcrit_vs_vdd_dlxbn_1.png)

![edfxtp_1 Qcrit vs supply](qcrit_vs_vdd_edfxtp_1.png)

![sdfxtp_1 Qcrit vs supply](qcrit_vs_vdd_sdfxtp_1.png)

### Searches without a Qcrit (0)

None: every search is ok.

## ngspice transients

Sum of n_transients per cell, one row per search (the rows of one search share it).

| cell | searches | transients (all) | by source |
|---|---|---|---|
| dfrtp_2 | 12 | 269 | ngspice 269 |
| dfxtp_1 | 12 | 254 | ngspice 254 |
| dfxtp_4 | 12 | 259 | ngspice 259 |
| dlclkp_1 | 6 | 131 | ngspice 131 |
| dlxbn_1 | 6 | 131 | ngspice 131 |
| edfxtp_1 | 12 | 250 | ngspice 250 |
| sdfxtp_1 | 12 | 256 | ngspice 256 |
| **total** | 72 | 1550 | |

## The seed paper's trends, compared (not required)

Seed: 000_59ccf4f2a90706e5.txt. These are comparisons of this project's tables with the paper's statements about its DIL C-element latch (180 nm); a difference is a finding, not an error.

### (a) Qcrit rises with supply

Paper (seed:205-210): "as voltage increases, the current driving increases, and therefore the threshold will increase"; +124 % to +207 % from 0.7 to 1.5 V.

Not testable: none of the 72 series (cell, node, direction, temperature) has two ok supply points.

### (b) a weaker fall with temperature

Paper (seed:216-220, 256-258): Qcrit falls 3.7 % to 16.8 % from -50 to 200 C; "The temperature changes have a smaller effect compared with the voltage changes."

Relative change of Qcrit over the temperature range (lowest to highest ok temperature, at fixed supply) and over the supply range (at fixed temperature), per node and direction; medians and extremes per cell.

| cell | T range (C) | median dQ/Q over T | min..max over T | series rising with T | V range (V) | median dQ/Q over V | min..max over V |
|---|---|---|---|---|---|---|---|
| dfrtp_2 | 27..27 | - | -..- | 0 of 0 | 1..1 | - | -..- |
| dfxtp_1 | 27..27 | - | -..- | 0 of 0 | 1..1 | - | -..- |
| dfxtp_4 | 27..27 | - | -..- | 0 of 0 | 1..1 | - | -..- |
| dlclkp_1 | 27..27 | - | -..- | 0 of 0 | 1..1 | - | -..- |
| dlxbn_1 | 27..27 | - | -..- | 0 of 0 | 1..1 | - | -..- |
| edfxtp_1 | 27..27 | - | -..- | 0 of 0 | 1..1 | - | -..- |
| sdfxtp_1 | 27..27 | - | -..- | 0 of 0 | 1..1 | - | -..- |

Not testable: the tables need at least two temperatures and two supplies.

### (c) NMOS drains more sensitive than PMOS drains

Paper (seed:10-12, 266, 471-472): the NMOS drain is more sensitive to voltage and temperature variation than the PMOS drain (note: seed:404-405 says the PMOS drain's *probability* is higher). Compared here as: Qcrit of 1to0 (charge pulled out of a high net: NMOS drain) below Qcrit of 0to1 (PMOS drain) on the same node and point.

1to0 < 0to1 in **24 of 24 pairs (100.0 %)**; exceptions: 0.

## Relative upset probability

The probability columns are omitted: no reference Qs was given (it is an input, with its gate length; no value is assumed).

# Utflip Qcrit report

Tables: qcrit_dfxtp_1_tt_extracted.csv (in `.`, relative to this report). Every number below is computed from these tables (this project's runs); rows whose source is `solver` or `surrogate` are model values, labelled as such.

- cells (1): dfxtp_1
- corners: tt
- netlist: extracted (the cells' layout as Magic extracts it: device junction areas and perimeters, parasitic capacitors)
- supply grid (V): 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5
- temperature grid (C): -50, 0, 27, 125, 200
- rows: 720; searches (cell, corner, V, T, node, direction): 540
- rows by status: censored 13, ok 707
- rows by source: ngspice 142, solver 9, surrogate 569
- resolution (bracket width) of ok searches: 0.02299 to 0.7532 fC, 0.99 % to 1.00 % of Qcrit

**Model range note.** Temperatures below -40 C or above 125 C (the grid's -50 C and 200 C) extrapolate the sky130 device models, which are stated for -40..125 C. Extrapolated rows in these tables: 288 of 720 (at -50, 200 C).

## Smallest Qcrit per cell and supply

Per cell, process corner and supply: the smallest Qcrit over all the cell's nodes and both directions at 27 C, and the worst (smallest) over every temperature of the tables (-50, 0, 27, 125, 200 C), each with the node, direction (and temperature) that has it and its source (ngspice: simulated; solver, surrogate: model values). Fall from 1.5 V = 100 x (Qcrit(1.5 V) - Qcrit(V)) / Qcrit(1.5 V), each of the same quantity; blank without a 1.5 V value. Only ok searches count: a censored one has no upset up to 100 fC (above every value here), and the others have no Qcrit; the last column counts both kinds (see the next two sections).

![tt smallest Qcrit vs supply](smallest_qcrit/qcrit_min_vs_vdd_tt.png)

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

## Where the cells stop working

No search is unwritable: every cell holds the written bit at every point of these tables.

## Censored

Censored searches: 13, with no upset up to Q_max = 100 fC: there a strike on the node in that direction cannot upset the cell (its Qcrit lies above 100 fC). Nodes censored at the same points share a line; every search is also in the full list further down.

| cell | corner | dir | nodes | searches | where (C: V) |
|---|---|---|---|---|---|
| dfxtp_1 | tt | 1to0 | a_1059_315# | 7 | -50 C: 0.7, 0.8, 0.9 V; 0 C: 0.7, 0.8 V; 27 C: 0.7, 0.8 V |
| dfxtp_1 | tt | 1to0 | a_634_159# | 6 | -50 C: 0.7, 0.8, 0.9 V; 0 C: 0.7, 0.8 V; 27 C: 0.7 V |

## Qcrit against supply and temperature

Only ok searches are plotted (filled markers: ngspice; hollow: solver/surrogate). Censored, no_state, unwritable, failed and non_monotonic searches are listed below, never plotted.

![dfxtp_1 Qcrit vs supply](qcrit_vs_vdd_dfxtp_1.png)

![dfxtp_1 Qcrit vs temperature](qcrit_vs_temp_dfxtp_1.png)

### Searches without a Qcrit (13)

| cell | corner | V | C | node | dir | status | source | message |
|---|---|---|---|---|---|---|---|---|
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

## ngspice transients

Sum of n_transients per cell, one row per search (the rows of one search share it).

| cell | searches | transients (all) | by source |
|---|---|---|---|
| dfxtp_1 | 540 | 867 | ngspice 658, solver 209, surrogate 0 |
| **total** | 540 | 867 | |

## Solver against ngspice

From `validation_tt_extracted.csv`: every row where both engines found a Qcrit, at the roles the bounds apply to (design, holdout, direct); refine points, chosen because the solver is off there, are reported beside, not bounded (the same role sets as `utflip validate`). The **solver is this project's own engine; ngspice is the reference**. err = (solver - ngspice) / ngspice x 100, signed. Issue targets (unchanged): median |err| <= 2 %, worst |err| <= 5 %.

For scale: ngspice's own bracket width (resolution / Qcrit) on these rows is 1.00 % median, 1.00 % at most; both engines' values are bisection results within such brackets.

| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | median target | worst target |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | 92 | 0.42 % | 0.84 % | a_634_159# 0to1, 0.7 V, 0 C (holdout) | -0.84 % | **met** | **met** |

Beside, not bounded (refine points):

| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) |
|---|---|---|---|---|
| dfxtp_1 | 14 | 0.80 % | 0.86 % | a_634_159# 1to0, 0.8 V, 125 C |

![solver error histograms](solver_error_hist.png)

Histogram bins (err in %, lower edge included):

| bin (%) | dfxtp_1 |
|---|---|
| < -10 | 0 |
| -10..-5 | 0 |
| -5..-2 | 0 |
| -2..-1 | 0 |
| -1..+0 | 90 |
| +0..+1 | 2 |
| +1..+2 | 0 |
| +2..+5 | 0 |
| +5..+10 | 0 |
| >= +10 | 0 |

Status disagreements (one engine found a Qcrit, or a different non-ok status, where the other did not):

| cell | ngspice censored/failed, solver ok | solver censored/failed, ngspice ok | both non-ok, different status | both non-ok, same status (agree) |
|---|---|---|---|---|
| dfxtp_1 | 0 | 0 | 0 | 4 |

## Surrogate holdout

From `validation_tt_extracted.csv`. The surrogate is the solver's Qcrit times a correction fitted to ngspice at the design points. **Holdout** points were never used in the fit: their error is the real out-of-sample error. err = (surrogate - ngspice) / ngspice x 100, signed, over points where ngspice is ok and the surrogate gives a value. Issue target (unchanged): worst holdout |err| <= 5 %.

**Holdout (out of sample)**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | pass (<= 5 %) |
|---|---|---|---|---|---|---|
| dfxtp_1 | 34 | 0.40 % | 0.60 % | a_891_413# 0to1, 1 V, 27 C | +0.60 % | **pass** |

**Design points: in-sample residuals of the fit, not a test**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed |
|---|---|---|---|---|---|
| dfxtp_1 | 58 | 0.00 % | 0.02 % | a_561_413# 0to1, 1.5 V, -50 C | +0.02 % |

Holdout status disagreements (0): ngspice has no Qcrit where the surrogate gives one, or the reverse.

Refine points (the solver is not to be trusted there: next to design points where it is off, or next to points where it found no Qcrit; ngspice searched them and its value is in the tables): 14. Direct points (the solver found no Qcrit): 0. Holdouts lie outside these, where the tables use the surrogate.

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

Series (cell, node, direction, temperature) over the supply grid, ok points only: **55 of 60 rise strictly at every step**, 5 do not.

Of the 5 counter-examples, 0 have their worst drop within the two points' resolution (bracket widths summed).

| cell | node | dir | C | step | Qcrit (fC) | change | within resolution |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | a_1059_315# | 1to0 | 0 | 0.9 -> 1 V | 35.86 -> 15.63 | -56.4 % | no |
| dfxtp_1 | a_1059_315# | 1to0 | -50 | 1 -> 1.1 V | 25.95 -> 15.78 [surrogate] | -39.2 % | no |
| dfxtp_1 | a_1059_315# | 1to0 | 125 | 0.7 -> 0.8 V | 23.6 -> 14.52 | -38.5 % | no |
| dfxtp_1 | a_634_159# | 1to0 | 27 | 0.8 -> 0.9 V | 14.87 -> 13.14 | -11.7 % | no |
| dfxtp_1 | a_1059_315# | 1to0 | 27 | 0.9 -> 1 V | 17.1 -> 15.91 | -7.0 % | no |

### (b) a weaker fall with temperature

Paper (seed:216-220, 256-258): Qcrit falls 3.7 % to 16.8 % from -50 to 200 C; "The temperature changes have a smaller effect compared with the voltage changes."

Relative change of Qcrit over the temperature range (lowest to highest ok temperature, at fixed supply) and over the supply range (at fixed temperature), per node and direction; medians and extremes per cell.

| cell | T range (C) | median dQ/Q over T | min..max over T | series rising with T | V range (V) | median dQ/Q over V | min..max over V |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | -50..200 | +14.3 % | -50.3 %..+71.4 % | 74 of 108 | 0.7..1.5 | +381.1 % | -6.0 %..+1405.4 % |

Median |change| over temperature smaller than over supply in 1 of 1 cells; dfxtp_1: 20.5 % vs 381.1 %.

Where Qcrit rises with temperature instead (74 series; largest first, at most 10):

| cell | node | dir | V | change over T |
|---|---|---|---|---|
| dfxtp_1 | a_634_159# | 0to1 | 0.7 | +71.4 % |
| dfxtp_1 | a_891_413# | 0to1 | 0.7 | +61.3 % |
| dfxtp_1 | a_891_413# | 0to1 | 0.8 | +60.5 % |
| dfxtp_1 | a_466_413# | 0to1 | 0.7 | +54.9 % |
| dfxtp_1 | a_975_413# | 0to1 | 0.7 | +53.5 % |
| dfxtp_1 | a_975_413# | 0to1 | 0.8 | +53.0 % |
| dfxtp_1 | a_1059_315# | 1to0 | 1.1 | +52.3 % |
| dfxtp_1 | a_1059_315# | 1to0 | 1.2 | +49.2 % |
| dfxtp_1 | a_466_413# | 0to1 | 0.8 | +47.2 % |
| dfxtp_1 | a_561_413# | 0to1 | 0.7 | +44.9 % |

### (c) NMOS drains more sensitive than PMOS drains

Paper (seed:10-12, 266, 471-472): the NMOS drain is more sensitive to voltage and temperature variation than the PMOS drain (note: seed:404-405 says the PMOS drain's *probability* is higher). Compared here as: Qcrit of 1to0 (charge pulled out of a high net: NMOS drain) below Qcrit of 0to1 (PMOS drain) on the same node and point.

1to0 < 0to1 in **155 of 167 pairs (92.8 %)**; exceptions: 12.

| cell | V | C | node | 1to0 (fC) | 0to1 (fC) | ratio |
|---|---|---|---|---|---|---|
| dfxtp_1 | 0.7 | 125 | a_1059_315# | 23.6 | 8.362 [surrogate] | 2.82 |
| dfxtp_1 | 0.9 | 0 | a_1059_315# | 35.86 | 17.79 [surrogate] | 2.02 |
| dfxtp_1 | 0.7 | 200 | a_1059_315# | 14.31 | 8.88 | 1.61 |
| dfxtp_1 | 0.8 | 27 | a_634_159# | 14.87 | 10.2 [surrogate] | 1.46 |
| dfxtp_1 | 0.7 | 125 | a_634_159# | 10.24 | 7.358 [surrogate] | 1.39 |
| dfxtp_1 | 0.7 | 200 | a_634_159# | 11.06 | 8.378 | 1.32 |
| dfxtp_1 | 0.8 | 200 | a_1059_315# | 15.34 [surrogate] | 13.08 [surrogate] | 1.17 |
| dfxtp_1 | 0.8 | 125 | a_1059_315# | 14.52 | 12.71 [surrogate] | 1.14 |
| dfxtp_1 | 0.7 | -50 | a_891_413# | 2.448 | 2.31 | 1.06 |
| dfxtp_1 | 0.8 | 200 | a_634_159# | 13.18 [surrogate] | 12.47 [surrogate] | 1.06 |
| ... 2 more | | | | | | |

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

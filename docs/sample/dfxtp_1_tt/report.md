# Utflip Qcrit report

Tables: qcrit_dfxtp_1_tt_plain.csv (in `.`, relative to this report). Every number below is computed from these tables (this project's runs); rows whose source is `solver` or `surrogate` are model values, labelled as such.

- cells (1): dfxtp_1
- corners: tt
- netlist: plain (the kit's cell netlist: W and L only)
- supply grid (V): 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5
- temperature grid (C): -50, 0, 27, 125, 200
- rows: 720; searches (cell, corner, V, T, node, direction): 540
- rows by status: censored 12, failed 2, ok 706
- rows by source: ngspice 161, solver 5, surrogate 554
- resolution (bracket width) of ok searches: 0.01136 to 0.7068 fC, 0.68 % to 1.00 % of Qcrit

**Model range note.** Temperatures below -40 C or above 125 C (the grid's -50 C and 200 C) extrapolate the sky130 device models, which are stated for -40..125 C. Extrapolated rows in these tables: 288 of 720 (at -50, 200 C).

## Qcrit against supply and temperature

Only ok searches are plotted (filled markers: ngspice; hollow: solver/surrogate). Censored, no_state, failed and non_monotonic searches are listed below, never plotted.

![dfxtp_1 Qcrit vs supply](qcrit_vs_vdd_dfxtp_1.png)

![dfxtp_1 Qcrit vs temperature](qcrit_vs_temp_dfxtp_1.png)

### Searches without a Qcrit (13)

| cell | corner | V | C | node | dir | status | source | message |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | tt | 0.7 | -50 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | 0 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | 0 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | 27 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.7 | 27 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.8 | -50 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.8 | -50 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.8 | -50 | a_891_413# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.8 | 0 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.8 | 0 | a_634_159# | 1to0 | censored | ngspice | no upset up to 100 fC |
| dfxtp_1 | tt | 0.9 | -50 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.9 | -50 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | -50 | a_975_413# | 0to1 | failed | ngspice | net at the same level (0.700 V, 0.700 V) for both stored bits: no low state to strike |

## ngspice transients

Sum of n_transients per cell, one row per search (the rows of one search share it).

| cell | searches | transients (all) | by source |
|---|---|---|---|
| dfxtp_1 | 540 | 926 | ngspice 801, solver 125, surrogate 0 |
| **total** | 540 | 926 | |

## Solver against ngspice

From `validation_tt_plain.csv`: every row where both engines found a Qcrit, at the roles the bounds apply to (design, holdout, direct); refine points, chosen because the solver is off there, are reported beside, not bounded (the same role sets as `utflip validate`). The **solver is this project's own engine; ngspice is the reference**. err = (solver - ngspice) / ngspice x 100, signed. Issue targets (unchanged): median |err| <= 2 %, worst |err| <= 5 %.

For scale: ngspice's own bracket width (resolution / Qcrit) on these rows is 1.00 % median, 1.00 % at most; both engines' values are bisection results within such brackets.

| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | median target | worst target |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | 93 | 0.42 % | 1.79 % | a_561_413# 0to1, 0.7 V, 0 C (holdout) | -1.79 % | **met** | **met** |

Beside, not bounded (refine points):

| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) |
|---|---|---|---|---|
| dfxtp_1 | 22 | 0.79 % | 1.78 % | a_1059_315# 1to0, 0.8 V, 27 C |

![solver error histograms](solver_error_hist.png)

Histogram bins (err in %, lower edge included):

| bin (%) | dfxtp_1 |
|---|---|
| < -10 | 0 |
| -10..-5 | 0 |
| -5..-2 | 0 |
| -2..-1 | 7 |
| -1..+0 | 83 |
| +0..+1 | 3 |
| +1..+2 | 0 |
| +2..+5 | 0 |
| +5..+10 | 0 |
| >= +10 | 0 |

Status disagreements (one engine found a Qcrit, or a different non-ok status, where the other did not):

| cell | ngspice censored/failed, solver ok | solver censored/failed, ngspice ok | both non-ok, different status | both non-ok, same status (agree) |
|---|---|---|---|---|
| dfxtp_1 | 1 | 1 | 0 | 7 |

| cell | role | node | dir | V | C | ngspice | solver |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | direct | a_975_413# | 0to1 | 0.8 | -50 | ok 2.297 fC | failed |
| dfxtp_1 | refine | a_634_159# | 1to0 | 0.8 | 0 | censored | ok 93.95 fC |

## Surrogate holdout

From `validation_tt_plain.csv`. The surrogate is the solver's Qcrit times a correction fitted to ngspice at the design points. **Holdout** points were never used in the fit: their error is the real out-of-sample error. err = (surrogate - ngspice) / ngspice x 100, signed, over points where ngspice is ok and the surrogate gives a value. Issue target (unchanged): worst holdout |err| <= 5 %.

**Holdout (out of sample)**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | pass (<= 5 %) |
|---|---|---|---|---|---|---|
| dfxtp_1 | 35 | 0.42 % | 1.37 % | a_561_413# 0to1, 0.7 V, 0 C | -1.37 % | **pass** |

**Design points: in-sample residuals of the fit, not a test**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed |
|---|---|---|---|---|---|
| dfxtp_1 | 58 | 0.01 % | 0.37 % | a_634_159# 0to1, 0.7 V, -50 C | -0.37 % |

Holdout status disagreements (0): ngspice has no Qcrit where the surrogate gives one, or the reverse.

Refine points (the solver is not to be trusted there: next to design points where it is off, or next to points where it found no Qcrit; ngspice searched them and its value is in the tables): 27. Direct points (the solver found no Qcrit): 1. Holdouts lie outside these, where the tables use the surrogate.

## Run cost

From `run_summary_tt_plain.json`. ngspice transients: simulated afresh in the run (the issue's cost) and taken from the run cache (simulated by an earlier run). Brute force = 16 transients (a direct 16-step bisection) x grid searches. Solver transients are our own engine's, not counted in the ratio. Issue target (unchanged): brute force / ngspice >= 20x, for the default run (tt; other corners '-').

| file | wall (s) | grid searches | ngspice transients (afresh) | ngspice cached | solver transients | brute-force transients | brute / ngspice afresh | brute / ngspice afresh+cached | target | wall <= 30 min |
|---|---|---|---|---|---|---|---|---|---|---|
| `run_summary_tt_plain.json` | 340.1 | 3240 | 2575 | 1981 | 53676 | 51840 | 20.1x | 11.4x | **met** | **met** |

Per cell (ngspice searches at design, holdout and direct points; transients simulated afresh):

| file | cell | ngspice searches | ngspice transients | transients / search |
|---|---|---|---|---|
| `run_summary_tt_plain.json` | dfrtp_2 | 116 | 383 | 3.3 |
| `run_summary_tt_plain.json` | dfxtp_1 | 124 | 460 | 3.7 |
| `run_summary_tt_plain.json` | dfxtp_4 | 117 | 444 | 3.8 |
| `run_summary_tt_plain.json` | dlclkp_1 | 55 | 185 | 3.4 |
| `run_summary_tt_plain.json` | dlxbn_1 | 60 | 230 | 3.8 |
| `run_summary_tt_plain.json` | edfxtp_1 | 119 | 430 | 3.6 |
| `run_summary_tt_plain.json` | sdfxtp_1 | 124 | 443 | 3.6 |

## The seed paper's trends, compared (not required)

Seed: 000_59ccf4f2a90706e5.txt. These are comparisons of this project's tables with the paper's statements about its DIL C-element latch (180 nm); a difference is a finding, not an error.

### (a) Qcrit rises with supply

Paper (seed:205-210): "as voltage increases, the current driving increases, and therefore the threshold will increase"; +124 % to +207 % from 0.7 to 1.5 V.

Series (cell, node, direction, temperature) over the supply grid, ok points only: **59 of 60 rise strictly at every step**, 1 do not.

Of the 1 counter-examples, 0 have their worst drop within the two points' resolution (bracket widths summed).

| cell | node | dir | C | step | Qcrit (fC) | change | within resolution |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | a_1059_315# | 1to0 | 27 | 0.8 -> 0.9 V | 18.96 -> 8.378 | -55.8 % | no |

### (b) a weaker fall with temperature

Paper (seed:216-220, 256-258): Qcrit falls 3.7 % to 16.8 % from -50 to 200 C; "The temperature changes have a smaller effect compared with the voltage changes."

Relative change of Qcrit over the temperature range (lowest to highest ok temperature, at fixed supply) and over the supply range (at fixed temperature), per node and direction; medians and extremes per cell.

| cell | T range (C) | median dQ/Q over T | min..max over T | series rising with T | V range (V) | median dQ/Q over V | min..max over V |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | -50..200 | +24.4 % | -54.8 %..+403.3 % | 77 of 108 | 0.7..1.5 | +611.2 % | +53.5 %..+2622.7 % |

Median |change| over temperature smaller than over supply in 1 of 1 cells; dfxtp_1: 32.0 % vs 611.2 %.

Where Qcrit rises with temperature instead (77 series; largest first, at most 10):

| cell | node | dir | V | change over T |
|---|---|---|---|---|
| dfxtp_1 | a_1059_315# | 1to0 | 0.7 | +403.3 % |
| dfxtp_1 | a_634_159# | 0to1 | 0.7 | +125.8 % |
| dfxtp_1 | a_466_413# | 0to1 | 0.7 | +113.8 % |
| dfxtp_1 | a_1059_315# | 1to0 | 1.1 | +95.8 % |
| dfxtp_1 | a_1059_315# | 1to0 | 1 | +86.7 % |
| dfxtp_1 | a_561_413# | 0to1 | 0.7 | +82.9 % |
| dfxtp_1 | a_1059_315# | 1to0 | 1.2 | +72.1 % |
| dfxtp_1 | a_975_413# | 0to1 | 0.8 | +70.8 % |
| dfxtp_1 | a_592_47# | 1to0 | 0.9 | +66.7 % |
| dfxtp_1 | a_466_413# | 1to0 | 0.9 | +66.0 % |

### (c) NMOS drains more sensitive than PMOS drains

Paper (seed:10-12, 266, 471-472): the NMOS drain is more sensitive to voltage and temperature variation than the PMOS drain (note: seed:404-405 says the PMOS drain's *probability* is higher). Compared here as: Qcrit of 1to0 (charge pulled out of a high net: NMOS drain) below Qcrit of 0to1 (PMOS drain) on the same node and point.

1to0 < 0to1 in **160 of 168 pairs (95.2 %)**; exceptions: 8.

| cell | V | C | node | 1to0 (fC) | 0to1 (fC) | ratio |
|---|---|---|---|---|---|---|
| dfxtp_1 | 0.8 | 27 | a_1059_315# | 18.96 | 8.462 [surrogate] | 2.24 |
| dfxtp_1 | 0.7 | 125 | a_1059_315# | 7.923 | 5.808 [surrogate] | 1.36 |
| dfxtp_1 | 0.7 | 200 | a_1059_315# | 8.723 | 6.509 | 1.34 |
| dfxtp_1 | 0.7 | 125 | a_634_159# | 6.487 | 5.462 [surrogate] | 1.19 |
| dfxtp_1 | 0.7 | 200 | a_634_159# | 7.467 | 6.415 | 1.16 |
| dfxtp_1 | 0.7 | -50 | a_466_413# | 1.277 | 1.141 | 1.12 |
| dfxtp_1 | 0.8 | 27 | a_634_159# | 8.224 | 7.974 [surrogate] | 1.03 |
| dfxtp_1 | 0.8 | 200 | a_1059_315# | 10.67 [surrogate] | 10.43 [surrogate] | 1.02 |

## Relative upset probability

The probability columns are omitted: no reference Qs was given (it is an input, with its gate length; no value is assumed). The seed paper's gate-length fits, which scale a reference Qs to the cells' gate length, are printed below all the same.

### Qs gate-length fits (000_59ccf4f2a90706e5.txt:280-341, after Hazucha & Svensson 2000)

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

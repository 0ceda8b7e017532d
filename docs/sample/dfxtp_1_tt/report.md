# Utflip Qcrit report

Tables: qcrit_dfxtp_1_tt.csv (in `docs/sample/dfxtp_1_tt`). Every number below is computed from these tables (this project's runs); rows whose source is `solver` or `surrogate` are model values, labelled as such.

- cells (1): dfxtp_1
- corners: tt
- supply grid (V): 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5
- temperature grid (C): -50, 0, 27, 125, 200
- rows: 720; searches (cell, corner, V, T, node, direction): 540
- rows by status: censored 12, ok 708
- rows by source: ngspice 178, solver 5, surrogate 537
- resolution (bracket width) of ok searches: 0.007856 to 0.6963 fC, 0.51 % to 1.00 % of Qcrit

**Model range note.** Temperatures below -40 C or above 125 C (the grid's -50 C and 200 C) extrapolate the sky130 device models, which are stated for -40..125 C. Extrapolated rows in these tables: 288 of 720 (at -50, 200 C).

## Qcrit against supply and temperature

Only ok searches are plotted (filled markers: ngspice; hollow: solver/surrogate). Censored, failed and non_monotonic searches are listed below, never plotted.

![dfxtp_1 Qcrit vs supply](qcrit_vs_vdd_dfxtp_1.png)

![dfxtp_1 Qcrit vs temperature](qcrit_vs_temp_dfxtp_1.png)

### Searches without a Qcrit (12)

| cell | corner | V | C | node | dir | status | source | message |
|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | tt | 0.7 | -50 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | -50 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | 0 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | 0 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | 27 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | 27 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.8 | -50 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.8 | -50 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.8 | 0 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.8 | 0 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.9 | -50 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.9 | -50 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |

## ngspice transients

Sum of n_transients per cell, one row per search (the rows of one search share it).

| cell | searches | transients (all) | by source |
|---|---|---|---|
| dfxtp_1 | 540 | 823 | ngspice 721, solver 102, surrogate 0 |
| **total** | 540 | 823 | |

## Solver against ngspice

From `validation_tt.csv`: every row where both engines found a Qcrit (roles design, refine, holdout and direct). The **solver is this project's own engine; ngspice is the reference**. err = (solver - ngspice) / ngspice x 100, signed. Issue targets (unchanged): median |err| <= 2 %, worst |err| <= 5 %.

For scale: ngspice's own bracket width (resolution / Qcrit) on these rows is 0.99 % median, 1.00 % at most; both engines' values are bisection results within such brackets.

| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | median target | worst target |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | 123 | 0.50 % | 17.16 % | a_975_413# 0to1, 1.5 V, -50 C (design) | +17.16 % | **met** | **not met** |

![solver error histograms](solver_error_hist.png)

Histogram bins (err in %, lower edge included):

| bin (%) | dfxtp_1 |
|---|---|
| < -10 | 0 |
| -10..-5 | 0 |
| -5..-2 | 0 |
| -2..-1 | 7 |
| -1..+0 | 53 |
| +0..+1 | 48 |
| +1..+2 | 6 |
| +2..+5 | 3 |
| +5..+10 | 3 |
| >= +10 | 3 |

Points beyond 5 %:

| cell | role | node dir, V, C | ngspice (fC) | solver (fC) | err |
|---|---|---|---|---|---|
| dfxtp_1 | design | a_975_413# 0to1, 1.5 V, -50 C | 41.82 | 49 | +17.16 % |
| dfxtp_1 | design | a_561_413# 0to1, 1.5 V, -50 C | 36.81 | 42.75 | +16.14 % |
| dfxtp_1 | refine | a_975_413# 0to1, 1.4 V, -50 C | 28.61 | 31.75 | +10.96 % |
| dfxtp_1 | refine | a_561_413# 0to1, 1.4 V, -50 C | 25.5 | 27.5 | +7.86 % |
| dfxtp_1 | refine | a_975_413# 0to1, 1.3 V, -50 C | 20.14 | 21.38 | +6.12 % |
| dfxtp_1 | refine | a_1059_315# 1to0, 0.8 V, 27 C | 18.92 | 20.07 | +6.09 % |

Status disagreements (one engine found a Qcrit, or a different non-ok status, where the other did not):

| cell | ngspice censored/failed, solver ok | solver censored/failed, ngspice ok | both non-ok, different status | both non-ok, same status (agree) |
|---|---|---|---|---|
| dfxtp_1 | 0 | 0 | 0 | 7 |

## Surrogate holdout

From `validation_tt.csv`. The surrogate is the solver's Qcrit times a correction fitted to ngspice at the design points. **Holdout** points were never used in the fit: their error is the real out-of-sample error. err = (surrogate - ngspice) / ngspice x 100, signed, over points where ngspice is ok and the surrogate gives a value. Issue target (unchanged): worst holdout |err| <= 5 %.

**Holdout (out of sample)**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | pass (<= 5 %) |
|---|---|---|---|---|---|---|
| dfxtp_1 | 34 | 0.50 % | 0.50 % | a_466_413# 0to1, 1.3 V, 125 C | +0.50 % | **pass** |

**Design points: in-sample residuals of the fit, not a test**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed |
|---|---|---|---|---|---|
| dfxtp_1 | 58 | 0.27 % | 16.80 % | a_561_413# 0to1, 1.5 V, -50 C | +16.80 % |

Holdout status disagreements (0): ngspice has no Qcrit where the surrogate gives one, or the reverse.

Refine points (the solver is not to be trusted there: next to design points where it is off, or next to points where it found no Qcrit; ngspice searched them and its value is in the tables): 34. Direct points (the solver found no Qcrit): 0. Holdouts lie outside these, where the tables use the surrogate.

## Run cost

From `run_summary_tt.json`. ngspice transients: simulated afresh in the run (the issue's cost) and taken from the run cache (simulated by an earlier run). Brute force = 16 transients (a direct 16-step bisection) x grid searches. Solver transients are our own engine's, not counted in the ratio. Issue target (unchanged): brute force / ngspice >= 20x.

| file | wall (s) | grid searches | ngspice transients (afresh) | ngspice cached | solver transients | brute-force transients | brute / ngspice afresh | brute / ngspice afresh+cached | target |
|---|---|---|---|---|---|---|---|---|---|
| `run_summary_tt.json` | 3674.0 | 3240 | 4048 | 1194 | 44046 | 51840 | 12.8x | 9.9x | **not met** |

Per cell (ngspice searches at design, holdout and direct points; transients simulated afresh):

| file | cell | ngspice searches | ngspice transients | transients / search |
|---|---|---|---|---|
| `run_summary_tt.json` | dfrtp_2 | 132 | 599 | 4.5 |
| `run_summary_tt.json` | dfxtp_1 | 130 | 556 | 4.3 |
| `run_summary_tt.json` | dfxtp_4 | 122 | 559 | 4.6 |
| `run_summary_tt.json` | dlclkp_1 | 77 | 435 | 5.6 |
| `run_summary_tt.json` | dlxbn_1 | 74 | 400 | 5.4 |
| `run_summary_tt.json` | edfxtp_1 | 146 | 790 | 5.4 |
| `run_summary_tt.json` | sdfxtp_1 | 143 | 709 | 5.0 |

## The seed paper's trends, compared (not required)

Seed: 000_59ccf4f2a90706e5.txt. These are comparisons of this project's tables with the paper's statements about its DIL C-element latch (180 nm); a difference is a finding, not an error.

### (a) Qcrit rises with supply

Paper (seed:205-210): "as voltage increases, the current driving increases, and therefore the threshold will increase"; +124 % to +207 % from 0.7 to 1.5 V.

Series (cell, node, direction, temperature) over the supply grid, ok points only: **59 of 60 rise strictly at every step**, 1 do not.

Of the 1 counter-examples, 0 have their worst drop within the two points' resolution (bracket widths summed).

| cell | node | dir | C | step | Qcrit (fC) | change | within resolution |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | a_1059_315# | 1to0 | 27 | 0.8 -> 0.9 V | 18.92 -> 8.353 | -55.8 % | no |

### (b) a weaker fall with temperature

Paper (seed:216-220, 256-258): Qcrit falls 3.7 % to 16.8 % from -50 to 200 C; "The temperature changes have a smaller effect compared with the voltage changes."

Relative change of Qcrit over the temperature range (lowest to highest ok temperature, at fixed supply) and over the supply range (at fixed temperature), per node and direction; medians and extremes per cell.

| cell | T range (C) | median dQ/Q over T | min..max over T | series rising with T | V range (V) | median dQ/Q over V | min..max over V |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | -50..200 | +23.9 % | -55.1 %..+125.4 % | 77 of 108 | 0.7..1.5 | +532.6 % | +55.6 %..+2361.9 % |

Median |change| over temperature smaller than over supply in 1 of 1 cells; dfxtp_1: 31.0 % vs 532.6 %.

Where Qcrit rises with temperature instead (77 series; largest first, at most 10):

| cell | node | dir | V | change over T |
|---|---|---|---|---|
| dfxtp_1 | a_634_159# | 0to1 | 0.7 | +125.4 % |
| dfxtp_1 | a_891_413# | 0to1 | 0.7 | +97.6 % |
| dfxtp_1 | a_1059_315# | 1to0 | 1.1 | +93.1 % |
| dfxtp_1 | a_891_413# | 0to1 | 0.8 | +88.6 % |
| dfxtp_1 | a_1059_315# | 1to0 | 1 | +86.3 % |
| dfxtp_1 | a_466_413# | 0to1 | 0.7 | +83.5 % |
| dfxtp_1 | a_1059_315# | 1to0 | 1.2 | +69.8 % |
| dfxtp_1 | a_975_413# | 0to1 | 0.8 | +69.3 % |
| dfxtp_1 | a_592_47# | 1to0 | 0.9 | +67.3 % |
| dfxtp_1 | a_592_47# | 1to0 | 1 | +65.1 % |

### (c) NMOS drains more sensitive than PMOS drains

Paper (seed:10-12, 266, 471-472): the NMOS drain is more sensitive to voltage and temperature variation than the PMOS drain (note: seed:404-405 says the PMOS drain's *probability* is higher). Compared here as: Qcrit of 1to0 (charge pulled out of a high net: NMOS drain) below Qcrit of 0to1 (PMOS drain) on the same node and point.

1to0 < 0to1 in **160 of 168 pairs (95.2 %)**; exceptions: 8.

| cell | V | C | node | 1to0 (fC) | 0to1 (fC) | ratio |
|---|---|---|---|---|---|---|
| dfxtp_1 | 0.8 | 27 | a_1059_315# | 18.92 | 8.502 [surrogate] | 2.22 |
| dfxtp_1 | 0.7 | 125 | a_1059_315# | 7.92 | 5.795 [surrogate] | 1.37 |
| dfxtp_1 | 0.7 | 200 | a_1059_315# | 8.706 | 6.532 | 1.33 |
| dfxtp_1 | 0.7 | 125 | a_634_159# | 6.5 | 5.433 [surrogate] | 1.2 |
| dfxtp_1 | 0.7 | 200 | a_634_159# | 7.475 | 6.405 | 1.17 |
| dfxtp_1 | 0.7 | -50 | a_891_413# | 1.38 | 1.335 | 1.03 |
| dfxtp_1 | 0.8 | 27 | a_634_159# | 8.169 | 8.015 [surrogate] | 1.02 |
| dfxtp_1 | 0.8 | 200 | a_1059_315# | 10.66 [surrogate] | 10.47 [surrogate] | 1.02 |

## Relative upset probability

The probability columns are omitted: no reference Qs was given (it is an input, with its gate length; no value is assumed).

# Utflip Qcrit report

Tables: qcrit_dfxtp_1_tt.csv (in `/work/dev/docs/sample/dfxtp_1_tt`). Every number below is computed from these tables (this project's runs); rows whose source is `solver` or `surrogate` are model values, labelled as such.

- cells (1): dfxtp_1
- corners: tt
- supply grid (V): 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5
- temperature grid (C): -50, 0, 27, 125, 200
- rows: 720; searches (cell, corner, V, T, node, direction): 540
- rows by status: censored 12, failed 2, ok 706
- rows by source: ngspice 161, solver 5, surrogate 554
- resolution (bracket width) of ok searches: 0.01136 to 0.7068 fC, 0.68 % to 1.00 % of Qcrit

**Model range note.** Temperatures below -40 C or above 125 C (the grid's -50 C and 200 C) extrapolate the sky130 device models, which are stated for -40..125 C. Extrapolated rows in these tables: 288 of 720 (at -50, 200 C).

## Qcrit against supply and temperature

Only ok searches are plotted (filled markers: ngspice; hollow: solver/surrogate). Censored, failed and non_monotonic searches are listed below, never plotted.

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

From `validation_tt.csv`: every row where both engines found a Qcrit (roles design, refine, holdout and direct). The **solver is this project's own engine; ngspice is the reference**. err = (solver - ngspice) / ngspice x 100, signed. Issue targets (unchanged): median |err| <= 2 %, worst |err| <= 5 %.

For scale: ngspice's own bracket width (resolution / Qcrit) on these rows is 1.00 % median, 1.00 % at most; both engines' values are bisection results within such brackets.

| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | median target | worst target |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | 115 | 0.43 % | 1.79 % | a_561_413# 0to1, 0.7 V, 0 C (holdout) | -1.79 % | **met** | **met** |

![solver error histograms](solver_error_hist.png)

Histogram bins (err in %, lower edge included):

| bin (%) | dfxtp_1 |
|---|---|
| < -10 | 0 |
| -10..-5 | 0 |
| -5..-2 | 0 |
| -2..-1 | 9 |
| -1..+0 | 103 |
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

From `validation_tt.csv`. The surrogate is the solver's Qcrit times a correction fitted to ngspice at the design points. **Holdout** points were never used in the fit: their error is the real out-of-sample error. err = (surrogate - ngspice) / ngspice x 100, signed, over points where ngspice is ok and the surrogate gives a value. Issue target (unchanged): worst holdout |err| <= 5 %.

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

From `run_summary_tt.json`. ngspice transients: simulated afresh in the run (the issue's cost) and taken from the run cache (simulated by an earlier run). Brute force = 16 transients (a direct 16-step bisection) x grid searches. Solver transients are our own engine's, not counted in the ratio. Issue target (unchanged): brute force / ngspice >= 20x.

| file | wall (s) | grid searches | ngspice transients (afresh) | ngspice cached | solver transients | brute-force transients | brute / ngspice afresh | brute / ngspice afresh+cached | target |
|---|---|---|---|---|---|---|---|---|---|
| `run_summary_tt.json` | 340.1 | 3240 | 2575 | 1981 | 53676 | 51840 | 20.1x | 11.4x | **met** |

Per cell (ngspice searches at design, holdout and direct points; transients simulated afresh):

| file | cell | ngspice searches | ngspice transients | transients / search |
|---|---|---|---|---|
| `run_summary_tt.json` | dfrtp_2 | 116 | 383 | 3.3 |
| `run_summary_tt.json` | dfxtp_1 | 124 | 460 | 3.7 |
| `run_summary_tt.json` | dfxtp_4 | 117 | 444 | 3.8 |
| `run_summary_tt.json` | dlclkp_1 | 55 | 185 | 3.4 |
| `run_summary_tt.json` | dlxbn_1 | 60 | 230 | 3.8 |
| `run_summary_tt.json` | edfxtp_1 | 119 | 430 | 3.6 |
| `run_summary_tt.json` | sdfxtp_1 | 124 | 443 | 3.6 |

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

The probability columns are omitted: no reference Qs was given (it is an input, with its gate length; no value is assumed).

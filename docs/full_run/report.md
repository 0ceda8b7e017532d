# Utflip Qcrit report

Tables: qcrit_dfrtp_2_ff.csv, qcrit_dfrtp_2_fs.csv, qcrit_dfrtp_2_sf.csv, qcrit_dfrtp_2_ss.csv, qcrit_dfrtp_2_tt.csv, qcrit_dfxtp_1_ff.csv, qcrit_dfxtp_1_fs.csv, qcrit_dfxtp_1_sf.csv, qcrit_dfxtp_1_ss.csv, qcrit_dfxtp_1_tt.csv, qcrit_dfxtp_4_ff.csv, qcrit_dfxtp_4_fs.csv, qcrit_dfxtp_4_sf.csv, qcrit_dfxtp_4_ss.csv, qcrit_dfxtp_4_tt.csv, qcrit_dlclkp_1_ff.csv, qcrit_dlclkp_1_fs.csv, qcrit_dlclkp_1_sf.csv, qcrit_dlclkp_1_ss.csv, qcrit_dlclkp_1_tt.csv, qcrit_dlxbn_1_ff.csv, qcrit_dlxbn_1_fs.csv, qcrit_dlxbn_1_sf.csv, qcrit_dlxbn_1_ss.csv, qcrit_dlxbn_1_tt.csv, qcrit_edfxtp_1_ff.csv, qcrit_edfxtp_1_fs.csv, qcrit_edfxtp_1_sf.csv, qcrit_edfxtp_1_ss.csv, qcrit_edfxtp_1_tt.csv, qcrit_sdfxtp_1_ff.csv, qcrit_sdfxtp_1_fs.csv, qcrit_sdfxtp_1_sf.csv, qcrit_sdfxtp_1_ss.csv, qcrit_sdfxtp_1_tt.csv (the full run of the README's "Measured so far": `benchmarks/full_table.py` for tt, `utflip characterise --corner ss|ff|sf|fs` for the others; the tables themselves are not committed). Every number below is computed from these tables (this project's runs); rows whose source is `solver` or `surrogate` are model values, labelled as such.

- cells (7): dfrtp_2, dfxtp_1, dfxtp_4, dlclkp_1, dlxbn_1, edfxtp_1, sdfxtp_1
- corners: ff, fs, sf, ss, tt
- supply grid (V): 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5
- temperature grid (C): -50, 0, 27, 125, 200
- rows: 22050; searches (cell, corner, V, T, node, direction): 16200
- rows by status: censored 671, failed 238, ok 21141
- rows by source: ngspice 5553, solver 410, surrogate 16087
- resolution (bracket width) of ok searches: 0.007812 to 0.9859 fC, 0.51 % to 1.00 % of Qcrit

**Model range note.** Temperatures below -40 C or above 125 C (the grid's -50 C and 200 C) extrapolate the sky130 device models, which are stated for -40..125 C. Extrapolated rows in these tables: 8820 of 22050 (at -50, 200 C).

## Qcrit against supply and temperature

Only ok searches are plotted (filled markers: ngspice; hollow: solver/surrogate). Censored, failed and non_monotonic searches are listed below, never plotted.

The Qcrit plots of this run (two per cell and corner, about 5.5 MB) are not committed; `docs/sample/dfxtp_1_tt/` has dfxtp_1's at tt, and `utflip report` on the run's tables draws them all.

### Searches without a Qcrit (691)

691 searches; the per-search table (cell, corner, V, C, node, direction, status, source, message) is in the report `utflip report` writes from the run's tables, not committed. By corner, status and reason:

| corner | status | reason | searches |
|---|---|---|---|
| ff | censored | no upset up to 100 fC | 25 |
| fs | censored | no upset up to 100 fC | 57 |
| fs | failed | net at the same level for both stored bits (no state to strike) | 7 |
| sf | censored | no upset up to 100 fC | 251 |
| sf | failed | latch did not settle within 5.12 us phases | 84 |
| sf | failed | net at the same level for both stored bits (no state to strike) | 5 |
| ss | censored | no upset up to 100 fC | 134 |
| ss | failed | latch did not settle within 5.12 us phases | 48 |
| ss | failed | net at the same level for both stored bits (no state to strike) | 9 |
| tt | censored | no upset up to 100 fC | 64 |
| tt | failed | net at the same level for both stored bits (no state to strike) | 7 |

## ngspice transients

Sum of n_transients per cell, one row per search (the rows of one search share it).

| cell | searches | transients (all) | by source |
|---|---|---|---|
| dfrtp_2 | 2700 | 6390 | ngspice 5358, solver 1032, surrogate 0 |
| dfxtp_1 | 2700 | 6329 | ngspice 5246, solver 1083, surrogate 0 |
| dfxtp_4 | 2700 | 5912 | ngspice 5217, solver 695, surrogate 0 |
| dlclkp_1 | 1350 | 2813 | ngspice 2244, solver 569, surrogate 0 |
| dlxbn_1 | 1350 | 2758 | ngspice 2107, solver 651, surrogate 0 |
| edfxtp_1 | 2700 | 6293 | ngspice 4801, solver 1492, surrogate 0 |
| sdfxtp_1 | 2700 | 6062 | ngspice 4809, solver 1253, surrogate 0 |
| **total** | 16200 | 36557 | |

## Solver against ngspice

From `validation_ff.csv`, `validation_fs.csv`, `validation_sf.csv`, `validation_ss.csv`, `validation_tt.csv`: every row where both engines found a Qcrit (roles design, refine, holdout and direct). The **solver is this project's own engine; ngspice is the reference**. err = (solver - ngspice) / ngspice x 100, signed. Issue targets (unchanged): median |err| <= 2 %, worst |err| <= 5 %.

For scale: ngspice's own bracket width (resolution / Qcrit) on these rows is 1.00 % median, 1.00 % at most; both engines' values are bisection results within such brackets.

| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | median target | worst target |
|---|---|---|---|---|---|---|---|
| dfrtp_2 (ff) | 108 | 0.43 % | 4.25 % | a_761_289# 0to1, 0.7 V, -50 C (design) | -4.25 % | **met** | **met** |
| dfrtp_2 (fs) | 105 | 0.42 % | 1.81 % | a_651_413# 0to1, 0.8 V, -50 C (refine) | -1.81 % | **met** | **met** |
| dfrtp_2 (sf) | 152 | 0.78 % | 1821.07 % | a_1108_47# 0to1, 0.7 V, 0 C (refine) | +1821.07 % | **met** | **not met** |
| dfrtp_2 (ss) | 153 | 0.81 % | 40.41 % | a_1283_21# 1to0, 0.8 V, -50 C (refine) | -40.41 % | **met** | **not met** |
| dfrtp_2 (tt) | 111 | 0.43 % | 3.71 % | a_761_289# 0to1, 0.7 V, 27 C (refine) | -3.71 % | **met** | **met** |
| dfxtp_1 (ff) | 112 | 0.44 % | 22.41 % | a_1059_315# 1to0, 0.7 V, 0 C (refine) | +22.41 % | **met** | **not met** |
| dfxtp_1 (fs) | 107 | 0.42 % | 4.64 % | a_466_413# 0to1, 0.7 V, -50 C (design) | +4.64 % | **met** | **met** |
| dfxtp_1 (sf) | 149 | 0.82 % | 78.53 % | a_561_413# 0to1, 0.7 V, 0 C (refine) | -78.53 % | **met** | **not met** |
| dfxtp_1 (ss) | 140 | 0.80 % | 31.84 % | a_891_413# 0to1, 0.7 V, 0 C (refine) | +31.84 % | **met** | **not met** |
| dfxtp_1 (tt) | 115 | 0.43 % | 1.79 % | a_561_413# 0to1, 0.7 V, 0 C (holdout) | -1.79 % | **met** | **met** |
| dfxtp_4 (ff) | 104 | 0.43 % | 4.63 % | a_634_183# 1to0, 0.8 V, -50 C (refine) | -4.63 % | **met** | **met** |
| dfxtp_4 (fs) | 107 | 0.43 % | 4.64 % | a_475_413# 0to1, 0.7 V, -50 C (design) | +4.64 % | **met** | **met** |
| dfxtp_4 (sf) | 150 | 0.81 % | 103.56 % | a_891_413# 1to0, 0.7 V, 0 C (refine) | +103.56 % | **met** | **not met** |
| dfxtp_4 (ss) | 142 | 0.77 % | 39.83 % | a_891_413# 0to1, 0.7 V, 0 C (refine) | +39.83 % | **met** | **not met** |
| dfxtp_4 (tt) | 107 | 0.43 % | 1.83 % | a_568_413# 0to1, 0.8 V, -50 C (holdout) | -1.83 % | **met** | **met** |
| dlclkp_1 (ff) | 57 | 0.82 % | 27.03 % | a_642_307# 1to0, 0.7 V, 0 C (refine) | +27.03 % | **met** | **not met** |
| dlclkp_1 (fs) | 55 | 0.43 % | 1.40 % | a_642_307# 1to0, 0.7 V, -50 C (design) | -1.40 % | **met** | **met** |
| dlclkp_1 (sf) | 68 | 0.80 % | 5.59 % | a_642_307# 1to0, 0.8 V, 125 C (refine) | -5.59 % | **met** | **not met** |
| dlclkp_1 (ss) | 60 | 0.43 % | 4.18 % | a_642_307# 0to1, 0.8 V, 0 C (refine) | +4.18 % | **met** | **met** |
| dlclkp_1 (tt) | 53 | 0.43 % | 2.77 % | a_642_307# 1to0, 0.8 V, 27 C (refine) | -2.77 % | **met** | **met** |
| dlxbn_1 (ff) | 54 | 0.70 % | 10.41 % | a_716_21# 1to0, 0.8 V, -50 C (refine) | +10.41 % | **met** | **not met** |
| dlxbn_1 (fs) | 66 | 0.79 % | 4.63 % | a_560_47# 0to1, 0.7 V, -50 C (design) | +4.63 % | **met** | **met** |
| dlxbn_1 (sf) | 60 | 0.43 % | 1.80 % | a_674_413# 0to1, 0.9 V, 0 C (refine) | -1.80 % | **met** | **met** |
| dlxbn_1 (ss) | 63 | 0.43 % | 3.22 % | a_716_21# 1to0, 0.9 V, 27 C (refine) | +3.22 % | **met** | **met** |
| dlxbn_1 (tt) | 55 | 0.43 % | 4.66 % | a_716_21# 1to0, 0.8 V, 0 C (refine) | -4.66 % | **met** | **met** |
| edfxtp_1 (ff) | 107 | 0.43 % | 3.77 % | a_791_264# 1to0, 0.7 V, 0 C (refine) | -3.77 % | **met** | **met** |
| edfxtp_1 (fs) | 111 | 0.43 % | 4.69 % | a_791_264# 0to1, 0.8 V, 0 C (refine) | -4.69 % | **met** | **met** |
| edfxtp_1 (sf) | 142 | 0.81 % | 5.61 % | a_1150_159# 0to1, 0.8 V, -50 C (refine) | -5.61 % | **met** | **not met** |
| edfxtp_1 (ss) | 139 | 0.79 % | 40.88 % | a_791_264# 0to1, 0.7 V, 27 C (refine) | -40.88 % | **met** | **not met** |
| edfxtp_1 (tt) | 113 | 0.43 % | 4.28 % | a_1150_159# 0to1, 0.7 V, -50 C (design) | -4.28 % | **met** | **met** |
| sdfxtp_1 (ff) | 112 | 0.44 % | 22.41 % | a_1520_315# 1to0, 0.7 V, 0 C (refine) | +22.41 % | **met** | **not met** |
| sdfxtp_1 (fs) | 104 | 0.42 % | 1.42 % | a_1520_315# 1to0, 0.7 V, -50 C (design) | -1.42 % | **met** | **met** |
| sdfxtp_1 (sf) | 149 | 0.81 % | 78.53 % | a_1026_413# 0to1, 0.7 V, 0 C (refine) | -78.53 % | **met** | **not met** |
| sdfxtp_1 (ss) | 141 | 0.80 % | 8.34 % | a_1092_183# 1to0, 0.7 V, 125 C (refine) | -8.34 % | **met** | **not met** |
| sdfxtp_1 (tt) | 116 | 0.54 % | 6.05 % | a_1092_183# 1to0, 0.8 V, 0 C (refine) | -6.05 % | **met** | **not met** |

![solver error histograms](solver_error_hist.png)

Histogram bins (err in %, lower edge included):

| bin (%) | dfrtp_2 (ff) | dfrtp_2 (fs) | dfrtp_2 (sf) | dfrtp_2 (ss) | dfrtp_2 (tt) | dfxtp_1 (ff) | dfxtp_1 (fs) | dfxtp_1 (sf) | dfxtp_1 (ss) | dfxtp_1 (tt) | dfxtp_4 (ff) | dfxtp_4 (fs) | dfxtp_4 (sf) | dfxtp_4 (ss) | dfxtp_4 (tt) | dlclkp_1 (ff) | dlclkp_1 (fs) | dlclkp_1 (sf) | dlclkp_1 (ss) | dlclkp_1 (tt) | dlxbn_1 (ff) | dlxbn_1 (fs) | dlxbn_1 (sf) | dlxbn_1 (ss) | dlxbn_1 (tt) | edfxtp_1 (ff) | edfxtp_1 (fs) | edfxtp_1 (sf) | edfxtp_1 (ss) | edfxtp_1 (tt) | sdfxtp_1 (ff) | sdfxtp_1 (fs) | sdfxtp_1 (sf) | sdfxtp_1 (ss) | sdfxtp_1 (tt) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -10 | 0 | 0 | 2 | 2 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 2 | 0 | 0 |
| -10..-5 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 1 | 1 | 1 |
| -5..-2 | 2 | 0 | 1 | 1 | 1 | 3 | 0 | 3 | 4 | 0 | 2 | 0 | 1 | 2 | 0 | 2 | 0 | 1 | 1 | 1 | 1 | 0 | 0 | 1 | 1 | 3 | 2 | 3 | 5 | 2 | 3 | 0 | 3 | 3 | 0 |
| -2..-1 | 4 | 4 | 10 | 1 | 6 | 17 | 0 | 21 | 11 | 9 | 13 | 1 | 14 | 6 | 3 | 12 | 1 | 5 | 4 | 1 | 10 | 1 | 4 | 3 | 0 | 11 | 1 | 16 | 13 | 8 | 16 | 1 | 18 | 7 | 6 |
| -1..+0 | 99 | 98 | 133 | 141 | 102 | 79 | 101 | 115 | 109 | 103 | 83 | 104 | 126 | 116 | 103 | 30 | 52 | 58 | 40 | 49 | 36 | 64 | 51 | 47 | 54 | 86 | 107 | 114 | 110 | 100 | 81 | 100 | 119 | 115 | 108 |
| +0..+1 | 3 | 3 | 4 | 8 | 2 | 7 | 5 | 7 | 10 | 3 | 6 | 1 | 5 | 15 | 1 | 6 | 2 | 3 | 11 | 2 | 4 | 0 | 4 | 8 | 0 | 7 | 1 | 8 | 8 | 3 | 6 | 3 | 6 | 11 | 1 |
| +1..+2 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 0 | 0 | 1 | 0 | 1 | 0 | 1 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 3 | 0 |
| +2..+5 | 0 | 0 | 0 | 0 | 0 | 2 | 1 | 0 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 3 | 0 | 1 | 1 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 1 | 0 |
| +5..+10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| >= +10 | 0 | 0 | 1 | 0 | 0 | 2 | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 2 | 0 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 |

Points beyond 5 %:

| cell | role | node dir, V, C | ngspice (fC) | solver (fC) | err |
|---|---|---|---|---|---|
| dfrtp_2 (sf) | refine | a_1108_47# 0to1, 0.7 V, 0 C | 2.147 | 41.25 | +1821.07 % |
| dfxtp_4 (sf) | refine | a_891_413# 1to0, 0.7 V, 0 C | 1.476 | 3.004 | +103.56 % |
| dfxtp_4 (sf) | refine | a_568_413# 0to1, 0.7 V, 0 C | 5.753 | 1.23 | -78.61 % |
| dfxtp_1 (sf) | refine | a_561_413# 0to1, 0.7 V, 0 C | 5.732 | 1.23 | -78.53 % |
| sdfxtp_1 (sf) | refine | a_1026_413# 0to1, 0.7 V, 0 C | 5.732 | 1.23 | -78.53 % |
| dfxtp_1 (sf) | refine | a_466_413# 0to1, 0.7 V, 0 C | 3.321 | 1.111 | -66.53 % |
| dfxtp_4 (sf) | refine | a_475_413# 0to1, 0.7 V, 0 C | 3.321 | 1.111 | -66.53 % |
| sdfxtp_1 (sf) | refine | a_933_413# 0to1, 0.7 V, 0 C | 3.321 | 1.111 | -66.53 % |
| edfxtp_1 (ss) | refine | a_791_264# 0to1, 0.7 V, 27 C | 8.167 | 4.828 | -40.88 % |
| dfrtp_2 (ss) | refine | a_1283_21# 1to0, 0.8 V, -50 C | 4.602 | 2.742 | -40.41 % |
| dfxtp_4 (ss) | refine | a_891_413# 0to1, 0.7 V, 0 C | 1.201 | 1.68 | +39.83 % |
| dfrtp_2 (sf) | refine | a_1283_21# 1to0, 0.7 V, 0 C | 3.946 | 2.492 | -36.85 % |
| dfxtp_1 (ss) | refine | a_891_413# 0to1, 0.7 V, 0 C | 1.166 | 1.537 | +31.84 % |
| dfrtp_2 (ss) | refine | a_1283_21# 1to0, 0.7 V, 0 C | 3.519 | 2.453 | -30.30 % |
| dlclkp_1 (ff) | refine | a_642_307# 1to0, 0.7 V, 0 C | 25.68 | 32.62 | +27.03 % |
| sdfxtp_1 (ff) | refine | a_1520_315# 1to0, 0.7 V, 0 C | 10.29 | 12.59 | +22.41 % |
| dfxtp_1 (ff) | refine | a_1059_315# 1to0, 0.7 V, 0 C | 10.31 | 12.62 | +22.41 % |
| dfxtp_1 (ff) | refine | a_1059_315# 1to0, 0.8 V, -50 C | 32.77 | 39 | +19.01 % |
| sdfxtp_1 (ff) | refine | a_1520_315# 1to0, 0.8 V, -50 C | 32.77 | 39 | +19.01 % |
| dfrtp_2 (sf) | refine | a_1283_21# 1to0, 0.7 V, 27 C | 3.777 | 3.066 | -18.82 % |

Status disagreements (one engine found a Qcrit, or a different non-ok status, where the other did not):

| cell | ngspice censored/failed, solver ok | solver censored/failed, ngspice ok | both non-ok, different status | both non-ok, same status (agree) |
|---|---|---|---|---|
| dfrtp_2 (ff) | 0 | 2 | 0 | 2 |
| dfrtp_2 (fs) | 0 | 0 | 0 | 4 |
| dfrtp_2 (sf) | 6 | 4 | 1 | 20 |
| dfrtp_2 (ss) | 0 | 12 | 2 | 16 |
| dfrtp_2 (tt) | 0 | 0 | 0 | 5 |
| dfxtp_1 (ff) | 0 | 0 | 0 | 4 |
| dfxtp_1 (fs) | 0 | 2 | 0 | 2 |
| dfxtp_1 (sf) | 0 | 0 | 0 | 26 |
| dfxtp_1 (ss) | 1 | 6 | 1 | 21 |
| dfxtp_1 (tt) | 1 | 1 | 0 | 7 |
| dfxtp_4 (ff) | 0 | 0 | 0 | 3 |
| dfxtp_4 (fs) | 0 | 2 | 0 | 2 |
| dfxtp_4 (sf) | 0 | 1 | 0 | 28 |
| dfxtp_4 (ss) | 1 | 6 | 1 | 21 |
| dfxtp_4 (tt) | 2 | 2 | 0 | 6 |
| dlclkp_1 (ff) | 0 | 1 | 0 | 3 |
| dlclkp_1 (fs) | 1 | 0 | 0 | 6 |
| dlclkp_1 (sf) | 0 | 0 | 0 | 14 |
| dlclkp_1 (ss) | 0 | 0 | 0 | 10 |
| dlclkp_1 (tt) | 0 | 0 | 0 | 2 |
| dlxbn_1 (ff) | 0 | 0 | 0 | 2 |
| dlxbn_1 (fs) | 1 | 0 | 0 | 5 |
| dlxbn_1 (sf) | 0 | 0 | 0 | 5 |
| dlxbn_1 (ss) | 0 | 0 | 0 | 10 |
| dlxbn_1 (tt) | 0 | 0 | 0 | 5 |
| edfxtp_1 (ff) | 0 | 0 | 0 | 5 |
| edfxtp_1 (fs) | 0 | 0 | 0 | 7 |
| edfxtp_1 (sf) | 3 | 0 | 2 | 21 |
| edfxtp_1 (ss) | 0 | 3 | 0 | 16 |
| edfxtp_1 (tt) | 0 | 0 | 0 | 6 |
| sdfxtp_1 (ff) | 0 | 0 | 0 | 4 |
| sdfxtp_1 (fs) | 0 | 0 | 0 | 4 |
| sdfxtp_1 (sf) | 0 | 0 | 0 | 32 |
| sdfxtp_1 (ss) | 0 | 0 | 0 | 20 |
| sdfxtp_1 (tt) | 0 | 0 | 0 | 8 |

| cell | role | node | dir | V | C | ngspice | solver |
|---|---|---|---|---|---|---|---|
| dfrtp_2 (ff) | design | a_1108_47# | 0to1 | 0.7 | -50 | ok 1.594 fC | censored |
| dfrtp_2 (ff) | design | a_1270_413# | 0to1 | 0.7 | -50 | ok 1.656 fC | failed |
| dlclkp_1 (ff) | refine | a_642_307# | 1to0 | 0.8 | -50 | ok 91.58 fC | censored |
| dfxtp_1 (fs) | design | a_561_413# | 0to1 | 0.7 | -50 | ok 1.078 fC | failed |
| dfxtp_1 (fs) | design | a_634_159# | 1to0 | 0.7 | -50 | ok 2.67 fC | censored |
| dfxtp_4 (fs) | design | a_568_413# | 0to1 | 0.7 | -50 | ok 1.078 fC | failed |
| dfxtp_4 (fs) | design | a_634_183# | 1to0 | 0.7 | -50 | ok 2.694 fC | censored |
| dlclkp_1 (fs) | refine | a_642_307# | 0to1 | 0.7 | 125 | censored | ok 98.88 fC |
| dlxbn_1 (fs) | design | a_716_21# | 1to0 | 0.7 | -50 | censored | ok 3.898 fC |
| dfrtp_2 (sf) | direct | a_1270_413# | 0to1 | 0.7 | 0 | ok 2.531 fC | failed |
| dfrtp_2 (sf) | direct | a_1270_413# | 0to1 | 0.7 | 27 | ok 2.656 fC | failed |
| dfrtp_2 (sf) | direct | a_1270_413# | 0to1 | 0.9 | -50 | censored | failed |
| dfrtp_2 (sf) | refine | a_1108_47# | 0to1 | 0.7 | 27 | ok 2.407 fC | censored |
| dfrtp_2 (sf) | refine | a_1108_47# | 0to1 | 0.8 | -50 | failed | ok 12.56 fC |
| dfrtp_2 (sf) | refine | a_1108_47# | 1to0 | 0.8 | -50 | failed | ok 1.338 fC |
| dfrtp_2 (sf) | refine | a_1217_47# | 1to0 | 0.8 | -50 | failed | ok 1.332 fC |
| dfrtp_2 (sf) | refine | a_1283_21# | 0to1 | 0.8 | -50 | failed | ok 4.93 fC |
| dfrtp_2 (sf) | refine | a_1283_21# | 1to0 | 0.8 | -50 | failed | ok 2.832 fC |
| dfrtp_2 (sf) | refine | a_1108_47# | 0to1 | 0.9 | -50 | ok 6.881 fC | censored |
| dfrtp_2 (sf) | refine | a_1283_21# | 1to0 | 0.9 | -50 | censored | ok 3.969 fC |
| ... 45 more | | | | | | | |

## Surrogate holdout

From `validation_ff.csv`, `validation_fs.csv`, `validation_sf.csv`, `validation_ss.csv`, `validation_tt.csv`. The surrogate is the solver's Qcrit times a correction fitted to ngspice at the design points. **Holdout** points were never used in the fit: their error is the real out-of-sample error. err = (surrogate - ngspice) / ngspice x 100, signed, over points where ngspice is ok and the surrogate gives a value. Issue target (unchanged): worst holdout |err| <= 5 %.

**Holdout (out of sample)**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | pass (<= 5 %) |
|---|---|---|---|---|---|---|
| dfrtp_2 (ff) | 36 | 0.42 % | 0.62 % | a_1283_21# 1to0, 0.8 V, 125 C | +0.62 % | **pass** |
| dfrtp_2 (fs) | 35 | 0.41 % | 0.63 % | a_1283_21# 1to0, 0.8 V, 125 C | +0.63 % | **pass** |
| dfrtp_2 (sf) | 33 | 0.40 % | 0.57 % | a_1283_21# 1to0, 0.8 V, 200 C | +0.57 % | **pass** |
| dfrtp_2 (ss) | 34 | 0.40 % | 0.61 % | a_1270_413# 0to1, 0.8 V, 125 C | +0.61 % | **pass** |
| dfrtp_2 (tt) | 36 | 0.42 % | 0.60 % | a_543_47# 1to0, 0.8 V, 125 C | +0.60 % | **pass** |
| dfxtp_1 (ff) | 36 | 0.42 % | 1.59 % | a_561_413# 0to1, 1 V, 27 C | +1.59 % | **pass** |
| dfxtp_1 (fs) | 35 | 0.41 % | 0.62 % | a_891_413# 1to0, 1 V, 27 C | +0.62 % | **pass** |
| dfxtp_1 (sf) | 32 | 0.42 % | 0.61 % | a_634_159# 1to0, 1.1 V, 125 C | +0.61 % | **pass** |
| dfxtp_1 (ss) | 32 | 0.41 % | 1.41 % | a_561_413# 0to1, 0.7 V, 27 C | -1.41 % | **pass** |
| dfxtp_1 (tt) | 35 | 0.42 % | 1.37 % | a_561_413# 0to1, 0.7 V, 0 C | -1.37 % | **pass** |
| dfxtp_4 (ff) | 36 | 0.41 % | 0.61 % | a_1020_47# 1to0, 0.8 V, -50 C | +0.61 % | **pass** |
| dfxtp_4 (fs) | 35 | 0.41 % | 0.62 % | a_891_413# 1to0, 1.3 V, 27 C | +0.62 % | **pass** |
| dfxtp_4 (sf) | 29 | 0.41 % | 0.62 % | a_1020_47# 1to0, 1.4 V, 125 C | +0.62 % | **pass** |
| dfxtp_4 (ss) | 34 | 0.42 % | 0.62 % | a_1062_300# 1to0, 1.3 V, 27 C | +0.62 % | **pass** |
| dfxtp_4 (tt) | 34 | 0.41 % | 1.41 % | a_568_413# 0to1, 0.8 V, -50 C | -1.41 % | **pass** |
| dlclkp_1 (ff) | 17 | 0.40 % | 0.62 % | a_476_413# 0to1, 1.4 V, 0 C | +0.62 % | **pass** |
| dlclkp_1 (fs) | 17 | 0.40 % | 0.62 % | a_642_307# 1to0, 1.4 V, 0 C | +0.62 % | **pass** |
| dlclkp_1 (sf) | 15 | 0.42 % | 0.60 % | a_642_307# 1to0, 1.3 V, 27 C | +0.60 % | **pass** |
| dlclkp_1 (ss) | 17 | 0.43 % | 0.62 % | a_600_413# 0to1, 0.7 V, 125 C | +0.62 % | **pass** |
| dlclkp_1 (tt) | 17 | 0.42 % | 0.60 % | a_600_413# 0to1, 1.3 V, 27 C | +0.60 % | **pass** |
| dlxbn_1 (ff) | 18 | 0.40 % | 0.62 % | a_716_21# 1to0, 1.4 V, 27 C | +0.62 % | **pass** |
| dlxbn_1 (fs) | 17 | 0.40 % | 0.43 % | a_560_47# 0to1, 1.4 V, 27 C | -0.43 % | **pass** |
| dlxbn_1 (sf) | 15 | 0.43 % | 0.63 % | a_716_21# 0to1, 1 V, 125 C | +0.63 % | **pass** |
| dlxbn_1 (ss) | 17 | 0.42 % | 0.58 % | a_716_21# 0to1, 1 V, 125 C | +0.58 % | **pass** |
| dlxbn_1 (tt) | 18 | 0.39 % | 0.43 % | a_716_21# 0to1, 1 V, 125 C | -0.43 % | **pass** |
| edfxtp_1 (ff) | 35 | 0.42 % | 0.63 % | a_1591_413# 1to0, 1.2 V, 27 C | +0.63 % | **pass** |
| edfxtp_1 (fs) | 35 | 0.41 % | 0.57 % | a_1591_413# 1to0, 1.2 V, 27 C | +0.57 % | **pass** |
| edfxtp_1 (sf) | 30 | 0.42 % | 1.41 % | a_1150_159# 0to1, 0.8 V, 27 C | -1.41 % | **pass** |
| edfxtp_1 (ss) | 32 | 0.41 % | 0.63 % | a_1101_47# 1to0, 0.9 V, -50 C | +0.63 % | **pass** |
| edfxtp_1 (tt) | 34 | 0.42 % | 1.42 % | a_1150_159# 0to1, 0.9 V, -50 C | -1.42 % | **pass** |
| sdfxtp_1 (ff) | 36 | 0.41 % | 1.63 % | a_1026_413# 0to1, 1.2 V, -50 C | +1.63 % | **pass** |
| sdfxtp_1 (fs) | 35 | 0.41 % | 0.62 % | a_1349_413# 0to1, 0.8 V, 27 C | +0.62 % | **pass** |
| sdfxtp_1 (sf) | 31 | 0.43 % | 1.63 % | a_1349_413# 1to0, 1.2 V, -50 C | +1.63 % | **pass** |
| sdfxtp_1 (ss) | 34 | 0.42 % | 0.60 % | a_1092_183# 0to1, 1.3 V, 200 C | +0.60 % | **pass** |
| sdfxtp_1 (tt) | 35 | 0.40 % | 0.58 % | a_1520_315# 0to1, 1.2 V, -50 C | +0.58 % | **pass** |

**Design points: in-sample residuals of the fit, not a test**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed |
|---|---|---|---|---|---|
| dfrtp_2 (ff) | 56 | 0.01 % | 3.84 % | a_761_289# 0to1, 0.7 V, -50 C | -3.84 % |
| dfrtp_2 (fs) | 57 | 0.01 % | 0.33 % | a_1283_21# 1to0, 0.7 V, -50 C | -0.33 % |
| dfrtp_2 (sf) | 46 | 0.00 % | 0.28 % | a_761_289# 0to1, 1.1 V, 27 C | +0.28 % |
| dfrtp_2 (ss) | 47 | 0.00 % | 0.02 % | a_1283_21# 0to1, 1.1 V, 27 C | -0.02 % |
| dfrtp_2 (tt) | 56 | 0.01 % | 0.28 % | a_761_289# 0to1, 1.1 V, 27 C | +0.28 % |
| dfxtp_1 (ff) | 56 | 0.20 % | 1.20 % | a_561_413# 0to1, 1.1 V, 27 C | +1.20 % |
| dfxtp_1 (fs) | 57 | 0.01 % | 5.08 % | a_466_413# 0to1, 0.7 V, -50 C | +5.08 % |
| dfxtp_1 (sf) | 46 | 0.01 % | 0.28 % | a_634_159# 0to1, 1.1 V, 27 C | +0.28 % |
| dfxtp_1 (ss) | 48 | 0.01 % | 0.30 % | a_1059_315# 0to1, 1.1 V, 27 C | +0.30 % |
| dfxtp_1 (tt) | 58 | 0.01 % | 0.37 % | a_634_159# 0to1, 0.7 V, -50 C | -0.37 % |
| dfxtp_4 (ff) | 57 | 0.13 % | 0.81 % | a_568_413# 0to1, 1.1 V, 27 C | +0.81 % |
| dfxtp_4 (fs) | 57 | 0.01 % | 5.08 % | a_475_413# 0to1, 0.7 V, -50 C | +5.08 % |
| dfxtp_4 (sf) | 46 | 0.00 % | 0.28 % | a_634_183# 0to1, 1.1 V, 27 C | +0.28 % |
| dfxtp_4 (ss) | 48 | 0.01 % | 0.26 % | a_634_183# 0to1, 1.1 V, 27 C | +0.26 % |
| dfxtp_4 (tt) | 58 | 0.01 % | 0.37 % | a_634_183# 0to1, 0.7 V, -50 C | -0.37 % |
| dlclkp_1 (ff) | 28 | 0.22 % | 0.64 % | a_476_413# 1to0, 1.1 V, 27 C | -0.64 % |
| dlclkp_1 (fs) | 28 | 0.01 % | 0.35 % | a_642_307# 1to0, 0.7 V, -50 C | -0.35 % |
| dlclkp_1 (sf) | 23 | 0.01 % | 0.83 % | a_642_307# 1to0, 1.1 V, 27 C | +0.83 % |
| dlclkp_1 (ss) | 28 | 0.02 % | 0.55 % | a_642_307# 1to0, 1.1 V, 27 C | +0.55 % |
| dlclkp_1 (tt) | 29 | 0.01 % | 0.34 % | a_600_413# 0to1, 0.7 V, -50 C | -0.34 % |
| dlxbn_1 (ff) | 28 | 0.21 % | 0.41 % | a_674_413# 0to1, 1.1 V, 27 C | +0.41 % |
| dlxbn_1 (fs) | 26 | 0.00 % | 5.07 % | a_560_47# 0to1, 0.7 V, -50 C | +5.07 % |
| dlxbn_1 (sf) | 28 | 0.01 % | 0.39 % | a_716_21# 0to1, 1.1 V, 27 C | +0.39 % |
| dlxbn_1 (ss) | 27 | 0.01 % | 0.29 % | a_716_21# 0to1, 1.1 V, 27 C | +0.29 % |
| dlxbn_1 (tt) | 29 | 0.01 % | 0.02 % | a_560_47# 1to0, 0.7 V, -50 C | -0.02 % |
| edfxtp_1 (ff) | 56 | 0.01 % | 0.41 % | a_1077_413# 0to1, 1.1 V, 27 C | +0.41 % |
| edfxtp_1 (fs) | 57 | 0.01 % | 3.88 % | a_791_264# 1to0, 0.7 V, -50 C | -3.88 % |
| edfxtp_1 (sf) | 46 | 0.00 % | 1.24 % | a_791_264# 1to0, 1.1 V, 27 C | +1.24 % |
| edfxtp_1 (ss) | 48 | 0.01 % | 1.95 % | a_791_264# 1to0, 0.7 V, 200 C | -1.95 % |
| edfxtp_1 (tt) | 56 | 0.01 % | 3.91 % | a_1150_159# 0to1, 0.7 V, -50 C | -3.91 % |
| sdfxtp_1 (ff) | 56 | 0.16 % | 1.20 % | a_1026_413# 0to1, 1.1 V, 27 C | +1.20 % |
| sdfxtp_1 (fs) | 57 | 0.01 % | 0.35 % | a_1520_315# 1to0, 0.7 V, -50 C | -0.35 % |
| sdfxtp_1 (sf) | 46 | 0.00 % | 0.77 % | a_1349_413# 1to0, 1.1 V, 27 C | +0.77 % |
| sdfxtp_1 (ss) | 48 | 0.01 % | 0.30 % | a_1520_315# 0to1, 1.1 V, 27 C | +0.30 % |
| sdfxtp_1 (tt) | 58 | 0.01 % | 0.37 % | a_1092_183# 0to1, 0.7 V, -50 C | -0.37 % |

Holdout status disagreements (3): ngspice has no Qcrit where the surrogate gives one, or the reverse.

| cell | role | node | dir | V | C | ngspice | surrogate |
|---|---|---|---|---|---|---|---|
| edfxtp_1 (ss) | holdout | a_791_264# | 0to1 | 0.8 | -50 | ok 3.029 fC | none (solver censored) |
| dfxtp_4 (tt) | holdout | a_1062_300# | 1to0 | 0.8 | -50 | censored | 7.201 fC |
| dfxtp_4 (tt) | holdout | a_891_413# | 0to1 | 0.8 | -50 | ok 1.906 fC | none (solver censored) |

Refine points (the solver is not to be trusted there: next to design points where it is off, or next to points where it found no Qcrit; ngspice searched them and its value is in the tables): 1175. Direct points (the solver found no Qcrit): 49. Holdouts lie outside these, where the tables use the surrogate.

## Run cost

From `run_summary_ff.json`, `run_summary_fs.json`, `run_summary_sf.json`, `run_summary_ss.json`, `run_summary_tt.json`. ngspice transients: simulated afresh in the run (the issue's cost) and taken from the run cache (simulated by an earlier run). Brute force = 16 transients (a direct 16-step bisection) x grid searches. Solver transients are our own engine's, not counted in the ratio. Issue target (unchanged): brute force / ngspice >= 20x, for the default run (tt; other corners '-').

| file | wall (s) | grid searches | ngspice transients (afresh) | ngspice cached | solver transients | brute-force transients | brute / ngspice afresh | brute / ngspice afresh+cached | target |
|---|---|---|---|---|---|---|---|---|---|
| `run_summary_ff.json` | 313.7 | 3240 | 2783 | 1939 | 52545 | 51840 | 18.6x | 11.0x | - |
| `run_summary_fs.json` | 665.8 | 3240 | 2495 | 2041 | 52870 | 51840 | 20.8x | 11.4x | - |
| `run_summary_sf.json` | 755.6 | 3240 | 4335 | 3507 | 53393 | 51840 | 12.0x | 6.6x | - |
| `run_summary_ss.json` | 402.8 | 3240 | 4590 | 3536 | 54673 | 51840 | 11.3x | 6.4x | - |
| `run_summary_tt.json` | 340.1 | 3240 | 2575 | 1981 | 53676 | 51840 | 20.1x | 11.4x | **met** |

Per cell (ngspice searches at design, holdout and direct points; transients simulated afresh):

| file | cell | ngspice searches | ngspice transients | transients / search |
|---|---|---|---|---|
| `run_summary_ff.json` | dfrtp_2 | 112 | 416 | 3.7 |
| `run_summary_ff.json` | dfxtp_1 | 116 | 535 | 4.6 |
| `run_summary_ff.json` | dfxtp_4 | 107 | 371 | 3.5 |
| `run_summary_ff.json` | dlclkp_1 | 61 | 306 | 5.0 |
| `run_summary_ff.json` | dlxbn_1 | 56 | 224 | 4.0 |
| `run_summary_ff.json` | edfxtp_1 | 112 | 399 | 3.6 |
| `run_summary_ff.json` | sdfxtp_1 | 116 | 532 | 4.6 |
| `run_summary_fs.json` | dfrtp_2 | 109 | 356 | 3.3 |
| `run_summary_fs.json` | dfxtp_1 | 111 | 443 | 4.0 |
| `run_summary_fs.json` | dfxtp_4 | 111 | 425 | 3.8 |
| `run_summary_fs.json` | dlclkp_1 | 62 | 222 | 3.6 |
| `run_summary_fs.json` | dlxbn_1 | 72 | 267 | 3.7 |
| `run_summary_fs.json` | edfxtp_1 | 118 | 421 | 3.6 |
| `run_summary_fs.json` | sdfxtp_1 | 108 | 361 | 3.3 |
| `run_summary_sf.json` | dfrtp_2 | 183 | 802 | 4.4 |
| `run_summary_sf.json` | dfxtp_1 | 175 | 733 | 4.2 |
| `run_summary_sf.json` | dfxtp_4 | 179 | 847 | 4.7 |
| `run_summary_sf.json` | dlclkp_1 | 82 | 332 | 4.0 |
| `run_summary_sf.json` | dlxbn_1 | 65 | 237 | 3.6 |
| `run_summary_sf.json` | edfxtp_1 | 168 | 622 | 3.7 |
| `run_summary_sf.json` | sdfxtp_1 | 181 | 762 | 4.2 |
| `run_summary_ss.json` | dfrtp_2 | 183 | 964 | 5.3 |
| `run_summary_ss.json` | dfxtp_1 | 169 | 832 | 4.9 |
| `run_summary_ss.json` | dfxtp_4 | 171 | 882 | 5.2 |
| `run_summary_ss.json` | dlclkp_1 | 70 | 289 | 4.1 |
| `run_summary_ss.json` | dlxbn_1 | 73 | 296 | 4.1 |
| `run_summary_ss.json` | edfxtp_1 | 158 | 739 | 4.7 |
| `run_summary_ss.json` | sdfxtp_1 | 161 | 588 | 3.7 |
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

Series (cell, node, direction, temperature) over the supply grid, ok points only: **1625 of 1790 rise strictly at every step**, 165 do not; 5 with fewer than two ok points are not tested.

Of the 165 counter-examples, 7 have their worst drop within the two points' resolution (bracket widths summed).

| cell | node | dir | C | step | Qcrit (fC) | change | within resolution |
|---|---|---|---|---|---|---|---|
| dlclkp_1 | a_476_413# | 1to0 | 0 | 0.7 -> 0.8 V | 98.59 [surrogate] -> 2.02 [surrogate] | -98.0 % | no |
| dlclkp_1 | a_642_307# | 1to0 | -50 | 0.8 -> 0.9 V | 91.58 -> 5.969 | -93.5 % | no |
| sdfxtp_1 | a_1092_183# | 1to0 | 0 | 0.8 -> 0.9 V | 100 -> 8.441 | -91.6 % | no |
| edfxtp_1 | a_791_264# | 1to0 | 125 | 0.8 -> 0.9 V | 83.66 -> 8.537 | -89.8 % | no |
| dlxbn_1 | a_716_21# | 1to0 | 27 | 0.9 -> 1 V | 95.92 -> 11.92 | -87.6 % | no |
| dlxbn_1 | a_716_21# | 1to0 | 0 | 0.8 -> 0.9 V | 68.61 -> 8.836 | -87.1 % | no |
| dfxtp_1 | a_634_159# | 1to0 | 0 | 1 -> 1.1 V | 93.78 -> 12.14 | -87.1 % | no |
| sdfxtp_1 | a_1092_183# | 1to0 | 0 | 1 -> 1.1 V | 93.78 -> 12.14 | -87.1 % | no |
| dfxtp_4 | a_634_183# | 1to0 | 0 | 1 -> 1.1 V | 93.78 -> 12.17 | -87.0 % | no |
| dfxtp_4 | a_634_183# | 1to0 | -50 | 0.8 -> 0.9 V | 54 -> 7.953 | -85.3 % | no |
| ... 155 more | | | | | | | |

### (b) a weaker fall with temperature

Paper (seed:216-220, 256-258): Qcrit falls 3.7 % to 16.8 % from -50 to 200 C; "The temperature changes have a smaller effect compared with the voltage changes."

Relative change of Qcrit over the temperature range (lowest to highest ok temperature, at fixed supply) and over the supply range (at fixed temperature), per node and direction; medians and extremes per cell.

| cell | T range (C) | median dQ/Q over T | min..max over T | series rising with T | V range (V) | median dQ/Q over V | min..max over V |
|---|---|---|---|---|---|---|---|
| dfrtp_2 | -50..200 | +27.1 % | -88.1 %..+184.3 % | 377 of 537 | 0.7..1.5 | +481.9 % | -71.8 %..+4830.2 % |
| dfxtp_1 | -50..200 | +19.8 % | -89.5 %..+475.9 % | 357 of 537 | 0.7..1.5 | +459.4 % | -76.3 %..+4808.2 % |
| dfxtp_4 | -50..200 | +22.7 % | -85.5 %..+208.0 % | 372 of 540 | 0.7..1.5 | +457.8 % | -76.5 %..+5076.6 % |
| dlclkp_1 | -50..200 | +14.5 % | -89.2 %..+220.8 % | 164 of 267 | 0.7..1.5 | +423.3 % | -91.5 %..+2819.5 % |
| dlxbn_1 | -50..200 | +22.3 % | -85.3 %..+270.9 % | 180 of 268 | 0.7..1.5 | +428.3 % | -70.5 %..+4668.0 % |
| edfxtp_1 | -50..200 | +17.2 % | -89.6 %..+157.1 % | 354 of 535 | 0.7..1.5 | +427.5 % | -78.6 %..+4156.8 % |
| sdfxtp_1 | -50..200 | +20.2 % | -90.8 %..+771.7 % | 359 of 538 | 0.7..1.5 | +459.4 % | -76.3 %..+4828.0 % |

Median |change| over temperature smaller than over supply in 7 of 7 cells; dfrtp_2: 30.8 % vs 481.9 %; dfxtp_1: 30.4 % vs 459.4 %; dfxtp_4: 31.4 % vs 457.8 %; dlclkp_1: 28.6 % vs 423.3 %; dlxbn_1: 31.0 % vs 428.3 %; edfxtp_1: 28.6 % vs 427.5 %; sdfxtp_1: 30.0 % vs 459.4 %.

Where Qcrit rises with temperature instead (2163 series; largest first, at most 10):

| cell | node | dir | V | change over T |
|---|---|---|---|---|
| sdfxtp_1 | a_1520_315# | 1to0 | 0.7 | +771.7 % |
| dfxtp_1 | a_1059_315# | 1to0 | 0.8 | +475.9 % |
| sdfxtp_1 | a_1520_315# | 1to0 | 0.8 | +475.9 % |
| dfxtp_1 | a_1059_315# | 1to0 | 0.7 | +403.3 % |
| sdfxtp_1 | a_1520_315# | 1to0 | 0.7 | +403.3 % |
| dlxbn_1 | a_560_47# | 0to1 | 0.7 | +270.9 % |
| dlclkp_1 | a_642_307# | 1to0 | 0.7 | +220.8 % |
| dfxtp_4 | a_1062_300# | 1to0 | 0.8 | +208.0 % |
| dlclkp_1 | a_642_307# | 1to0 | 0.8 | +206.0 % |
| dfxtp_1 | a_1059_315# | 1to0 | 0.7 | +196.1 % |

### (c) NMOS drains more sensitive than PMOS drains

Paper (seed:10-12, 266, 471-472): the NMOS drain is more sensitive to voltage and temperature variation than the PMOS drain (note: seed:404-405 says the PMOS drain's *probability* is higher). Compared here as: Qcrit of 1to0 (charge pulled out of a high net: NMOS drain) below Qcrit of 0to1 (PMOS drain) on the same node and point.

1to0 < 0to1 in **4546 of 4997 pairs (91.0 %)**; exceptions: 451.

| cell | V | C | node | 1to0 (fC) | 0to1 (fC) | ratio |
|---|---|---|---|---|---|---|
| dlclkp_1 | 0.7 | 0 | a_476_413# | 98.59 [surrogate] | 1.279 [surrogate] | 77.1 |
| sdfxtp_1 | 0.8 | 0 | a_1092_183# | 100 | 7.442 [surrogate] | 13.4 |
| dfrtp_2 | 0.7 | 125 | a_761_289# | 94.67 | 7.447 [surrogate] | 12.7 |
| edfxtp_1 | 0.8 | 125 | a_791_264# | 83.66 | 8.231 [surrogate] | 10.2 |
| dlclkp_1 | 0.8 | -50 | a_642_307# | 91.58 | 9.201 [surrogate] | 9.95 |
| dlxbn_1 | 0.8 | 0 | a_716_21# | 68.61 | 8.943 [surrogate] | 7.67 |
| dlclkp_1 | 0.8 | 125 | a_642_307# | 87.6 | 11.81 [surrogate] | 7.41 |
| edfxtp_1 | 0.7 | 200 | a_791_264# | 28.07 | 3.859 | 7.27 |
| dlxbn_1 | 0.9 | 27 | a_716_21# | 95.92 | 14.11 | 6.8 |
| sdfxtp_1 | 0.7 | 125 | a_1092_183# | 46.31 | 7.321 [surrogate] | 6.33 |
| ... 441 more | | | | | | |

## Relative upset probability

The probability columns are omitted: no reference Qs was given (it is an input, with its gate length; no value is assumed).

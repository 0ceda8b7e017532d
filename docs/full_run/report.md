# Utflip Qcrit report

Tables: qcrit_dfrtp_2_ff.csv, qcrit_dfrtp_2_ss.csv, qcrit_dfrtp_2_tt.csv, qcrit_dfxtp_1_ff.csv, qcrit_dfxtp_1_ss.csv, qcrit_dfxtp_1_tt.csv, qcrit_dfxtp_4_ff.csv, qcrit_dfxtp_4_ss.csv, qcrit_dfxtp_4_tt.csv, qcrit_dlclkp_1_ff.csv, qcrit_dlclkp_1_ss.csv, qcrit_dlclkp_1_tt.csv, qcrit_dlxbn_1_ff.csv, qcrit_dlxbn_1_ss.csv, qcrit_dlxbn_1_tt.csv, qcrit_edfxtp_1_ff.csv, qcrit_edfxtp_1_ss.csv, qcrit_edfxtp_1_tt.csv, qcrit_sdfxtp_1_ff.csv, qcrit_sdfxtp_1_ss.csv, qcrit_sdfxtp_1_tt.csv (the full run of this README's "Measured so far": `benchmarks/full_table.py` for tt, `utflip characterise --corner ss|ff` for the others; the tables themselves are not committed). Every number below is computed from these tables (this project's runs); rows whose source is `solver` or `surrogate` are model values, labelled as such.

- cells (7): dfrtp_2, dfxtp_1, dfxtp_4, dlclkp_1, dlxbn_1, edfxtp_1, sdfxtp_1
- corners: ff, ss, tt
- supply grid (V): 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5
- temperature grid (C): -50, 0, 27, 125, 200
- rows: 13230; searches (cell, corner, V, T, node, direction): 9720
- rows by status: censored 236, failed 98, ok 12896
- rows by source: ngspice 3180, solver 103, surrogate 9947
- resolution (bracket width) of ok searches: 0.007812 to 0.9702 fC, 0.51 % to 1.00 % of Qcrit

**Model range note.** Temperatures below -40 C or above 125 C (the grid's -50 C and 200 C) extrapolate the sky130 device models, which are stated for -40..125 C. Extrapolated rows in these tables: 5292 of 13230 (at -50, 200 C).

## Qcrit against supply and temperature

Only ok searches are plotted (filled markers: ngspice; hollow: solver/surrogate). Censored, failed and non_monotonic searches are listed below, never plotted.

The Qcrit plots of this run (two per cell, 1.4 MB) are not committed; `docs/sample/dfxtp_1_tt/` has dfxtp_1's at tt, and `utflip report` on the run's tables draws them all.

### Searches without a Qcrit (287)

| cell | corner | V | C | node | dir | status | source | message |
|---|---|---|---|---|---|---|---|---|
| dfrtp_2 | tt | 0.7 | -50 | a_1108_47# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfrtp_2 | ff | 0.7 | -50 | a_761_289# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfrtp_2 | tt | 0.7 | -50 | a_761_289# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfrtp_2 | tt | 0.7 | -50 | a_761_289# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfrtp_2 | ss | 0.7 | 0 | a_1108_47# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.7 | 0 | a_761_289# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.7 | 0 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | tt | 0.7 | 0 | a_761_289# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | tt | 0.7 | 0 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.7 | 27 | a_761_289# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.7 | 27 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | tt | 0.7 | 27 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.7 | 125 | a_761_289# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfrtp_2 | ss | 0.7 | 125 | a_761_289# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfrtp_2 | ss | 0.7 | 200 | a_761_289# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfrtp_2 | ss | 0.8 | -50 | a_1108_47# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | tt | 0.8 | -50 | a_1108_47# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ff | 0.8 | -50 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.8 | -50 | a_761_289# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.8 | -50 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | tt | 0.8 | -50 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.8 | 0 | a_761_289# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.8 | 0 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | tt | 0.8 | 0 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.8 | 27 | a_761_289# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.8 | 27 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.9 | -50 | a_1108_47# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.9 | -50 | a_761_289# | 1to0 | censored | ngspice | no upset up to 100 fC |
| dfrtp_2 | tt | 0.9 | -50 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.9 | 0 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 0.9 | 27 | a_761_289# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfrtp_2 | ss | 1 | -50 | a_761_289# | 1to0 | censored | ngspice | no upset up to 100 fC |
| dfrtp_2 | ff | 1.5 | -50 | a_1270_413# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfrtp_2 | ss | 0.7 | -50 | a_1108_47# | 0to1 | failed | ngspice | latch a_1108_47#/a_1283_21# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| dfrtp_2 | ss | 0.7 | -50 | a_1108_47# | 1to0 | failed | ngspice | latch a_1108_47#/a_1283_21# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| dfrtp_2 | ss | 0.7 | -50 | a_1217_47# | 1to0 | failed | ngspice | latch a_1108_47#/a_1283_21# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| dfrtp_2 | ss | 0.7 | -50 | a_1270_413# | 0to1 | failed | ngspice | latch a_1108_47#/a_1283_21# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| dfrtp_2 | tt | 0.7 | -50 | a_1270_413# | 0to1 | failed | ngspice | net at the same level (0.700 V, 0.700 V) for both stored bits: no low state to strike |
| dfrtp_2 | ss | 0.7 | -50 | a_1283_21# | 0to1 | failed | ngspice | latch a_1108_47#/a_1283_21# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| dfrtp_2 | ss | 0.7 | -50 | a_1283_21# | 1to0 | failed | ngspice | latch a_1108_47#/a_1283_21# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| dfrtp_2 | ss | 0.7 | -50 | a_543_47# | 0to1 | failed | ngspice | latch a_543_47#/a_761_289# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| dfrtp_2 | ss | 0.7 | -50 | a_543_47# | 1to0 | failed | ngspice | latch a_543_47#/a_761_289# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| dfrtp_2 | ss | 0.7 | -50 | a_639_47# | 1to0 | failed | ngspice | latch a_543_47#/a_761_289# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| dfrtp_2 | ss | 0.7 | -50 | a_651_413# | 0to1 | failed | ngspice | latch a_543_47#/a_761_289# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| dfrtp_2 | ss | 0.7 | -50 | a_761_289# | 0to1 | failed | ngspice | latch a_543_47#/a_761_289# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| dfrtp_2 | ss | 0.7 | -50 | a_761_289# | 1to0 | failed | ngspice | latch a_543_47#/a_761_289# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| dfrtp_2 | tt | 0.8 | -50 | a_1270_413# | 0to1 | failed | ngspice | net at the same level (0.800 V, 0.804 V) for both stored bits: no low state to strike |
| dfrtp_2 | ss | 0.9 | -50 | a_1270_413# | 0to1 | failed | ngspice | net at the same level (0.900 V, 0.902 V) for both stored bits: no low state to strike |
| dfxtp_1 | ff | 0.7 | -50 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ff | 0.7 | -50 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.7 | -50 | a_634_159# | 1to0 | censored | ngspice | no upset up to 100 fC |
| dfxtp_1 | tt | 0.7 | -50 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.7 | 0 | a_1059_315# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.7 | 0 | a_1059_315# | 1to0 | censored | ngspice | no upset up to 100 fC |
| dfxtp_1 | tt | 0.7 | 0 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.7 | 0 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | 0 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.7 | 27 | a_1059_315# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.7 | 27 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | 27 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.7 | 27 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.7 | 27 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.7 | 125 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.8 | -50 | a_1059_315# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.8 | -50 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.8 | -50 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.8 | -50 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.8 | -50 | a_891_413# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.8 | 0 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.8 | 0 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.8 | 0 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | tt | 0.8 | 0 | a_634_159# | 1to0 | censored | ngspice | no upset up to 100 fC |
| dfxtp_1 | ss | 0.8 | 27 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.8 | 27 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.9 | -50 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.9 | -50 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.9 | -50 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | tt | 0.9 | -50 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.9 | -50 | a_891_413# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.9 | 0 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 0.9 | 0 | a_634_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.9 | 27 | a_1059_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 1 | -50 | a_1059_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ss | 1 | -50 | a_634_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_1 | ff | 1.5 | -50 | a_561_413# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ff | 1.5 | -50 | a_975_413# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_1 | ss | 0.7 | -50 | a_1017_47# | 1to0 | failed | ngspice | latch a_1059_315#/a_891_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| dfxtp_1 | ss | 0.7 | -50 | a_1059_315# | 0to1 | failed | ngspice | latch a_1059_315#/a_891_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| dfxtp_1 | ss | 0.7 | -50 | a_1059_315# | 1to0 | failed | ngspice | latch a_1059_315#/a_891_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| dfxtp_1 | ss | 0.7 | -50 | a_891_413# | 0to1 | failed | ngspice | latch a_1059_315#/a_891_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| dfxtp_1 | ss | 0.7 | -50 | a_891_413# | 1to0 | failed | ngspice | latch a_1059_315#/a_891_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| dfxtp_1 | ss | 0.7 | -50 | a_975_413# | 0to1 | failed | ngspice | latch a_1059_315#/a_891_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| dfxtp_1 | tt | 0.7 | -50 | a_975_413# | 0to1 | failed | ngspice | net at the same level (0.700 V, 0.700 V) for both stored bits: no low state to strike |
| dfxtp_1 | ss | 0.8 | -50 | a_975_413# | 0to1 | failed | ngspice | net at the same level (0.800 V, 0.800 V) for both stored bits: no low state to strike |
| dfxtp_1 | ss | 0.9 | -50 | a_975_413# | 0to1 | failed | ngspice | net at the same level (0.900 V, 0.902 V) for both stored bits: no low state to strike |
| dfxtp_4 | ff | 0.7 | -50 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 0.7 | -50 | a_634_183# | 1to0 | censored | ngspice | no upset up to 100 fC |
| dfxtp_4 | tt | 0.7 | -50 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 0.7 | 0 | a_1062_300# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.7 | 0 | a_1062_300# | 1to0 | censored | ngspice | no upset up to 100 fC |
| dfxtp_4 | ss | 0.7 | 0 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | tt | 0.7 | 0 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 0.7 | 27 | a_1062_300# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ss | 0.7 | 27 | a_1062_300# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 0.7 | 27 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | tt | 0.7 | 27 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | tt | 0.8 | -50 | a_1062_300# | 1to0 | censored | ngspice | no upset up to 100 fC |
| dfxtp_4 | ss | 0.8 | -50 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | tt | 0.8 | -50 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 0.8 | -50 | a_891_413# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 0.8 | 0 | a_1062_300# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 0.8 | 0 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | tt | 0.8 | 0 | a_634_183# | 1to0 | censored | ngspice | no upset up to 100 fC |
| dfxtp_4 | ss | 0.8 | 27 | a_1062_300# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 0.8 | 27 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 0.9 | -50 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | tt | 0.9 | -50 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 0.9 | -50 | a_891_413# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 0.9 | 0 | a_634_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 1 | -50 | a_1062_300# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 1 | -50 | a_634_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dfxtp_4 | ff | 1.5 | -50 | a_568_413# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ff | 1.5 | -50 | a_975_413# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dfxtp_4 | ss | 0.7 | -50 | a_1020_47# | 1to0 | failed | ngspice | latch a_1062_300#/a_891_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| dfxtp_4 | ss | 0.7 | -50 | a_1062_300# | 0to1 | failed | ngspice | latch a_1062_300#/a_891_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| dfxtp_4 | ss | 0.7 | -50 | a_1062_300# | 1to0 | failed | ngspice | latch a_1062_300#/a_891_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| dfxtp_4 | ss | 0.7 | -50 | a_891_413# | 0to1 | failed | ngspice | latch a_1062_300#/a_891_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| dfxtp_4 | ss | 0.7 | -50 | a_891_413# | 1to0 | failed | ngspice | latch a_1062_300#/a_891_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| dfxtp_4 | ss | 0.7 | -50 | a_975_413# | 0to1 | failed | ngspice | latch a_1062_300#/a_891_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| dfxtp_4 | tt | 0.7 | -50 | a_975_413# | 0to1 | failed | ngspice | net at the same level (0.700 V, 0.700 V) for both stored bits: no low state to strike |
| dfxtp_4 | ss | 0.8 | -50 | a_975_413# | 0to1 | failed | ngspice | net at the same level (0.800 V, 0.800 V) for both stored bits: no low state to strike |
| dfxtp_4 | ss | 0.9 | -50 | a_975_413# | 0to1 | failed | ngspice | net at the same level (0.900 V, 0.902 V) for both stored bits: no low state to strike |
| dlclkp_1 | ff | 0.7 | -50 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 0.7 | -50 | a_642_307# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 0.7 | -50 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | tt | 0.7 | -50 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 0.7 | 0 | a_642_307# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 0.7 | 0 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | tt | 0.7 | 0 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.7 | 27 | a_642_307# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 0.7 | 27 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | tt | 0.7 | 27 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 0.7 | 125 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 0.8 | -50 | a_642_307# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 0.8 | -50 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | tt | 0.8 | -50 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.8 | 0 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | tt | 0.8 | 0 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.8 | 27 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.9 | -50 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | tt | 0.9 | -50 | a_642_307# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlclkp_1 | ss | 0.9 | 0 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 0.9 | 27 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ss | 1 | -50 | a_642_307# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ff | 1.4 | -50 | a_600_413# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlclkp_1 | ff | 1.5 | -50 | a_600_413# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ff | 0.7 | -50 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.7 | -50 | a_716_21# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.7 | -50 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | tt | 0.7 | -50 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.7 | 0 | a_716_21# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.7 | 0 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | tt | 0.7 | 0 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.7 | 27 | a_716_21# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.7 | 27 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | tt | 0.7 | 27 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.7 | 125 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | ss | 0.8 | -50 | a_716_21# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.8 | -50 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | tt | 0.8 | -50 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.8 | 0 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.8 | 27 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.9 | -50 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | tt | 0.9 | -50 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.9 | 0 | a_716_21# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 1 | -50 | a_716_21# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| dlxbn_1 | ff | 1.5 | -50 | a_674_413# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| dlxbn_1 | ss | 0.7 | -50 | a_651_47# | 1to0 | failed | ngspice | net at the same level (0.020 V, 0.000 V) for both stored bits: no high state to strike |
| edfxtp_1 | ff | 0.7 | -50 | a_1150_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | tt | 0.7 | -50 | a_1150_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ff | 0.7 | -50 | a_791_264# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | tt | 0.7 | -50 | a_791_264# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | tt | 0.7 | -50 | a_791_264# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ss | 0.7 | 0 | a_1150_159# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 0 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.7 | 0 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 0 | a_791_264# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ss | 0.7 | 0 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.7 | 0 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 27 | a_1150_159# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 27 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.7 | 27 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 27 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.7 | 27 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 125 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.7 | 125 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ff | 0.8 | -50 | a_1150_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ss | 0.8 | -50 | a_1150_159# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ss | 0.8 | -50 | a_1150_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | tt | 0.8 | -50 | a_1150_159# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ss | 0.8 | -50 | a_791_264# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | tt | 0.8 | -50 | a_791_264# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ss | 0.8 | 0 | a_1150_159# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.8 | 0 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.8 | 0 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.8 | 0 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.8 | 0 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.8 | 27 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.8 | 27 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.9 | -50 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.9 | -50 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.9 | -50 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | tt | 0.9 | -50 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.9 | 0 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.9 | 0 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.9 | 27 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 0.9 | 27 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 1 | -50 | a_1150_159# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ss | 1 | -50 | a_791_264# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ff | 1.4 | -50 | a_1675_413# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| edfxtp_1 | ff | 1.5 | -50 | a_1077_413# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ff | 1.5 | -50 | a_1675_413# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| edfxtp_1 | ss | 0.7 | -50 | a_1077_413# | 0to1 | failed | ngspice | latch a_1150_159#/a_986_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| edfxtp_1 | ss | 0.7 | -50 | a_1101_47# | 1to0 | failed | ngspice | latch a_1150_159#/a_986_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| edfxtp_1 | ss | 0.7 | -50 | a_1150_159# | 0to1 | failed | ngspice | latch a_1150_159#/a_986_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| edfxtp_1 | ss | 0.7 | -50 | a_1150_159# | 1to0 | failed | ngspice | latch a_1150_159#/a_986_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| edfxtp_1 | ss | 0.7 | -50 | a_1591_413# | 0to1 | failed | ngspice | latch a_1591_413#/a_791_264# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| edfxtp_1 | ss | 0.7 | -50 | a_1591_413# | 1to0 | failed | ngspice | latch a_1591_413#/a_791_264# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| edfxtp_1 | ss | 0.7 | -50 | a_1675_413# | 0to1 | failed | ngspice | latch a_1591_413#/a_791_264# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| edfxtp_1 | ss | 0.7 | -50 | a_1717_47# | 1to0 | failed | ngspice | latch a_1591_413#/a_791_264# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| edfxtp_1 | tt | 0.7 | -50 | a_1717_47# | 1to0 | failed | ngspice | net at the same level (0.000 V, -0.012 V) for both stored bits: no high state to strike |
| edfxtp_1 | ss | 0.7 | -50 | a_791_264# | 0to1 | failed | ngspice | latch a_1591_413#/a_791_264# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| edfxtp_1 | ss | 0.7 | -50 | a_791_264# | 1to0 | failed | ngspice | latch a_1591_413#/a_791_264# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| edfxtp_1 | ss | 0.7 | -50 | a_986_413# | 0to1 | failed | ngspice | latch a_1150_159#/a_986_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| edfxtp_1 | ss | 0.7 | -50 | a_986_413# | 1to0 | failed | ngspice | latch a_1150_159#/a_986_413# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| sdfxtp_1 | ff | 0.7 | -50 | a_1092_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | tt | 0.7 | -50 | a_1092_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ff | 0.7 | -50 | a_1520_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ss | 0.7 | 0 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.7 | 0 | a_1092_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ss | 0.7 | 0 | a_1520_315# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.7 | 0 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.7 | 27 | a_1092_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | tt | 0.7 | 27 | a_1092_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ss | 0.7 | 27 | a_1520_315# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ss | 0.7 | 27 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.7 | 27 | a_1520_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ss | 0.7 | 125 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.8 | -50 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.8 | -50 | a_1092_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | tt | 0.8 | -50 | a_1349_413# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.8 | -50 | a_1520_315# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.8 | -50 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.8 | 0 | a_1092_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ss | 0.8 | 0 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.8 | 0 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.8 | 27 | a_1092_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ss | 0.8 | 27 | a_1520_315# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ss | 0.9 | -50 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.9 | -50 | a_1092_183# | 1to0 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ss | 0.9 | -50 | a_1349_413# | 0to1 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.9 | -50 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | tt | 0.9 | -50 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.9 | 0 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.9 | 0 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 0.9 | 27 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 1 | -50 | a_1092_183# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ss | 1 | -50 | a_1520_315# | 1to0 | censored | solver | solver: no upset up to 100 fC |
| sdfxtp_1 | ff | 1.5 | -50 | a_1026_413# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ff | 1.5 | -50 | a_1433_413# | 0to1 | censored | ngspice | no upset at 100 fC (the hint's engine saw none up to 100 fC) |
| sdfxtp_1 | ss | 0.7 | -50 | a_1026_413# | 0to1 | failed | ngspice | latch a_1092_183#/a_933_413# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| sdfxtp_1 | ss | 0.7 | -50 | a_1030_47# | 1to0 | failed | ngspice | latch a_1092_183#/a_933_413# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| sdfxtp_1 | ss | 0.7 | -50 | a_1092_183# | 0to1 | failed | ngspice | latch a_1092_183#/a_933_413# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| sdfxtp_1 | ss | 0.7 | -50 | a_1092_183# | 1to0 | failed | ngspice | latch a_1092_183#/a_933_413# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| sdfxtp_1 | ss | 0.7 | -50 | a_1349_413# | 0to1 | failed | ngspice | latch a_1349_413#/a_1520_315# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| sdfxtp_1 | ss | 0.7 | -50 | a_1349_413# | 1to0 | failed | ngspice | latch a_1349_413#/a_1520_315# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| sdfxtp_1 | ss | 0.7 | -50 | a_1433_413# | 0to1 | failed | ngspice | latch a_1349_413#/a_1520_315# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| sdfxtp_1 | tt | 0.7 | -50 | a_1433_413# | 0to1 | failed | ngspice | net at the same level (0.700 V, 0.700 V) for both stored bits: no low state to strike |
| sdfxtp_1 | ss | 0.7 | -50 | a_1478_47# | 1to0 | failed | ngspice | latch a_1349_413#/a_1520_315# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| sdfxtp_1 | ss | 0.7 | -50 | a_1520_315# | 0to1 | failed | ngspice | latch a_1349_413#/a_1520_315# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| sdfxtp_1 | ss | 0.7 | -50 | a_1520_315# | 1to0 | failed | ngspice | latch a_1349_413#/a_1520_315# did not settle with bit 1 at 0.7 V, -50.0 C within 5.12 us phases |
| sdfxtp_1 | ss | 0.7 | -50 | a_933_413# | 0to1 | failed | ngspice | latch a_1092_183#/a_933_413# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| sdfxtp_1 | ss | 0.7 | -50 | a_933_413# | 1to0 | failed | ngspice | latch a_1092_183#/a_933_413# did not settle with bit 0 at 0.7 V, -50.0 C within 5.12 us phases |
| sdfxtp_1 | ss | 0.7 | 0 | a_1433_413# | 0to1 | failed | ngspice | net at the same level (0.700 V, 0.700 V) for both stored bits: no low state to strike |
| sdfxtp_1 | ss | 0.8 | -50 | a_1433_413# | 0to1 | failed | ngspice | net at the same level (0.800 V, 0.800 V) for both stored bits: no low state to strike |
| sdfxtp_1 | tt | 0.8 | -50 | a_1433_413# | 0to1 | failed | ngspice | net at the same level (0.800 V, 0.804 V) for both stored bits: no low state to strike |
| sdfxtp_1 | ss | 0.9 | -50 | a_1433_413# | 0to1 | failed | ngspice | net at the same level (0.900 V, 0.902 V) for both stored bits: no low state to strike |

## ngspice transients

Sum of n_transients per cell, one row per search (the rows of one search share it).

| cell | searches | transients (all) | by source |
|---|---|---|---|
| dfrtp_2 | 1620 | 3730 | ngspice 3167, solver 563, surrogate 0 |
| dfxtp_1 | 1620 | 3461 | ngspice 3155, solver 306, surrogate 0 |
| dfxtp_4 | 1620 | 3067 | ngspice 2998, solver 69, surrogate 0 |
| dlclkp_1 | 810 | 1472 | ngspice 1254, solver 218, surrogate 0 |
| dlxbn_1 | 810 | 1363 | ngspice 1227, solver 136, surrogate 0 |
| edfxtp_1 | 1620 | 3481 | ngspice 2846, solver 635, surrogate 0 |
| sdfxtp_1 | 1620 | 3270 | ngspice 2757, solver 513, surrogate 0 |
| **total** | 9720 | 19844 | |

## Solver against ngspice

From `validation_ff.csv`, `validation_ss.csv`, `validation_tt.csv`: every row where both engines found a Qcrit (roles design, refine, holdout and direct). The **solver is this project's own engine; ngspice is the reference**. err = (solver - ngspice) / ngspice x 100, signed. Issue targets (unchanged): median |err| <= 2 %, worst |err| <= 5 %.

For scale: ngspice's own bracket width (resolution / Qcrit) on these rows is 1.00 % median, 1.00 % at most; both engines' values are bisection results within such brackets.

| cell | points (both ok) | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | median target | worst target |
|---|---|---|---|---|---|---|---|
| dfrtp_2 (ff) | 108 | 0.43 % | 4.25 % | a_761_289# 0to1, 0.7 V, -50 C (design) | -4.25 % | **met** | **met** |
| dfrtp_2 (ss) | 153 | 0.81 % | 40.41 % | a_1283_21# 1to0, 0.8 V, -50 C (refine) | -40.41 % | **met** | **not met** |
| dfrtp_2 (tt) | 111 | 0.43 % | 3.71 % | a_761_289# 0to1, 0.7 V, 27 C (refine) | -3.71 % | **met** | **met** |
| dfxtp_1 (ff) | 112 | 0.44 % | 22.41 % | a_1059_315# 1to0, 0.7 V, 0 C (refine) | +22.41 % | **met** | **not met** |
| dfxtp_1 (ss) | 140 | 0.80 % | 31.84 % | a_891_413# 0to1, 0.7 V, 0 C (refine) | +31.84 % | **met** | **not met** |
| dfxtp_1 (tt) | 115 | 0.43 % | 1.79 % | a_561_413# 0to1, 0.7 V, 0 C (holdout) | -1.79 % | **met** | **met** |
| dfxtp_4 (ff) | 104 | 0.43 % | 4.63 % | a_634_183# 1to0, 0.8 V, -50 C (refine) | -4.63 % | **met** | **met** |
| dfxtp_4 (ss) | 142 | 0.77 % | 39.83 % | a_891_413# 0to1, 0.7 V, 0 C (refine) | +39.83 % | **met** | **not met** |
| dfxtp_4 (tt) | 107 | 0.43 % | 1.83 % | a_568_413# 0to1, 0.8 V, -50 C (holdout) | -1.83 % | **met** | **met** |
| dlclkp_1 (ff) | 57 | 0.82 % | 27.03 % | a_642_307# 1to0, 0.7 V, 0 C (refine) | +27.03 % | **met** | **not met** |
| dlclkp_1 (ss) | 60 | 0.43 % | 4.18 % | a_642_307# 0to1, 0.8 V, 0 C (refine) | +4.18 % | **met** | **met** |
| dlclkp_1 (tt) | 53 | 0.43 % | 2.77 % | a_642_307# 1to0, 0.8 V, 27 C (refine) | -2.77 % | **met** | **met** |
| dlxbn_1 (ff) | 54 | 0.70 % | 10.41 % | a_716_21# 1to0, 0.8 V, -50 C (refine) | +10.41 % | **met** | **not met** |
| dlxbn_1 (ss) | 63 | 0.43 % | 3.22 % | a_716_21# 1to0, 0.9 V, 27 C (refine) | +3.22 % | **met** | **met** |
| dlxbn_1 (tt) | 55 | 0.43 % | 4.66 % | a_716_21# 1to0, 0.8 V, 0 C (refine) | -4.66 % | **met** | **met** |
| edfxtp_1 (ff) | 107 | 0.43 % | 3.77 % | a_791_264# 1to0, 0.7 V, 0 C (refine) | -3.77 % | **met** | **met** |
| edfxtp_1 (ss) | 139 | 0.79 % | 40.88 % | a_791_264# 0to1, 0.7 V, 27 C (refine) | -40.88 % | **met** | **not met** |
| edfxtp_1 (tt) | 113 | 0.43 % | 4.28 % | a_1150_159# 0to1, 0.7 V, -50 C (design) | -4.28 % | **met** | **met** |
| sdfxtp_1 (ff) | 112 | 0.44 % | 22.41 % | a_1520_315# 1to0, 0.7 V, 0 C (refine) | +22.41 % | **met** | **not met** |
| sdfxtp_1 (ss) | 141 | 0.80 % | 8.34 % | a_1092_183# 1to0, 0.7 V, 125 C (refine) | -8.34 % | **met** | **not met** |
| sdfxtp_1 (tt) | 116 | 0.54 % | 6.05 % | a_1092_183# 1to0, 0.8 V, 0 C (refine) | -6.05 % | **met** | **not met** |

![solver error histograms](solver_error_hist.png)

Histogram bins (err in %, lower edge included):

| bin (%) | dfrtp_2 (ff) | dfrtp_2 (ss) | dfrtp_2 (tt) | dfxtp_1 (ff) | dfxtp_1 (ss) | dfxtp_1 (tt) | dfxtp_4 (ff) | dfxtp_4 (ss) | dfxtp_4 (tt) | dlclkp_1 (ff) | dlclkp_1 (ss) | dlclkp_1 (tt) | dlxbn_1 (ff) | dlxbn_1 (ss) | dlxbn_1 (tt) | edfxtp_1 (ff) | edfxtp_1 (ss) | edfxtp_1 (tt) | sdfxtp_1 (ff) | sdfxtp_1 (ss) | sdfxtp_1 (tt) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -10 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 |
| -10..-5 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 |
| -5..-2 | 2 | 1 | 1 | 3 | 4 | 0 | 2 | 2 | 0 | 2 | 1 | 1 | 1 | 1 | 1 | 3 | 5 | 2 | 3 | 3 | 0 |
| -2..-1 | 4 | 1 | 6 | 17 | 11 | 9 | 13 | 6 | 3 | 12 | 4 | 1 | 10 | 3 | 0 | 11 | 13 | 8 | 16 | 7 | 6 |
| -1..+0 | 99 | 141 | 102 | 79 | 109 | 103 | 83 | 116 | 103 | 30 | 40 | 49 | 36 | 47 | 54 | 86 | 110 | 100 | 81 | 115 | 108 |
| +0..+1 | 3 | 8 | 2 | 7 | 10 | 3 | 6 | 15 | 1 | 6 | 11 | 2 | 4 | 8 | 0 | 7 | 8 | 3 | 6 | 11 | 1 |
| +1..+2 | 0 | 0 | 0 | 2 | 3 | 0 | 0 | 0 | 0 | 4 | 1 | 0 | 1 | 2 | 0 | 0 | 0 | 0 | 2 | 3 | 0 |
| +2..+5 | 0 | 0 | 0 | 2 | 1 | 0 | 0 | 0 | 0 | 1 | 3 | 0 | 1 | 2 | 0 | 0 | 0 | 0 | 2 | 1 | 0 |
| +5..+10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 |
| >= +10 | 0 | 0 | 0 | 2 | 1 | 0 | 0 | 2 | 0 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 |

Points beyond 5 %:

| cell | role | node dir, V, C | ngspice (fC) | solver (fC) | err |
|---|---|---|---|---|---|
| edfxtp_1 (ss) | refine | a_791_264# 0to1, 0.7 V, 27 C | 8.167 | 4.828 | -40.88 % |
| dfrtp_2 (ss) | refine | a_1283_21# 1to0, 0.8 V, -50 C | 4.602 | 2.742 | -40.41 % |
| dfxtp_4 (ss) | refine | a_891_413# 0to1, 0.7 V, 0 C | 1.201 | 1.68 | +39.83 % |
| dfxtp_1 (ss) | refine | a_891_413# 0to1, 0.7 V, 0 C | 1.166 | 1.537 | +31.84 % |
| dfrtp_2 (ss) | refine | a_1283_21# 1to0, 0.7 V, 0 C | 3.519 | 2.453 | -30.30 % |
| dlclkp_1 (ff) | refine | a_642_307# 1to0, 0.7 V, 0 C | 25.68 | 32.62 | +27.03 % |
| sdfxtp_1 (ff) | refine | a_1520_315# 1to0, 0.7 V, 0 C | 10.29 | 12.59 | +22.41 % |
| dfxtp_1 (ff) | refine | a_1059_315# 1to0, 0.7 V, 0 C | 10.31 | 12.62 | +22.41 % |
| dfxtp_1 (ff) | refine | a_1059_315# 1to0, 0.8 V, -50 C | 32.77 | 39 | +19.01 % |
| sdfxtp_1 (ff) | refine | a_1520_315# 1to0, 0.8 V, -50 C | 32.77 | 39 | +19.01 % |
| dfxtp_4 (ss) | refine | a_1062_300# 1to0, 0.9 V, 0 C | 49.22 | 56.5 | +14.80 % |
| dlxbn_1 (ff) | refine | a_716_21# 1to0, 0.8 V, -50 C | 7.684 | 8.484 | +10.41 % |
| dfxtp_4 (ss) | refine | a_634_183# 1to0, 0.7 V, 125 C | 20.39 | 18.69 | -8.34 % |
| dfxtp_1 (ss) | refine | a_634_159# 1to0, 0.7 V, 125 C | 20.01 | 18.34 | -8.34 % |
| sdfxtp_1 (ss) | refine | a_1092_183# 1to0, 0.7 V, 125 C | 20.01 | 18.34 | -8.34 % |
| dlclkp_1 (ff) | refine | a_642_307# 1to0, 0.7 V, 27 C | 6.479 | 7.016 | +8.28 % |
| edfxtp_1 (ss) | refine | a_1591_413# 1to0, 0.7 V, 0 C | 1.723 | 1.832 | +6.31 % |
| sdfxtp_1 (tt) | refine | a_1092_183# 1to0, 0.8 V, 0 C | 100 | 93.95 | -6.05 % |
| edfxtp_1 (ss) | refine | a_1591_413# 1to0, 0.8 V, -50 C | 2.056 | 2.164 | +5.25 % |

Status disagreements (one engine found a Qcrit, or a different non-ok status, where the other did not):

| cell | ngspice censored/failed, solver ok | solver censored/failed, ngspice ok | both non-ok, different status | both non-ok, same status (agree) |
|---|---|---|---|---|
| dfrtp_2 (ff) | 0 | 2 | 0 | 2 |
| dfrtp_2 (ss) | 0 | 12 | 2 | 16 |
| dfrtp_2 (tt) | 0 | 0 | 0 | 5 |
| dfxtp_1 (ff) | 0 | 0 | 0 | 4 |
| dfxtp_1 (ss) | 1 | 6 | 1 | 21 |
| dfxtp_1 (tt) | 1 | 1 | 0 | 7 |
| dfxtp_4 (ff) | 0 | 0 | 0 | 3 |
| dfxtp_4 (ss) | 1 | 6 | 1 | 21 |
| dfxtp_4 (tt) | 2 | 2 | 0 | 6 |
| dlclkp_1 (ff) | 0 | 1 | 0 | 3 |
| dlclkp_1 (ss) | 0 | 0 | 0 | 10 |
| dlclkp_1 (tt) | 0 | 0 | 0 | 2 |
| dlxbn_1 (ff) | 0 | 0 | 0 | 2 |
| dlxbn_1 (ss) | 0 | 0 | 0 | 10 |
| dlxbn_1 (tt) | 0 | 0 | 0 | 5 |
| edfxtp_1 (ff) | 0 | 0 | 0 | 5 |
| edfxtp_1 (ss) | 0 | 3 | 0 | 16 |
| edfxtp_1 (tt) | 0 | 0 | 0 | 6 |
| sdfxtp_1 (ff) | 0 | 0 | 0 | 4 |
| sdfxtp_1 (ss) | 0 | 0 | 0 | 20 |
| sdfxtp_1 (tt) | 0 | 0 | 0 | 8 |

| cell | role | node | dir | V | C | ngspice | solver |
|---|---|---|---|---|---|---|---|
| dfrtp_2 (ff) | design | a_1108_47# | 0to1 | 0.7 | -50 | ok 1.594 fC | censored |
| dfrtp_2 (ff) | design | a_1270_413# | 0to1 | 0.7 | -50 | ok 1.656 fC | failed |
| dlclkp_1 (ff) | refine | a_642_307# | 1to0 | 0.8 | -50 | ok 91.58 fC | censored |
| dfrtp_2 (ss) | direct | a_1270_413# | 0to1 | 0.7 | 0 | ok 1.195 fC | failed |
| dfrtp_2 (ss) | direct | a_1270_413# | 0to1 | 0.8 | -50 | ok 1.531 fC | failed |
| dfrtp_2 (ss) | direct | a_543_47# | 0to1 | 0.9 | -50 | ok 1.766 fC | failed |
| dfrtp_2 (ss) | direct | a_543_47# | 1to0 | 0.9 | -50 | ok 1.656 fC | failed |
| dfrtp_2 (ss) | direct | a_639_47# | 1to0 | 0.9 | -50 | ok 1.656 fC | failed |
| dfrtp_2 (ss) | direct | a_651_413# | 0to1 | 0.9 | -50 | ok 1.953 fC | failed |
| dfrtp_2 (ss) | direct | a_761_289# | 0to1 | 0.9 | -50 | ok 17.25 fC | failed |
| dfrtp_2 (ss) | direct | a_761_289# | 1to0 | 0.9 | -50 | censored | failed |
| dfrtp_2 (ss) | direct | a_543_47# | 0to1 | 1 | -50 | ok 2.781 fC | failed |
| dfrtp_2 (ss) | direct | a_543_47# | 1to0 | 1 | -50 | ok 1.953 fC | failed |
| dfrtp_2 (ss) | direct | a_639_47# | 1to0 | 1 | -50 | ok 1.938 fC | failed |
| dfrtp_2 (ss) | direct | a_651_413# | 0to1 | 1 | -50 | ok 2.984 fC | failed |
| dfrtp_2 (ss) | direct | a_761_289# | 0to1 | 1 | -50 | ok 17.38 fC | failed |
| dfrtp_2 (ss) | direct | a_761_289# | 1to0 | 1 | -50 | censored | failed |
| dfxtp_1 (ss) | design | a_466_413# | 0to1 | 0.7 | -50 | ok 0.7969 fC | failed |
| dfxtp_1 (ss) | design | a_466_413# | 1to0 | 0.7 | -50 | ok 1.18 fC | failed |
| dfxtp_1 (ss) | design | a_561_413# | 0to1 | 0.7 | -50 | ok 0.9766 fC | failed |
| ... 22 more | | | | | | | |

## Surrogate holdout

From `validation_ff.csv`, `validation_ss.csv`, `validation_tt.csv`. The surrogate is the solver's Qcrit times a correction fitted to ngspice at the design points. **Holdout** points were never used in the fit: their error is the real out-of-sample error. err = (surrogate - ngspice) / ngspice x 100, signed, over points where ngspice is ok and the surrogate gives a value. Issue target (unchanged): worst holdout |err| <= 5 %.

**Holdout (out of sample)**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed | pass (<= 5 %) |
|---|---|---|---|---|---|---|
| dfrtp_2 (ff) | 36 | 0.42 % | 0.62 % | a_1283_21# 1to0, 0.8 V, 125 C | +0.62 % | **pass** |
| dfrtp_2 (ss) | 34 | 0.40 % | 0.61 % | a_1270_413# 0to1, 0.8 V, 125 C | +0.61 % | **pass** |
| dfrtp_2 (tt) | 36 | 0.42 % | 0.60 % | a_543_47# 1to0, 0.8 V, 125 C | +0.60 % | **pass** |
| dfxtp_1 (ff) | 36 | 0.42 % | 1.59 % | a_561_413# 0to1, 1 V, 27 C | +1.59 % | **pass** |
| dfxtp_1 (ss) | 32 | 0.41 % | 1.41 % | a_561_413# 0to1, 0.7 V, 27 C | -1.41 % | **pass** |
| dfxtp_1 (tt) | 35 | 0.42 % | 1.37 % | a_561_413# 0to1, 0.7 V, 0 C | -1.37 % | **pass** |
| dfxtp_4 (ff) | 36 | 0.41 % | 0.61 % | a_1020_47# 1to0, 0.8 V, -50 C | +0.61 % | **pass** |
| dfxtp_4 (ss) | 34 | 0.42 % | 0.62 % | a_1062_300# 1to0, 1.3 V, 27 C | +0.62 % | **pass** |
| dfxtp_4 (tt) | 34 | 0.41 % | 1.41 % | a_568_413# 0to1, 0.8 V, -50 C | -1.41 % | **pass** |
| dlclkp_1 (ff) | 17 | 0.40 % | 0.62 % | a_476_413# 0to1, 1.4 V, 0 C | +0.62 % | **pass** |
| dlclkp_1 (ss) | 17 | 0.43 % | 0.62 % | a_600_413# 0to1, 0.7 V, 125 C | +0.62 % | **pass** |
| dlclkp_1 (tt) | 17 | 0.42 % | 0.60 % | a_600_413# 0to1, 1.3 V, 27 C | +0.60 % | **pass** |
| dlxbn_1 (ff) | 18 | 0.40 % | 0.62 % | a_716_21# 1to0, 1.4 V, 27 C | +0.62 % | **pass** |
| dlxbn_1 (ss) | 17 | 0.42 % | 0.58 % | a_716_21# 0to1, 1 V, 125 C | +0.58 % | **pass** |
| dlxbn_1 (tt) | 18 | 0.39 % | 0.43 % | a_716_21# 0to1, 1 V, 125 C | -0.43 % | **pass** |
| edfxtp_1 (ff) | 35 | 0.42 % | 0.63 % | a_1591_413# 1to0, 1.2 V, 27 C | +0.63 % | **pass** |
| edfxtp_1 (ss) | 32 | 0.41 % | 0.63 % | a_1101_47# 1to0, 0.9 V, -50 C | +0.63 % | **pass** |
| edfxtp_1 (tt) | 34 | 0.42 % | 1.42 % | a_1150_159# 0to1, 0.9 V, -50 C | -1.42 % | **pass** |
| sdfxtp_1 (ff) | 36 | 0.41 % | 1.63 % | a_1026_413# 0to1, 1.2 V, -50 C | +1.63 % | **pass** |
| sdfxtp_1 (ss) | 34 | 0.42 % | 0.60 % | a_1092_183# 0to1, 1.3 V, 200 C | +0.60 % | **pass** |
| sdfxtp_1 (tt) | 35 | 0.40 % | 0.58 % | a_1520_315# 0to1, 1.2 V, -50 C | +0.58 % | **pass** |

**Design points: in-sample residuals of the fit, not a test**

| cell | points | median abs err | worst abs err | worst at (node dir, V, C) | worst signed |
|---|---|---|---|---|---|
| dfrtp_2 (ff) | 56 | 0.01 % | 3.84 % | a_761_289# 0to1, 0.7 V, -50 C | -3.84 % |
| dfrtp_2 (ss) | 47 | 0.00 % | 0.02 % | a_1283_21# 0to1, 1.1 V, 27 C | -0.02 % |
| dfrtp_2 (tt) | 56 | 0.01 % | 0.28 % | a_761_289# 0to1, 1.1 V, 27 C | +0.28 % |
| dfxtp_1 (ff) | 56 | 0.20 % | 1.20 % | a_561_413# 0to1, 1.1 V, 27 C | +1.20 % |
| dfxtp_1 (ss) | 48 | 0.01 % | 0.30 % | a_1059_315# 0to1, 1.1 V, 27 C | +0.30 % |
| dfxtp_1 (tt) | 58 | 0.01 % | 0.37 % | a_634_159# 0to1, 0.7 V, -50 C | -0.37 % |
| dfxtp_4 (ff) | 57 | 0.13 % | 0.81 % | a_568_413# 0to1, 1.1 V, 27 C | +0.81 % |
| dfxtp_4 (ss) | 48 | 0.01 % | 0.26 % | a_634_183# 0to1, 1.1 V, 27 C | +0.26 % |
| dfxtp_4 (tt) | 58 | 0.01 % | 0.37 % | a_634_183# 0to1, 0.7 V, -50 C | -0.37 % |
| dlclkp_1 (ff) | 28 | 0.22 % | 0.64 % | a_476_413# 1to0, 1.1 V, 27 C | -0.64 % |
| dlclkp_1 (ss) | 28 | 0.02 % | 0.55 % | a_642_307# 1to0, 1.1 V, 27 C | +0.55 % |
| dlclkp_1 (tt) | 29 | 0.01 % | 0.34 % | a_600_413# 0to1, 0.7 V, -50 C | -0.34 % |
| dlxbn_1 (ff) | 28 | 0.21 % | 0.41 % | a_674_413# 0to1, 1.1 V, 27 C | +0.41 % |
| dlxbn_1 (ss) | 27 | 0.01 % | 0.29 % | a_716_21# 0to1, 1.1 V, 27 C | +0.29 % |
| dlxbn_1 (tt) | 29 | 0.01 % | 0.02 % | a_560_47# 1to0, 0.7 V, -50 C | -0.02 % |
| edfxtp_1 (ff) | 56 | 0.01 % | 0.41 % | a_1077_413# 0to1, 1.1 V, 27 C | +0.41 % |
| edfxtp_1 (ss) | 48 | 0.01 % | 1.95 % | a_791_264# 1to0, 0.7 V, 200 C | -1.95 % |
| edfxtp_1 (tt) | 56 | 0.01 % | 3.91 % | a_1150_159# 0to1, 0.7 V, -50 C | -3.91 % |
| sdfxtp_1 (ff) | 56 | 0.16 % | 1.20 % | a_1026_413# 0to1, 1.1 V, 27 C | +1.20 % |
| sdfxtp_1 (ss) | 48 | 0.01 % | 0.30 % | a_1520_315# 0to1, 1.1 V, 27 C | +0.30 % |
| sdfxtp_1 (tt) | 58 | 0.01 % | 0.37 % | a_1092_183# 0to1, 0.7 V, -50 C | -0.37 % |

Holdout status disagreements (3): ngspice has no Qcrit where the surrogate gives one, or the reverse.

| cell | role | node | dir | V | C | ngspice | surrogate |
|---|---|---|---|---|---|---|---|
| edfxtp_1 (ss) | holdout | a_791_264# | 0to1 | 0.8 | -50 | ok 3.029 fC | none (solver censored) |
| dfxtp_4 (tt) | holdout | a_1062_300# | 1to0 | 0.8 | -50 | censored | 7.201 fC |
| dfxtp_4 (tt) | holdout | a_891_413# | 0to1 | 0.8 | -50 | ok 1.906 fC | none (solver censored) |

Refine points (the solver is not to be trusted there: next to design points where it is off, or next to points where it found no Qcrit; ngspice searched them and its value is in the tables): 622. Direct points (the solver found no Qcrit): 30. Holdouts lie outside these, where the tables use the surrogate.

## Run cost

From `run_summary_ff.json`, `run_summary_ss.json`, `run_summary_tt.json`. ngspice transients: simulated afresh in the run (the issue's cost) and taken from the run cache (simulated by an earlier run). Brute force = 16 transients (a direct 16-step bisection) x grid searches. Solver transients are our own engine's, not counted in the ratio. Issue target (unchanged): brute force / ngspice >= 20x.

| file | wall (s) | grid searches | ngspice transients (afresh) | ngspice cached | solver transients | brute-force transients | brute / ngspice afresh | brute / ngspice afresh+cached | target |
|---|---|---|---|---|---|---|---|---|---|
| `run_summary_ff.json` | 313.7 | 3240 | 2783 | 1939 | 52545 | 51840 | 18.6x | 11.0x | **not met** |
| `run_summary_ss.json` | 402.8 | 3240 | 4590 | 3536 | 54673 | 51840 | 11.3x | 6.4x | **not met** |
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

Series (cell, node, direction, temperature) over the supply grid, ok points only: **984 of 1080 rise strictly at every step**, 96 do not.

Of the 96 counter-examples, 7 have their worst drop within the two points' resolution (bracket widths summed).

| cell | node | dir | C | step | Qcrit (fC) | change | within resolution |
|---|---|---|---|---|---|---|---|
| dlclkp_1 | a_642_307# | 1to0 | -50 | 0.8 -> 0.9 V | 91.58 -> 5.969 | -93.5 % | no |
| sdfxtp_1 | a_1092_183# | 1to0 | 0 | 0.8 -> 0.9 V | 100 -> 8.441 | -91.6 % | no |
| dlxbn_1 | a_716_21# | 1to0 | 27 | 0.9 -> 1 V | 95.92 -> 11.92 | -87.6 % | no |
| dlxbn_1 | a_716_21# | 1to0 | 0 | 0.8 -> 0.9 V | 68.61 -> 8.836 | -87.1 % | no |
| dfxtp_4 | a_634_183# | 1to0 | -50 | 0.8 -> 0.9 V | 54 -> 7.953 | -85.3 % | no |
| dfxtp_1 | a_634_159# | 1to0 | -50 | 0.8 -> 0.9 V | 53.74 -> 7.969 | -85.2 % | no |
| sdfxtp_1 | a_1092_183# | 1to0 | -50 | 0.8 -> 0.9 V | 53.74 -> 7.969 | -85.2 % | no |
| dfrtp_2 | a_761_289# | 0to1 | 27 | 0.7 -> 0.8 V | 62.44 -> 9.579 | -84.7 % | no |
| edfxtp_1 | a_1150_159# | 1to0 | 0 | 0.7 -> 0.8 V | 29.17 -> 5.158 | -82.3 % | no |
| edfxtp_1 | a_1150_159# | 0to1 | 125 | 0.7 -> 0.8 V | 53.19 -> 10.03 | -81.1 % | no |
| ... 86 more | | | | | | | |

### (b) a weaker fall with temperature

Paper (seed:216-220, 256-258): Qcrit falls 3.7 % to 16.8 % from -50 to 200 C; "The temperature changes have a smaller effect compared with the voltage changes."

Relative change of Qcrit over the temperature range (lowest to highest ok temperature, at fixed supply) and over the supply range (at fixed temperature), per node and direction; medians and extremes per cell.

| cell | T range (C) | median dQ/Q over T | min..max over T | series rising with T | V range (V) | median dQ/Q over V | min..max over V |
|---|---|---|---|---|---|---|---|
| dfrtp_2 | -50..200 | +27.0 % | -86.6 %..+120.8 % | 228 of 322 | 0.7..1.5 | +482.1 % | -2.2 %..+4830.2 % |
| dfxtp_1 | -50..200 | +19.8 % | -82.3 %..+475.9 % | 217 of 323 | 0.7..1.5 | +460.8 % | -50.4 %..+4808.2 % |
| dfxtp_4 | -50..200 | +23.6 % | -82.4 %..+208.0 % | 226 of 324 | 0.7..1.5 | +458.2 % | -50.7 %..+5076.6 % |
| dlclkp_1 | -50..200 | +14.4 % | -89.2 %..+103.4 % | 100 of 161 | 0.7..1.5 | +427.4 % | -70.6 %..+2819.5 % |
| dlxbn_1 | -50..200 | +22.0 % | -85.3 %..+161.2 % | 109 of 161 | 0.7..1.5 | +437.6 % | -70.5 %..+4668.0 % |
| edfxtp_1 | -50..200 | +17.2 % | -79.0 %..+124.4 % | 215 of 322 | 0.7..1.5 | +456.0 % | -32.3 %..+4156.8 % |
| sdfxtp_1 | -50..200 | +19.8 % | -90.8 %..+771.7 % | 217 of 324 | 0.7..1.5 | +465.9 % | -74.8 %..+4828.0 % |

Median |change| over temperature smaller than over supply in 7 of 7 cells; dfrtp_2: 28.9 % vs 482.1 %; dfxtp_1: 28.5 % vs 460.8 %; dfxtp_4: 30.1 % vs 458.2 %; dlclkp_1: 26.9 % vs 427.4 %; dlxbn_1: 29.5 % vs 437.6 %; edfxtp_1: 26.9 % vs 456.0 %; sdfxtp_1: 28.7 % vs 465.9 %.

Where Qcrit rises with temperature instead (1312 series; largest first, at most 10):

| cell | node | dir | V | change over T |
|---|---|---|---|---|
| sdfxtp_1 | a_1520_315# | 1to0 | 0.7 | +771.7 % |
| dfxtp_1 | a_1059_315# | 1to0 | 0.8 | +475.9 % |
| sdfxtp_1 | a_1520_315# | 1to0 | 0.8 | +475.9 % |
| dfxtp_1 | a_1059_315# | 1to0 | 0.7 | +403.3 % |
| sdfxtp_1 | a_1520_315# | 1to0 | 0.7 | +403.3 % |
| dfxtp_4 | a_1062_300# | 1to0 | 0.8 | +208.0 % |
| dfxtp_4 | a_1062_300# | 1to0 | 0.7 | +192.4 % |
| dlxbn_1 | a_560_47# | 0to1 | 0.7 | +161.2 % |
| dlxbn_1 | a_674_413# | 0to1 | 0.7 | +145.6 % |
| dfxtp_4 | a_1062_300# | 1to0 | 0.9 | +138.6 % |

### (c) NMOS drains more sensitive than PMOS drains

Paper (seed:10-12, 266, 471-472): the NMOS drain is more sensitive to voltage and temperature variation than the PMOS drain (note: seed:404-405 says the PMOS drain's *probability* is higher). Compared here as: Qcrit of 1to0 (charge pulled out of a high net: NMOS drain) below Qcrit of 0to1 (PMOS drain) on the same node and point.

1to0 < 0to1 in **2859 of 3041 pairs (94.0 %)**; exceptions: 182.

| cell | V | C | node | 1to0 (fC) | 0to1 (fC) | ratio |
|---|---|---|---|---|---|---|
| sdfxtp_1 | 0.8 | 0 | a_1092_183# | 100 | 7.442 [surrogate] | 13.4 |
| dlclkp_1 | 0.8 | -50 | a_642_307# | 91.58 | 9.201 [surrogate] | 9.95 |
| dlxbn_1 | 0.8 | 0 | a_716_21# | 68.61 | 8.943 [surrogate] | 7.67 |
| edfxtp_1 | 0.7 | 200 | a_791_264# | 28.07 | 3.859 | 7.27 |
| dlxbn_1 | 0.9 | 27 | a_716_21# | 95.92 | 14.11 | 6.8 |
| edfxtp_1 | 0.7 | 0 | a_1150_159# | 29.17 | 4.804 [surrogate] | 6.07 |
| sdfxtp_1 | 0.8 | -50 | a_1092_183# | 53.74 | 9.69 [surrogate] | 5.55 |
| dfxtp_1 | 0.8 | -50 | a_634_159# | 53.74 | 9.69 [surrogate] | 5.55 |
| dfxtp_4 | 0.8 | -50 | a_634_183# | 54 | 9.747 | 5.54 |
| dlclkp_1 | 0.7 | 0 | a_642_307# | 25.68 | 4.907 [surrogate] | 5.23 |
| ... 172 more | | | | | | |

## Relative upset probability

The probability columns are omitted: no reference Qs was given (it is an input, with its gate length; no value is assumed).

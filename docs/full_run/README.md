# Full runs on the extracted layout: tt, ss, ff

One folder per process corner, each with the report `utflip report` wrote over that corner's seven
tables (`report.md`), its solver-error histogram, the smallest-Qcrit plot and the run summary. The
tables themselves, the per-cell plots and the validation files are not committed (size): the same
commands write them again.

| corner | command (from a clean clone, a fresh run cache in an empty folder: Magic's extractions and the device tables made first) |
|---|---|
| tt | `utflip characterise --out DIR --jobs 8` (the default run; idle machine, 19.4 min) |
| ss | `utflip characterise --corner ss --out DIR --jobs 4` (beside the ff run) |
| ff | `utflip characterise --corner ff --out DIR --jobs 4` (beside the ss run) |

then `utflip validate DIR --corner C`, `utflip playback DIR/qcrit_*_C_extracted.csv` and
`utflip report DIR`, all at e15b5d1. The figures of each run (holdouts, solver errors, cost,
playback, statuses) are in the README's headline table and in docs/measurements.md.

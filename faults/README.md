# Faults: the checks can fail

A fixed list of faults, each a patch to the project's code, and a harness that shows the project's
own checks catch every one of them. Nothing here is part of the package a user installs: the
package has no switch, hook or command whose purpose is to plant a fault (CI checks that with the
case c-planted-patches, `.ci/run`).

- `run.py`: the harness.
- `qcrit/*.patch`: the four Qcrit faults; `liberty/*.patch`: the Liberty faults. Each file starts
  with lines saying that it is a deliberate test bug (its first words are `DELIBERATE TEST BUG`),
  then `fault:`, `changes:` (what the patch does to the code) and
  `judged:` (where and how the harness judges it), for the length faults also `cell:` and
  `device:` (and for a keeper `keeper of:` its net and direction); then a unified diff against
  the project's tree.

## Running it

    python3 faults/run.py qcrit --table CSV --cache FILE [--jobs N]
    python3 faults/run.py liberty --lib LIB --cache FILE [--jobs N]

`CSV` is an ngspice sample table of one cell at one point, CI's being dfxtp_1 on the extracted
layout at 1.0 V, 27 C (`utflip characterise dfxtp_1 --engine ngspice --vdd 1.0 --temp 27 --out DIR
--cache FILE`). `LIB` is a library written by `utflip liberty` holding inv_1 and dfxtp_1, CI's
being the four-cell library at tt 1.8 V, 25 C (`utflip liberty --vdd 1.8 --temp 25 --out DIR
--cache FILE`), checked by `utflip libcheck LIB` in the same cache first. `FILE` is the run cache
the input was made with: the clean checks then find their runs there.

For each fault the harness

1. copies the project's package (`utflip/`, `pyproject.toml`) into a fresh temporary folder and
   applies the fault's patch there with `git apply` (a patch that does not apply is an error,
   never a skip);
2. copies the run cache (SQLite's backup, with Magic's extractions beside it), so that the decks
   a fault leaves unchanged reuse their runs (a fault of a writer costs seconds), and runs the
   faulted code in the copy: `python3 -m utflip.cli ...` with the copy as its folder and its
   PYTHONPATH;
3. judges the faulted output with the clean code (this repository's `utflip/`, imported by the
   harness) exactly as a clean output is judged, on the fault's own arc, and the clean output the
   same way.

A fault is caught when the clean output passes that comparison and the faulted one lies outside its
tolerance, both from completed runs. A run that fails, a tool error or an output that cannot be
read is an error of the harness (its line says `error:`, exit 2), never a catch. One line per fault
(fault, arc, clean value, faulted value, tolerance, whether the clean output passed, caught, and
the seconds it took), last `faults planted=<n> caught=<k>`; exit 0 only when every fault is caught.

## The faults and how each is judged

Qcrit (the specification's four), on the sample table's cell and point; a claim is checked by
playback (an ok value struck at 0.95 and 1.05 of it: no upset, then an upset; a `censored` claim,
no upset up to q_max, struck at q_max: no upset) and by a fresh search there (within
`FAULT_TOLERANCE`, 5 %, of the claim); the clean row must pass both, the faulted claim fail both:

| fault | the patch | the faulted output | the arc |
|---|---|---|---|
| `swap_directions` | `utflip/tables.py` writes each row with its direction swapped | the table `utflip characterise` writes in the copy (its runs all cached) | the 1to0 row of the node whose two directions differ most |
| `unit_aC` | `utflip/tables.py` writes Qcrit x 1000 (aC) under the fC column | as above | the first ok row |
| `strike_polarity` | `utflip/decks.py` connects every strike source the other way round | `utflip qcrit` in the copy, the one search | the first ok 1to0 row |
| `keeper_length` | `utflip/decks.py` writes dfxtp_1's X14 with its length doubled | `utflip qcrit` in the copy, the one search | a_466_413# 0to1: the first ok row on a storage node whose keeper storage-node discovery finds (`keeper_of`), which is X14 (a test checks it) |

Liberty, at the library's operating point; the faulted copy writes a library of the cells the
fault needs (`utflip liberty CELLS --vdd V --temp C --out ...` with the copied cache), read back
by the clean code:

| fault | the patch | judged by (the clean code) |
|---|---|---|
| `swap_rise_fall` | `utflip/liberty/writer.py` writes cell_fall under cell_rise and back | inv_1's A->Y tables against direct ngspice at the entry check's points (`utflip/liberty/entries.py`, `unseen_delay`), the worst error per table (<= 5 %): the table the clean library passes with the largest faulted error |
| `unit_1000` | the writer writes the timing tables' values in ps under the library's ns | as above |
| `sense_inv_1` | `utflip/liberty/function.py` gives inv_1 the timing_sense positive_unate | inv_1's cell_rise at the entry check's points against ngspice read as each library's sense says: the output's rise after the input's fall (negative_unate) or after its rise (positive_unate), on the same transients (<= 5 %) |
| `length_inv_1` | `utflip/decks.py` writes inv_1's nfet X0 with its length doubled | inv_1 characterised in the copy; its tables at the faulted library's own entry-check points against direct ngspice on the clean netlist (<= 5 %) |
| `clock_edge` | the writer writes dfxtp_1's CLK->Q timing_type falling_edge | the library of every default cell written in the copy; OpenSTA's arrival at the capture D of the project's design mapped onto it against ngspice's run of the same netlist (`utflip/liberty/pathsim.py`, <= 10 %), the worse of rise and fall |
| `length_keeper` | `utflip/decks.py` writes dfxtp_1's X22 with its length doubled: the keeper of the net of the smallest 1to0 Qcrit (in CI's 1.8 V library the stack node a_1017_47#, on the pull-down of the storage node a_891_413#, whose keeper `keeper_of` finds is X22; the harness refuses a library whose smallest 1to0 net has another keeper, and a test checks the patch's device) | the library's `utflip_qcrit_min_1to0_fc` against a fresh search at that net (5 %); the faulted copy runs only that search, whose value bounds the faulted attribute (the smallest over the struck nets) from above: caught when it lies more than 5 % below the fresh search |
| `capacitance_min` | the writer writes each pin's `capacitance` as the smaller of rise and fall | the input pin of the clean library whose rise and fall differ most, its cell written in the copy: the definition check (`utflip/liberty/checks.py` `capacitance_mismatches`) and the entry check's comparison of `capacitance` with ngspice's larger value (`entries.capacitance_point`, <= 5 %); the clean library passes both, the faulted one fails both |

The length faults double a device's length where the deck's device lines are written
(`decks.device_lines`), not where the kit's netlist is read: Magic's extraction is matched to the
netlist read, device by device on W and L (`utflip/extract.py`), so a length changed in the
reader makes the extraction refuse the cell, a tool error rather than a value outside a tolerance.

Not plantable: issue 14's "hold written as setup" (min for max). dfxtp_1's setup and hold tables are
left out of every library written (UNMET.md U26, `utflip/liberty/leftout.py`), so no library holds
a setup table to write hold values into; UNMET.md U42 holds the row.

Fast tests without ngspice: `tests/test_faults.py` (every patch's header, files, clean apply and
effect in a copy; a patch that does not apply is an error; the keeper patches' devices; the Qcrit
verdicts) and `tests/test_liberty_faults.py` (the Liberty judges), on made-up values on both sides
of each tolerance and, where a worst is taken, in both orders.

## Measured

At 02e796f, on CI's two inputs made afresh into one empty run cache on 2 cores (`taskset -c 4,5`,
other runs on the machine's other cores): the sample (`utflip characterise dfxtp_1 --engine ngspice
--vdd 1.0 --temp 27 --out DIR --cache FILE --jobs 2`, 48 s, then `utflip playback`, 13 s) and the
library (`utflip liberty --vdd 1.8 --temp 25 --out DIR --cache FILE --jobs 2`, 838 s, the same file
as docs/sample/liberty/'s, then `utflip libcheck LIB --cache FILE --jobs 2`, 139 s, passed).

`python3 faults/run.py liberty --lib DIR/utflip_sky130_fd_sc_hd__tt_025C_1v80.lib --cache FILE
--jobs 2`: 130 s, exit 0.

```
fault=swap_rise_fall arc=inv_1:A->Y:cell_fall clean=3.848% faulted=238.5% tolerance=5% clean_run=pass caught=yes  (worst over the entry check's points)  [11 s]
fault=unit_1000 arc=inv_1:A->Y:rise_transition clean=3.879% faulted=1.038e+05% tolerance=5% clean_run=pass caught=yes  (worst over the entry check's points)  [9 s]
fault=sense_inv_1 arc=inv_1:A->Y:cell_rise(positive_unate) clean=2.499% faulted=96.14% tolerance=5% clean_run=pass caught=yes  (clean negative_unate; worst over 36 check points)  [8 s]
fault=length_inv_1 arc=inv_1:A->Y:fall_transition clean=3.782% faulted=49.94% tolerance=5% clean_run=pass caught=yes  (worst over the entry check's points)  [53 s]
fault=clock_edge arc=dfxtp_1:CLK->Q:timing_type clean=-4.68%/-4.59% faulted=-63.1%/-63.1% tolerance=10% clean_run=pass caught=yes  (STA arrival at the capture D against ngspice, rise/fall)  [24 s]
fault=length_keeper arc=dfxtp_1:utflip_qcrit_min_1to0_fc(keeper X22 of a_1017_47#) clean=13.38fC faulted=<=11.88fC tolerance=5% clean_run=pass caught=yes  (fresh search at the net 13.38fC)  [15 s]
fault=capacitance_min arc=buf_1/A:capacitance clean=1.564%,definition_held faulted=12.46%,definition_broken tolerance=5% clean_run=pass caught=yes  (capacitance against ngspice's larger of rise and fall)  [9 s]
faults planted=7 caught=7
```

`python3 faults/run.py qcrit --table DIR/qcrit_dfxtp_1_tt_extracted.csv --cache FILE --jobs 2`:
33 s, exit 0.

```
fault=swap_directions arc=dfxtp_1:a_891_413#:1to0@1V,27C clean=4.219fC faulted=8.25fC tolerance=5% clean_run=pass caught=yes  (clean: playback 0.95x->none 1.05x->upset, fresh search 4.219fC; faulted: playback 0.95x->none 1.05x->none, fresh search 4.219fC)  [7 s]
fault=unit_aC arc=dfxtp_1:a_1017_47#:1to0@1V,27C clean=4.188fC faulted=4188fC tolerance=5% clean_run=pass caught=yes  (clean: playback 0.95x->none 1.05x->upset, fresh search 4.188fC; faulted: playback 0.95x->upset 1.05x->upset, fresh search 4.188fC)  [2 s]
fault=strike_polarity arc=dfxtp_1:a_1017_47#:1to0@1V,27C clean=4.188fC faulted=censored(>100fC) tolerance=5% clean_run=pass caught=yes  (clean: playback 0.95x->none 1.05x->upset, fresh search 4.188fC; faulted: playback 100fC->upset, fresh search 4.188fC)  [11 s]
fault=keeper_length arc=dfxtp_1:a_466_413#:0to1@1V,27C clean=8.062fC faulted=7.5fC tolerance=5% clean_run=pass caught=yes  (clean: playback 0.95x->none 1.05x->upset, fresh search 8.062fC; faulted: playback 0.95x->none 1.05x->none, fresh search 8.062fC)  [12 s]
faults planted=4 caught=4
```

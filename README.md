# Utflip

Critical charge (Qcrit) of single-event upsets in the registers of `sky130_fd_sc_hd`: for every
storage node of a cell, the smallest injected charge that flips the stored bit, over supply,
temperature and process corner, on the cell's layout as Magic extracts it (or on the kit's plain
netlist), written as CSV tables. ngspice is the reference; the project's
own table solver gives the shape of each table, and a surrogate (the solver times a correction
fitted to a few ngspice searches per node) fills it, with every row saying where its number
came from and holdout points measuring the surrogate's error against ngspice.

## Two commands

On a fresh machine of this project's kind (ngspice with libngspice, Magic, and the sky130A kit
under `$PDK_ROOT`):

```sh
# the main job, with its defaults (all seven cells, 0.7-1.5 V by 0.1 V, -50/0/27/125/200 C, tt,
# the extracted layout)
pip install -e . && utflip characterise --out results

# the tests
pip install -e '.[test]' && python3 -m pytest -q
```

The main job (about 9 minutes on 8 cores on a fresh machine, 3 of them the device tables'
sweeps) runs Magic's extraction of each cell, then writes `results/qcrit_<cell>_tt_extracted.csv`,
`results/validation_tt_extracted.csv` (every point ngspice measured, with the solver's and the
surrogate's values and errors) and `results/run_summary_tt_extracted.json`; `--netlist plain`
runs the kit's plain netlists instead (`..._tt_plain.csv`). It exits 1 only when a search
`failed` (a run that ngspice aborted, or a latch that never settled). On the default grid 30 do:
at 0.7 V, -50 C the slave latches of dfxtp_1, dfxtp_4, dfrtp_2 and sdfxtp_1 on the extracted
layout settle later than 3/4 of the longest write phase tried, 5.12 us (dfxtp_1: 4.13 us after
the hold edge), so these points are not measured (UNMET.md). A stack node that sits at the same
level for both stored bits has no high or low state to strike in that direction: its search is
`no_state`, with both levels in its message, counted and reported but not a failure (5 searches
on the default grid; on the plain netlist 7, at 0.7-0.8 V, -50 C, and the plain run exits 0).
`utflip characterise --corner ss --out results` (or ff, sf, fs, ...) adds that corner's tables
to the same folder. Then `utflip validate results` checks the holdout and solver errors against
the issues' bounds, `utflip playback results/qcrit_*.csv` replays every row in ngspice and
`utflip report results` writes the report with its plots, over every corner it finds.

`.ci/run` runs with an empty HOME, installs what is missing, writes a fixed ngspice sample
afresh (dfxtp_1, every node and direction, 1.0 V, 27 C), plays it back, runs the test command
above in these words (with `UTFLIP_TEST_CACHE` and `UTFLIP_TEST_TABLE` set to the sample's run
cache and table, so that tests striking the same points reuse its runs), runs the surrogate's
holdout subset (dfxtp_1, 0.7-1.5 V at 27 and 125 C) through `utflip validate`, and plants the
four faults of `utflip check` into the fresh sample, all on the extracted layout. It prints the
elapsed time of each step and, at its end (also when a step fails), `UNMET.md` with its row
count: the one list of figures not yet met and parts of the issues not built, each with its
measured value. On 8 cores, beside a full ss run, it took 12.7 minutes (`playback rows=16
failed=0`, 320 tests, surrogate subset holdouts worst 0.60 %, solver worst 1.42 % over 94
points, `faults planted=4 caught=4`); on 2 cores it took 8 to 10 minutes before the extracted
layout and the new tests, not measured since.

Every value the issues fix (grid, pulse, glitch rule, resolution, Q_max, model range, bounds,
playback factors, targets, fault tolerance, CI limit) is defined once, in `utflip/spec.py`;
`tests/test_spec.py` holds each as the issues write it, and every bound that decides pass or
fail is one function of `utflip/gates.py` with tests just inside and just past its limit.

The probability columns need a reference Qs per drain type at a reference gate length; Utflip
has no default for it. Example only (the numbers are placeholders, not a recommendation):
`utflip report results --qs-ref-nfet 4.0 --qs-ref-pfet 3.0 --qs-ref-l-um 0.18`.

## Commands

| command | what it does |
|---|---|
| `utflip nodes CELL` | latches found in the kit netlist: storage nodes, hold condition, struck nets and their NMOS/PMOS drains |
| `utflip qcrit CELL NODE --dir 1to0\|0to1 --vdd V --temp C [--corner tt] [--netlist plain\|extracted]` | one Qcrit search; last line `qcrit_fC=<v> status=<s> n_transients=<n>`; `--netlist extracted` (both engines) simulates the cell's layout as Magic extracts it (device areas and parasitic capacitors) instead of the kit's plain netlist |
| `utflip characterise [CELL...] [--vdd 0.7:1.5:0.1] [--temp -50,0,27,125,200] [--corner tt] [--engine surrogate\|ngspice\|solver] [--netlist plain\|extracted] --out DIR` | tables `DIR/qcrit_<cell>_<corner>_<netlist>.csv` (a `netlist` column, and on the extracted layout `node_cap_fF`, Magic's capacitance on the struck node), progress on stderr (Magic's extractions first, one line each); with the surrogate (default) also `DIR/validation_<corner>_<netlist>.csv` and `DIR/run_summary_<corner>_<netlist>.json` |
| `utflip validate DIR [--corner tt] [--netlist N] [--max-holdout-err-pct 5] [--max-solver-err-pct 5] [--max-solver-median-pct 2]` | per cell: surrogate holdout errors and solver errors against ngspice (design, holdout and direct points bounded; refine points, chosen where the solver is off, printed beside), median, worst and where; non-zero exit when a bound is exceeded; the flags may only tighten the issues' bounds |
| `utflip playback CSV... [--netlist N]` | replays every ok row at 0.95 and 1.05 Qcrit, each on the netlist it was made on (`--netlist` refuses rows of another); last line `playback rows=<n> failed=<k>` |
| `utflip check --plant FAULT\|all --table CSV [--netlist N]` | plants a fault (swapped directions, fC written as aC, reversed strike polarity, doubled keeper length) and shows the validation catches it; last line `faults planted=<n> caught=<k>` |
| `utflip report DIR [--qs-ref-nfet FC --qs-ref-pfet FC --qs-ref-l-um UM]` | `DIR/report.md` (`report_plain.md` and `report_extracted.md` when DIR holds both netlists' tables, the second with the extracted/plain Qcrit ratio of every node at 0.7, 1.0 and 1.5 V, 27 C beside Magic's capacitance on it) with plots, trends against the seed paper, the seed paper's Qs gate-length fits at 0.15 and 0.18 um and, with a reference Qs, upset probabilities |

Common flags: `--jobs N` (worker processes, one ngspice each), `--cache FILE` (SQLite run cache,
default `~/.cache/utflip/runs.sqlite`), `--resolution 0.01` (relative bisection resolution),
`--qmax 100` (fC; above it a row is `censored` with no number), `--tmax-ps 10` (maximum
timestep of strike transients, inside the strike window), `--engine` (for `qcrit`:
`ngspice`, the reference, or `solver`, the project's own; for `characterise` also `surrogate`, the
default), `--corner` (a process corner of the kit's `sky130.lib.spice`: tt, ss, ff, sf, fs, ...;
an unknown one is refused before anything runs). Rows say which engine produced them in `source`:
`ngspice` (measured), `surrogate` (solver times the fitted correction) or `solver` (no correction
possible, or censored by the solver).

## How a Qcrit is measured

- **Netlist**: the cell's subcircuit in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice`, flattened
  into the deck (bodies on the rails); by default (`--netlist extracted`) each device with its
  own AD/AS/PD/PS and Magic's parasitic capacitors from the extraction of the kit's `.mag` layout
  (net names agree with the netlist's, so storage nodes are found on the same nets). Drain areas come from Magic's extraction of the kit's
  `.mag` layout (run into the cache folder), matched to the netlist by model, W, L and nets.
- **Storage nodes** are found from the netlist (`utflip/storage.py`): switch-level constant
  propagation for each clock/gate level, gate-to-channel-connected-component graph, its
  strongly connected components are the feedback loops. Struck points are the non-rail
  diffusions of the transistors on paths from a storage node to a rail (stack nodes included).
  `tests/cases/storage_nodes.json` holds hand-checked sets for all seven cells.
- **Stimulus** from pin roles (`utflip/data/pin_roles.json`): data pins carry the bit; the
  clock/gate goes through four phases ending in the struck latch's hold level. The phase length
  is doubled until every node has stopped moving (< 0.1 % of the supply per ns) at the end of each
  phase, every latch's storage nodes sit within 3 % of the rails (the struck latch's settled
  within 3/4 of the hold phase), and the struck latch's nets (storage and stack nodes) end the
  probe at twice the phase within 5 % of the supply of the same levels: the state struck no
  longer depends on the phase length. The strike comes one whole phase after the hold edge (a
  fixed time, so that floating stack nodes, which drift for microseconds at -50 C, are struck at
  the same voltage by both engines). At 0.7 V the hvt PMOS devices are slow: phases of 80-160 ns
  at 27 C, up to microseconds at -50 C. Why the last condition: at 0.7 V, ss, 27 C dfxtp_1's
  a_891_413# 0to1 had Qcrit 22.6 fC after 20 ns phases (its stack node a_975_413# still at the
  supply, the master's a_466_413# 42 mV above it), none up to 100 fC after 40 ns, 69 fC after
  80 ns, and 1.20 fC from 320 ns on, the phase the rule now takes (`tests/test_settle.py`).
- **Strike**: ngspice `EXP` current source at the struck net, tau_r = 50 ps, tau_f = 164 ps,
  amplitude Q/(tau_f - tau_r) (pulse area Q). 1to0 pulls charge out of a high net (NMOS drain),
  0to1 pushes charge into a low net (PMOS drain).
- **Timestep**: steps of at most `--tmax-ps` (10 ps) from the strike's start over 20 tau_f
  (3.3 ns), enforced by the edges of a pulse source that drives nothing (`VWIN` in
  `decks/strike.sp`); elsewhere at most a 400th of a write phase (scaled with `--tmax-ps`, so
  halving it halves every step). Halving moves every dfxtp_1 Qcrit at 1.0 V, 27 C by at most
  0.08 % (`tests/test_timestep.py`, 0.1 % resolution). Before this window a transient at
  0.7 V, -50 C took minutes; a search there now takes about 20 s.
- **Outcome**: no effect (output excursion < 20 % of the supply), glitch, or upset (the latch
  holds the other value once its storage nodes and outputs are on rails, or beyond them, and
  still; floating stack nodes may still be relaxing). A run ngspice aborts or ends early makes
  the point `failed`, never "no flip". The strike transient checks that the stored value at the
  strike (each storage node above or below half the supply) is the settled probe's. A latch
  still metastable after the last post-strike window (four write phases) is decided by the sign
  of its storage-node difference, and counted; one still balanced within 1 % of the supply gets
  windows of 16 and then 64 phases before the strike counts as undecided (at 0.7 V, -50 C
  latches written in 10 ns phases hung balanced for more than four phases near Qcrit).
- **Search**: bracket by doubling from 2 fC, bisect to the resolution, then one strike at 1.5x
  Qcrit (an upset there too, else `non_monotonic`). The reported Qcrit is the smallest charge
  seen to upset; `resolution_fC` is the bracket width. A strike left undecided (metastable) is
  replaced by strikes at q(1 +- resolution/3). A search given a hint (another engine's result)
  starts with strikes just above and below it, and from its phase length; the result is still a
  bracket verified by ngspice's own runs.
- **ngspice**: libngspice through ctypes, one instance per worker process, the circuit (and the
  sky130 models) loaded once per cell and corner; each transient sets supply, temperature,
  stimulus and strike by `alter`/`option` commands. A test checks that the same deck run
  standalone by `ngspice -b` (with `.temp` in the netlist) gives the same waveforms.
- **Cache**: key = sha256(full deck text + ngspice version + digest of the model files +
  measurement version); only finished runs are stored, so a killed run loses nothing.

Temperatures below -40 C or above 125 C (the grid's -50 C and 200 C) extrapolate the sky130
models; such rows carry `extrapolated=true`.

## How a table is filled (the surrogate)

1. The table solver (`solver.py`, nodal analysis on MOSFET tables from ngspice DC sweeps,
   `devtables.py`, `decks/dcsweep.sp`) searches every grid point.
2. ngspice searches, started from the solver's results, at five design points per cell (the
   grid's corners and centre, shared by all its nodes). Per node and direction the correction
   log(q_ngspice/q_solver) = a + b V' + c T' is fitted robustly: design points more than 3 %
   from the median are outliers, left out of the fit (`surrogate.py`).
3. ngspice at three holdout points per node and direction (one low, one middle, one high
   temperature), at the grid neighbours of outlier design points (`refine`: the solver is off
   there, so the table takes ngspice's value; grown while it stays off), and wherever the solver
   found no Qcrit (`direct`). Every other point: solver x correction.
4. `validation_<corner>.csv` lists every ngspice point with both engines and the surrogate;
   `utflip validate` and the report give the errors per cell.

## Table columns

`cell, corner, vdd_V, temp_C, hold_condition, node, stored_before, direction, drain_device,
drain_type, drain_area_um2, qcrit_fC, resolution_fC, status, source, n_transients, extrapolated,
tmax_ps, message, t_phase_ns`. One row per (vdd, temp, node, direction, drain device); the rows
of one net and direction share one search. `t_phase_ns` is the write phase of the settled state
struck (the strike comes one phase after the hold edge); `utflip playback` replays it. `stored_before` is the stored bit (the data written).
`drain_area_um2` is Magic's area of the diffusion region on that net (a region shared by two
devices is reported in full for both).

## Layout

`utflip/` — `kit.py` (finding the kit, its process corners), `netlist.py`, `extract.py` (Magic drain areas), `roles.py`
and `data/pin_roles.json`, `storage.py` (storage-node discovery), `stimulus.py`, `decks.py` and
`decks/*.sp` (templates), `ngspice.py` (libngspice), `cache.py`, `measure.py`, `runner.py`,
`outcome.py` (settling and outcome rules), `search.py`, `characterise.py` (process pool),
`tables.py`, `playback.py`, `faults.py` (`utflip check`), `probability.py` (the seed paper's Qs
length fits), `report.py`, `validation_report.py` (solver and holdout errors in the report),
`engines.py`; the solver: `devtables.py` (DC sweeps, `decks/dcsweep.sp`), `solver.py` (with its C
step kernel `solver_kernel.c`, built with `cc -O3`), `solver_engine.py`; the surrogate:
`surrogate.py` (design and holdout points, fit), `surrogate_tables.py` (the staged run); CLK-to-Q:
`capture.py`, `decks/capture.sp`, `liberty.py`; the extracted layout (device areas, parasitic
capacitors) for `--netlist extracted` and the CLK-to-Q check: `extract.py`.

Benchmarks (`benchmarks/`): `solver_vs_ngspice.py` (CPU per Qcrit point of both engines on the
same points, their errors), `full_table.py` (the default run from a fresh run cache: wall time,
ngspice transients against a 16-step bisection of every point, peak memory),
`clk_to_q_vs_liberty.py` (CLK-to-Q of both engines, and of ngspice on the extracted layout,
against the kit's Liberty, read in place), `extracted_vs_plain.py` (Qcrit of dfxtp_1's nets on the
extracted layout against the plain netlist, ngspice).

## Measured so far (every number from this project's runs)

- **Full grid, all seven cells, tt, on the extracted layout** (`python benchmarks/full_table.py
  --jobs 8`, the default run, fresh run cache and a fresh cache folder, so the device tables of
  the extracted layout were swept too): `netlist=extracted corner=tt wall_s=529
  ngspice_transients=3525 brute_force_transients=51840` (8.8 min with 3 min of sweeps; the
  issue asks 30 min), **14.7x** fewer transients than a 16-step bisection of every point (the
  issue asks 20x: not met, UNMET.md; ngspice refined 243 points where the solver's fit was off,
  against 135 on the plain netlist). **Holdouts** (207 points): median 0.41 %, worst 2.62 %
  (edfxtp_1 a_1591_413# 1to0, 0.8 V, -50 C), every cell within 5 %. **Solver against ngspice on
  the extracted layout** at design, holdout and direct points (518): median 0.42 %, worst 2.23 %,
  every cell within the issue's 2 % and 5 %; at the 227 refine points median 0.81 %, 12 above
  5 %, worst 16x (dfrtp_2 a_1108_47# 0to1, 0.8 V, -50 C, where the two engines settle into
  different states; the table takes ngspice's value). 3135 searches `ok`, 70 `censored`, 5
  `no_state`, 30 `failed` (above). Sources: 826 ngspice, 2378 surrogate, 36 solver.
  **Playback** of the seven extracted tables in ngspice on the extracted layout: `playback
  rows=4289 failed=0` (9 min on 8 workers, beside other runs).
  **ss on the extracted layout** (`--corner ss`, beside CI runs): `wall_s=937
  ngspice_transients=5059` (10.2x); holdouts worst 1.41 % (199 points); solver at design, holdout
  and direct points median 0.42 %, worst 1.42 % (483); 2989 ok, 158 censored, 16 no_state, 77
  failed (latches not settled within 5.12 us phases at -50 C). Its playback and the ff run are
  not done yet (UNMET.md).
  `docs/sample/dfxtp_1_tt/` holds dfxtp_1's table from this run with its validation rows, the
  run summary and the report.
- **The solver on the extracted layout** (`--engine solver --netlist extracted`): Magic's
  parasitic capacitors as linear capacitors between their nets, and each device's own junctions
  as the difference of its AD/AS/PD/PS from a reference-geometry table, linear in area and
  perimeter (`decks/dcjunction.sp` gives junction capacitance and diode current per um2 and um;
  137 distinct geometries in the seven cells would need 685 sweeps at tt, about 18 min on 8
  cores; the reference tables and unit decks take 100, 3 min). On 17 dfxtp_1 points over
  0.7-1.5 V and -50-125 C at 0.1 % resolution: median 0.00 %, worst 0.09 % against ngspice on the
  extracted layout (plain netlist on the same points: 0.06 %, 0.37 %).
  `benchmarks/solver_vs_ngspice.py --netlist extracted`: `speedup=17.2 median_err_pct=0
  worst_err_pct=0 points=8`. With the plain netlist's default junctions BSIM4 gives every
  junction a 1e-14 A saturation current at any temperature; the extracted geometry gives tens to
  thousands of times less, so a stack node can hold less charge on the layout (dfxtp_1
  a_975_413# 0to1 at 1.5 V, -50 C: 26.95 fC extracted, 41.5 fC plain).
- Earlier measurements on the plain netlist follow.

- **Full grid, all seven cells, tt** (`python benchmarks/full_table.py`, the default run, 8
  workers, fresh run cache, device tables already swept): 3240 grid searches; ngspice searched
  715 points (360 design, 135 refine, 216 holdout, 4 direct), the rest is surrogate (solver x
  correction, 2496) or, where the solver found no upset up to 100 fC, `censored` by the solver.
  **Holdout error** (209 points with a Qcrit from both): median 0.41 %, worst per cell
  0.43-1.42 % (worst: edfxtp_1 a_1150_159# 0to1, 0.9 V, -50 C): within the issue's 5 %.
  **Cost**: 5.7 min wall (`wall_s=341`; the issue asks 30 min) and 2575 ngspice transients
  against 51840 for a 16-step bisection of every point (20.1x; the issue asks 20x).
  3169 searches `ok`, 64 `censored`, 7 `no_state`: each a stack node that sits at the same level
  for both stored bits at 0.7-0.8 V, -50 C (no high or low state to strike in that direction;
  the run wrote them as failed, and the default run on the plain netlist again from its run
  cache, with the no_state status, ends `searches censored=64 no_state=7 ok=3169`, exit 0).
  **Playback** of the seven tables in ngspice, each row at its own write phase:
  `playback rows=4332 failed=0` in 5.2 min on 8 workers (0.95 Qcrit never upsets, 1.05 Qcrit always does, surrogate rows included).
  `docs/sample/dfxtp_1_tt/` holds dfxtp_1's table from this run with its validation rows, the
  run summary and the report; `docs/sample/qcrit_dfxtp_1_tt_1v0_27C.csv` is the CI's ngspice
  sample; `docs/full_run/` holds the report of the whole run over tt, ss, ff, sf and fs (searches without
  a Qcrit, solver error histograms and holdout errors per cell and corner, run cost, the seed
  paper's trends) with the run summaries, not the tables.
- **Process corners ss and ff**, the same grid and cells (`utflip characterise --corner ss|ff`,
  8 workers): **ss**: holdout error median 0.42 %, worst
  per cell 0.58-1.40 % (200 points); solver median 0.43 %, worst 4.26 % over design, holdout and
  direct points (494); 6.7 min, 4590 ngspice transients (11.3x: the solver is off at more points
  near the censored regions of 0.7-0.9 V, 383 refine points, 11 of them by more than 5 %, worst
  41 %: edfxtp_1 a_791_264# 0to1, 0.7 V, 27 C, 4.8 against 8.2 fC; the table takes ngspice's
  value there); 3049 ok, 134 censored, 57 without a state or a Qcrit (48 `failed`, 9 `no_state`,
  as the statuses now read; the run wrote all 57 as failed): at 0.7 V, -50 C the five flip-flops do not
  take the written bit at all, even with 5.12 us phases (48 searches; dfxtp_1: "output q at
  0.000 V, not the written 1", in ngspice and the solver alike), while dlxbn_1 and dlclkp_1 do;
  and 9 stack nodes sit at the same level for both bits.
  **ff**: holdout median 0.42 %, worst per cell 0.61-1.63 % (214 points); solver median 0.43 %,
  worst 4.25 % (551); 5.2 min, 2783 transients (18.6x); 3215 ok, 25 censored, none failed.
  **Playback** of both corners' tables in ngspice: ss `playback rows=4192 failed=0`, ff
  `playback rows=4372 failed=0` (5 min each; before the settle rule of this round one ss row,
  sdfxtp_1 a_1349_413# 0to1 at 0.7 V, 27 C, upset at 0.95 Qcrit: 21.4 fC from a 20 ns phase
  where the long-hold state gives 1.2 fC).
- **Process corners sf and fs** (6 workers, while other jobs ran): **sf**: holdout median 0.42 %,
  worst per cell 0.57-1.63 % (185 points); solver median 0.43 %, worst 3.32 % over design,
  holdout and direct points (466), at refine points (404) up to 19x off at 0.7 V, 0 C, where the
  two engines settle into different states (dfrtp_2 a_1108_47# 0to1: 2.15 fC ngspice, 41.3 fC
  solver; the table takes ngspice's value); 12.6 min, 4335 transients (12.0x); 2900 ok, 251
  censored, 89 without a Qcrit (84 `failed`, 5 `no_state` as the statuses now read): at -50 C six cells at 0.7 V and dfrtp_2, edfxtp_1, sdfxtp_1 at 0.8 V do
  not settle within 5.12 us phases (dfxtp_1 at 0.7 V: "output q at 0.699 V, not the written
  0"; dfrtp_2 at 0.8 V settles 5.6 us after the hold edge), 5 stack nodes have no state to
  strike. **fs**: holdout median 0.41 %, worst 0.43-0.63 % per cell (209 points); solver median
  0.42 %, worst 4.64 % (548), 4.69 % at refine points; 11.1 min, 2495 transients (20.8x); 3176
  ok, 57 censored, 7 `no_state` (stack nodes with no state to strike; the run wrote them as failed).
  **Playback**: sf `playback rows=3907 failed=0`, fs `playback rows=4338 failed=0` (12 min each
  on 6 workers).
- **What changed the tables in this round** (each measured in both engines):
  the struck state must no longer depend on the write-phase length (see Stimulus above: at
  0.7 V, ss, 27 C dfxtp_1 a_891_413# 0to1 went from 22.6 fC to 1.20 fC); a latch still balanced
  after four post-strike windows gets 16 and 64 phases (14 of 15 searches at 0.7 V, -50 C that
  had failed in both engines are measured, the engines within 2.8 %); a storage node beyond a
  rail counts as on it. Points failed on the tt grid: 25 before, 7 now.
- **Why the run got faster (17 to 6 min):** the solver's -50 C error on PMOS stack nodes is gone
  (the solver takes both terminal currents from the sweeps, the channel conductance at equal
  drain and source from its own definition, and sweeps converge to abstol 1e-18 A), so far
  fewer points need ngspice refinement (135 against 253); and every process now runs one
  BLAS/OpenMP thread (`utflip/__init__.py`): multi-threaded OpenBLAS in each of 8 workers made
  one solver search at 0.7 V, -50 C take 32 s of wall time instead of 0.9 s. ngspice workers
  run one task each (circuit loads grow slower with every load in one process: 11, 26, 53,
  84 s for four cells in turn).
- **Solver against ngspice** on the full tt run's ngspice points: median 0.42 % (about the
  ngspice bracket's quantisation), worst 4.28 % over design, holdout and direct points (553;
  edfxtp_1 a_1150_159# 0to1, 0.7 V, -50 C), every cell within the issue's 5 %; at the refine
  points (117, chosen because the solver is off there) median 0.80 %, worst 6.05 % (sdfxtp_1
  a_1092_183# 1to0, 0.8 V, 0 C, 94 against 100 fC at the edge of a censored region). The
  solver was 16-24 % off at -50 C on PMOS stack nodes before (dfxtp_1 a_975_413# 0to1, 1.5 V:
  48.9 fC against 41.6; now 41.25 against 41.75).
- **Solver against ngspice**, `benchmarks/solver_vs_ngspice.py` (8 points, dfxtp_1, dlxbn_1,
  dfrtp_2, 0.7-1.5 V, -50-125 C): median error 0 %, worst 0.66 %; CPU per point 0.16 s against 3.7 s
  for ngspice, speedup 23 (the issue's target is 100, not met; 18 with the kernel at -O2). The solver's time goes to its C
  kernel's tricubic table interpolation (a quarter of its profile) and to the settle probes (about
  half of a point's CPU when a search starts without a hint).
- **Strike timing matters at -50 C**: floating stack nodes drift for microseconds after the hold
  edge. When the strike came twice each engine's measured settling time after the edge, the two
  engines struck such nodes at different voltages and disagreed by up to 88 % (dlclkp_1
  a_651_47# 1to0, 0.7 V, -50 C); struck one whole phase after the edge they agree within 1.5 %
  on the points rechecked.
- **CLK-to-Q** (`tests/test_capture.py`): dfxtp_1 at 1.0 and 1.8 V, 27 C, solver within 0.4 % of
  ngspice. Against the kit's tt_025C_1v80 Liberty (`benchmarks/clk_to_q_vs_liberty.py`, 1.8 V,
  25 C, 14 arcs of the seven cells, the Liberty read in place): ngspice on the extracted layout
  (Magic's AD/AS/PD/PS and parasitic capacitors, `ngspice_ext`) median |error| 5.9 % (-0.4 to
  +10.3 %); ngspice and the solver on the plain netlist, the tables' netlist, 35 % faster (27-47
  %): the plain netlists carry about 8 fF of layout capacitance less per cell (dfxtp_1: 8.3 fF,
  most on the internal clock nets). So the decks and models reproduce the kit's timing once the
  layout is in, and the plain-netlist Qcrit tables leave out the layout's capacitance on the
  struck nets.
- **Qcrit on the extracted layout** (`utflip qcrit --netlist extracted`, ngspice;
  `benchmarks/extracted_vs_plain.py`, every struck net and direction of dfxtp_1, 27 C, tt): the
  layout's device areas and parasitic capacitors raise Qcrit by a median 1.60x at 0.7 V (1.47-1.80x,
  10 points), 1.37x at 1.0 V (1.13-1.58x, 12) and 1.16x at 1.5 V (1.07-1.32x, 12); NMOS-drain
  (1to0) strikes gain the most (a_891_413# 1to0 at 1.0 V: 2.78 fC plain, 4.22 fC extracted; areas
  alone 3.16, capacitors alone 3.88). The tables, on the kit's plain netlists as issue 2 asks,
  are conservative by that much. Tables on the extracted layout (`utflip characterise dfxtp_1
  --engine ngspice --netlist extracted --vdd 0.7,1.0,1.5 --temp 27`, then the same on the plain
  netlist and `utflip report`): the report's layout section gives the same 1.07-1.80x over 34
  searches, and shows that the stack nodes, with almost no wiring (a_1017_47#: 0.01 fF of Magic's
  capacitance), gain as much as the storage nodes (1.0-1.2 fF): the devices' own junction areas,
  which the plain netlists lack, carry most of the change. Playback of that table passes
  (`playback rows=46 failed=0`), and the four planted faults are caught on its 1.0 V rows as on
  the plain sample (`faults planted=4 caught=4`, each clean run passing: swapped directions
  48.9 % off, aC 99.9 % off, reversed polarity censored, the keeper X14 of a_466_413# with L
  doubled 7.0 % off).
- **Timestep**: halving moves dfxtp_1's Qcrit at 1.0 V, 27 C by at most 0.08 % in ngspice and
  0.07 % in the solver.
- **CI** (`.ci/run` on a fresh clone pinned to 2 cores with `taskset`, empty cache folder):
  7.5 to 10.5 minutes in three runs (sample and playback under a minute, 141-142 tests 4.5 to
  7 minutes, surrogate subset with its device tables 2.5 minutes: holdout worst 0.63 %, solver
  worst 1.42 %; faults 4 of 4 caught, seconds).

At 0.7-0.8 V several 0to1 strikes and the 1to0 strikes of a_1059_315#/a_634_159# are
`censored` (no upset up to 100 fC: the hvt PMOS keepers lose every race); at the edge of such a
region Qcrit rises steeply (dfxtp_1 a_1059_315# 1to0 at 27 C: 19 fC at 0.8 V, 8.4 fC at 0.9 V,
censored at 0.7 V).

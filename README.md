# Utflip

Critical charge (Qcrit) of single-event upsets in the registers of `sky130_fd_sc_hd`: for every
storage node of a cell, the smallest injected charge that flips the stored bit, over supply,
temperature and process corner, written as CSV tables. ngspice is the reference; the project's
own table solver gives the shape of each table, and a surrogate (the solver times a correction
fitted to a few ngspice searches per node) fills it, with every row saying where its number
came from and holdout points measuring the surrogate's error against ngspice.

## Two commands

On a fresh machine of this project's kind (ngspice with libngspice, Magic, and the sky130A kit
under `$PDK_ROOT`):

```sh
# the main job, with its defaults (all seven cells, 0.7-1.5 V by 0.1 V, -50/0/27/125/200 C, tt)
pip install -e . && utflip characterise --out results

# the tests
pip install -e '.[test]' && python3 -m pytest -q
```

The main job writes `results/qcrit_<cell>_tt.csv`, `results/validation_tt.csv` (every point
ngspice measured, with the solver's and the surrogate's values and errors) and
`results/run_summary_tt.json`; then `utflip validate results` checks the holdout and solver
errors against the issues' bounds, `utflip playback results/qcrit_*.csv` replays every row in
ngspice and `utflip report results` writes the report with its plots.

`.ci/run` installs what is missing, writes a fixed ngspice sample afresh (dfxtp_1, every node
and direction, 1.0 V, 27 C), plays it back, runs the test command above, runs the surrogate's
holdout subset (dfxtp_1, 0.7-1.5 V at 27 and 125 C) through `utflip validate`, and plants the
four faults of `utflip check` into the fresh sample. It prints the elapsed time of each step;
on 2 cores it took about 20 minutes.

The probability columns need a reference Qs per drain type at a reference gate length; Utflip
has no default for it. Example only (the numbers are placeholders, not a recommendation):
`utflip report results --qs-ref-nfet 4.0 --qs-ref-pfet 3.0 --qs-ref-l-um 0.18`.

## Commands

| command | what it does |
|---|---|
| `utflip nodes CELL` | latches found in the kit netlist: storage nodes, hold condition, struck nets and their NMOS/PMOS drains |
| `utflip qcrit CELL NODE --dir 1to0\|0to1 --vdd V --temp C [--corner tt]` | one Qcrit search; last line `qcrit_fC=<v> status=<s> n_transients=<n>` |
| `utflip characterise [CELL...] [--vdd 0.7:1.5:0.1] [--temp -50,0,27,125,200] [--corner tt] [--engine surrogate\|ngspice\|solver] --out DIR` | tables `DIR/qcrit_<cell>_<corner>.csv`, progress on stderr; with the surrogate (default) also `DIR/validation_<corner>.csv` and `DIR/run_summary_<corner>.json` |
| `utflip validate DIR [--max-holdout-err-pct 5] [--max-solver-err-pct 5] [--max-solver-median-pct 2]` | per cell: surrogate holdout and solver errors against ngspice, median, worst and where; non-zero exit when a bound is exceeded |
| `utflip playback CSV...` | replays every ok row at 0.95 and 1.05 Qcrit; last line `playback rows=<n> failed=<k>` |
| `utflip check --plant FAULT\|all --table CSV` | plants a fault (swapped directions, fC written as aC, reversed strike polarity, doubled keeper length) and shows the validation catches it; last line `faults planted=<n> caught=<k>` |
| `utflip report DIR [--qs-ref-nfet FC --qs-ref-pfet FC --qs-ref-l-um UM]` | `DIR/report.md` with plots, trends against the seed paper and, with a reference Qs, upset probabilities |

Common flags: `--jobs N` (worker processes, one ngspice each), `--cache FILE` (SQLite run cache,
default `~/.cache/utflip/runs.sqlite`), `--resolution 0.01` (relative bisection resolution),
`--qmax 100` (fC; above it a row is `censored` with no number), `--tmax-ps 10` (maximum
timestep of strike transients, inside the strike window), `--engine` (for `qcrit`:
`ngspice`, the reference, or `solver`, the project's own; for `characterise` also `surrogate`, the
default). Rows say which engine produced them in `source`: `ngspice` (measured), `surrogate`
(solver times the fitted correction) or `solver` (no correction possible, or censored by the
solver).

## How a Qcrit is measured

- **Netlist**: the cell's subcircuit in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice`, flattened
  into the deck (bodies on the rails). Drain areas come from Magic's extraction of the kit's
  `.mag` layout (run into the cache folder), matched to the netlist by model, W, L and nets.
- **Storage nodes** are found from the netlist (`utflip/storage.py`): switch-level constant
  propagation for each clock/gate level, gate-to-channel-connected-component graph, its
  strongly connected components are the feedback loops. Struck points are the non-rail
  diffusions of the transistors on paths from a storage node to a rail (stack nodes included).
  `tests/cases/storage_nodes.json` holds hand-checked sets for all seven cells.
- **Stimulus** from pin roles (`utflip/data/pin_roles.json`): data pins carry the bit; the
  clock/gate goes through four phases ending in the struck latch's hold level. The phase length
  is doubled until every node has stopped moving (< 0.1 % of the supply per ns) at the end of each
  phase and the latch sits within 3 % of the rails (settled within 3/4 of the hold phase); the
  strike comes one whole phase after the hold edge (a fixed time, so that floating stack nodes,
  which drift for microseconds at -50 C, are struck at the same voltage by both engines).
  At 0.7 V the hvt PMOS devices are slow: phases of 80-160 ns at 27 C, microseconds at -50 C.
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
  holds the other value once its storage nodes and outputs are on rails and still; floating
  stack nodes may still be relaxing). A run ngspice aborts or ends early makes the point
  `failed`, never "no flip". A latch still metastable after the last post-strike window (four
  write phases) is decided by the sign of its storage-node difference, and counted.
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
tmax_ps, message`. One row per (vdd, temp, node, direction, drain device); the rows of one net
and direction share one search. `stored_before` is the stored bit (the data written).
`drain_area_um2` is Magic's area of the diffusion region on that net (a region shared by two
devices is reported in full for both).

## Layout

`utflip/` — `kit.py` (finding the kit), `netlist.py`, `extract.py` (Magic drain areas), `roles.py`
and `data/pin_roles.json`, `storage.py` (storage-node discovery), `stimulus.py`, `decks.py` and
`decks/*.sp` (templates), `ngspice.py` (libngspice), `cache.py`, `measure.py`, `runner.py`,
`outcome.py` (settling and outcome rules), `search.py`, `characterise.py` (process pool),
`tables.py`, `playback.py`, `faults.py` (`utflip check`), `probability.py` (the seed paper's Qs
length fits), `report.py`, `validation_report.py` (solver and holdout errors in the report),
`engines.py`; the solver: `devtables.py` (DC sweeps, `decks/dcsweep.sp`), `solver.py` (with its C
step kernel `solver_kernel.c`, built with `cc -O2`), `solver_engine.py`; the surrogate:
`surrogate.py` (design and holdout points, fit), `surrogate_tables.py` (the staged run); CLK-to-Q:
`capture.py`, `decks/capture.sp`, `liberty.py`.

Benchmarks (`benchmarks/`): `solver_vs_ngspice.py` (CPU per Qcrit point of both engines on the
same points, their errors), `full_table.py` (the default run from a fresh run cache: wall time,
ngspice transients against a 16-step bisection of every point, peak memory),
`clk_to_q_vs_liberty.py` (CLK-to-Q of both engines against the kit's Liberty, read in place).

## Measured so far (tt; every number from this project's runs)

- **Full grid, all seven cells** (`python benchmarks/full_table.py`, the default run, 8 workers,
  fresh run cache, device tables already swept): 3240 grid searches; ngspice searched 832 points
  (360 design, 253 refine, 216 holdout, 3 direct), the rest is surrogate (solver x correction)
  or, where the solver found no upset up to 100 fC, `censored` by the solver. **Holdout error**
  (207 points with a Qcrit from both): median 0.43 %, median per cell 0.39-0.58 %, worst per cell
  0.61-2.60 % (worst: edfxtp_1 a_1077_413# 0to1, 0.8 V, -50 C): within the issue's 5 %.
  **Cost**: 17 min wall (`wall_s=1010`; the issue asks 30 min) and 3683 ngspice transients
  against 51840 for a 16-step bisection of every point (14.1x; the issue asks 20x). Half of the
  transients go to the refine points where the solver is off (-50 C stack nodes, the edges of
  censored regions), a fifth to settling probes. 10 points `failed` (metastable beyond four write
  phases, or a floating stack node at the same level for both bits, at 0.7 V, -50 C), 64
  `censored`. **Playback** of the seven tables in ngspice, each row at its own write phase:
  `playback rows=4332 failed=0` in 16 min on 8 workers (0.95 Qcrit never upsets, 1.05 Qcrit
  always does, surrogate rows included).
  `docs/sample/dfxtp_1_tt/` holds dfxtp_1's table from this run with its validation rows, the
  run summary and the report; `docs/sample/qcrit_dfxtp_1_tt_1v0_27C.csv` is the CI's ngspice
  sample.
- **Why the run got faster (61 to 17 min):** in one process every further ngspice circuit load
  took longer than the one before (four cells loaded in turn: 11, 26, 53, 84 s; a fresh
  process's first load takes 3.5 s idle), and loads had taken 90 % of the workers' time. ngspice
  workers now run one task (one cell, up to four searches) each and exit. Hinted searches start
  at the middle of the hint's bracket (a table's Qcrit is its upper end), the stage-1 solver
  searches to a quarter of the table's resolution, and each written bit settles from its own
  phase, so the searches of one latch share their probes.
- **Solver against ngspice** on the same run's ngspice points: median 0.40-0.43 % per cell (about
  the ngspice bracket's quantisation); worst 16-24 % per cell, all at -50 C: mostly PMOS
  stack nodes (`*_413#`) struck 0to1 at 1.5 V, the solver's Qcrit too high (dfxtp_1 a_975_413#:
  48.9 fC against 41.6). Not the strike time: the solver gives 48.9 fC at 40, 80, 160 and 320 ns
  write phases, and before the strike the node sits at the same voltage in both engines (0.675
  against 0.676 V). During the strike the node rises to about 2.07 V, 0.57 V above the supply
  (in the solver; within its tables' range); the two engines' waveforms stay close for 100 ps
  after a 45 fC strike, but the solver's node peaks 26 mV lower (2.068 against 2.094 V) and the
  storage node a_891_413# rises slower (0.62 against 0.66 V at 100 ps), so ngspice flips and the
  solver does not: the lead is the clamp of a node driven 0.6 V above the supply at -50 C (the
  forward drain-to-well junction, or the PMOS conducting backwards), outside the models' range. Those points and their neighbourhoods are measured by ngspice
  (refine), not filled.
- **Solver against ngspice**, `benchmarks/solver_vs_ngspice.py` (8 points, dfxtp_1, dlxbn_1,
  dfrtp_2, 0.7-1.5 V, -50-125 C): median error 0 %, worst 0.67 %; CPU per point 0.49 s against
  7.3 s for ngspice, speedup 15 (the issue's target is 100; ngspice got about five times faster
  when its step limit moved into the strike window).
- **Strike timing matters at -50 C**: floating stack nodes drift for microseconds after the hold
  edge. When the strike came twice each engine's measured settling time after the edge, the two
  engines struck such nodes at different voltages and disagreed by up to 88 % (dlclkp_1
  a_651_47# 1to0, 0.7 V, -50 C); struck one whole phase after the edge they agree within 1.5 % on the points rechecked.
- **CLK-to-Q** (`tests/test_capture.py`): dfxtp_1 at 1.0 and 1.8 V, 27 C, solver within 0.4 % of
  ngspice. Against the kit's tt_025C_1v80 Liberty (`benchmarks/clk_to_q_vs_liberty.py`, 1.8 V,
  25 C): both engines 27-47 % faster, median 35 % (target 25 %): the kit's cell netlists carry
  no junction areas and no wiring, which the Liberty's extracted characterisation does;
  Magic's diffusion areas alone close a fifth to two fifths of the gap.
- **Timestep**: halving moves dfxtp_1's Qcrit at 1.0 V, 27 C by at most 0.08 % in ngspice and
  0.07 % in the solver.
- **CI** (`.ci/run`, 2 cores, empty cache folder): 19 minutes (sample and playback 80 s, tests
  10 min, surrogate subset with its device tables 7 min, faults on cached runs seconds).

At 0.7-0.8 V several 0to1 strikes and the 1to0 strikes of a_1059_315#/a_634_159# are
`censored` (no upset up to 100 fC: the hvt PMOS keepers lose every race), and a few searches at
-50 C stay metastable too long to be decided, or find a floating stack node at the same level for
both stored bits (`failed`, with the reason).

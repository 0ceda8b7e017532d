# Utflip

Utflip answers: how much charge does a particle strike have to deposit to flip a register of
`sky130_fd_sc_hd`, and where does that register stop working? For every storage node (and stack
node) of seven registers (dfxtp_1, dfxtp_4, dfrtp_2, sdfxtp_1, dlxbn_1, dlclkp_1, edfxtp_1) it
finds the critical charge (Qcrit): the smallest charge that flips the stored bit, per direction,
over supply (0.7-1.5 V), temperature (-50..200 C) and process corner (tt, ss, ff, sf, fs, ...), on
the cell's layout as Magic extracts it by default (or on the kit's plain netlist), written as CSV
tables. ngspice is the reference; the project's own table solver gives the shape of each table,
and a surrogate (the solver times a correction fitted to a few ngspice searches per node) fills
it, every row saying where its number came from and holdout points measuring the surrogate's
error against ngspice.

## Two commands

On a fresh machine of this project's kind (ngspice with libngspice, Magic, a C compiler, and the
sky130A kit under `$PDK_ROOT`):

```sh
# the main job, with its defaults (all seven cells, 0.7-1.5 V by 0.1 V, -50/0/27/125/200 C, tt,
# the extracted layout)
pip install -e . && utflip characterise --out results

# the tests (pytest over every test file, in two pytest processes side by side: tests/shards.py)
pip install -e '.[test]' && python3 tests/shards.py -q --durations=10
```

`utflip characterise --corner ss --out results` (or ff, sf, fs, ...) adds that corner's tables to
the same folder; `--netlist plain` runs the kit's plain netlists instead. Then `utflip validate
results` checks the holdout and solver errors against the issues' bounds, `utflip playback
results/qcrit_*.csv` replays every row in ngspice and `utflip report results` writes the report
with its plots, over every corner it finds.

## What a run writes

In the `--out` folder, per process corner and netlist (`<netlist>`: `extracted` or `plain`):

- `qcrit_<cell>_<corner>_<netlist>.csv`: the table of one cell (columns below);
- `validation_<corner>_<netlist>.csv` (surrogate engine, the default): every point ngspice
  measured, with columns `cell, corner, netlist, vdd_V, temp_C, node, direction, role` (design,
  holdout, refine, direct), `ngspice_status, ngspice_qcrit_fC, ngspice_resolution_fC,
  solver_status, solver_qcrit_fC, surrogate_qcrit_fC, solver_err_pct, surrogate_err_pct`
  (signed, % of ngspice) and `correction` (the fitted factor, or `no inlier among <n> design
  point(s): ...` with each design point's log(q_ngspice/q_solver) where none lies within 3 % of
  their median: that node, direction and corner has no correction, ngspice searches its whole
  grid, role `direct`, and it has no holdout);
- `run_summary_<corner>_<netlist>.json` (surrogate engine): `netlist`, `wall_s`, `ngspice_transients`
  (simulated afresh), `ngspice_cached`, `solver_transients`, `brute_force_transients` (16 x the
  grid searches), `grid_searches`, `statuses` (searches per status), `unwritable` (cell, corner,
  V, C of every unwritable point), `per_cell` (ngspice searches and transients).

On stdout: the files written, `holdout points=<n> worst_err_pct=<x>`, `ngspice_transients=<n>
brute_force_transients=<m> wall_s=<s>` and, last, `searches <status>=<n> ...`; progress on
stderr (Magic's extractions first, then one line per search). Exit 0, or 1 when a search is
`failed`, 2 for a refused input (an unknown cell or corner, a supply outside 0.5-2.0 V). The run
cache (`~/.cache/utflip/runs.sqlite`) and, beside it, Magic's extractions, the solver's device
tables and its C kernel are reused by every later run.

Table columns, one row per (supply, temperature, node, direction, drain device); the rows of one
net and direction share one search:

| column | unit | meaning |
|---|---|---|
| `cell`, `corner` | | the cell (without `sky130_fd_sc_hd__`), the process corner |
| `vdd_V`, `temp_C` | V, C | supply and temperature |
| `hold_condition` | | clock/gate level at which the struck latch holds, e.g. `CLK=0` |
| `node` | | the struck net: a storage node or a stack node of that latch |
| `stored_before` | 0/1 | the stored bit before the strike (the data written) |
| `direction` | | `1to0`: charge pulled out of a high net (NMOS drain); `0to1`: pushed into a low net (PMOS drain) |
| `drain_device`, `drain_type` | | a latch device with a diffusion of that type on the net; `nfet` or `pfet` |
| `drain_area_um2` | um2 | Magic's area of that diffusion region (a region shared by two devices: in full for both) |
| `qcrit_fC` | fC | Qcrit, the smallest charge seen to upset (ok rows only) |
| `resolution_fC` | fC | width of the final bracket (at most 1 % of Qcrit by default) |
| `status` | | below |
| `source` | | `ngspice` (measured), `surrogate` (solver x fitted correction) or `solver` (no correction possible, or censored by the solver) |
| `n_transients` | | transients the search used (simulated or from the run cache; 0 for surrogate rows) |
| `extrapolated` | true/false | temperature outside the models' -40..125 C |
| `tmax_ps` | ps | maximum timestep of strike transients |
| `message` | | why a row has no number (with the levels seen), or a surrogate row's solver value and correction |
| `t_phase_ns` | ns | write phase of the settled state struck (the strike comes one phase after the hold edge); `utflip playback` replays it |
| `netlist` | | `plain` or `extracted` |
| `node_cap_fF` | fF | extracted layout: Magic's capacitance on the struck net (empty on plain) |

| status | meaning |
|---|---|
| `ok` | a Qcrit, bracketed to the resolution |
| `censored` | no upset up to Q_max (`--qmax`, 100 fC): no number |
| `no_state` | the net sits at the same level for both stored bits: no high or low state to strike in that direction (message: both levels); not a failure |
| `unwritable` | the latch does not hold the written bit within 20.48 us write phases: where the cell stops working, a measured outcome (message: the levels at the longest phase); in the surrogate run these rows are ngspice's |
| `failed` | ngspice aborted a run or ended it early, a strike was left undecided, or the search reached 200 strikes without a bracket to the resolution (`MAX_STRIKES`, `utflip/search.py`); the message gives the reason. The only status that makes `utflip characterise` exit 1 |
| `non_monotonic` | an upset at some charge but none at a larger one |

## Commands

| command | what it does |
|---|---|
| `utflip nodes CELL` | latches found in the kit netlist: storage nodes, hold condition, struck nets and their NMOS/PMOS drains |
| `utflip qcrit CELL NODE --dir 1to0\|0to1 --vdd V --temp C [--corner tt] [--netlist plain\|extracted]` | one Qcrit search; last line `qcrit_fC=<v> status=<s> n_transients=<n>`; `--netlist extracted` (both engines) simulates the cell's layout as Magic extracts it (device areas and parasitic capacitors) instead of the kit's plain netlist |
| `utflip characterise [CELL...] [--vdd 0.7:1.5:0.1] [--temp=-50,0,27,125,200] [--corner tt] [--engine surrogate\|ngspice\|solver] [--netlist plain\|extracted] --out DIR` | tables `DIR/qcrit_<cell>_<corner>_<netlist>.csv`, progress on stderr (Magic's extractions first, one line each); with the surrogate (default) also `DIR/validation_<corner>_<netlist>.csv` and `DIR/run_summary_<corner>_<netlist>.json` |
| `utflip validate DIR [--corner tt] [--netlist N] [--max-holdout-err-pct 5] [--max-solver-err-pct 5] [--max-solver-median-pct 2]` | per cell: surrogate holdout errors and solver errors against ngspice (design, holdout and direct points bounded; refine points, chosen where the solver is off, printed beside), median, worst and where; `points=<n> compared=<c> agreed=<a> disagreed=<d>` counts every bounded row: compared (both engines have a Qcrit), agreed (neither has one and both give the same censored, no_state or unwritable), disagreed (any other pair: one has a Qcrit and the other not, different statuses, failed or non_monotonic in both), each disagreement named on a `FAIL` line (cell, node, direction, V, C, both answers); non-zero exit when a bound is exceeded, a bounded point disagrees or a cell has no compared point; the flags may only tighten the issues' bounds |
| `utflip playback CSV... [--netlist N]` | replays every ok row at 0.95 and 1.05 Qcrit, each on the netlist it was made on (`--netlist` refuses rows of another); last line `playback rows=<n> failed=<k>`; non-zero exit when a row fails or when no row was replayed (`rows=0`: no ok row in the tables, the statuses read given on that line) |
| `utflip liberty [CELL...] --vdd V --temp C [--corner tt] [--netlist extracted\|plain] --out DIR\|FILE.lib [--check]` | a Liberty library of the cells (default dfxtp_1, inv_1, buf_1, nand2_1; on the plain netlist the three gates) at one operating point from ngspice, named like the kit's (`utflip_sky130_fd_sc_hd__tt_027C_0v80.lib`): ns, pF, delays 50-50 %, slews 20-80 %, 7x7 delay tables over index points fitted to the point, min_pulse_width over the CLK transition (each point the larger width over capturing 1 and 0; from the ends and middle of a five-point pre-sweep, segments split at their log-midpoints until the table's straight lines are within 2 % of every width measured inside them, 13 points at most; a table still over 5 % there, or unjudged, stops the command with nothing written: utflip/liberty/pulseindex.py), pin capacitances, the smallest Qcrit per direction as `utflip_qcrit_min_1to0_fc`/`_0to1_fc`. Left out of every library, each named on stderr with its UNMET.md row (utflip/liberty/leftout.py), because its model misses an accuracy gate: dfxtp_1's setup and hold tables (U26), leakage (U39), dfxtp_1 on the plain netlist (U2) |
| `utflip libcheck LIB... [--report FILE.md] [--tools-only]` | every input pin's `capacitance` equal to the larger of its `rise_capacitance` and `fall_capacitance` as read back from the file (also with `--tools-only`), OpenSTA reads each library (no error, no warning), Yosys maps a design onto it, chosen from the library's cells (`tests/cases/liberty_spine.v` on a library with a flip-flop, an `ff` group; on one without, such as every plain-netlist library, the combinational `tests/cases/liberty_comb.v`; the mapped netlist passes `check -assert -mapped` with no Yosys warning and uses at least one cell, all of them the library's: a library no design maps onto fails, among them any of fewer than three gate types, which Yosys's ABC refuses: UNMET.md U43), STA's longest reg-to-reg arrival against ngspice on the mapped netlist (<= 10 %; on a library with no flip-flop there is no register, so its line says `not run` and why: no pass, counted on the last line and in the report), and every entry type written against direct ngspice at points no step of the flow saw (in each index segment 0.35 or 0.65 of the way in log, none an index point, a pre-sweep point or a sample the index choice scored; the report lists them) (<= 5 %; pin capacitance: rise, fall, and `capacitance` against the larger of ngspice's rise and fall; a point without both values, or a type a cell has tables for but no point of, fails that type); one line per check, last `libcheck libraries=<n> passed\|FAILED` (with `; <k> check(s) not run` when any was not) |
| `utflip libkit [CELL...] [--netlist extracted,plain] [--report FILE.md]` | our ngspice measurements at the kit's own index points of its tt_025C_1v80 tables (read in place, to compare only), per entry type: median and worst \|error\| per netlist (medians bounded: 10 % extracted, 25 % plain; a point without both values, or a type a kit cell has but no point of, fails that type), and per cell the median signed error; last `kit comparison netlists=<n> passed\|FAILED` |
| `utflip drivers [NETLIST.v] [--synth]` | the cells driving the data, enable, reset, scan and gate pins of the seven register kinds in a netlist mapped onto sky130_fd_sc_hd (with `--synth` a design synthesised first by Yosys, `utflip/flow/synth_aon.ys`, the kit's Liberty read in place for mapping); without a netlist, the project's always-on design `tests/cases/aon_timer.v`; one line per driver with its counts by role, last `drivers register_pins=<n> combinational=<cells>` (the glitch tables' default set) |
| `utflip glitch [CELL...] [--vdd 0.7:1.5:0.1] [--temp=-50,0,27,125,200] [--corner tt] [--netlist extracted\|plain] [--load-ff C] --out DIR [--holdout]` | `DIR/glitch_<cell>_<corner>.csv`: for each input vector the output high struck 1to0 (its nfets' drains) and the output low 0to1 (its pfets'), with the Qcrit tables' pulse at 1-100 fC (log-spaced) and at the threshold charge (the output first reaches half the supply, bisected to 1 %): width at half the supply (ps), peak (V), status; the load the register pin the cell drives in the project's design (its transistor netlist) or `--load-ff` fF; the table refined above the threshold where it bends; default cells: `utflip drivers`' combinational drivers. Without `--holdout` a table is unchecked; `--holdout` reads each table, before it is written, between its rows (linear in log Q) against direct ngspice at the geometric midpoints (<= 5 % on widths above 20 ps; a midpoint ngspice leaves unrecovered, or finds no glitch at where the table reads above 20 ps, is unjudged and misses); a strike whose midpoints miss has each missed midpoint's ngspice run made a `refine` row and the new midpoints between its rows checked again, 3 rounds at most (`holdout.MEND_ROUNDS`); a strike that still misses is left out of the file, all its rows, on a line `left out: cell=<c> vdd_V=<v> temp_C=<t> inputs=<i> direction=<d> worst_err_pct=<w> at <q> fC`; then `glitch_holdout cell=<c> points=<n> below_floor=<b> unjudged=<u> left_out=<l> mended=<m> refine_rows=<r> rounds=<k> worst_err_pct=<w> ok=yes\|no` over the strikes written; exit 1 when a strike was left out |
| `utflip report DIR [--out DIR2] [--qs-ref-nfet FC --qs-ref-pfet FC --qs-ref-l-um UM]` | `DIR/report.md` (`report_plain.md` and `report_extracted.md` when DIR holds both netlists' tables, the second with the extracted/plain Qcrit ratio of every node at 0.7, 1.0 and 1.5 V, 27 C beside Magic's capacitance on it) with plots: first the smallest Qcrit per cell, corner and supply, where the cells are `unwritable` and where `censored`; then trends against the seed paper, the seed paper's Qs gate-length fits at 0.15 and 0.18 um and, with a reference Qs, upset probabilities |

The checks can fail, and a fixed list of faults shows it: `faults/` (outside the package) holds
each fault as a patch, which `python3 faults/run.py qcrit --table CSV --cache FILE` and
`python3 faults/run.py liberty --lib LIB --cache FILE` apply to a temporary copy of the project,
run there and judge with the project's own checks on the fault's arc (faults/README.md). Qcrit:
directions swapped and Qcrit written in aC by the table writer, the strike's polarity reversed and
one keeper's length doubled in the decks. Liberty: rise and fall swapped, time values in ps under
ns, positive_unate on inv_1, inv_1's nfet length doubled, falling_edge on the flop, the keeper of
the flop's smallest 1to0 Qcrit with its length doubled, `capacitance` written as the smaller of
rise and fall. Last line `faults planted=<n> caught=<k>`.

Common flags: `--jobs N` (worker processes, one ngspice each), `--cache FILE` (SQLite run cache,
default `~/.cache/utflip/runs.sqlite`), `--resolution 0.01` (relative bisection resolution),
`--qmax 100` (fC; above it a row is `censored` with no number), `--tmax-ps 10` (maximum timestep
of strike transients, inside the strike window), `--engine` (for `qcrit`: `ngspice`, the
reference, or `solver`, the project's own; for `characterise` also `surrogate`, the default),
`--corner` (a process corner of the kit's `sky130.lib.spice`: tt, ss, ff, sf, fs, ...; an unknown
one is refused before anything runs). The probability columns need a reference Qs per drain type
at a reference gate length; Utflip has no default for it. Example only (the numbers are
placeholders, not a recommendation): `utflip report results --qs-ref-nfet 4.0 --qs-ref-pfet 3.0
--qs-ref-l-um 0.18`.

## Headline figures

The issues' targets in brackets. Figures measured at 10c5d28 or before started from each
simulator's own operating point, not from the common start state of
[docs/method.md](docs/method.md#start-state) (82ebd56 on); the full runs at e15b5d1 each ran from a
clean clone into an empty cache. The log of every measurement is
[docs/measurements.md](docs/measurements.md), the figures not met are in [UNMET.md](UNMET.md).

| figure | value | command | measured at |
|---|---|---|---|
| tt, extracted layout, full grid: surrogate holdouts, worst \|err\| per cell (<= 5 %) | 0.62 % (206 points, median 0.41 %) | `utflip characterise --out DIR --jobs 8 && utflip validate DIR` | e15b5d1 |
| tt, extracted: solver against ngspice at design, holdout and direct points, median / worst (<= 2 % / 5 %) | 0.42 % / 1.41 % (554 points); at the 81 refine points worst 0.86 % | same | e15b5d1 |
| tt, extracted: 16-step-bisection transients / ngspice transients (>= 20x); wall time on 8 cores (<= 30 min) | 24.1x (2152 against 51840); 19.4 min (`wall_s=1165`, device tables swept into an empty cache folder first) | `utflip characterise --out DIR --jobs 8` | e15b5d1 |
| tt, extracted: statuses; playback at 0.95 and 1.05 Qcrit (no row fails) | 3169 ok, 71 censored, none failed, unwritable or without a state; `playback rows=4339 failed=0` | `utflip playback DIR/qcrit_*_tt_extracted.csv` | e15b5d1 |
| ss, extracted, full grid: holdouts worst; solver median / worst; statuses; playback | 0.62 % (199); 0.42 % / 1.42 % (481), refine worst 4.23 %; 3017 ok, 152 censored, 5 no_state, 66 unwritable (six cells at 0.7 V, -50 C; dlclkp_1 works there), none failed; `playback rows=4162 failed=0` | `utflip characterise --corner ss --out DIR --jobs 8 && utflip validate DIR --corner ss && utflip playback DIR/qcrit_*_ss_extracted.csv` | e15b5d1 |
| ff, extracted, full grid: holdouts worst; solver median / worst; statuses; playback | 0.63 % (214); 0.43 % / 2.58 % (563), refine worst 37 % (UNMET.md U3); 3218 ok, 22 censored, none failed; `playback rows=4388 failed=0` | the same with `--corner ff` | e15b5d1 |
| solver CPU per Qcrit point against ngspice's (>= 100x) | 23.1 on the plain netlist (8 points, median err 0 %, worst 0.66 %); 17.2 on the extracted layout (8 points, worst err 0 %) | `python3 benchmarks/solver_vs_ngspice.py [--netlist extracted]` | 91f7c39; 68984e6 |
| CLK-to-Q against the kit's tt_025C_1v80 Liberty, median \|err\| over 14 arcs, extracted layout (<= 10 %) | 5.9 % (-0.4 to +10.3 %); 5.85 % (-0.4 to +10.3 %) in the tests, which CI runs (31 s on 2 cores) | `python3 benchmarks/clk_to_q_vs_liberty.py --jobs 2` (402 s); `python3 -m pytest -q tests/test_clk_to_q_kit.py` | b27218b, again on 10c5d28; 325b51e |
| the same on the plain netlist (<= 25 %) | 35.2 % ngspice, 35.3 % solver (not met: the plain netlists lack about 8 fF of layout capacitance per cell) | same | b27218b, again on 10c5d28 |
| Liberty spine at tt 1.8 V, 25 C and tt 0.8 V, 27 C, extracted ([docs/sample/liberty/](docs/sample/liberty/)): OpenSTA reads it; Yosys maps the design; STA arrival at the capture D against ngspice, rise / fall (<= 10 %) | no error or warning; 13 dfxtp_1, 18 inv_1, 24 nand2_1; -4.77 / -4.68 % at 1.8 V, -8.60 / -8.62 % at 0.8 V | `utflip liberty --vdd V --temp C --out DIR && utflip libcheck DIR/*.lib` | 046875e |
| Liberty entry types written, against direct ngspice at points no step of the flow saw (0.35 or 0.65 of each index segment in log, none an index, pre-sweep or scored point), worst per type, 1.8 V / 0.8 V (<= 5 %) | cell_rise 2.50 / 0.41 %, cell_fall 3.85 / 1.23 %, rise_transition 3.88 / 2.24 %, fall_transition 3.78 / 2.83 %, pin capacitance 1.56 / 0.87 % (dfxtp_1's CLK->Q within 0.66 % at 1.8 V), at 046875e; min_pulse_width high 1.20 / 1.30 %, low 0.88 / 0.01 % (tables refined by measuring, issue 39; the other types' tables unchanged), at 248aa15; dfxtp_1's setup and hold tables and all leakage are left out of every library (their models miss: UNMET.md U26, U39) | `utflip libcheck LIB --report FILE.md` ([check reports](docs/sample/liberty/)) | 046875e, 248aa15 |
| dfxtp_1's min_pulse_width at 1.0 V and 1.2 V, 27 C (where three-point tables missed by up to 9.5 %, issue 39) against an independent ngspice deck's widths at five CLK transitions between index points (<= 5 %) | +0.07, +0.16 % (1.0 V, high); +0.16, +0.71 % (1.2 V, low), -0.47 % (1.2 V, high); the tables 7 and 6 points at 1.0 V, 8 and 8 at 1.2 V | `utflip liberty dfxtp_1 --vdd V --temp 27 --out DIR`, then `python3 ../shared/cases/c-pulse-width/check.py UNMET.md DIR/*.lib` (in CI) | 248aa15 |
| the fixed faults of `faults/`, each a patch applied to a copy of the project and judged on its arc by the clean code, the clean output passing: Qcrit on CI's 1.0 V sample (directions swapped, aC for fC, strike polarity reversed, a keeper's length doubled); Liberty on the 1.8 V library (rise/fall swapped, ps under ns, positive_unate on inv_1, inv_1's nfet length doubled, falling_edge on the flop, the keeper of the smallest 1to0 Qcrit doubled, `capacitance` as the smaller of rise and fall) | `faults planted=4 caught=4` (8.25 against 4.219 fC, 4188 against 4.188 fC, censored against 4.188 fC, 7.5 against 8.062 fC; 5 %), 33 s on 2 cores; `faults planted=7 caught=7` (238.5 %, 1.04e5 %, 96.1 %, 49.9 % against 5 %; -63.1 % against 10 % on the STA path; <= 11.88 against 13.38 fC, 5 %; 12.5 % against 5 % and the definition broken), 130 s ([faults/README.md](faults/README.md)) | `python3 faults/run.py qcrit --table CSV --cache FILE`; `python3 faults/run.py liberty --lib LIB --cache FILE` | 02e796f |
| against the kit's tt_025C_1v80 tables at its own index points, median \|err\| per entry type written, extracted (<= 10 %; the rising outputs <= 20 %, the project's class bound, measured reason in `utflip/spec.py`) / plain (<= 25 %) | cell_rise 16.2 / 12.9 %, cell_fall 4.97 / 7.19 %, rise_transition 15.7 / 12.6 %, fall_transition 4.33 / 5.73 %, min_pulse_width 5.00 / - %, pin capacitance 4.89 / 21.1 % (dfxtp_1 is left out on the plain netlist, UNMET.md U2; leakage left out, U39; [docs/sample/liberty/kit_comparison.md](docs/sample/liberty/kit_comparison.md)) | `utflip libkit --report FILE.md` (244 s on 2 cores) | 046875e |
| the four-cell library's ngspice runs against a brute force (every table entry one transient, every constraint bisected to 1 ps) (>= 10x) | 0.305 at 1.8 V (3617 transients, 60 operating points; 1121 brute), 0.323 at 0.8 V (4085, 72; 1342): the 17 x 17 pre-sweeps cost more than the entries (UNMET.md U41) | `python3 benchmarks/liberty_cost.py --jobs 3` (49 min) | f160531 |
| the cells driving the registers of the project's always-on design (a wake-up timer of the seven register kinds, 66 cells after Yosys) | 46 register pins: 30 from input ports, the rest from xor2_1 (7), nor2_1 (2), xnor2_1 (2), and2_0, inv_1, mux2_1, nand2_1, o22ai_1 | `utflip drivers` | 5f414ce |
| glitch widths: halving every step (< 1 %); the tables read between their rows against direct ngspice at the geometric midpoints, widths above 20 ps (<= 5 %), before `--holdout` writes them | 0.44 % worst over 61 widths (inv_1, nand2_1, 0.7, 1.0, 1.5 V, 27 C, both directions, 3.2-100 fC, extracted, dfxtp_1's D as load; ff78f38); with `--holdout` every run exited 0 with no strike left out: at 1.0 V, 27 C inv_1 1.84 % (33 points), nand2_1 2.68 % (69), nothing mended; inv_1 over the full tt grid 4.95 % (1352 points; 15 strikes first missed next to their thresholds, mended by 17 refine rows, 3 rounds at most; 27.3 min on 2 workers; [docs/sample/glitch/](docs/sample/glitch/)); nand2_1 at 0.7 and 1.5 V, -50, 27, 200 C 4.05 % (384 points; 3 strikes mended by 3 rows in one round; 15.9 min) | `utflip glitch inv_1 nand2_1 --vdd 1.0 --temp 27 --holdout`; `utflip glitch inv_1 --holdout --jobs 2`; `utflip glitch nand2_1 --vdd 0.7,1.5 --temp=-50,27,200 --holdout --jobs 2` | ff78f38; 79d13b5 |
| timestep halving, dfxtp_1 at 1.0 V, 27 C, plain netlist (< 1 %) | at most 0.08 % ngspice, 0.07 % solver | `python3 -m pytest -q tests/test_timestep.py tests/test_solver.py -k halving` | 8573f4f |
| `.ci/run` on a clean clone, 2 cores (<= 60 min) | 50.3 min (`CI elapsed_s=3018 exit=0`) pinned to 2 cores, the machine's other cores running the test suite and then another ngspice run for its first 30 min (the sample 62 s, the Liberty library afresh 396 s, libcheck 160 s, dfxtp_1 afresh at 1.0 V and 1.2 V side by side with c-pulse-width 821 s, the kit gate 210 s, the Liberty faults 95 s, the glitch sample 78 s, the surrogate subset 349 s, the Qcrit faults 31 s, the cases 3 s, the tests 809 s in two processes: 529 and 269 passed); at a66ea03, before the 1.0 V and 1.2 V libraries, 43.7 min (`CI elapsed_s=2621`) the same way | `taskset -c 4,5 bash .ci/run` | f3ecf30 |

## More

- [docs/method.md](docs/method.md): netlist, storage nodes, stimulus and settling, start state,
  strike, timestep, outcome, search, statuses, ngspice and the cache, the solver, the surrogate.
- [docs/measurements.md](docs/measurements.md): every measurement so far, with its command.
- [UNMET.md](UNMET.md): the one list of figures not yet met and parts of the issues not built.
- [docs/full_run/](docs/full_run/): per corner (tt, ss, ff), the report and run summary of the
  full extracted-layout runs above (tables not committed).
- [docs/sample/](docs/sample/): `dfxtp_1_tt/`, dfxtp_1's table, validation rows, run summary and
  report from the full extracted tt run above; `qcrit_dfxtp_1_tt_1v0_27C.csv`, an older ngspice
  sample on the plain netlist; `liberty/`, the two Liberty libraries, their check reports and the
  comparison with the kit's tt_025C_1v80 tables; `glitch/`, inv_1's glitch-width table over the
  full tt grid, checked by `--holdout`.

Every value the issues fix is defined once, in `utflip/spec.py` (`tests/test_spec.py` holds each
as the issues write it); every pass/fail bound is one function of `utflip/gates.py`.

## CI

`.ci/run` runs with an empty HOME and installs what is missing; every step shares one run cache, so a
later step reuses an earlier one's runs. On the extracted layout it writes a fixed ngspice sample
afresh (dfxtp_1, every node and direction, 1.0 V, 27 C) and plays it back; writes a Liberty library
afresh from ngspice (`utflip liberty`: dfxtp_1, inv_1, buf_1, nand2_1 at tt 1.8 V, 25 C) and runs
`utflip libcheck` on it (each input pin's `capacitance` against the larger of its rise and fall
values, OpenSTA and Yosys, the STA path against ngspice, every entry type against direct ngspice at
points no step of the flow saw); checks it and the committed libraries against the issues'
independent references (`../shared/cases/c-liberty-afresh`, `c-setup-hold`, `c-pin-capacitance`);
writes dfxtp_1 afresh at tt 1.0 V and 1.2 V, 27 C (`utflip liberty dfxtp_1`, the two side by side)
and checks its min_pulse_width tables against `c-pulse-width`'s independent widths; runs the kit gate (`utflip libkit`, both netlists); plants the Liberty faults into it as patches to a
copy of the project (`faults/run.py liberty`); writes the glitch sample afresh (inv_1 and nand2_1 at
1.0 V, 27 C, `utflip glitch --holdout`); validates the surrogate's holdout subset (dfxtp_1, 0.7-1.5 V,
27 and 125 C); plants the four Qcrit faults into the fresh sample as patches (`faults/run.py
qcrit`); runs the issues' other cases (`c-unjudged`, `c-words`, `c-planted-patches`, and `c-plain-libcheck`:
`utflip libcheck --tools-only` passes a plain-netlist library, which holds no flip-flop, mapping the
combinational design with the path check not run, and fails a garbled copy of it); and last runs
the test command above in its own words (`UTFLIP_TEST_CACHE`/`UTFLIP_TEST_TABLE` point the tests at
those runs). It prints each step's time and, last (also on failure), `UNMET.md`.

## Code layout

- `utflip/cli.py` (the commands), `spec.py` (the issues' values), `gates.py` (pass/fail bounds),
  `errors.py`, `progress.py`
- the cell: `kit.py` (finding the kit, its corners), `netlist.py`, `roles.py` and
  `data/pin_roles.json`, `storage.py` (storage-node discovery), `cellmodel.py`, `extract.py`
  (Magic: drain areas, parasitic capacitors)
- a run: `stimulus.py`, `initial.py` (start state), `decks.py` and `decks/*.sp`, `ngspice.py`
  (libngspice), `runner.py`, `cache.py`, `measure.py`, `outcome.py` (settling and outcome rules),
  `search.py`, `engines.py`, `model.py`
- tables: `characterise.py` (process pool), `tables.py`, `surrogate.py` (design and holdout
  points, fit), `surrogate_tables.py` (the staged run)
- the solver: `devtables.py` (DC sweeps, `decks/dcsweep.sp`, `decks/dcjunction.sp`), `solver.py`
  (with its C kernel `solver_kernel.c`), `solver_engine.py`
- checks and report: `playback.py`, `report.py`,
  `answer_report.py` (the report's first sections), `validation_report.py`, `layout_report.py`,
  `probability.py` (the seed paper's Qs length fits); CLK-to-Q: `capture.py`,
  `decks/capture.sp`
- Liberty (`utflip/liberty/`): `reader.py` (the kit's, read in place to compare), `grid.py`,
  `presweep.py`, `indexpoints.py` (index ranges and points), `combinational.py`, `function.py`,
  `pincap.py`, `leakage.py`, `sequential.py`, `constraints.py`, `dfxtp.py`, `pulseindex.py` (the
  pulse-width tables' points), `seu.py` (the cells),
  `writer.py`, `readback.py`, `library.py`, `flow.py` and `pathsim.py` (OpenSTA, Yosys, the path
  in ngspice; scripts in `utflip/flow/`), `offgrid.py` (the check's unseen points, OpenSTA's
  lookup), `entries.py`, `checks.py`, `designs.py` (the design libcheck maps, chosen from the
  library's cells), `check_report.py`, `kitcompare.py` (against the kit's
  tables), `leftout.py` (what no library writes, and why); decks `decks/lib*.sp`
- glitch widths (`utflip/glitch/`): `drivers.py` (the cells that drive the registers;
  `utflip/flow/synth_aon.ys`), `deck.py` (`decks/glitch.sp`), `measure.py`, `table.py`, `holdout.py`
- `benchmarks/`: `full_table.py` (the default run from a fresh run cache: wall time, transients
  against a 16-step bisection, peak memory), `solver_vs_ngspice.py` (CPU per point of both
  engines, their errors), `clk_to_q_vs_liberty.py` (CLK-to-Q of both engines on both netlists
  against the kit's Liberty, read in place), `extracted_vs_plain.py` (dfxtp_1's Qcrit on both
  netlists, ngspice), `liberty_cost.py` (the four-cell library's ngspice runs against a brute force)
- `faults/`: the fault harness (`run.py`) and its patches (`qcrit/`, `liberty/`), outside the
  package (faults/README.md)
- `tests/` (pytest, run by `tests/shards.py` in two processes; `tests/cases/`: the tests' input files
  and `storage_nodes.json`, the expected latches of the seven cells, which
  `tests/test_storage_nodes.py` compares with `utflip/storage.py`'s discovery; `tests/fixtures/`:
  files from elsewhere), `.ci/run`

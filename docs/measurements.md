# Measured so far (every number from this project's runs)

Measurements at commit 10c5d28 and before started every transient from the simulator's own DC
operating point; from 82ebd56 on every latch starts from the complement of the bit to write
([docs/method.md, Start state](method.md#start-state)), and the full runs were repeated
([README's headline table](../README.md#headline-figures)).

How to read this log: each entry keeps the command it came from; "README entry" names the commit
that recorded it in the README (the measurement ran on that code or just before it), and "this
round" in an entry means that entry's round. Two things changed since most of these runs: the
longest write phase tried is now 20.48 us (it was 5.12 us, for one round 10.24 us), and a latch
that does not hold the written bit within it is now `unwritable`, a measured outcome; in the runs
below such searches were written `failed` ([method.md, Statuses](method.md#statuses)). The method
itself is in [method.md](method.md); figures not yet met are in [UNMET.md](../UNMET.md).

## Liberty: pulse-width tables built by measuring (issue 39, 248aa15)

At a66ea03 `utflip liberty --vdd V --temp 27` wrote three-point min_pulse_width tables (both ends
and a middle point chosen on a monotone cubic through a five-point pre-sweep and the bend's
searches) that `utflip libcheck` failed at 1.0 V (high 7.00 %) and 1.2 V (low 6.19 %), and
`../shared/cases/c-pulse-width/check.py` at all five of its points (+5.99 to +9.51 %). The cubic
through the five pre-sweep points had put its own worst error at 3.4-5.3 % for 3-5 points, where the
widths measured later between them missed by up to 12.5 % (dfxtp_1, 1.0 V, the high pulse): the
width is flat at fast CLK transitions, curves upward, and bends onto the ramp bound, and five points
over the 150x range do not show where. The tables are now built by measuring (pulseindex.refine:
segments split at their log-midpoints until every width measured inside is within 2 %), each width
the larger over capturing 1 and 0 with the smaller one tried once at the larger's width
(constraints.pulse_width) instead of searched. Measured with the code of 248aa15:
- the case at 1.0 V and 1.2 V (`utflip liberty dfxtp_1 --vdd V --temp 27 --jobs 2`, an empty cache,
  pinned to 2 cores: 9.1 min at 1.0 V and 8.3 min at 1.2 V, each with its Qcrit minima): +0.07,
  +0.16 % (1.0 V high), +0.16, +0.71 % (1.2 V low), -0.47 % (1.2 V high); tables of 7 and 6 points
  at 1.0 V, 8 and 8 at 1.2 V;
- `utflip libcheck` on the four-cell libraries at 1.8 V and 0.8 V (docs/sample/liberty/): pulse
  width high 1.20 / 1.30 %, low 0.88 / 0.01 % at points no step saw (6, 5, 4 and 2 points); every
  other table of those libraries is the same as at 046875e, byte for byte;
- at 1.0 V and 1.2 V with an intermediate version of the refinement (three points from the model
  first, then the same splitting): `utflip libcheck` passed both four-cell libraries, the pulse
  widths within 1.42 / 0.79 % (1.0 V) and 1.59 / 1.62 % (1.2 V), every other type within 3.02 %,
  STA -7.71 / -7.52 % and -7.13 / -6.92 %.

## Liberty: left-out entries, unseen check points, the flop's 9 x 9 pre-sweep (046875e)

Both libraries written again (`utflip liberty --vdd V --temp C --out DIR --jobs 2`) without what
utflip/liberty/leftout.py leaves out (dfxtp_1's setup and hold tables, UNMET.md U26; every cell's
leakage, U39), dfxtp_1's CLK->Q index points chosen on a 9 x 9 pre-sweep: the tables chosen on the
earlier 17 x 17 one were within 0.35 % (1.8 V) and 0.27 % (0.8 V) of direct ngspice at unseen
points, and its 289 runs took 690 s of the 870 s the four-cell library took from an empty cache on
2 cores; with the 9 x 9 one, within 0.66 % at 1.8 V. `utflip libcheck LIB --report FILE.md --jobs
2` now checks at points no step of the flow saw (the midpoints of the entries below were in part
pre-sweep points, issue 32): worst per type at 1.8 V / 0.8 V cell_rise 2.50 / 0.41 %, cell_fall
3.85 / 1.23 %, rise_transition 3.88 / 2.24 %, fall_transition 3.78 / 2.83 %, min_pulse_width high
1.62 / 2.45 %, low 4.01 / 0.04 %, pin capacitance 1.56 / 0.87 %; STA arrival -4.77 / -4.68 % and
-8.60 / -8.62 %. `utflip libkit --jobs 2` (the types written, both netlists): passes, 244 s on 2
cores ([kit_comparison.md](sample/liberty/kit_comparison.md)).

## Liberty spine (issue 13)

`utflip liberty --vdd V --temp C --out DIR` on the extracted layout, then `utflip libcheck LIB
--report FILE.md` (libraries and reports in [docs/sample/liberty/](sample/liberty/)):

- tt 1.8 V, 25 C: written in 30.5 min on 2 workers (input transitions 0.004-1.68 ns). OpenSTA
  reads it with no error or warning; Yosys maps `tests/cases/liberty_spine.v` onto 13 dfxtp_1,
  18 inv_1, 24 nand2_1; STA's arrival at the capture D -4.79 % (rise) and -4.53 % (fall) against
  ngspice on the mapped netlist. Entry types against direct ngspice at every off-grid midpoint:
  cell_rise 3.94 %, cell_fall 8.02 %, rise_transition 4.08 %, fall_transition 4.72 %, setup
  166 % / 95.8 %, hold 48.4 % / 26.1 %, min_pulse_width 25.4 % / 15.5 %, pin capacitance 1.12 %,
  leakage 0.42 %.
- tt 0.8 V, 27 C: written in 40 min on 3 workers beside the full runs (input transitions
  0.093-213 ns). OpenSTA, Yosys as at 1.8 V; STA arrival -7.88 % / -8.05 %. Entry types: cell_rise
  5.29 %, cell_fall 6.36 %, rise_transition 11.2 %, fall_transition 10.7 % (inv_1 at 31-112 ns
  inputs), pin capacitance 1.13 %, leakage 0.06 %. Constraints first: setup 217 % / 17.7 %, hold
  209 % / 30.4 %, min_pulse_width 41.7 % / 52.7 %, with hold_rise +2.44 ns at CLK 0.093 ns, D
  0.64 ns where every neighbour gave about -0.8 ns: a sweep of the hold offset there at the
  library's phase (18.1 ns, the first at which Q settles) failed below +2.44 ns, and at 34.1 ns
  (the reference delay 25.24 ns against 24.92 ns, then within 0.1 % at 66, 130, 258 ns) gave
  -1.20 ns: D's old value, set 1.5 phases before the edge, had not settled in the master. With the
  phase doubled until the reference delay moves less than 0.5 %: setup 792 % / 15.4 %, hold
  43.8 % / 25.8 %, min_pulse_width 41.7 % / 53.6 %, each worst at the midpoint CLK 11.7 ns between
  the index points 0.64 and 213 ns (3 points over a 2300x range). The 1.8 V library is the same
  with converged phases, to the last digit.

## Full runs on the extracted layout

### tt, ss and ff, the outcome rule for slow states (e15b5d1)

The same as the next entry, with one rule more ([method.md, Outcome](method.md)): a latch still
unsettled after a strike's last window whose storage nodes both lie on one side of mid-supply is
decided by the register's output. Each corner run with `utflip characterise [--corner C] --jobs N
--out DIR` from a clean clone into a fresh run cache and an empty cache folder (Magic's extractions
and the device tables made first), then `utflip validate DIR --corner C`, `utflip playback
DIR/qcrit_*_C_extracted.csv` on the run's own cache and `utflip report DIR` (reports in
[docs/full_run/](full_run/)). Every run exits 0: no search `failed`.

- **tt** (8 workers, idle machine): `ngspice_transients=2152 brute_force_transients=51840
  wall_s=1165` (19.4 min with the device tables swept first; 24.1x). Statuses: 3169 ok, 71
  censored. Holdouts (206): median 0.41 %, worst 0.62 % (dfrtp_2 a_543_47# 1to0, 1.2 V, 27 C).
  Solver at design, holdout and direct points (554): median 0.42 %, worst 1.41 % (dfrtp_2
  a_1270_413# 0to1, 1.5 V, 200 C); at the 81 refine points median 0.80 %, worst 0.86 %: the same
  81 points, per cell, V and T, as in the next entry. Playback of the seven tables: `playback
  rows=4339 failed=0` (2 workers beside the other runs, 90 min).
- **ss** (4 workers beside the ff run, a playback and the Liberty runs): `ngspice_transients=3061
  wall_s=4033` (16.9x). Statuses: 3017 ok, 152 censored, 5 no_state, 66 unwritable (dfrtp_2,
  dfxtp_1, dfxtp_4, dlxbn_1, edfxtp_1, sdfxtp_1 at 0.7 V, -50 C; dlclkp_1 works there), none
  failed. Holdouts (199): median 0.42 %, worst 0.62 %. Solver at design, holdout and direct points
  (481): median 0.42 %, worst 1.42 %; at the 293 refine points median 0.82 %, worst 4.23 %
  (dfxtp_1 a_1059_315# 1to0, 1.1 V, -50 C: 80.6 fC ngspice, 84.0 fC solver). Playback of the
  seven tables: `playback rows=4162 failed=0` (dfrtp_2 a_1283_21# 1to0 at 0.9 V, -50 C among them,
  which failed at 82ebd56; run again on the same cache as ff's).
- **ff** (4 workers beside the ss run and the others): `ngspice_transients=2290 wall_s=3726`
  (22.6x). Statuses: 3218 ok, 22 censored. Holdouts (214): median 0.42 %, worst 0.63 % (dfrtp_2
  a_1270_413# 0to1, 0.8 V, 125 C; 2.62 % in the next entry). Solver at design, holdout and direct
  points (563): median 0.43 %, worst 2.58 % (dfxtp_4 a_1062_300# 1to0, 0.7 V, -50 C). At the 66
  refine points (59 with a solver value) median 0.85 %, 7 above 5 %, worst 37 % (dlxbn_1
  a_716_21# 1to0, 0.7 V, 0 C: 19.35 fC ngspice, 26.56 fC solver); all seven are 1to0 strikes on
  keeper storage nodes at 0.7-0.8 V next to censored regions, as in the next entry (UNMET.md U3).
  Playback of the seven tables: `playback rows=4388 failed=0` (4 workers beside the ss playback;
  a parent process lost its workers' results midway when the code under it was replaced, and the
  playback was run again on the same cache).

### tt, ss and ff with the common start state and 20.48 us phases (82ebd56)

Run with `python3 benchmarks/full_table.py [--corner C] --jobs N --out DIR` (a fresh run cache each),
then `utflip validate DIR --corner C`, `utflip playback DIR/qcrit_*_C_extracted.csv` on the run's own
cache, and `utflip report DIR` (reports in [docs/full_run/](full_run/)).

- **tt** (8 workers, idle machine, device tables already swept): `netlist=extracted corner=tt
  wall_s=1406 ngspice_transients=2152 brute_force_transients=51840` (23.4 min; 24.1x fewer
  transients than a 16-step bisection of every point). An earlier run of the same code beside
  other jobs, sweeping the tt device tables first: `wall_s=1873` (533 s of sweeps), the same
  transients and tables. Statuses: 3169 ok, 71 censored; none failed, unwritable or without a
  state (the 30 searches at 0.7 V, -50 C that failed with 5.12 us phases are all measured now).
  Holdouts (206): median 0.41 %, worst 0.62 % (dfrtp_2 a_543_47# 1to0, 1.2 V, 27 C). Solver
  against ngspice at design, holdout and direct points (554): median 0.42 %, worst 1.41 %
  (dfrtp_2 a_1270_413# 0to1, 1.5 V, 200 C). Playback of the seven tables: `playback rows=4339
  failed=0` (3 workers beside other runs, 1.7 h).
  **Where the refine points are** (81, against 243 before the start state and 135 on the plain
  netlist): every one is a point where the solver found a Qcrit next to a point where it found
  none (the edge of a censored region, 0.7-1.0 V); the solver is within 0.86 % of ngspice at all
  81 (median 0.80 %), so none is there because the solver is off. Per cell: dfrtp_2 12 (0.7 V
  125 C x2, 0.8 V at -50, 0, 27 x2 and 125 C x2, 0.9 V at 0 and 27 C, 1.0 V at -50 and 0 C);
  dfxtp_1, edfxtp_1 and sdfxtp_1 14 each (0.7 V 125 C x2, 0.8 V 27 C, 0.8 V 125 C x2, 0.9 V 0 C
  x2, 0.9 V 27 C x2, 0.9 V 125 C, 1.0 V -50 C x2, 1.0 V 0 C x2); dfxtp_4 13; dlclkp_1 and
  dlxbn_1 7 each.
- **ss** (6 workers beside other runs, sweeping the ss device tables first): `wall_s=3398
  ngspice_transients=3058` (17.0x). Statuses: 3017 ok, 152 censored, 5 no_state, 66
  `unwritable`, none failed: at 0.7 V, -50 C six cells (dfrtp_2, dfxtp_1, dfxtp_4, dlxbn_1,
  edfxtp_1, sdfxtp_1) do not hold the written bit with 20.48 us phases, confirmed by ngspice
  (dfxtp_1: "output q at 0.700 V, not the written 0"; its slave latch sits at a_1059_315# 0.000 V,
  a_891_413# 0.692 V); dlclkp_1 works there. The 77 searches at -50 C that did not settle with
  5.12 us phases are all measured now. Holdouts (199): median 0.42 %, worst 0.62 % (edfxtp_1
  a_1717_47# 1to0, 1.2 V, 27 C). Solver at design, holdout and direct points (481): median
  0.42 %, worst 1.42 % (dfxtp_1 a_1059_315# 0to1, 0.7 V, 200 C); at the 285 refine points worst
  4.22 %. Playback: one search failed, dfrtp_2 a_1283_21# 1to0, 0.9 V, -50 C (17.1 fC in
  ngspice against 12.6 fC in the solver; the slow state the entry above decides by the output; now
  11.31 fC against 11.0 fC, and its playback passes)
- **ff** (5 workers beside other runs, sweeping the ff device tables first): `wall_s=3178
  ngspice_transients=2305` (22.5x). Statuses: 3218 ok, 22 censored, none failed. Holdouts (214):
  median 0.42 %, worst 2.62 % (dfxtp_4 a_1062_300# 1to0, 0.8 V, -50 C). Solver at design,
  holdout and direct points (563): median 0.43 %, worst 3.60 % (dfxtp_4 a_1062_300# 1to0, 0.7 V,
  -50 C); the 102-106 % of the design points at 0.7 V, -50 C before the start state are gone
  (dfxtp_1 a_891_413# 1to0: 2.53 fC in both engines). At the 59 refine points worst 38 % (7 above
  5 %): 1to0 strikes on keeper storage nodes at 0.7-0.8 V next to censored regions, where Qcrit
  rises steeply (dlxbn_1 a_716_21# 1to0 at 0.7 V: 10.9 fC at 27 C, 20.2 fC at 0 C, censored at
  -50 C; the solver gives 28.0 fC at 0 C); the table takes ngspice's value there (UNMET.md U3).
  Not played back; run again above.

### tt before the start state (README entry 68984e6)

**Full grid, all seven cells, tt, on the extracted layout** (`python benchmarks/full_table.py
--jobs 8`, the default run, fresh run cache and a fresh cache folder, so the device tables of the
extracted layout were swept too): `netlist=extracted corner=tt wall_s=529
ngspice_transients=3525 brute_force_transients=51840` (8.8 min with 3 min of sweeps; the issue
asks 30 min), **14.7x** fewer transients than a 16-step bisection of every point (the issue asks
20x: not met, UNMET.md; ngspice refined 243 points where the solver's fit was off, against 135
on the plain netlist). **Holdouts** (207 points): median 0.41 %, worst 2.62 % (edfxtp_1
a_1591_413# 1to0, 0.8 V, -50 C), every cell within 5 %. **Solver against ngspice on the
extracted layout** at design, holdout and direct points (518): median 0.42 %, worst 2.23 %, every
cell within the issue's 2 % and 5 %; at the 227 refine points median 0.81 %, 12 above 5 %, worst
16x (dfrtp_2 a_1108_47# 0to1, 0.8 V, -50 C, where the two engines settle into different states;
the table takes ngspice's value). 3135 searches `ok`, 70 `censored`, 5 `no_state`, 30 `failed`
(below). Sources: 826 ngspice, 2378 surrogate, 36 solver.
**Playback** of the seven extracted tables in ngspice on the extracted layout: `playback
rows=4289 failed=0` (9 min on 8 workers, beside other runs).
`docs/sample/dfxtp_1_tt/` holds dfxtp_1's table from this run with its validation rows, the run
summary and the report.

As the README put it then: the main job (`pip install -e . && utflip characterise --out results`,
about 9 minutes on 8 cores on a fresh machine, 3 of them the device tables' sweeps) exits 1 only
when a search `failed` (a run that ngspice aborted, or a latch that never settled). On the
default grid 30 do: at 0.7 V, -50 C the slave latches of dfxtp_1, dfxtp_4, dfrtp_2 and sdfxtp_1
on the extracted layout settle later than 3/4 of the longest write phase tried, 5.12 us
(dfxtp_1: 4.13 us after the hold edge), so these points are not measured (UNMET.md). A stack
node that sits at the same level for both stored bits has no high or low state to strike in that
direction: its search is `no_state`, with both levels in its message, counted and reported but
not a failure (5 searches on the default grid; on the plain netlist 7, at 0.7-0.8 V, -50 C, and
the plain run exits 0).

### ss before the start state (README entry 3569818)

**ss on the extracted layout** (`--corner ss`, beside CI runs): `wall_s=937
ngspice_transients=5059` (10.2x); holdouts worst 1.41 % (199 points); solver at design, holdout
and direct points median 0.42 %, worst 1.42 % (483); 2989 ok, 158 censored, 16 no_state, 77
failed (latches not settled within 5.12 us phases at -50 C). Its playback and the ff run are not
done yet (UNMET.md).

## Full runs on the plain netlist (before the extracted layout became the default)

### tt (README entries 54e57d9, playback 9778bc3)

**Full grid, all seven cells, tt** (`python benchmarks/full_table.py`, the default run, 8
workers, fresh run cache, device tables already swept): 3240 grid searches; ngspice searched 715
points (360 design, 135 refine, 216 holdout, 4 direct), the rest is surrogate (solver x
correction, 2496) or, where the solver found no upset up to 100 fC, `censored` by the solver.
**Holdout error** (209 points with a Qcrit from both): median 0.41 %, worst per cell 0.43-1.42 %
(worst: edfxtp_1 a_1150_159# 0to1, 0.9 V, -50 C): within the issue's 5 %. **Cost**: 5.7 min wall
(`wall_s=341`; the issue asks 30 min) and 2575 ngspice transients against 51840 for a 16-step
bisection of every point (20.1x; the issue asks 20x). 3169 searches `ok`, 64 `censored`, 7
`no_state`: each a stack node that sits at the same level for both stored bits at 0.7-0.8 V,
-50 C (no high or low state to strike in that direction; the run wrote them as failed, and the
default run on the plain netlist again from its run cache, with the no_state status, ends
`searches censored=64 no_state=7 ok=3169`, exit 0).
**Playback** of the seven tables in ngspice, each row at its own write phase: `playback
rows=4332 failed=0` in 5.2 min on 8 workers (0.95 Qcrit never upsets, 1.05 Qcrit always does,
surrogate rows included).
`docs/sample/dfxtp_1_tt/` held dfxtp_1's table from this run with its validation rows, the run
summary and the report (since 3086d25 it holds the extracted tt run's, above);
`docs/sample/qcrit_dfxtp_1_tt_1v0_27C.csv` is the CI's ngspice sample (plain netlist);
`docs/full_run/` holds the report of the whole run over tt, ss, ff, sf and fs (searches without a
Qcrit, solver error histograms and holdout errors per cell and corner, run cost, the seed paper's
trends) with the run summaries, not the tables.

### ss and ff (README entry 54e57d9)

**Process corners ss and ff**, the same grid and cells (`utflip characterise --corner ss|ff`, 8
workers): **ss**: holdout error median 0.42 %, worst per cell 0.58-1.40 % (200 points); solver
median 0.43 %, worst 4.26 % over design, holdout and direct points (494); 6.7 min, 4590 ngspice
transients (11.3x: the solver is off at more points near the censored regions of 0.7-0.9 V, 383
refine points, 11 of them by more than 5 %, worst 41 %: edfxtp_1 a_791_264# 0to1, 0.7 V, 27 C,
4.8 against 8.2 fC; the table takes ngspice's value there); 3049 ok, 134 censored, 57 without a
state or a Qcrit (48 `failed`, 9 `no_state`, as the statuses now read; the run wrote all 57 as
failed): at 0.7 V, -50 C the five flip-flops do not take the written bit at all, even with
5.12 us phases (48 searches; dfxtp_1: "output q at 0.000 V, not the written 1", in ngspice and
the solver alike), while dlxbn_1 and dlclkp_1 do; and 9 stack nodes sit at the same level for
both bits. ("As the statuses now read" meant the statuses of 54e57d9; since this round's
`unwritable`, the 48 would read `unwritable`.)
**ff**: holdout median 0.42 %, worst per cell 0.61-1.63 % (214 points); solver median 0.43 %,
worst 4.25 % (551); 5.2 min, 2783 transients (18.6x); 3215 ok, 25 censored, none failed.
**Playback** of both corners' tables in ngspice: ss `playback rows=4192 failed=0`, ff `playback
rows=4372 failed=0` (5 min each; before the settle rule of this round one ss row, sdfxtp_1
a_1349_413# 0to1 at 0.7 V, 27 C, upset at 0.95 Qcrit: 21.4 fC from a 20 ns phase where the
long-hold state gives 1.2 fC).

### sf and fs (README entry 5d6fa77)

**Process corners sf and fs** (6 workers, while other jobs ran): **sf**: holdout median 0.42 %,
worst per cell 0.57-1.63 % (185 points); solver median 0.43 %, worst 3.32 % over design, holdout
and direct points (466), at refine points (404) up to 19x off at 0.7 V, 0 C, where the two
engines settle into different states (dfrtp_2 a_1108_47# 0to1: 2.15 fC ngspice, 41.3 fC solver;
the table takes ngspice's value); 12.6 min, 4335 transients (12.0x); 2900 ok, 251 censored, 89
without a Qcrit (84 `failed`, 5 `no_state` as the statuses now read): at -50 C six cells at 0.7 V
and dfrtp_2, edfxtp_1, sdfxtp_1 at 0.8 V do not settle within 5.12 us phases (dfxtp_1 at 0.7 V:
"output q at 0.699 V, not the written 0"; dfrtp_2 at 0.8 V settles 5.6 us after the hold edge),
5 stack nodes have no state to strike. **fs**: holdout median 0.41 %, worst 0.43-0.63 % per cell
(209 points); solver median 0.42 %, worst 4.64 % (548), 4.69 % at refine points; 11.1 min, 2495
transients (20.8x); 3176 ok, 57 censored, 7 `no_state` (stack nodes with no state to strike; the
run wrote them as failed).
**Playback**: sf `playback rows=3907 failed=0`, fs `playback rows=4338 failed=0` (12 min each on
6 workers).

### What changed the tables in the settle-rule round (README entry 54e57d9)

**What changed the tables in this round** (each measured in both engines): the struck state must
no longer depend on the write-phase length (see [method.md, Stimulus and
settling](method.md#stimulus-and-settling): at 0.7 V, ss, 27 C dfxtp_1 a_891_413# 0to1 went from
22.6 fC to 1.20 fC); a latch still balanced after four post-strike windows gets 16 and 64 phases
(14 of 15 searches at 0.7 V, -50 C that had failed in both engines are measured, the engines
within 2.8 %); a storage node beyond a rail counts as on it. Points failed on the tt grid: 25
before, 7 now.

The settle rule's case in full: at 0.7 V, ss, 27 C dfxtp_1's a_891_413# 0to1 had Qcrit 22.6 fC
after 20 ns phases (its stack node a_975_413# still at the supply, the master's a_466_413# 42 mV
above it), none up to 100 fC after 40 ns, 69 fC after 80 ns, and 1.20 fC from 320 ns on, the
phase the rule takes (`tests/test_settle.py`). At 0.7 V the hvt PMOS devices are slow: phases of
80-160 ns at 27 C, up to microseconds at -50 C.

### Why the run got faster (README entry 59a2cae)

**Why the run got faster (17 to 6 min):** the solver's -50 C error on PMOS stack nodes is gone
(the solver takes both terminal currents from the sweeps, the channel conductance at equal drain
and source from its own definition, and sweeps converge to abstol 1e-18 A), so far fewer points
need ngspice refinement (135 against 253); and every process now runs one BLAS/OpenMP thread
(`utflip/__init__.py`): multi-threaded OpenBLAS in each of 8 workers made one solver search at
0.7 V, -50 C take 32 s of wall time instead of 0.9 s. ngspice workers run one task each
(circuit loads grow slower with every load in one process: 11, 26, 53, 84 s for four cells in
turn).

### Censored regions (README entry 54e57d9, plain netlist)

At 0.7-0.8 V several 0to1 strikes and the 1to0 strikes of a_1059_315#/a_634_159# are `censored`
(no upset up to 100 fC: the hvt PMOS keepers lose every race); at the edge of such a region
Qcrit rises steeply (dfxtp_1 a_1059_315# 1to0 at 27 C: 19 fC at 0.8 V, 8.4 fC at 0.9 V, censored
at 0.7 V).

## The solver against ngspice

### On the extracted layout (README entry 68984e6)

**The solver on the extracted layout** (`--engine solver --netlist extracted`): Magic's
parasitic capacitors as linear capacitors between their nets, and each device's own junctions as
the difference of its AD/AS/PD/PS from a reference-geometry table, linear in area and perimeter
(`decks/dcjunction.sp` gives junction capacitance and diode current per um2 and um; 137 distinct
geometries in the seven cells would need 685 sweeps at tt, about 18 min on 8 cores; the
reference tables and unit decks take 100, 3 min). On 17 dfxtp_1 points over 0.7-1.5 V and
-50-125 C at 0.1 % resolution: median 0.00 %, worst 0.09 % against ngspice on the extracted
layout (plain netlist on the same points: 0.06 %, 0.37 %).
`benchmarks/solver_vs_ngspice.py --netlist extracted`: `speedup=17.2 median_err_pct=0
worst_err_pct=0 points=8`. With the plain netlist's default junctions BSIM4 gives every junction
a 1e-14 A saturation current at any temperature; the extracted geometry gives tens to thousands
of times less, so a stack node can hold less charge on the layout (dfxtp_1 a_975_413# 0to1 at
1.5 V, -50 C: 26.95 fC extracted, 41.5 fC plain).

### On the full tt run's points, plain netlist (README entry 54e57d9)

**Solver against ngspice** on the full tt run's ngspice points: median 0.42 % (about the ngspice
bracket's quantisation), worst 4.28 % over design, holdout and direct points (553; edfxtp_1
a_1150_159# 0to1, 0.7 V, -50 C), every cell within the issue's 5 %; at the refine points (117,
chosen because the solver is off there) median 0.80 %, worst 6.05 % (sdfxtp_1 a_1092_183# 1to0,
0.8 V, 0 C, 94 against 100 fC at the edge of a censored region). The solver was 16-24 % off at
-50 C on PMOS stack nodes before (dfxtp_1 a_975_413# 0to1, 1.5 V: 48.9 fC against 41.6; now 41.25
against 41.75).

### Speed (README entry 54e57d9; UNMET.md U1: 23.1 at 91f7c39)

**Solver against ngspice**, `benchmarks/solver_vs_ngspice.py` (8 points, dfxtp_1, dlxbn_1,
dfrtp_2, 0.7-1.5 V, -50-125 C, plain netlist): median error 0 %, worst 0.66 %; CPU per point
0.16 s against 3.7 s for ngspice, speedup 23 (the issue's target is 100, not met; 18 with the
kernel at -O2). The solver's time goes to its C kernel's tricubic table interpolation (a quarter
of its profile) and to the settle probes (about half of a point's CPU when a search starts
without a hint).

### Strike timing at -50 C (README entry 9fc6b31)

**Strike timing matters at -50 C**: floating stack nodes drift for microseconds after the hold
edge. When the strike came twice each engine's measured settling time after the edge, the two
engines struck such nodes at different voltages and disagreed by up to 88 % (dlclkp_1 a_651_47#
1to0, 0.7 V, -50 C); struck one whole phase after the edge they agree within 1.5 % on the points
rechecked.

### Start state (this round, after 10c5d28)

At ff, 0.7 V, -50 C the two engines' own operating points held different
bits: the solver took dfxtp_1's bit 1 as settled after a 5 ns phase and struck the stack node
a_1017_47# at 0.0 V, where ngspice wrote the bit in 551 ns and struck it at 0.36 V after 1.28 us
phases: Qcrit of a_891_413# 1to0 5.16 fC (solver) against 2.55 fC (ngspice), 102 % apart. With the
common start state both engines settle at 1.28 us (write done 578-580 ns after the hold edge) and
give 2.53 fC each ([method.md, Start state](method.md#start-state)).

## CLK-to-Q against the kit's Liberty (README entry 54e57d9; UNMET.md U2 at b27218b)

**CLK-to-Q** (`tests/test_capture.py`): dfxtp_1 at 1.0 and 1.8 V, 27 C, solver within 0.4 % of
ngspice. Against the kit's tt_025C_1v80 Liberty (`benchmarks/clk_to_q_vs_liberty.py`, 1.8 V,
25 C, 14 arcs of the seven cells, the Liberty read in place): ngspice on the extracted layout
(Magic's AD/AS/PD/PS and parasitic capacitors, `ngspice_ext`) median |error| 5.9 % (-0.4 to
+10.3 %); ngspice and the solver on the plain netlist, the tables' netlist (then), 35 % faster
(27-47 %): the plain netlists carry about 8 fF of layout capacitance less per cell (dfxtp_1:
8.3 fF, most on the internal clock nets). So the decks and models reproduce the kit's timing once
the layout is in, and the plain-netlist Qcrit tables leave out the layout's capacitance on the
struck nets.

This round (on 10c5d28 with the benchmark's new pool): `python3 benchmarks/clk_to_q_vs_liberty.py
--jobs 2` now runs each ngspice circuit in a fresh worker process and finished in 402 s (276 s of
it sweeping device tables and Magic extractions into an empty cache, on a loaded machine),
reproducing median |error| 5.9 % on the extracted layout (-0.4 to +10.3 %), 35.2 % on the plain
netlist, solver 35.3 %; before, one process loaded every circuit in turn and was still loading
after 40 min.

## Extracted layout against the plain netlist (README entries 54e57d9, 465b017)

**Qcrit on the extracted layout** (`utflip qcrit --netlist extracted`, ngspice;
`benchmarks/extracted_vs_plain.py`, every struck net and direction of dfxtp_1, 27 C, tt): the
layout's device areas and parasitic capacitors raise Qcrit by a median 1.60x at 0.7 V
(1.47-1.80x, 10 points), 1.37x at 1.0 V (1.13-1.58x, 12) and 1.16x at 1.5 V (1.07-1.32x, 12);
NMOS-drain (1to0) strikes gain the most (a_891_413# 1to0 at 1.0 V: 2.78 fC plain, 4.22 fC
extracted; areas alone 3.16, capacitors alone 3.88). The tables, on the kit's plain netlists as
issue 2 asks (then: the default is the extracted layout since 9579ca6), are conservative by that
much. Tables on the extracted layout (`utflip characterise dfxtp_1 --engine ngspice --netlist
extracted --vdd 0.7,1.0,1.5 --temp 27`, then the same on the plain netlist and `utflip report`):
the report's layout section gives the same 1.07-1.80x over 34 searches, and shows that the stack
nodes, with almost no wiring (a_1017_47#: 0.01 fF of Magic's capacitance), gain as much as the
storage nodes (1.0-1.2 fF): the devices' own junction areas, which the plain netlists lack, carry
most of the change. Playback of that table passes (`playback rows=46 failed=0`), and the four
planted faults are caught on its 1.0 V rows as on the plain sample (`faults planted=4 caught=4`,
each clean run passing: swapped directions 48.9 % off, aC 99.9 % off, reversed polarity
censored, the keeper X14 of a_466_413# with L doubled 7.0 % off).

## Timestep (README entries 8573f4f, b6a168d; plain netlist)

**Timestep**: halving moves dfxtp_1's Qcrit at 1.0 V, 27 C by at most 0.08 % in ngspice and
0.07 % in the solver (`tests/test_timestep.py` and `tests/test_solver.py`, searched at 0.1 %
resolution). Before the strike window of at most `--tmax-ps` steps (and at most a 400th of a
write phase elsewhere) a transient at 0.7 V, -50 C took minutes; a search there now takes about
20 s.

## CI time (`.ci/run`)

- **CI** (`.ci/run` on a fresh clone pinned to 2 cores with `taskset`, empty cache folder; README
  entry 29ba413, plain netlist): 7.5 to 10.5 minutes in three runs (sample and playback under a
  minute, 141-142 tests 4.5 to 7 minutes, surrogate subset with its device tables 2.5 minutes:
  holdout worst 0.63 %, solver worst 1.42 %; faults 4 of 4 caught, seconds). Later README
  entries summed it as "on 2 cores it took 8 to 10 minutes before the extracted layout and the
  new tests".
- **On the extracted layout, 8 cores** (README entry 3276c30, CI on 3086d25): beside a full ss
  run, it took 12.7 minutes (`playback rows=16 failed=0`, 320 tests, surrogate subset holdouts
  worst 0.60 %, solver worst 1.42 % over 94 points, `faults planted=4 caught=4`).
- **On the extracted layout, 2 cores** (issue 17's measurement, at 10c5d28: `taskset -c 0,1
  bash .ci/run`): 30.3 min.
- **With the Liberty spine, 2 cores** (`taskset -c 0,1 bash .ci/run` on a fresh clone, empty HOME):
  at 69834e7 63.1 min, green (sample and playback 1.5 min; the Liberty tool checks 8.5 min; 440
  tests passed and 2 strict xfails in 44.8 min, the slowest the timestep halving 308 s, the
  solver's extracted-device test 226 s, a solver-vs-ngspice search 209 s, inv_1's leakage 131 s;
  surrogate subset 8 min: holdouts worst 0.60 %, solver worst 0.86 %; faults 4 of 4), partly beside
  another CI run and other jobs on its cores; at da77b31 (both libraries' tool checks side by side,
  inv_1's leakage in a fresh worker) alone on the machine: 52.6 min, green (Liberty tool checks 9.1 min, 440 tests passed and 2 strict xfails in 35.7 min, surrogate subset 5.8 min) (tests 35.7 min).

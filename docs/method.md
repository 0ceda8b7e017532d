# How Utflip measures a Qcrit and fills a table

The method behind `utflip qcrit` and `utflip characterise`: what is simulated, how a latch is
written and struck, how an outcome and a Qcrit are decided, and how the table solver and the
surrogate fill a table. The measurements quoted here come from this project's runs; the full log
is in [measurements.md](measurements.md), the figures not yet met in [UNMET.md](../UNMET.md).

Every value the issues fix (grid, pulse, glitch rule, resolution, Q_max, model range, bounds,
playback factors, targets, fault tolerance, CI limit, the write phases) is defined once, in
`utflip/spec.py`; `tests/test_spec.py` holds each as the issues write it, and every bound that
decides pass or fail is one function of `utflip/gates.py` with tests just inside and just past
its limit.

## Netlist

Two netlists, chosen by `--netlist` on every command (both engines simulate either):

- **plain**: the cell's subcircuit in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice`,
  flattened into the deck, bodies on the rails (VPB on VPWR, VNB on VGND). It carries W and L
  only: no junction areas (BSIM4's default junctions) and no wiring capacitance.
- **extracted** (the default): the same devices, each with its own AD/AS/PD/PS, and Magic's
  parasitic capacitors (area, fringe, sidewall coupling; no resistance), from Magic's extraction
  of the kit's `.mag` layout, read where it lies in the kit and run into the cache folder. Each
  extracted device is matched to the netlist's by model, W, L, gate net and its {drain, source}
  net pair; net names agree with the netlist's, so storage nodes are found on the same nets.
  Magic's sky130A rules hold no diffusion-junction capacitance (only poly, local interconnect and
  metal), so the capacitors add to the devices' junctions without counting them twice.

The tables' `drain_area_um2` comes from Magic's device-only extraction of the same layout, for
both netlists; `node_cap_fF` (extracted tables only) is Magic's capacitance on the struck net.
Every output pin carries a 2 fF load (about two inverter inputs).

Temperatures below -40 C or above 125 C (the grid's -50 C and 200 C) extrapolate the sky130
models; such rows carry `extrapolated=true`.

Why the layout matters (measured, [measurements.md](measurements.md)): with the plain netlist's
default junctions BSIM4 gives every junction a 1e-14 A saturation current at any temperature; the
extracted geometry gives tens to thousands of times less, and the devices' own junction areas
carry most of the change in Qcrit between the two netlists.

## Storage nodes

Found from the netlist (`utflip/storage.py`): switch-level constant propagation for each
clock/gate level, the gate-to-channel-connected-component graph, its strongly connected
components are the feedback loops. Struck points are the non-rail diffusions of the transistors
on paths from a storage node to a rail (stack nodes included). `tests/cases/storage_nodes.json`
holds the expected sets for all seven cells (storage-node pairs, hold levels, struck nets with their
nfets and pfets), each latch with a note naming the devices of the kit's `.subckt` text it rests on
(clock inverters, the transmission gates or clocked inverters off at the hold level, the output
stages left out); every device listed there has the net it is listed under on its drain or source
in that text. `tests/test_storage_nodes.py` compares the discovery with them (the file came in with
the first `utflip/storage.py`; how its sets were first produced is not recorded). `utflip nodes
CELL` prints the discovery's sets.

## Stimulus and settling

Pin roles come from `utflip/data/pin_roles.json`: data pins carry the bit throughout; fixed
controls stay at their functional level (dfrtp_2's RESET_B at 1, sdfxtp_1's SCE at 0, edfxtp_1's
DE at 1); the clock/gate goes through four phases [not H, H, not H, H] of one write-phase length
each (100 ps edges), where H is the struck latch's hold level: whatever the latch's position
(master, slave, single latch), by the last phase the written bit has passed every transparent
stage and is held. The hold edge comes after three phases; a settle probe runs two phases past it.

The write phase is not fixed: it doubles from 5 ns (`T_PHASE_START_NS`) up to 20.48 us
(5 ns x 2^12, `PHASE_DOUBLINGS_MAX = 12`, `utflip/spec.py`) until the probe shows

- every observed node stopped moving (< 0.1 % of the supply per ns) at the end of each phase and
  at the end of the hold;
- the output showing the written bit (the cells' first outputs follow the held value in every
  hold condition);
- every latch's storage nodes within 3 % of the rails, the struck latch's on opposite rails and
  settled within 3/4 of the hold phase;
- and the struck latch's nets (storage and stack nodes) ending the probe at twice the phase
  within 5 % of the supply of the same levels: the state struck no longer depends on the phase
  length. The other latches' floating nodes are not compared.

A latch that does not get there within 20.48 us phases is `unwritable` (below). At 0.7 V the hvt
PMOS devices are slow: phases of 80-160 ns at 27 C, up to microseconds at -50 C. Why the last
condition: at 0.7 V, ss, 27 C dfxtp_1's a_891_413# 0to1 had Qcrit 22.6 fC after 20 ns phases (its
stack node a_975_413# still at the supply, the master's a_466_413# 42 mV above it), none up to
100 fC after 40 ns, 69 fC after 80 ns, and 1.20 fC from 320 ns on, the phase the rule now takes
(`tests/test_settle.py`). A search given a hint (another engine's result) starts its settling at
the hint's phase; any phase that this engine's own probe finds settled is valid.

## Start state

A latch is bistable, so a DC operating point with the inputs at their t = 0 levels may find
either of its states; which one is the simulator's choice. So every transient starts from one
state, chosen so that a settled probe proves the write (`utflip/initial.py`): the operating point
at t = 0 holds every storage node of every latch at its level for the other bit, the complement
of the bit to write. The levels come from the netlist at switch level: each latch in turn made
transparent (its clock at the level opposite its hold level), the data pins at the bit, the
storage nodes of the latches already known fixed, until every storage node has a level.

- **ngspice**: per storage node a B source of 0.1 S x w(t) x (v(node) - v(target)), the target a
  source at the start level, w falling from 1 at t = 0 to 0 within the first ps (`BINIT*`,
  `VIC*`, `VINIT` in `decks/strike.sp`), as SPICE's `.ic` does.
- **the solver**: those nets fixed at their start levels while it computes its DC point.

Why (measured): at ff, 0.7 V, -50 C the two engines' own operating points held different bits.
The solver took dfxtp_1's bit 1 as settled after a 5 ns phase (its operating point already held
it, nothing had been written) and struck the stack node a_1017_47# at 0.0 V, where ngspice wrote
the bit in 551 ns and struck it at 0.36 V after 1.28 us phases: Qcrit of a_891_413# 1to0 5.16 fC
(solver) against 2.55 fC (ngspice), 102 % apart. With the common start state both engines settle
at 1.28 us (write done 578-580 ns after the hold edge) and give 2.53 fC each.

## Strike

An ngspice `EXP` current source at the struck net, tau_r = 50 ps, tau_f = 164 ps, amplitude
Q/(tau_f - tau_r) (pulse area Q). 1to0 pulls charge out of a high net (NMOS drain), 0to1 pushes
charge into a low net (PMOS drain). The strike comes one whole write phase after the hold edge: a
fixed time, so that floating stack nodes, which drift for microseconds at -50 C, are struck at the
same voltage by both engines (when the strike came twice each engine's measured settling time
after the edge, the engines disagreed by up to 88 % on such nodes, [measurements.md](measurements.md)).

## Timestep

Steps of at most `--tmax-ps` (10 ps) from the strike's start over 20 tau_f (3.3 ns), enforced by
the edges of a pulse source that drives nothing (`VWIN` in `decks/strike.sp`); elsewhere at most
a 400th of a write phase (scaled with `--tmax-ps`, so halving it halves every step). Halving
moves every dfxtp_1 Qcrit at 1.0 V, 27 C by at most 0.08 % (`tests/test_timestep.py`, 0.1 %
resolution, plain netlist). Before this window a transient at 0.7 V, -50 C took minutes; a
search there now takes about 20 s.

## Outcome

- **no effect**: the output moves less than 20 % of the supply;
- **glitch**: it moves more, but the stored value recovers;
- **upset**: the latch holds the other value once its storage nodes and outputs are on rails,
  or beyond them, and still (floating stack nodes may still be relaxing).

The strike transient checks that the stored value at the strike (each storage node above or
below half the supply) is the settled probe's; a difference fails the point. Post-strike windows
of 1, 2 and 4 write phases are tried in turn. A latch still unsettled after the last is decided
there, and counted as metastable: with its storage nodes on either side of half the supply, by
the sign of their difference (the way the loop leans); with both on one side, by the register's
output (no balanced loop but a slow state: at ss, 0.9 V, -50 C dfrtp_2's slave nodes sat at
0.2-0.5 V with q at the struck value for more than 16 phases after strikes of 11-17.5 fC, in
both engines; e15b5d1). One still balanced within 1 % of the supply gets windows of 16 and then 64 phases before the strike counts as undecided (at 0.7 V,
-50 C latches written in 10 ns phases hung balanced for more than four phases near Qcrit). A run
ngspice aborts or ends early makes the point `failed`, never "no flip".

## Search

Both written bits are settled; the state struck is the one where the net is high (1to0) or low
(0to1). Then: bracket by doubling from 2 fC (halving below it after an upset), bisect to the
resolution (`--resolution`, relative, 1 %), then one strike at 1.5x Qcrit (an upset there too,
else `non_monotonic`). The reported Qcrit is the smallest charge seen to upset;
`resolution_fC` is the bracket width. No upset up to `--qmax` (100 fC) is `censored`, with no
number. A strike left undecided (metastable) is replaced by strikes at q(1 +- resolution/3)
(the step at least 1/300 of q); where that band is wider than the resolution asked, the result keeps the
band's bracket and says so in its message. A search given a hint (another engine's result)
starts with strikes just above and below it, and from its phase length, and skips the 1.5x
strike (the hint's search made it, and `utflip playback` strikes every row again); the result is
still a bracket verified by this engine's own runs, to the same resolution. A hint's Qcrit and
its correction factor must be finite and positive (else an error), and so must every charge
struck. One search strikes at most 200 times (`MAX_STRIKES`): a search that reaches it is
`failed`, its message naming the count; the model latch of `tests/test_search_bounds.py` needs
at most 74 strikes over thresholds of 0.005-150 fC, resolutions of 1e-9 to 0.49 and hints 1e-4x
to 1e4x off or at 1e-6 fC.

## Statuses

| status | meaning |
|---|---|
| `ok` | a Qcrit: the smallest charge seen to upset, `resolution_fC` the bracket width |
| `censored` | no upset up to Q_max (100 fC): no number |
| `no_state` | the net sits at the same level (within 10 % of the supply) for both stored bits: no high or low state to strike in that direction; the message gives both levels. Counted and reported, not a failure |
| `unwritable` | the latch does not hold the written bit within 20.48 us phases: a measured outcome, where the cell stops working, not a failed run. The message gives why and the levels of the storage nodes and the output at the longest phase. In the surrogate run a solver `unwritable` is searched again by ngspice, so the table's unwritable rows are ngspice's |
| `failed` | ngspice aborted a run or ended it early, a strike was left undecided, the stored value at the strike differed from the settled probe's, the cell upset even below 0.01 fC, or the search reached 200 strikes (`MAX_STRIKES`) without a bracket to the resolution; the message gives the reason. The only status that makes `utflip characterise` (and `utflip qcrit`) exit 1 |
| `non_monotonic` | an upset at some charge but none at a larger one (the 1.5x strike, or any strike of the search) |

## ngspice and the cache

libngspice through ctypes, one instance per worker process; the circuit (and with it the sky130
models, about 3.5 s) is loaded once per cell and corner, and each transient sets supply,
temperature, stimulus, start state and strike by `alter`/`option` commands, so a bisection costs
transients, not model loads. A test checks that the same deck run standalone by `ngspice -b` (with
`.temp` in the netlist) gives the same waveforms. `utflip characterise` runs a pool of `--jobs`
worker processes; the searches of one cell and corner go to one worker (ngspice: at most 4 per
task), the slowest corners (low supply and temperature) first. An ngspice worker runs one task
and exits: in one process every further circuit load is slower than the one before (four cells
in turn: 11, 26, 53, 84 s). Every process runs one BLAS/OpenMP thread (`utflip/__init__.py`).
Magic's extractions run once, before the pool, one progress line each.

The run cache (`--cache`, default `~/.cache/utflip/runs.sqlite`): key = sha256(full deck text +
ngspice version + digest of the model files + measurement version); only finished runs are
stored, each as soon as it finishes, so a killed run loses nothing. Magic's extractions, the
solver's device tables and its compiled kernel live beside it.

## The solver

`utflip/solver.py` and `utflip/solver_engine.py`: nodal analysis of the flattened cell on MOSFET
tables from ngspice DC sweeps of the kit's devices (`utflip/devtables.py`, `decks/dcsweep.sp`: one
sweep per device type and corner, cached beside the run cache), trapezoidal integration with
Newton per step and a step adapted to a local-error estimate. Each MOSFET contributes the table
currents into its drain and source (both terminal currents from the sweeps, the channel
conductance at equal drain and source from its own definition, sweeps converged to abstol
1e-18 A) and the table charges on its gate, drain and source, plus its junction charges; rails
and inputs are fixed nets; the strike is the deck's EXP current. Its DC point at t = 0 has the
start state's nets fixed (Start state, above). Where a C compiler is present the evaluation, the
Newton solve and the step loop run in a small C kernel (`solver_kernel.c`, built with `cc -O3`
into the cache folder); the numpy code stays the reference (`UTFLIP_SOLVER_NUMPY=1` forces it).
It runs behind the same interface as ngspice (`--engine solver`), with its own run-cache keys.

On the extracted layout two more terms: Magic's parasitic capacitors as linear capacitors
between their nets (a capacitor to a switching input injects C dV/dt, as in ngspice), and each
device's own junctions as the difference of its AD/AS/PD/PS from a reference-geometry table,
linear in area and perimeter (`decks/dcjunction.sp` gives junction capacitance and diode current
per um2 and um; 137 distinct geometries in the seven cells would need 685 sweeps at tt, about
18 min on 8 cores; the reference tables and unit decks take 100, 3 min). On the plain netlist
neither term is evaluated.

## The surrogate

`utflip characterise --engine surrogate` (the default), `utflip/surrogate.py` and
`utflip/surrogate_tables.py`:

1. The solver searches every grid point (at a quarter of the table's resolution: its values start
   ngspice's searches).
2. ngspice searches, started from the solver's results, at five design points per cell (the
   grid's four corners and its centre, shared by all its nodes). Per node and direction the
   correction log(q_ngspice/q_solver) = a + b V' + c T' (V', T' the grid-normalised supply and
   temperature) is fitted robustly: design points more than 3 % from the median are outliers,
   left out of the fit (fewer than three inliers: a alone, their median). Where no design point
   is an inlier (an even number of design points whose two middle ratios lie more than twice that apart) there is no
   correction: the progress line names the node, its design points and their log ratios, and
   ngspice searches every other grid point of that node (`direct`), so no row of it comes from
   a correction and it has no holdout. A fit whose a, b or c is not finite is an error naming
   the node.
3. ngspice at the grid neighbours of outlier design points (`refine`: the solver is off there, so
   the table takes ngspice's value; grown, up to five rounds, while it stays off), at the solver's
   Qcrit points next to points where it found none (the edge of a censored region moves with
   small model errors), and wherever the solver found no Qcrit for another reason (`direct`:
   `no_state`, `unwritable`, `failed`, `non_monotonic`, started from the solver's phases where it
   settled).
4. ngspice at three holdout points per node and direction (one low, one middle, one high
   temperature, each at another supply, never a design point, moved off the measured region),
   started from the surrogate's prediction: they measure the surrogate where the table uses it.

Measured points keep ngspice's value (source `ngspice`); every other point is solver x
correction (source `surrogate`); where no design point has a Qcrit from both engines the solver's
value stays (source `solver`), and a point the solver finds censored stays censored, with source
`solver`, unless ngspice measured it. `validation_<corner>_<netlist>.csv` lists every ngspice point
with both engines and the surrogate; `utflip validate` and the report give the errors per cell:
holdouts and the solver at design, holdout and direct points are bounded, refine points (chosen
where the solver is off) are reported beside.

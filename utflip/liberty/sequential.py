"""dfxtp_1's measurements at one operating point: its CLK->Q arc (Liberty timing_type
rising_edge), pin capacitances, leakage per (CLK, D, Q) state, and the transient machinery the
sequential measurements share (constraints.py builds its setup, hold and pulse-width runs on it;
seu.py gives the SEU user attributes; dfxtp.py chooses the index points and orders the work of
characterise_dfxtp).

Measured as the kit's library states it: delay from CLK crossing 50 % of the supply to Q crossing
50 %; transition of Q between 20 % and 80 % (slew_derate_from_library 1.0); CLK transition
(index_1) the 20-80 % time of a linear ramp (0-100 % in transition / 0.6); Q load (index_2) a
capacitor (F) on Q.

The CLK->Q stimulus, in phases of P (50 % times; D ramps with the CLK's transition):
- t = 0: CLK low, D low. CLK high over [P, 2P]: writes Q = 0 whatever latch state the DC point
  picked (utflip/capture.py: the flop must first hold the opposite of the value captured).
- D rises at 2.5 P; CLK rises at 4 P and captures 1: Q rises (cell_rise, rise_transition).
- CLK falls at 5 P; D falls at 5.5 P; CLK rises at 7 P and captures 0: Q falls (cell_fall,
  fall_transition). The run stops at 8 P.
D is settled 1.5 P before each measured edge: CLK->Q with D long settled. Q must sit within
SETTLED_FRACTION of the supply at its old rail where the measured CLK ramp starts and at its new
rail where the next CLK ramp starts (or the run ends). P = 2 x the longer ramp + T, where the
settling time T starts at T_SETTLE_START_S and doubles (at most SETTLE_DOUBLINGS times) until Q is
settled at all four checks; a point still unsettled raises SequentialError naming it. Q settled
is not yet D long settled: at 0.8 V the master latch takes longer than Q (setup for a falling D
is 23 ns at fast ramps where Q settles with P = 18 ns), so T doubles further until the measured
delays move by less than PHASE_CONVERGED_FRACTION when it doubles once more (converge_phase, at
the step chosen at the first settled T): at 0.8 V, 27 C the hold reference delay was 25.24 ns at
P = 18.1 ns against 24.92 ns at 34.1 ns and within 0.1 % of that beyond, and the hold time
measured at those two phases +2.44 ns against -1.20 ns. The search
for T may start from a Hint (the k at which the previous point of the task settled: down while it
settles, else up; first_settled): the same T as from the start, in about two runs. The largest
step is max(TMAX_MIN_S, P / 1000) (the CLK and D ramps are linear between breakpoints, their 50 %
times exact at any step), and a run whose Q transitions are shorter than STEPS_PER_TRANSITION
steps runs again with a step of a tenth of the fastest. (The step also keeps the deck's stop time
off whole multiples of the step: render_tran pads it by 0.371 steps, written to six digits.)

Pin capacitances (measure_pin_caps) as pincap.py measures a combinational cell's: the charge the
pin's source delivers over its 0-100 % ramp / VDD, here from the CLK->Q run at a given point
(dfxtp.py: the middle of both ranges). Leakage (flop_leakages): per (CLK, D, Q) state, leakage.leakage_at (converged in gmin)
with .nodeset on Q and the storage nodes at their switch-level values (a DC point alone may pick
either latch state); the operating point is then checked to hold them (LEVEL_TOLERANCE). Each
distinct .nodeset is a circuit of its own: each runs in a fresh worker process (map_runs,
run_items' extra calls). The runs on the transient circuit go in chunks, one fresh worker process
per chunk (run_items, work.py).
cell_leakage_power is the mean over the eight states (each equally likely, as the kit's value is).
"""

from __future__ import annotations

import math
import os
from collections.abc import Callable
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from multiprocessing import get_context
from pathlib import Path

import numpy as np

from ..cellmodel import load_cell_model
from ..errors import UtflipError
from ..extract import LayoutParasitics
from ..initial import written_levels
from ..kit import Kit
from ..netlist import Cell as NetCell
from ..storage import propagate
from .combinational import integral
from .decks import SLEW_FRACTION, render_op, render_tran
from .leakage import leakage_at, when_string
from .model import Cell as LibCell
from .model import FlipFlop, OperatingPoint, Table
from .runs import LibRunner, Reducer
from .work import balanced_chunks, chunk_count, run_tasks

SETTLED_FRACTION = 0.02     # Q within this fraction of the supply from a rail: settled there
T_SETTLE_START_S = 0.5e-9   # first settling allowance T of the phase (s)
SETTLE_DOUBLINGS = 12       # T doubles at most this many times (0.5 ns -> 2.048 us; 0.8 V needs ~0.5 us)
PHASE_CONVERGED_FRACTION = 0.005  # delays that move less than this when T doubles: D long settled
TMAX_MIN_S = 1e-12          # the transient's largest step: max(TMAX_MIN_S, P / 1000),
STEPS_PER_TRANSITION = 10   # and at most 1/10 of Q's fastest 20-80 % transition (else run again)
REDUCER_VERSION = "1"
DELAY_VARS = ("input_net_transition", "total_output_net_capacitance")
FLIP_FLOP = FlipFlop(iq="IQ", iqn="IQ_N", next_state="D", clocked_on="CLK")  # the kit's ff group of dfxtp_1
Q_FUNCTION = "IQ"


class SequentialError(UtflipError):
    """A flop measurement without a clean result (unsettled output, no bracket, a failed run)."""


@dataclass(frozen=True)
class Bench:
    """What every transient of the flop shares: kit, netlist cell, operating point, layout (None:
    the plain netlist)."""

    kit: Kit
    cell: NetCell
    op: OperatingPoint
    layout: LayoutParasitics | None = None

    def where(self, what: str) -> str:
        return f"{self.cell.name} {self.op.name} {self.op.netlist}: {what}"


def ramp_s(transition_s: float) -> float:
    """0-100 % time (s) of a linear ramp with a 20-80 % transition of transition_s."""
    return transition_s / SLEW_FRACTION


def tmax_for(phase_s: float) -> float:
    """Largest time step (s) of a run with phase phase_s (s)."""
    return max(TMAX_MIN_S, phase_s / 1000)


class Wave:
    """A PWL pin waveform (points (s, V)): linear ramps of ramp_s (0-100 %) centred on their 50 %
    times, between levels 0/1 of vdd_v."""

    def __init__(self, level: int, vdd_v: float, ramp_s_: float) -> None:
        self.level, self.vdd, self.ramp = level, vdd_v, ramp_s_
        self.pts: list[tuple[float, float]] = [(0.0, level * vdd_v)]

    def edge(self, t50_s: float, level: int) -> "Wave":
        """Ramp to level with its 50 % point at t50_s (no change if already there)."""
        if level == self.level:
            return self
        t0 = t50_s - self.ramp / 2
        if t0 <= self.pts[-1][0]:
            raise ValueError(f"edge at {t50_s:.4g} s overlaps the previous one ({self.pts[-1][0]:.4g} s)")
        self.pts += [(t0, self.level * self.vdd), (t0 + self.ramp, level * self.vdd)]
        self.level = level
        return self


def crossing(t: np.ndarray, v: np.ndarray, level: float, edge: str, after_s: float) -> float:
    """First time after after_s at which v crosses level upwards ('rise') or downwards ('fall'),
    linear between samples; NaN if it never does."""
    s = np.sign(v - level) if edge == "rise" else np.sign(level - v)
    k = np.nonzero((t[1:] > after_s) & (s[:-1] < 0) & (s[1:] >= 0))[0]
    if not len(k):
        return math.nan
    i = k[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


@dataclass(frozen=True)
class EdgeProbe:
    """A measured rising CLK edge: Q's expected edge ('rise'/'fall'), the time (s) at which Q must
    still sit at its old rail (the start of the CLK ramp; crossings are searched after it) and
    the time (s) at which it must sit at its new rail."""

    q_edge: str
    t_before_s: float
    t_after_s: float


@dataclass(frozen=True)
class Edge:
    """What a probe measured: delay (CLK 50 % to Q 50 %, s) and Q's 20-80 % transition (s), None
    where Q never crossed; Q (V) at the probe's before and after times."""

    probe: EdgeProbe
    delay_s: float | None
    transition_s: float | None
    q_before_v: float
    q_after_v: float

    def settled_before(self, vdd_v: float) -> bool:
        old = 0.0 if self.probe.q_edge == "rise" else vdd_v
        return abs(self.q_before_v - old) <= SETTLED_FRACTION * vdd_v

    def settled_after(self, vdd_v: float) -> bool:
        new = vdd_v if self.probe.q_edge == "rise" else 0.0
        return abs(self.q_after_v - new) <= SETTLED_FRACTION * vdd_v


def _probe_values(t: np.ndarray, clk: np.ndarray, q: np.ndarray, vdd: float, p: EdgeProbe) -> dict[str, float]:
    lo, hi = (0.2, 0.8) if p.q_edge == "rise" else (0.8, 0.2)
    return {"clk50": crossing(t, clk, vdd / 2, "rise", p.t_before_s),
            "q50": crossing(t, q, vdd / 2, p.q_edge, p.t_before_s),
            "q_first": crossing(t, q, lo * vdd, p.q_edge, p.t_before_s),
            "q_second": crossing(t, q, hi * vdd, p.q_edge, p.t_before_s),
            "q_before": float(np.interp(p.t_before_s, t, q)), "q_after": float(np.interp(p.t_after_s, t, q))}


def edges_reducer(vdd_v: float, probes: tuple[EdgeProbe, ...]) -> Reducer:
    """The reducer of a run's CLK and Q waveforms into each probe's crossings and levels; its
    version names the probes and supply (part of the cache key with the deck text)."""
    def fn(t, v):
        out = {}
        for k, p in enumerate(probes):
            out.update({f"{n}_{k}": x for n, x in _probe_values(t, v["clk"], v["q"], vdd_v, p).items()})
        return out
    sig = ";".join(f"{p.q_edge},{p.t_before_s:.9e},{p.t_after_s:.9e}" for p in probes)
    return Reducer("dfxtp_edges", f"{REDUCER_VERSION}:{vdd_v:.6g}:{sig}", fn)


def run_edges(runner: LibRunner, bench: Bench, pins: dict[str, list[tuple[float, float]]],
              probes: tuple[EdgeProbe, ...], load_f: float, t_stop_s: float, tmax_s: float) -> list[Edge]:
    """One transient of the flop (pins' PWL, load_f on Q) reduced to an Edge per probe."""
    deck = render_tran(bench.kit, bench.cell, bench.op, pins, {"Q": load_f}, ["CLK", "Q"], t_stop_s,
                       tmax_s, bench.layout)
    got = runner.transient(deck, t_stop_s, edges_reducer(bench.op.vdd_v, probes))
    out = []
    for k, p in enumerate(probes):
        g = {n: got[f"{n}_{k}"] for n in ("clk50", "q50", "q_first", "q_second", "q_before", "q_after")}
        delay = g["q50"] - g["clk50"]
        tr = g["q_second"] - g["q_first"]
        out.append(Edge(p, None if math.isnan(delay) else delay, None if math.isnan(tr) else tr,
                        g["q_before"], g["q_after"]))
    return out


def phase_for(ramps_s: tuple[float, ...], settle_s: float) -> float:
    """Phase P (s): twice the longest ramp (0-100 %) plus the settling allowance."""
    return 2 * max(ramps_s) + settle_s


def settle_allowances() -> list[float]:
    """The settling allowances T (s) tried in turn."""
    return [T_SETTLE_START_S * 2 ** k for k in range(SETTLE_DOUBLINGS + 1)]


@dataclass
class Hint:
    """What the runs of a task found so far, for the next to start from (points measured one after
    the other in a task start from their neighbour's): k, the position in settle_allowances() the
    last settling search stopped at; values, the last value (s) a constraint search found per
    (kind, D edge) (constraints.search)."""

    k: int = 0
    values: dict = field(default_factory=dict)


def first_settled(attempt: Callable[[int], object | None], hint: Hint | None = None):
    """(k, attempt(k)) for the smallest k in settle_allowances() at which attempt gives a result
    (not None: the run settled), or (None, None). Searched from the hint: down while the runs
    settle, else up. A longer allowance does not unsettle a run that settled with a shorter one,
    so this is the k a scan from 0 finds, in fewer runs where the hint is near; the hint then
    holds k."""
    n = SETTLE_DOUBLINGS + 1
    k = 0 if hint is None else min(max(hint.k, 0), n - 1)
    got = attempt(k)
    if got is not None:
        while k > 0:
            lower = attempt(k - 1)
            if lower is None:
                break
            k, got = k - 1, lower
    else:
        k, got = next(((j, g) for j in range(k + 1, n) for g in (attempt(j),) if g is not None), (None, None))
    if hint is not None and k is not None:
        hint.k = k
    return k, got


# ---------------------------------------------------------------------------------------------
# CLK -> Q

def delays_agree(a: list[Edge], b: list[Edge]) -> bool:
    """Every edge of b settled with a delay, each within PHASE_CONVERGED_FRACTION of a's."""
    return all(y.delay_s is not None and x.delay_s is not None
               and abs(x.delay_s - y.delay_s) <= PHASE_CONVERGED_FRACTION * abs(y.delay_s) for x, y in zip(a, b))


def converge_phase(run_at: Callable[[int], list[Edge] | None], k: int, edges: list[Edge],
                   hint: Hint | None = None) -> tuple[int, list[Edge]]:
    """(k, edges) at the first settling allowance from k on whose run's delays agree with the next
    allowance's (delays_agree); run_at(j): the edges at allowance j (None where Q does not settle),
    at the step chosen at k. At the last allowance: that one. hint.k is left at the k chosen."""
    n = SETTLE_DOUBLINGS + 1
    while k + 1 < n:
        nxt = run_at(k + 1)
        if nxt is not None and delays_agree(edges, nxt):
            break
        k = k + 1
        if nxt is not None:
            edges = nxt
        else:
            got = run_at(k)
            edges = got if got is not None else edges
    if hint is not None:
        hint.k = k
    return k, edges


@dataclass(frozen=True)
class ClkToQ:
    """One CLK->Q point: CLK transition (s), Q load (F), delays and Q transitions (s) of both Q
    edges, and the phase (s) of the run that gave them."""

    clk_transition_s: float
    load_f: float
    rise_delay_s: float
    fall_delay_s: float
    rise_transition_s: float
    fall_transition_s: float
    phase_s: float


def clk_to_q_stimulus(vdd_v: float, clk_ramp_s: float, phase_s: float):
    """(pins, probes, t_stop_s) of the CLK->Q run (module doc)."""
    p, r = phase_s, clk_ramp_s
    clk = Wave(0, vdd_v, r).edge(p, 1).edge(2 * p, 0).edge(4 * p, 1).edge(5 * p, 0).edge(7 * p, 1)
    d = Wave(0, vdd_v, r).edge(2.5 * p, 1).edge(5.5 * p, 0)
    probes = (EdgeProbe("rise", 4 * p - r / 2, 5 * p - r / 2), EdgeProbe("fall", 7 * p - r / 2, 8 * p))
    return {"CLK": clk.pts, "D": d.pts}, probes, 8 * p


def clean(edges: list[Edge], vdd_v: float) -> bool:
    """Every edge settled before and after, with a delay and a transition."""
    return all(e.settled_before(vdd_v) and e.settled_after(vdd_v) and e.delay_s is not None
               and e.transition_s is not None for e in edges)


def finer_step(edges: list[Edge], tmax_s: float) -> float | None:
    """A smaller step (s) where tmax_s exceeds 1/STEPS_PER_TRANSITION of Q's fastest measured
    transition, else None."""
    need = min(e.transition_s for e in edges) / STEPS_PER_TRANSITION
    return need if tmax_s > need else None


def measure_clk_to_q(runner: LibRunner, kit: Kit, cell: NetCell, op: OperatingPoint, clk_transition_s: float,
                     load_f: float, layout: LayoutParasitics | None = None, hint: Hint | None = None) -> ClkToQ:
    """CLK->Q delays and Q transitions (s) at one CLK transition (s, 20-80 %) and Q load (F), any
    point on or off a table's grid (module doc; the settling allowance searched from hint,
    first_settled). Raises SequentialError where Q does not settle."""
    bench = Bench(kit, cell, op, layout)
    r, vdd = ramp_s(clk_transition_s), op.vdd_v

    def attempt(k: int):
        p = phase_for((r,), settle_allowances()[k])
        pins, probes, t_stop = clk_to_q_stimulus(vdd, r, p)
        edges = run_edges(runner, bench, pins, probes, load_f, t_stop, tmax_for(p))
        return (p, pins, probes, t_stop, edges) if clean(edges, vdd) else None
    k, got = first_settled(attempt, hint)
    if got is not None:
        p, pins, probes, t_stop, edges = got
        finer = finer_step(edges, tmax_for(p))
        step = tmax_for(p) if finer is None else finer
        if finer is not None:
            edges = run_edges(runner, bench, pins, probes, load_f, t_stop, finer)

        def run_at(j: int) -> list[Edge] | None:
            pj = phase_for((r,), settle_allowances()[j])
            pins_j, probes_j, stop_j = clk_to_q_stimulus(vdd, r, pj)
            e = run_edges(runner, bench, pins_j, probes_j, load_f, stop_j, step)
            return e if clean(e, vdd) else None
        if clean(edges, vdd):
            k, edges = converge_phase(run_at, k, edges, hint)
            p = phase_for((r,), settle_allowances()[k])
            up, down = edges
            return ClkToQ(clk_transition_s, load_f, up.delay_s, down.delay_s, up.transition_s,
                          down.transition_s, p)
    raise SequentialError(bench.where(f"CLK->Q at CLK transition {clk_transition_s:.4g} s, load {load_f:.4g} F: "
                                      f"Q not settled at the rails with a phase up to "
                                      f"{phase_for((r,), settle_allowances()[-1]):.4g} s"))


def clk_to_q_tables(runner: LibRunner, kit: Kit, cell: NetCell, op: OperatingPoint, transitions_s: tuple[float, ...],
                    loads_f: tuple[float, ...], layout: LayoutParasitics | None = None,
                    jobs: int = 1) -> dict[str, Table]:
    """cell_rise, cell_fall, rise_transition, fall_transition over CLK transition x Q load."""
    args = [(kit, cell, op, tr, c, layout) for tr in transitions_s for c in loads_f]
    pts = map_runs(runner, measure_clk_to_q, args, jobs)
    n = len(loads_f)
    rows = [pts[i * n:(i + 1) * n] for i in range(len(transitions_s))]

    def table(attr: str) -> Table:
        return Table(*DELAY_VARS, tuple(transitions_s), tuple(loads_f),
                     tuple(tuple(getattr(x, attr) for x in row) for row in rows))
    return {"cell_rise": table("rise_delay_s"), "cell_fall": table("fall_delay_s"),
            "rise_transition": table("rise_transition_s"), "fall_transition": table("fall_transition_s")}


# ---------------------------------------------------------------------------------------------
# Running many points: in this process (jobs 0) or in a pool of worker processes

class _Worker:
    """Per-process runner of a pool worker (one ngspice session and cache connection)."""

    runner: LibRunner | None = None


def _init_worker(kit: Kit, cache_path: Path) -> None:
    os.environ["OMP_NUM_THREADS"] = "1"
    _Worker.runner = LibRunner(kit, cache_path)


def _call(fn, args: tuple):
    return fn(_Worker.runner, *args)


def map_runs(runner: LibRunner, fn, args: list[tuple], jobs: int = 1, fresh: bool = False) -> list:
    """[fn(runner, *a) for a in args], in order: jobs 0 in this process (runner's ngspice session);
    jobs >= 1 in a pool of that many spawned worker processes, each with its own LibRunner on
    runner's cache. A libngspice process loads each further circuit more slowly than the one
    before: the tran runs of the flop share one circuit per worker; fresh gives every item a
    process of its own (a circuit per item: leakage states)."""
    if jobs <= 0:
        return [fn(runner, *a) for a in args]
    opts = {"max_tasks_per_child": 1} if fresh else {}
    with ProcessPoolExecutor(max_workers=jobs, mp_context=get_context("spawn"), initializer=_init_worker,
                             initargs=(runner.kit, runner.cache_path), **opts) as pool:
        futs = [pool.submit(_call, fn, a) for a in args]
        return [f.result() for f in futs]


def apply(runner: LibRunner, fn, *args):
    """fn(runner, *args): for map_runs over different functions."""
    return fn(runner, *args)


def _items_task(kit: Kit, cache_path: Path, items: list[tuple[Callable, tuple]]) -> list:
    runner, hint = LibRunner(kit, Path(cache_path)), Hint()
    return [fn(runner, *args, hint=hint) for fn, args in items]


def _runner_task(kit: Kit, cache_path: Path, fn: Callable, args: tuple):
    return fn(LibRunner(kit, Path(cache_path)), *args)


def run_items(runner: LibRunner, items: list[tuple[Callable, tuple, float]], jobs: int,
              extra: list[tuple[Callable, tuple]] = (), label: str = "") -> tuple[list, list]:
    """([fn(runner, *args, hint=...) for each item], [fn(runner, *args) for each extra call]), in
    order. The items are runs on the flop's transient circuit: split into work.chunk_count chunks
    of about equal weight (expected runs), each chunk a task in a fresh worker process (work.py)
    whose items run in turn sharing a Hint (progress lines when label names the work); each extra call (another circuit: a leakage
    state's operating point) a task of its own; all in one pool of jobs workers (jobs 0: here)."""
    if jobs <= 0:
        hint = Hint()
        return [fn(runner, *a, hint=hint) for fn, a, _ in items], [fn(runner, *a) for fn, a in extra]
    groups = balanced_chunks([w for _, _, w in items], chunk_count(jobs, len(items))) if items else []
    args = [(_items_task, (runner.kit, runner.cache_path, [items[i][:2] for i in g])) for g in groups]
    args += [(_runner_task, (runner.kit, runner.cache_path, fn, a)) for fn, a in extra]
    got = run_tasks(_call_task, args, jobs, label)
    out: list = [None] * len(items)
    for g, res in zip(groups, got):
        for i, r in zip(g, res):
            out[i] = r
    return out, got[len(groups):]


def _call_task(fn: Callable, args: tuple):
    return fn(*args)


# ---------------------------------------------------------------------------------------------
# Pin capacitances: the charge each input's source delivers over its ramp, / VDD

PIN_CHARGE_STEPS_PER_RAMP = 40  # the charge run's step: at most 1/40 of the ramp (as pincap.py)


@dataclass(frozen=True)
class PinCaps:
    """Rise and fall capacitance (F) of CLK and D, with the CLK->Q point they were measured at."""

    clk_rise_f: float
    clk_fall_f: float
    d_rise_f: float
    d_fall_f: float
    transition_s: float
    load_f: float


def _charge_reducer(windows: dict[str, tuple[str, float, float]]) -> Reducer:
    """Per name: the charge (C) delivered into a pin by its source (-integral of i(v<pin>)) over [a, b]."""

    def fn(t, v):
        return {n: -integral(t, v[f"i(v{pin.lower()})"], a, b) for n, (pin, a, b) in windows.items()}
    sig = ";".join(f"{n},{p},{a:.9e},{b:.9e}" for n, (p, a, b) in sorted(windows.items()))
    return Reducer("dfxtp_pin_charge", f"1:{sig}", fn)


def measure_pin_caps(runner: LibRunner, kit: Kit, cell: NetCell, op: OperatingPoint, transition_s: float,
                     load_f: float, layout: LayoutParasitics | None = None, hint: Hint | None = None) -> PinCaps:
    """Pin capacitances (F) from the CLK->Q run at (transition s, load F), as pincap.py measures a
    combinational cell's: the charge over the whole 0-100 % ramp / VDD. CLK rise: the mean over its
    two capturing ramps (4 P: Q rises, 7 P: Q falls); CLK fall: its ramp at 5 P; D rise and fall: its
    ramps at 2.5 P and 5.5 P (CLK low: the master latch follows D)."""
    point = measure_clk_to_q(runner, kit, cell, op, transition_s, load_f, layout, hint)
    r, p, vdd = ramp_s(transition_s), point.phase_s, op.vdd_v
    pins, _, t_stop = clk_to_q_stimulus(vdd, r, p)
    win = {"clk_rise_a": ("CLK", 4 * p), "clk_rise_b": ("CLK", 7 * p), "clk_fall": ("CLK", 5 * p),
           "d_rise": ("D", 2.5 * p), "d_fall": ("D", 5.5 * p)}
    windows = {n: (pin, t - r / 2, t + r / 2) for n, (pin, t) in win.items()}
    deck = render_tran(kit, cell, op, pins, {"Q": load_f}, ["i(vCLK)", "i(vD)"], t_stop,
                       min(tmax_for(p), r / PIN_CHARGE_STEPS_PER_RAMP), layout)
    q = runner.transient(deck, t_stop, _charge_reducer(windows))
    caps = PinCaps((q["clk_rise_a"] + q["clk_rise_b"]) / 2 / vdd, -q["clk_fall"] / vdd, q["d_rise"] / vdd,
                   -q["d_fall"] / vdd, transition_s, load_f)
    if min(caps.clk_rise_f, caps.clk_fall_f, caps.d_rise_f, caps.d_fall_f) <= 0:
        raise SequentialError(Bench(kit, cell, op, layout).where(f"pin charges of the wrong sign: {q}"))
    return caps


# ---------------------------------------------------------------------------------------------
# Leakage per state (CLK, D, Q): DC operating points with the latches' state set by .nodeset

LEVEL_TOLERANCE = 0.05  # a node within this fraction of the supply of its intended rail


@dataclass(frozen=True)
class StateLeakage:
    """One state's leakage (W, converged in gmin: leakage.leakage_at), its 'when', the intended
    levels (0/1) of Q and the storage nodes and what the operating point gave (V)."""

    when: str
    power_w: float
    gmin_s: float
    intended: dict[str, int]
    got_v: dict[str, float]


def flop_states() -> list[tuple[int, int, int]]:
    """(CLK, D, Q) of every state: the eight the kit's dfxtp_1 states its leakage for."""
    return [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]


def state_levels(kit: Kit, cell_name: str, clk: int, d: int, q: int) -> dict[str, int]:
    """Q's and every storage node's level (0/1) in state (CLK, D, Q), at switch level: the latches
    holding at this CLK level store Q's value (utflip.initial.written_levels), the others follow
    from the pins and those (utflip.storage.propagate). Raises where Q would not be q."""
    m = load_cell_model(kit, cell_name)
    clock, data, out = m.roles.toggled[0], m.roles.data[0], m.roles.outputs[0]
    written = written_levels(m.cell, m.roles, m.latches, q)
    held = {n: written[n] for lt in m.latches if dict(lt.hold).get(clock) == clk for n in lt.storage_nodes}
    vals = propagate(m.cell, {clock: clk, data: d, **held})
    nodes = [out] + [n for lt in m.latches for n in lt.storage_nodes]
    if any(vals.get(n) is None for n in nodes) or vals[out] != q:
        raise SequentialError(f"{cell_name}: state {clock}={clk} {data}={d} {out}={q} not set by its latches "
                              f"at switch level ({ {n: vals.get(n) for n in nodes} })")
    return {n: vals[n] for n in nodes}


def level_problems(got_v: dict[str, float], levels: dict[str, int], vdd_v: float) -> dict[str, float]:
    """The nodes (V) farther than LEVEL_TOLERANCE x vdd_v from their intended level (0/1)."""
    return {n: v for n, v in got_v.items() if abs(v - levels[n] * vdd_v) > LEVEL_TOLERANCE * vdd_v}


def _levels_reducer(nodes: list[str]) -> Reducer:
    return Reducer("node_levels", "1:" + ",".join(n.lower() for n in nodes),
                   lambda _t, v: {n: float(v[n.lower()][0]) for n in nodes})


def state_leakage(runner: LibRunner, kit: Kit, cell: NetCell, op: OperatingPoint, state: tuple[int, int, int],
                  layout: LayoutParasitics | None = None) -> StateLeakage:
    """Leakage (W) in state (CLK, D, Q): the pins at CLK and D, .nodeset at Q's and the storage
    nodes' levels; converged in gmin (leakage.leakage_at), then the op at that gmin is checked to
    hold Q and the storage nodes within LEVEL_TOLERANCE of their levels (else SequentialError)."""
    clk, d, q = state
    levels = state_levels(kit, cell.name, clk, d, q)
    nodesets = {n: lv * op.vdd_v for n, lv in levels.items()}
    pins = {"CLK": clk, "D": d}
    value = leakage_at(runner, kit, cell, op, pins, layout, nodesets)
    deck = render_op(kit, cell, op, pins, value.gmin_s, list(levels), nodesets, layout)
    got = runner.op(deck, _levels_reducer(list(levels)))
    when = when_string({"CLK": clk, "D": d, "Q": q})
    bad = level_problems(got, levels, op.vdd_v)
    if bad:
        raise SequentialError(Bench(kit, cell, op, layout).where(
            f"leakage state {when}: the operating point holds {bad} V, not the intended levels {levels}"))
    return StateLeakage(when, value.power_w, value.gmin_s, levels, got)


def _states_task(runner: LibRunner, kit: Kit, cell: NetCell, op: OperatingPoint, states: list,
                 layout: LayoutParasitics | None) -> list[StateLeakage]:
    return [state_leakage(runner, kit, cell, op, s, layout) for s in states]


def flop_state_groups(kit: Kit, cell: NetCell, states: list[tuple[int, int, int]] | None = None) -> list[list]:
    """The states (default: flop_states()) grouped by circuit: those with the same .nodeset."""
    groups: dict[tuple, list] = {}
    for s in flop_states() if states is None else states:
        groups.setdefault(tuple(sorted(state_levels(kit, cell.name, *s).items())), []).append(s)
    return list(groups.values())


def flop_leakages(runner: LibRunner, kit: Kit, cell: NetCell, op: OperatingPoint,
                  layout: LayoutParasitics | None = None, jobs: int = 1,
                  states: list[tuple[int, int, int]] | None = None) -> list[StateLeakage]:
    """Leakage of each state (default: flop_states()), the states that share a circuit (the same
    .nodeset) in one fresh worker process (map_runs, fresh)."""
    states = flop_states() if states is None else states
    groups = flop_state_groups(kit, cell, states)
    got = map_runs(runner, _states_task, [(kit, cell, op, g, layout) for g in groups], jobs, fresh=True)
    by_state = {s: v for g, vals in zip(groups, got) for s, v in zip(g, vals)}
    return [by_state[s] for s in states]


# ---------------------------------------------------------------------------------------------
# The cell (its ranges, index points and the order of its work: dfxtp.py)

def characterise_dfxtp_full(kit: Kit, op: OperatingPoint, cache_path: Path, layout: LayoutParasitics | None = None,
                            jobs: int = 1, cell_name: str = "dfxtp_1", grid=None):
    """dfxtp_1 at one operating point with its report details (dfxtp.characterise_dfxtp_full)."""
    from .dfxtp import characterise_dfxtp_full as full
    return full(kit, op, cache_path, layout, jobs, cell_name, grid)


def characterise_dfxtp(kit: Kit, op: OperatingPoint, cache_path: Path, layout: LayoutParasitics | None = None,
                       jobs: int = 1, grid=None) -> LibCell:
    """dfxtp_1 at one operating point as a utflip.liberty.model.Cell (SI units): area (the kit's
    LEF), the ff group (IQ, IQ_N; next_state D, clocked_on CLK, the kit's names) and Q = IQ; the
    CLK->Q rising_edge tables (non_unate, as the kit) and setup_rising and hold_rising on D
    (constraints.py) over index points chosen from pre-sweeps (dfxtp.py); CLK's minimum pulse
    widths; pin capacitances; leakage per (CLK, D, Q) state and cell_leakage_power their mean; the
    SEU minima (seu.py) as user attributes. layout: the extracted layout (default: as op.netlist
    says); jobs: worker processes (0: the transients in this process); grid: grid.fit_grid's Grid
    at op, if the caller has it."""
    return characterise_dfxtp_full(kit, op, cache_path, layout, jobs, grid=grid).cell

"""dfxtp_1's timing constraints: setup_rising and hold_rising on D (related pin CLK) and the
minimum pulse widths of CLK, by the kit's criterion (violation_delay_degrade_pct 10): the
D-to-CLK offset (or the pulse width) at which the CLK->Q delay is 10 % longer than with D long
settled (or a long pulse).

Offsets are Liberty's: setup s = t50(CLK rising) - t50(D), positive when D changes before the
edge; hold h = t50(D) - t50(CLK rising), positive when D changes after it. A trial passes when Q
crosses 50 % to the captured value no later than (1 + CRITERION_PCT / 100) x the reference delay
and sits at that rail (utflip.liberty.sequential.SETTLED_FRACTION) at the end of the run.
- setup (rise_constraint: D rising, fall_constraint: D falling): Q first holds the old D; D
  changes to the new value s before the edge; setup = the smallest s that passes (the flop
  captures the new D within the degradation).
- hold (rise_constraint: D rising after the edge, so the old D = 0 must be captured, Q falls;
  fall_constraint: old D = 1, Q rises): Q first holds the opposite of the old D; D is at the old
  value long before the edge and changes h after it; hold = the smallest h that passes.
- min_pulse_width_high: CLK rises (captures the new D) and falls w later; _low: with CLK high,
  it falls and rises w later (capturing the new D, set while CLK was high); each the smallest w
  that passes, the larger over both captured values.

Each search: the reference run (offset 1.5 P, or width P: D long settled, a long pulse) fixes
the phase P and the step as in sequential.measure_clk_to_q (Q settled before and after, the
step at most a tenth of Q's transition; its settling allowance searched from a Hint where given,
then doubled until the reference delay moves less than PHASE_CONVERGED_FRACTION: D long settled,
sequential.converge_phase);
the bracket is verified: without a hint the passing end is the reference and the failing end
steps outward from _fail_start, BRACKET_STEPS at most, until a trial fails; with a Hint holding
the value the task's last search of the same kind and D edge found, a trial there and then
outward from it in steps of HINT_STEP_RES resolutions growing HINT_GROWTH times per trial until
the result changes (neighbouring table points lie close: a few trials instead of halving from the
whole phase); either way no bracket within the stimulus's range is a SequentialError. Bisection by
count until the bracket is at most the resolution wide (max(RESOLUTION_MIN_S, RESOLUTION_REL x
reference delay)), MAX_STEPS at most. The value returned is the bracket's passing end (the flop
works there, measured); where the search started moves it within the resolution. A pulse width
whose shortest pulse (PULSE_MIN_RAMPS CLK ramps: no shorter pulse has both ramps) still captures
is that shortest pulse (its failing end NaN): at slow CLK transitions the ramps, not the flop,
bound the width.

Stimulus (50 % times; CLK edge at t_c = 4 P; every ramp of its pin's transition; stop at t_c + 2 P):
- setup, new value b: D = 1 - b; CLK high over [P, 2P] writes 1 - b; D -> b at t_c - s; CLK rises at t_c.
- hold, old value b: D = 1 - b; CLK pulse [P, 2P]; D -> b at 2.5 P; CLK rises at t_c; D -> 1 - b at t_c + h.
- pulse high, value b: as setup with s = 1.5 P, and CLK falls at t_c + w.
- pulse low, value b: D = 1 - b; CLK rises at P (captures 1 - b); D -> b at 2 P; CLK falls at t_c - w.
"""

from __future__ import annotations

import math
from collections.abc import Callable
from dataclasses import dataclass

from .. import spec
from ..extract import LayoutParasitics
from ..kit import Kit
from ..netlist import Cell as NetCell
from .model import OperatingPoint, Table, Timing
from .runs import LibRunner
from .sequential import (Bench, Edge, EdgeProbe, SequentialError, Hint, Wave, converge_phase, finer_step,
                         first_settled, map_runs, phase_for, ramp_s, run_edges, settle_allowances, tmax_for)

CRITERION_PCT = spec.VIOLATION_DELAY_DEGRADE_PCT  # the kit's violation_delay_degrade_pct
RESOLUTION_MIN_S = 0.25e-12   # bisection stops at max(this, RESOLUTION_REL x reference delay) (s)
RESOLUTION_REL = 1e-3
MAX_STEPS = 40                # bisection steps at most
BRACKET_STEPS = 6             # outward steps of the failing end at most
PULSE_MIN_RAMPS = 1.05        # the shortest pulse tried (its failing end): this many CLK ramps (0-100 %)
HINT_STEP_RES = 4             # a hinted bracket's first step: this many resolutions,
HINT_GROWTH = 4               # growing this many times per trial
CONSTRAINT_VARS = ("related_pin_transition", "constrained_pin_transition")  # the kit's vio_3_3_1 order
KINDS = ("setup", "hold", "pulse_high", "pulse_low")


@dataclass(frozen=True)
class Arc:
    """One constraint search: kind (KINDS), the edge of D it constrains ('rise'/'fall'; for the
    pulse widths the value captured: 'rise' captures 1), D and CLK transitions (s, 20-80 %), Q load (F)."""

    kind: str
    d_edge: str
    d_transition_s: float
    clk_transition_s: float
    load_f: float

    @property
    def captured(self) -> int:
        """The value Q takes at the edge when the trial passes."""
        rising = self.d_edge == "rise"
        return int(not rising) if self.kind == "hold" else int(rising)


@dataclass(frozen=True)
class Trial:
    """One run: offset or width (s), the measured edge, the delay bound (s), pass or not."""

    x_s: float
    edge: Edge
    bound_s: float
    passed: bool


@dataclass(frozen=True)
class ConstraintResult:
    """A search's result: value (s; the smallest passing offset or width), the failing end of the
    final bracket (s), the reference delay (s) and delay at the value (s), the phase (s) and
    the number of runs."""

    arc: Arc
    value_s: float
    fail_s: float
    ref_delay_s: float
    delay_s: float
    phase_s: float
    runs: int


def stimulus(arc: Arc, vdd_v: float, phase_s: float, x_s: float):
    """(pins, probe, t_stop_s) of one trial at offset or width x_s (module doc)."""
    p, b, tc = phase_s, arc.captured, 4 * phase_s
    rc, rd = ramp_s(arc.clk_transition_s), ramp_s(arc.d_transition_s)
    clk, d = Wave(0, vdd_v, rc), Wave(1 - b, vdd_v, rd)
    if arc.kind == "pulse_low":
        clk.edge(p, 1).edge(tc - x_s, 0).edge(tc, 1)
        d.edge(2 * p, b)
    else:
        clk.edge(p, 1).edge(2 * p, 0).edge(tc, 1)
        if arc.kind == "setup":
            d.edge(tc - x_s, b)
        elif arc.kind == "hold":
            d.edge(2.5 * p, b).edge(tc + x_s, 1 - b)
        else:
            d.edge(2.5 * p, b)
            clk.edge(tc + x_s, 0)
    probe = EdgeProbe("rise" if b else "fall", tc - rc / 2, tc + 2 * p)
    return {"CLK": clk.pts, "D": d.pts}, probe, tc + 2 * p


def reference_x(arc: Arc, phase_s: float) -> float:
    """The offset or width of the reference run: D long settled, a long pulse."""
    return phase_s if arc.kind.startswith("pulse") else 1.5 * phase_s


@dataclass(frozen=True)
class Setting:
    """What the reference run fixed for an arc's trials: the phase and largest step (s) and the
    reference edge (its delay: the criterion's base)."""

    phase_s: float
    tmax_s: float
    ref: Edge


def _run(runner: LibRunner, bench: Bench, arc: Arc, phase_s: float, tmax_s: float, x_s: float) -> Edge:
    pins, probe, t_stop = stimulus(arc, bench.op.vdd_v, phase_s, x_s)
    edge, = run_edges(runner, bench, pins, (probe,), arc.load_f, t_stop, tmax_s)
    return edge


def _settled(edge: Edge, vdd_v: float) -> bool:
    return (edge.delay_s is not None and edge.transition_s is not None and edge.settled_before(vdd_v)
            and edge.settled_after(vdd_v))


def reference(runner: LibRunner, bench: Bench, arc: Arc, hint: Hint | None = None) -> Setting:
    """The reference run: the first phase at which Q settles (module doc; searched from hint,
    sequential.first_settled), its step at most 1/10 of Q's transition there (sequential.finer_step)."""
    vdd = bench.op.vdd_v
    ramps = (ramp_s(arc.clk_transition_s), ramp_s(arc.d_transition_s))

    def attempt(k: int):
        p = phase_for(ramps, settle_allowances()[k])
        e = _run(runner, bench, arc, p, tmax_for(p), reference_x(arc, p))
        return (p, e) if _settled(e, vdd) else None
    k, got = first_settled(attempt, hint)
    if got is not None:
        p, e = got
        finer = finer_step([e], tmax_for(p))
        step = tmax_for(p) if finer is None else finer
        if finer is not None:
            e = _run(runner, bench, arc, p, finer, reference_x(arc, p))

        def run_at(j: int) -> list[Edge] | None:
            pj = phase_for(ramps, settle_allowances()[j])
            ej = _run(runner, bench, arc, pj, step, reference_x(arc, pj))
            return [ej] if _settled(ej, vdd) else None
        if _settled(e, vdd):
            k, (e,) = converge_phase(run_at, k, [e], hint)
            return Setting(phase_for(ramps, settle_allowances()[k]), step, e)
    raise SequentialError(bench.where(f"{arc}: Q does not settle in the reference run (phase up to "
                                      f"{phase_for(ramps, settle_allowances()[-1]):.4g} s)"))


def trial(runner: LibRunner, bench: Bench, arc: Arc, setting: Setting, x_s: float) -> Trial:
    """One trial at offset or width x_s: pass when the delay is within the criterion and Q ends at
    the captured value."""
    e = _run(runner, bench, arc, setting.phase_s, setting.tmax_s, x_s)
    if not e.settled_before(bench.op.vdd_v):
        raise SequentialError(bench.where(f"{arc}: Q at {e.q_before_v:.4g} V before the edge at offset "
                                          f"{x_s:.4g} s: not at its old rail"))
    return Trial(x_s, e, delay_bound_s(setting.ref.delay_s), passes(e, setting.ref.delay_s, bench.op.vdd_v))


def delay_bound_s(ref_delay_s: float) -> float:
    """The longest CLK->Q delay (s) that passes: the reference degraded by CRITERION_PCT."""
    return (1 + CRITERION_PCT / 100) * ref_delay_s


def passes(edge: Edge, ref_delay_s: float, vdd_v: float) -> bool:
    """The criterion: Q crossed 50 % to the captured value within delay_bound_s and ends at its rail."""
    return edge.delay_s is not None and edge.delay_s <= delay_bound_s(ref_delay_s) and edge.settled_after(vdd_v)


def _fail_start(arc: Arc, phase_s: float) -> tuple[float, float]:
    """(first failing-end guess, the farthest the stimulus allows) of an arc's bracket (s)."""
    rc, rd = ramp_s(arc.clk_transition_s), ramp_s(arc.d_transition_s)
    if arc.kind.startswith("pulse"):
        return PULSE_MIN_RAMPS * rc, PULSE_MIN_RAMPS * rc
    return -(rc + rd) / 2, -(phase_s - (rc + rd) / 2)


def _classic_bracket(at: Callable[[float], Trial], arc: Arc, phase_s: float) -> tuple[Trial, Trial, int]:
    """(failing end, passing end, runs): the passing end the reference offset, the failing end
    from _fail_start stepping outward (BRACKET_STEPS at most); the failing end may still pass
    (the caller decides)."""
    hi = at(reference_x(arc, phase_s))
    lo_x, far = _fail_start(arc, phase_s)
    lo, runs = at(lo_x), 2
    while lo.passed and lo_x != far and runs < 2 + BRACKET_STEPS:
        lo_x = max(far, 2 * lo_x)
        lo, runs = at(lo_x), runs + 1
    return lo, hi, runs


def _hinted_bracket(at: Callable[[float], Trial], arc: Arc, phase_s: float, centre_s: float,
                    res_s: float, step_s: float | None = None) -> tuple[Trial, Trial, int]:
    """(failing end, passing end, runs) from a trial at the hint's value: outward from it in steps
    of step_s (default HINT_STEP_RES x the resolution), growing HINT_GROWTH times per trial, until
    the other kind of result or the stimulus's end (the reference offset: passes; the farthest
    failing offset)."""
    far, top = _fail_start(arc, phase_s)[1], reference_x(arc, phase_s)
    x = min(max(centre_s, far), top)
    first, runs, d = at(x), 1, max(HINT_STEP_RES * res_s, step_s or 0.0)
    other = first
    while other.passed == first.passed:
        nxt = max(far, x - d) if first.passed else min(top, x + d)
        if nxt == other.x_s:
            break  # at the stimulus's end
        other, runs, d = at(nxt), runs + 1, d * HINT_GROWTH
        if other.passed == first.passed:
            first = other  # the bracket's near end moves out with it
    lo, hi = (other, first) if first.passed else (first, other)
    return lo, hi, runs


def search(runner: LibRunner, bench: Bench, arc: Arc, hint: Hint | None = None,
           step_s: float | None = None) -> ConstraintResult:
    """The smallest passing offset or width of one arc, bracketed and bisected (module doc). hint:
    where the reference's settling allowance search starts, and the value a search of the same
    kind and edge found last (the bracket grows out from it, its first step step_s where given);
    updated with this search's."""
    st = reference(runner, bench, arc, hint)
    res = max(RESOLUTION_MIN_S, RESOLUTION_REL * st.ref.delay_s)

    def at(x: float) -> Trial:
        return trial(runner, bench, arc, st, x)
    last = None if hint is None else hint.values.get((arc.kind, arc.d_edge))
    lo, hi, runs = (_classic_bracket(at, arc, st.phase_s) if last is None
                    else _hinted_bracket(at, arc, st.phase_s, last, res, step_s))
    runs += 1  # the reference
    if lo.passed and arc.kind.startswith("pulse"):  # the shortest pulse the ramps allow captures
        return _found(hint, ConstraintResult(arc, lo.x_s, math.nan, st.ref.delay_s, lo.edge.delay_s, st.phase_s, runs))
    if lo.passed or not hi.passed:
        raise SequentialError(bench.where(f"{arc}: {'passes' if lo.passed else 'fails'} at {lo.x_s if lo.passed else hi.x_s:.4g} s, "
                                          f"the end of the stimulus's range: no bracket"))
    for _ in range(MAX_STEPS):
        if hi.x_s - lo.x_s <= res:
            break
        t = at((hi.x_s + lo.x_s) / 2)
        runs += 1
        hi, lo = (t, lo) if t.passed else (hi, t)
    return _found(hint, ConstraintResult(arc, hi.x_s, lo.x_s, st.ref.delay_s, hi.edge.delay_s, st.phase_s, runs))


def search_from(runner: LibRunner, bench: Bench, arc: Arc, start_s: float, hint: Hint | None = None,
                step_s: float | None = None) -> ConstraintResult:
    """search with its bracket grown out from start_s (a table's value there, or a neighbour's
    width; its first step step_s where given): the same bracketed bisection to the same
    resolution, in fewer trials where start_s is close."""
    hint = Hint() if hint is None else hint
    hint.values[arc.kind, arc.d_edge] = start_s
    return search(runner, bench, arc, hint, step_s)


def _found(hint: Hint | None, r: ConstraintResult) -> ConstraintResult:
    if hint is not None:
        hint.values[r.arc.kind, r.arc.d_edge] = r.value_s
    return r


def constraint_time(runner: LibRunner, kit: Kit, cell: NetCell, op: OperatingPoint, kind: str, d_edge: str,
                    d_transition_s: float, clk_transition_s: float, load_f: float,
                    layout: LayoutParasitics | None = None) -> ConstraintResult:
    """Setup ('setup') or hold ('hold') time (s) for D's edge d_edge ('rise'/'fall') at any D and
    CLK transitions (s) and Q load (F), on or off a table's grid."""
    if kind not in ("setup", "hold"):
        raise ValueError(f"constraint kind {kind!r}: use 'setup' or 'hold'")
    return search(runner, Bench(kit, cell, op, layout), Arc(kind, d_edge, d_transition_s, clk_transition_s, load_f))


def constraint_trial(runner: LibRunner, kit: Kit, cell: NetCell, op: OperatingPoint, arc: Arc, x_s: float,
                     layout: LayoutParasitics | None = None) -> Trial:
    """One trial of an arc at offset or width x_s (s) against its own reference run: for checking
    a table's value (just inside passes, just past fails)."""
    bench = Bench(kit, cell, op, layout)
    return trial(runner, bench, arc, reference(runner, bench, arc), x_s)


@dataclass(frozen=True)
class PulseWidth:
    """Minimum pulse width (s) of one CLK level ('high'/'low') at one CLK transition: the larger
    over capturing 1 and 0. searches: the bracketed searches made (the value captured first, and
    the other where it failed at the first's width); other_trial: the other value's one trial at
    width_s where it passed there (its own width no larger), else None."""

    level: str
    width_s: float
    searches: tuple[ConstraintResult, ...]
    other_trial: Trial | None = None


PULSE_FIRST = "pulse_first"   # a Hint.values key: per level kind, the captured value's edge searched first
PULSE_START_STEP = 0.01       # a pulse width's bracket from a start: first step this fraction of the start


def pulse_width(runner: LibRunner, bench: Bench, level: str, clk_transition_s: float, load_f: float,
                start_s: float | None = None, hint: Hint | None = None) -> PulseWidth:
    """The shortest CLK pulse (level 'high' or 'low', 50 %-50 %, s) that still captures with the
    delay criterion, the larger over capturing 1 and 0 (module doc); D ramps with the CLK's
    transition. One value is searched (search, or search_from start_s: first the one whose width
    was the larger at the task's last point, hint); the other is tried once at that width: a pass
    there makes that width the larger (the smallest width both pass: the first fails one
    resolution below it), a fail has the other searched from there (search_from). start_s: the
    expected width, where the first bracket starts; a bracket from a start steps out by
    PULSE_START_STEP of it first (the start is a table's lookup, a few % off)."""
    kind = f"pulse_{level}"
    first = "rise" if hint is None else hint.values.get((PULSE_FIRST, kind), "rise")
    other = "fall" if first == "rise" else "rise"
    arcs = {e: Arc(kind, e, clk_transition_s, clk_transition_s, load_f) for e in (first, other)}
    r1 = (search(runner, bench, arcs[first], hint) if start_s is None
          else search_from(runner, bench, arcs[first], start_s, hint, PULSE_START_STEP * start_s))
    t = trial(runner, bench, arcs[other], reference(runner, bench, arcs[other], hint), r1.value_s)
    if t.passed:
        return PulseWidth(level, r1.value_s, (r1,), t)
    r2 = search_from(runner, bench, arcs[other], r1.value_s, hint, PULSE_START_STEP * r1.value_s)
    if hint is not None:
        hint.values[PULSE_FIRST, kind] = other if r2.value_s > r1.value_s else first
    return PulseWidth(level, max(r1.value_s, r2.value_s), (r1, r2))


def min_pulse_width(runner: LibRunner, kit: Kit, cell: NetCell, op: OperatingPoint, level: str,
                    clk_transition_s: float, load_f: float, layout: LayoutParasitics | None = None) -> PulseWidth:
    """pulse_width of the cell at one operating point."""
    return pulse_width(runner, Bench(kit, cell, op, layout), level, clk_transition_s, load_f)


def pulse_widths(runner: LibRunner, bench: Bench, clk_transition_s: float, load_f: float,
                 jobs: int = 1) -> tuple[PulseWidth, PulseWidth]:
    """(high, low) minimum pulse widths (pulse_width), the two levels shared among jobs processes."""
    return tuple(map_runs(runner, pulse_width, [(bench, lv, clk_transition_s, load_f) for lv in ("high", "low")], jobs))


def _point(runner: LibRunner, bench: Bench, arc: Arc) -> float:
    return search(runner, bench, arc).value_s


def constraint_timings(runner: LibRunner, bench: Bench, clk_transitions_s: tuple[float, ...],
                       d_transitions_s: tuple[float, ...], load_f: float, jobs: int = 1) -> tuple[Timing, Timing]:
    """(setup_rising, hold_rising) timing groups of D: rise_constraint and fall_constraint over CLK
    transition (index_1, related_pin_transition) x D transition (index_2, constrained_pin_transition),
    the kit's template order."""
    arcs = [Arc(k, e, dt, ct, load_f) for k in ("setup", "hold") for e in ("rise", "fall")
            for ct in clk_transitions_s for dt in d_transitions_s]
    vals = dict(zip(arcs, map_runs(runner, _point, [(bench, a) for a in arcs], jobs)))

    def table(kind: str, edge: str) -> Table:
        return Table(*CONSTRAINT_VARS, tuple(clk_transitions_s), tuple(d_transitions_s),
                     tuple(tuple(vals[Arc(kind, edge, dt, ct, load_f)] for dt in d_transitions_s)
                           for ct in clk_transitions_s))
    return tuple(Timing("CLK", f"{k}_rising", None, {"rise_constraint": table(k, "rise"),
                                                    "fall_constraint": table(k, "fall")})
                 for k in ("setup", "hold"))

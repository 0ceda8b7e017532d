"""Outcome rules: measured settling before the strike, and no effect / glitch / upset after it.

- Settled: the output shows the written bit (the cells' first outputs follow the held value
  in every hold condition), every storage node of the struck latch within RAIL_BAND of a rail (or
  beyond it),
  the two storage nodes on opposite rails, and every observed node moving slower than
  SLOPE_LIMIT at the end of each write phase and of the hold.
- No effect: the output moves less than spec.GLITCH_FRACTION of the swing; glitch: it moves more but
  the stored value recovers; upset: the latch holds the wrong value once settled again (every
  storage node and output on a rail and still; floating stack nodes may still be relaxing).
"""

from __future__ import annotations

from dataclasses import dataclass

from . import spec
from .errors import UtflipError
from .model import Corner, Plan, Strike
from .gates import is_glitch
from .runner import CellModel, Engine
from .storage import Latch

RAIL_BAND = 0.03          # fraction of the supply ("within a few % of a rail")
SLOPE_LIMIT = 1e-3 / 1e-9  # fraction of the supply per second (0.1 % of the supply per ns)
T_PHASE_START_S = spec.T_PHASE_START_NS * 1e-9
T_PHASE_MAX_S = spec.t_phase_max_ns() * 1e-9  # the longest phase tried (20.48 us). On the extracted layout
# at 0.7 V, -50 C, tt, the slave latches of four flip-flops settle later than 3/4 of a 5.12 us phase
# (dfxtp_1: 4.13 us after the hold edge); with 10.24 us they settle (issue 17: one doubling of margin)
STATE_BAND = 0.05         # fraction of the supply: a latch's levels after phases P and 2P agree within this
# (floating stack nodes drift through leakage by 2-3 % of the supply per doubling for microseconds)
POST_WINDOWS = (1, 2, 4)  # post-strike windows tried in turn (write phases); the last decides
LONG_WINDOWS = (16, 64)   # write phases, tried in turn only while the latch stays undecided: at
# 0.7 V, -50 C a latch written in a 10 ns phase hung balanced for more than 4 phases after strikes
# within 1 % of Qcrit (search failed in both engines), where the recovery runs on the hvt keepers
UNDECIDED_FRACTION = 0.01  # of the supply: storage nodes closer than this after the last window
PROBE_POINTS_PER_PHASE = 400
# Strike transients: steps of at most tmax_s inside the strike window (model.STRIKE_WINDOW_S from
# the strike's start); elsewhere at most t_phase / QUIET_STEPS_PER_PHASE, scaled by tmax_s /
# QUIET_REF_TMAX_S so that halving tmax_s halves every maximum step of the run.
QUIET_STEPS_PER_PHASE = 400
QUIET_REF_TMAX_S = 10e-12


class PointFailed(UtflipError):
    """The point cannot be measured (did not settle, or ngspice failed): reported, never a number."""


class Unwritable(PointFailed):
    """The latch does not hold the written bit within the longest write phase (T_PHASE_MAX_S): a
    measured outcome of the cell at this corner (status 'unwritable'), not a failed run. The
    message gives why and the levels seen at the longest phase."""


class Undecided(PointFailed):
    """A strike left the latch metastable and undecided: its charge is within a hair of Qcrit.

    The search may step around it (q_fc, fC); anything else reports the point failed."""

    def __init__(self, message: str, q_fc: float) -> None:
        super().__init__(message)
        self.q_fc = q_fc


@dataclass(frozen=True)
class Timing:
    """Measured timing of a written state: write-phase length, wait after the hold edge (s)."""

    t_phase_s: float
    t_wait_s: float
    settle_s: float  # measured settling time after the last hold edge


@dataclass(frozen=True)
class State:
    """A settled written state: corner, bit, timing and each observed node's settled level (V)."""

    corner: Corner
    bit: int
    timing: Timing
    levels: dict[str, float]


def _rail(v: float, vdd: float) -> int | None:
    """0 or 1 for a node within RAIL_BAND of a rail or beyond it (V), None in between.

    Beyond counts: at 0.7 V, -50 C a storage node pushed below ground by a clock edge relaxes back
    through junction leakage for microseconds (dlxbn_1 a_560_47# at -25 mV, 24 mV beyond the band's
    edge, at the strike, -15 mV a phase later); it stores a 0 all the while."""
    if v <= RAIL_BAND * vdd:
        return 0
    if v >= (1 - RAIL_BAND) * vdd:
        return 1
    return None


def _latched(latch: Latch, levels: dict[str, float], vdd: float) -> tuple[int, ...] | None:
    """Rails of the latch's storage nodes if each is on a rail and they differ, else None."""
    rails = tuple(_rail(levels[n.lower()], vdd) for n in latch.storage_nodes)
    if None in rails or len(set(rails)) < 2:
        return None
    return rails  # type: ignore[return-value]


def _logic(latch: Latch, levels: dict[str, float], vdd: float) -> tuple[bool, ...]:
    """The stored value as logic levels: each storage node above half the supply or not.

    The strike checks the stored value with this, not with the rail band: the settle probe already
    measured the band, and at 0.7 V, -50 C a weak node that the probe saw inside it (0.6845 V at
    its end) sat 2 mV outside it at the strike in the strike transient (0.6766 V against the edge
    at 0.679 V; ngspice integrates the leakage-driven drift with other steps there)."""
    return tuple(levels[n.lower()] > 0.5 * vdd for n in latch.storage_nodes)


def probe_plan(corner: Corner, latch: Latch, bit: int, t_phase_s: float) -> Plan:
    return Plan(corner, latch.hold, bit, t_phase_s, 5 * t_phase_s, None,
                t_phase_s / PROBE_POINTS_PER_PHASE)


def _probe(engine: Engine, model: CellModel, latch: Latch, corner: Corner, bit: int,
           t_phase: float) -> tuple[dict[str, float], float | None, str]:
    """One settle probe at t_phase (s): every observed node's level at its end (V), the settling
    time after the hold edge (s) if the probe shows a settled latch, else None, and why not ('')."""
    vdd = corner.vdd_v
    plan = probe_plan(corner, latch, bit, t_phase)
    r = engine.run(model, plan)
    levels = {k: tr.v_end for k, tr in r.traces.items()}
    limit = SLOPE_LIMIT * vdd
    fast = max(r.traces, key=lambda n: r.traces[n].slope_phase_ends_v_per_s)
    if r.traces[fast].slope_phase_ends_v_per_s > limit:
        return levels, None, (f"{fast} moving {r.traces[fast].slope_phase_ends_v_per_s * 1e-6:.3g} mV/ns "
                              f"at the end of a write phase")
    fast = max(r.traces, key=lambda n: r.traces[n].slope_end_v_per_s)
    if r.traces[fast].slope_end_v_per_s > limit:
        return levels, None, f"{fast} moving {r.traces[fast].slope_end_v_per_s * 1e-6:.3g} mV/ns at the end"
    out = model.roles.outputs[0].lower()
    if _rail(levels[out], vdd) != bit:  # the output shows the written bit in every hold
        return levels, None, f"output {out} at {levels[out]:.3f} V, not the written {bit}"
    # every latch of the cell written: its storage nodes within RAIL_BAND of a rail (here not
    # beyond it): at 0.7 V, ss, 27 C dfxtp_1's master node a_466_413# sat 23-42 mV above the
    # supply after 20-40 ns phases, still recovering from the write, while the slave was struck
    for n in (n.lower() for l in model.latches for n in l.storage_nodes):
        if not (abs(levels[n]) <= RAIL_BAND * vdd or abs(levels[n] - vdd) <= RAIL_BAND * vdd):
            return levels, None, f"storage node {n} at {levels[n]:.3f} V, off the rails"
    if not _latched(latch, levels, vdd):
        return levels, None, "storage nodes " + ", ".join(
            f"{n}={levels[n.lower()]:.3f} V" for n in latch.storage_nodes) + " not on opposite rails"
    t_set = max(max(r.traces[n.lower()].t_last_outside_s for n in latch.storage_nodes)
                - plan.t_hold_s, 0.0)
    if t_set > 0.75 * t_phase:
        return levels, None, f"latch settled {t_set * 1e9:.3g} ns after the hold edge, later than 3/4 of the phase"
    return levels, t_set, ""


def settle(engine: Engine, model: CellModel, latch: Latch, corner: Corner, bit: int,
           start_phase_s: float = T_PHASE_START_S) -> State:
    """Write bit, hold, and measure when the latch has settled; lengthen the phases until it does.

    A phase is taken when its probe shows a settled latch and the probe at twice the phase ends
    with every net of the latch (storage nodes and the stack nodes of its struck points) within
    STATE_BAND of the same level: the state struck does not depend on the phase length. The other
    latches' floating nodes are not compared (at 0.7 V, 125 C dfrtp_2's master-latch stack node
    a_651_413# still moved by 0.16 V between 5 and 10 us phases). At 0.7 V, ss, 27 C dfxtp_1's
    stack node a_975_413# ended a 20 ns-phase probe at 0.70 V and a 2.56 us one at 0.42 V (it
    drifts through leakage too slowly for any slope limit to see), and a_891_413# 0to1 had Qcrit
    22.6 fC at the 20 ns phase, none up to 100 fC at 40 ns, 69 fC at 80 ns and 1.2 fC from 320 ns on.
    Phases double from start_phase_s (s; T_PHASE_START_S times a power of two), so a search that
    knows roughly where settling starts (another engine's timing) skips the shorter probes."""
    vdd = corner.vdd_v
    own = {sp.net.lower() for sp in latch.struck_points} | {n.lower() for n in latch.storage_nodes}
    t_phase = T_PHASE_START_S
    while t_phase * 1.5 < start_phase_s:
        t_phase *= 2
    levels, t_set, why = _probe(engine, model, latch, corner, bit, t_phase)
    worst = f" (at {t_phase * 1e9:g} ns phases: {why})" if why else ""
    while t_phase <= T_PHASE_MAX_S:
        if t_set is None:
            t_phase *= 2
            if t_phase <= T_PHASE_MAX_S:
                levels, t_set, why = _probe(engine, model, latch, corner, bit, t_phase)
                worst = f" (at {t_phase * 1e9:g} ns phases: {why})" if why else worst
            continue
        levels2, t_set2, why2 = _probe(engine, model, latch, corner, bit, 2 * t_phase)
        dv = {n: abs(levels2[n] - levels[n]) for n in own if n in levels}
        node = max(dv, key=dv.get)
        if dv[node] <= STATE_BAND * vdd:
            # strike one whole phase after the hold edge, not at a multiple of the measured
            # settling time: floating stack nodes drift for microseconds at -50 C, and a
            # strike time that followed each engine's own settling measurement made the
            # solver and ngspice strike those nodes at different voltages
            return State(corner, bit, Timing(t_phase, t_phase, t_set), levels)
        worst = f" ({node} at {levels[node]:.3f} V after {t_phase * 1e9:g} ns phases, {levels2[node]:.3f} V after twice that)"
        t_phase *= 2
        levels, t_set = levels2, t_set2
        if why2:
            worst = f" (at {t_phase * 1e9:g} ns phases: {why2})"
    raise Unwritable(f"latch {'/'.join(latch.storage_nodes)} did not settle with bit {bit} "
                     f"at {corner.vdd_v} V, {corner.temp_c} C within {T_PHASE_MAX_S*1e6:.2f} us phases" + worst
                     + "; at the longest phase " + _levels_text(model, latch, levels))


def _levels_text(model: CellModel | None, latch: Latch, levels: dict[str, float]) -> str:
    """The storage nodes' and the first output's levels (V), as 'a=0.700 V, b=0.000 V, q=0.700 V'."""
    nets = [n.lower() for n in latch.storage_nodes]
    if model is not None:
        nets.append(model.roles.outputs[0].lower())
    return ", ".join(f"{n}={levels[n]:.3f} V" for n in nets if n in levels)


def _decide_unsettled(latch: Latch, pre: dict[str, float], end: dict[str, float], out: str,
                      vdd: float) -> str | None:
    """'upset' or 'recovered' for a latch not settled after a strike's window (levels V at the
    strike and at the window's end), or None while its loop is balanced (see strike())."""
    a, b = (end[n.lower()] for n in latch.storage_nodes)
    a0, b0 = (pre[n.lower()] for n in latch.storage_nodes)
    if (a - 0.5 * vdd) * (b - 0.5 * vdd) >= 0:  # both on one side: the output decides
        return "upset" if (end[out] > 0.5 * vdd) != (pre[out] > 0.5 * vdd) else "recovered"
    if abs(a - b) >= UNDECIDED_FRACTION * vdd:
        return "upset" if (a - b) * (a0 - b0) < 0 else "recovered"
    return None


@dataclass(frozen=True)
class Outcome:
    """Outcome of one strike: 'none', 'glitch' or 'upset', with the output excursion (fraction)."""

    kind: str
    excursion: float
    metastable: bool = False  # decided by the sign of the storage-node difference (see strike())


def strike_plan(state: State, latch: Latch, net: str, direction: str, q_fc: float,
                tmax_s: float, post_factor: int = 1) -> Plan:
    tm = state.timing
    t_s = round(3 * tm.t_phase_s + tm.t_wait_s, 15)  # on a 1 fs grid: the deck's time is exact
    strike = Strike(net, direction, q_fc, t_s)
    quiet = max(tm.t_phase_s / QUIET_STEPS_PER_PHASE * tmax_s / QUIET_REF_TMAX_S, tmax_s)
    return Plan(state.corner, latch.hold, state.bit, tm.t_phase_s,
                t_s + post_factor * tm.t_phase_s, strike, tmax_s, quiet)


def strike(engine: Engine, model: CellModel, latch: Latch, state: State, net: str, direction: str,
           q_fc: float, tmax_s: float, windows: tuple[int, ...] = POST_WINDOWS) -> Outcome:
    """Run one strike of q_fc and classify it; lengthen the post-strike window until settled.

    windows: post-strike windows (in write phases) tried in turn. A strike expected within a few %
    of Qcrit may hang metastable for hundreds of ns at 0.7 V: (POST_WINDOWS[-1],) runs it once
    with the longest window instead of up to three times. A latch still undecided (storage nodes
    within UNDECIDED_FRACTION of each other) after the last window gets the LONG_WINDOWS in turn
    before the strike is reported Undecided."""
    vdd = state.corner.vdd_v
    before = _latched(latch, state.levels, vdd)
    out = model.roles.outputs[0].lower()
    # the nodes whose settling decides the outcome: every latch's storage nodes and the outputs
    # (a floating stack node relaxes through leakage for far longer and stores nothing)
    decisive = {n.lower() for l in model.latches for n in l.storage_nodes} | {o.lower() for o in model.roles.outputs}

    def attempt(k: int) -> tuple[Outcome | None, dict[str, float], dict[str, float], float]:
        """The strike with a post-strike window of k phases: its outcome if the latch has settled
        (else None), the levels at the strike and at the end (V), the output excursion (fraction)."""
        plan = strike_plan(state, latch, net, direction, q_fc, tmax_s, k)
        r = engine.run(model, plan)
        pre = {n: tr.v_at_strike for n, tr in r.traces.items()}
        if _logic(latch, pre, vdd) != _logic(latch, state.levels, vdd):
            raise PointFailed(f"stored state at the strike differs from the settled probe ({net})")
        end = {n: tr.v_end for n, tr in r.traces.items()}
        still = all(r.traces[n].slope_end_v_per_s <= SLOPE_LIMIT * vdd for n in decisive)
        after = _latched(latch, end, vdd)
        o = r.traces[out]
        exc = max(o.v_max_after - o.v_at_strike, o.v_at_strike - o.v_min_after) / vdd
        if after is None or not still:
            return None, pre, end, exc
        if after != before:
            return Outcome("upset", exc), pre, end, exc
        return Outcome("glitch" if is_glitch(exc) else "none", exc), pre, end, exc

    for k in windows:
        got, pre, end, exc = attempt(k)
        if got is not None:
            return got
    # Still not settled after the last post-strike window: the outcome is decided there and marked
    # metastable. A loop whose storage nodes lie on either side of mid-supply, apart by
    # UNDECIDED_FRACTION or more, resolves the way it leans (the charge is within a hair of Qcrit;
    # the hang time grows as log 1/|Q - Qcrit|): that sign decides. Storage nodes both on one
    # side of mid-supply are no balanced loop but a slow state with the register's output where
    # the strike left it (ss, 0.9 V, -50 C: dfrtp_2's slave nodes at 0.2-0.5 V with q at the
    # wrong rail for more than 16 phases after strikes of 11-17.5 fC on a_1283_21#, in both
    # engines, whose node order there differed): what the output shows decides. Only a loop
    # balanced within UNDECIDED_FRACTION runs the long windows, one after another.
    longer = [w for w in LONG_WINDOWS if w > k]
    while True:
        kind = _decide_unsettled(latch, pre, end, out, vdd)
        if kind is not None:
            return Outcome(kind if kind == "upset" else ("glitch" if is_glitch(exc) else "none"), exc, True)
        if not longer:
            raise Undecided(f"{net} {direction} {q_fc:.4g} fC: cell still metastable, undecided, "
                            f"after {k} post-strike windows", q_fc)
        k = longer.pop(0)
        got, pre, end, exc = attempt(k)
        if got is not None:
            return got

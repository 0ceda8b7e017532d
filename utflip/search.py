"""Qcrit search for one struck net and direction: settle both written bits, bracket, bisect.

The search never caps silently: with no upset up to q_max_fc the result is 'censored' and carries
no number; an upset at some charge but none at a larger one is 'non_monotonic'; a net that sits
at the same level for both stored bits (a stack node at 0.7-0.8 V, -50 C) has no high or low state
to strike in that direction: 'no_state', with the levels, counted and reported but not a failure;
a latch that does not hold the written bit within the longest write phase is 'unwritable' (a
measured outcome: where the cell stops working), with the levels seen at that phase; a point whose
runs fail (ngspice abort, a run that ends early, a strike left undecided) is 'failed' with the reason.

A Hint (another engine's result for the same point, e.g. the table solver's) only chooses where
the search starts: its first strikes sit just above and below the hinted Qcrit, its settling
starts at the hinted phase length (any phase that this engine's probe finds settled is valid).
The result is still a bracket verified by this engine's own runs (an upset at the upper end, none
at the lower end), to the same resolution. A hinted search skips the confirming strike at
CONFIRM_FACTOR x Qcrit: the hint's own search made it, and `utflip playback` strikes every table
row again at 0.95 and 1.05 Qcrit in ngspice.
A strike that leaves the latch metastable and undecided lies within a hair of Qcrit: the search
steps to q(1 +- d), d = max(resolution/3, UNDECIDED_STEP), around it instead of failing the point;
where that band is wider than the resolution asked (a fine solver search), the result keeps the
band's bracket and says so in its message.

Every strike charge is finite and positive (anything else is a defect and raises UtflipError); a
Hint refuses a Qcrit that is not, and a search never strikes such a hinted Qcrit. One search
strikes at most MAX_STRIKES times: reaching that count ends it 'failed', naming the count.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from .errors import UtflipError
from .model import Corner
from . import spec
from .ngspice import NgspiceRunError
from .outcome import (POST_WINDOWS, T_PHASE_START_S, Outcome, PointFailed, State, Undecided, Unwritable,
                      settle, strike)
from .runner import CellModel, Engine
from .storage import Latch

Q_START_FC = 2.0
Q_MIN_FC = 0.01
MIN_LEVEL_DIFFERENCE = 0.1  # fraction of the supply between the net's levels for the two bits
CONFIRM_FACTOR = 1.5  # an extra strike above Qcrit checks that upsets stay upsets
UNDECIDED_STEP = 1 / 300  # smallest relative step around an undecided (metastable) strike
NEAR_HINT = 0.1       # strikes within this fraction of a hinted Qcrit run the longest window at once
# Strikes of one search (undecided ones and the strikes around them included). Chosen from counts:
# the Qcrit searches of the committed sample tables (docs/sample) took at most 27 transients,
# settling included; the model latch of tests/test_search_bounds.py (threshold 0.005-150 fC,
# resolution 1e-9 to 0.49, no hint, a censored one, hints 1e-4x to 1e4x the threshold or at
# 1e-6, 0.01 and 99.9 fC) needs at most 74 strikes (resolution 1e-9, a 1e-6 fC hint). 200 is
# over twice that; doubling from 2 fC to the float limit alone would take about 1000.
MAX_STRIKES = 200


def _positive(q: float) -> bool:
    """q is a finite number above zero."""
    try:
        return math.isfinite(q) and q > 0
    except TypeError:
        return False


@dataclass(frozen=True)
class SearchSettings:
    resolution: float = spec.RESOLUTION  # relative: bisection stops when (hi - lo) <= resolution * hi
    q_max_fc: float = spec.Q_MAX_FC
    tmax_s: float = spec.TMAX_PS * 1e-12  # maximum timestep of strike transients (s)


@dataclass
class QcritResult:
    """Qcrit (fC) of one net and direction at one corner, with how it was found."""

    cell: str
    corner: Corner
    hold: str
    net: str
    direction: str
    status: str                       # ok / censored / no_state / unwritable / failed / non_monotonic
    qcrit_fc: float | None = None
    resolution_fc: float | None = None
    bit: int | None = None
    stored_before: int | None = None  # the stored (written) bit before the strike
    n_transients: int = 0             # transients the search used (simulated + from the cache)
    n_simulated: int = 0              # of which simulated afresh
    message: str = ""
    metastable_runs: int = 0
    source: str = "ngspice"           # engine that produced the value (ngspice or solver)
    netlist: str = "plain"            # netlist simulated: 'plain' or 'extracted' 
    t_phase_s: float | None = None    # write-phase length (s) of the settled state struck
    t_phases_s: tuple[float, float] | None = None  # write-phase lengths (s) of the settled bits 0 and 1
    tested: list[tuple[float, str]] = field(default_factory=list)


@dataclass(frozen=True)
class Hint:
    """Where to start a search: another engine's status, Qcrit (fC) and phase lengths (s): of the
    state struck, and of the settled bits 0 and 1 (each bit's settling starts at its own, so that
    the searches of every net of a latch probe the same phases and share their runs)."""

    status: str
    qcrit_fc: float | None = None
    t_phase_s: float | None = None
    t_phases_s: tuple[float, float] | None = None

    def __post_init__(self) -> None:
        if self.qcrit_fc is not None and not _positive(self.qcrit_fc):
            raise UtflipError(f"hint Qcrit {self.qcrit_fc!r} fC: a hint's Qcrit must be finite and positive")

    @staticmethod
    def of(r: "QcritResult", factor: float = 1.0) -> "Hint":
        """r's result as a hint: the middle of its bracket (times factor: a correction to this
        engine). A table's Qcrit is the bracket's upper end, on average half a resolution above
        the threshold; a search centred there would strike its lower end at the threshold itself
        and need a third strike about every other time. A factor that is not finite and positive
        raises UtflipError (so does a Qcrit that comes out so)."""
        where = f"{r.cell} {r.net} {r.direction} {r.corner.vdd_v:g}V {r.corner.temp_c:g}C"
        if not _positive(factor):
            raise UtflipError(f"hint factor {factor!r} for {where}: a factor must be finite and positive")
        q = None
        if r.status == "ok" and r.qcrit_fc is not None:
            q = (r.qcrit_fc - 0.5 * (r.resolution_fc or 0.0)) * factor
            if not _positive(q):
                raise UtflipError(f"hint Qcrit {q!r} fC for {where} (Qcrit {r.qcrit_fc!r} fC, resolution "
                                  f"{r.resolution_fc!r} fC, factor {factor!r}): a hint's Qcrit must be finite "
                                  f"and positive")
        return Hint(r.status, q, r.t_phase_s, r.t_phases_s)

    def start_phase_s(self, bit: int) -> float:
        """Where bit's settling starts (s): its own phase, else the struck state's."""
        t = self.t_phases_s[bit] if self.t_phases_s else self.t_phase_s
        return max(T_PHASE_START_S, t or 0.0)


def _choose_state(states: list[State], net: str, direction: str) -> State:
    """The written state in which the net is high (1to0) or low (0to1)."""
    key = net.lower()
    pick = max if direction == "1to0" else min
    return pick(states, key=lambda s: s.levels[key])


class _Bracket:
    """lo: largest charge (fC) without upset (0: none yet); hi: smallest with an upset (None: none);
    strikes: the strikes made, at most MAX_STRIKES."""

    def __init__(self, classify, res: QcritResult, resolution: float) -> None:
        self.classify, self.res, self.r = classify, res, resolution
        self.lo, self.hi = 0.0, None
        self.band: tuple[float, float] | None = None  # the strikes around the last undecided one
        self.strikes = 0

    def _one(self, q: float) -> None:
        """One strike at q fC: a charge that is not finite and positive raises UtflipError; a
        strike past MAX_STRIKES fails the point (PointFailed, naming the count)."""
        if not _positive(q):
            raise UtflipError(f"strike at {q!r} fC: a strike charge must be finite and positive")
        if self.strikes >= MAX_STRIKES:
            hi = "none" if self.hi is None else f"{self.hi:.4g} fC"
            raise PointFailed(f"search stopped after {MAX_STRIKES} strikes (MAX_STRIKES), before a bracket "
                              f"to the resolution: largest charge without upset {self.lo:.4g} fC, "
                              f"smallest with one {hi}")
        self.strikes += 1
        o: Outcome = self.classify(q)
        self.res.tested.append((q, o.kind))
        self.res.metastable_runs += o.metastable
        if o.kind == "upset":
            self.hi = q if self.hi is None else min(self.hi, q)
        else:
            self.lo = max(self.lo, q)

    def test(self, q: float) -> None:
        """Strike q fC; an undecided (metastable) run is replaced by strikes at q(1 +- d),
        d = max(r/3, UNDECIDED_STEP)."""
        try:
            self._one(q)
        except Undecided:
            self.res.tested.append((q, "undecided"))
            self.res.metastable_runs += 1
            d = max(self.r / 3, UNDECIDED_STEP)
            for q2 in (q * (1 + d), q * (1 - d)):
                self._one(q2)  # undecided again: the point fails
            self.band = (q * (1 - d), q * (1 + d))

    def inside_band(self) -> bool:
        """The bracket lies within the strikes around an undecided one: a finer bisection would
        strike inside the metastable band again."""
        return (self.band is not None and self.hi is not None
                and self.lo >= self.band[0] * (1 - 1e-12) and self.hi <= self.band[1] * (1 + 1e-12))


def _from_hint(b: _Bracket, hint_q: float, settings: SearchSettings, res: QcritResult) -> bool:
    """Bracket around a hinted Qcrit (fC, finite and positive): strikes just above and below it,
    then steps growing from one resolution. False when the search ended here (res says how)."""
    q_max = settings.q_max_fc
    w = settings.resolution / 2
    b.test(min(hint_q * (1 + w), q_max))
    if b.hi is not None:
        b.test(hint_q * (1 - w))
    step = 2 * w  # a hit on the first step leaves a bracket of exactly the resolution
    while b.hi is None:  # the hint was low: step up, growing the step
        if b.lo >= q_max:
            res.status = "censored"
            res.message = f"no upset up to {q_max:g} fC"
            return False
        b.test(min(b.lo * (1 + step), q_max))
        step *= 2
    while b.lo == 0.0:  # the hint was high: step down
        q = b.hi / (1 + step)
        if q < Q_MIN_FC:
            res.message = f"upset even at {b.hi:.3g} fC"
            return False
        b.test(q)
        step *= 2
    return True


def _from_scratch(b: _Bracket, q_max_fc: float, res: QcritResult) -> bool:
    """Bracket from Q_START_FC: halving after an upset, doubling without one. False when the
    search ended here (res says how)."""
    b.test(Q_START_FC)
    while b.lo == 0.0 and b.hi is not None:
        q = b.hi / 2
        if q < Q_MIN_FC:
            res.message = f"upset even at {b.hi:.3g} fC"
            return False
        b.test(q)
    while b.hi is None:
        if b.lo >= q_max_fc:
            res.status = "censored"
            res.message = f"no upset up to {q_max_fc:g} fC"
            return False
        b.test(min(b.lo * 2, q_max_fc))
    return True


def _finish(b: _Bracket, settings: SearchSettings, res: QcritResult, confirm: bool) -> None:
    """Bisect the bracket to the resolution (or the band of an undecided strike), strike
    CONFIRM_FACTOR x Qcrit when confirm, and set res: 'ok' or 'non_monotonic'."""
    while b.hi - b.lo > settings.resolution * b.hi and not b.inside_band():
        b.test(0.5 * (b.lo + b.hi))
    if b.hi - b.lo > settings.resolution * b.hi:
        res.message = (f"metastable within {b.band[0]:.4g}-{b.band[1]:.4g} fC: resolution "
                       f"{(b.hi - b.lo) / b.hi:.2%}, not the {settings.resolution:.2%} asked")
    hi, lo = b.hi, b.lo
    q_confirm = min(CONFIRM_FACTOR * hi, settings.q_max_fc)
    if confirm and q_confirm > hi:
        b.test(q_confirm)
        if res.tested[-1][1] != "upset":
            res.status = "non_monotonic"
            res.message = f"upset at {hi:.4g} fC but none at {q_confirm:.4g} fC"
            return
    ups = [q for q, k in res.tested if k == "upset"]
    downs = [q for q, k in res.tested if k not in ("upset", "undecided")]
    if ups and downs and max(downs) > min(ups):
        res.status = "non_monotonic"
        res.message = f"upset at {min(ups):.4g} fC but none at {max(downs):.4g} fC"
        return
    res.status, res.qcrit_fc, res.resolution_fc = "ok", hi, hi - lo


def search_qcrit(engine: Engine, model: CellModel, latch: Latch, net: str, direction: str,
                 corner: Corner, settings: SearchSettings = SearchSettings(),
                 hint: Hint | None = None) -> QcritResult:
    """Qcrit of net in direction at corner (see the module's docstring). A hint with status 'ok'
    but no finite, positive Qcrit gives its phases only: its charge is never struck."""
    res = QcritResult(model.cell.name, corner, latch.hold_text, net, direction, "failed")
    start, start_sim = engine.simulated + engine.cached, engine.simulated
    hint_q = (hint.qcrit_fc if hint is not None and hint.status == "ok" and _positive(hint.qcrit_fc)
              else None)
    try:
        states = [settle(engine, model, latch, corner, b,
                         hint.start_phase_s(b) if hint is not None else T_PHASE_START_S) for b in (0, 1)]
        st = _choose_state(states, net, direction)
        other = states[1 - st.bit]
        res.bit = res.stored_before = st.bit
        res.t_phase_s = st.timing.t_phase_s
        res.t_phases_s = (states[0].timing.t_phase_s, states[1].timing.t_phase_s)
        v, v_other = st.levels[net.lower()], other.levels[net.lower()]
        if abs(v - v_other) < MIN_LEVEL_DIFFERENCE * corner.vdd_v:
            res.status = "no_state"
            res.message = (f"net at the same level ({v:.3f} V, {v_other:.3f} V) for both stored bits: "
                           f"no {'high' if direction == '1to0' else 'low'} state to strike")
            return res

        def classify(q: float) -> Outcome:
            near = hint_q is not None and abs(q - hint_q) <= NEAR_HINT * hint_q
            return strike(engine, model, latch, st, net, direction, q, settings.tmax_s,
                          POST_WINDOWS[-1:] if near else POST_WINDOWS)

        b = _Bracket(classify, res, settings.resolution)
        q_max = settings.q_max_fc
        hinted = hint_q is not None
        if hint is not None and hint.status == "censored":
            b.test(q_max)
            if b.hi is None:
                res.status = "censored"
                res.message = (f"no upset at {q_max:g} fC (the hint's engine saw none up to {q_max:g} fC)")
                return res
            # the hint was wrong: search from scratch below the upset
        if not (_from_hint(b, hint_q, settings, res) if hinted else _from_scratch(b, q_max, res)):
            return res
        _finish(b, settings, res, confirm=not hinted)
        return res
    except Unwritable as e:  # the cell does not hold the written bit here: measured, not failed
        res.status = "unwritable"
        res.message = str(e)
        return res
    except (PointFailed, NgspiceRunError) as e:
        res.status = "failed"
        res.message = str(e)
        return res
    finally:
        res.n_transients = engine.simulated + engine.cached - start
        res.n_simulated = engine.simulated - start_sim

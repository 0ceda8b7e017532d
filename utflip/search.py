"""Qcrit search for one struck net and direction: settle both written bits, bracket, bisect.

The search never caps silently: with no upset up to q_max_fc the result is 'censored' and carries
no number; an upset at some charge but none at a larger one is 'non_monotonic'; a point whose
runs fail (ngspice abort, no settling) is 'failed' with the reason.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from .model import Corner
from .ngspice import NgspiceRunError
from .outcome import Outcome, PointFailed, State, settle, strike
from .runner import CellModel, Engine
from .storage import Latch

Q_START_FC = 2.0
Q_MIN_FC = 0.01
MIN_LEVEL_DIFFERENCE = 0.1  # fraction of the supply between the net's levels for the two bits
CONFIRM_FACTOR = 1.5  # an extra strike above Qcrit checks that upsets stay upsets


@dataclass(frozen=True)
class SearchSettings:
    resolution: float = 0.01      # relative: bisection stops when (hi - lo) <= resolution * hi
    q_max_fc: float = 100.0
    tmax_s: float = 10e-12        # maximum timestep of strike transients (s)


@dataclass
class QcritResult:
    """Qcrit (fC) of one net and direction at one corner, with how it was found."""

    cell: str
    corner: Corner
    hold: str
    net: str
    direction: str
    status: str                       # ok / censored / failed / non_monotonic
    qcrit_fc: float | None = None
    resolution_fc: float | None = None
    bit: int | None = None
    stored_before: int | None = None  # the stored (written) bit before the strike
    n_transients: int = 0
    message: str = ""
    metastable_runs: int = 0
    source: str = "ngspice"           # engine that produced the value (ngspice or solver)
    tested: list[tuple[float, str]] = field(default_factory=list)


def _choose_state(states: list[State], net: str, direction: str) -> State:
    """The written state in which the net is high (1to0) or low (0to1)."""
    key = net.lower()
    pick = max if direction == "1to0" else min
    return pick(states, key=lambda s: s.levels[key])


def search_qcrit(engine: Engine, model: CellModel, latch: Latch, net: str, direction: str,
                 corner: Corner, settings: SearchSettings = SearchSettings()) -> QcritResult:
    res = QcritResult(model.cell.name, corner, latch.hold_text, net, direction, "failed")
    start = engine.simulated + engine.cached
    try:
        states = [settle(engine, model, latch, corner, b) for b in (0, 1)]
        st = _choose_state(states, net, direction)
        other = states[1 - st.bit]
        res.bit = res.stored_before = st.bit
        v, v_other = st.levels[net.lower()], other.levels[net.lower()]
        if abs(v - v_other) < MIN_LEVEL_DIFFERENCE * corner.vdd_v:
            res.message = (f"net at the same level ({v:.3f} V, {v_other:.3f} V) for both stored bits: "
                           f"no {'high' if direction == '1to0' else 'low'} state to strike")
            return res

        def hit(q: float) -> bool:
            o: Outcome = strike(engine, model, latch, st, net, direction, q, settings.tmax_s)
            res.tested.append((q, o.kind))
            res.metastable_runs += o.metastable
            return o.kind == "upset"

        lo, hi = 0.0, None
        q = Q_START_FC
        if hit(q):
            hi = q
            while True:
                q /= 2
                if q < Q_MIN_FC:
                    res.message = f"upset even at {q * 2:.3g} fC"
                    return res
                if hit(q):
                    hi = q
                else:
                    lo = q
                    break
        else:
            lo = q
            while hi is None:
                q = min(q * 2, settings.q_max_fc)
                if hit(q):
                    hi = q
                elif q >= settings.q_max_fc:
                    res.status = "censored"
                    res.message = f"no upset up to {settings.q_max_fc:g} fC"
                    return res
                else:
                    lo = q
        while hi - lo > settings.resolution * hi:
            mid = 0.5 * (lo + hi)
            if hit(mid):
                hi = mid
            else:
                lo = mid
        confirm = min(CONFIRM_FACTOR * hi, settings.q_max_fc)
        if confirm > hi and not hit(confirm):
            res.status = "non_monotonic"
            res.message = f"upset at {hi:.4g} fC but none at {confirm:.4g} fC"
            return res
        ups = [q for q, k in res.tested if k == "upset"]
        downs = [q for q, k in res.tested if k != "upset"]
        if ups and downs and max(downs) > min(ups):
            res.status = "non_monotonic"
            res.message = f"upset at {min(ups):.4g} fC but none at {max(downs):.4g} fC"
            return res
        res.status, res.qcrit_fc, res.resolution_fc = "ok", hi, hi - lo
        return res
    except (PointFailed, NgspiceRunError) as e:
        res.status = "failed"
        res.message = str(e)
        return res
    finally:
        res.n_transients = engine.simulated + engine.cached - start

"""One glitch: a strike of Q (fC) on a driver's output, its width at half the supply and its peak.

From the transient of glitch.deck.render_glitch, on the output's voltage after the strike's start:
- peak_v: the furthest the output goes from its rail (the minimum for 1to0, the maximum for 0to1);
- width_s: from the output's crossing of half the supply away from its rail to its crossing back
  (linear between samples), 0 where it never crosses;
- status: 'ok' (it crossed and came back, and sits within SETTLED_FRACTION of its rail at the run's
  end), 'no_glitch' (it never reached half the supply, and came back), 'unrecovered' (still away
  from its rail at the run's end: the run is repeated with its stop doubled, at most
  STOP_DOUBLINGS times, then reported so).
The run's step is at most TMAX_S (spec.TMAX_PS, the Qcrit decks' step) over the strike window
(the Qcrit decks' window, model.STRIKE_WINDOW_S) and, after it, at most the run's stop /
OUTSIDE_STEPS and a STEPS_PER_WIDTH-th of the width it measured (a shorter step then, rerun);
tmax_s scales every step (halving it halves them all).
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import spec
from ..errors import UtflipError
from ..extract import LayoutParasitics
from ..kit import Kit
from ..liberty.model import OperatingPoint
from ..liberty.runs import LibRunner, Reducer
from ..netlist import Cell
from .deck import T0_S, Load, render_glitch

REDUCER_VERSION = "2"
TMAX_S = spec.TMAX_PS * 1e-12
FIRST_STOP_S = 1e-9            # the first run's stop after the strike's start
STOP_DOUBLINGS = 12            # 1 ns x 2**12 = 4.1 us at most
SETTLED_FRACTION = 0.02        # of the supply: the output back at its rail at the run's end
STEPS_PER_WIDTH = 20
OUTSIDE_STEPS = 1000           # steps after the window at least, over the run's stop


@dataclass(frozen=True)
class Glitch:
    """One strike's result: charge (fC), width (s, 0 without a crossing), peak (V), status, the
    transients it took and the step and stop of the accepted run (s)."""

    q_fc: float
    width_s: float
    peak_v: float
    status: str
    runs: int
    tmax_s: float
    t_stop_s: float


def _crossings(t: np.ndarray, v: np.ndarray, level: float, down: bool) -> tuple[float, float]:
    """(first crossing away from the rail, the first crossing back after it), NaN where none."""
    s = (v < level) if down else (v > level)
    idx = np.nonzero(s[1:] != s[:-1])[0]
    if len(idx) == 0:
        return float("nan"), float("nan")

    def at(i: int) -> float:
        return float(t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i]))
    away = at(idx[0])
    return away, (at(idx[1]) if len(idx) > 1 else float("nan"))


def glitch_reducer(output: str, vdd_v: float, direction: str) -> Reducer:
    down = direction == "1to0"

    def fn(t: np.ndarray, vecs: dict[str, np.ndarray]) -> dict[str, float]:
        v = vecs[output.lower()]
        after = t >= T0_S
        tt, vv = t[after], v[after]
        away, back = _crossings(tt, vv, spec.GLITCH_LEVEL_FRACTION * vdd_v, down)
        return {"peak_v": float(vv.min() if down else vv.max()), "away_s": away, "back_s": back,
                "end_v": float(v[-1]), "start_v": float(v[np.searchsorted(t, T0_S) - 1])}
    return Reducer("glitch_output", f"{REDUCER_VERSION}:{direction}:{vdd_v:.6g}:{output}", fn)


def _judge(m: dict[str, float], vdd_v: float, direction: str) -> tuple[str, float]:
    rail = vdd_v if direction == "1to0" else 0.0
    if abs(m["start_v"] - rail) > SETTLED_FRACTION * vdd_v:
        raise UtflipError(f"the output sat at {m['start_v']:.4g} V before the strike, not at its rail {rail:g} V")
    if abs(m["end_v"] - rail) > SETTLED_FRACTION * vdd_v:
        return "unrecovered", float("nan")
    if np.isnan(m["away_s"]):
        return "no_glitch", 0.0
    return "ok", m["back_s"] - m["away_s"]


def measure_glitch(runner: LibRunner, kit: Kit, cell: Cell, op: OperatingPoint, levels: dict[str, int], output: str,
                   direction: str, q_fc: float, load: Load, layout: LayoutParasitics | None = None,
                   tmax_s: float = TMAX_S) -> Glitch:
    """The glitch of one strike (module doc)."""
    scale, stop, runs, cap = tmax_s / TMAX_S, FIRST_STOP_S, 0, float("inf")
    for _ in range(STOP_DOUBLINGS + 4):
        outside = max(tmax_s, min(scale * stop / OUTSIDE_STEPS, cap))
        deck = render_glitch(kit, cell, op, levels, output, direction, q_fc, load, T0_S + stop, outside, layout,
                             window_step_s=tmax_s)
        m = runner.transient(deck, T0_S + stop, glitch_reducer(output, op.vdd_v, direction))
        runs += 1
        status, width = _judge(m, op.vdd_v, direction)
        if status == "unrecovered":
            if stop >= FIRST_STOP_S * 2 ** STOP_DOUBLINGS:
                return Glitch(q_fc, width, m["peak_v"], status, runs, tmax_s, stop)
            stop *= 2
            continue
        if status == "ok" and outside > max(tmax_s, scale * width / STEPS_PER_WIDTH) * (1 + 1e-9):
            cap = scale * width / STEPS_PER_WIDTH
            continue
        return Glitch(q_fc, width, m["peak_v"], status, runs, tmax_s, stop)
    raise UtflipError(f"{cell.name} {direction} {q_fc:g} fC: no accepted run in {runs} runs")

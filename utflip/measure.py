"""Reducing one transient's waveforms to the few numbers the outcome rules need (cached)."""

from __future__ import annotations

import numpy as np

from .model import Plan, RunResult, Trace

SETTLE_BAND = 0.02  # fraction of the supply: a node within this of its final value is settled
SLOPE_WINDOW = 0.02  # fraction of a phase (or of the post-strike window) used to measure dV/dt

MEASURE_VERSION = "2"  # part of the cache key: bump when what is measured changes


def _slope(t: np.ndarray, v: np.ndarray, t1: float, t2: float) -> float:
    """|dV/dt| between t1 and t2 (V/s), by linear interpolation of the waveform."""
    v1, v2 = np.interp([t1, t2], t, v)
    return abs(float(v2 - v1)) / (t2 - t1)


def measure(plan: Plan, time_s: np.ndarray, volts: dict[str, np.ndarray]) -> RunResult:
    """Measurements of every saved node of one run of the plan."""
    t_end = float(time_s[-1])
    t_s = plan.strike.t_s if plan.strike is not None else plan.t_hold_s
    vdd = plan.corner.vdd_v
    traces = {}
    win = SLOPE_WINDOW * plan.t_phase_s
    for name, v in volts.items():
        after = time_s >= t_s
        v_end = float(v[-1])
        outside = np.nonzero(np.abs(v - v_end) > SETTLE_BAND * vdd)[0]
        t_out = float(time_s[outside[-1]]) if len(outside) else 0.0
        phase_slopes = [_slope(time_s, v, k * plan.t_phase_s - win, k * plan.t_phase_s)
                        for k in range(1, 4)]
        # last sample before the strike (ngspice puts no breakpoint at an EXP source's onset)
        i_pre = max(int(np.searchsorted(time_s, t_s, side="left")) - 1, 0)
        v_pre = float(v[i_pre]) if plan.strike is not None else v_end
        traces[name] = Trace(
            v_at_strike=v_pre, v_end=v_end,
            v_min_after=float(v[after].min()), v_max_after=float(v[after].max()),
            t_last_outside_s=t_out,
            slope_end_v_per_s=_slope(time_s, v, t_end - win, t_end),
            slope_phase_ends_v_per_s=max(phase_slopes))
    return RunResult(traces, int(len(time_s)))

"""Halving the maximum timestep moves every dfxtp_1 Qcrit at 1.0 V, 27 C by under 1 %.

Searched at 0.1 % resolution, so that the resolution can neither hide nor fake the change.
"""

import os

import pytest

from utflip.characterise import run_searches, tasks_for
from utflip.model import Corner
from utflip import spec
from utflip.gates import timestep_change, timestep_ok
from utflip.search import SearchSettings

TMAX_S = spec.TMAX_PS * 1e-12  # the default of `utflip qcrit` / `characterise`


@pytest.mark.slow
def test_halving_timestep_moves_qcrit_under_1pct(kit, cache_path):
    tasks = tasks_for(kit, ["dfxtp_1"], [Corner("tt", 1.0, 27.0)])
    assert len(tasks) == 12
    jobs = len(os.sched_getaffinity(0)) or 2  # the cores this process may use (CI pins 2)
    full = run_searches(kit, tasks, SearchSettings(resolution=0.001, tmax_s=TMAX_S), cache_path, jobs)
    half = run_searches(kit, tasks, SearchSettings(resolution=0.001, tmax_s=TMAX_S / 2), cache_path, jobs)
    lines, worst = [], 0.0
    for a, b in zip(full, half):
        assert a.status == b.status == "ok", (a.net, a.direction, a.message, b.message)
        change = timestep_change(a.qcrit_fc, b.qcrit_fc)
        worst = max(worst, change)
        lines.append(f"{a.net} {a.direction}: {a.qcrit_fc:.4f} -> {b.qcrit_fc:.4f} fC ({change:.3%})")
    print("\n".join(lines))
    assert all(timestep_ok(a.qcrit_fc, b.qcrit_fc) for a, b in zip(full, half)), "\n".join(lines)

"""Every entry type of the committed libraries (docs/sample/liberty/) against direct ngspice at
every off-grid midpoint of its tables, as `utflip libcheck` runs them (utflip/liberty/entries.py):
each type's worst error within the gate (gates.liberty_entry_ok, spec.LIBERTY_ENTRY_MAX_PCT).

The (library, entry type) pairs that UNMET.md U26 lists as missed are strict xfails: a pair that
starts to pass fails here, so that its row goes with the measurement. Each library's comparisons
run once (cached runs: CI's libcheck step before the tests shares the cache) on as many workers
as the process may use cores."""

from __future__ import annotations

import os
from pathlib import Path

import pytest

from utflip.liberty.entries import ENTRY_TYPES, entry_points, summarise, summary_line
from utflip.liberty.readback import read_library

ROOT = Path(__file__).resolve().parents[1]
LIBS = sorted((ROOT / "docs" / "sample" / "liberty").glob("*.lib"))
V18, V08 = "utflip_sky130_fd_sc_hd__tt_025C_1v80.lib", "utflip_sky130_fd_sc_hd__tt_027C_0v80.lib"
# UNMET.md U26: the entry types missed, per library, with the measured worst (%)
UNMET_U26: dict[tuple[str, str], float] = {
    (V18, "setup_rise"): 25.1, (V18, "setup_fall"): 20.5, (V18, "hold_rise"): 31.3, (V18, "hold_fall"): 23.9,
    (V08, "setup_rise"): 11.1, (V08, "hold_rise"): 13.5, (V08, "hold_fall"): 20.5,
}
_SUMMARIES: dict[Path, dict] = {}


def _summaries(kit, cache_path: Path, lib: Path) -> dict:
    if lib not in _SUMMARIES:
        pts = entry_points(kit, read_library(lib), cache_path, len(os.sched_getaffinity(0)))
        _SUMMARIES[lib] = {s.entry: s for s in summarise(pts)}
    return _SUMMARIES[lib]


def _cases():
    for lib in LIBS:
        for entry in ENTRY_TYPES:
            got = UNMET_U26.get((lib.name, entry))
            marks = [] if got is None else [pytest.mark.xfail(strict=True, reason=f"UNMET.md U26: {got:.3g} %")]
            yield pytest.param(lib, entry, marks=marks, id=f"{lib.stem.split('__')[-1]}-{entry}")


def test_both_operating_points_committed():
    assert [p.name for p in LIBS] == [V18, V08]


@pytest.mark.parametrize("lib,entry", list(_cases()))
def test_committed_entry_type(kit, cache_path, lib, entry):
    """The entry type's worst error over every cell and off-grid point of the library."""
    s = _summaries(kit, cache_path, lib)[entry]
    assert s.ok, summary_line(lib.name, s)

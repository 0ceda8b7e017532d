"""The Liberty faults (utflip/liberty/libfaults.py, issue 14 item 1) without ngspice: each fault of
the library's text changes what it says and nothing else, and survives the written file; the
judges on made-up ngspice values: a clean table passes, the faulted one is caught, a fault whose
clean run fails is not counted; the gate just inside and just past. CI plants every fault into
the committed 0.8 V library with ngspice (`utflip check --liberty --plant all`)."""

from __future__ import annotations

import pytest

from test_liberty_writer import made_up_library
from utflip import spec
from utflip.errors import UtflipError
from utflip.liberty.libfaults import FAULTS, LibFault, judge_inv, judge_sense, planted_library, through_file
from utflip.liberty.offgrid import interpolate, offgrid_points


def _inv(lib):
    return next(c for c in lib.cells if c.name == "inv_1")


def _tables(lib):
    return next(p for p in _inv(lib).pins if p.direction == "output").timings[0].tables


def test_fault_names():
    assert FAULTS == ("swap_rise_fall", "unit_1000", "length_inv_1", "hold_as_setup", "sense_inv_1",
                      "clock_edge", "length_keeper")


@pytest.mark.parametrize("fault", ["swap_rise_fall", "unit_1000", "sense_inv_1", "clock_edge", "hold_as_setup"])
def test_text_faults_through_the_file(fault, tmp_path):
    """Each fault as written and read back: the changed part changed, every other cell the same."""
    lib = made_up_library()
    got, path = through_file(planted_library(lib, fault), tmp_path, fault)
    clean, _ = through_file(lib, tmp_path, "clean")
    assert path.is_file()
    changed = [c.name for c, d in zip(clean.cells, got.cells) if c != d]
    assert changed == (["dfxtp_1"] if fault in ("clock_edge", "hold_as_setup") else ["inv_1"])
    t, f = _tables(clean), _tables(got)
    if fault == "swap_rise_fall":
        assert f["cell_rise"].values == t["cell_fall"].values and f["cell_fall"].values == t["cell_rise"].values
    if fault == "unit_1000":
        assert f["cell_fall"].values[2][3] == pytest.approx(1000 * t["cell_fall"].values[2][3])
    if fault == "sense_inv_1":
        assert next(p for p in _inv(got).pins if p.name == "Y").timings[0].timing_sense == "positive_unate"
    dff = next(c for c in got.cells if c.name == "dfxtp_1")
    pins = {p.name: p for p in dff.pins}
    if fault == "clock_edge":
        assert [tm.timing_type for tm in pins["Q"].timings] == ["falling_edge"]
    if fault == "hold_as_setup":
        by = {tm.timing_type: tm for tm in pins["D"].timings}
        assert by["setup_rising"].tables == by["hold_rising"].tables
    with pytest.raises(UtflipError):
        planted_library(lib, "length_keeper")


def _points(lib, scale=1.0):
    """Made-up ngspice values at inv_1's midpoints: the clean table's own lookup there (x scale)."""
    t = _tables(lib)
    out = []
    for s, c in offgrid_points(t["cell_rise"]):
        v = {n: interpolate(tb, s, c) * scale for n, tb in t.items()}
        v["cell_rise_after_input_rise"] = v["cell_rise"] + 50 * s
        out.append((s, c, v))
    return out


def test_judges_on_made_up_values():
    """A table equal to ngspice passes (0 %); the same fault judged when the clean run is just
    inside (x 1.0499) counts, just past (x 1.0501) does not (clean_run FAIL: not caught)."""
    lib = made_up_library()
    for fault in ("swap_rise_fall", "unit_1000"):
        r = judge_inv(fault, lib, planted_library(lib, fault), _points(lib))
        assert r.clean_passed and r.caught and r.arc.startswith("inv_1 A->Y")
    r = judge_sense(lib, planted_library(lib, "sense_inv_1"), _points(lib))
    assert r.clean == "0.00%" and r.caught
    limit = spec.LIBERTY_ENTRY_MAX_PCT / 100
    inside = judge_inv("unit_1000", lib, planted_library(lib, "unit_1000"), _points(lib, 1 / (1 + 0.999 * limit)))
    past = judge_inv("unit_1000", lib, planted_library(lib, "unit_1000"), _points(lib, 1 / (1 + 1.001 * limit)))
    assert inside.caught and not past.caught and not past.clean_passed


def test_caught_needs_the_clean_run():
    r = LibFault("x", "a", "1%", "50%", "5%", False, True)
    assert not r.caught and "clean_run=FAIL caught=no" in r.line()
    assert LibFault("x", "a", "1%", "50%", "5%", True, True).caught

"""Qcrit on the extracted layout (`utflip qcrit --netlist extracted`): the strike deck with Magic's
device areas and parasitic capacitors, the plain deck left as it was, and one ngspice number."""

import re
import subprocess
import sys

import pytest

from utflip.capture import CaptureConditions, capture_stimulus, render_capture
from utflip.cellmodel import load_cell_model
from utflip.decks import PLAIN_NETLIST_NOTE, render_strike
from utflip import spec
from utflip.engines import make_engine
from utflip.errors import UtflipError
from utflip.extract import extract_layout
from utflip.model import Corner, Plan, Strike
from utflip.runner import Engine

# dfxtp_1 a_891_413# 1to0, 1.0 V, 27 C, tt (ngspice 45, Magic 8.3): plain 2.781 fC, extracted
# 4.219 fC (x1.52); the bound leaves a margin for other tool versions.
MIN_RATIO = 1.3
AREAS = re.compile(r" ad=\S+ as=\S+ pd=\S+ ps=\S+$")


@pytest.fixture(scope="module")
def dfxtp(kit):
    return load_cell_model(kit, "dfxtp_1")


@pytest.fixture(scope="module")
def layout(kit, cache_path, dfxtp):
    return extract_layout(kit, dfxtp.cell, cache_path.parent)


def _plan(q_fc=5.0):
    return Plan(Corner("tt", 1.0, 27.0), (("CLK", 0),), 1, 40e-9, 100e-9,
                Strike("a_891_413#", "1to0", q_fc, 82e-9), 10e-12)


def _decks(kit, model, layout=None):
    return [render_strike(kit, model.cell, model.roles, model.latches, p, layout=layout)
            for p in (_plan(), _plan(0.0))]


def test_plain_deck_unchanged_with_option_off(kit, dfxtp, cache_path, kit_device_lines):
    """No layout: the kit's device lines (read from its netlist text here), the old netlist note, no
    areas or capacitors, and the plain Engine renders exactly that (its cache keys stay valid)."""
    for plan in (_plan(), _plan(0.0)):
        old = render_strike(kit, dfxtp.cell, dfxtp.roles, dfxtp.latches, plan)
        assert Engine(kit, cache_path).deck(dfxtp, plan) == old
        lines = old.text.splitlines()
        assert "* Netlist: the kit's plain netlist of the cell, flattened (VPB on VPWR, VNB on VGND)." in lines
        assert f"* Netlist: {PLAIN_NETLIST_NOTE}" in lines
        i = lines.index(".option scale=1e-6 num_threads=1") + 1
        devs = kit_device_lines("dfxtp_1")
        assert lines[i:i + len(devs)] == devs and lines[i + len(devs)] == "VVPWR VPWR 0 DC 0"
        assert "${" not in old.text
        assert not re.search(r"\b(ad|as|pd|ps)=", old.text) and not re.search(r"^CP\d", old.text, re.M)


def test_extracted_deck_carries_areas_and_capacitors(kit, dfxtp, layout):
    """Every device line gets its AD/AS/PD/PS, the CP lines are the capture deck's, the header says
    so, and nothing else differs from the plain deck."""
    cond = CaptureConditions(Corner("tt", 1.0, 27.0))
    capture = render_capture(kit, dfxtp, capture_stimulus(dfxtp.roles, 1, cond), cond, layout)
    capture_caps = [ln for ln in capture.circuit_lines if ln.startswith("CP")]
    for plain, ext in zip(_decks(kit, dfxtp), _decks(kit, dfxtp, layout)):
        lines = ext.text.splitlines()
        for dev in dfxtp.cell.devices:
            line = next(ln for ln in lines if ln.split()[0] == dev.name)
            a = layout.areas[dev.name]
            assert line.endswith(f" ad={a.ad_um2:.6g} as={a.as_um2:.6g} pd={a.pd_um:.6g} ps={a.ps_um:.6g}")
        caps = [ln for ln in lines if ln.startswith("CP")]
        assert caps == capture_caps and len(caps) == len(layout.caps) > 0
        assert any(ln.startswith("CP") and " a_891_413# " in f"{ln} " for ln in caps)
        note = next(ln for ln in lines if ln.startswith("* Netlist:"))
        assert "AD/AS" in note and "parasitic capacitors" in note and "Magic" in note
        stripped = [AREAS.sub("", ln) for ln in lines if not ln.startswith(("CP", "* Netlist:"))]
        assert stripped == [ln for ln in plain.text.splitlines() if not ln.startswith("* Netlist:")]
        assert ext.control_lines == plain.control_lines and ext.vectors == plain.vectors


def test_extracted_engine_has_its_own_cache_keys(kit, dfxtp, layout, cache_path):
    plain, ext = Engine(kit, cache_path), make_engine("ngspice", kit, cache_path, layout)
    assert (plain.netlist, ext.netlist) == ("plain", "extracted")
    assert plain.key(plain.deck(dfxtp, _plan())) != ext.key(ext.deck(dfxtp, _plan()))


def test_solver_simulates_the_extracted_layout(kit, layout, cache_path, tmp_path):
    """The solver takes the layout (issue 11 item 2); its Qcrit of a_891_413# 1to0 at 1.0 V, 27 C
    on the extracted layout is ngspice's within the issue's 5 %."""
    from utflip.solver_engine import SolverEngine
    e = make_engine("solver", kit, cache_path, layout)
    assert isinstance(e, SolverEngine) and e.layout is layout and e.netlist == "extracted"
    cache = tmp_path / "c.sqlite"
    so = _qcrit_cli(cache, "extracted", "--engine", "solver")
    assert "netlist=extracted" in so.stdout.splitlines()[0] and "engine=solver" in so.stdout.splitlines()[0]
    ng = _qcrit_cli(cache, "extracted")
    assert abs(_qcrit_fc(so) - _qcrit_fc(ng)) / _qcrit_fc(ng) <= spec.SOLVER_WORST_MAX_PCT / 100


def _qcrit_cli(cache, netlist, *extra):
    return subprocess.run([sys.executable, "-m", "utflip.cli", "qcrit", "dfxtp_1", "a_891_413#",
                           "--dir", "1to0", "--vdd", "1.0", "--temp", "27", "--cache", str(cache),
                           "--netlist", netlist, *extra], capture_output=True, text=True, timeout=300)


def _qcrit_fc(p) -> float:
    assert p.returncode == 0, p.stderr
    last = dict(kv.split("=") for kv in p.stdout.strip().splitlines()[-1].split())
    assert last["status"] == "ok"
    return float(last["qcrit_fC"])


def test_extracted_qcrit_above_plain(tmp_path):
    """dfxtp_1 a_891_413# 1to0 at 1.0 V, 27 C: the layout's junctions and wiring capacitance on the
    struck net raise Qcrit (each search in its own process: one circuit load each, ~6 s)."""
    cache = tmp_path / "runs.sqlite"
    plain, ext = _qcrit_cli(cache, "plain"), _qcrit_cli(cache, "extracted")
    assert "netlist=extracted" in ext.stdout.splitlines()[0]
    assert "netlist=plain" in plain.stdout.splitlines()[0]
    q_plain, q_ext = _qcrit_fc(plain), _qcrit_fc(ext)
    print(f"dfxtp_1 a_891_413# 1to0 1.0 V 27 C: plain {q_plain:.4g} fC, extracted {q_ext:.4g} fC "
          f"(x{q_ext / q_plain:.3f})")
    assert q_ext / q_plain > MIN_RATIO

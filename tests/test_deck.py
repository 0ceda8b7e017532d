"""Strike deck: pulse shape and charge against closed forms of the double exponential (its area
A(tau_f - tau_r) = Q, its peak time), polarity, and the session's runs agreeing with the same deck
run standalone by the ngspice executable."""

import math
import re
import subprocess

import numpy as np
import pytest

from utflip.cellmodel import load_cell_model
from utflip.decks import render_strike
from utflip.measure import measure
from utflip.model import TAU_F_S, TAU_R_S, Corner, Plan, Strike


def _plan(q_fc=5.0, direction="1to0", net="a_891_413#", temp=27.0):
    return Plan(Corner("tt", 1.0, temp), (("CLK", 0),), 1, 40e-9, 100e-9,
                Strike(net, direction, q_fc, 82e-9), 10e-12)


def _strike_alter(deck_text, net, direction, model):
    from utflip.decks import strike_sources
    name = next(n for n, nn, d in strike_sources(model.latches) if nn == net and d == direction)
    line = next(ln for ln in deck_text.splitlines() if ln.startswith(f"alter @{name}[exp]"))
    src = next(ln for ln in deck_text.splitlines() if ln.startswith(f"{name} "))
    return [float(x) for x in re.findall(r"[-+0-9.e]+", line.split("=", 1)[1])], src


def test_pulse_area_is_q(kit):
    """EXP(0 A td tau_r td tau_f) is A(exp(-t/tau_f) - exp(-t/tau_r)); its area is A(tau_f - tau_r)."""
    model = load_cell_model(kit, "dfxtp_1")
    deck = render_strike(kit, model.cell, model.roles, model.latches, _plan(5.0))
    (v1, amp, td1, tr, td2, tf), _ = _strike_alter(deck.text, "a_891_413#", "1to0", model)
    assert (v1, td1, td2) == (0.0, 82e-9, 82e-9)
    assert tr == pytest.approx(50e-12, rel=1e-6, abs=0) and tf == pytest.approx(164e-12, rel=1e-6, abs=0)
    t = np.linspace(0, 5e-9, 200001)
    i = amp * (np.exp(-t / tf) - np.exp(-t / tr))
    assert float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t))) == pytest.approx(5e-15, rel=1e-4, abs=0)
    # the peak of the double exponential, where its derivative exp(-t/tr)/tr - exp(-t/tf)/tf is 0:
    # t* = ln(tf/tr) tr tf / (tf - tr)
    tpk = math.log(TAU_F_S / TAU_R_S) * TAU_R_S * TAU_F_S / (TAU_F_S - TAU_R_S)
    assert t[np.argmax(i)] == pytest.approx(tpk, rel=1e-3, abs=0)


def test_polarity(kit):
    model = load_cell_model(kit, "dfxtp_1")
    d10 = render_strike(kit, model.cell, model.roles, model.latches, _plan(1.0, "1to0")).text
    d01 = render_strike(kit, model.cell, model.roles, model.latches, _plan(1.0, "0to1")).text
    _, src10 = _strike_alter(d10, "a_891_413#", "1to0", model)
    _, src01 = _strike_alter(d01, "a_891_413#", "0to1", model)
    assert src10.split()[1:3] == ["a_891_413#", "0"]  # current leaves the net: pulls it down
    assert src01.split()[1:3] == ["0", "a_891_413#"]  # current enters the net: pushes it up


def test_zero_charge_decks_are_shared_by_all_nets(kit):
    model = load_cell_model(kit, "dfxtp_1")
    a = render_strike(kit, model.cell, model.roles, model.latches, _plan(0.0, net="a_891_413#")).text
    b = render_strike(kit, model.cell, model.roles, model.latches, _plan(0.0, net="a_975_413#",
                                                                         direction="0to1")).text
    assert a == b
    # and they strike nothing: Q = 0 gives amplitude Q/(tau_f - tau_r) = 0 on every strike source
    alters = [ln for ln in a.splitlines() if re.match(r"alter @IS\d+\[exp\]", ln)]
    # dfxtp_1 in tests/cases/storage_nodes.json: 8 struck nets, a 1to0 source on each with nfets (6),
    # a 0to1 source on each with pfets (6)
    assert len(alters) == 12
    assert all(float(ln.split("[")[2].split()[1]) == 0.0 for ln in alters)


def test_decks_are_template_files(kit):
    """The rendered deck is decks/strike.sp with its ${...} fields filled: every other character
    of it is the committed file's, and the fields hold the plan's values."""
    from importlib import resources
    parts = re.split(r"\$\{(\w+)\}", resources.files("utflip").joinpath("decks/strike.sp").read_text())
    seen, pattern = set(), ""
    for k, part in enumerate(parts):
        if k % 2 == 0:
            pattern += re.escape(part)
        else:
            pattern += f"(?P={part})" if part in seen else f"(?P<{part}>.*?)"
            seen.add(part)
    model = load_cell_model(kit, "dfxtp_1")
    m = re.fullmatch(pattern, render_strike(kit, model.cell, model.roles, model.latches, _plan(5.0)).text, re.S)
    assert m is not None
    assert (m["cell"], m["corner"], m["vdd_v"], m["temp_c"]) == ("dfxtp_1", "tt", "1", "27")
    assert (float(m["tau_r"]), float(m["tau_f"])) == (50e-12, 164e-12)


@pytest.mark.parametrize("temp", [27.0, 125.0])
def test_session_matches_standalone_ngspice(kit, engine, tmp_path, temp):
    """The same deck in a fresh `ngspice -b` with `.temp` in the netlist gives the session's numbers."""
    model = load_cell_model(kit, "dfxtp_1")
    plan = _plan(3.0, temp=temp)
    ours = engine.run(model, plan)
    out = tmp_path / "w.txt"
    nodes = [v.lower() for v in render_strike(kit, model.cell, model.roles, model.latches, plan).vectors]
    deck = render_strike(kit, model.cell, model.roles, model.latches, plan,
                         postprocess=f"wrdata {out} {' '.join(nodes)}").text
    deck = deck.replace(f"option temp={temp:g}\n", "").replace("\n.control\n", f"\n.temp {temp:g}\n.control\n")
    (tmp_path / "d.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    p = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout[-2000:]
    data = np.loadtxt(out)
    t = data[:, 0]
    volts = {n: data[:, 2 * k + 1] for k, n in enumerate(nodes)}
    theirs = measure(plan, t, volts)
    for n in ("q", "a_891_413#", "a_1059_315#"):
        a, b = ours.traces[n], theirs.traces[n]
        assert a.v_end == pytest.approx(b.v_end, abs=1e-4)
        assert a.v_min_after == pytest.approx(b.v_min_after, abs=1e-4)
        assert a.v_max_after == pytest.approx(b.v_max_after, abs=1e-4)

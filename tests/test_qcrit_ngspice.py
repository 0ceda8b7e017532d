"""Qcrit searches in ngspice: a value given in the issue, failed runs never read as 'no flip',
censored searches carry no number, and the command's last line."""

import csv
import re
import subprocess
import sys
from pathlib import Path

import pytest

from utflip.cellmodel import latch_of, load_cell_model
from utflip.model import Corner
from utflip.ngspice import NgspiceRunError
from utflip.runner import Engine
from utflip.search import SearchSettings, search_qcrit


def _search(engine, kit, net, direction, vdd, temp, **kw):
    model = load_cell_model(kit, "dfxtp_1")
    return search_qcrit(engine, model, latch_of(model, net), net, direction,
                        Corner("tt", vdd, temp), SearchSettings(**kw))


def test_settled_slave_strike_at_0v7_matches_issue(engine, kit):
    """Issue 2: settled, a_891_413# struck at 0.7 V, 27 C flips at 1.4 fC."""
    r = _search(engine, kit, "a_891_413#", "1to0", 0.7, 27.0)
    assert r.status == "ok"
    assert r.qcrit_fc == pytest.approx(1.4, abs=0.05)
    assert r.resolution_fc <= 0.01 * r.qcrit_fc


def test_censored_has_no_number(engine, kit):
    r = _search(engine, kit, "a_891_413#", "1to0", 1.0, 27.0, q_max_fc=1.0)
    assert r.status == "censored" and r.qcrit_fc is None and "1 fC" in r.message


def test_planted_abort_is_failed_not_a_number(kit, cache_path, monkeypatch):
    """A run that ngspice aborts, in the middle of the bisection, makes the point failed."""
    engine = Engine(kit, cache_path.with_name("abort.sqlite"))
    real = Engine.run
    calls = {"n": 0}

    def flaky(self, model, plan):
        if plan.strike is not None and plan.strike.q_fc > 0:
            calls["n"] += 1
            if calls["n"] == 3:
                raise NgspiceRunError("ngspice: doAnalyses: TRAN:  Timestep too small (planted)")
        return real(self, model, plan)

    monkeypatch.setattr(Engine, "run", flaky)
    r = _search(engine, kit, "a_891_413#", "1to0", 1.0, 27.0)
    assert r.status == "failed" and r.qcrit_fc is None and "Timestep too small" in r.message


def test_planted_early_end_is_failed(kit, cache_path, monkeypatch):
    """A real ngspice run stopped early (a 'stop when' planted in the deck) is an error, never an outcome."""
    from utflip import decks
    engine = Engine(kit, cache_path.with_name("early.sqlite"))
    real = decks.render_strike

    def planted(kit_, cell, roles, latches, plan, postprocess="", layout=None):
        d = real(kit_, cell, roles, latches, plan, postprocess, layout)
        if plan.strike is None or plan.strike.q_fc == 0:
            return d
        stop = f"stop when time > {plan.strike.t_s + 1e-9:.6g}"
        control = tuple(c if not c.startswith("tran ") else c for c in d.control_lines)
        i = next(k for k, c in enumerate(control) if c.startswith("tran "))
        control = control[:i] + (stop,) + control[i:]
        return decks.Deck(d.text.replace("\ntran ", f"\n{stop}\ntran "), d.circuit_lines, control, d.vectors)

    monkeypatch.setattr("utflip.runner.render_strike", planted)
    try:
        r = _search(engine, kit, "a_891_413#", "1to0", 1.0, 27.0)
    finally:
        # the planted breakpoint stays in the process's ngspice session: later tests' transients
        # (a fresh run cache) were interrupted at its time
        if engine._session is not None:
            engine._session.command("delete all")
    assert r.status == "failed" and r.qcrit_fc is None
    assert "ended early" in r.message or "interrupted" in r.message


def _qcrit_cli(cache):
    return subprocess.run([sys.executable, "-m", "utflip.cli", "qcrit", "dfxtp_1", "a_891_413#",
                           "--dir", "1to0", "--vdd", "1.0", "--temp", "27", "--netlist", "plain", "--cache", str(cache)],
                          capture_output=True, text=True, timeout=600)


def test_qcrit_command_last_line_and_cache(tmp_path):
    p = _qcrit_cli(tmp_path / "c.sqlite")
    assert p.returncode == 0, p.stderr
    last = p.stdout.strip().splitlines()[-1]
    fields = dict(kv.split("=") for kv in last.split())
    assert set(fields) == {"qcrit_fC", "status", "n_transients"}
    assert fields["status"] == "ok"
    # the same point in the committed CI sample (written by `characterise --engine ngspice`, worker
    # processes): the two brackets overlap
    with open(Path(__file__).parents[1] / "docs" / "sample" / "qcrit_dfxtp_1_tt_1v0_27C.csv", newline="") as f:
        ref = next(r for r in csv.DictReader(f) if (r["node"], r["direction"]) == ("a_891_413#", "1to0"))
    res = float(re.search(r"resolution_fC=(\S+)", p.stdout).group(1))
    assert abs(float(fields["qcrit_fC"]) - float(ref["qcrit_fC"])) <= max(res, float(ref["resolution_fC"]))
    assert "simulated=0" not in p.stdout
    # a second run (as after a kill and restart) simulates nothing: every run comes from the cache
    again = _qcrit_cli(tmp_path / "c.sqlite")
    assert "simulated=0 " in again.stdout
    assert again.stdout.strip().splitlines()[-1] == last

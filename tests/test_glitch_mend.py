"""The glitch holdout's mending and what `utflip glitch --holdout` writes (utflip/glitch/holdout.py,
utflip/cli.py cmd_glitch), no ngspice: made-up strikes whose 'ngspice' is a width function written
here. Widths piecewise linear in log Q through knots read exactly between them, so a midpoint off
the table's reading is one a knot sits at: made a row, the strike passes; widths rising like the
square root of log(q / 1 fC) above a threshold at 1 fC (the shape next to the threshold) miss
however often their first interval is halved within MEND_ROUNDS. The gate, 5 % on widths above
20 ps, from utflip.spec."""

from __future__ import annotations

import csv
import math

import pytest

from utflip import spec
from utflip.glitch import holdout
from utflip.glitch.holdout import MEND_ROUNDS, CellCheck, StrikeKey, check_strike, checked_rows
from utflip.glitch.measure import Glitch

LIMIT = spec.GLITCH_INTERP_MAX_PCT
FLOOR = spec.GLITCH_INTERP_MIN_WIDTH_PS
IN, OUT = 1 - 1e-3, 1 + 1e-3


def key(inputs: str = "A=0", direction: str = "1to0") -> StrikeKey:
    return StrikeKey("inv_1", "tt", "extracted", "1", "27", inputs, direction, "2fF")


def row(k: StrikeKey, q: float, width_ps: float, status: str) -> dict:
    return {"cell": k.cell, "corner": k.corner, "netlist": k.netlist, "vdd_V": k.vdd_V, "temp_C": k.temp_C,
            "inputs": k.inputs, "output_state": int(k.direction == "1to0"), "direction": k.direction,
            "struck_devices": "X0", "load": k.load, "q_fC": f"{q:.6g}", "width_ps": f"{width_ps:.6g}",
            "peak_V": "0", "status": status, "source": "ngspice", "n_transients": 1, "extrapolated": 0}


def knots_measure(knots: dict[float, float], calls: list[float] | None = None):
    """at(q): 'ok', the width (ps) linear in log Q between the knots (q fC: width ps)."""
    pts = sorted(knots.items())

    def at(q: float) -> Glitch:
        if calls is not None:
            calls.append(q)
        for (q1, w1), (q2, w2) in zip(pts, pts[1:]):
            if q1 <= q <= q2:
                w = w1 + (w2 - w1) * math.log(q / q1) / math.log(q2 / q1)
                return Glitch(q, w * 1e-12, 0.1, "ok", 2, 1e-11, 1e-9)
        raise AssertionError(f"{q} fC outside the knots")
    return at


def sqrt_measure(q: float) -> Glitch:
    """A width rising like the square root of log(q / 1 fC) from 5 ps at 1 fC."""
    return Glitch(q, (5.0 + 1000.0 * math.sqrt(math.log(q))) * 1e-12, 0.1, "ok", 1, 1e-11, 1e-9)


def two_rows(k: StrikeKey, w_low: float = 100.0, w_high: float = 300.0) -> list[dict]:
    """A no_glitch grid row, a threshold row at 1 fC and a grid row at 4 fC: one midpoint, 2 fC."""
    return [row(k, 0.5, 0.0, "no_glitch"), row(k, 1.0, w_low, "threshold"), row(k, 4.0, w_high, "ok")]


def test_mended_by_one_round_passes_and_keeps_its_rows():
    """2 fC reads 200 ps, ngspice gives 220 ps (9 % off): the run there becomes a refine row, the two
    midpoints beside it read exactly and were run once each; the strike passes with the row."""
    k = key()
    calls: list[float] = []
    s = check_strike(k, two_rows(k), knots_measure({1.0: 100.0, 2.0: 220.0, 4.0: 300.0}, calls))
    assert s.passed and s.rounds == 1
    assert [(r["q_fC"], r["width_ps"], r["status"], r["source"], r["n_transients"]) for r in s.added] == [
        ("2", "220", "refine", "ngspice", 2)]
    assert sorted(calls) == pytest.approx([math.sqrt(2.0), 2.0, math.sqrt(8.0)])
    assert [p.q_fc for p in s.points] == pytest.approx([math.sqrt(2.0), math.sqrt(8.0)])
    assert max(p.err_pct for p in s.points) == pytest.approx(0.0, abs=1e-9)


def test_still_missing_after_the_last_round_is_left_out_and_named():
    k = key()
    s = check_strike(k, two_rows(k, 5.0, sqrt_measure(4.0).width_s * 1e12), sqrt_measure)
    assert not s.passed and s.rounds == MEND_ROUNDS
    assert len(s.added) >= MEND_ROUNDS
    w = s.worst
    assert w.kind == "compared" and w.err_pct > LIMIT and w.ngspice_ps > FLOOR
    assert s.left_out_line().startswith(
        f"left out: cell=inv_1 vdd_V=1 temp_C=27 inputs=A=0 direction=1to0 worst_err_pct={w.err_pct:.4g} "
        f"at {w.q_fc:.4g} fC (")
    check = CellCheck("inv_1", (s,))
    assert not check.ok and checked_rows(two_rows(k, 5.0, 1182.0), check) == []


def _at_gate(factor: float, sign: int):
    """ngspice at 2 fC off the table's 200 ps by LIMIT * factor % (sign +1: the table reads high)."""
    w = 200.0 / (1 + sign * LIMIT * factor / 100)
    return w, knots_measure({1.0: 100.0, 2.0: w, 4.0: 300.0})


@pytest.mark.parametrize("sign", [+1, -1], ids=["table-high", "table-low"])
def test_gate_just_inside_and_past(sign, monkeypatch):
    """Just inside: passes as it is, nothing run again; just past: mended (a round, a refine row),
    and left out where no round is allowed."""
    k = key()
    w, at = _at_gate(IN, sign)
    s = check_strike(k, two_rows(k), at)
    assert s.passed and s.rounds == 0 and s.added == () and s.points[0].err_pct == pytest.approx(LIMIT * IN)
    w, at = _at_gate(OUT, sign)
    s = check_strike(k, two_rows(k), at)
    assert s.passed and s.rounds == 1 and [float(r["width_ps"]) for r in s.added] == pytest.approx([w], rel=1e-5)
    monkeypatch.setattr(holdout, "MEND_ROUNDS", 0)
    s = check_strike(k, two_rows(k), at)
    assert not s.passed and s.rounds == 0 and s.worst.err_pct == pytest.approx(LIMIT * OUT)
    assert "worst_err_pct=5.005 at 2 fC" in s.left_out_line()


@pytest.mark.parametrize("status", ["unrecovered", "no_glitch"])
def test_unjudged_midpoint_is_left_out(status):
    """ngspice gives no width at 2 fC where the table reads 200 ps: no row can be made of it, the
    strike is left out at once and named as unjudged."""
    k = key()

    def at(q: float) -> Glitch:
        return Glitch(q, float("nan") if status == "unrecovered" else 0.0, 0.5, status, 13, 1e-11, 4e-6)
    s = check_strike(k, two_rows(k), at)
    assert not s.passed and s.rounds == 0 and s.added == ()
    assert s.left_out_line().endswith(f"worst_err_pct=nan at 2 fC (unjudged: table 200 ps, ngspice {status}; "
                                      f"rounds=0)")
    assert checked_rows(two_rows(k), CellCheck("inv_1", (s,))) == []


def test_unjudged_midpoint_after_a_round_is_left_out():
    """Mended once (2 fC 9 % off), then ngspice finds no glitch at a new midpoint that reads above
    the floor: left out, with its refine row."""
    k = key()
    good = knots_measure({1.0: 100.0, 2.0: 220.0, 4.0: 300.0})

    def at(q: float) -> Glitch:
        return Glitch(q, 0.0, 0.5, "no_glitch", 1, 1e-11, 1e-9) if q > 2.5 else good(q)
    s = check_strike(k, two_rows(k), at)
    assert not s.passed and s.rounds == 1 and len(s.added) == 1
    assert s.worst.kind == "unjudged" and s.worst.q_fc == pytest.approx(math.sqrt(8.0))


def test_no_glitch_below_the_floor_is_not_a_miss():
    k = key()

    def at(q: float) -> Glitch:
        return Glitch(q, 0.0, 0.5, "no_glitch", 1, 1e-11, 1e-9)
    s = check_strike(k, two_rows(k, 10.0, 20.0), at)
    assert s.passed and s.points[0].kind == "below_floor"


@pytest.mark.parametrize("flip", [False, True], ids=["mended-first", "left-out-first"])
def test_two_strikes_in_both_orders(flip):
    """One strike mended (worst 0 % after), one 3 % off, one left out: whichever order, the left-out
    one is the sqrt strike, the cell's worst the 3 % one, and the rows written the same."""
    a, b, c = key("A=0"), key("A=1", "0to1"), key("A=0 B=1")
    three = knots_measure({1.0: 100.0, 2.0: 200.0 / 1.03, 4.0: 300.0})
    rows = {a: two_rows(a), b: two_rows(b), c: two_rows(c, 5.0, sqrt_measure(4.0).width_s * 1e12)}
    checks = {a: check_strike(a, rows[a], knots_measure({1.0: 100.0, 2.0: 220.0, 4.0: 300.0})),
              b: check_strike(b, rows[b], three), c: check_strike(c, rows[c], sqrt_measure)}
    order = [c, b, a] if flip else [a, b, c]
    check = CellCheck("inv_1", tuple(checks[x] for x in order))
    table = [r for x in order for r in rows[x]]
    assert [s.key for s in check.left_out] == [c] and not check.ok
    line = check.lines()[-1]
    assert "left_out=1 mended=1 refine_rows=1 rounds=3" in line
    assert "worst_err_pct=3 " in line and "at 1 V 27 C A=1 0to1 2 fC" in line and "ok=no" in line
    written = checked_rows(table, check)
    assert {(r["inputs"], r["q_fC"], r["status"]) for r in written} == {
        (i, q, s) for i in ("A=0", "A=1") for q, s in (("0.5", "no_glitch"), ("1", "threshold"), ("4", "ok"))} | {
        ("A=0", "2", "refine")}
    assert check.lines()[0].startswith("left out: cell=inv_1 vdd_V=1 temp_C=27 inputs=A=0,B=1 direction=1to0 ")


# -- `utflip glitch --holdout` end to end, ngspice replaced ----------------------------------------
def _cli(monkeypatch, tmp_path, strikes: dict[StrikeKey, tuple[list[dict], object]], *flags: str):
    from utflip import cli
    from utflip.glitch import drivers, table

    monkeypatch.setattr(drivers, "drivers_of", lambda *a: [])
    monkeypatch.setattr(table, "glitch_table", lambda *a: [r for rs, _ in strikes.values() for r in rs])
    monkeypatch.setattr(holdout, "_strike_measure", lambda kit, cache, k, output: strikes[k][1])
    monkeypatch.setenv("HOME", str(tmp_path))
    rc = cli.main(["glitch", "inv_1", "--vdd", "1.0", "--temp", "27", "--load-ff", "2", "--out", str(tmp_path / "out"),
                   "--cache", str(tmp_path / "c.sqlite"), "--jobs", "0", *flags])
    with open(tmp_path / "out" / "glitch_inv_1_tt.csv") as f:
        return rc, list(csv.DictReader(f))


def test_cli_leaves_out_what_misses_and_exits_1(monkeypatch, tmp_path, capsys):
    a, c = key("A=0"), key("A=1", "0to1")
    strikes = {a: (two_rows(a), knots_measure({1.0: 100.0, 2.0: 220.0, 4.0: 300.0})),
               c: (two_rows(c, 5.0, sqrt_measure(4.0).width_s * 1e12), sqrt_measure)}
    rc, written = _cli(monkeypatch, tmp_path, strikes, "--holdout")
    out = capsys.readouterr().out
    assert rc == 1
    assert "left out: cell=inv_1 vdd_V=1 temp_C=27 inputs=A=1 direction=0to1 worst_err_pct=" in out
    assert "left_out=1 mended=1 refine_rows=1 rounds=3" in out and "rows=4 " in out
    assert {r["inputs"] for r in written} == {"A=0"}
    assert [(r["q_fC"], r["status"]) for r in written] == [("0.5", "no_glitch"), ("1", "threshold"), ("4", "ok"),
                                                            ("2", "refine")]


def test_cli_writes_a_mended_table_and_exits_0(monkeypatch, tmp_path, capsys):
    a = key("A=0")
    rc, written = _cli(monkeypatch, tmp_path, {a: (two_rows(a), knots_measure({1.0: 100.0, 2.0: 220.0, 4.0: 300.0}))},
                       "--holdout")
    assert rc == 0 and len(written) == 4 and "left_out=0 mended=1 refine_rows=1 rounds=1" in capsys.readouterr().out


def test_cli_without_holdout_writes_the_table_unchecked(monkeypatch, tmp_path, capsys):
    c = key("A=1", "0to1")

    def never(q: float) -> Glitch:
        raise AssertionError("no holdout run without --holdout")
    rc, written = _cli(monkeypatch, tmp_path, {c: (two_rows(c, 5.0, 1182.0), never)})
    assert rc == 0 and len(written) == 3 and "glitch_holdout" not in capsys.readouterr().out


def test_help_names_the_rounds():
    from utflip.cli import build_parser
    sub = next(a for a in build_parser()._actions if a.dest == "func" or hasattr(a, "choices") and a.choices)
    text = sub.choices["glitch"].format_help()
    assert f"({MEND_ROUNDS} rounds at" in " ".join(text.split()) and "unchecked" in text

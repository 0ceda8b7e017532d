"""utflip.validation_report on synthetic files (tests/cases/validation/: two fake cells, c_a and c_b).

validation_tt.csv (Qcrit in fC; each error, in brackets, from the definition
(model - ngspice)/ngspice x 100 on the row's Qcrit values, as the file's error columns hold it):
  c_a design  1.0 V Q  1to0: ngspice 2.0, solver 2.02 (+1 %),   surrogate 2.0  (0 %)
  c_a design  1.0 V QB 0to1: ngspice 4.0, solver 3.9 (-2.5 %),  surrogate 4.04 (+1 %)
  c_a holdout 1.2 V Q  1to0: ngspice 2.5, solver 2.55 (+2 %),   surrogate 2.45 (-2 %)
  c_a holdout 1.2 V QB 0to1: ngspice censored, solver ok 10, surrogate 10.1 (disagreement)
  c_a direct  0.8 V Q  0to1: ngspice 1.0, solver failed (disagreement)
  c_a holdout 0.8 V QB 1to0: ngspice 5.0, solver 5.3 (+6 %),    surrogate 5.3  (+6 %)
  c_b design  1.0 V Q  1to0: ngspice 10,  solver 9.9 (-1 %),    surrogate 10   (0 %)
  c_b holdout 1.2 V Q  1to0: ngspice 20,  solver 20.2 (+1 %),   surrogate 19.8 (-1 %)
  c_b design  1.0 V QB 1to0: censored in both (agreement)
All at 27 C.  So: solver c_a |err| 1, 2, 2.5, 6 -> median 2.25, worst 6 at QB 1to0 0.8 V;
c_b |err| 1, 1 -> median 1, worst 1 (first: Q 1to0 1.0 V, -1 %).  Surrogate holdout c_a
|err| 2, 6 -> median 4, worst 6 (fail); c_b 1 (pass); design residuals c_a 0, 1 -> median 0.5.
run_summary_tt.json: 40 afresh, 10 cached, brute 800 -> 20.0x (met), 16.0x with cached.
Judged at the bounded roles (issue 31): the solver on c_a compares 4 rows and misses 2 (the
censored holdout, the failed direct point), on c_b compares 2 and agrees on 1 (both censored);
the surrogate's holdouts on c_a compare 2 and miss 1 (ngspice censored, the surrogate 10.1 fC).
"""

import shutil
from pathlib import Path

import pytest

from utflip.report import write_report
from utflip import spec
from utflip.validation_report import (AGREEING_STATUSES, BIN_EDGES_PCT, cost_ratio, err_stats, histogram, judge,
                                      read_validation_rows, validation_sections)

CASE = Path(__file__).parent / "cases" / "validation"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


@pytest.fixture()
def rows():
    return read_validation_rows(CASE / "validation_tt.csv")


@pytest.fixture()
def table_dir(tmp_path) -> Path:
    d = tmp_path / "tables"
    shutil.copytree(CASE, d)
    return d


def _solver(rows, cell):
    return err_stats([(r, r.solver_err_pct) for r in rows
                      if r.cell == cell and r.solver_err_pct is not None])


def test_solver_stats_from_the_docstring(rows):
    a = _solver(rows, "c_a")
    assert a.n == 4
    assert a.median_abs_pct == pytest.approx(2.25)
    assert a.worst_abs_pct == pytest.approx(6.0)
    assert a.worst_signed_pct == pytest.approx(6.0)
    assert (a.worst.node, a.worst.direction, a.worst.vdd_V, a.worst.temp_C) == ("QB", "1to0", 0.8, 27)
    b = _solver(rows, "c_b")
    assert (b.n, b.median_abs_pct, b.worst_abs_pct) == (2, pytest.approx(1.0), pytest.approx(1.0))
    assert b.worst_signed_pct == pytest.approx(-1.0)
    assert (b.worst.node, b.worst.vdd_V) == ("Q", 1.0)


def test_errors_match_the_csv_columns(rows):
    import csv
    with open(CASE / "validation_tt.csv") as f:
        raw = list(csv.DictReader(f))
    for r, d in zip(rows, raw):
        for mine, col in ((r.solver_err_pct, "solver_err_pct"), (r.surrogate_err_pct, "surrogate_err_pct")):
            assert (mine is None) == (d[col] == "")
            if mine is not None:
                assert mine == pytest.approx(float(d[col]), abs=1e-4)


def test_surrogate_holdout_and_design(rows):
    h = err_stats([(r, r.surrogate_err_pct) for r in rows if r.cell == "c_a"
                   and r.role == "holdout" and r.surrogate_err_pct is not None])
    assert (h.n, h.median_abs_pct, h.worst_abs_pct) == (2, pytest.approx(4.0), pytest.approx(6.0))
    d = err_stats([(r, r.surrogate_err_pct) for r in rows if r.cell == "c_a"
                   and r.role == "design" and r.surrogate_err_pct is not None])
    assert (d.n, d.median_abs_pct, d.worst_abs_pct) == (2, pytest.approx(0.5), pytest.approx(1.0))


def test_histogram_bins():
    # edges -inf -10 -5 -2 -1 0 1 2 5 10 inf; lower edge included
    c = histogram([-2.5, 1.0, 2.0, 6.0, -1.0, 1.0, -20.0, 10.0])
    assert len(c) == len(BIN_EDGES_PCT) - 1
    assert c == [1, 0, 1, 0, 1, 0, 2, 1, 1, 1]
    assert sum(c) == 8


def test_cost_ratio():
    import json
    s = json.loads((CASE / "run_summary_tt.json").read_text())
    assert cost_ratio(s) == pytest.approx(20.0)
    assert cost_ratio({"ngspice_transients": 0, "brute_force_transients": 5}) is None


def test_sections(table_dir, tmp_path):
    out = tmp_path / "out"
    secs = dict(validation_sections(table_dir, out))
    assert list(secs) == ["Solver against ngspice", "Surrogate holdout", "Run cost"]
    s = secs["Solver against ngspice"]
    assert "validation_tt.csv" in s and "reference" in s
    assert "| c_a | 4 | 2.25 % | 6.00 % | QB 1to0, 0.8 V, 27 C (holdout) | +6.00 % | **not met** | **not met** |" in s
    assert "| c_b | 2 | 1.00 % | 1.00 % | Q 1to0, 1 V, 27 C (design) | -1.00 % | **met** | **met** |" in s
    # status disagreements: c_a one each way, c_b one agreeing censored pair
    assert "| c_a | 1 | 1 | 0 | 0 |" in s
    assert "| c_b | 0 | 0 | 0 | 1 |" in s
    assert "| -1..+0 | 0 | 1 |" in s and "| +5..+10 | 1 | 0 |" in s and "| -5..-2 | 1 | 0 |" in s
    png = out / "solver_error_hist.png"
    assert png.read_bytes()[:8] == PNG_MAGIC and png.stat().st_size < 60_000
    h = secs["Surrogate holdout"]
    assert "| c_a | 2 | 4.00 % | 6.00 % | QB 1to0, 0.8 V, 27 C | +6.00 % | **fail** |" in h
    assert "| c_b | 1 | 1.00 % | 1.00 % | Q 1to0, 1.2 V, 27 C | -1.00 % | **pass** |" in h
    assert "in-sample" in h
    assert "| c_a | holdout | QB | 0to1 | 1.2 | 27 | censored | 10.1 fC |" in h
    c = secs["Run cost"]
    assert "run_summary_tt.json" in c
    assert "| 40 | 10 | 500 | 800 | 20.0x | 16.0x | **met** |" in c
    assert "| c_a | 6 | 28 | 4.7 |" in c


def test_missing_files_give_no_sections(table_dir, tmp_path):
    (table_dir / "run_summary_tt.json").unlink()
    assert [t for t, _ in validation_sections(table_dir, tmp_path)] == ["Solver against ngspice",
                                                                       "Surrogate holdout"]
    (table_dir / "validation_tt.csv").unlink()
    assert validation_sections(table_dir, tmp_path) == []


def test_in_full_report(table_dir, tmp_path):
    out = tmp_path / "rep" / "report.md"
    p = write_report(table_dir, out, extra_sections=validation_sections(table_dir, out.parent))
    text = p.read_text()
    for t in ("## Solver against ngspice", "## Surrogate holdout", "## Run cost"):
        assert t in text
    # the medians and worsts worked out in the module docstring, in the full report too
    assert "| c_a | 4 | 2.25 % | 6.00 % | QB 1to0, 0.8 V, 27 C (holdout) | +6.00 % |" in text
    assert "| c_a | 2 | 4.00 % | 6.00 % | QB 1to0, 0.8 V, 27 C | +6.00 % | **fail** |" in text
    assert "| 40 | 10 | 500 | 800 | 20.0x | 16.0x | **met** |" in text
    assert (out.parent / "solver_error_hist.png").read_bytes()[:8] == PNG_MAGIC


def test_judge_counts_every_bounded_row(rows):
    """Every bounded row is compared, agreed or missed: none dropped."""
    j = judge(rows, "solver", spec.SOLVER_BOUNDED_ROLES)
    a, b = j[("c_a", "tt", "plain")], j[("c_b", "tt", "plain")]
    assert (len(a.compared), len(a.agreed), len(a.missed), a.points) == (4, 0, 2, 6)
    assert sorted((r.role, n, m) for r, n, m in a.missed) == [("direct", "ok 1 fC", "failed"),
                                                             ("holdout", "censored", "ok 10 fC")]
    assert (len(b.compared), len(b.agreed), len(b.missed), b.points) == (2, 1, 0, 3)
    assert not a.passes(100.0, 100.0)           # a missed row fails whatever the errors
    assert b.passes(spec.SOLVER_WORST_MAX_PCT, spec.SOLVER_MEDIAN_MAX_PCT)
    h = judge(rows, "surrogate", ("holdout",))
    ha, hb = h[("c_a", "tt", "plain")], h[("c_b", "tt", "plain")]
    assert (len(ha.compared), len(ha.missed)) == (2, 1) and ha.missed[0][1:] == ("censored", "10.1 fC")
    assert (len(hb.compared), len(hb.missed)) == (1, 0) and hb.passes(spec.HOLDOUT_MAX_PCT)
    assert AGREEING_STATUSES == ("censored", "no_state", "unwritable")


def test_report_holdout_verdict_counts_disagreements(table_dir, tmp_path):
    """The report's holdout pass column follows `utflip validate`: c_b passes with no disagreement;
    c_b's holdout made ngspice-censored against the surrogate's value fails there."""
    h = dict(validation_sections(table_dir, tmp_path / "a"))["Surrogate holdout"]
    assert "| c_b | 1 | 1.00 % | 1.00 % | Q 1to0, 1.2 V, 27 C | -1.00 % | **pass** | 0 |" in h
    assert "| c_a | 2 | 4.00 % | 6.00 % | QB 1to0, 0.8 V, 27 C | +6.00 % | **fail** | 1 |" in h
    path = table_dir / "validation_tt.csv"
    lines = path.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("c_b,") and ",holdout," in ln)
    cols = lines[0].split(",")
    f = lines[k].split(",")
    f[cols.index("ngspice_status")], f[cols.index("ngspice_qcrit_fC")] = "censored", ""
    f[cols.index("ngspice_resolution_fC")] = f[cols.index("solver_err_pct")] = f[cols.index("surrogate_err_pct")] = ""
    lines[k] = ",".join(f)
    path.write_text("\n".join(lines) + "\n")
    h = dict(validation_sections(table_dir, tmp_path / "b"))["Surrogate holdout"]
    assert "| c_b | 0 | - | - | - | - | **fail** | 1 |" in h

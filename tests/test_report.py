"""utflip.report on a synthetic table (tests/cases/report/qcrit_fake_1_tt.csv, a fake cell's fixed values).

The fake cell fake_1 (tt; 0.8/1.0/1.2 V; 27 and -50 C) has three searches per point:
  Q  1to0 (X1, nfet, 0.1 um2):   27 C: 2.0 3.0 4.0     -50 C: 2.2 3.3 4.4    n_transients 20
  Q  0to1 (X2, pfet, 0.2 um2):   27 C: 5.0 6.0 5.5     -50 C: 1.5 (solver, 0 transients),
                                                               7.0, censored at 1.2 V (12)
                                                               otherwise 15 transients
  QB 1to0 (X3 and X4, nfet, 0.05 um2 each, two rows per search): 27 C: 1.0 1.5 2.0,
                                                               -50 C: 1.1 1.6 2.1   10 each
Resolution is 1 % of Qcrit.  The tests' expected numbers are constants computed from these rows;
the comments beside them (or the expressions themselves) show the arithmetic.
"""

import csv
import math
import shutil
from pathlib import Path

import pytest

from utflip import report as report_mod
from utflip.errors import UtflipError
from utflip.report import (direction_trend, plot_series, searches, supply_trend,
                           temperature_trend, write_report)
from utflip.tables import read_rows

CASE = Path(__file__).parent / "cases" / "report" / "qcrit_fake_1_tt.csv"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


@pytest.fixture()
def table_dir(tmp_path) -> Path:
    d = tmp_path / "tables"
    d.mkdir()
    shutil.copy(CASE, d / CASE.name)
    return d


@pytest.fixture()
def srch():
    return searches(read_rows(CASE))


def test_searches_one_per_node_direction_point(srch):
    assert len(srch) == 18          # 6 points x 3 searches; QB's two rows are one search
    assert sum(s.n_transients for s in srch) == 20 * 6 + (15 * 4 + 0 + 12) + 10 * 6 == 252


def test_supply_trend_counts(srch):
    sup = supply_trend(srch)
    # series: Q 1to0 x2 temps rise, QB x2 rise, Q 0to1 @-50 (ok at 0.8, 1.0: 1.5 -> 7) rises,
    # Q 0to1 @27 falls 6.0 -> 5.5 at 1.0 -> 1.2 V
    assert sup["holds"] == 5
    assert len(sup["fails"]) == 1
    (cell, corner, node, d, t), (rel, a, b, within) = sup["fails"][0]
    assert (node, d, t, a.vdd_V, b.vdd_V) == ("Q", "0to1", 27, 1.0, 1.2)
    assert rel == pytest.approx(-0.5 / 6.0)
    assert not within               # 0.5 fC > 0.06 + 0.055 fC


def test_direction_trend_fraction(srch):
    dt = direction_trend(srch)
    # pairs on Q: 27 C all three (2<5, 3<6, 4<5.5); -50 C: 0.8 V 2.2 vs 1.5 (exception),
    # 1.0 V 3.3 < 7; 1.2 V has a censored 0to1, so no pair
    assert (dt["holds"], dt["pairs"]) == (4, 5)
    [(key, a, b)] = dt["exceptions"]
    assert key[2:] == (0.8, -50, "Q") and (a.qcrit_fC, b.qcrit_fC) == (2.2, 1.5)
    assert b.source == "solver"


def test_temperature_trend(srch):
    tt = temperature_trend(srch)["fake_1"]
    # 8 series over T (Q 1to0 x3, QB x3, Q 0to1 at 0.8 and 1.0 V); only Q 0to1 at 0.8 V rises
    assert len(tt["rel_T"]) == 8
    [((corner, node, d, v), rel)] = tt["rises_with_T"]
    assert (node, d, v) == ("Q", "0to1", 0.8) and rel == pytest.approx((5.0 - 1.5) / 1.5)
    assert tt["rel_T"][("tt", "Q", "1to0", 1.0)] == pytest.approx((3.0 - 3.3) / 3.3)
    assert tt["rel_V"][("tt", "Q", "1to0", 27)] == pytest.approx(1.0)


def test_censored_not_plotted(srch):
    pts = plot_series(srch, "fake_1", "vdd")
    assert [p[0] for p in pts[(-50, "Q", "0to1")]] == [0.8, 1.0]
    assert all(q is not None for v in pts.values() for _, q, _ in v)
    pts_t = plot_series(srch, "fake_1", "temp")
    assert [p[0] for p in pts_t[(1.2, "Q", "0to1")]] == [27]


def test_report_without_reference_qs(table_dir):
    out = write_report(table_dir)
    assert out == table_dir / "report.md"
    md = out.read_text()
    assert "Extrapolated rows in these tables: 12 of 24 (at -50 C)" in md
    assert "-50 C and 200 C" in md
    assert "**5 of 6 rise strictly at every step**, 1 do not" in md
    assert "6 -> 5.5 | -8.3 %" in md
    assert "1to0 < 0to1 in **4 of 5 pairs (80.0 %)**" in md
    assert "| fake_1 | 18 | 252 | ngspice 252, solver 0 |" in md
    assert "| fake_1 | tt | 1.2 | -50 | Q | 0to1 | censored | ngspice | no upset up to qmax |" in md
    assert "1 of 8" in md                       # series rising with temperature
    assert "[solver]" in md                     # the solver row is labelled in the exceptions
    assert "rows by source: ngspice 23, solver 1" in md
    assert "probability columns are omitted: no reference Qs was given" in md
    assert not list(table_dir.glob("upset_probability_*.csv"))
    pngs = sorted(table_dir.glob("*.png"))
    assert [p.name for p in pngs] == ["qcrit_vs_temp_fake_1.png", "qcrit_vs_vdd_fake_1.png"]
    import matplotlib.image as mpimg
    for p in pngs:
        assert p.read_bytes()[:8] == PNG_MAGIC
        img = mpimg.imread(p)
        assert img.ndim == 3 and img.shape[0] > 100 and img.shape[1] > 100
        assert p.stat().st_size < 150_000
        assert f"]({p.name})" in md


def test_one_plot_pair_per_corner(table_dir, monkeypatch):
    """A folder with two process corners gets one pair of plots per cell and corner (a series
    joined across corners would zigzag between them)."""
    src = table_dir / "qcrit_fake_1_tt.csv"
    (table_dir / "qcrit_fake_1_ss.csv").write_text(src.read_text().replace(",tt,", ",ss,"))
    plotted, real = {}, report_mod._plot_cell

    def spy(srch, cell, x, path, *args):
        plotted[path.name] = ({s.corner for s in srch}, plot_series(srch, cell, x))
        return real(srch, cell, x, path, *args)

    monkeypatch.setattr(report_mod, "_plot_cell", spy)
    md = write_report(table_dir).read_text()
    assert sorted(p.name for p in table_dir.glob("*.png")) == sorted(plotted) == [
        "qcrit_vs_temp_fake_1_ss.png", "qcrit_vs_temp_fake_1_tt.png",
        "qcrit_vs_vdd_fake_1_ss.png", "qcrit_vs_vdd_fake_1_tt.png"]
    assert "![fake_1 ss Qcrit vs supply](qcrit_vs_vdd_fake_1_ss.png)" in md
    for corner in ("ss", "tt"):
        # each plot from its own corner's searches: Q 1to0 at 27 C is 2.0, 3.0, 4.0 fC at 0.8, 1.0,
        # 1.2 V (three points; both corners joined would give each twice), at 1.0 V 3.3 and 3.0 fC
        corners, by_v = plotted[f"qcrit_vs_vdd_fake_1_{corner}.png"]
        assert corners == {corner}
        assert [(v, q) for v, q, _ in by_v[(27, "Q", "1to0")]] == [(0.8, 2.0), (1.0, 3.0), (1.2, 4.0)]
        corners, by_t = plotted[f"qcrit_vs_temp_fake_1_{corner}.png"]
        assert corners == {corner}
        assert [(t, q) for t, q, _ in by_t[(1.0, "Q", "1to0")]] == [(-50, 3.3), (27, 3.0)]


def test_report_probability_csv(table_dir, tmp_path):
    out = write_report(table_dir, tmp_path / "rep" / "report.md",
                       qs_ref_fc={"nfet": 10.0, "pfet": 4.0}, qs_ref_l_um=0.15, l_um=0.15,
                       extra_sections=[("Wall time", "wall_s=12.5")])
    md = out.read_text()
    assert "## Wall time\n\nwall_s=12.5" in md
    assert "reference Qs is an input" in md
    assert "Qs gate-length fits" in md and "Disagreements" in md
    with open(tmp_path / "rep" / "upset_probability_fake_1_tt.csv", newline="") as f:
        recs = list(csv.DictReader(f))
    assert list(recs[0].keys()) == ["cell", "corner", "vdd_V", "temp_C", "node", "direction",
                                    "drain_device", "drain_type", "drain_area_um2", "qcrit_fC",
                                    "qs_fC", "rel_probability"]
    assert len(recs) == 24
    by = {(float(r["vdd_V"]), float(r["temp_C"]), r["drain_device"]): r for r in recs}
    # L = L_ref, so Qs = the reference; total area at every point 0.1 + 0.2 + 0.05 + 0.05 = 0.4
    exp = {"X1": math.exp(-3.0 / 10) * 0.1 / 0.4, "X2": math.exp(-6.0 / 4) * 0.2 / 0.4,
           "X3": math.exp(-1.5 / 10) * 0.05 / 0.4, "X4": math.exp(-1.5 / 10) * 0.05 / 0.4}
    for dev, p in exp.items():
        assert float(by[(1.0, 27.0, dev)]["rel_probability"]) == pytest.approx(p, rel=1e-5)
    assert float(by[(1.0, 27.0, "X2")]["qs_fC"]) == pytest.approx(4.0)
    # censored row: no probability, but its area still counts in the total
    c = by[(1.2, -50.0, "X2")]
    assert c["rel_probability"] == "" and c["qcrit_fC"] == ""
    assert float(by[(1.2, -50.0, "X1")]["rel_probability"]) == pytest.approx(
        math.exp(-4.4 / 10) * 0.1 / 0.4, rel=1e-5)
    # top 3 at the nominal point (1.0 V, 27 C): X1 0.1852, X2 0.1116, X3 = X4 0.1076 (first kept)
    top = md.split("top 3 struck points at 1 V, 27 C:")[1].split("\n\n")[1].splitlines()[2:]
    assert [ln.split("|")[3].strip() for ln in top] == ["X1", "X2", "X3"]


def test_reference_qs_needs_its_length(table_dir):
    with pytest.raises(UtflipError):
        write_report(table_dir, qs_ref_fc={"nfet": 10.0, "pfet": 4.0})


def test_empty_dir(tmp_path):
    with pytest.raises(UtflipError):
        write_report(tmp_path)

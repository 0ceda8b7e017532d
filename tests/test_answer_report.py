"""utflip.answer_report: the sections `utflip report` opens with, on a synthetic table built below.

The fake cell fake_2 (tt, extracted; 0.7/1.0/1.5 V; -50 and 27 C; nodes Q and QB, both directions),
Qcrit in fC, one search per entry (QB 1to0 has two drain rows per search):

                   27 C: 0.7   1.0        1.5        -50 C: 0.7              1.0            1.5
  Q  1to0 (X1)           4.0   6.0        10.0              unwritable       7.0            11.0
  Q  0to1 (X2)           9.0   12.0       20.0              3.5 (surrogate)  13.0           21.0
  QB 1to0 (X3, X4)       5.0   5.5        12.0              6.0              5.0 (solver)   9.0
  QB 0to1 (X5)           8.0   censored   25.0              9.5              14.0           26.0

Expected, worked out here from the table above (the tests assert these values as literals):
  smallest at 27 C: 0.7 V 4.0 Q 1to0, 1.0 V 5.5 QB 1to0, 1.5 V 10.0 Q 1to0
    fall from 1.5 V: 100*(10-4)/10 = 60.0 %, 100*(10-5.5)/10 = 45.0 %, 0.0 %
  worst over T:     0.7 V 3.5 Q 0to1 -50 C surrogate, 1.0 V 5.0 QB 1to0 -50 C solver,
                    1.5 V 9.0 QB 1to0 -50 C ngspice
    fall from 1.5 V: 100*(9-3.5)/9 = 61.1 %, 100*(9-5)/9 = 44.4 %, 0.0 %
  unwritable: fake_2 tt 0.7 V -50 C, Q 1to0; censored: fake_2 tt 0to1 QB at 1.0 V, 27 C.
"""

import shutil
from pathlib import Path

import pytest

from utflip.answer_report import PLOT_DIR, reference_temp, supply_minima
from utflip.report import searches, write_report
from utflip.tables import Row, read_rows, write_rows

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
UNWRITABLE_MSG = ("latch Q/QB did not settle with bit 1 at 0.7 V, -50.0 C within 20.48 us phases; "
                  "at the longest phase q=0.310 V, qb=0.402 V")
# (node, direction) -> [(drain device, type)], and Qcrit per (V, C): a number, or a status
DEVICES = {("Q", "1to0"): [("X1", "nfet")], ("Q", "0to1"): [("X2", "pfet")],
           ("QB", "1to0"): [("X3", "nfet"), ("X4", "nfet")], ("QB", "0to1"): [("X5", "pfet")]}
QCRIT = {
    ("Q", "1to0"): {(0.7, 27): 4.0, (1.0, 27): 6.0, (1.5, 27): 10.0,
                    (0.7, -50): "unwritable", (1.0, -50): 7.0, (1.5, -50): 11.0},
    ("Q", "0to1"): {(0.7, 27): 9.0, (1.0, 27): 12.0, (1.5, 27): 20.0,
                    (0.7, -50): (3.5, "surrogate"), (1.0, -50): 13.0, (1.5, -50): 21.0},
    ("QB", "1to0"): {(0.7, 27): 5.0, (1.0, 27): 5.5, (1.5, 27): 12.0,
                     (0.7, -50): 6.0, (1.0, -50): (5.0, "solver"), (1.5, -50): 9.0},
    ("QB", "0to1"): {(0.7, 27): 8.0, (1.0, 27): "censored", (1.5, 27): 25.0,
                     (0.7, -50): 9.5, (1.0, -50): 14.0, (1.5, -50): 26.0},
}


def _rows(temps_shift: float = 0.0) -> list[Row]:
    out = []
    for (node, d), by_point in QCRIT.items():
        for (v, t), val in by_point.items():
            q, status, source, msg = None, "ok", "ngspice", ""
            if val == "unwritable":
                status, msg = val, UNWRITABLE_MSG
            elif val == "censored":
                status, msg = val, "no upset up to qmax"
            else:
                q, source = val if isinstance(val, tuple) else (val, "ngspice")
            for dev, typ in DEVICES[(node, d)]:
                out.append(Row("fake_2", "tt", v, t + temps_shift, "CLK=0", node,
                               1 if d == "1to0" else 0, d, dev, typ, 0.1, q,
                               None if q is None else 0.01 * q, status, source,
                               0 if source != "ngspice" else 12, t + temps_shift < -40, 10.0,
                               msg, 5.0, "extracted", 0.5))
    return out


@pytest.fixture()
def table_dir(tmp_path) -> Path:
    d = tmp_path / "tables"
    write_rows(d / "qcrit_fake_2_tt_extracted.csv", _rows())
    return d


def _section(md: str, title: str) -> str:
    return md.split(f"\n## {title}\n")[1].split("\n## ")[0]


def _table(text: str) -> list[list[str]]:
    """The body rows of the first markdown table in text, split into stripped cells."""
    lines = [ln for ln in text.splitlines() if ln.startswith("|")]
    return [[c.strip() for c in ln.strip("|").split(" | ")] for ln in lines[2:]]


def test_supply_minima_from_the_docstring(table_dir):
    srch = searches(read_rows(table_dir / "qcrit_fake_2_tt_extracted.csv"))
    assert len(srch) == 4 * 6
    assert reference_temp(srch) == 27
    [rows] = supply_minima(srch, 27).values()
    assert [m.vdd_V for m in rows] == [0.7, 1.0, 1.5]
    assert [(m.at_ref.node, m.at_ref.direction, m.at_ref.qcrit_fC) for m in rows] == [
        ("Q", "1to0", 4.0), ("QB", "1to0", 5.5), ("Q", "1to0", 10.0)]
    assert [m.fall_at_ref_pct for m in rows] == pytest.approx([60.0, 45.0, 0.0])
    assert [(m.worst.node, m.worst.direction, m.worst.temp_C, m.worst.qcrit_fC, m.worst.source)
            for m in rows] == [("Q", "0to1", -50, 3.5, "surrogate"), ("QB", "1to0", -50, 5.0, "solver"),
                               ("QB", "1to0", -50, 9.0, "ngspice")]
    assert [m.fall_worst_pct for m in rows] == pytest.approx([100 * 5.5 / 9, 100 * 4 / 9, 0.0])
    assert [m.not_ok for m in rows] == [{"unwritable": 1}, {"censored": 1}, {}]


def test_report_opens_with_the_answer(table_dir):
    md = write_report(table_dir).read_text()
    i_min, i_unw, i_cens, i_plots = (md.index(f"\n## {t}\n") for t in (
        "Smallest Qcrit per cell and supply", "Where the cells stop working", "Censored",
        "Qcrit against supply and temperature"))
    assert i_min < i_unw < i_cens < i_plots
    assert md.index("- temperature grid (C)") < i_min
    assert "\n## " not in md[:i_min]            # nothing else comes between the header and them
    sec = _section(md, "Smallest Qcrit per cell and supply")
    assert "### fake_2 tt" in sec
    assert "| V | Qcrit at 27 C (fC) | node | dir | source | fall from 1.5 V |" in sec
    assert _table(sec.split("### fake_2 tt")[1]) == [
        ["0.7", "4", "Q", "1to0", "ngspice", "60.0 %", "3.5", "Q", "0to1", "-50 (extrapolated)",
         "surrogate", "61.1 %", "unwritable 1"],
        ["1", "5.5", "QB", "1to0", "ngspice", "45.0 %", "5", "QB", "1to0", "-50 (extrapolated)",
         "solver", "44.4 %", "censored 1"],
        ["1.5", "10", "Q", "1to0", "ngspice", "0.0 %", "9", "QB", "1to0", "-50 (extrapolated)",
         "ngspice", "0.0 %", ""]]


def test_plot_written_and_relative(table_dir):
    md = write_report(table_dir).read_text()
    png = table_dir / PLOT_DIR / "qcrit_min_vs_vdd_tt.png"
    assert png.read_bytes()[:8] == PNG_MAGIC
    assert f"![tt smallest Qcrit vs supply]({PLOT_DIR}/qcrit_min_vs_vdd_tt.png)" in md
    assert str(table_dir) not in md             # no machine path
    # a report written elsewhere names the plot relative to itself
    out = write_report(table_dir, table_dir.parent / "rep" / "r.md", tag="_x")
    assert (out.parent / PLOT_DIR / "qcrit_min_vs_vdd_tt_x.png").is_file()
    assert f"]({PLOT_DIR}/qcrit_min_vs_vdd_tt_x.png)" in out.read_text()


def test_unwritable_and_censored_listed(table_dir):
    md = write_report(table_dir).read_text()
    unw = _section(md, "Where the cells stop working")
    assert "- **fake_2 tt**: 0.7 V at -50 C" in unw
    assert "20.48 us" in unw
    [row] = _table(unw)
    assert row[:6] == ["fake_2", "tt", "0.7", "-50", "1", "Q (1to0)"]
    assert row[6] == UNWRITABLE_MSG
    cens = _section(md, "Censored")
    assert _table(cens) == [["fake_2", "tt", "0to1", "QB", "1", "27 C: 1 V"]]
    assert "100 fC" in cens
    # the full list further down still has both
    rest = _section(md, "Qcrit against supply and temperature")
    assert "Censored, no_state, unwritable, failed and non_monotonic searches are listed below" in rest
    assert "| fake_2 | tt | 0.7 | -50 | Q | 1to0 | unwritable | ngspice |" in rest
    assert "| fake_2 | tt | 1 | 27 | QB | 0to1 | censored | ngspice |" in rest


def test_nearest_temperature_and_no_reference_supply(tmp_path):
    """Without a 27 C point the nearest temperature is used and its heading says so; without a
    1.5 V row the falls are blank; without unwritable searches the section says so."""
    rows = [r for r in _rows(temps_shift=3.0) if r.vdd_V != 1.5]   # -47 and 30 C; 0.7, 1.0 V
    rows = [r for r in rows if r.status != "unwritable"]
    d = tmp_path / "t"
    write_rows(d / "qcrit_fake_2_tt_extracted.csv", rows)
    md = write_report(d).read_text()
    sec = _section(md, "Smallest Qcrit per cell and supply")
    assert "Qcrit at 30 C (no 27 C point in these tables: the nearest) (fC)" in sec
    body = _table(sec.split("### fake_2 tt")[1])
    assert [(r[0], r[1], r[5], r[6], r[11]) for r in body] == [
        ("0.7", "4", "", "3.5", ""), ("1", "5.5", "", "5", "")]
    assert ("No search is unwritable: every cell holds the written bit at every point of these "
            "tables.") in _section(md, "Where the cells stop working")


def test_existing_case_table(tmp_path):
    """The report tests' table (0.8/1.0/1.2 V): no 1.5 V row, one censored search."""
    case = Path(__file__).parent / "cases" / "report" / "qcrit_fake_1_tt.csv"
    shutil.copy(case, tmp_path / case.name)
    md = write_report(tmp_path).read_text()
    body = _table(_section(md, "Smallest Qcrit per cell and supply").split("### fake_1 tt")[1])
    # 27 C minima QB 1to0 1.0, 1.5, 2.0; worst over T the same (QB at -50 C is 1.1, 1.6, 2.1, and
    # the solver's 1.5 of Q 0to1 at 0.8 V, -50 C lies above QB's 1.0), at 27 C
    assert [(r[0], r[1], r[2], r[6], r[7], r[9], r[10]) for r in body] == [
        ("0.8", "1", "QB", "1", "QB", "27", "ngspice"), ("1", "1.5", "QB", "1.5", "QB", "27", "ngspice"),
        ("1.2", "2", "QB", "2", "QB", "27", "ngspice")]
    assert [(r[5], r[11], r[12]) for r in body] == [("", "", ""), ("", "", ""), ("", "", "censored 1")]
    assert _table(_section(md, "Censored")) == [["fake_1", "tt", "0to1", "Q", "1", "-50 C: 1.2 V"]]

"""`utflip playback`'s verdict (utflip/playback.verdict): a playback that replayed no row checked
nothing and fails with its reason; one replayed row as claimed passes, one not fails. The issue's
input 2 (tests/fixtures/unjudged/all_censored_qcrit_dfxtp_1_tt_plain.csv, dfxtp_1 at 1.0 V, 27 C,
every row censored) through the command fails without a run; the same table with one ok row of
the committed sample replays it in ngspice (two strikes) and passes."""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from utflip.model import Corner
from utflip.playback import Replay, verdict
from utflip.tables import read_rows

ROOT = Path(__file__).resolve().parents[1]
ALL_CENSORED = Path(__file__).parent / "fixtures" / "unjudged" / "all_censored_qcrit_dfxtp_1_tt_plain.csv"
SAMPLE = ROOT / "docs" / "sample" / "qcrit_dfxtp_1_tt_1v0_27C.csv"


def replay(passed: bool, rows: int = 1) -> Replay:
    return Replay("dfxtp_1", Corner("tt", 1.0, 27.0), "a_1017_47#", "1to0", 2.75, "none" if passed else "upset",
                  "upset", rows)


def playback_cli(*args: str):
    p = subprocess.run([sys.executable, "-m", "utflip.cli", "playback", *args], capture_output=True, text=True,
                       timeout=300)
    assert "Traceback" not in p.stderr, p.stderr
    return p


def test_no_row_replayed_fails():
    rows = read_rows(ALL_CENSORED)
    ok, line = verdict(rows, [])
    assert not ok
    assert line == "playback rows=0 failed=0 FAIL: no row replayed (16 rows read, none ok: censored=16)"
    assert verdict([], [])[1].endswith("(0 rows read, none ok: none)")


def test_one_row_replayed_as_claimed_passes_one_not_fails():
    rows = read_rows(ALL_CENSORED)
    assert verdict(rows, [replay(True, 2)]) == (True, "playback rows=2 failed=0")
    assert verdict(rows, [replay(True, 2), replay(False)]) == (False, "playback rows=3 failed=1")


def test_issue_input_all_censored_fails():
    p = playback_cli(str(ALL_CENSORED), "--netlist", "plain")
    assert p.returncode == 1, p.stdout + p.stderr
    assert p.stdout.strip().splitlines()[-1] == ("playback rows=0 failed=0 FAIL: no row replayed "
                                                 "(16 rows read, none ok: censored=16)")


def test_one_ok_row_beside_censored_rows_passes(tmp_path, cache_path):
    head, *body = SAMPLE.read_text().splitlines()
    ok_row = next(ln for ln in body if ",ok," in ln)
    table = tmp_path / "qcrit_dfxtp_1_tt_plain.csv"
    table.write_text("\n".join([head, ok_row, *ALL_CENSORED.read_text().splitlines()[1:3]]) + "\n")
    p = playback_cli(str(table), "--netlist", "plain", "--cache", str(cache_path), "--jobs", "1")
    assert p.returncode == 0, p.stdout + p.stderr
    assert p.stdout.strip().splitlines()[-1] == "playback rows=1 failed=0"

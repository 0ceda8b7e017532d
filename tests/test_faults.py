"""The fault harness: each planted fault is caught by a value outside tolerance, the clean run passes."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

# CI passes its freshly written sample (its runs are then in the shared cache); else the committed one
SAMPLE = Path(os.environ.get("UTFLIP_TEST_TABLE")
              or Path(__file__).parents[1] / "docs" / "sample" / "qcrit_dfxtp_1_tt_1v0_27C.csv")


@pytest.mark.slow
def test_all_faults_caught(cache_path):
    p = subprocess.run([sys.executable, "-m", "utflip.cli", "check", "--plant", "all",
                        "--table", str(SAMPLE), "--cache", str(cache_path)],
                       capture_output=True, text=True, timeout=3000)
    lines = p.stdout.strip().splitlines()
    assert lines[-1] == "faults planted=4 caught=4", p.stdout + p.stderr
    faults = [ln for ln in lines if ln.startswith("fault=")]
    assert [re.search(r"fault=(\S+)", ln).group(1) for ln in faults] == [
        "swap_directions", "unit_aC", "strike_polarity", "keeper_length"]
    for ln in faults:
        assert "clean_run=pass" in ln and "caught=yes" in ln
        assert "faulted=failed" not in ln  # a failed run never counts as caught
    assert p.returncode == 0
    # what each fault must do to the values, checked below from the fault's definition against the
    # sample's rows and the printed values, not from the harness's verdict
    got = {re.search(r"fault=(\S+)", ln).group(1): ln for ln in faults}
    with open(SAMPLE, newline="") as f:
        sample = list(csv.DictReader(f))

    def field(fault, key):
        return re.search(rf"\b{key}=(\S+)", got[fault]).group(1)

    # swap_directions: the table holds the node's 0to1 Qcrit of the sample, where a fresh search (two
    # brackets of 1 %) finds its 1to0 one
    ln = got["swap_directions"]
    q = {r["direction"]: float(r["qcrit_fC"]) for r in sample if r["node"] == field("swap_directions", "node")}
    table, fresh = map(float, re.search(r"faulted=table (\S+), fresh (\S+) ", ln).groups())
    assert (field("swap_directions", "dir"), table, fresh) == ("1to0", pytest.approx(q["0to1"], rel=1e-3),
                                                               pytest.approx(q["1to0"], rel=0.02))
    # unit_aC: a value in fC written as aC reads 1000 times too large; a fresh search finds the clean one
    clean = float(field("unit_aC", "clean_fC"))
    table, fresh = map(float, re.search(r"faulted=table (\S+), fresh (\S+) ", got["unit_aC"]).groups())
    assert (table, fresh) == (pytest.approx(1000 * clean, rel=1e-3), pytest.approx(clean, rel=0.02))
    # strike_polarity: a 1to0 strike reversed pushes charge into a net that is high, which only lifts
    # it further: nothing up to qmax flips it, and neither playback charge does
    assert field("strike_polarity", "dir") == "1to0" and field("strike_polarity", "faulted") == "censored"
    assert "0.95x->none 1.05x->none" in got["strike_polarity"]
    # keeper_length: the keeper at twice its length restores the node with less current, so a
    # smaller charge flips it
    assert float(field("keeper_length", "faulted")) < float(field("keeper_length", "clean_fC"))


def test_unknown_fault_is_one_line_error():
    p = subprocess.run([sys.executable, "-m", "utflip.cli", "check", "--plant", "nonsense",
                        "--table", str(SAMPLE)], capture_output=True, text=True, timeout=60)
    assert p.returncode != 0 and "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1
    assert p.stderr.startswith("utflip: error:") and "'nonsense'" in p.stderr and "keeper_length" in p.stderr

"""The fault harness: each planted fault is caught by a value outside tolerance, the clean run passes."""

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


def test_unknown_fault_is_one_line_error():
    p = subprocess.run([sys.executable, "-m", "utflip.cli", "check", "--plant", "nonsense",
                        "--table", str(SAMPLE)], capture_output=True, text=True, timeout=60)
    assert p.returncode != 0 and "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1

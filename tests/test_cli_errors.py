"""Bad input as a new user would type it: one-line error, non-zero exit, no traceback."""

import ctypes
import os
import subprocess
import sys
from pathlib import Path

import pytest


def run(args, env=None, cwd=None, preexec_fn=None):
    return subprocess.run([sys.executable, "-m", "utflip.cli", *args], capture_output=True, text=True,
                          env=env, cwd=cwd, timeout=120, preexec_fn=preexec_fn)


def assert_one_line_error(p, *words):
    assert p.returncode != 0
    assert "Traceback" not in p.stderr
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1, p.stderr
    assert lines[0].startswith("utflip: error:")
    for w in words:
        assert w in lines[0]


def test_unknown_cell():
    assert_one_line_error(run(["nodes", "dfxtp_9"]), "unknown cell", "dfxtp_1")


def test_unknown_node(tmp_path):
    p = run(["qcrit", "dfxtp_1", "a_1_1#", "--dir", "1to0", "--vdd", "1", "--temp", "27",
             "--cache", str(tmp_path / "c.sqlite")])
    assert_one_line_error(p, "unknown node", "a_891_413#")


@pytest.mark.parametrize("cmd", [["qcrit", "dfxtp_1", "a_891_413#", "--dir", "1to0", "--vdd", "1", "--temp", "27"],
                                 ["characterise", "dfxtp_1", "--vdd", "1", "--temp", "27", "--out", "x"]])
def test_unknown_process_corner(cmd, tmp_path):
    p = run([*cmd, "--corner", "typ", "--cache", str(tmp_path / "c.sqlite")], cwd=tmp_path)
    assert_one_line_error(p, "process corner 'typ'", "tt, sf, ff, ss, fs")
    assert not (tmp_path / "x").exists()


def test_missing_pdk_root():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    assert_one_line_error(run(["nodes", "dfxtp_1"], env=env), "$PDK_ROOT")


def test_pdk_root_without_kit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    assert_one_line_error(run(["nodes", "dfxtp_1"], env=env), "PDK_ROOT")


@pytest.mark.parametrize("grid,words", [
    ("0.3:1.0:0.1", ("supply 0.3 V", "outside 0.5-2")),  # issue 2: a supply outside 0.5-2.0 V
    ("1.0,2.5", ("supply 2.5 V", "outside 0.5-2")),
    ("0.7:1.5:-0.1", ("bad voltage grid '0.7:1.5:-0.1'",)),
    ("abc", ("bad voltage grid 'abc'",))])
def test_voltage_grid_outside_range(grid, words, tmp_path):
    p = run(["characterise", "dfxtp_1", "--vdd", grid, "--temp", "27", "--out", str(tmp_path)])
    assert_one_line_error(p, *words)


def test_wrong_direction_for_stack_node(tmp_path):
    p = run(["qcrit", "dfxtp_1", "a_975_413#", "--dir", "1to0", "--vdd", "1", "--temp", "27",
             "--cache", str(tmp_path / "c.sqlite")])
    assert_one_line_error(p, "NMOS")


def test_cache_folder_cannot_be_created():
    p = run(["qcrit", "dfxtp_1", "a_891_413#", "--dir", "1to0", "--vdd", "1", "--temp", "27",
             "--cache", "/proc/utflip-no/runs.sqlite"])
    assert_one_line_error(p, "cache folder")


def _without_dac_override():
    """In the child, before exec: drop CAP_DAC_OVERRIDE from its capability bounding set, so that
    root (which then execs without it) obeys a folder's mode bits like any user. Needs CAP_SETPCAP,
    which root has on a VM and in a default Docker container (unlike mount's CAP_SYS_ADMIN and
    chattr's CAP_LINUX_IMMUTABLE); a non-root user gets EPERM here and needs nothing."""
    ctypes.CDLL(None, use_errno=True).prctl(24, 1, 0, 0, 0)  # PR_CAPBSET_DROP, CAP_DAC_OVERRIDE


def test_read_only_cache_folder(tmp_path):
    ro = tmp_path / "ro"
    ro.mkdir()
    os.chmod(ro, 0o555)
    try:
        probe = subprocess.run([sys.executable, "-c", "import os, sys; print(os.access(sys.argv[1], os.W_OK))",
                                str(ro)], capture_output=True, text=True, preexec_fn=_without_dac_override)
        assert probe.stdout.strip() == "False", f"the folder stayed writable for the child: {probe}"
        p = run(["qcrit", "dfxtp_1", "a_891_413#", "--dir", "1to0", "--vdd", "1", "--temp", "27",
                 "--cache", str(ro / "runs.sqlite")], preexec_fn=_without_dac_override)
        assert_one_line_error(p, "not writable")
        assert not (ro / "runs.sqlite").exists()
    finally:
        os.chmod(ro, 0o755)


def test_foreign_cache(tmp_path):
    import sqlite3
    f = tmp_path / "other.sqlite"
    sqlite3.connect(f).execute("CREATE TABLE t (x)")
    p = run(["qcrit", "dfxtp_1", "a_891_413#", "--dir", "1to0", "--vdd", "1", "--temp", "27",
             "--cache", str(f)])
    assert_one_line_error(p, "not a Utflip run cache")


def test_corrupt_cache(tmp_path):
    f = tmp_path / "bad.sqlite"
    f.write_bytes(b"this is not sqlite at all" * 100)
    p = run(["qcrit", "dfxtp_1", "a_891_413#", "--dir", "1to0", "--vdd", "1", "--temp", "27",
             "--cache", str(f)])
    assert_one_line_error(p, "corrupt")


def test_bad_table_for_playback(tmp_path):
    f = tmp_path / "x.csv"
    f.write_text("a,b\n1,2\n")
    assert_one_line_error(run(["playback", str(f)]), "not a Utflip Qcrit table")


def test_surrogate_needs_a_grid(tmp_path):
    """One grid point leaves no holdout: refused before any run, in one line."""
    p = run(["characterise", "dfxtp_1", "--vdd", "1", "--temp", "27", "--engine", "surrogate",
             "--out", str(tmp_path)])
    assert_one_line_error(p, "holdout")


def test_surrogate_is_not_a_point_engine():
    p = run(["qcrit", "dfxtp_1", "a_891_413#", "--dir", "1to0", "--vdd", "1", "--temp", "27",
             "--engine", "surrogate"])
    assert_one_line_error(p, "surrogate")


def test_relative_cache_is_made_absolute(tmp_path, monkeypatch):
    """--cache runs.sqlite (relative): Magic extracts into a folder beside the cache from a folder of
    its own, so the cache path is made absolute first (a relative one failed: 'Path
    "extract_cap/dfrtp_2/..." does not exist')."""
    import argparse

    from utflip.cli import _cache
    monkeypatch.chdir(tmp_path)
    got = _cache(argparse.Namespace(cache="runs.sqlite"))
    assert got.is_absolute() and got == tmp_path.resolve() / "runs.sqlite"

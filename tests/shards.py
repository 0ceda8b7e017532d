"""The README's test command: pytest over every test file of tests/, in as many pytest processes as
the process may use cores (os.sched_getaffinity; at most SHARDS_MAX), each over a fixed share of
the files, side by side. Most tests run one ngspice at a time; two shards keep both cores of CI's
machine busy.

The files are shared out by their measured durations (DURATIONS_S, seconds of a full run, from
`python3 -m pytest --durations=0` at the commit named in DURATIONS_FROM): each file in turn, longest
first, to the shard with the least so far (a file not in the table counts as DEFAULT_S). Every file
runs whole in one shard (its module fixtures once). Each shard's output lines are printed as they
come, prefixed with the shard's number ('[0] ', '[1] '), then one line per shard and
`shards=<n> failed=<k>`; the exit status is non-zero when any shard's pytest is (a failure, an
error, or no test collected: pytest's 5).

usage: python3 tests/shards.py [PYTEST_ARGS...]   (extra arguments go to every shard's pytest)
"""

from __future__ import annotations

import os
import subprocess
import sys
import threading
from pathlib import Path

HERE = Path(__file__).resolve().parent
SHARDS_MAX = 2
DEFAULT_S = 5.0
DURATIONS_FROM = "e922bb8 (pytest --durations=0 on 4 cores; the Liberty tests of the committed libraries since cut)"
DURATIONS_S = {
    "test_solver_extracted.py": 426.0, "test_glitch_table.py": 301.0, "test_liberty_combinational.py": 268.0,
    "test_settle.py": 226.0, "test_solver.py": 178.0, "test_timestep.py": 160.0, "test_qcrit_ngspice.py": 151.0,
    "test_initial.py": 128.0, "test_liberty_sequential.py": 120.0, "test_extracted_qcrit.py": 119.0,
    "test_liberty_flow.py": 114.0, "test_capture.py": 111.0, "test_deck.py": 37.0, "test_validate_cli.py": 19.0,
    "test_liberty_kit.py": 8.0, "test_answer_report.py": 7.0, "test_clk_to_q_kit.py": 32.0,
}


def test_files() -> list[str]:
    """Every test file of tests/ (pytest's test_*.py), sorted by name."""
    return sorted(p.name for p in HERE.glob("test_*.py"))


def share(files: list[str], n: int) -> list[list[str]]:
    """The files in n shards: longest first, each to the shard with the least expected time."""
    shards: list[list[str]] = [[] for _ in range(max(1, n))]
    load = [0.0] * len(shards)
    for f in sorted(files, key=lambda f: (-DURATIONS_S.get(f, DEFAULT_S), f)):
        k = min(range(len(shards)), key=lambda i: (load[i], i))
        shards[k].append(f)
        load[k] += DURATIONS_S.get(f, DEFAULT_S)
    return [sorted(s) for s in shards if s]


def _relay(k: int, stream) -> None:
    for line in iter(stream.readline, ""):
        print(f"[{k}] {line}", end="", flush=True)


def main(argv: list[str]) -> int:
    n = min(SHARDS_MAX, len(os.sched_getaffinity(0)))
    shards = share(test_files(), n)
    procs, relays = [], []
    for k, files in enumerate(shards):
        cmd = [sys.executable, "-m", "pytest", *argv, *(str(HERE / f) for f in files)]
        print(f"shard {k}: {' '.join(files)}", flush=True)
        p = subprocess.Popen(cmd, cwd=HERE.parent, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        procs.append((k, files, p))
        relays.append(threading.Thread(target=_relay, args=(k, p.stdout)))
        relays[-1].start()
    for r in relays:
        r.join()
    bad = sum(p.wait() != 0 for _, _, p in procs)
    for k, files, p in procs:
        print(f"shard {k}: {len(files)} files, exit {p.returncode}")
    print(f"shards={len(procs)} failed={bad}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

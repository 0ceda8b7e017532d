"""Running characterisation work in worker processes, grouped by circuit.

A libngspice process loads each further circuit more slowly than the one before (inv_1, buf_1,
nand2_1, inv_1, buf_1 loaded in turn in one process took 12, 32, 59, 88 and 108 s on a busy
machine), and the first load of a fresh process takes 3 to 12 s. So a task is one circuit (a cell
at an operating point on its netlist, one deck template) and a chunk of its runs, and each task
runs in a fresh spawned worker process (utflip.characterise.fresh_worker_per_task: one task per
process). The runs of a circuit are split into chunks of consecutive items of about equal size (whole lines
or rows, neighbouring points: each run starts from what the one before measured), TASKS_PER_JOB
per worker where there are enough: fewer tasks load fewer circuits, more of them finish closer
together.
"""

from __future__ import annotations

import os
import time
from collections.abc import Callable, Sequence
from concurrent.futures import ProcessPoolExecutor, as_completed
from multiprocessing import get_context

from ..characterise import fresh_worker_per_task
from ..progress import line as progress_line

TASKS_PER_JOB = 1   # chunks of a circuit's runs per worker


def run_tasks(fn: Callable, args: list[tuple], jobs: int, label: str = "") -> list:
    """fn(*a) for each a: in this process (jobs 0) or in a pool of jobs fresh worker processes
    (spawn, one task per process), a progress line on stderr as each task ends when label names
    the work; results in order."""
    if jobs <= 0:
        return [fn(*a) for a in args]
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=jobs, mp_context=get_context("spawn"), initializer=_init_worker,
                             **fresh_worker_per_task("ngspice")) as pool:
        futs = [pool.submit(fn, *a) for a in args]
        if label and len(futs) > 1:
            for k, _ in enumerate(as_completed(futs), 1):
                progress_line(k, len(futs), t0, f"{label}: task {k} of {len(futs)} done")
        return [f.result() for f in futs]


def _init_worker() -> None:
    os.environ["OMP_NUM_THREADS"] = "1"


def chunk_count(jobs: int, items: int) -> int:
    """Tasks for a circuit's items: TASKS_PER_JOB per worker (one in this process), at most one per item."""
    return max(1, min(items, max(1, jobs) * TASKS_PER_JOB))


def balanced_chunks(weights: Sequence[float], n: int) -> list[list[int]]:
    """Indices of the items split into at most n runs of consecutive items of about equal total
    weight (neighbouring items, which start from each other's results, stay together)."""
    total = float(sum(weights))
    groups: list[list[int]] = [[]]
    done = 0.0
    for i, w in enumerate(weights):
        if groups[-1] and len(groups) < n and done + w / 2 > total * len(groups) / n:
            groups.append([])
        groups[-1].append(i)
        done += w
    return groups

"""Progress lines on stderr for long stages (searches, Magic's extractions, device-table sweeps)."""

from __future__ import annotations

import sys
import time


def bar(done: int, total: int, width: int = 24) -> str:
    """A progress bar of width characters, done of total filled."""
    k = int(width * done / max(total, 1))
    return "#" * k + "." * (width - k)


def line(done: int, total: int, t0: float, what: str) -> None:
    """'[####....] done/total elapsed eta  what' on stderr (t0: the stage's start, time.time())."""
    el = time.time() - t0
    eta = el / max(done, 1) * (total - done)
    print(f"[{bar(done, total)}] {done}/{total} {el:5.0f}s eta {eta:5.0f}s  {what}", file=sys.stderr, flush=True)

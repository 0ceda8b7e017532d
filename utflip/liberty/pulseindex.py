"""The index points of dfxtp_1's min_pulse_width tables: one axis, the CLK transition (s).

The width is the flop's own limit at fast CLK transitions and the shortest pulse the ramps allow at
slow ones (constraints.PULSE_MIN_RAMPS ramps, a straight line through zero); where the two meet the
width bends, and the flop's own width curves as well (flat at fast transitions, rising towards the
bend). A table is a straight line in each segment (OpenSTA's Table1 lookup, offgrid.interpolate1):
at 1.0 V and 1.2 V three points (both ends and one middle point chosen on a model through five
pre-sweep points and the bend's searches) missed direct ngspice by up to 9.5 % between them (issue
39), the model's own estimate 3-5 %. So the table is built by measurement, not by a model:
refine starts from every other point of the flow's geometric pre-sweep (dfxtp.PULSE_PRESWEEP_POINTS,
five: both ends and the middle, with the two points between them already measured). Each round
measures the width at the log-midpoint of every segment not yet measured there (each search's
bracket starting at the table's lookup), and compares the table's linear lookup with every width
measured inside each segment; a segment that misses one by more than PULSE_REFINE_PCT (the
project's margin under the specification's gate) is split at its midpoint, the worst segments
first, until none misses or the table holds PULSE_MAX_POINTS points (a limit by count). Every point
measured is an index point, a pre-sweep point, or the midpoint of a segment of the final table (0.5
of it in log, away from the entry check's 0.35 and 0.65). The worst miss at a measured width of
the final table is kept with it (PulseIndex); over the specification's gate
(spec.LIBERTY_ENTRY_MAX_PCT), or with no width measured inside, no table is written:
check_pulse_index raises, naming it.
"""

from __future__ import annotations

import math
from collections.abc import Callable
from dataclasses import dataclass

from .. import spec
from ..gates import liberty_entry_err_pct
from .sequential import SequentialError

PULSE_REFINE_PCT = 2.0          # project's: a segment missing a width measured inside it by more is split
PULSE_MAX_POINTS = 13           # project's: points of a pulse-width table at most

SAME_REL = 1e-9                 # transitions closer than this (relative) are the same point
Widths = dict[float, float]     # CLK transition (s) -> width (s)


@dataclass(frozen=True)
class PulseIndex:
    """A level's index points (s, increasing), the worst miss (%) of the table's linear lookup at
    a width measured inside one of its segments, where (CLK transition, s; NaN: none measured),
    and the widths measured inside its segments."""

    points: tuple[float, ...]
    worst_pct: float
    worst_at_s: float
    inside: int


def log_mid(a: float, b: float) -> float:
    """The log-midpoint of a segment (the point refine measures)."""
    return math.sqrt(a * b)


def segment_mid(a: float, b: float, widths: Widths) -> float:
    """The segment's log-midpoint, or the measured transition within SAME_REL of it (a pre-sweep
    point computed another way)."""
    m = log_mid(a, b)
    return next((x for x in widths if abs(x / m - 1) <= SAME_REL), m)


def lookup(a: float, b: float, widths: Widths, x: float) -> float:
    """The table's value at x in its segment [a, b]: the straight line between the widths there
    (offgrid.interpolate1 inside one segment)."""
    return widths[a] + (x - a) / (b - a) * (widths[b] - widths[a])


def segment_miss(a: float, b: float, widths: Widths) -> tuple[float, float]:
    """(worst miss %, where s) of the straight line between the widths at a and b against every
    width measured strictly inside (a, b) (the gate's error, floored by the transition; a width
    that is not finite, here or at an end, misses by inf); (-inf, NaN) where none is."""
    worst = (-math.inf, math.nan)
    for x, w in sorted(widths.items()):
        if a < x < b:
            e = liberty_entry_err_pct(lookup(a, b, widths, x), w, x)
            worst = max(worst, (e if math.isfinite(e) else math.inf, x))
    return worst


def index_miss(points: tuple[float, ...], widths: Widths) -> PulseIndex:
    """The PulseIndex of the points over the widths measured inside their segments (a width at an
    index point that is not finite misses by inf)."""
    misses = [segment_miss(a, b, widths) for a, b in zip(points, points[1:])]
    misses += [(math.inf, x) for x in points if not math.isfinite(widths[x])]
    inside = sum(1 for x in widths if points[0] < x < points[-1] and x not in points)
    e, at = max(misses)
    return PulseIndex(tuple(points), e if inside or e == math.inf else math.nan, at, inside)


def refine(index: dict[str, tuple[float, ...]], widths: dict[str, Widths],
           measure: Callable[[dict[str, Widths]], dict[str, Widths]]) -> dict[str, PulseIndex]:
    """Each level's index refined (module doc). widths holds each level's measured widths (s -> s,
    the index points among them) and takes the new ones; measure({level: {s: start}}) measures the
    widths there, each search started at the table's lookup (start, s)."""
    ix = {lv: tuple(sorted(p)) for lv, p in index.items()}
    live = set(ix)
    while live:
        need = {lv: {m: lookup(a, b, widths[lv], m)
                     for a, b in zip(ix[lv], ix[lv][1:]) if (m := segment_mid(a, b, widths[lv])) not in widths[lv]}
                for lv in sorted(live)}
        todo = {lv: xs for lv, xs in need.items() if xs}
        for lv, got in (measure(todo) if todo else {}).items():
            widths[lv].update(got)
        for lv in sorted(live):
            pts = ix[lv]
            bad = sorted(((segment_miss(a, b, widths[lv])[0], segment_mid(a, b, widths[lv])) for a, b in zip(pts, pts[1:])),
                         reverse=True)
            split = [m for e, m in bad if e > PULSE_REFINE_PCT][:PULSE_MAX_POINTS - len(pts)]
            if split:
                ix[lv] = tuple(sorted(pts + tuple(split)))
            if not split or len(ix[lv]) >= PULSE_MAX_POINTS:
                live.discard(lv)
    return {lv: index_miss(pts, widths[lv]) for lv, pts in ix.items()}


def check_pulse_index(p: PulseIndex, where: str) -> None:
    """A SequentialError where the refined table still misses a measured width by more than the
    specification's gate, or no width inside its segments was measured (unjudged): no such table
    is written."""
    if p.inside == 0 and p.worst_pct != math.inf:
        raise SequentialError(f"{where}: no width measured inside the table's segments: unjudged; nothing written")
    if not p.worst_pct <= spec.LIBERTY_ENTRY_MAX_PCT:
        raise SequentialError(f"{where}: the table of {len(p.points)} points (PULSE_MAX_POINTS) "
                              f"misses the width measured at CLK {p.worst_at_s * 1e9:.4g} ns by "
                              f"{p.worst_pct:.2f} % (bound {spec.LIBERTY_ENTRY_MAX_PCT:g} %); nothing written")

"""The check report of written libraries (markdown): the tool checks' lines (OpenSTA, Yosys, the STA
path against ngspice) and, per library, one row per entry type with its worst error against direct
ngspice at points no step of the flow saw, where it is and the bound (utflip.spec.LIBERTY_ENTRY_MAX_PCT),
then the check points themselves (entries.check_point_lines). A check that does not apply to a library
(the STA path check on a library with no flip-flop) has a line starting NOT_RUN, which the report
counts and says is no pass."""

from __future__ import annotations

from pathlib import Path

from .. import spec
from .entries import EntrySummary, value_text

NOT_RUN = "not run"   # the first words of a check's line when the check does not apply to the library


UNSEEN_TEXT = ("The check points: in every segment of a table's index, 0.35 or 0.65 of the way along it in log, "
               "whichever lies farther from the points the flow saw before the check (utflip/liberty/offgrid.py): "
               "none is an index point, a point of the axis's pre-sweep (17 geometric points over the gates' delay "
               "and transition axes, 9 over the CLK->Q axes, 5 over the pulse-width axis) or one of the samples at which the index "
               "choice scored its model in the chosen segments, or on the pulse-width axis (built by measuring) "
               "the log-midpoint of each segment, which the refinement measured (within 1 % of a pre-sweep step, "
               "on the pulse-width axis of the segment where that is shorter, of one: refused). "
               "The pin capacitances at "
               "1.1 (or 1.13, 1.16, ...) times the middle of the ranges, the first such point not seen.")


def not_run_count(tool_lines: list[str]) -> int:
    """How many checks were not run (their lines start with NOT_RUN)."""
    return sum(1 for ln in tool_lines if ln.startswith(NOT_RUN + " "))


def not_run_text(tool_lines: list[str]) -> list[str]:
    """A paragraph on the checks that were not run, none if all ran."""
    n = not_run_count(tool_lines)
    if not n:
        return []
    return [f"{n} check{'s' if n > 1 else ''} not run: each `{NOT_RUN}` line above names a check that does not "
            "apply to its library and why. Such a check is no pass: nothing was measured for it.", ""]


def check_report_text(tool_lines: list[str], sums: dict[str, list[EntrySummary]], last: str,
                      points: dict[str, list[str]] | None = None) -> str:
    out = ["# Liberty check report", "",
           "Made by `utflip libcheck LIB... --report FILE.md`. Tool checks (OpenSTA reads the library with no "
           "error and no warning, Yosys reads it and maps a design onto it: tests/cases/liberty_spine.v on a "
           "library with a flip-flop, tests/cases/liberty_comb.v on one without, or the one given with --design; "
           "the STA arrival at the capture D against a transistor-level ngspice run of the mapped netlist, bound "
           f"{spec.PATH_ARRIVAL_MAX_PCT:g} %, on a library with a flip-flop):",
           "", "```", *tool_lines, "```", "", *not_run_text(tool_lines)]
    for name, rows in sums.items():
        out += [f"## {name}: every entry type against direct ngspice at points no step of the flow saw", "",
                f"Worst |error| per entry type (bound {spec.LIBERTY_ENTRY_MAX_PCT:g} %; time values referred to no "
                f"less than {spec.LIBERTY_ERR_FLOOR_FRACTION:g} of the point's input transition).", "",
                "| entry type | points | worst % | cell | where | library | ngspice | |",
                "|---|---:|---:|---|---|---:|---:|---|"]
        for s in rows:
            w = s.worst
            gaps = ((f"; {s.unjudged} not compared" if s.unjudged else "")
                    + (f"; no point for {', '.join(s.missing)}" if s.missing else ""))
            if w is None:
                out.append(f"| {s.entry} | 0 | - | - | {gaps[2:]} | - | - | FAIL |")
                continue
            out.append(f"| {s.entry} | {s.points} | {w.err_pct:.2f} | {w.cell} | {w.where}{gaps} | "
                       f"{value_text(s.entry, w.library)} | {value_text(s.entry, w.ngspice)} | {'pass' if s.ok else 'FAIL'} |")
        out.append("")
        if points and name in points:
            out += [f"### {name}: where the entries were checked", "", UNSEEN_TEXT, "", *points[name], ""]
    return "\n".join(out + [f"`{last}`", ""])


def write_check_report(path: Path, tool_lines: list[str], sums: dict[str, list[EntrySummary]], last: str,
                       points: dict[str, list[str]] | None = None) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(check_report_text(tool_lines, sums, last, points))
    return path

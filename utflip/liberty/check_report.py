"""The check report of written libraries (markdown): the tool checks' lines (OpenSTA, Yosys, the STA
path against ngspice) and, per library, one row per entry type with its worst error against direct
ngspice off the tables' grid, where it is and the bound (utflip.spec.LIBERTY_ENTRY_MAX_PCT)."""

from __future__ import annotations

from pathlib import Path

from .. import spec
from .entries import EntrySummary, value_text


def check_report_text(tool_lines: list[str], sums: dict[str, list[EntrySummary]], last: str) -> str:
    out = ["# Liberty check report", "",
           "Made by `utflip libcheck LIB... --report FILE.md`. Tool checks (OpenSTA reads the library with no "
           "error and no warning, Yosys reads and maps the project's design, the STA arrival at the capture D "
           f"against a transistor-level ngspice run of the mapped netlist, bound {spec.PATH_ARRIVAL_MAX_PCT:g} %):",
           "", "```", *tool_lines, "```", ""]
    for name, rows in sums.items():
        out += [f"## {name}: every entry type against direct ngspice off the tables' grid", "",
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
    return "\n".join(out + [f"`{last}`", ""])


def write_check_report(path: Path, tool_lines: list[str], sums: dict[str, list[EntrySummary]], last: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(check_report_text(tool_lines, sums, last))
    return path

"""Every check of written Liberty libraries, one line each, as `utflip libcheck` (and
`utflip liberty --check`) prints them:

- OpenSTA reads the library with no error and no warning (flow.check_library, read_lib.tcl);
- Yosys reads it (read_lib.ys) and maps a design onto its cells (map.ys): the design chosen from
  the library's cells (designs.choose_design: the register spine on a library with a flip-flop, a
  combinational design on one without); the mapped netlist passes Yosys's check -assert -mapped and
  uses cells of the library only, at least one;
- OpenSTA's arrival at the capture register's D on the longest reg-to-reg path of the mapped design,
  rising and falling, against a transistor-level ngspice run of the same netlist (pathsim.py; the
  gate gates.path_arrival_ok); on a library with no flip-flop a line `not run` says why instead (no
  register, so no such path): no pass, and the last line counts it;
- every entry type of the library against direct ngspice at points no table was built on
  (entries.py; the gate gates.liberty_entry_ok);
- every input pin's `capacitance` equal to the larger of its rise_capacitance and fall_capacitance,
  as read back from the file (model.Pin.capacitance_f's definition; capacitance_checks, also with
  --tools-only).

The operating point and netlist of each library come from the library itself (readback.py).
"""

from __future__ import annotations

import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..errors import UtflipError
from ..kit import Kit
from .check_report import NOT_RUN, not_run_count
from .designs import NO_PATH_REASON, SPINE_DESIGN, DesignChoice, choose_design
from .flow import Mapped, check_library, check_yosys_reads, map_design
from .model import CELL_PREFIX, Library
from .pathsim import compare_path
from .readback import read_library

DEFAULT_DESIGN = SPINE_DESIGN   # the design of a library with a flip-flop (designs.py)
CAPACITANCE_REL = 1e-6   # `capacitance` against max(rise, fall) as read back: both printed to the same digits


def _say(ok: bool, text: str, lines: list[str] | None = None) -> bool:
    line = f"{'pass' if ok else 'FAIL'} {text}"
    print(line, flush=True)
    if lines is not None:
        lines.append(line)
    return ok


def _not_run(text: str, lines: list[str] | None = None) -> None:
    """A check that does not apply: its line says so and why; it is no pass and no fail."""
    line = f"{NOT_RUN} {text}"
    print(line, flush=True)
    if lines is not None:
        lines.append(line)


@dataclass(frozen=True)
class CapacitanceMismatch:
    """An input pin whose `capacitance` (F, None: not in the file) is not the larger of its rise and
    fall capacitance (F, None: not in the file), as read back."""

    cell: str
    pin: str
    capacitance_f: float | None
    rise_f: float | None
    fall_f: float | None

    def text(self) -> str:
        def ff(x: float | None) -> str:
            return "none" if x is None else f"{x * 1e15:.6g} fF"
        return (f"{self.cell}/{self.pin} capacitance {ff(self.capacitance_f)}, rise {ff(self.rise_f)}, "
                f"fall {ff(self.fall_f)}")


def capacitance_mismatches(lib: Library) -> tuple[int, list[CapacitanceMismatch]]:
    """(input pins judged, those whose read-back `capacitance` differs from max(rise_capacitance,
    fall_capacitance) by more than CAPACITANCE_REL, or where any of the three is missing). The
    larger is taken here, not through model.Pin.capacitance_f, which the writer uses."""
    judged, bad = 0, []
    for cell in lib.cells:
        for pin in cell.pins:
            if pin.direction != "input":
                continue
            judged += 1
            got, r, f = pin.file_capacitance_f, pin.rise_capacitance_f, pin.fall_capacitance_f
            if None in (got, r, f) or not math.isclose(got, max(r, f), rel_tol=CAPACITANCE_REL, abs_tol=0.0):
                bad.append(CapacitanceMismatch(cell.name, pin.name, got, r, f))
    return judged, bad


def capacitance_checks(lib_path: Path, lines: list[str] | None = None) -> bool:
    """One line: every input pin's `capacitance` is max(rise_capacitance, fall_capacitance) (FAIL on
    a mismatch or on no input pin)."""
    judged, bad = capacitance_mismatches(read_library(lib_path))
    text = (f"{lib_path.name}: capacitance of {judged} input pins = max(rise_capacitance, fall_capacitance)"
            + (f"; {len(bad)} not: " + "; ".join(m.text() for m in bad[:3]) if bad else ""))
    return _say(judged > 0 and not bad, text, lines)


def mapping_problems(lib: Library, counts: dict[str, int]) -> list[str]:
    """Problems of a mapping (empty: it passes): a cell type used that is not the library's, or no
    cell used at all (the design mapped onto none of the library's cells)."""
    names = {c.name for c in lib.cells} | {CELL_PREFIX + c.name for c in lib.cells}
    used = sorted(c for c, n in counts.items() if n > 0)
    problems = [f"{c} is no cell of the library" for c in used if c not in names]
    if not used:
        problems.append("no cell of the library in the mapped netlist")
    return problems


def mapping_check(lib: Library, lib_path: Path, choice: DesignChoice, work: Path,
                  lines: list[str] | None = None) -> Mapped | None:
    """One line: Yosys maps the chosen design onto the library (map.ys: exit 0, check -assert
    -mapped, only the four cells) and the netlist uses the library's cells only, at least one; the
    mapping, or None on a FAIL."""
    head = f"{lib_path.name}: Yosys maps {choice.design.name} ({choice.why})"
    try:
        mapped = map_design(lib_path, choice.design, work)
    except UtflipError as e:
        _say(False, f"{head}: {e}", lines)
        return None
    problems = mapping_problems(lib, mapped.cell_counts)
    counts = ", ".join(f"{n} {c.split('__')[-1]}" for c, n in sorted(mapped.cell_counts.items()) if n)
    text = f"{head} onto {counts or 'no cell'}" + (": " + "; ".join(problems) if problems else "")
    return mapped if _say(not problems, text, lines) else None


def tool_checks(kit: Kit, lib_path: Path, design: Path | None, cache_path: Path, work: Path,
                lines: list[str] | None = None) -> bool:
    """OpenSTA and Yosys read the library, the design (given, else chosen from the library's cells)
    maps onto it and, on a library with a flip-flop, the STA path agrees with ngspice; on one
    without, the path check's line says it was not run and why."""
    lib = read_library(lib_path)
    choice = choose_design(lib, design)
    name = f"{lib_path.name}:"
    problems = check_library(lib_path)
    ok = _say(not problems, f"{name} OpenSTA reads it" + (": " + "; ".join(problems[:3]) if problems else ""), lines)
    problems = check_yosys_reads(lib_path, work / "read")
    ok &= _say(not problems, f"{name} Yosys reads it" + (": " + "; ".join(problems[:3]) if problems else ""), lines)
    mapped = mapping_check(lib, lib_path, choice, work / "map", lines)
    if mapped is None:
        return False
    if not choice.path_check:
        _not_run(f"{name} STA arrival at the capture D against ngspice: {NO_PATH_REASON}", lines)
        return ok
    cmp = compare_path(lib_path, mapped.netlist, lib.op, kit, cache_path, netlist=lib.op.netlist)
    for e in (cmp.rise, cmp.fall):
        ok &= _say(e.ok, f"{name} STA arrival at {e.capture} ({e.edge}) {e.sta_s * 1e9:.4g} ns, ngspice "
                         f"{e.spice_s * 1e9:.4g} ns, {e.err_pct:+.2f} % ({e.launch} -> {e.capture})", lines)
    return ok


def last_line(n_libraries: int, ok: bool, lines: list[str]) -> str:
    """The summary: libraries checked, passed or FAILED, and how many checks were not run."""
    not_run = not_run_count(lines)
    return (f"libcheck libraries={n_libraries} {'passed' if ok else 'FAILED'}"
            + (f"; {not_run} check{'s' if not_run > 1 else ''} {NOT_RUN} (see the '{NOT_RUN}' lines)"
               if not_run else ""))


def run_checks(kit: Kit, paths: list[Path], cache_path: Path, jobs: int, design: Path | None = None,
               entries: bool = True, report: Path | None = None) -> bool:
    """Run every check on every library; print one line per check and a last summary line; with
    report, also write them as a markdown check report (files named relative to its folder). Without
    design, each library's is chosen from its cells (designs.choose_design)."""
    from .entries import check_point_lines, entry_checks
    if design is not None and not Path(design).is_file():
        raise UtflipError(f"design {design} not found: give --design FILE.v")
    ok, lines, sums, where = bool(paths), [], {}, {}  # no library checked is no pass
    with tempfile.TemporaryDirectory(prefix="utflip-libcheck-") as tmp:
        for k, path in enumerate(paths):
            ok &= capacitance_checks(Path(path), lines)
            ok &= tool_checks(kit, Path(path), Path(design) if design else None, cache_path, Path(tmp) / str(k), lines)
            if entries:
                lib = read_library(Path(path))
                where[Path(path).name] = check_point_lines(lib)
                good, sums[Path(path).name] = entry_checks(kit, lib, Path(path).name, cache_path, jobs)
                ok &= good
    last = last_line(len(paths), ok, lines)
    print(last, file=sys.stdout, flush=True)
    if report is not None:
        from .check_report import write_check_report
        write_check_report(Path(report), lines, sums, last, where)
    return ok

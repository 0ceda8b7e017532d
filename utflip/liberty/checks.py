"""Every check of written Liberty libraries, one line each, as `utflip libcheck` (and
`utflip liberty --check`) prints them:

- OpenSTA reads the library with no error and no warning (flow.check_library, read_lib.tcl);
- Yosys reads it (read_lib.ys) and maps the project's design onto its four cells (map.ys);
- OpenSTA's arrival at the capture register's D on the longest reg-to-reg path of the mapped design,
  rising and falling, against a transistor-level ngspice run of the same netlist (pathsim.py; the
  gate gates.path_arrival_ok);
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
from .flow import check_library, check_yosys_reads, map_design
from .model import Library
from .pathsim import compare_path
from .readback import read_library

DEFAULT_DESIGN = Path(__file__).resolve().parents[2] / "tests" / "cases" / "liberty_spine.v"
CAPACITANCE_REL = 1e-6   # `capacitance` against max(rise, fall) as read back: both printed to the same digits


def _say(ok: bool, text: str, lines: list[str] | None = None) -> bool:
    line = f"{'pass' if ok else 'FAIL'} {text}"
    print(line, flush=True)
    if lines is not None:
        lines.append(line)
    return ok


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


def tool_checks(kit: Kit, lib_path: Path, design: Path, cache_path: Path, work: Path,
                lines: list[str] | None = None) -> bool:
    """OpenSTA and Yosys read the library, the design maps onto it, the STA path agrees with ngspice."""
    lib = read_library(lib_path)
    name = f"{lib_path.name}:"
    problems = check_library(lib_path)
    ok = _say(not problems, f"{name} OpenSTA reads it" + (": " + "; ".join(problems[:3]) if problems else ""), lines)
    problems = check_yosys_reads(lib_path, work / "read")
    ok &= _say(not problems, f"{name} Yosys reads it" + (": " + "; ".join(problems[:3]) if problems else ""), lines)
    try:
        mapped = map_design(lib_path, design, work / "map")
    except UtflipError as e:
        return _say(False, f"{name} Yosys maps {design.name}: {e}", lines) and False
    counts = ", ".join(f"{n} {c.split('__')[-1]}" for c, n in sorted(mapped.cell_counts.items()) if n)
    ok &= _say(True, f"{name} Yosys maps {design.name} onto {counts}", lines)
    cmp = compare_path(lib_path, mapped.netlist, lib.op, kit, cache_path, netlist=lib.op.netlist)
    for e in (cmp.rise, cmp.fall):
        ok &= _say(e.ok, f"{name} STA arrival at {e.capture} ({e.edge}) {e.sta_s * 1e9:.4g} ns, ngspice "
                         f"{e.spice_s * 1e9:.4g} ns, {e.err_pct:+.2f} % ({e.launch} -> {e.capture})", lines)
    return ok


def run_checks(kit: Kit, paths: list[Path], cache_path: Path, jobs: int, design: Path | None = None,
               entries: bool = True, report: Path | None = None) -> bool:
    """Run every check on every library; print one line per check and a last summary line; with
    report, also write them as a markdown check report (files named relative to its folder)."""
    from .entries import check_point_lines, entry_checks
    design = Path(design) if design else DEFAULT_DESIGN
    if not design.is_file():
        raise UtflipError(f"design {design} not found: give --design FILE.v")
    ok, lines, sums, where = bool(paths), [], {}, {}  # no library checked is no pass
    with tempfile.TemporaryDirectory(prefix="utflip-libcheck-") as tmp:
        for k, path in enumerate(paths):
            ok &= capacitance_checks(Path(path), lines)
            ok &= tool_checks(kit, Path(path), design, cache_path, Path(tmp) / str(k), lines)
            if entries:
                lib = read_library(Path(path))
                where[Path(path).name] = check_point_lines(lib)
                good, sums[Path(path).name] = entry_checks(kit, lib, Path(path).name, cache_path, jobs)
                ok &= good
    last = f"libcheck libraries={len(paths)} {'passed' if ok else 'FAILED'}"
    print(last, file=sys.stdout, flush=True)
    if report is not None:
        from .check_report import write_check_report
        write_check_report(Path(report), lines, sums, last, where)
    return ok

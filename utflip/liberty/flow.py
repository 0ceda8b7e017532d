"""The tool checks of a written library, run by Python on the committed scripts of utflip/flow/:
OpenSTA reads it (read_lib.tcl), Yosys reads it (read_lib.ys) and maps a design onto its cells
(map.ys; the design picked from the library's cells by designs.py), OpenSTA times the mapped design
(sta_path.tcl). Each script's logic lives in its file; Python only points it at the files
(environment variables for OpenSTA, fixed file names in a work folder for Yosys) and reads the logs
and reports back. Also a text check of the library's conventions that the tools do not all enforce
(lint_library).

Times in s and capacitances in F in Python; the scripts take ns and pF.
"""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from .. import spec
from ..errors import UtflipError

# -- the STA's constraints (SDC values, utflip/spec.py) -----------------------------------------
CLOCK_PORT = "clk"              # the clock port of the designs mapped here
CLOCK_PERIOD_S = spec.STA_CLOCK_PERIOD_S
INPUT_TRANSITION_S = spec.STA_INPUT_TRANSITION_S
OUTPUT_LOAD_F = spec.STA_OUTPUT_LOAD_F
# -- the mapping ---------------------------------------------------------------------------------
MAPPED_CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1",
                "sky130_fd_sc_hd__nand2_1")
YOSYS_TMPDIR = "."              # Yosys's abc hangs where TMPDIR is long (and TERM unset or dumb): the run's
                                # own work folder (its cwd), named as short as a path can be
_PROBLEM = re.compile(r"\b(errors?|warnings?)\b", re.I)
NS = 1e-9
PF = 1e-12


def flow_file(name: str) -> Path:
    """A committed script of utflip/flow/ (package data)."""
    return Path(str(resources.files("utflip").joinpath(f"flow/{name}")))


def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise UtflipError(f"{name} not found on PATH")
    return path


def _run(cmd: list[str], env: dict[str, str] | None = None, cwd: Path | None = None) -> tuple[int, str]:
    """Exit code and stdout+stderr of a tool run (no timeout: the scripts end by themselves)."""
    full = dict(os.environ, **(env or {}))
    proc = subprocess.run(cmd, env=full, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return proc.returncode, proc.stdout + proc.stderr


def log_problems(log: str, tool: str) -> list[str]:
    """Every line of a tool's log that reports an error or a warning."""
    return [f"{tool}: {ln.strip()}" for ln in log.splitlines() if _PROBLEM.search(ln)]


def run_sta(script: str, env: dict[str, str]) -> tuple[int, str]:
    """OpenSTA on a committed script with its variables in the environment."""
    return _run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(flow_file(script))], env)


# -- the library's own conventions --------------------------------------------------------------

def _strings_and_code(text: str) -> tuple[list[str], str]:
    """The quoted strings of a Liberty text and the text with each string replaced by \"\"."""
    strings = re.findall(r'"[^"]*"', text)
    return strings, re.sub(r'"[^"]*"', '""', text)


def lint_library(text: str) -> list[str]:
    """Conventions the readers need, checked on the text: no newline inside a quoted value, every
    function quoted, no library-level attribute after the first cell, ff groups with next_state and
    clocked_on, no normalized_voltage axis, every user attribute declared, the library group closed."""
    problems = []
    strings, code = _strings_and_code(re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    problems += [f"newline inside the quoted value {s[:40]!r}" for s in strings if "\n" in s]
    problems += [f"function not quoted: {m.group(0).strip()}"
                 for m in re.finditer(r"\bfunction\s*:\s*[^\";\s][^;]*;", code)]
    if "normalized_voltage" in text:
        problems.append("a normalized_voltage axis")
    depth, in_cells = 0, False
    for m in re.finditer(r"[{}]|^\s*(\w+)\s*[:(]", code, flags=re.M):
        if m.group(0) in "{}":
            depth += 1 if m.group(0) == "{" else -1
        elif depth == 1 and m.group(1) == "cell":
            in_cells = True
        elif depth == 1 and in_cells:
            problems.append(f"library-level {m.group(1)} after the first cell")
    if depth != 0:
        problems.append(f"braces unbalanced ({depth:+d} at the end)")
    for ff in re.finditer(r"\bff\s*\([^)]*\)\s*\{([^}]*)\}", code):
        for need in ("next_state", "clocked_on"):
            if need not in ff.group(1):
                problems.append(f"ff group without {need}")
    declared = set(re.findall(r"\bdefine\s*\(\s*(\w+)", code))
    used = set(re.findall(r"\b(utflip_\w+)\s*:", code))
    problems += [f"user attribute {u} not declared with define" for u in sorted(used - declared)]
    return problems


# -- OpenSTA and Yosys read the library ----------------------------------------------------------

def check_library(lib_path: Path) -> list[str]:
    """Problems of a library (empty: it passes): the conventions (lint_library) and OpenSTA's
    read_liberty (read_lib.tcl), whose log may hold no error and no warning."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        return [f"{lib_path}: no such file"]
    problems = lint_library(lib_path.read_text())
    rc, log = run_sta("read_lib.tcl", {"UTFLIP_LIB": str(lib_path.resolve())})
    problems += log_problems(log, "OpenSTA")
    if rc != 0 or "utflip: read " not in log:
        problems.append(f"OpenSTA: read_lib.tcl exit {rc}, library not read")
    return problems


def _workdir(out_dir: Path, links: dict[str, Path]) -> Path:
    """out_dir with the fixed file names the Yosys scripts read, each a link to its file."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name, target in links.items():
        link = out_dir / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(Path(target).resolve())
    return out_dir


def run_yosys(script: str, work: Path, quiet: bool = True) -> tuple[int, str]:
    env = {"TMPDIR": YOSYS_TMPDIR, "TERM": "xterm"}
    return _run([_tool("yosys"), *(["-q"] if quiet else []), "-s", str(flow_file(script))], env, cwd=work)


def check_yosys_reads(lib_path: Path, work_dir: Path) -> list[str]:
    """Problems of Yosys's read_liberty -lib of the library (read_lib.ys): no warning or error, and
    every cell of the library imported."""
    work = _workdir(work_dir, {"cells.lib": Path(lib_path)})
    rc, log = run_yosys("read_lib.ys", work, quiet=False)
    problems = log_problems(log, "Yosys")
    m = re.search(r"Imported (\d+) cell types", log)
    cells = len(re.findall(r"^\s*cell\s*\(", Path(lib_path).read_text(), flags=re.M))
    if rc != 0 or not m or int(m.group(1)) != cells:
        problems.append(f"Yosys: read_lib.ys exit {rc}, imported {m.group(1) if m else 'no'} of {cells} cells")
    return problems


# -- mapping -----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Mapped:
    """A design mapped by map.ys: the netlist, its top module and its cells by type (full names)."""

    netlist: Path
    top: str
    cell_counts: dict[str, int]


def other_cells(counts: dict[str, int]) -> list[str]:
    """The gate of the mapping: the cell types used (count > 0) that are not MAPPED_CELLS."""
    return sorted(c for c, n in counts.items() if n > 0 and c not in MAPPED_CELLS)


def map_design(lib_path: Path, design: Path, out_dir: Path) -> Mapped:
    """Map the Verilog design onto the library's four cells (map.ys in out_dir). UtflipError when
    Yosys fails (its check -assert -mapped among them), warns (a logic loop, an undriven wire, an
    inferred latch) or any other cell appears."""
    work = _workdir(out_dir, {"cells.lib": Path(lib_path), "design.v": Path(design)})
    for stale in ("mapped.v", "stat.json"):
        (work / stale).unlink(missing_ok=True)
    rc, log = run_yosys("map.ys", work)
    if rc != 0 or not (work / "mapped.v").is_file():
        raise UtflipError(f"yosys map.ys failed (exit {rc}): {' | '.join(log.strip().splitlines()[-3:])}")
    warned = log_problems(log, "Yosys")
    if warned:
        raise UtflipError(f"yosys map.ys warned: {' | '.join(warned[:3])}")
    stat = json.loads((work / "stat.json").read_text())
    modules = stat.get("modules", {})
    if len(modules) != 1:
        raise UtflipError(f"map.ys: expected one mapped module, got {sorted(modules)}")
    top = next(iter(modules)).lstrip("\\")
    counts = {k: int(v) for k, v in stat["design"]["num_cells_by_type"].items()}
    other = other_cells(counts)
    if other:
        raise UtflipError(f"map.ys mapped onto cells other than {', '.join(MAPPED_CELLS)}: {', '.join(other)}")
    return Mapped(work / "mapped.v", top, counts)


# -- the mapped netlist ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    """A cell instance: name, cell (full name), pin -> net."""

    name: str
    cell: str
    pins: dict[str, str]


@dataclass(frozen=True)
class MappedNetlist:
    """A flat structural netlist as write_verilog writes it: ports by bit (a[0], ...), instances,
    and the nets joined by plain assigns (each net -> its representative)."""

    module: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    instances: tuple[Instance, ...]
    aliases: dict[str, str]

    def net(self, name: str) -> str:
        return self.aliases.get(name, name)


def _name(tok: str) -> str:
    """A Verilog identifier or bit select, an escaped identifier without its backslash."""
    tok = tok.strip()
    return tok[1:].strip() if tok.startswith("\\") else re.sub(r"\s+", "", tok)


def _bits(decl: str) -> list[str]:
    m = re.fullmatch(r"\s*(?:\[(\d+):(\d+)\])?\s*(\\\S+|[\w$]+)\s*", decl)
    if not m:
        raise UtflipError(f"mapped netlist: cannot read declaration {decl!r}")
    name = _name(m.group(3))
    if m.group(1) is None:
        return [name]
    hi, lo = int(m.group(1)), int(m.group(2))
    step = -1 if hi >= lo else 1
    return [f"{name}[{k}]" for k in range(hi, lo + step, step)]


_INSTANCE = re.compile(r"^\s*([\w$]+)\s+(\\\S+|[\w$]+)\s*\((.*)\)\s*$", re.S)
_CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()]*?)\s*\)")


def read_mapped(path: Path) -> MappedNetlist:
    """Read a mapped Verilog netlist (one module of cell instances, with plain assigns only)."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", Path(path).read_text(), flags=re.S)
    m = re.search(r"\bmodule\s+(\\\S+|[\w$]+)\s*\(.*?\)\s*;(.*)\bendmodule\b", text, flags=re.S)
    if not m:
        raise UtflipError(f"{path}: no module")
    inputs, outputs, instances, aliases = [], [], [], {}
    for stmt in m.group(2).split(";"):
        s = stmt.strip()
        kw = s.split(None, 1)[0] if s else ""
        if kw in ("input", "output"):
            (inputs if kw == "input" else outputs).extend(_bits(s[len(kw):]))
        elif kw in ("wire", "reg", ""):
            continue
        elif kw == "assign":
            lhs, _, rhs = s[len(kw):].partition("=")
            if "{" in lhs or "{" in rhs or "'" in rhs:
                raise UtflipError(f"{path}: unsupported assign {s!r}")
            aliases[_name(lhs)] = _name(rhs)
        else:
            im = _INSTANCE.match(s)
            if not im:
                raise UtflipError(f"{path}: cannot read statement {s[:60]!r}")
            pins = {p: _name(n) for p, n in _CONNECTION.findall(im.group(3))}
            instances.append(Instance(_name(im.group(2)), im.group(1), pins))
    return MappedNetlist(_name(m.group(1)), tuple(inputs), tuple(outputs), tuple(instances), _resolve(aliases))


def _resolve(aliases: dict[str, str]) -> dict[str, str]:
    out = {}
    for a in aliases:
        b, seen = a, set()
        while b in aliases and b not in seen:
            seen.add(b)
            b = aliases[b]
        out[a] = b
    return out


# -- STA of the mapped design ------------------------------------------------------------------------

@dataclass(frozen=True)
class StaStage:
    """One pin of a reported path: instance/pin, cell, edge ('rise'/'fall'), arrival (s), transition
    (s, 20-80 %) and, on a driving pin, the load on its net (F)."""

    pin: str
    cell: str
    edge: str
    arrival_s: float
    transition_s: float
    load_f: float | None

    @property
    def instance(self) -> str:
        return self.pin.rsplit("/", 1)[0]

    @property
    def port(self) -> str:
        return self.pin.rsplit("/", 1)[1]


@dataclass(frozen=True)
class StaPath:
    """A reported path: start and end registers (instance names), its pins from the launch
    register's clock pin to the capture register's data pin, and the data arrival time (s)."""

    startpoint: str
    endpoint: str
    stages: tuple[StaStage, ...]
    data_arrival_s: float

    @property
    def arrival_s(self) -> float:
        """Arrival at the capture D after the launch clock's arrival at the launch register (s)."""
        return self.data_arrival_s - self.stages[0].arrival_s

    @property
    def d_edge(self) -> str:
        return self.stages[-1].edge


@dataclass(frozen=True)
class StaReport:
    """The longest reg-to-reg path, and the longest ones to its capture D rising and falling."""

    worst: StaPath
    rise: StaPath
    fall: StaPath
    log: str


_ROW = re.compile(r"^\s*((?:-?\d+\.\d+\s+){3,4})([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")
_ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")


def parse_path(block: str) -> StaPath:
    """One report_checks path (-fields {slew cap input_pins}, times in ns, caps in pF)."""
    start = re.search(r"^Startpoint:\s*(\S+)", block, flags=re.M)
    end = re.search(r"^Endpoint:\s*(\S+)", block, flags=re.M)
    stages, arrival = [], None
    for line in block.splitlines():
        if arrival is not None:
            break
        am = _ARRIVAL.match(line)
        if am:
            arrival = float(am.group(1)) * NS
            continue
        rm = _ROW.match(line)
        if rm:
            nums = [float(x) for x in rm.group(1).split()]
            cap = nums[0] * PF if len(nums) == 4 else None
            slew, _, t = nums[-3:]
            stages.append(StaStage(rm.group(3), rm.group(4), "rise" if rm.group(2) == "^" else "fall",
                                   t * NS, slew * NS, cap))
    if not (start and end and stages and arrival is not None):
        raise UtflipError("STA report: no complete path (Startpoint, Endpoint, pins, data arrival time)")
    return StaPath(start.group(1), end.group(1), tuple(stages), arrival)


def parse_sta_report(log: str) -> StaReport:
    """The three paths printed by sta_path.tcl (between its 'utflip: path ...' markers)."""
    parts = re.split(r"^utflip: path (\w+).*$", log, flags=re.M)
    blocks = {parts[k]: parts[k + 1] for k in range(1, len(parts) - 1, 2)}
    missing = [k for k in ("worst", "rise", "fall") if k not in blocks]
    if missing:
        raise UtflipError(f"STA report: no {', '.join(missing)} path")
    rise, fall = parse_path(blocks["rise"]), parse_path(blocks["fall"])
    if rise.d_edge != "rise" or fall.d_edge != "fall":
        raise UtflipError(f"STA report: paths end {rise.d_edge} and {fall.d_edge} (rise and fall expected)")
    return StaReport(parse_path(blocks["worst"]), rise, fall, log)


def sta_paths(lib_path: Path, netlist: Path, top: str) -> StaReport:
    """OpenSTA's longest reg-to-reg path of the mapped netlist (sta_path.tcl) and the longest paths
    to its capture D rising and falling; UtflipError when its log holds an error or a warning."""
    env = {"UTFLIP_LIB": str(Path(lib_path).resolve()), "UTFLIP_NETLIST": str(Path(netlist).resolve()),
           "UTFLIP_TOP": top, "UTFLIP_CLOCK": CLOCK_PORT, "UTFLIP_PERIOD_NS": f"{CLOCK_PERIOD_S / NS:.6g}",
           "UTFLIP_TRANSITION_NS": f"{INPUT_TRANSITION_S / NS:.6g}", "UTFLIP_LOAD_PF": f"{OUTPUT_LOAD_F / PF:.6g}"}
    rc, log = run_sta("sta_path.tcl", env)
    problems = log_problems(log, "OpenSTA")
    if rc != 0 or problems or "utflip: end" not in log:
        raise UtflipError(f"sta_path.tcl (exit {rc}): {' | '.join(problems or log.strip().splitlines()[-3:])}")
    return parse_sta_report(log)

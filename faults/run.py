#!/usr/bin/env python3
"""The fault harness: each fault of a fixed list, planted as a patch into a copy of the project, is
caught by the project's own checks (faults/README.md).

For each fault: the project's package (utflip/ and pyproject.toml) is copied into a fresh temporary
folder, the fault's patch (faults/qcrit/*.patch, faults/liberty/*.patch) is applied there with
`git apply` (a patch that does not apply is an error), and the faulted code runs there
(`python3 -m utflip.cli ...`, cwd and PYTHONPATH the copy) on a copy of the given run cache, so
that the decks a fault leaves unchanged reuse their runs. Its output is then judged by the clean
package (this repository's utflip/, imported here) exactly as a clean output is judged, on the
fault's own arc; the clean output is judged the same way. A fault is caught when the clean output
passes that comparison and the faulted one lies outside its tolerance, both from completed runs. A
run that fails, a tool error or an output that cannot be read is an error of the harness (exit 2),
never a catch.

    python3 faults/run.py qcrit --table CSV --cache FILE [--jobs N]
    python3 faults/run.py liberty --lib LIB --cache FILE [--jobs N]

One line per fault (fault, arc, clean value, faulted value, tolerance, whether the clean output
passed, caught), last `faults planted=<n> caught=<k>`; exit 0 when every fault is caught, 1 when
one is not, 2 on an error.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import sqlite3
import subprocess
import sys
import tempfile
import time
from collections.abc import Callable
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve().parent
if str(ROOT) not in sys.path:  # the clean package judges: this repository's utflip/
    sys.path.insert(0, str(ROOT))

from utflip import spec  # noqa: E402
from utflip.errors import UtflipError  # noqa: E402
from utflip.gates import (liberty_entry_err_pct, liberty_entry_ok, outside_tolerance,  # noqa: E402
                          path_arrival_ok, playback_ok)

TOLERANCE = spec.FAULT_TOLERANCE      # relative: a Qcrit (or Qcrit attribute) outside it is caught
QCRIT_FAULTS = ("swap_directions", "unit_aC", "strike_polarity", "keeper_length")
LIBERTY_FAULTS = ("swap_rise_fall", "unit_1000", "sense_inv_1", "length_inv_1", "clock_edge", "length_keeper",
                  "capacitance_min")
HEADER = "DELIBERATE TEST BUG"        # the first words of every patch file
COPIED = ("utflip", "pyproject.toml")  # what the faulted copy holds
LAYOUT_DIRS = ("extract", "extract_cap")  # Magic's extractions, kept beside a run cache
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
INV, FLOP = "inv_1", "dfxtp_1"
SENSE_KEYS = {"negative_unate": "cell_rise", "positive_unate": "cell_rise_after_input_rise"}


class HarnessError(Exception):
    """A fault that could not be judged (a patch that does not apply, a failed run, a tool error, an
    output that cannot be read): never a catch."""


# -- patches ---------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Patch:
    """A fault's patch file: its header's 'key: value' fields and the files its diff changes."""

    path: Path
    header: dict[str, str]
    files: tuple[str, ...]

    @property
    def fault(self) -> str:
        return self.header["fault"]

    def field(self, key: str) -> str:
        if key not in self.header:
            raise HarnessError(f"{self.path.name}: no '{key}:' line in its header")
        return self.header[key]


def read_patch(path: Path) -> Patch:
    """The header (the lines before the diff: first a line starting with HEADER, then 'key: value'
    lines, a value continued on lines indented by two spaces) and the diff's files."""
    text = Path(path).read_text()
    head, sep, _ = text.partition("\ndiff --git ")
    lines = head.splitlines()
    if not sep or not lines or not lines[0].startswith(HEADER):
        raise HarnessError(f"{Path(path).name}: not a fault patch (first line '{HEADER}...', then a diff)")
    header: dict[str, str] = {}
    key = None
    for ln in lines[1:]:
        m = re.fullmatch(r"([a-z][a-z ]*): (.*)", ln)
        if m:
            key = m.group(1)
            header[key] = m.group(2).strip()
        elif ln.startswith("  ") and key:
            header[key] += " " + ln.strip()
    if "fault" not in header:
        raise HarnessError(f"{Path(path).name}: no 'fault:' line in its header")
    files = tuple(re.findall(r"^diff --git a/(\S+) b/\S+$", text, re.M))
    return Patch(Path(path), header, files)


def patches(kind: str) -> list[Patch]:
    """The patches of 'qcrit' or 'liberty', in the fixed order of the list."""
    order = QCRIT_FAULTS if kind == "qcrit" else LIBERTY_FAULTS
    got = [read_patch(HERE / kind / f"{name}.patch") for name in order]
    for name, p in zip(order, got):
        if p.fault != name:
            raise HarnessError(f"{p.path.name} says fault {p.fault!r}")
    return got


def apply_patch(patch: Path, tree: Path) -> None:
    """`git apply` the patch in tree (a folder outside any repository); HarnessError when it does not
    apply cleanly."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("GIT_")}
    env["GIT_CEILING_DIRECTORIES"] = str(Path(tree).resolve().parent)
    for extra in (["--check"], []):
        p = subprocess.run(["git", "apply", *extra, str(Path(patch).resolve())], cwd=tree, env=env,
                           capture_output=True, text=True)
        if p.returncode != 0:
            raise HarnessError(f"{Path(patch).name} does not apply: {' | '.join(p.stderr.strip().splitlines()[-3:])}")


def copy_project(dest: Path) -> Path:
    """The project's package and pyproject.toml copied into dest/project."""
    tree = Path(dest) / "project"
    tree.mkdir(parents=True)
    for name in COPIED:
        src = ROOT / name
        if src.is_dir():
            shutil.copytree(src, tree / name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        else:
            shutil.copy2(src, tree / name)
    return tree


def copy_cache(cache: Path, dest: Path) -> Path:
    """A consistent copy of the SQLite run cache in dest/cache/, with the extractions kept beside it."""
    cache = Path(cache)
    if not cache.is_file():
        raise HarnessError(f"run cache {cache} not found")
    out = Path(dest) / "cache" / cache.name
    out.parent.mkdir(parents=True)
    src, dst = sqlite3.connect(f"file:{cache}?mode=ro", uri=True), sqlite3.connect(out)
    try:
        src.backup(dst)
    finally:
        src.close()
        dst.close()
    for d in LAYOUT_DIRS:
        if (cache.parent / d).is_dir():
            shutil.copytree(cache.parent / d, out.parent / d)
    return out


@dataclass(frozen=True)
class Faulted:
    """A faulted copy of the project: its folder, its copy of the run cache, worker count."""

    tree: Path
    cache: Path
    jobs: int

    def run(self, args: list[str], jobs: bool = True) -> str:
        """`python3 -m utflip.cli ARGS --cache COPY` in the copy; its stdout; HarnessError on a non-zero exit."""
        env = dict(os.environ, PYTHONPATH=str(self.tree))
        cmd = [sys.executable, "-m", "utflip.cli", *args, "--cache", str(self.cache)]
        cmd += ["--jobs", str(self.jobs)] if jobs else []
        p = subprocess.run(cmd, cwd=self.tree, env=env, capture_output=True, text=True)
        if p.returncode != 0:
            tail = " | ".join((p.stderr or p.stdout).strip().splitlines()[-3:])
            raise HarnessError(f"the faulted `utflip {' '.join(args[:2])}` exited {p.returncode}: {tail}")
        return p.stdout

    def check_imports_copy(self) -> None:
        """The copy's package is the one its commands import (not an installed one)."""
        env = dict(os.environ, PYTHONPATH=str(self.tree))
        p = subprocess.run([sys.executable, "-c", "import utflip; print(utflip.__file__)"], cwd=self.tree, env=env,
                           capture_output=True, text=True)
        if p.returncode != 0 or Path(p.stdout.strip()).resolve().parent != (self.tree / "utflip").resolve():
            got = p.stdout.strip() or p.stderr.strip()
            raise HarnessError(f"the faulted copy does not import its own package: {got}")


def faulted_copy(patch: Patch, cache: Path, jobs: int, work: Path) -> Faulted:
    """The project copied into work, the patch applied, the cache copied beside it."""
    tree = copy_project(work)
    apply_patch(patch.path, tree)
    f = Faulted(tree, copy_cache(cache, work), jobs)
    f.check_imports_copy()
    return f


# -- the verdict line ------------------------------------------------------------------------------
@dataclass(frozen=True)
class FaultLine:
    """One fault judged: its arc, the clean and faulted values, the tolerance, whether the clean
    output passed and whether the faulted one lies outside the tolerance."""

    fault: str
    arc: str
    clean: str
    faulted: str
    tolerance: str
    clean_passed: bool
    faulted_outside: bool
    detail: str = ""

    @property
    def caught(self) -> bool:
        return self.clean_passed and self.faulted_outside

    def line(self) -> str:
        return (f"fault={self.fault} arc={self.arc} clean={self.clean} faulted={self.faulted} "
                f"tolerance={self.tolerance} clean_run={'pass' if self.clean_passed else 'FAIL'} "
                f"caught={'yes' if self.caught else 'no'}" + (f"  ({self.detail})" if self.detail else ""))


def _pct(x: float) -> str:
    return f"{x:.4g}%"


# -- Qcrit: claims and their checks ----------------------------------------------------------------
@dataclass(frozen=True)
class Claim:
    """What an output says about one arc's Qcrit: a status and, when ok, the value (fC)."""

    status: str
    qcrit_fc: float | None

    def text(self) -> str:
        return f"{self.qcrit_fc:.4g}fC" if self.status == "ok" else self.status


@dataclass(frozen=True)
class Checked:
    """The clean code's two checks of a claim: the playback (an ok claim struck at 0.95 and 1.05 of
    its value, a censored one at q_max) and a fresh search there."""

    played: str
    played_ok: bool
    fresh_status: str
    fresh_fc: float | None

    def text(self) -> str:
        fresh = f"{self.fresh_fc:.4g}fC" if self.fresh_status == "ok" else self.fresh_status
        return f"playback {self.played}, fresh search {fresh}"


@dataclass(frozen=True)
class Verdict:
    """A claim against its checks: playback disagrees, fresh search disagrees."""

    playback_bad: bool
    search_bad: bool

    @property
    def outside(self) -> bool:
        """Both checks disagree: a faulted claim is caught."""
        return self.playback_bad and self.search_bad

    @property
    def passes(self) -> bool:
        """Neither disagrees: a clean claim passes."""
        return not self.playback_bad and not self.search_bad


def search_disagrees(claim: Claim, fresh_status: str, fresh_fc: float | None, q_max_fc: float) -> bool:
    """An ok claim against the fresh search: outside TOLERANCE of the claim, or no value found; a
    censored claim (nothing up to q_max upsets the node): a value found outside TOLERANCE below q_max."""
    if claim.status == "ok":
        return fresh_status != "ok" or outside_tolerance(claim.qcrit_fc, fresh_fc)
    if claim.status == "censored":
        return fresh_status == "ok" and outside_tolerance(q_max_fc, fresh_fc)
    raise HarnessError(f"an output of status {claim.status}: no value to judge")


def qcrit_verdict(claim: Claim, checked: Checked, q_max_fc: float) -> Verdict:
    """The verdict on a claim; a failed run (playback or fresh search) is an error, never a verdict."""
    if checked.fresh_status == "failed" or "failed" in checked.played:
        raise HarnessError(f"a run failed ({checked.text()}): no verdict")
    return Verdict(not checked.played_ok, search_disagrees(claim, checked.fresh_status, checked.fresh_fc, q_max_fc))


def qcrit_line(fault: str, arc: str, clean: tuple[Claim, Checked], faulted: tuple[Claim, Checked],
               q_max_fc: float) -> FaultLine:
    """The fault's line: the clean claim must pass its checks, the faulted one fail both."""
    cv, fv = (qcrit_verdict(c, k, q_max_fc) for c, k in (clean, faulted))
    detail = f"clean: {clean[1].text()}; faulted: {faulted[1].text()}"
    faulted_text = faulted[0].text() if faulted[0].status == "ok" else f"{faulted[0].status}(>{q_max_fc:g}fC)"
    return FaultLine(fault, arc, clean[0].text(), faulted_text, f"{TOLERANCE:.0%}", cv.passes, fv.outside, detail)


# -- Qcrit: the arcs judged (chosen from the clean table) ------------------------------------------
def one_per_search(rows: list) -> list:
    """The ok rows, one per search (rows of one search differ only in the drain device)."""
    seen, out = set(), []
    for r in rows:
        k = (r.cell, r.corner, r.vdd_V, r.temp_C, r.node, r.direction)
        if r.status == "ok" and k not in seen:
            seen.add(k)
            out.append(r)
    return out


def swap_arc(rows: list):
    """The 1to0 row of the node whose two directions differ most (and by more than TOLERANCE)."""
    pairs: dict = {}
    for r in one_per_search(rows):
        pairs.setdefault(r.node, {})[r.direction] = r
    cand = [(abs(p["1to0"].qcrit_fC - p["0to1"].qcrit_fC) / p["1to0"].qcrit_fC, p["1to0"])
            for p in pairs.values() if len(p) == 2 and outside_tolerance(p["1to0"].qcrit_fC, p["0to1"].qcrit_fC)]
    if not cand:
        raise HarnessError("no node whose 1to0 and 0to1 Qcrit differ by more than the tolerance")
    return max(cand, key=lambda c: c[0])[1]


def first_row(rows: list, direction: str | None = None):
    for r in one_per_search(rows):
        if direction in (None, r.direction):
            return r
    raise HarnessError(f"the table has no ok row{' of ' + direction if direction else ''}")


def keeper_of(model, latch, node: str, direction: str) -> str:
    """The keeper that restores node after a strike in direction: the device gated by the latch's
    other storage node, in a stack on node's pull network (not directly on node), of the type that
    pulls node back (PMOS for a node struck high-to-low)."""
    kind = "pfet" if direction == "1to0" else "nfet"
    others = set(latch.storage_nodes) - {node}
    for sp in latch.struck_points:
        if sp.net in latch.storage_nodes:
            continue
        for name in (sp.pfets if kind == "pfet" else sp.nfets):
            d = model.cell.device(name)
            stack_on_node = any(node in (x.drain, x.source) and sp.net in (x.drain, x.source)
                                for x in model.cell.devices)
            if d.gate in others and node not in (d.drain, d.source) and stack_on_node:
                return name
    raise HarnessError(f"no keeper found for {node} in latch {'/'.join(latch.storage_nodes)}")


def storage_node_of(model, latch, net: str) -> str:
    """net itself for a storage node; for a stack node, the storage node it shares a device's channel
    with (the node on whose pull network the stack lies)."""
    if net in latch.storage_nodes:
        return net
    nodes = {n for d in model.cell.devices if net in (d.drain, d.source) for n in (d.drain, d.source)
             if n in latch.storage_nodes}
    if len(nodes) != 1:
        raise HarnessError(f"{net}: on the channel of {len(nodes)} storage nodes of its latch, not one")
    return nodes.pop()


def keeper_of_net(model, latch, net: str, direction: str) -> str:
    """The keeper restoring net's storage node (storage_node_of) after a strike in direction."""
    return keeper_of(model, latch, storage_node_of(model, latch, net), direction)


def keeper_arc(model, rows: list):
    """(row, keeper): the first ok row on a storage node whose keeper keeper_of finds."""
    from utflip.cellmodel import latch_of
    for r in one_per_search(rows):
        latch = latch_of(model, r.node)
        if r.node in latch.storage_nodes:
            try:
                return r, keeper_of(model, latch, r.node, r.direction)
            except HarnessError:
                continue
    raise HarnessError("no storage node with a keeper among the table's ok rows")


def arc_name(r) -> str:
    return f"{r.cell}:{r.node}:{r.direction}@{r.vdd_V:g}V,{r.temp_C:g}C"


# -- Qcrit: the clean code's checks ----------------------------------------------------------------
@dataclass(frozen=True)
class QcritContext:
    """The clean table, its cell model, an engine of the clean code on the given cache, the search
    settings the table was made with, the cache and worker count, a scratch folder."""

    table: Path
    rows: list
    model: object
    engine: object
    settings: object
    cache: Path
    jobs: int
    work: Path


def qcrit_context(table: Path, cache: Path, jobs: int, work: Path) -> QcritContext:
    from utflip.cellmodel import load_cell_model
    from utflip.characterise import layout_of
    from utflip.kit import find_kit
    from utflip.runner import Engine
    from utflip.search import SearchSettings
    from utflip.tables import read_rows
    rows = read_rows(Path(table))
    keys = {(r.cell, r.corner, r.vdd_V, r.temp_C, r.netlist, r.tmax_ps) for r in rows}
    if len(keys) != 1:
        raise HarnessError(f"{table}: rows of {len(keys)} cells, points, netlists or tmax: give one sample table")
    cell, _, _, _, netlist, tmax_ps = keys.pop()
    kit = find_kit()
    engine = Engine(kit, Path(cache), layout=layout_of(kit, cell, Path(cache), netlist))
    return QcritContext(Path(table), rows, load_cell_model(kit, cell), engine, SearchSettings(tmax_s=tmax_ps * 1e-12),
                        Path(cache), jobs, work)


def strike_once(ctx: QcritContext, row, q_fc: float) -> str:
    """The outcome kind of one strike of q_fc at the row's node and direction, from its stored bit."""
    from utflip.cellmodel import latch_of
    from utflip.model import Corner
    from utflip.ngspice import NgspiceRunError
    from utflip.outcome import T_PHASE_START_S, PointFailed, settle, strike
    latch = latch_of(ctx.model, row.node)
    start = T_PHASE_START_S if row.t_phase_ns is None else row.t_phase_ns * 1e-9
    try:
        st = settle(ctx.engine, ctx.model, latch, Corner(row.corner, row.vdd_V, row.temp_C), row.stored_before, start)
        return strike(ctx.engine, ctx.model, latch, st, row.node, row.direction, q_fc, row.tmax_ps * 1e-12).kind
    except (PointFailed, NgspiceRunError) as e:
        return f"failed: {e}"


def check_claim(ctx: QcritContext, row, claim: Claim) -> Checked:
    """Playback and a fresh search of the claim at the row's arc, by the clean code on the given cache
    (the row: its hold, stored bit, write phase and tmax; an ok claim's value replayed)."""
    from utflip.cellmodel import latch_of
    from utflip.model import Corner
    from utflip.playback import replay_row
    from utflip.search import search_qcrit
    lo, hi = spec.PLAYBACK_FACTORS
    if claim.status == "ok":
        rp = replay_row(ctx.engine, ctx.model, replace(row, qcrit_fC=claim.qcrit_fc, status="ok"))
        played, ok = f"{lo:g}x->{rp.low_kind} {hi:g}x->{rp.high_kind}", playback_ok(rp.low_kind, rp.high_kind)
    elif claim.status == "censored":
        kind = strike_once(ctx, row, ctx.settings.q_max_fc)
        played, ok = f"{ctx.settings.q_max_fc:g}fC->{kind}", kind != "upset"
    else:
        raise HarnessError(f"{arc_name(row)}: an output of status {claim.status}: no value to judge")
    fresh = search_qcrit(ctx.engine, ctx.model, latch_of(ctx.model, row.node), row.node, row.direction,
                         Corner(row.corner, row.vdd_V, row.temp_C), ctx.settings)
    return Checked(played, ok, fresh.status, fresh.qcrit_fc)


def clean_claim(row) -> Claim:
    return Claim(row.status, row.qcrit_fC)


# -- Qcrit: the faulted outputs --------------------------------------------------------------------
def faulted_table_row(ctx: QcritContext, f: Faulted, row):
    """`utflip characterise` of the table's cell and point in the faulted copy; its row at row's arc."""
    from utflip.tables import read_rows, table_path
    out = f.tree / "out"
    f.run(["characterise", row.cell, "--engine", "ngspice", "--vdd", f"{row.vdd_V:g}", "--temp", f"{row.temp_C:g}",
           "--corner", row.corner, "--netlist", row.netlist, "--tmax-ps", f"{row.tmax_ps:g}", "--out", str(out)])
    path = table_path(out, row.cell, row.corner, row.netlist)
    if not path.is_file():
        raise HarnessError(f"the faulted characterise wrote no {path.name}")
    try:
        got = [r for r in read_rows(path) if (r.node, r.direction) == (row.node, row.direction)]
    except UtflipError as e:
        raise HarnessError(f"the faulted table cannot be read: {e}") from None
    if not got:
        raise HarnessError(f"the faulted table has no row of {row.node} {row.direction}")
    return got[0]


def faulted_search(f: Faulted, cell: str, node: str, direction: str, vdd: float, temp: float, corner: str,
                   netlist: str, tmax_ps: float | None = None) -> Claim:
    """`utflip qcrit` of one arc in the faulted copy (one search): its status and value."""
    args = ["qcrit", cell, node, "--dir", direction, "--vdd", f"{vdd:g}", "--temp", f"{temp:g}", "--corner", corner,
            "--netlist", netlist] + (["--tmax-ps", f"{tmax_ps:g}"] if tmax_ps is not None else [])
    return parse_qcrit_output(f.run(args, jobs=False))


def parse_qcrit_output(text: str) -> Claim:
    m = re.search(r"^qcrit_fC=(\S*) status=(\S+)", text, re.M)
    if not m:
        raise HarnessError(f"no 'qcrit_fC=... status=...' line in the faulted qcrit output: {text.strip()[-200:]}")
    return Claim(m.group(2), float(m.group(1)) if m.group(1) else None)


# -- Qcrit: the faults -----------------------------------------------------------------------------
def judge_table_fault(ctx: QcritContext, patch: Patch, f: Faulted, row) -> FaultLine:
    """A table-writer fault: the faulted table's row at the arc, checked as a clean row is."""
    frow = faulted_table_row(ctx, f, row)
    fclaim = Claim(frow.status, frow.qcrit_fC)
    return qcrit_line(patch.fault, arc_name(row), (clean_claim(row), check_claim(ctx, row, clean_claim(row))),
                      (fclaim, check_claim(ctx, frow, fclaim)), ctx.settings.q_max_fc)


def judge_search_fault(ctx: QcritContext, patch: Patch, f: Faulted, row) -> FaultLine:
    """A deck fault: the faulted code's search at the arc, its value checked by the clean code."""
    fclaim = faulted_search(f, row.cell, row.node, row.direction, row.vdd_V, row.temp_C, row.corner, row.netlist,
                            row.tmax_ps)
    return qcrit_line(patch.fault, arc_name(row), (clean_claim(row), check_claim(ctx, row, clean_claim(row))),
                      (fclaim, check_claim(ctx, row, fclaim)), ctx.settings.q_max_fc)


def qcrit_arc(ctx: QcritContext, patch: Patch):
    """The row of the fault's arc in the clean table (module doc of faults/README.md)."""
    if patch.fault == "swap_directions":
        return swap_arc(ctx.rows)
    if patch.fault == "unit_aC":
        return first_row(ctx.rows)
    if patch.fault == "strike_polarity":
        return first_row(ctx.rows, "1to0")
    row, keeper = keeper_arc(ctx.model, ctx.rows)
    named = (patch.field("device"), patch.field("keeper of"))
    if named != (keeper, f"{row.node} {row.direction}"):
        raise HarnessError(f"{patch.path.name} doubles {named[0]} as the keeper of {named[1]}; the judged arc is "
                           f"{row.node} {row.direction}, whose keeper is {keeper}")
    return row


def judge_qcrit(ctx: QcritContext, patch: Patch) -> FaultLine:
    row = qcrit_arc(ctx, patch)
    with tempfile.TemporaryDirectory(prefix=f"fault-{patch.fault}-", dir=ctx.work) as tmp:
        f = faulted_copy(patch, ctx.cache, ctx.jobs, Path(tmp))
        if patch.fault in ("swap_directions", "unit_aC"):
            return judge_table_fault(ctx, patch, f, row)
        return judge_search_fault(ctx, patch, f, row)


# -- Liberty: judges on values ---------------------------------------------------------------------
def table_worsts(points: list, cell: str) -> dict[str, float]:
    """The worst error (%) per delay or transition table of the cell over the entry check's points;
    a point not compared (NaN) is an error."""
    out: dict[str, float] = {}
    for p in points:
        if p.cell == cell and p.entry in DELAY_TABLES:
            if math.isnan(p.err_pct):
                raise HarnessError(f"{cell} {p.entry} at {p.where}: not compared "
                                   f"(library {p.library}, ngspice {p.ngspice})")
            out[p.entry] = max(out.get(p.entry, 0.0), p.err_pct)
    if set(out) != set(DELAY_TABLES):
        raise HarnessError(f"{cell}: the entry check compared {sorted(out)}, not every delay and transition table")
    return out


def judge_tables(fault: str, arc: str, clean: dict[str, float], faulted: dict[str, float]) -> FaultLine:
    """The table whose clean worst passes and whose faulted worst is largest (any table when none
    passes: then the clean output fails)."""
    passing = {n for n, e in clean.items() if liberty_entry_ok(e)}
    name = max(passing or clean, key=lambda n: faulted[n])
    c, f = clean[name], faulted[name]
    return FaultLine(fault, f"{arc}:{name}", _pct(c), _pct(f), f"{spec.LIBERTY_ENTRY_MAX_PCT:g}%", liberty_entry_ok(c),
                     not liberty_entry_ok(f), "worst over the entry check's points")


def sense_worst(timing, values: list[tuple[float, float, dict[str, float]]]) -> float:
    """The worst error (%) of the timing's cell_rise against ngspice read as its timing_sense says:
    the output's rise after the input's fall (negative_unate) or after its rise (positive_unate)."""
    key = SENSE_KEYS.get(timing.timing_sense)
    if key is None:
        raise HarnessError(f"timing_sense {timing.timing_sense!r}: no reading of the arc's transient for it")
    from utflip.liberty.offgrid import interpolate
    return max(liberty_entry_err_pct(interpolate(timing.tables["cell_rise"], s, c), v[key], s) for s, c, v in values)


def judge_sense(arc: str, clean_timing, faulted_timing, values) -> FaultLine:
    c, f = sense_worst(clean_timing, values), sense_worst(faulted_timing, values)
    return FaultLine("sense_inv_1", f"{arc}:cell_rise({faulted_timing.timing_sense})", _pct(c), _pct(f),
                     f"{spec.LIBERTY_ENTRY_MAX_PCT:g}%", liberty_entry_ok(c), not liberty_entry_ok(f),
                     f"clean {clean_timing.timing_sense}; worst over {len(values)} check points")


def worse_edge(errs: tuple[float, float]) -> float:
    """The larger |error| of the rise and fall arrivals (NaN if either is)."""
    return max(abs(e) for e in errs) if not any(math.isnan(e) for e in errs) else float("nan")


def _edges(errs: tuple[float, float]) -> str:
    return "/".join(f"{x:+.3g}%" for x in errs)


def judge_path(fault: str, arc: str, clean: tuple[float, float], faulted: tuple[float, float]) -> FaultLine:
    if any(math.isnan(e) for e in (*clean, *faulted)):
        raise HarnessError(f"{fault}: an STA path arrival not compared ({clean}, {faulted})")
    c, f = worse_edge(clean), worse_edge(faulted)
    return FaultLine(fault, arc, _edges(clean), _edges(faulted), f"{spec.PATH_ARRIVAL_MAX_PCT:g}%", path_arrival_ok(c),
                     not path_arrival_ok(f), "STA arrival at the capture D against ngspice, rise/fall")


def judge_keeper(arc: str, attribute_fc: float, fresh_fc: float, faulted_at_net_fc: float) -> FaultLine:
    """The library's attribute against a fresh search at its net (clean), and the faulted code's search
    at that net: the faulted attribute, the smallest over the struck nets, is at most that value, so
    a value below the fresh search by more than TOLERANCE puts it outside."""
    below = faulted_at_net_fc < fresh_fc and outside_tolerance(fresh_fc, faulted_at_net_fc)
    return FaultLine("length_keeper", arc, f"{attribute_fc:.4g}fC", f"<={faulted_at_net_fc:.4g}fC", f"{TOLERANCE:.0%}",
                     not outside_tolerance(fresh_fc, attribute_fc), below, f"fresh search at the net {fresh_fc:.4g}fC")


@dataclass(frozen=True)
class CapacitanceCheck:
    """One library's `capacitance` of a pin: its definition (max of rise and fall as read back) held,
    and the worst entry-check error (%) of it against ngspice's larger value."""

    definition_ok: bool
    worst_pct: float

    @property
    def passes(self) -> bool:
        return self.definition_ok and liberty_entry_ok(self.worst_pct)

    @property
    def fails(self) -> bool:
        return not self.definition_ok and not liberty_entry_ok(self.worst_pct)

    def text(self) -> str:
        return f"{self.worst_pct:.4g}%,definition_{'held' if self.definition_ok else 'broken'}"


def judge_capacitance(arc: str, clean: CapacitanceCheck, faulted: CapacitanceCheck) -> FaultLine:
    if math.isnan(clean.worst_pct) or math.isnan(faulted.worst_pct):
        raise HarnessError(f"{arc}: a capacitance point not compared")
    return FaultLine("capacitance_min", arc, clean.text(), faulted.text(), f"{spec.LIBERTY_ENTRY_MAX_PCT:g}%",
                     clean.passes, faulted.fails, "capacitance against ngspice's larger of rise and fall")


def widest_pin(lib) -> tuple[str, str]:
    """(cell, pin): the input pin whose rise and fall capacitance differ most (relative to the larger)."""
    cand = [(abs(p.rise_capacitance_f - p.fall_capacitance_f) / max(p.rise_capacitance_f, p.fall_capacitance_f),
             c.name, p.name) for c in lib.cells for p in c.pins
            if p.direction == "input" and p.rise_capacitance_f and p.fall_capacitance_f]
    if not cand:
        raise HarnessError("the library has no input pin with both rise and fall capacitance")
    _, cell, pin = max(cand)
    return cell, pin


# -- Liberty: the clean code's checks --------------------------------------------------------------
@dataclass(frozen=True)
class LibertyContext:
    """The clean library (read back) and its path, the kit, the given cache, worker count, scratch folder."""

    lib: object
    path: Path
    kit: object
    cache: Path
    jobs: int
    work: Path


def liberty_context(lib_path: Path, cache: Path, jobs: int, work: Path) -> LibertyContext:
    from utflip.kit import find_kit
    from utflip.liberty.readback import read_library
    lib = read_library(Path(lib_path))
    missing = {INV, FLOP} - {c.name for c in lib.cells}
    if missing:
        raise HarnessError(f"{Path(lib_path).name} lacks {', '.join(sorted(missing))}: the Liberty faults need both")
    return LibertyContext(lib, Path(lib_path), find_kit(), Path(cache), jobs, work)


def cell_of(lib, name: str):
    for c in lib.cells:
        if c.name == name:
            return c
    raise HarnessError(f"the library has no cell {name}")


def output_timing(cell):
    return next(p for p in cell.pins if p.direction == "output").timings[0]


def entry_points(ctx: LibertyContext, cell) -> list:
    """The entry check's comparisons of one cell of a library (at that cell's own check points)."""
    from utflip.liberty.entries import combinational_points, flop_points
    fn = flop_points if cell.ff is not None else combinational_points
    return fn(ctx.kit, cell, ctx.lib.op, ctx.cache, ctx.jobs)


def sense_values(ctx: LibertyContext, cell) -> list[tuple[float, float, dict[str, float]]]:
    """(transition s, load F, ngspice values) at the entry check's points of the cell's first arc: its
    cell_rise, and the output's rise measured from the input's rise on the same transient (the arc's
    run ramps the input up, waits, ramps it down)."""
    from utflip.liberty.combinational import CellWork, cell_layout, run_lines
    from utflip.liberty.decks import SLEW_FRACTION
    from utflip.liberty.entries import unseen_delay
    from utflip.liberty.function import cell_function
    from utflip.netlist import read_cell
    net = read_cell(ctx.kit.cell_spice, cell.name)
    arc = cell_function(net).arcs()[0]
    w = CellWork(ctx.kit, ctx.cache, cell.name, ctx.lib.op, cell_layout(ctx.kit, net, ctx.lib.op, ctx.cache))
    t = output_timing(cell).tables["cell_rise"]
    rows, _ = run_lines(w, [(arc, tuple((s, c) for c in unseen_delay(t.index_2))) for s in unseen_delay(t.index_1)],
                        ctx.jobs)
    return [(p.transition_s, p.load_f, {"cell_rise": p.cell_rise_s,
                                        "cell_rise_after_input_rise": p.cell_rise_s + p.transition_s / SLEW_FRACTION
                                        + p.wait_s}) for row in rows for p in row]


def path_errors(ctx: LibertyContext, lib_path: Path, tag: str) -> tuple[float, float]:
    """STA's arrival at the capture D (rise, fall) against ngspice on the project's design mapped
    onto the library (the path check of `utflip libcheck`), error in %."""
    from utflip.liberty.checks import DEFAULT_DESIGN
    from utflip.liberty.flow import map_design
    from utflip.liberty.pathsim import compare_path
    mapped = map_design(Path(lib_path), DEFAULT_DESIGN, ctx.work / f"map_{tag}")
    cmp = compare_path(Path(lib_path), mapped.netlist, ctx.lib.op, ctx.kit, ctx.cache, netlist=ctx.lib.op.netlist)
    return cmp.rise.err_pct, cmp.fall.err_pct


def capacitance_check(ctx: LibertyContext, lib, cell_name: str, pin: str) -> CapacitanceCheck:
    from utflip.liberty.checks import capacitance_mismatches
    from utflip.liberty.entries import is_capacitance_point
    _, bad = capacitance_mismatches(lib)
    pts = [p for p in entry_points(ctx, cell_of(lib, cell_name))
           if is_capacitance_point(p) and p.where.split()[0] == pin]
    if not pts:
        raise HarnessError(f"{cell_name}/{pin}: the entry check has no capacitance point")
    worst = max(pts, key=lambda p: (math.isnan(p.err_pct), p.err_pct)).err_pct
    return CapacitanceCheck(not any((m.cell, m.pin) == (cell_name, pin) for m in bad), worst)


# -- Liberty: the faults ---------------------------------------------------------------------------
def faulted_library(ctx: LibertyContext, f: Faulted, cells: list[str]) -> tuple[object, Path]:
    """`utflip liberty CELLS` at the clean library's operating point in the faulted copy, read back by
    the clean code."""
    from utflip.liberty.readback import read_library
    op = ctx.lib.op
    out = f.tree / "out" / ctx.path.name
    f.run(["liberty", *cells, "--vdd", f"{op.vdd_v:g}", "--temp", f"{op.temp_c:g}", "--corner", op.process,
           "--netlist", op.netlist, "--out", str(out)])
    try:
        return read_library(out), out
    except (UtflipError, OSError) as e:
        raise HarnessError(f"the faulted library cannot be read: {e}") from None


def judge_inv_tables(ctx: LibertyContext, patch: Patch, f: Faulted) -> FaultLine:
    faulted, _ = faulted_library(ctx, f, [INV])
    clean_w = table_worsts(entry_points(ctx, cell_of(ctx.lib, INV)), INV)
    faulted_w = table_worsts(entry_points(ctx, cell_of(faulted, INV)), INV)
    return judge_tables(patch.fault, f"{INV}:A->Y", clean_w, faulted_w)


def judge_inv_sense(ctx: LibertyContext, patch: Patch, f: Faulted) -> FaultLine:
    faulted, _ = faulted_library(ctx, f, [INV])
    clean, bad = cell_of(ctx.lib, INV), cell_of(faulted, INV)
    ct, ft = output_timing(clean), output_timing(bad)
    if ct.tables["cell_rise"].index_1 != ft.tables["cell_rise"].index_1 or \
            ct.tables["cell_rise"].index_2 != ft.tables["cell_rise"].index_2:
        raise HarnessError("the faulted inv_1 has other index points than the clean one: a fault of the sense only "
                           "leaves them")
    return judge_sense(f"{INV}:A->Y", ct, ft, sense_values(ctx, clean))


def judge_clock_edge(ctx: LibertyContext, patch: Patch, f: Faulted) -> FaultLine:
    _, path = faulted_library(ctx, f, [])
    return judge_path(patch.fault, f"{FLOP}:CLK->Q:timing_type", path_errors(ctx, ctx.path, "clean"),
                      path_errors(ctx, path, patch.fault))


def judge_length_keeper(ctx: LibertyContext, patch: Patch, f: Faulted) -> FaultLine:
    from utflip.cellmodel import latch_of, load_cell_model
    from utflip.characterise import layout_of
    from utflip.liberty.seu import seu_minima
    from utflip.model import Corner
    from utflip.runner import Engine
    from utflip.search import SearchSettings, search_qcrit
    op = ctx.lib.op
    m = seu_minima(ctx.kit, op, ctx.cache, ctx.jobs)["1to0"]
    model = load_cell_model(ctx.kit, FLOP)
    latch = latch_of(model, m.net)
    keeper = keeper_of_net(model, latch, m.net, "1to0")
    if (patch.field("device"), patch.field("keeper of")) != (keeper, f"{m.net} 1to0"):
        raise HarnessError(f"{patch.path.name} doubles {patch.field('device')} as the keeper of "
                           f"{patch.field('keeper of')}; the library's smallest 1to0 Qcrit is at {m.net}, whose keeper "
                           f"is {keeper}")
    attr = cell_of(ctx.lib, FLOP).user_attributes.get(m.attribute)
    if attr is None:
        raise HarnessError(f"{ctx.path.name}: {FLOP} has no {m.attribute}")
    engine = Engine(ctx.kit, ctx.cache, layout=layout_of(ctx.kit, FLOP, ctx.cache, op.netlist))
    fresh = search_qcrit(engine, model, latch, m.net, "1to0", Corner(op.process, op.vdd_v, op.temp_c), SearchSettings())
    got = faulted_search(f, FLOP, m.net, "1to0", op.vdd_v, op.temp_c, op.process, op.netlist)
    if fresh.status != "ok" or got.status != "ok":
        raise HarnessError(f"{m.net} 1to0: fresh search {fresh.status}, faulted search {got.status}: no value to judge")
    return judge_keeper(f"{FLOP}:{m.attribute}(keeper {keeper} of {m.net})", attr, fresh.qcrit_fc, got.qcrit_fc)


def judge_capacitance_min(ctx: LibertyContext, patch: Patch, f: Faulted) -> FaultLine:
    cell, pin = widest_pin(ctx.lib)
    faulted, _ = faulted_library(ctx, f, [cell])
    return judge_capacitance(f"{cell}/{pin}:capacitance", capacitance_check(ctx, ctx.lib, cell, pin),
                             capacitance_check(ctx, faulted, cell, pin))


LIBERTY_JUDGES: dict[str, Callable[[LibertyContext, Patch, Faulted], FaultLine]] = {
    "swap_rise_fall": judge_inv_tables, "unit_1000": judge_inv_tables, "length_inv_1": judge_inv_tables,
    "sense_inv_1": judge_inv_sense, "clock_edge": judge_clock_edge, "length_keeper": judge_length_keeper,
    "capacitance_min": judge_capacitance_min,
}


def judge_liberty(ctx: LibertyContext, patch: Patch) -> FaultLine:
    with tempfile.TemporaryDirectory(prefix=f"fault-{patch.fault}-", dir=ctx.work) as tmp:
        f = faulted_copy(patch, ctx.cache, ctx.jobs, Path(tmp))
        return LIBERTY_JUDGES[patch.fault](ctx, patch, f)


# -- the command -----------------------------------------------------------------------------------
def run_all(judge: Callable[[Patch], FaultLine], todo: list[Patch]) -> int:
    """Judge each fault; print its line (or its error); the last line; the exit status."""
    caught, errors = 0, 0
    for p in todo:
        t0 = time.time()
        try:
            r = judge(p)
        except Exception as e:  # noqa: BLE001 - any failure to judge is an error, never a catch
            errors += 1
            kind = "" if isinstance(e, (HarnessError, UtflipError)) else f"{type(e).__name__}: "
            print(f"fault={p.fault} error: {kind}{e}", flush=True)
            continue
        caught += r.caught
        print(f"{r.line()}  [{time.time() - t0:.0f} s]", flush=True)
    print(f"faults planted={len(todo)} caught={caught}", flush=True)
    return 2 if errors else (0 if caught == len(todo) else 1)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="faults/run.py", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="kind", required=True)
    q = sub.add_parser("qcrit", help="the four Qcrit faults on a fresh ngspice sample table")
    q.add_argument("--table", required=True, help="the sample table (CSV) of one cell at one point")
    lb = sub.add_parser("liberty", help="the Liberty faults on a freshly written library")
    lb.add_argument("--lib", required=True, help="the library written by `utflip liberty`")
    for sp in (q, lb):
        sp.add_argument("--cache", required=True, help="the run cache the input was made (and checked) with")
        sp.add_argument("--jobs", type=int, default=1, help="worker processes (1)")
    args = ap.parse_args(argv)
    try:
        todo = patches(args.kind)
        with tempfile.TemporaryDirectory(prefix="utflip-faults-") as tmp:
            if args.kind == "qcrit":
                ctx = qcrit_context(Path(args.table), Path(args.cache).resolve(), args.jobs, Path(tmp))
                return run_all(lambda p: judge_qcrit(ctx, p), todo)
            lctx = liberty_context(Path(args.lib), Path(args.cache).resolve(), args.jobs, Path(tmp))
            return run_all(lambda p: judge_liberty(lctx, p), todo)
    except (HarnessError, UtflipError) as e:
        print(f"faults: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

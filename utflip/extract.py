"""Drain/source diffusion areas of a kit cell, from Magic's extraction (ext2spice) of its .mag layout.

The kit's plain netlists carry W and L only. Here Magic extracts the cell's layout (read where it lies
in the kit) into a cache folder, and each extracted device is matched to a plain-netlist device by
model, W, L, gate net and the {drain, source} net pair. Units: lengths and perimeters in um, areas in
um^2. Magic reports, for each device terminal, the area and perimeter of the whole diffusion region on
that terminal's side (perimeter includes the edge along the gate); a region shared by two devices is
reported in full to both.
"""

from __future__ import annotations

import hashlib
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .errors import UtflipError
from .netlist import Cell, Device

# Settings for ext2spice: flat ngspice output, geometry in um (no .option scale), no parasitic caps.
EXT2SPICE_SETTINGS = (
    "ext2spice format ngspice",
    "ext2spice scale off",
    "ext2spice cthresh infinite",
    "ext2spice rthresh infinite",
    "ext2spice hierarchy off",
    "ext2spice subcircuit top off",
)
MAGIC_TIMEOUT_S = 300
_TOL_UM = 1e-3  # W and L agree to within this (um)


@dataclass(frozen=True)
class DrainAreas:
    """Diffusion geometry of one plain-netlist device, oriented as in the plain netlist.

    ad_um2/pd_um belong to the diffusion on the plain netlist's `drain` net, as_um2/ps_um to the one
    on its `source` net (areas in um^2, perimeters in um).
    """

    device: str
    ad_um2: float
    as_um2: float
    pd_um: float
    ps_um: float


@dataclass(frozen=True)
class _Extracted:
    drain: str
    gate: str
    source: str
    model: str
    w_um: float
    l_um: float
    ad_um2: float
    as_um2: float
    pd_um: float
    ps_um: float


def _tcl_path(p: Path) -> str:
    return "{" + str(p) + "}"


def _run_magic(kit, mag: Path, work: Path, out_name: str) -> None:
    """Extract `mag` with Magic in batch mode; .ext and the .spice land in `work`, nothing in the kit."""
    magic = shutil.which("magic")
    if magic is None:
        raise UtflipError("magic not found on PATH (needed to extract diffusion areas from the layout)")
    if not Path(kit.magicrc).is_file():
        raise UtflipError(f"magic rc file {kit.magicrc} not found")
    script = "\n".join([
        "drc off",
        f"load {_tcl_path(mag)}",
        "select top cell",
        "extract no all",
        "extract do aliases",
        f"extract path {_tcl_path(work)}",  # else Magic writes the .ext next to the .mag, into the kit
        "extract all",
        *EXT2SPICE_SETTINGS,
        f"ext2spice -o {_tcl_path(work / out_name)}",
        "quit -noprompt",
        "",
    ])
    (work / "extract.tcl").write_text(script)
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), "extract.tcl"]
    try:
        proc = subprocess.run(cmd, cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise UtflipError(f"magic did not finish extracting {mag.name} within {MAGIC_TIMEOUT_S} s") from None
    except OSError as e:
        raise UtflipError(f"cannot run magic: {e}") from None
    out = work / out_name
    if proc.returncode != 0 or not out.is_file():
        tail = (proc.stderr.strip() or proc.stdout.strip()).splitlines()[-1:] or ["no output"]
        raise UtflipError(f"magic failed extracting {mag.name} (exit {proc.returncode}): {tail[0]}")


def extracted_spice(kit, cell: Cell, cache_dir: Path) -> Path:
    """Path of the cell's extracted SPICE, made by Magic on first use and cached by the .mag's sha256."""
    mag = Path(kit.mag_dir) / f"{cell.subckt}.mag"
    if not mag.is_file():
        raise UtflipError(f"cell {cell.name}: layout {mag} not found")
    digest = hashlib.sha256(mag.read_bytes()).hexdigest()
    folder = Path(cache_dir) / "extract" / cell.name
    target = folder / f"{digest}.spice"
    if target.is_file():
        return target
    folder.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="magic-", dir=folder))
    try:
        _run_magic(kit, mag, work, "extracted.spice")
        os.replace(work / "extracted.spice", target)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return target


def _number(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise UtflipError(f"{where}: cannot read value {text!r} (expected a plain number in um)") from None


def _parse(spice: Path, cell: Cell) -> list[_Extracted]:
    devices = []
    lines: list[str] = []
    for raw in spice.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    for line in lines:
        tok = line.split()
        if tok[0][0].upper() not in "XM":
            continue
        if len(tok) < 6 or tok[0].startswith("."):
            continue
        d, g, s, _b, model = tok[1:6]
        p = {k.lower(): v for k, _, v in (t.partition("=") for t in tok[6:])}
        where = f"cell {cell.name}: extracted device {tok[0]}"
        if "nf" in p and _number(p["nf"], where) != 1 or "m" in p and _number(p["m"], where) != 1:
            raise UtflipError(f"{where} has nf/m != 1 (multi-finger devices not supported)")
        missing = [k for k in ("w", "l", "ad", "as", "pd", "ps") if k not in p]
        if missing:
            raise UtflipError(f"{where} lacks {', '.join(missing)} in {spice}")
        v = {k: _number(p[k], where) for k in ("w", "l", "ad", "as", "pd", "ps")}
        devices.append(_Extracted(d, g, s, model, v["w"], v["l"], v["ad"], v["as"], v["pd"], v["ps"]))
    return devices


def _fits(dev: Device, ex: _Extracted) -> bool:
    return (dev.model == ex.model and dev.gate == ex.gate
            and abs(dev.w_um - ex.w_um) <= _TOL_UM and abs(dev.l_um - ex.l_um) <= _TOL_UM
            and {dev.drain, dev.source} == {ex.drain, ex.source})


def extract_drain_areas(kit, cell: Cell, cache_dir: Path) -> dict[str, DrainAreas]:
    """Per plain-netlist device name: its drain/source diffusion areas (um^2) and perimeters (um).

    Every plain device must match exactly one extracted device and vice versa, else UtflipError
    (devices split into fingers in the layout are reported as unmatched).
    """
    extracted = _parse(extracted_spice(kit, cell, cache_dir), cell)
    free = list(range(len(extracted)))
    result: dict[str, DrainAreas] = {}
    for dev in cell.devices:
        hit = next((i for i in free if _fits(dev, extracted[i])), None)
        if hit is None:
            raise UtflipError(
                f"cell {cell.name}: device {dev.name} ({dev.model} W={dev.w_um} L={dev.l_um} "
                f"g={dev.gate} d/s={dev.drain}/{dev.source}) has no match in the extracted layout")
        free.remove(hit)
        ex = extracted[hit]
        if ex.drain == dev.drain:
            result[dev.name] = DrainAreas(dev.name, ex.ad_um2, ex.as_um2, ex.pd_um, ex.ps_um)
        else:  # drain and source swapped relative to the plain netlist
            result[dev.name] = DrainAreas(dev.name, ex.as_um2, ex.ad_um2, ex.ps_um, ex.pd_um)
    if free:
        extra = extracted[free[0]]
        raise UtflipError(
            f"cell {cell.name}: {len(free)} extracted device(s) match no plain-netlist device, e.g. "
            f"{extra.model} W={extra.w_um} g={extra.gate} d/s={extra.drain}/{extra.source}")
    return result


def area_on_net_um2(areas: dict[str, DrainAreas], device: Device, net: str) -> float:
    """Diffusion area (um^2) of `device` on `net`: AD if net is its drain, AS if its source."""
    if device.name not in areas:
        raise UtflipError(f"no extracted diffusion areas for device {device.name}")
    a = areas[device.name]
    if net == device.drain:
        return a.ad_um2
    if net == device.source:
        return a.as_um2
    raise UtflipError(f"device {device.name}: net {net} is neither its drain nor its source")

"""Drain/source diffusion areas and parasitic capacitances of a kit cell, from Magic's extraction
(ext2spice) of its .mag layout.

The kit's plain netlists carry W and L only. Here Magic extracts the cell's layout (read where it lies
in the kit) into a cache folder, and each extracted device is matched to a plain-netlist device by
model, W, L, gate net and the {drain, source} net pair. Units: lengths and perimeters in um, areas in
um^2, capacitances in F. Magic reports, for each device terminal, the area and perimeter of the whole
diffusion region on that terminal's side (perimeter includes the edge along the gate); a region shared
by two devices is reported in full to both.

Two extractions, cached apart:
- extracted_spice / extract_drain_areas: devices only (no capacitance extracted, cthresh infinite);
  the drain areas of the Qcrit charge model (characterise.py).
- parasitic_spice / extract_layout: the same devices plus every wiring capacitance Magic finds
  (area, fringe, sidewall coupling; cthresh 0, no resistance); the extracted-layout variant of the
  CLK-to-Q measurement (capture.py). Magic's sky130A rules hold no diffusion-junction capacitance
  (only poly, local interconnect and metal), so these capacitors add to the devices' AD/AS/PD/PS
  junctions without counting them twice.
"""

from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .decks import BODY_TIES
from .errors import UtflipError
from .netlist import Cell, Device

# Extractor options of the device-only extraction: nothing but devices and node aliases.
EXTRACT_OPTIONS = (
    "extract no all",
    "extract do aliases",
)
# Settings for ext2spice: flat ngspice output, geometry in um (no .option scale), no parasitic caps.
EXT2SPICE_SETTINGS = (
    "ext2spice format ngspice",
    "ext2spice scale off",
    "ext2spice cthresh infinite",
    "ext2spice rthresh infinite",
    "ext2spice hierarchy off",
    "ext2spice subcircuit top off",
)
# Extractor options of the parasitic extraction: Magic's defaults (which compute substrate and
# coupling capacitance), not "extract no all" plus "do capacitance/coupling": "no all" also clears
# the distributed-fringe (fringe halo) option, which no "extract do" option sets back, and Magic
# 8.3.629 then gave cell capacitances ~90 times too large (inv_1: output Y to VGND 8.8 fF against
# 0.10 fF with the defaults), though a lone 10 um x 10 um metal1 plate still came out at the expected
# 4.2 fF = 100 um^2 * 25.78 aF/um^2 + 40 um * 40.57 aF/um (the tech file's metal1 area and fringe).
PARASITIC_EXTRACT_OPTIONS = (
    "extract do capacitance",
    "extract do coupling",
    "extract no resistance",
    "extract do aliases",
)
# ext2spice for the parasitic extraction: every capacitor (cthresh 0, in fF with a unit suffix in
# the file), no resistors.
PARASITIC_EXT2SPICE_SETTINGS = (
    "ext2spice format ngspice",
    "ext2spice scale off",
    "ext2spice cthresh 0",
    "ext2spice rthresh infinite",
    "ext2spice hierarchy off",
    "ext2spice subcircuit top off",
)
# Magic's default name of the substrate node (tech file: substrate ... $SUB); a p-substrate on VGND.
SUBSTRATE_NAMES = ("VSUBS",)
# The rail each supply/body pin sits on in the decks (the bodies are tied as decks.BODY_TIES).
RAIL_OF = {"VPWR": "VPWR", "VGND": "VGND", **BODY_TIES}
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
class ParasiticCap:
    """One extracted capacitor between two deck nets (plain-netlist names, the rails VPWR/VGND), F."""

    net_a: str
    net_b: str
    farads: float


@dataclass(frozen=True)
class LayoutParasitics:
    """What a deck needs to simulate the extracted layout instead of the plain netlist.

    areas: per plain-netlist device name, its AD/AS (um^2) and PD/PS (um), oriented as the plain
    netlist's drain/source. caps: the extracted capacitors with both nets mapped to deck nets, those
    with the same net at both ends, between two rails or of 0 F left out, parallel ones summed, in a
    stable order. spice: the Magic output they were read from."""

    cell: str
    areas: dict[str, DrainAreas]
    caps: tuple[ParasiticCap, ...]
    spice: Path

    @property
    def total_f(self) -> float:
        """Sum of all capacitors (F)."""
        return sum(c.farads for c in self.caps)

    def net_total_f(self, net: str) -> float:
        """Sum of the capacitors on one net (F)."""
        return sum(c.farads for c in self.caps if net in (c.net_a, c.net_b))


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
    body: str = ""


def _tcl_path(p: Path) -> str:
    return "{" + str(p) + "}"


def _run_magic(kit, mag: Path, work: Path, out_name: str,
               extract_options: tuple[str, ...] = EXTRACT_OPTIONS,
               ext2spice_settings: tuple[str, ...] = EXT2SPICE_SETTINGS) -> None:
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
        *extract_options,
        f"extract path {_tcl_path(work)}",  # else Magic writes the .ext next to the .mag, into the kit
        "extract all",
        *ext2spice_settings,
        f"ext2spice -o {_tcl_path(work / out_name)}",
        "quit -noprompt",
        "",
    ])
    (work / "extract.tcl").write_text(script)
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), "extract.tcl"]
    try:
        proc = subprocess.run(cmd, cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as e:
        raise UtflipError(f"cannot run magic: {e}") from None
    out = work / out_name
    if proc.returncode != 0 or not out.is_file():
        tail = (proc.stderr.strip() or proc.stdout.strip()).splitlines()[-1:] or ["no output"]
        raise UtflipError(f"magic failed extracting {mag.name} (exit {proc.returncode}): {tail[0]}")


def _cell_mag(kit, cell: Cell) -> Path:
    mag = Path(kit.mag_dir) / f"{cell.subckt}.mag"
    if not mag.is_file():
        raise UtflipError(f"cell {cell.name}: layout {mag} not found")
    return mag


def _extract_into(kit, mag: Path, target: Path, extract_options: tuple[str, ...],
                  ext2spice_settings: tuple[str, ...]) -> Path:
    """Run Magic in a scratch folder next to target and move its SPICE output to target."""
    if target.is_file():
        return target
    target.parent.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="magic-", dir=target.parent))
    try:
        _run_magic(kit, mag, work, "extracted.spice", extract_options, ext2spice_settings)
        os.replace(work / "extracted.spice", target)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return target


def extracted_spice(kit, cell: Cell, cache_dir: Path) -> Path:
    """Path of the cell's extracted SPICE, made by Magic on first use and cached by the .mag's sha256."""
    mag = _cell_mag(kit, cell)
    digest = hashlib.sha256(mag.read_bytes()).hexdigest()
    target = Path(cache_dir) / "extract" / cell.name / f"{digest}.spice"
    return _extract_into(kit, mag, target, EXTRACT_OPTIONS, EXT2SPICE_SETTINGS)


def parasitic_spice(kit, cell: Cell, cache_dir: Path) -> Path:
    """Path of the cell's extracted SPICE with parasitic capacitors (cache folder extract_cap/, apart
    from extracted_spice's), keyed by the sha256 of the .mag and of the Magic settings."""
    mag = _cell_mag(kit, cell)
    h = hashlib.sha256(mag.read_bytes())
    h.update("\n".join(PARASITIC_EXTRACT_OPTIONS + PARASITIC_EXT2SPICE_SETTINGS).encode())
    target = Path(cache_dir) / "extract_cap" / cell.name / f"{h.hexdigest()}.spice"
    return _extract_into(kit, mag, target, PARASITIC_EXTRACT_OPTIONS, PARASITIC_EXT2SPICE_SETTINGS)


def _number(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise UtflipError(f"{where}: cannot read value {text!r} (expected a plain number in um)") from None


def _logical_lines(spice: Path) -> list[str]:
    """The file's lines with '+' continuations joined, comments and blank lines dropped."""
    lines: list[str] = []
    for raw in spice.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    return lines


def _parse(spice: Path, cell: Cell) -> list[_Extracted]:
    devices = []
    for line in _logical_lines(spice):
        tok = line.split()
        if tok[0][0].upper() not in "XM":
            continue
        if len(tok) < 6 or tok[0].startswith("."):
            continue
        d, g, s, b, model = tok[1:6]
        p = {k.lower(): v for k, _, v in (t.partition("=") for t in tok[6:])}
        where = f"cell {cell.name}: extracted device {tok[0]}"
        if "nf" in p and _number(p["nf"], where) != 1 or "m" in p and _number(p["m"], where) != 1:
            raise UtflipError(f"{where} has nf/m != 1 (multi-finger devices not supported)")
        missing = [k for k in ("w", "l", "ad", "as", "pd", "ps") if k not in p]
        if missing:
            raise UtflipError(f"{where} lacks {', '.join(missing)} in {spice}")
        v = {k: _number(p[k], where) for k in ("w", "l", "ad", "as", "pd", "ps")}
        devices.append(_Extracted(d, g, s, model, v["w"], v["l"], v["ad"], v["as"], v["pd"], v["ps"], b))
    return devices


def _fits(dev: Device, ex: _Extracted) -> bool:
    return (dev.model == ex.model and dev.gate == ex.gate
            and abs(dev.w_um - ex.w_um) <= _TOL_UM and abs(dev.l_um - ex.l_um) <= _TOL_UM
            and {dev.drain, dev.source} == {ex.drain, ex.source})


def _match(cell: Cell, extracted: list[_Extracted]) -> dict[str, _Extracted]:
    """Per plain-netlist device name, its extracted device (a one-to-one match, else UtflipError)."""
    free = list(range(len(extracted)))
    result: dict[str, _Extracted] = {}
    for dev in cell.devices:
        hit = next((i for i in free if _fits(dev, extracted[i])), None)
        if hit is None:
            raise UtflipError(
                f"cell {cell.name}: device {dev.name} ({dev.model} W={dev.w_um} L={dev.l_um} "
                f"g={dev.gate} d/s={dev.drain}/{dev.source}) has no match in the extracted layout")
        free.remove(hit)
        result[dev.name] = extracted[hit]
    if free:
        extra = extracted[free[0]]
        raise UtflipError(
            f"cell {cell.name}: {len(free)} extracted device(s) match no plain-netlist device, e.g. "
            f"{extra.model} W={extra.w_um} g={extra.gate} d/s={extra.drain}/{extra.source}")
    return result


def _oriented(dev: Device, ex: _Extracted) -> DrainAreas:
    """The extracted areas with AD/PD on the plain netlist's drain net."""
    if ex.drain == dev.drain:
        return DrainAreas(dev.name, ex.ad_um2, ex.as_um2, ex.pd_um, ex.ps_um)
    # drain and source swapped relative to the plain netlist
    return DrainAreas(dev.name, ex.as_um2, ex.ad_um2, ex.ps_um, ex.pd_um)


def _areas(cell: Cell, matched: dict[str, _Extracted]) -> dict[str, DrainAreas]:
    return {dev.name: _oriented(dev, matched[dev.name]) for dev in cell.devices}


def extract_drain_areas(kit, cell: Cell, cache_dir: Path) -> dict[str, DrainAreas]:
    """Per plain-netlist device name: its drain/source diffusion areas (um^2) and perimeters (um).

    Every plain device must match exactly one extracted device and vice versa, else UtflipError
    (devices split into fingers in the layout are reported as unmatched).
    """
    extracted = _parse(extracted_spice(kit, cell, cache_dir), cell)
    return _areas(cell, _match(cell, extracted))


# ---------------------------------------------------------------------------------------------
# Parasitic capacitors

_SPICE_SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def capacitance_f(text: str, where: str = "capacitor") -> float:
    """A capacitor value as ext2spice writes it ('0.12813f' = 0.12813 fF, '0' = 0 F) in F."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    unit = m.group(2).lower() if m else None
    if unit is not None and unit.endswith("f") and unit != "f":
        unit = unit[:-1]  # '1.5pF' style: a scale letter followed by the unit
    if m is None or unit not in _SPICE_SCALE:
        raise UtflipError(f"{where}: cannot read capacitance {text!r} (expected a number with a SPICE "
                          f"scale suffix such as '0.5f')")
    return float(m.group(1)) * _SPICE_SCALE[unit]


def _raw_caps(spice: Path, cell: Cell) -> list[tuple[str, str, float]]:
    """(net, net, F) of every capacitor line of an ext2spice file, names as Magic wrote them."""
    caps = []
    for line in _logical_lines(spice):
        tok = line.split("$", 1)[0].split()  # '$ **FLOATING' is a trailing comment
        if tok[0][0].upper() != "C":
            continue
        where = f"cell {cell.name}: extracted capacitor {tok[0]} in {spice}"
        if len(tok) != 4:
            raise UtflipError(f"{where}: expected 'Cname net net value', got {line!r}")
        caps.append((tok[1], tok[2], capacitance_f(tok[3], where)))
    return caps


def _well_rails(cell: Cell, matched: dict[str, _Extracted]) -> dict[str, str]:
    """Extracted body nets named apart from the plain netlist (e.g. an unlabelled well 'w_n38_261#')
    mapped to the rail the matched plain devices' bodies are tied to; a body net whose devices sit
    on different rails is an error."""
    rails: dict[str, set[str]] = {}
    for dev in cell.devices:
        rails.setdefault(matched[dev.name].body, set()).add(RAIL_OF.get(dev.body, dev.body))
    out = {}
    for body, tied in rails.items():
        if len(tied) != 1:
            raise UtflipError(f"cell {cell.name}: extracted body net {body} holds devices whose plain-netlist "
                              f"bodies are on different rails ({', '.join(sorted(tied))})")
        out[body] = tied.pop()
    return out


def _net_map(cell: Cell, matched: dict[str, _Extracted]) -> dict[str, str]:
    """Extracted net name -> deck net: plain-netlist nets as they are, supply and body pins on their
    rails (VPB on VPWR, VNB on VGND), well nets on the rail of their devices' bodies, Magic's
    substrate on VGND."""
    known = {n: n for n in (*cell.ports, *cell.nets)}
    known.update({n: RAIL_OF[n] for n in RAIL_OF})
    for body, rail in _well_rails(cell, matched).items():
        known.setdefault(body, rail)
    for sub in SUBSTRATE_NAMES:
        known.setdefault(sub, "VGND")
    return {k: RAIL_OF.get(v, v) for k, v in known.items()}


def _deck_caps(cell: Cell, raw: list[tuple[str, str, float]], net_map: dict[str, str],
               spice: Path) -> tuple[ParasiticCap, ...]:
    """Map and merge the capacitors; drop 0 F, same-net and rail-to-rail ones (no effect on a deck
    whose rails are ideal sources)."""
    rails = set(RAIL_OF.values())
    merged: dict[tuple[str, str], float] = {}
    for a, b, f in sorted(raw):  # Magic's order varies from run to run; the sums should not
        for n in (a, b):
            if n not in net_map:
                raise UtflipError(f"cell {cell.name}: extracted capacitor on net {n!r}, which is neither a "
                                  f"net of the plain netlist nor a supply, well or substrate net ({spice})")
        na, nb = sorted((net_map[a], net_map[b]))
        if f == 0 or na == nb or (na in rails and nb in rails):
            continue
        merged[(na, nb)] = merged.get((na, nb), 0.0) + f
    return tuple(ParasiticCap(a, b, f) for (a, b), f in sorted(merged.items()))


def extract_layout(kit, cell: Cell, cache_dir: Path) -> LayoutParasitics:
    """The cell's extracted layout for a deck: per plain-netlist device its AD/AS (um^2) and PD/PS (um),
    and the parasitic capacitors (F) on plain-netlist nets and the rails (see LayoutParasitics).

    From one Magic run with capacitance (parasitic_spice); its devices must match the plain netlist
    one to one as in extract_drain_areas, and a capacitor on a net found in neither netlist (nor a
    supply, well or substrate net) is a UtflipError."""
    spice = parasitic_spice(kit, cell, cache_dir)
    matched = _match(cell, _parse(spice, cell))
    caps = _deck_caps(cell, _raw_caps(spice, cell), _net_map(cell, matched), spice)
    return LayoutParasitics(cell.name, _areas(cell, matched), caps, spice)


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

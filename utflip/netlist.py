"""Reading one cell's subcircuit from the kit's sky130_fd_sc_hd SPICE library into typed dataclasses."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import UtflipError

SUPPLY_NETS = ("VPWR", "VGND", "VPB", "VNB")


@dataclass(frozen=True)
class Device:
    """One MOSFET of a cell: terminals, model and geometry (um, um^2, um)."""

    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w_um: float
    l_um: float
    ad_um2: float | None = None
    as_um2: float | None = None
    pd_um: float | None = None
    ps_um: float | None = None

    @property
    def kind(self) -> str:
        """'nfet' or 'pfet'."""
        return "pfet" if "pfet" in self.model else "nfet"

    def channel_nets(self) -> tuple[str, str]:
        return (self.drain, self.source)


@dataclass(frozen=True)
class Cell:
    """A cell subcircuit: name (short, e.g. 'dfxtp_1'), ports in order, devices."""

    name: str
    subckt: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...] = field(default_factory=tuple)

    @property
    def signal_ports(self) -> tuple[str, ...]:
        return tuple(p for p in self.ports if p not in SUPPLY_NETS)

    @property
    def nets(self) -> tuple[str, ...]:
        seen: dict[str, None] = {}
        for d in self.devices:
            for n in (d.drain, d.gate, d.source):
                seen.setdefault(n, None)
        return tuple(seen)

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise UtflipError(f"cell {self.name}: no device {name}")


def _value_um(text: str) -> float:
    """A kit geometry value such as '420000u' or '1e+06u' (written for scale=1e-6) in um."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise UtflipError(f"cannot read geometry value {text!r}")
    mult = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}.get(m.group(2).lower())
    if mult is None:
        raise UtflipError(f"unknown unit in geometry value {text!r}")
    # with scale=1e-6 a length of 420000u is 0.42 scaled units = 0.42 um; areas scale by scale^2 (um^2)
    return float(m.group(1)) * mult


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            out.append(line)
    return out


def subckt_names(spice_path: Path) -> list[str]:
    """All subcircuit names in a SPICE library."""
    names = []
    with open(spice_path) as f:
        for line in f:
            if line[:8].lower() == ".subckt ":
                names.append(line.split()[1])
    return names


def read_cell(spice_path: Path, cell: str, library: str = "sky130_fd_sc_hd") -> Cell:
    """Parse cell (short name like 'dfxtp_1' or full subckt name) from a SPICE library file."""
    subckt = cell if cell.startswith(library + "__") else f"{library}__{cell}"
    short = subckt.split("__", 1)[1]
    text = Path(spice_path).read_text()
    lines = _logical_lines(text)
    start = None
    for i, line in enumerate(lines):
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1] == subckt:
            start = i
            break
    if start is None:
        raise UtflipError(f"unknown cell {cell!r}: no subcircuit {subckt} in {spice_path}")
    ports = tuple(lines[start].split()[2:])
    devices = []
    for line in lines[start + 1:]:
        tok = line.split()
        if tok[0].lower() == ".ends":
            break
        if tok[0][0].upper() not in "XM":
            raise UtflipError(f"cell {short}: unexpected element {tok[0]}")
        name, d, g, s, b, model = tok[:6]
        params = {}
        for p in tok[6:]:
            k, _, v = p.partition("=")
            params[k.lower()] = v
        geo = {k: _value_um(params[k]) for k in ("w", "l") if k in params}
        extra = {}
        for k in ("ad", "as", "pd", "ps"):
            if k in params:
                extra[k] = _value_um(params[k])
        devices.append(Device(name, d, g, s, b, model, geo["w"], geo["l"],
                              extra.get("ad"), extra.get("as"), extra.get("pd"), extra.get("ps")))
    return Cell(short, subckt, ports, tuple(devices))

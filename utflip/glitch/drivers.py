"""The cells that drive the registers (issue 12 item 1).

A design is synthesised onto sky130_fd_sc_hd by Yosys (utflip/flow/synth_aon.ys, the kit's
tt_025C_1v80 Liberty read where it lies, for mapping only), or a mapped netlist is given. In the
mapped netlist every instance of the seven register kinds (utflip/data/pin_roles.json) has pins
by role; each pin whose role is data, enable, reset, scan_enable or gate (not the clock) is
followed to what drives its net: the output pin of a cell instance (its direction read from the
kit's Liberty), an input port, or nothing (a constant or an undriven net). The result counts, per
driving cell, how many such register pins it drives and by role; the combinational drivers of
the project's own design (tests/cases/aon_timer.v) are the default driver set of the glitch
tables.
"""

from __future__ import annotations

import json
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import UtflipError
from ..kit import LIBRARY, Kit
from ..liberty.flow import MappedNetlist, _workdir, read_mapped, run_yosys
from ..liberty.reader import Liberty
from ..roles import known_cells, pin_role_map
from .. import spec

DRIVEN_ROLES = ("data", "enable", "reset", "scan_enable", "gate")
PORT = "input port"
UNDRIVEN = "constant or undriven"
PROJECT_DESIGN = Path(__file__).resolve().parents[2] / "tests" / "cases" / "aon_timer.v"


def kit_liberty_path(kit: Kit) -> Path:
    return kit.root / "libs.ref" / LIBRARY / "lib" / spec.LIBERTY_KIT_LIBRARY


def synthesise(design: Path, kit: Kit, work: Path) -> Path:
    """The design mapped onto sky130_fd_sc_hd (synth_aon.ys in work): mapped.v's path."""
    if not Path(design).is_file():
        raise UtflipError(f"design {design} not found")
    w = _workdir(work, {"design.v": Path(design), "kit.lib": kit_liberty_path(kit)})
    for stale in ("mapped.v", "stat.json"):
        (w / stale).unlink(missing_ok=True)
    rc, log = run_yosys("synth_aon.ys", w)
    if rc != 0 or not (w / "mapped.v").is_file():
        raise UtflipError(f"yosys synth_aon.ys failed (exit {rc}): {' | '.join(log.strip().splitlines()[-3:])}")
    stat = json.loads((w / "stat.json").read_text())
    if len(stat.get("modules", {})) != 1:
        raise UtflipError(f"synth_aon.ys: expected one mapped module, got {sorted(stat.get('modules', {}))}")
    return w / "mapped.v"


@dataclass(frozen=True)
class DriverCount:
    """A driving cell (short name, or PORT / UNDRIVEN), whether it is a register, the register
    pins it drives and how many of each role."""

    driver: str
    register: bool
    pins: int
    roles: dict[str, int] = field(default_factory=dict)
    loads: dict[str, int] = field(default_factory=dict)   # 'register.pin' -> how many it drives

    @property
    def main_load(self) -> tuple[str, str]:
        """(register kind, pin) it drives most often (the first in name order on a tie)."""
        reg_pin = min(self.loads, key=lambda k: (-self.loads[k], k))
        reg, pin = reg_pin.split(".")
        return reg, pin

    def line(self) -> str:
        kind = "register" if self.register else ("-" if self.driver in (PORT, UNDRIVEN) else "combinational")
        roles = ",".join(f"{r}:{n}" for r, n in sorted(self.roles.items()))
        return f"driver={self.driver.replace(' ', '_')} kind={kind} pins={self.pins} roles={roles}"


def _short(full: str) -> str:
    return full[len(LIBRARY) + 2:] if full.startswith(LIBRARY + "__") else full


def output_pins(lib: Liberty, cells: set[str]) -> dict[str, set[str]]:
    """Full cell name -> its output pins, from the kit's Liberty (a cell it lacks is an error)."""
    out = {}
    for full in sorted(cells):
        g = lib.cell(full)
        out[full] = {p.args[0] for p in g.subgroups("pin") if p.attr("direction") == "output"}
    return out


def register_drivers(nl: MappedNetlist, kit: Kit) -> list[DriverCount]:
    """Per driver of the registers' non-clock pins (module doc), most pins first."""
    regs = set(known_cells())
    outs = output_pins(Liberty(kit_liberty_path(kit)), {i.cell for i in nl.instances})
    driver_of = {}
    for inst in nl.instances:
        for pin in outs[inst.cell]:
            if pin in inst.pins:
                driver_of[nl.net(inst.pins[pin])] = _short(inst.cell)
    for port in nl.inputs:
        driver_of.setdefault(nl.net(port), PORT)
    counts: dict[str, Counter] = {}
    loads: dict[str, Counter] = {}
    for inst in nl.instances:
        short = _short(inst.cell)
        if short not in regs:
            continue
        for pin, role in pin_role_map(short).items():
            if role in DRIVEN_ROLES and pin in inst.pins:
                d = driver_of.get(nl.net(inst.pins[pin]), UNDRIVEN)
                counts.setdefault(d, Counter())[role] += 1
                loads.setdefault(d, Counter())[f"{short}.{pin}"] += 1
    res = [DriverCount(d, d in regs, sum(c.values()), dict(c), dict(loads[d])) for d, c in counts.items()]
    return sorted(res, key=lambda r: (-r.pins, r.driver))


def combinational_drivers(counts: list[DriverCount]) -> list[str]:
    """The driver cells that are neither registers nor ports (the glitch tables' cells)."""
    return [c.driver for c in counts if not c.register and c.driver not in (PORT, UNDRIVEN)]


def drivers_of(netlist: Path | None, kit: Kit, work: Path, synth: bool) -> list[DriverCount]:
    """The drivers of a mapped netlist, or of a design synthesised first (the project's by default)."""
    if netlist is None or synth:
        netlist = synthesise(Path(netlist) if netlist else PROJECT_DESIGN, kit, work)
    try:
        nl = read_mapped(Path(netlist))
    except UtflipError as e:
        raise UtflipError(f"{e} (not a mapped netlist: give --synth to synthesise a design first)") from None
    return register_drivers(nl, kit)

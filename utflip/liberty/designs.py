"""Which design `utflip libcheck` maps onto a library, decided from the library's cells alone (read
back from the file, never its name or its netlist): a library holding a flip-flop (a cell with an
`ff` group) gets the project's register spine, tests/cases/liberty_spine.v, and the STA path check
(its longest reg-to-reg arrival against ngspice); a library holding none gets the combinational
tests/cases/liberty_comb.v, and the path check is not run, since no design mapped onto such a
library holds a register, so it has no register-to-register path. A design given with --design
replaces the chosen file; the path check still follows the library's flip-flops.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .model import Library

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
SPINE_DESIGN = CASES / "liberty_spine.v"
COMB_DESIGN = CASES / "liberty_comb.v"
NO_PATH_REASON = ("the library holds no flip-flop (no cell with an ff group), so no design mapped onto it "
                  "has a register-to-register path")


@dataclass(frozen=True)
class DesignChoice:
    """The design to map, the library's flip-flops (cell names) and whether the design was given."""

    design: Path
    flops: tuple[str, ...]
    given: bool = False

    @property
    def path_check(self) -> bool:
        """STA's reg-to-reg arrival against ngspice applies: the library holds a flip-flop."""
        return bool(self.flops)

    @property
    def why(self) -> str:
        """Why this design, as the mapping line says it."""
        if self.given:
            return "given with --design"
        return f"flip-flop {', '.join(self.flops)} in the library" if self.flops else "no flip-flop in the library"


def flip_flops(lib: Library) -> tuple[str, ...]:
    """The library's cells with an ff group, in file order."""
    return tuple(c.name for c in lib.cells if c.ff is not None)


def choose_design(lib: Library, given: Path | None = None) -> DesignChoice:
    """The design libcheck maps onto lib: given, else the spine with a flip-flop, the combinational
    design without one."""
    flops = flip_flops(lib)
    if given is not None:
        return DesignChoice(Path(given), flops, True)
    return DesignChoice(SPINE_DESIGN if flops else COMB_DESIGN, flops)

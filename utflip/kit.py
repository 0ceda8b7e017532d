"""Locating the process kit (sky130A under $PDK_ROOT) and hashing the model files a deck reads."""

from __future__ import annotations

import hashlib
import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .errors import UtflipError

LIBRARY = "sky130_fd_sc_hd"
PDK_NAME = "sky130A"


@dataclass(frozen=True)
class Kit:
    """Paths into the sky130A kit, read where it lies."""

    root: Path  # $PDK_ROOT/sky130A

    @property
    def cell_spice(self) -> Path:
        return self.root / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"

    @property
    def model_lib(self) -> Path:
        """The combined model library (loads several times faster than libs.tech/ngspice's)."""
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def mag_dir(self) -> Path:
        return self.root / "libs.ref" / LIBRARY / "mag"

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / "sky130A.magicrc"

    def process_corners(self) -> list[str]:
        """The process corners (the .lib section names) of the combined model library."""
        return _lib_sections(self.model_lib)

    def check_corner(self, corner: str) -> str:
        """corner, or a one-line error listing the kit's corners when the library has no such section."""
        names = self.process_corners()
        if corner not in names:
            raise UtflipError(f"process corner {corner!r} is not a section of {self.model_lib.name}: "
                              f"use one of {', '.join(names)}")
        return corner


def find_kit(environ: dict[str, str] | None = None) -> Kit:
    """Return the sky130A kit found through $PDK_ROOT, or raise a one-line error naming the variable."""
    env = os.environ if environ is None else environ
    root = env.get("PDK_ROOT")
    if not root:
        raise UtflipError("$PDK_ROOT is not set: point it at the folder holding sky130A")
    kit = Kit(Path(root) / PDK_NAME)
    for needed in (kit.cell_spice, kit.model_lib):
        if not needed.is_file():
            raise UtflipError(f"$PDK_ROOT={root}: {needed} not found (is sky130A installed there?)")
    return kit


@lru_cache(maxsize=8)
def _lib_sections(model_lib: Path) -> list[str]:
    out = []
    for line in model_lib.read_text(errors="replace").splitlines():
        f = line.split()
        if len(f) == 2 and f[0].lower() == ".lib":
            out.append(f[1])
    return out


@lru_cache(maxsize=8)
def models_digest(model_lib: Path) -> str:
    """sha256 over the names and contents of every model file the combined library can include."""
    h = hashlib.sha256()
    for p in sorted(q for q in model_lib.parent.rglob("*") if q.is_file()):
        h.update(str(p.relative_to(model_lib.parent)).encode())
        h.update(hashlib.sha256(p.read_bytes()).digest())
    return h.hexdigest()

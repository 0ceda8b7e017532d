"""Choosing the simulation engine by name: 'ngspice' (the reference) or 'solver' (our own)."""

from __future__ import annotations

from pathlib import Path

from .errors import UtflipError
from .kit import Kit

AVAILABLE = ("ngspice", "solver")


def make_engine(name: str, kit: Kit, cache_path: Path):
    """An engine with run(model, plan) -> RunResult; tables label its rows with this name."""
    if name == "ngspice":
        from .runner import Engine
        return Engine(kit, cache_path)
    if name == "solver":
        from .solver_engine import SolverEngine
        return SolverEngine(kit, cache_path)
    raise UtflipError(f"engine {name!r} is not available in this release: use one of {', '.join(AVAILABLE)}")

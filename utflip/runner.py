"""Running a plan's deck in ngspice through the deck-keyed cache.

One Engine per worker process: it owns the process's ngspice Session (models loaded once per cell
and corner) and a connection to the cache. An Engine simulates the kit's plain netlist, or with a
layout (utflip.extract.extract_layout of the cell it runs) the extracted layout; the cache key
hashes the deck text, so the two never share cached runs.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import TYPE_CHECKING

from .cache import RunCache, deck_key
from .decks import Deck, render_strike
from .kit import Kit, models_digest
from .measure import MEASURE_VERSION, measure
from .model import Plan, RunResult
from .netlist import Cell
from .ngspice import Session, ngspice_version, process_session
from .roles import PinRoles
from .storage import Latch

if TYPE_CHECKING:  # extract -> decks; kept off the import path of plain runs
    from .extract import LayoutParasitics

SESSION_SETUP = (  # every ngspice session: HSPICE-compatible parsing, one BSIM4 thread
    "set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")


@dataclass
class CellModel:
    """A cell with its pin roles and latches: everything a deck is rendered from."""

    cell: Cell
    roles: PinRoles
    latches: list[Latch]


@dataclass
class Engine:
    """Runs plans of one process; counts simulated and cached transients.

    layout: None for the kit's plain netlist, else the extracted layout of the one cell this engine
    runs (its decks then carry the device areas and parasitic capacitors, decks.render_strike)."""

    kit: Kit
    cache_path: Path
    simulated: int = 0
    cached: int = 0
    layout: LayoutParasitics | None = None
    _session: Session | None = field(default=None, repr=False)
    _cache: RunCache | None = field(default=None, repr=False)

    @property
    def netlist(self) -> str:
        """'plain' or 'extracted': the netlist this engine's decks simulate."""
        return "plain" if self.layout is None else "extracted"

    def deck(self, model: CellModel, plan: Plan) -> Deck:
        return render_strike(self.kit, model.cell, model.roles, model.latches, plan, layout=self.layout)

    def key(self, deck: Deck) -> str:
        return deck_key(deck.text, ngspice_version(), models_digest(self.kit.model_lib), MEASURE_VERSION)

    def run(self, model: CellModel, plan: Plan) -> RunResult:
        """Measurements of the plan's transient, from the cache or from ngspice (then cached).

        Raises NgspiceRunError when ngspice aborts or ends early (never cached).
        """
        if self._cache is None:
            self._cache = RunCache(self.cache_path)
        deck = self.deck(model, plan)
        key = self.key(deck)
        hit = self._cache.get(key)
        if hit is not None:
            self.cached += 1
            return hit
        if self._session is None:
            self._session = process_session()
            for c in SESSION_SETUP:
                self._session.command(c)
        self._session.load("\n".join(deck.circuit_lines), list(deck.circuit_lines))
        tr = self._session.transient(list(deck.control_lines), plan.t_stop_s,
                                     [v.lower() for v in deck.vectors])
        result = measure(plan, tr.time_s, tr.v)
        self.simulated += 1
        self._cache.put(key, result)
        return result

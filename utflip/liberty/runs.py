"""Running Liberty characterisation decks in ngspice through the run cache.

A LibRunner belongs to one process (one libngspice session; circuits reloaded only when the
circuit part of the deck changes) and keeps a connection to the run cache. What is cached is the
reduction of a run (a dict of named numbers, from a Reducer), keyed by the full deck text, the
ngspice version, the model files' digest and the reducer's name and version: a changed deck or a
changed measurement is never read from an old entry. Failed runs raise NgspiceRunError and are
never cached.
"""

from __future__ import annotations

from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..cache import RunCache, deck_key
from ..decks import Deck
from ..kit import Kit, models_digest
from ..ngspice import Session, ngspice_version, process_session
from ..runner import SESSION_SETUP


@dataclass(frozen=True)
class Reducer:
    """A measurement of a run: name and version (part of the cache key) and the function from the
    run's time (s) and vectors (by lower-case name) to named numbers (SI units). For an 'op' run
    the function gets time None and the vectors' DC values as one-element arrays."""

    name: str
    version: str
    fn: Callable[[np.ndarray | None, dict[str, np.ndarray]], dict[str, float]]


@dataclass
class LibRunner:
    """Runs decks of one process; counts simulated and cached runs."""

    kit: Kit
    cache_path: Path
    simulated: int = 0
    cached: int = 0
    _session: Session | None = field(default=None, repr=False)
    _cache: RunCache | None = field(default=None, repr=False)
    _digest: str | None = field(default=None, repr=False)

    def key(self, deck: Deck, reducer: Reducer) -> str:
        if self._digest is None:
            self._digest = models_digest(self.kit.model_lib)
        return deck_key(deck.text, ngspice_version(), self._digest, f"liberty:{reducer.name}:{reducer.version}")

    def _get(self, deck: Deck, reducer: Reducer) -> tuple[str, dict | None]:
        if self._cache is None:
            self._cache = RunCache(self.cache_path)
        key = self.key(deck, reducer)
        return key, self._cache.get_json(key)

    def _loaded(self, deck: Deck) -> Session:
        if self._session is None:
            self._session = process_session()
            for c in SESSION_SETUP:
                self._session.command(c)
        self._session.load("\n".join(deck.circuit_lines), list(deck.circuit_lines))
        return self._session

    def transient(self, deck: Deck, t_stop_s: float, reducer: Reducer) -> dict[str, float]:
        """The reducer's numbers of the deck's transient (its control part ends with one 'tran'
        up to t_stop_s, s), from the cache or from ngspice (then cached)."""
        key, hit = self._get(deck, reducer)
        if hit is not None:
            self.cached += 1
            return hit
        tr = self._loaded(deck).transient(list(deck.control_lines), t_stop_s, [v.lower() for v in deck.vectors])
        out = {k: float(v) for k, v in reducer.fn(tr.time_s, tr.v).items()}
        self.simulated += 1
        self._cache.put_json(key, out)
        return out

    def op(self, deck: Deck, reducer: Reducer) -> dict[str, float]:
        """The reducer's numbers of the deck's DC operating point (its control part ends with 'op')."""
        key, hit = self._get(deck, reducer)
        if hit is not None:
            self.cached += 1
            return hit
        got = self._loaded(deck).op(list(deck.control_lines), [v.lower() for v in deck.vectors])
        out = {k: float(v) for k, v in reducer.fn(None, {n: np.array([x]) for n, x in got.items()}).items()}
        self.simulated += 1
        self._cache.put_json(key, out)
        return out

"""The run cache: an SQLite file mapping a deck's key to the measurements of its run.

key = sha256(full rendered deck text + ngspice version + digest of the model files + measurement
version). Only completed runs are stored, each as soon as it finishes, so a killed run restarted
loses nothing already simulated; failed runs are never stored.
"""

from __future__ import annotations

import hashlib
import json
import os
import sqlite3
from dataclasses import asdict
from pathlib import Path

from .errors import UtflipError
from .model import RunResult, Trace

SCHEMA = "utflip-run-cache"
SCHEMA_VERSION = "1"


def default_cache_path() -> Path:
    base = os.environ.get("XDG_CACHE_HOME") or os.path.join(os.path.expanduser("~"), ".cache")
    return Path(base) / "utflip" / "runs.sqlite"


def deck_key(deck_text: str, ngspice_version: str, models_digest: str, measure_version: str) -> str:
    h = hashlib.sha256()
    for part in (deck_text, ngspice_version, models_digest, measure_version):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


class RunCache:
    """Deck-keyed store of run measurements; safe for several worker processes at once."""

    def __init__(self, path: Path) -> None:
        self.path = Path(path)
        try:
            self.path.parent.mkdir(parents=True, exist_ok=True)
        except OSError as e:
            raise UtflipError(f"cache folder {self.path.parent} cannot be created: {e.strerror}") from None
        if not os.access(self.path.parent, os.W_OK):
            raise UtflipError(f"cache folder {self.path.parent} is not writable (use --cache to move it)")
        if self.path.exists() and not os.access(self.path, os.W_OK):
            raise UtflipError(f"cache file {self.path} is not writable (use --cache to move it)")
        try:
            self._db = sqlite3.connect(self.path, timeout=60)
            # rollback journal: WAL mode came out "malformed" under 8 concurrent writers on this host
            self._db.execute("PRAGMA journal_mode=DELETE")
            # one writer at a time from here: workers opening a fresh file together create it once
            self._db.execute("BEGIN IMMEDIATE")
            try:
                tables = {r[0] for r in self._db.execute("SELECT name FROM sqlite_master WHERE type='table'")}
                if not tables:
                    self._db.execute("CREATE TABLE meta (k TEXT PRIMARY KEY, v TEXT)")
                    self._db.execute("CREATE TABLE runs (key TEXT PRIMARY KEY, result TEXT NOT NULL)")
                    self._db.execute("INSERT INTO meta VALUES ('schema', ?), ('version', ?)",
                                     (SCHEMA, SCHEMA_VERSION))
                    tables = {"meta", "runs"}
                meta = dict(self._db.execute("SELECT k, v FROM meta")) if "meta" in tables else {}
            finally:
                self._db.commit()
            if meta.get("schema") != SCHEMA:
                raise UtflipError(f"{self.path} is not a Utflip run cache (use --cache to choose another file)")
            if meta.get("version") != SCHEMA_VERSION:
                raise UtflipError(f"{self.path} is a Utflip cache of version {meta.get('version')}, "
                                  f"this Utflip needs {SCHEMA_VERSION}: move or delete it")
        except sqlite3.DatabaseError as e:
            raise UtflipError(f"cache {self.path} is corrupt or not SQLite ({e}): move or delete it") from None

    def get(self, key: str) -> RunResult | None:
        try:
            row = self._db.execute("SELECT result FROM runs WHERE key=?", (key,)).fetchone()
        except sqlite3.DatabaseError as e:
            raise UtflipError(f"cache {self.path} is corrupt ({e}): move or delete it") from None
        if row is None:
            return None
        d = json.loads(row[0])
        return RunResult({k: Trace(**v) for k, v in d["traces"].items()}, d["points"])

    def put(self, key: str, result: RunResult) -> None:
        blob = json.dumps({"traces": {k: asdict(v) for k, v in result.traces.items()},
                           "points": result.points})
        try:
            with self._db:
                self._db.execute("INSERT OR REPLACE INTO runs VALUES (?, ?)", (key, blob))
        except sqlite3.OperationalError as e:
            raise UtflipError(f"cannot write cache {self.path}: {e}") from None

    def get_json(self, key: str) -> dict | None:
        """A stored dict of named numbers (Liberty measurements), None if absent. Its keys hash a
        deck text and a measurement name of their own, so they never meet a RunResult's."""
        try:
            row = self._db.execute("SELECT result FROM runs WHERE key=?", (key,)).fetchone()
        except sqlite3.DatabaseError as e:
            raise UtflipError(f"cache {self.path} is corrupt ({e}): move or delete it") from None
        return None if row is None else json.loads(row[0])["values"]

    def put_json(self, key: str, values: dict) -> None:
        try:
            with self._db:
                self._db.execute("INSERT OR REPLACE INTO runs VALUES (?, ?)", (key, json.dumps({"values": values})))
        except sqlite3.OperationalError as e:
            raise UtflipError(f"cannot write cache {self.path}: {e}") from None

    def __len__(self) -> int:
        return self._db.execute("SELECT COUNT(*) FROM runs").fetchone()[0]

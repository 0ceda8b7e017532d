"""The deck-keyed run cache: keys, round trip, concurrency, corrupt and foreign files."""

import sqlite3
from concurrent.futures import ProcessPoolExecutor

import pytest

from utflip.cache import RunCache, deck_key
from utflip.errors import UtflipError
from utflip.model import RunResult, Trace


def _result(x: float) -> RunResult:
    return RunResult({"q": Trace(x, 1.0, 0.0, 1.0, 2e-9, 3.0, 4.0)}, 123)


def test_key_depends_on_every_part():
    base = deck_key("deck", "ngspice-45", "models", "1")
    assert len({base, deck_key("deck ", "ngspice-45", "models", "1"),
                deck_key("deck", "ngspice-44", "models", "1"),
                deck_key("deck", "ngspice-45", "models2", "1"),
                deck_key("deck", "ngspice-45", "models", "2")}) == 5


def test_round_trip_and_persistence(tmp_path):
    path = tmp_path / "c.sqlite"
    RunCache(path).put("k", _result(0.5))
    again = RunCache(path)
    assert again.get("k") == _result(0.5)
    assert again.get("other") is None
    assert len(again) == 1


def _writer(args):
    path, i = args
    c = RunCache(path)
    for k in range(50):
        c.put(f"{i}-{k}", _result(k))
        assert c.get(f"{i}-{k}") == _result(k)
    return i


def test_concurrent_writers(tmp_path):
    path = tmp_path / "c.sqlite"
    RunCache(path)
    with ProcessPoolExecutor(4) as pool:
        list(pool.map(_writer, [(path, i) for i in range(8)]))
    c = RunCache(path)
    assert len(c) == 400
    assert sqlite3.connect(path).execute("PRAGMA integrity_check").fetchone()[0] == "ok"


def test_foreign_and_corrupt(tmp_path):
    foreign = tmp_path / "f.sqlite"
    sqlite3.connect(foreign).execute("CREATE TABLE x (y)")
    with pytest.raises(UtflipError, match="not a Utflip run cache"):
        RunCache(foreign)
    bad = tmp_path / "b.sqlite"
    bad.write_bytes(b"\x00garbage" * 500)
    with pytest.raises(UtflipError, match="corrupt"):
        RunCache(bad)

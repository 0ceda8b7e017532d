"""tests/shards.py, the README's test command: every test file runs in exactly one shard, the
shares are balanced by the duration table, and the table names only files that exist."""

from __future__ import annotations

import importlib.util
from pathlib import Path

HERE = Path(__file__).resolve().parent


def _shards():
    spec = importlib.util.spec_from_file_location("shards", HERE / "shards.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_every_file_in_exactly_one_shard():
    s = _shards()
    files = s.test_files()
    assert "test_shards.py" in files and "conftest.py" not in files and "shards.py" not in files
    for n in (1, 2, 3):
        got = s.share(files, n)
        assert sorted(f for sh in got for f in sh) == files and len(got) == min(n, len(files))


def test_shares_balanced_longest_first():
    """Durations 5, 4, 3, 3 (s) in two shards: 5 and 4 open them, 3 goes to the 4 (least so far),
    the last 3 to the 5: 8 and 7; in the other order of the table the same split."""
    s = _shards()
    table = {"a.py": 5.0, "b.py": 4.0, "c.py": 3.0, "d.py": 3.0}
    s.DURATIONS_S = table
    assert s.share(["a.py", "b.py", "c.py", "d.py"], 2) == [["a.py", "d.py"], ["b.py", "c.py"]]
    s.DURATIONS_S = dict(reversed(list(table.items())))
    assert s.share(["d.py", "c.py", "b.py", "a.py"], 2) == [["a.py", "d.py"], ["b.py", "c.py"]]
    # a file not in the table counts as DEFAULT_S
    s.DURATIONS_S = {"a.py": 100.0}
    assert s.share(["a.py", "x.py", "y.py"], 2) == [["a.py"], ["x.py", "y.py"]]


def test_duration_table_names_existing_files():
    s = _shards()
    assert set(s.DURATIONS_S) <= set(s.test_files())

"""UNMET.md, the one list of what is not met or not built: its rows are complete, and no release
(a version without .dev) is cut while it holds one."""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).parents[1]
COLUMNS = ["id", "issue", "what", "target", "measured", "command", "measured at"]


def unmet_rows(text: str) -> list[list[str]]:
    """The table's rows as cells (header and rule left out); '\\|' inside a cell stays in it."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("|") or set(line) <= set("|- "):
            continue
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line)[1:-1]]
        if cells == COLUMNS:
            continue
        rows.append(cells)
    return rows


def version() -> str:
    return tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["version"]


def test_rows_are_complete():
    text = (ROOT / "UNMET.md").read_text()
    assert f"| {' | '.join(COLUMNS)} |" in text
    rows = unmet_rows(text)
    ids = [r[0] for r in rows]
    assert len(ids) == len(set(ids)), "duplicate ids"
    for r in rows:
        assert len(r) == len(COLUMNS), r
        assert all(r[:6]), r  # every row says what, target, measured value and command
        assert r[4] == "not built" or r[4].startswith("not built") or r[6] != "-", \
            f"{r[0]}: a measured value needs the commit of its measurement"


def version_allowed(v: str, rows: list) -> bool:
    """A release (no .dev part) only with an empty list."""
    return ".dev" in v or not rows


def test_no_release_while_unmet_rows():
    rows = unmet_rows((ROOT / "UNMET.md").read_text())
    assert version_allowed(version(), rows), f"version {version()} is a release while UNMET.md holds {len(rows)} rows"


def test_release_check_can_fail():
    """The rule itself, on made-up values: a release version with a row fails, a .dev passes."""
    row = "| U1 | 3 | x | y | z | `c` | abc1234 |\n"
    head = "| " + " | ".join(COLUMNS) + " |\n|---|---|---|---|---|---|---|\n"
    assert len(unmet_rows(head + row)) == 1
    assert len(unmet_rows(head)) == 0
    assert not version_allowed("0.2.0", unmet_rows(head + row))
    assert version_allowed("0.2.0.dev0", unmet_rows(head + row))
    assert version_allowed("0.2.0", unmet_rows(head))
    assert unmet_rows(head + "| U2 | 10 | a \\| b | t | m | `c` | - |\n")[0][2] == "a \\| b"

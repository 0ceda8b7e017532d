"""Shared fixtures: the kit, one in-process ngspice engine, and a run cache for the test session."""

import os
import subprocess
import tempfile
from pathlib import Path

import pytest

from utflip.kit import find_kit
from utflip.runner import Engine


@pytest.fixture(scope="session")
def kit():
    return find_kit()


@pytest.fixture(scope="session")
def cache_path(tmp_path_factory) -> Path:
    """UTFLIP_TEST_CACHE lets CI share runs between the tests and its sample; else a fresh file."""
    env = os.environ.get("UTFLIP_TEST_CACHE")
    return Path(env) if env else tmp_path_factory.mktemp("cache") / "runs.sqlite"


@pytest.fixture(scope="session")
def engine(kit, cache_path) -> Engine:
    return Engine(kit, cache_path)


@pytest.fixture(scope="session")
def kit_device_lines(kit):
    """cell -> its device lines read straight from the kit's netlist text (not utflip.netlist): bodies
    VPB on VPWR and VNB on VGND, the kit's W and L ('420000u' under .option scale=1e-6) in um."""
    def lines(cell: str) -> list[str]:
        text = kit.cell_spice.read_text().split(f".subckt sky130_fd_sc_hd__{cell} ")[1].split("\n.ends")[0]
        um = lambda p: f"{float(p.split('=')[1].rstrip('u')) * 1e-6:g}"
        return [f"{n} {d} {g} {s} {dict(VPB='VPWR', VNB='VGND')[b]} {m} w={um(w)} l={um(l)}"
                for n, d, g, s, b, m, w, l in (ln.split() for ln in text.splitlines()[1:])]
    return lines


def ngspice_batch(deck: str) -> str:
    """stdout of `ngspice -b` on deck's text (a reference run independent of the project's runner)."""
    with tempfile.TemporaryDirectory() as tmp:
        p = Path(tmp) / "op.sp"
        p.write_text(deck)
        return subprocess.run(["ngspice", "-b", str(p)], capture_output=True, text=True, timeout=300).stdout

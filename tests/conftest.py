"""Shared fixtures: the kit, one in-process ngspice engine, and a run cache for the test session."""

import os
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

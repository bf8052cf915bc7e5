"""Shared fixtures: the cells are built once per session from source into a temporary folder."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from kisym import cells as C


def pytest_generate_tests(metafunc):
    # one test per library cell, so a new cell is signed off without new test code
    if "cell" in metafunc.fixturenames:
        metafunc.parametrize("cell", C.names())


@pytest.fixture(scope="session")
def gds_dir(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("gds")
    subprocess.run([sys.executable, "-m", "kisym", "gds", "-o", str(out)], check=True)
    return out


@pytest.fixture
def run_dir(tmp_path) -> Path:
    return tmp_path

"""The one spec file (spec.yaml): corners, SDC values, derates, limits, tolerances."""
from __future__ import annotations

import functools
from pathlib import Path

import yaml

from kisym import ROOT

SPEC_FILE = ROOT / "spec.yaml"


@functools.lru_cache(maxsize=None)
def load(path: str | Path = SPEC_FILE) -> dict:
    with open(path) as f:
        return yaml.safe_load(f)


def corners(path: str | Path = SPEC_FILE) -> dict:
    return load(path)["corners"]


def library(path: str | Path = SPEC_FILE) -> str:
    return load(path)["library"]

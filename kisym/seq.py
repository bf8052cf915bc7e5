"""Sequential arcs (flops) on the bench (kisym.bench)."""
from __future__ import annotations

from kisym.bench import Bench, CellResult, CharError


def characterize(b: Bench, k: int) -> CellResult:
    raise CharError(f"{b.defs[k].name}: sequential characterization is not written yet")


def figure(b: Bench, k: int, slew=None, load=None) -> dict:
    raise CharError(f"{b.defs[k].name}: sequential characterization is not written yet")

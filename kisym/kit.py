"""Where the process kit is, and a clear `nokit` when it is not the one kisym knows."""
from __future__ import annotations

import os
from pathlib import Path

from kisym import ROOT


class NoKit(RuntimeError):
    """The kit under $PDK_ROOT is missing or is not sky130A as kisym expects."""

    def __init__(self, why: str):
        super().__init__(f"nokit: {why}")
        self.why = why


# Files every sign-off step reads; a kit lacking any of them is not one kisym can use.
REQUIRED = (
    "libs.tech/magic/sky130A.magicrc",
    "libs.tech/magic/sky130A.tech",
    "libs.tech/netgen/sky130A_setup.tcl",
    "libs.tech/klayout/drc/sky130A_mr.drc",
    "libs.tech/combined/sky130.lib.spice",
    "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
)


def root() -> Path:
    """$PDK_ROOT/sky130A, checked; raises NoKit otherwise."""
    pr = os.environ.get("PDK_ROOT")
    if not pr:
        raise NoKit("PDK_ROOT is not set")
    kit = Path(pr) / "sky130A"
    if not kit.is_dir():
        raise NoKit(f"{kit} does not exist (PDK_ROOT={pr} is not a sky130A kit)")
    missing = [r for r in REQUIRED if not (kit / r).is_file()]
    if missing:
        raise NoKit(f"{kit} lacks {', '.join(missing)}")
    return kit


def path(rel: str) -> Path:
    return root() / rel


def hvl_gds_dir() -> Path:
    """The kit's 5 V cells, provided beside the project for the XOR check only."""
    # CI lays shared/ beside the clone; a clone made elsewhere finds the workplace's copy.
    for cand in (Path(os.environ.get("KISYM_HVL_GDS", "/nonexistent")),
                 ROOT.parent / "shared/kit/sky130_fd_sc_hvl/gds",
                 Path("/work/shared/kit/sky130_fd_sc_hvl/gds")):
        if cand.is_dir():
            return cand
    raise NoKit("the kit's hvl cells (../shared/kit/sky130_fd_sc_hvl/gds) are not beside the project")

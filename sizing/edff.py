"""Size EDFF010 (R2.3): sweep the clock inverters' and the output inverter's widths, measure CK->Q
rise and fall at the figure point at every spec corner, and choose the widths whose rise and fall
agree within limits.rise_fall_mismatch at every corner, preferring the lowest product of CK
energy per cycle (Q still) and slower edge at the typical corner among those.

The sweep itself is sizing/sweep.py's, shared with SDFFR010's (sizing/sdffr.py); here are
EDFF010's grids and how it sits on the bench (E = 1: D is loaded), against the kit's dfxtp_1.

    python3 sizing/edff.py [--cdl] [-j 2]    # writes sizing/EDFF.md and sizing/EDFF.png

The chosen widths are entered as a source edit into cells/widths.map and views/cdl/EDFF010.cdl.
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import kit_dff  # noqa: E402
import sweep  # noqa: E402

# run folders: the checkout's build/ (never committed)
BUILD = Path(__file__).resolve().parent.parent / "build" / "sizing"

# On the extracted layout Q's rise is the slow edge (B falls through the slave gate's NMOS once
# CKP has risen, after two inverters); a first grid over WPC 0.42-1.25, WNC 0.42-0.75, WPQ
# 1.0-1.5, WNQ 0.6-0.75 at tt balanced nothing below WPC 0.8 and put the CK energy 205-225 fJ, so
# this grid covers the rest
GRID = {"WPC": (0.8, 1.0, 1.2, 1.5), "WNC": (0.42, 0.5, 0.6),
        "WPQ": (1.3, 1.5), "WNQ": (0.5, 0.6, 0.7, 0.75)}
# second pass around the first pass's choice: these steps each way, inside the bands
FINE = {"WPC": (0.1,), "WNC": (0.05, 0.1), "WPQ": (0.1,), "WNQ": (0.05,)}
CDL_GRID = {"WPC": (0.75, 1.0, 1.25, 1.5), "WNC": (0.42, 0.5, 0.75),
            "WPQ": (1.0, 1.25, 1.5), "WNQ": (0.5, 0.75)}

TARGET = sweep.Target(cell=kit_dff.CELL, stem="EDFF", script="sizing/edff.py", grid=GRID,
                      cdl_grid=CDL_GRID, fine=FINE, flop=kit_dff.edff_flop, kit=kit_dff.KIT,
                      kit_flop=kit_dff.kit_flop, inputs="E = 1",
                      run=BUILD / "edff")

if __name__ == "__main__":
    raise SystemExit(sweep.main(TARGET, __doc__))

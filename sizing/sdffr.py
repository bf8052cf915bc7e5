"""Size SDFFR010 (R2.3, issue 9): the flop sweep of sizing/sweep.py (shared with EDFF010's,
sizing/edff.py) over the clock inverters (WPC, WNC) and the output inverter (WPQ, WNQ), with
SE = 0 and RN = 1 (D is loaded), against the kit's sdfrtp_1 on the same bench.

    python3 sizing/sdffr.py [--cdl] [-j 2]   # writes sizing/SDFFR.md and sizing/SDFFR.png

The chosen widths are entered as a source edit into cells/widths.map and views/cdl/SDFFR010.cdl.
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import kit_sdff  # noqa: E402
import sweep  # noqa: E402

# run folders: the checkout's build/ (never committed)
BUILD = Path(__file__).resolve().parent.parent / "build" / "sizing"

# The source CDL's first widths (EDFF010's layout choice, 0.9/0.7 and 1.5/0.75) balance CK->Q at tt
# within 1 %; EDFF010's CDL sweep chose the smallest clock inverters (the CK energy), and a first
# grid from WPC 0.6 chose its smallest, so the grid reaches down to the band's edge and keeps the
# output P/N between 1.33 and 3
CDL_GRID = {"WPC": (0.42, 0.5, 0.6, 0.75, 1.0, 1.25), "WNC": (0.42, 0.5, 0.6, 0.75),
            "WPQ": (1.0, 1.25, 1.5), "WNQ": (0.5, 0.6, 0.75)}
# On the extracted layout (the map's first widths 0.9/0.7/1.5/0.75: 644/630 ps at tt, 243 fJ) the
# smallest clock inverters make Q's rise the slow edge (797/722 ps, 214 fJ) and the largest make
# it the fall (597/634 ps with WNQ 0.6): the grid spans the clock bands and reaches WNQ's low edge
GRID = {"WPC": (0.42, 0.6, 0.8, 1.0, 1.25, 1.5), "WNC": (0.42, 0.55, 0.65, 0.75),
        "WPQ": (1.0, 1.25, 1.5), "WNQ": (0.42, 0.5, 0.6, 0.75)}
FINE = {"WPC": (0.1,), "WNC": (0.05, 0.1), "WPQ": (0.1,), "WNQ": (0.05,)}

TARGET = sweep.Target(cell=kit_sdff.CELL, stem="SDFFR", script="sizing/sdffr.py", grid=GRID,
                      cdl_grid=CDL_GRID, fine=FINE, flop=kit_sdff.sdffr_flop, kit=kit_sdff.KIT,
                      kit_flop=kit_sdff.kit_flop, inputs="SE = 0, RN = 1, SI = 0",
                      run=BUILD / "sdffr")

if __name__ == "__main__":
    raise SystemExit(sweep.main(TARGET, __doc__))

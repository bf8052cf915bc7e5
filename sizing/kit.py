"""The kit's 5 V cells on kisym's own bench: extracted from the kit's GDS by Magic with R and C and
simulated by the characterizer's bench (kisym.char.Bench), the same way as kisym's cells.  The
kit's Liberty is no yardstick (its thresholds, its ss pessimism): its simulated layout is.

    python3 sizing/kit.py       # writes sizing/CLKBUF_vs_kit.md

Used by the sizing report and by tests/test_goals.py (the goals of the CLKBUF issue).
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import gdstk  # noqa: E402

from kisym import cells, char, kit, spec  # noqa: E402
from kisym.logic import PG_TYPES, Logic  # noqa: E402
from kisym.rules import LAYERS  # noqa: E402
from kisym.signoff import magic  # noqa: E402

# run folders: the checkout's build/ (never committed)
BUILD = Path(__file__).resolve().parent.parent / "build" / "sizing"

PREFIX = "sky130_fd_sc_hvl__"
# kisym cell -> the kit cell of the same function and drive
PAIRS = {"CLKBUF010": "buf_1", "CLKBUF020": "buf_2", "CLKBUF040": "buf_4"}
# the kit's buffers: input A, output X = A
KIT_LOGIC = {"buf": (("A",), (("X", "A"),), (("A", "X", "positive_unate"),))}


@dataclass
class Figures:
    cell: str
    sites: int
    transistors: int
    corner: str
    rise: float          # ns, delay at the figure point
    fall: float
    trise: float         # ns, output transition
    tfall: float
    cin: float           # pF, the larger of the input's rise and fall charge / vdd
    energy: float        # pJ per output cycle: internal rise + fall + the load's C V^2

    @property
    def slower(self) -> float:
        return max(self.rise, self.fall)

    @property
    def mismatch(self) -> float:
        return abs(self.rise - self.fall) / max(self.rise, self.fall)


def kit_gds(name: str) -> Path:
    return kit.hvl_gds_dir() / f"{PREFIX}{name}.gds"


def sites(gds: Path, top: str) -> int:
    lib = gdstk.read_gds(str(gds))
    c = next(c for c in lib.cells if c.name == top)
    # the standard-cell area (areaid.sc): kisym draws it with its prBoundary, the kit with its
    # own boundary layer (236/0) instead of 235/4
    lay, dt = LAYERS["areaid_sc"]
    boxes = [p.bounding_box() for p in c.get_polygons(layer=lay, datatype=dt)]
    w = max(b[1][0] for b in boxes) - min(b[0][0] for b in boxes)
    return round(w / spec.load()["frame"]["site"]["width"])


def kit_logic(name: str) -> Logic:
    fn = re.sub(r"_\d+$", "", name)
    ins, outs, senses = KIT_LOGIC[fn]
    return Logic(PREFIX + name, "comb", ins, outs, senses, tuple(PG_TYPES.items()))


def measure(gds: Path, top: str, lg: Logic, corner: str, run: Path) -> Figures:
    ex = magic.extract(gds, top, run / "ext", mode="rc")
    if not ex.ran:
        raise RuntimeError(f"{top}: extraction did not run: {ex.why}")
    b = char.Bench(corner, [char.Job(top, str(ex.netlist), top, lg)], run / "bench")
    (m,) = b.figure(0).values()
    vdd = float(spec.corners()[corner]["vdd"])
    load = float(spec.load()["char"]["figure_load"])
    return Figures(top, sites(gds, top), ex.devices, corner, m["rise"]["delay"], m["fall"]["delay"],
                   m["rise"]["trans"], m["fall"]["trans"], max(m["rise"]["cin"], m["fall"]["cin"]),
                   m["rise"]["energy"] + m["fall"]["energy"] + load * vdd * vdd)


def ours(cell: str, corner: str, run: Path) -> Figures:
    gds = cells.write_gds(cells.build(cell), run / f"{cell}.gds")
    return measure(gds, cell, cells.logic(cell), corner, run)


def theirs(name: str, corner: str, run: Path) -> Figures:
    return measure(kit_gds(name), PREFIX + name, kit_logic(name), corner, run)


def _one(args):
    who, name, corner, run = args
    return (ours if who == "ours" else theirs)(name, corner, Path(run))


def main() -> int:
    import multiprocessing as mp
    from concurrent.futures import ProcessPoolExecutor
    run = BUILD / "kit_bench"
    todo = [(who, name, corner, str(run / who / name / corner))
            for corner in spec.corners() for cell, kname in PAIRS.items()
            for who, name in (("ours", cell), ("kit", kname))]
    # a fresh process per cell: libngspice reloads its models more slowly each time
    with ProcessPoolExecutor(max_workers=2, mp_context=mp.get_context("spawn"),
                             max_tasks_per_child=1) as pool:
        res = list(pool.map(_one, todo))
    ch = spec.load()["char"]
    lines = ["# CLKBUF against the kit's buffers, on one bench", "",
             f"Written by `sizing/kit.py`. Both sides extracted by Magic with R and C from their GDS "
             f"and simulated by kisym's characterization bench at {ch['figure_slew']} ns input "
             f"transition and {float(ch['figure_load']) * 1e3:g} fF. Energy per output cycle: "
             "internal energy of the rising and the falling output plus the load's C V^2.", "",
             "| cell | corner | sites | transistors | rise ps | fall ps | mismatch | rise tr ps | "
             "fall tr ps | input cap fF | energy fJ/cycle |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for f in res:
        lines.append(f"| {f.cell.replace(PREFIX, '')} | {f.corner} | {f.sites} | {f.transistors} | "
                     f"{f.rise * 1e3:.1f} | {f.fall * 1e3:.1f} | {100 * f.mismatch:.1f} % | "
                     f"{f.trise * 1e3:.1f} | {f.tfall * 1e3:.1f} | {f.cin * 1e3:.2f} | "
                     f"{f.energy * 1e3:.1f} |")
    (HERE / "CLKBUF_vs_kit.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

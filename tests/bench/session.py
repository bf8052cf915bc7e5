"""Work shared by the independent-bench test files within one pytest session: the Magic
extraction (with R and C) of the built cells and the bench's measurement of them, each done
once.  Keyed by the GDS folder, so a second session (or a damaged copy) never sees stale data.
"""
from __future__ import annotations

from pathlib import Path

from kisym import ROOT, spec
from kisym.signoff import magic

from . import indep, libcheck

VIEWS = ROOT / "views"
_extract: dict = {}
_measure: dict = {}


def lib_path(corner: str) -> Path:
    return VIEWS / "lib" / f"{spec.library()}__{corner}.lib"


def model_path() -> Path:
    return VIEWS / "verilog" / f"{spec.library()}.v"


def extracted(gds_dir: Path, cell: str, run_root: Path):
    """magic.extract(mode='rc') of gds_dir/<cell>.gds; raises when Magic did not run."""
    key = (str(gds_dir), cell)
    if key not in _extract:
        r = magic.extract(Path(gds_dir) / f"{cell}.gds", cell, Path(run_root) / "extract" / cell,
                          mode="rc")
        if not r.ran:
            raise RuntimeError(f"extraction of {cell} did not run: {r.why}")
        _extract[key] = r
    return _extract[key]


def measured(gds_dir: Path, cell: str, run_root: Path, inp: str = "A",
             out: str = "Y") -> dict[str, indep.Measured]:
    """The bench's measurement of every table point of `cell` (its own drive's load axis) and
    the figure point, at every spec corner, on its extraction with parasitics (the netlist the
    committed Liberty files come from)."""
    return measured_cells(gds_dir, [(cell, inp, out)], run_root)[cell]


def measured_cells(gds_dir: Path, cells: list[tuple[str, str, str]],
                   run_root: Path) -> dict[str, dict[str, indep.Measured]]:
    """measured() of each (cell, input, output) of `cells`: cell -> corner -> Measured.  The
    cells not measured yet in this session are measured together, so that the kit's models
    load once per corner for all of them (see run())."""
    todo = [x for x in dict.fromkeys(cells) if (str(gds_dir), x[0]) not in _measure]
    if todo:
        tag = f"bench{len(_measure)}"
        jobs = [(extracted(gds_dir, c, run_root).netlist, c, f"{c.lower()}_",
                 libcheck.table_points(c), (i, o)) for c, i, o in todo]
        res = run(jobs, Path(run_root) / tag, tag)
        for (_, c, pre, pts, (i, _)) in jobs:
            _measure[(str(gds_dir), c)] = {cn: indep.read_cell(r[c], indep.corner(cn), pts, inp=i,
                                                               pre=pre) for cn, r in res.items()}
    return {c: _measure[(str(gds_dir), c)] for c, _, _ in cells}


def _cost(job) -> int:
    """A job's share of a deck's time: its transistors times its runs."""
    lines = Path(job[0]).read_text().splitlines()
    return max(1, sum(1 for ln in lines if ln[:1] in "XxMm")) * len(job[3])


def run(jobs: list[tuple], run_dir: Path, tag: str) -> dict[str, dict[str, dict[str, float]]]:
    """Every job (indep.cells_deck's (netlist, subckt, prefix, points, (input, output))) at
    every spec corner: corner -> subckt -> the bench's results.  One deck per corner holds all
    the jobs, the kit's models loaded once in it; with an odd number of corners each corner's
    jobs are split in two decks of about equal work, so that both cores stay busy to the end
    (indep.run_decks runs two at once)."""
    corners = [indep.corner(n) for n in spec.corners()]
    parts = 2 if len(corners) % 2 and len(jobs) > 1 else 1
    groups = [[] for _ in range(parts)]
    for j in sorted(jobs, key=_cost, reverse=True):
        min(groups, key=lambda g: sum(map(_cost, g))).append(j)
    decks, where = [], []
    for c in corners:
        for k, g in enumerate(groups):
            decks.append(indep.cells_deck(g, c, [], Path(run_dir) / c.name / str(k),
                                          name=f"{tag}_{c.name}_{k}"))
            where.append((c.name, g))
    out: dict = {c.name: {} for c in corners}
    for (cn, g), r in zip(where, indep.run_decks(decks)):
        for j in g:
            out[cn][j[1]] = r
    return out


_limits: dict = {}


def limits(gds_dir: Path, caps: dict[str, list[float]], run_root: Path,
           inp: str = "A", out: str = "Y") -> dict[str, dict[str, indep.Measured]]:
    """cell -> corner -> the bench's measurement at libcheck.limit_points of each load of
    caps[cell] (pF), every spec corner: every cell in one deck per corner (run()), so that the
    kit's models load once."""
    key = (str(gds_dir), tuple(sorted((c, tuple(v)) for c, v in caps.items())))
    if key not in _limits:
        pts = {c: sorted({p for v in vs for p in libcheck.limit_points(v)}) for c, vs in caps.items()}
        jobs = [(extracted(gds_dir, c, run_root).netlist, c, f"{c.lower()}_", pts[c], (inp, out))
                for c in sorted(caps)]
        tag = f"limits{len(_limits)}"
        res = run(jobs, Path(run_root) / tag, tag)
        _limits[key] = {cell: {c: indep.read_cell(res[c][cell], indep.corner(c), pts[cell],
                                                  inp=inp, pre=f"{cell.lower()}_")
                               for c in spec.corners()} for cell in sorted(caps)}
    return _limits[key]

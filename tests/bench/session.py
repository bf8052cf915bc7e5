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


# ------------------------------------------------------------------ flops (seqcheck)

CASES = ROOT / "tests" / "cases" / "liberty"
_seq: dict = {}


def flop_in_views(cell: str) -> bool:
    """The committed Liberty of every corner has the flop's cell group (the characterizer's)."""
    from . import libread
    have = []
    for c in spec.corners():
        p = lib_path(c)
        names = [g.args[0] for g in libread.parse(p.read_text()).all("cell")] if p.is_file() else []
        have.append(cell in names)
    if any(have) and not all(have):
        raise RuntimeError(f"{cell} is in some corners' committed Liberty files only: {have}")
    return all(have)


def flop_source(gds_dir: Path, cell: str, run_root: Path) -> dict:
    """What the sequential checks hold against what, once per session:
    - the committed Liberty, when it has the flop: the built cell's Magic extraction with R
      and C (the netlist the file was characterized from), its GDS area and ports;
    - before that, the hand Liberty of tests/cases/liberty (written from this bench by
      tests/bench/seqcase.py) and the netlist it was measured on: the built cell's extraction,
      or before there was a layout the source CDL (no area, the CDL's ports).
    Keys: mode, texts (corner -> text), path (corner -> file), bench, areas, ports."""
    from . import seqbench, seqcase
    key = (str(gds_dir), cell)
    if key in _seq:
        return _seq[key]
    if flop_in_views(cell):
        gds = Path(gds_dir) / f"{cell}.gds"
        if not gds.is_file():
            raise RuntimeError(f"{cell} is in the committed Liberty but was not built ({gds})")
        ext = extracted(gds_dir, cell, run_root)
        from . import libcheck
        paths = {c: lib_path(c) for c in spec.corners()}
        src = {"mode": "committed", "netlist": ext.netlist,
               "areas": {cell: libcheck.gds_area(gds, cell)}, "ports": {cell: ext.ports}}
    else:
        paths = {c: CASES / f"{cell}__{c}.lib" for c in spec.corners()}
        missing = [str(p) for p in paths.values() if not p.is_file()]
        if missing:
            raise RuntimeError(f"no Liberty of {cell}: not in the committed views, and no hand "
                               f"file {missing} (tests/bench/seqcase.py writes them)")
        # the netlist the hand files were measured on: the built cell's extraction, else the CDL
        kinds = {seqcase.source_of(p.read_text()) for p in paths.values()}
        gds = Path(gds_dir) / f"{cell}.gds"
        if kinds == {"extraction"} and gds.is_file():
            ext = extracted(gds_dir, cell, run_root)
            from . import libcheck
            src = {"mode": "hand", "netlist": ext.netlist,
                   "areas": {cell: libcheck.gds_area(gds, cell)}, "ports": {cell: ext.ports}}
        elif kinds == {"cdl"} and not gds.is_file():
            net = ROOT / "views" / "cdl" / f"{cell}.cdl"
            src = {"mode": "hand", "netlist": net, "areas": {},
                   "ports": {cell: indep.subckt_ports(net, cell)}}
        else:
            raise RuntimeError(f"the hand Liberty of {cell} was measured on {sorted(kinds)}, "
                               f"but the cell is {'' if gds.is_file() else 'not '}built: "
                               "rewrite it with tests/bench/seqcase.py")
    src["path"] = paths
    src["texts"] = {c: p.read_text() for c, p in paths.items()}
    src["bench"] = seqbench.Bench(seqcase.cell_for(cell, src["netlist"]),
                                  Path(run_root) / "seq" / cell)
    _seq[key] = src
    return src

"""Command line: `kisym cells`, `kisym gds -o DIR [CELL ...]` (a fixed interface), and the build
steps that write the views and the block."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path


def _cells(args) -> int:
    from kisym import cells
    print("\n".join(cells.names()))
    return 0


def _gds(args) -> int:
    from kisym import cells
    from kisym.symbolic import SymbolicError
    names = args.cells or cells.names()
    unknown = [n for n in names if n not in cells.names()]
    if unknown:
        print(f"kisym: unknown cell(s): {' '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        # build every cell first: a malformed description writes nothing at all
        built = [cells.build(n) for n in names]
    except SymbolicError as e:
        print(f"kisym: {e}", file=sys.stderr)
        return 1
    out = Path(args.o)
    for c in built:
        cells.write_gds(c, out / f"{c.name}.gds")
    return 0


def _lef(args) -> int:
    from kisym import lef
    lef.write(Path(args.o))
    return 0


def _views(args) -> int:
    from kisym import char, kit, lef
    try:
        rep = char.build_views(Path(args.o), gds_dir=Path(args.gds), run_dir=Path(args.run))
    except kit.NoKit as e:
        print(e, file=sys.stderr)
        return 3
    lef.write(Path(args.o) / "lef" / lef.LEF_FILE.name)
    for corner, path in rep.libs.items():
        print(f"{corner}: {path}  ({rep.seconds[corner]:.1f} s)")
    print(f"verilog: {rep.verilog}")
    return 0


def _block(args) -> int:
    from kisym import block, kit
    try:
        res = block.run(Path(args.o), Path(args.gds))
    except kit.NoKit as e:
        print(e, file=sys.stderr)
        return 3
    print(res.summary() if hasattr(res, "summary") else res)
    return 0 if getattr(res, "ok", True) else 1


def _signoff(args) -> int:
    """DRC in three decks (cell between taps) and LVS for each named cell; prints counts."""
    import tempfile
    from kisym import abut, cells, kit, spec
    from kisym.signoff import klayout, magic, netgen
    try:
        kit.root()
    except kit.NoKit as e:
        print(e)
        return 3
    lim = spec.load()["limits"]
    names = args.cells or cells.names()
    work = Path(args.run or tempfile.mkdtemp(prefix="kisym-signoff-"))
    gds_dir = work / "gds"
    for n in cells.names():
        cells.write_gds(cells.build(n), gds_dir / f"{n}.gds")
    bad = 0
    print(f"{'cell':10} {'magic':>6} {'kit':>6} {'supp':>6} {'lvs':>6}")
    for n in names:
        gds = abut.write(abut.between_taps(n), gds_dir, work / n / f"T_{n}.gds", top=f"T_{n}")
        counts = [f(gds, f"T_{n}", work / n / f.__module__.split(".")[-1]).count
                  for f in (magic.drc, klayout.kit_drc, klayout.supp_drc)]
        c = cells.build(n)
        lvs = "-"
        if not (c.welltap or c.spacer):
            ext = magic.extract(gds_dir / f"{n}.gds", n, work / n / "lvs", mode="lvs")
            r = netgen.lvs(ext.netlist, n, cells.CELLS_DIR.parent / "views" / "cdl" / f"{n}.cdl", n,
                           work / n / "lvs")
            lvs = r.mismatches
        row = counts + [lvs]
        bad += sum(1 for v in counts if v is None or v > lim["drc_errors"])
        bad += 1 if lvs != "-" and (lvs is None or lvs > lim["lvs_mismatches"]) else 0
        print(f"{n:10} " + " ".join(f"{str(v):>6}" for v in row))
    return 1 if bad else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="kisym", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("cells", help="print the library's cell names").set_defaults(fn=_cells)
    g = sub.add_parser("gds", help="write DIR/<CELL>.gds for the named cells (all when none)")
    g.add_argument("-o", required=True, metavar="DIR")
    g.add_argument("cells", nargs="*")
    g.set_defaults(fn=_gds)
    lf = sub.add_parser("lef", help="write the library LEF")
    lf.add_argument("-o", required=True, metavar="FILE")
    lf.set_defaults(fn=_lef)
    v = sub.add_parser("views", help="characterize and write LEF, Liberty (every corner), Verilog")
    v.add_argument("-o", required=True, metavar="DIR")
    v.add_argument("--gds", required=True, metavar="DIR", help="built cells (kisym gds)")
    v.add_argument("--run", default="build/char", metavar="DIR")
    v.set_defaults(fn=_views)
    b = sub.add_parser("block", help="place, route and sign off the test block")
    b.add_argument("-o", required=True, metavar="DIR")
    b.add_argument("--gds", required=True, metavar="DIR")
    b.set_defaults(fn=_block)
    so = sub.add_parser("signoff", help="DRC (three decks) and LVS of cells; prints counts")
    so.add_argument("cells", nargs="*")
    so.add_argument("--run", metavar="DIR")
    so.set_defaults(fn=_signoff)
    args = ap.parse_args(argv)
    return args.fn(args)


if __name__ == "__main__":
    raise SystemExit(main())

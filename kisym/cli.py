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
    args = ap.parse_args(argv)
    return args.fn(args)


if __name__ == "__main__":
    raise SystemExit(main())

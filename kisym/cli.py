"""Command line: `kisym cells`, `kisym gds -o DIR [CELL ...]` (a fixed interface), and the build
steps that write the views, the platform files and the block, and sign cells off."""
from __future__ import annotations

import argparse
import signal
import sys
from pathlib import Path


class CliError(Exception):
    """A user error the command reports in one line (exit 2), having written nothing."""


def _say(msg: str) -> None:
    print(f"kisym: {msg}", file=sys.stderr)


def _cells(args) -> int:
    from kisym import cells
    print("\n".join(cells.names()))
    return 0


def _gds(args) -> int:
    from kisym import cells
    names = args.cells or cells.names()
    unknown = [n for n in names if n not in cells.names()]
    if unknown:
        raise CliError(f"unknown cell(s): {' '.join(unknown)}")
    out = Path(args.o)
    if out.exists() and not out.is_dir():
        raise CliError(f"-o {out}: exists and is not a folder")
    # build every cell first: a malformed description writes nothing at all
    built = [cells.build(n) for n in names]
    for c in built:
        cells.write_gds(c, out / f"{c.name}.gds")
    return 0


def _lef(args) -> int:
    from kisym import lef
    lef.write(Path(args.o))
    return 0


def _views(args) -> int:
    from kisym import char, kit
    out, gds = Path(args.o), Path(args.gds)
    if not gds.is_dir():
        raise CliError(f"--gds {gds}: no such folder (write it with `kisym gds -o {gds}`)")
    if out.exists() and not out.is_dir():
        raise CliError(f"-o {out}: exists and is not a folder")
    try:
        # LEF, Liberty and Verilog are written together at the end, or not at all
        rep = char.build_views(out, gds_dir=gds, run_dir=Path(args.run),
                               log=lambda step, secs: print(f"{step}: {secs:.1f} s", flush=True))
    except kit.NoKit as e:
        print(e, file=sys.stderr)
        return 3
    except (char.CharError, ValueError) as e:
        # a worker failed, or a description or table is wrong: named in e, nothing written
        print(f"kisym: {e}\nkisym: views left as they were", file=sys.stderr)
        return 1
    for corner, path in rep.libs.items():
        print(f"{corner}: {path}")
    print(f"verilog: {rep.verilog}")
    print(f"lef: {rep.lef}")
    return 0


def _platform(args) -> int:
    from kisym import lef, platform
    p = platform.build(Path(args.o), [lef.LEF_FILE])
    for f in (p.tech_lef, p.tracks_tcl, *p.rc_tcl_files.values(), p.lyt):
        print(f)
    return 0


def _block(args) -> int:
    import time
    from kisym import block, kit
    gds, views = Path(args.gds), Path(args.views)
    if not gds.is_dir():
        raise CliError(f"--gds {gds}: no such folder (write it with `kisym gds -o {gds}`)")
    try:
        kit.root()
        v = block.views_in(views)
    except kit.NoKit as e:
        print(e)
        return 3
    t0 = time.monotonic()
    res = block.run(Path(args.o), gds, views=v,
                    log=lambda step, secs: print(f"{step}: {secs:.1f} s  (at {time.monotonic() - t0:.1f} s)",
                                                 flush=True))
    if res.why.startswith("nokit:"):
        print(res.why)
        return 3
    print(res.summary())
    return 0 if res.ok else 1


def _signoff(args) -> int:
    """DRC in three decks (cell between taps) and LVS for each named cell; prints counts."""
    import tempfile
    from kisym import abut, cells, kit, spec
    from kisym.signoff import klayout, magic, netgen
    from kisym.symbolic import SymbolicError
    try:
        kit.root()
    except kit.NoKit as e:
        print(e)
        return 3
    lim = spec.load()["limits"]
    names = args.cells or cells.names()
    unknown = [n for n in names if n not in cells.names()]
    if unknown:
        raise CliError(f"unknown cell(s): {' '.join(unknown)}")
    work = Path(args.run or tempfile.mkdtemp(prefix="kisym-signoff-"))
    gds_dir = work / "gds"
    # each cell on its own: one bad description stops only its own line (and the rows that
    # need it: every cell is signed off between TAPs)
    built, broken = {}, {}
    for n in cells.names():
        try:
            built[n] = cells.build(n)
            cells.write_gds(built[n], gds_dir / f"{n}.gds")
        except SymbolicError as e:
            broken[n] = str(e)
    bad = 0
    print(f"{'cell':10} {'magic':>6} {'kit':>6} {'supp':>6} {'lvs':>6}")
    for n in names:
        if n in broken:
            print(f"{n:10} not built: {broken[n]}")
            bad += 1
            continue
        need = [t for t in ("TAP",) if t in broken]
        if need:
            print(f"{n:10} not signed off: it stands between {need[0]} cells, and {need[0]} is "
                  f"not built")
            bad += 1
            continue
        gds = abut.write(abut.between_taps(n), gds_dir, work / n / f"T_{n}.gds", top=f"T_{n}")
        counts = [f(gds, f"T_{n}", work / n / f.__module__.split(".")[-1]).count
                  for f in (magic.drc, klayout.kit_drc, klayout.supp_drc)]
        c = built[n]
        try:
            cdl = cells.cdl(n)
        except SymbolicError as e:
            print(f"{n:10} " + " ".join(f"{str(v):>6}" for v in counts) + f"  no LVS: {e}")
            bad += 1
            continue
        lvs = lvs_mismatches(c, gds_dir / f"{n}.gds", cdl, work / n / "lvs")
        row = counts + [lvs]
        bad += sum(1 for v in counts if v is None or v > lim["drc_errors"])
        bad += 1 if lvs is None or lvs > lim["lvs_mismatches"] else 0
        print(f"{n:10} " + " ".join(f"{str(v):>6}" for v in row))
    print(f"run folder (reports, GDS): {work}")
    return 1 if bad else 0


def lvs_mismatches(c, gds: Path, cdl: Path, run_dir: Path) -> int | None:
    """The signoff's LVS column of built cell ``c``: netgen's mismatches with the port check
    (netgen.cell_lvs); for a cell without devices, which netgen does not compare ("Not
    checked"), the views whose ports differ from the stated order.  None: not run."""
    from kisym.signoff import magic, netgen
    ext = magic.extract(gds, c.name, run_dir, mode="lvs")
    if not ext.ran:
        return None
    if c.welltap or c.spacer:
        return len(netgen.cell_ports(c.name, cdl, ext.netlist))
    return netgen.cell_lvs(ext.netlist, c.name, run_dir, cdl).mismatches


def _on_sigterm(signum, frame):
    # SIGTERM ends a run the way Ctrl-C does: the same cleanup (workers stopped, no view touched)
    raise KeyboardInterrupt


def main(argv=None) -> int:
    from kisym import __version__
    ap = argparse.ArgumentParser(prog="kisym", description=__doc__)
    ap.add_argument("--version", action="version", version=f"kisym {__version__}")
    sub = ap.add_subparsers(dest="cmd", required=True, metavar="COMMAND")
    sub.add_parser("cells", help="print the library's cell names (the width map's order)",
                   description="Print the cells of cells/widths.map, one a line.").set_defaults(fn=_cells)
    g = sub.add_parser("gds", help="write DIR/<CELL>.gds for the named cells (all when none)",
                       description="Build cells from their symbolic descriptions into GDS. "
                       "Every cell is built before any file is written.")
    g.add_argument("-o", required=True, metavar="DIR", help="output folder (made if missing)")
    g.add_argument("cells", nargs="*", metavar="CELL", help="cells to build (default: all)")
    g.set_defaults(fn=_gds)
    lf = sub.add_parser("lef", help="write the library LEF", description="Write the library LEF "
                        "(site and every cell's abstract) from the symbolic descriptions.")
    lf.add_argument("-o", required=True, metavar="FILE", help="LEF file to write")
    lf.set_defaults(fn=_lef)
    v = sub.add_parser("views", help="characterize and write LEF, Liberty (every corner), Verilog",
                       description="Extract every cell with parasitics, characterize it at every "
                       "spec corner and write DIR/lef, DIR/lib and DIR/verilog, all or none.")
    v.add_argument("-o", required=True, metavar="DIR", help="views folder (e.g. views)")
    v.add_argument("--gds", required=True, metavar="DIR", help="built cells (`kisym gds -o DIR`)")
    v.add_argument("--run", default="build/char", metavar="DIR",
                   help="run folder for extraction and ngspice (default build/char)")
    v.set_defaults(fn=_views)
    pf = sub.add_parser("platform", help="write the OpenROAD platform files for kisym cells",
                        description="Write the derived technology LEF, the routing tracks and the "
                        "per-corner layer RC that an OpenROAD flow needs to place and route "
                        "kisym cells.")
    pf.add_argument("-o", required=True, metavar="DIR", help="output folder")
    pf.set_defaults(fn=_platform)
    b = sub.add_parser("block", help="place, route and sign off the test block",
                       description="Place and route a block of every row cell with OpenROAD, "
                       "merge it with the cells' GDS, and sign it off (DRC, LVS, STA).")
    b.add_argument("-o", required=True, metavar="DIR", help="run folder for the block")
    b.add_argument("--gds", required=True, metavar="DIR", help="built cells (`kisym gds -o DIR`)")
    b.add_argument("--views", default="views", metavar="DIR",
                   help="views written by `kisym views -o DIR` (default views)")
    b.set_defaults(fn=_block)
    so = sub.add_parser("signoff", help="DRC (three decks) and LVS of cells; prints counts",
                        description="Sign cells off between TAP cells: Magic DRC, the kit's "
                        "KLayout deck, kisym's 5 V deck, and Magic + Netgen LVS.")
    so.add_argument("cells", nargs="*", metavar="CELL", help="cells to sign off (default: all)")
    so.add_argument("--run", metavar="DIR", help="run folder (default: a new temporary folder, "
                    "printed at the end)")
    so.set_defaults(fn=_signoff)
    args = ap.parse_args(argv)
    from kisym.symbolic import SymbolicError
    old = signal.signal(signal.SIGTERM, _on_sigterm)
    try:
        return args.fn(args)
    except (SymbolicError, CliError) as e:
        _say(str(e))
        return 1 if isinstance(e, SymbolicError) else 2
    except KeyboardInterrupt:
        _say("interrupted; views and outputs left as they were")
        return 130
    finally:
        signal.signal(signal.SIGTERM, old)


if __name__ == "__main__":
    raise SystemExit(main())

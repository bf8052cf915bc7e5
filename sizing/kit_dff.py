"""EDFF010 and the kit's dfxtp_1 on one bench (sizing/flopbench.py): both extracted by Magic with
R and C from their GDS, simulated in one deck per corner at every spec corner.

    python3 sizing/kit_dff.py [--cdl]     # writes sizing/EDFF_vs_kit.md

--cdl (or no EDFF010 in cells/widths.map yet): EDFF010 from its source CDL, without parasitics.
Used by the sizing report and by tests/test_goals.py (the flop goals of issue 8).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import flopbench as fb  # noqa: E402
import kit as kitbench  # noqa: E402

from kisym import cells, spec  # noqa: E402
from kisym.netlist import instance_count  # noqa: E402
from kisym.signoff import magic  # noqa: E402

# run folders: the checkout's build/ (never committed)
BUILD = Path(__file__).resolve().parent.parent / "build" / "sizing"

CELL = "EDFF010"
KIT = "dfxtp_1"
RUN = BUILD / "kit_dff"


def edff_flop(netlist: str | Path, subckt: str = CELL, tag: str = CELL) -> fb.Flop:
    # E at 1: D is loaded, the condition that compares with a flop without an enable
    return fb.Flop(tag, str(netlist), subckt, ck="CK", d="D", q="Q", const={"E": 1})


def kit_flop(netlist: str | Path) -> fb.Flop:
    return fb.Flop(KIT, str(netlist), kitbench.PREFIX + KIT, ck="CLK", d="D", q="Q")


def extracted(gds: Path, top: str, run: Path) -> Path:
    ex = magic.extract(gds, top, run, mode="rc")
    if not ex.ran:
        raise RuntimeError(f"{top}: extraction did not run: {ex.why}")
    return Path(ex.netlist)


def kit_netlist(run: Path, name: str = KIT) -> Path:
    return extracted(kitbench.kit_gds(name), kitbench.PREFIX + name, run / "ext" / name)


def cell_netlist(cell: str, run: Path, cdl: bool = False, gds_dir: Path | None = None) -> Path:
    """The cell's extraction with R and C; its source CDL with --cdl or before its layout exists
    (no map line yet)."""
    if cdl or cell not in cells.names():
        return cells.cdl(cell) if cell in cells.names() else kitbench.HERE.parent / "views" / "cdl" / f"{cell}.cdl"
    gds = (Path(gds_dir) / f"{cell}.gds") if gds_dir else cells.write_gds(cells.build(cell), run / f"{cell}.gds")
    return extracted(gds, cell, run / "ext" / cell)


def figures(corner: str, flops: list[fb.Flop], run: Path, constraints: bool = True,
            cycle: bool = True, pins: tuple = ("d",), reset: bool = False,
            every: bool = False, step: float | None = None) -> list[dict]:
    """Each flop's figures at one corner, in this process (one deck, every flop in it): CK->Q;
    setup and hold of the data roles `pins` (keys setup_<pin>_rise ...); with `reset`, RN->Q,
    recovery and removal; without `cycle`, no CK capacitance and energy (with `every`, in every
    state that keeps Q still too); `step`: the bench's max step (default the characterizer's)."""
    b = fb.FlopBench(corner, flops, run / corner, step=step)
    q = b.ck_to_q()
    cyc = b.clock_cycle(every) if cycle else [{} for _ in flops]
    rst = b.reset_to_q() if reset else [{} for _ in flops]
    out = []
    for k, f in enumerate(flops):
        r = {"tag": f.tag, "corner": corner, **q[k], **cyc[k], **rst[k]}
        r["mismatch"] = fb.mismatch(r["rise"], r["fall"])
        r["slower"] = max(r["rise"], r["fall"])
        out.append(r)
    if constraints:
        for pin in pins:
            for kind in ("setup", "hold"):
                for rises in (True, False):
                    for k, x in enumerate(b.constraint(kind, rises, pin)):
                        out[k][f"{kind}_{pin}_{'rise' if rises else 'fall'}"] = x
        if reset:
            for kind, xs in (("recovery", b.recovery()), ("removal", b.removal())):
                for k, x in enumerate(xs):
                    out[k][kind] = x
    for r in out:
        r["runs"] = b.runs
    return out


def _corner_job(args):
    corner, flops, run, constraints, cycle, opts = args
    return figures(corner, flops, Path(run), constraints, cycle, **opts)


def all_corners(flops: list[fb.Flop], run: Path, constraints: bool = True, jobs: int = 2,
                cycle_at: set | None = None, apart: bool = False, **opts) -> list[dict]:
    """figures() at every spec corner, a fresh process per corner (libngspice keeps one circuit
    database per process); CK capacitance and energy at the corners of cycle_at (default all);
    `apart`: each flop in a deck of its own (same stimulus), a process per corner and flop;
    opts: figures()' pins, reset, every."""
    import multiprocessing as mp
    from concurrent.futures import ProcessPoolExecutor
    groups = [(f.tag, [f]) for f in flops] if apart else [("", flops)]
    todo = [(c, g, str(run / tag), constraints, cycle_at is None or c in cycle_at, opts)
            for c in spec.corners() for tag, g in groups]
    with ProcessPoolExecutor(max_workers=jobs, mp_context=mp.get_context("spawn"),
                             max_tasks_per_child=1) as pool:
        return [r for rs in pool.map(_corner_job, todo) for r in rs]


def cli(doc: str, cell: str, kit: str, run: Path, measure, write_report) -> int:
    """The command line of a flop-against-the-kit script: measure(cell's netlist, kit's netlist,
    run, jobs) -> figures, saved in run/figures.json, then write_report(figures, sizes, from_cdl)."""
    ap = argparse.ArgumentParser(description=doc.split("\n\n")[0])
    ap.add_argument("--cdl", action="store_true", help=f"{cell} from its source CDL")
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--report", action="store_true", help="only rewrite the report from the last run")
    a = ap.parse_args()
    run.mkdir(parents=True, exist_ok=True)
    saved = run / "figures.json"
    if a.report:
        d = json.loads(saved.read_text())
        write_report(d["res"], {k: tuple(v) for k, v in d["info"].items()}, d["from_cdl"])
        return 0
    knet = kit_netlist(run, kit)
    net = cell_netlist(cell, run, a.cdl)
    from_cdl = net.suffix == ".cdl"
    res = measure(net, knet, run, a.j)
    info = sizes(cell, net, kit, knet, None if from_cdl else run / f"{cell}.gds")
    saved.write_text(json.dumps({"res": res, "info": info, "from_cdl": from_cdl}, indent=1))
    write_report(res, info, from_cdl)
    return 0


def measure(net: Path, knet: Path, run: Path, jobs: int = 2) -> list[dict]:
    return all_corners([edff_flop(net), kit_flop(knet)], run, jobs=jobs)


def sizes(cell: str, net: Path, kit: str, knet: Path, gds: Path | None) -> dict:
    """{name: (sites, transistors)} of the cell (sites '-' from its source CDL, gds None) and the
    kit flop."""
    return {kit: (kitbench.sites(kitbench.kit_gds(kit), kitbench.PREFIX + kit),
                  instance_count(knet, kitbench.PREFIX + kit)),
            cell: ("-" if gds is None else kitbench.sites(gds, cell), instance_count(net, cell))}


def goals(res: list[dict], info: dict, cell: str = CELL, kit: str = KIT, issue: str = "issue 8",
          sites_key: str = "edff_sites", energy: str = "energy", energy_what: str = "Q still") -> list[str]:
    """An issue's flop goals against these figures (tests/test_goals.py checks the same): sites
    with the TAP share, slower CK->Q edge and CK energy (key `energy`) at tt against the kit
    flop's, CK->Q balance at every corner."""
    from kisym import char
    s = spec.load()
    tt = next(c for c, v in s["corners"].items() if v["process"] == "tt")
    m = next(r for r in res if r["tag"] == cell and r["corner"] == tt)
    k = next(r for r in res if r["tag"] == kit and r["corner"] == tt)
    out = ["", f"## Goals ({issue})", "", f"| goal | limit | {cell} | met |", "|---|---|---|---|"]
    if info[cell][0] != "-":
        tap = char.cell_width("TAP", None) / float(s["block"]["tap_distance"])
        n = info[cell][0] * (1 + tap)
        out.append(f"| sites with the TAP share (TAP {char.cell_width('TAP', None):g} um every "
                   f"{s['block']['tap_distance']:g} um) | <= {s['limits'][sites_key]} | "
                   f"{info[cell][0]} -> {n:.1f} | {'yes' if n <= float(s['limits'][sites_key]) else 'no'} |")
    out.append(f"| slower CK->Q edge at {tt} | <= {kit}'s {k['slower'] * 1e3:.1f} ps | "
               f"{m['slower'] * 1e3:.1f} ps | {'yes' if m['slower'] <= k['slower'] else 'no'} |")
    out.append(f"| CK energy per cycle, {energy_what}, at {tt} | <= {kit}'s {k[energy] * 1e3:.1f} fJ | "
               f"{m[energy] * 1e3:.1f} fJ | {'yes' if m[energy] <= k[energy] else 'no (GAPS.md)'} |")
    lim = float(s["limits"]["rise_fall_mismatch"])
    worst = max(r["mismatch"] for r in res if r["tag"] == cell)
    out.append(f"| CK->Q rise/fall mismatch, every corner | <= {100 * lim:g} % | worst {100 * worst:.1f} % | "
               f"{'yes' if worst <= lim else 'no'} |")
    return out


def write_report(res: list[dict], info: dict, from_cdl: bool) -> None:
    ch = spec.load()["char"]
    src = ("EDFF010 from its source CDL (no parasitics: the layout is not drawn yet), dfxtp_1 "
           "extracted by Magic with R and C from the kit's GDS" if from_cdl else
           "both extracted by Magic with R and C from their GDS")
    lines = [f"# {CELL} against the kit's {KIT}, on one bench", "",
             f"Written by `sizing/kit_dff.py`: {src}; one deck per corner holding both, simulated "
             f"by `sizing/flopbench.py` (libngspice) at {ch['figure_slew']} ns clock and data "
             f"transition and {float(ch['figure_load']) * 1e3:g} fF on Q. EDFF010 with E = 1.", "",
             "- CK->Q: CK 50 % to Q 50 %, D set up 4.5 ns ahead (settled); mismatch = |rise - fall| / max.",
             f"- Setup and hold of D (data 50 % to CK 50 %, CK 50 % to data 50 %): a data edge passes "
             f"when the flop captures it and CK->Q is at most {100 * float(ch['constraint_pushout']):g} % "
             "over its settled value; the boundary by a 12-step bisection (0.85 ps). Rise/fall: the "
             "data edge's direction.",
             "- CK capacitance: the clock source's charge over its rising (falling) edge / vdd, Miller "
             "charge included (the characterizer's definition).",
             "- CK energy per clock cycle with Q still (D = Q): vdd x the supply charge over one clock "
             "cycle less the static current; the mean of Q = 0 and Q = 1 (each in brackets). The "
             "clock source's own energy is not counted.",
             "- The kit's Liberty is no yardstick (see /work/shared/notes/sequential-char.md): its "
             "simulated layout is.", "",
             "| cell | corner | sites | transistors | CK->Q rise ps | CK->Q fall ps | mismatch | "
             "Q rise tr ps | Q fall tr ps | setup D rise / fall ps | hold D rise / fall ps | "
             "CK cap rise / fall fF | CK energy fJ/cycle (Q=0, Q=1) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in res:
        s, n = info[r["tag"]]
        lines.append(
            f"| {r['tag']} | {r['corner']} | {s} | {n} | {r['rise'] * 1e3:.1f} | {r['fall'] * 1e3:.1f} | "
            f"{100 * r['mismatch']:.1f} % | {r['trise'] * 1e3:.1f} | {r['tfall'] * 1e3:.1f} | "
            f"{r['setup_d_rise'] * 1e3:.0f} / {r['setup_d_fall'] * 1e3:.0f} | "
            f"{r['hold_d_rise'] * 1e3:.0f} / {r['hold_d_fall'] * 1e3:.0f} | "
            f"{r['cap_rise'] * 1e3:.2f} / {r['cap_fall'] * 1e3:.2f} | "
            f"{r['energy'] * 1e3:.1f} ({r['energy_q0'] * 1e3:.1f}, {r['energy_q1'] * 1e3:.1f}) |")
    lines += goals(res, info)
    (HERE / "EDFF_vs_kit.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    raise SystemExit(cli(__doc__, CELL, KIT, RUN, measure, write_report))

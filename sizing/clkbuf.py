"""Size the clock buffers: sweep stage 1 (WP1, WN1) and stage 2's NMOS (WN2) of each CLKBUF drive
on its extracted layout, and pick the fastest sizing whose rise and fall agree.

Each candidate is built from cells/CLKBUF.sym with the map line's widths overridden, extracted by
Magic with R and C, and simulated at the spec's figure point (char.figure_slew, figure_load) at
the typical corner.  A candidate is balanced when its rise and fall delays, and its rise and fall
transitions, differ by at most limits.clock_rise_fall_mismatch of the larger.  Stage 2's PMOS
stays at its band's largest width (its rise is the weak edge); the finger counts stay the map's.

    python3 sizing/clkbuf.py [-j 2]        # writes sizing/CLKBUF.md and sizing/CLKBUF.png

The chosen widths are entered as a source edit into cells/widths.map and the source CDLs.
"""
from __future__ import annotations

import argparse
import itertools
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from kisym import cells, char, spec  # noqa: E402
from kisym.signoff import magic  # noqa: E402

# run folders: the checkout's build/ (never committed)
BUILD = Path(__file__).resolve().parent.parent / "build" / "sizing"

CELLS = ("CLKBUF010", "CLKBUF020", "CLKBUF040")
COARSE = {"WP1": (0.6, 0.9, 1.2, 1.5), "WN1": (0.42, 0.55, 0.75), "WN2": (0.45, 0.55, 0.65, 0.75)}
FINE = 0.05          # second pass: one step each way around the coarse winner
CORNER = "tt_025C_3v30"
LARGEST = {"WP": 1.5, "WN": 0.75}   # the P band's largest width; N: the library's fixed hvntm band
RUN = BUILD / "clkbuf"


def measure(cell: str, widths: dict, tag: str) -> dict:
    run = RUN / cell / tag
    try:
        c = cells.build(cell, widths=widths)
    except cells.SymbolicError as e:
        return {"widths": widths, "error": str(e)}
    gds = cells.write_gds(c, run / f"{cell}.gds")
    ex = magic.extract(gds, cell, run / "ext", mode="rc")
    if not ex.ran:
        return {"widths": widths, "error": ex.why}
    job = char.Job(cell, str(ex.netlist), cell, cells.logic(cell))
    b = char.Bench(CORNER, [job], run / "bench")
    m = b.figure(0)[("A", "Y")]
    return {"widths": widths, "rise": m["rise"]["delay"], "fall": m["fall"]["delay"],
            "trise": m["rise"]["trans"], "tfall": m["fall"]["trans"], "cin": m["rise"]["cin"]}


def mismatch(a: float, b: float) -> float:
    return abs(a - b) / max(a, b)


def score(r: dict, lim: float) -> tuple:
    """Balanced candidates first, fastest slower edge among them; else the least unbalanced."""
    md, mt = mismatch(r["rise"], r["fall"]), mismatch(r["trise"], r["tfall"])
    ok = md <= lim and mt <= lim
    return (0, max(r["rise"], r["fall"])) if ok else (1, max(md, mt))


def sweep(pool, cell: str, base: dict, grid: dict, tag: str) -> list[dict]:
    keys = list(grid)
    cands = [dict(base, **dict(zip(keys, v))) for v in itertools.product(*(grid[k] for k in keys))]
    futs = [pool.submit(measure, cell, w, f"{tag}{i}") for i, w in enumerate(cands)]
    return [f.result() for f in futs]


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("-j", type=int, default=2, help="parallel simulations (default 2)")
    args = ap.parse_args()
    lim = float(spec.load()["limits"]["clock_rise_fall_mismatch"])
    cmap = cells.read_map()
    results, chosen = {}, {}
    # a fresh process per candidate: libngspice loads the models more slowly each time it
    # loads them again in one process (kisym.char.run_corners)
    import multiprocessing as mp
    with ProcessPoolExecutor(max_workers=args.j, mp_context=mp.get_context("spawn"),
                             max_tasks_per_child=1) as pool:
        for cell in CELLS:
            base = dict(cmap[cell].widths)
            rs = [r for r in sweep(pool, cell, base, COARSE, "c") if "error" not in r]
            best = min(rs, key=lambda r: score(r, lim))
            fine = {k: tuple(sorted({round(best["widths"][k] + d, 3) for d in (-FINE, 0, FINE)
                                     if 0.42 - 1e-9 <= best["widths"][k] + d <= LARGEST[k[:2]] + 1e-9}))
                    for k in COARSE}
            rs += [r for r in sweep(pool, cell, base, fine, "f") if "error" not in r]
            results[cell] = rs
            chosen[cell] = min(rs, key=lambda r: score(r, lim))
            print(cell, chosen[cell], flush=True)
    write_report(results, chosen, lim)
    return 0


def write_report(results: dict, chosen: dict, lim: float) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(results), figsize=(4 * len(results), 3.6), sharey=True)
    for ax, (cell, rs) in zip(axes, results.items()):
        ax.scatter([100 * (r["rise"] - r["fall"]) / max(r["rise"], r["fall"]) for r in rs],
                   [1e3 * max(r["rise"], r["fall"]) for r in rs], s=10, c="0.5")
        c = chosen[cell]
        ax.scatter([100 * (c["rise"] - c["fall"]) / max(c["rise"], c["fall"])],
                   [1e3 * max(c["rise"], c["fall"])], s=40, c="r")
        ax.axvspan(-100 * lim, 100 * lim, color="g", alpha=0.15)
        ax.set_title(cell)
        ax.set_xlabel("(rise - fall) / max, %")
    axes[0].set_ylabel("slower edge, ps (0.1 ns, 10 fF, tt)")
    fig.tight_layout()
    fig.savefig(HERE / "CLKBUF.png", dpi=80)
    ch = spec.load()["char"]
    lines = ["# CLKBUF sizing", "",
             f"Written by `sizing/clkbuf.py`: every candidate extracted with R and C and simulated at "
             f"{ch['figure_slew']} ns input transition and {float(ch['figure_load']) * 1e3:g} fF at "
             f"{CORNER}. Balanced: rise and fall delays, and rise and fall transitions, within "
             f"limits.clock_rise_fall_mismatch = {lim:g}. Chosen: the fastest balanced candidate.",
             "", "![sweep](CLKBUF.png)", "",
             "| cell | candidates | WP1 | WN1 | WP2 | WN2 | NF2 | rise ps | fall ps | delay mismatch | "
             "rise tr ps | fall tr ps | transition mismatch |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, c in chosen.items():
        w = c["widths"]
        lines.append(f"| {cell} | {len(results[cell])} | {w['WP1']:g} | {w['WN1']:g} | {w['WP2']:g} | "
                     f"{w['WN2']:g} | {w['NF2']:g} | {c['rise'] * 1e3:.1f} | {c['fall'] * 1e3:.1f} | "
                     f"{100 * mismatch(c['rise'], c['fall']):.2f} % | {c['trise'] * 1e3:.1f} | "
                     f"{c['tfall'] * 1e3:.1f} | {100 * mismatch(c['trise'], c['tfall']):.2f} % |")
    (HERE / "CLKBUF.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    raise SystemExit(main())

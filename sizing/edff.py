"""Size EDFF010 (R2.3): sweep the clock inverters' and the output inverter's widths, measure CK->Q
rise and fall at the figure point at every spec corner, and choose the widths whose rise and fall
agree within limits.rise_fall_mismatch at every corner, preferring the lowest product of CK
energy per cycle (Q still) and slower edge at the typical corner among those.

Each candidate is EDFF010 with the map line's widths overridden (keys KEYS), built from
cells/EDFF.sym, written to GDS and extracted by Magic with R and C; before the layout exists
(--cdl), the hand CDL with the same devices' W changed.  All candidates of a corner sit in one
deck (sizing/flopbench.py), CHUNK at a time, so each transient measures them all.

    python3 sizing/edff.py [--cdl] [-j 2]    # writes sizing/EDFF.md and sizing/EDFF.png

The chosen widths are copied by hand into cells/widths.map and views/cdl/EDFF010.cdl.
"""
from __future__ import annotations

import argparse
import itertools
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import flopbench as fb  # noqa: E402
import kit_dff  # noqa: E402

from kisym import ROOT, cells, spec  # noqa: E402
from kisym.signoff import magic  # noqa: E402

CELL = "EDFF010"
# the sizing knobs: clock inverters (CK -> CKN -> CKP) and output inverter (B -> Q)
KEYS = ("WPC", "WNC", "WPQ", "WNQ")
# the hand CDL's devices behind each key (pre-layout sweep)
CDL_DEVICES = {"WPC": ("XMP_CKN", "XMP_CKP"), "WNC": ("XMN_CKN", "XMN_CKP"),
               "WPQ": ("XMP_Q",), "WNQ": ("XMN_Q",)}
# the map's width bands: 0.42 to 1.5 um (P), 0.42 to 0.75 um (N).  On the extracted layout Q's
# rise is the slow edge (B falls through the slave gate's NMOS once CKP has risen, after two
# inverters); a first grid over WPC 0.42-1.25, WNC 0.42-0.75, WPQ 1.0-1.5, WNQ 0.6-0.75 at tt
# balanced nothing below WPC 0.8 and put the CK energy 205-225 fJ, so this grid covers the rest
GRID = {"WPC": (0.8, 1.0, 1.2, 1.5), "WNC": (0.42, 0.5, 0.6),
        "WPQ": (1.3, 1.5), "WNQ": (0.5, 0.6, 0.7, 0.75)}
# second pass around the first pass's choice: these steps each way, inside the bands
FINE = {"WPC": (0.1,), "WNC": (0.05, 0.1), "WPQ": (0.1,), "WNQ": (0.05,)}
BAND = {"WP": (0.42, 1.5), "WN": (0.42, 0.75)}
CDL_GRID = {"WPC": (0.75, 1.0, 1.25, 1.5), "WNC": (0.42, 0.5, 0.75),
            "WPQ": (1.0, 1.25, 1.5), "WNQ": (0.5, 0.75)}
CHUNK = 16                  # candidates per deck
# a 10 ps max step keeps CK->Q within 0.2 ps of the characterizer's 2 ps step (dfxtp_1, tt) at a
# fifth of the time; the chosen widths are measured again at 2 ps by sizing/kit_dff.py
SWEEP_STEP = 10e-12
RUN = Path("/tmp/kisym_sizing_edff")


def tag(w: dict) -> str:
    return "_".join(f"{k}{w[k]:g}".replace(".", "p") for k in KEYS)


def cdl_variant(w: dict, out: Path) -> Path:
    """The hand CDL with the keys' devices at the candidate's widths, its subckt renamed."""
    text = (ROOT / "views" / "cdl" / f"{CELL}.cdl").read_text()
    for key, devs in CDL_DEVICES.items():
        for d in devs:
            pat = re.compile(rf"^({re.escape(d)}\s.*?\bW=)([0-9.]+)", re.M | re.I)
            text, n = pat.subn(lambda m: f"{m.group(1)}{w[key]:g}", text)
            if n != 1:
                raise ValueError(f"{CELL}.cdl: device {d} found {n} times")
    sub = f"{CELL}_{tag(w)}"
    text = re.sub(rf"^(\.SUBCKT|\.ENDS)\s+{CELL}\b", lambda m: f"{m.group(1)} {sub}", text,
                  flags=re.M | re.I)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def layout_variant(w: dict, run: Path) -> Path:
    """EDFF010 built with the candidate's widths, extracted with R and C, its subckt renamed."""
    base = dict(cells.read_map()[CELL].widths)
    c = cells.build(CELL, widths=dict(base, **w))
    gds = cells.write_gds(c, run / f"{CELL}.gds")
    ex = magic.extract(gds, CELL, run / "ext", mode="rc")
    if not ex.ran:
        raise RuntimeError(f"{CELL} {w}: extraction did not run: {ex.why}")
    return fb.renamed_subckt(ex.netlist, CELL, f"{CELL}_{tag(w)}", run / "renamed.spice")


def netlist(w: dict, cdl: bool) -> tuple[dict, str]:
    run = RUN / ("cdl" if cdl else "rc") / tag(w)
    try:
        p = cdl_variant(w, run / f"{CELL}.cdl") if cdl else layout_variant(w, run)
    except (cells.SymbolicError, RuntimeError, ValueError) as e:
        return w, f"error: {e}"
    return w, str(p)


def _measure(args):
    """One corner, one chunk of candidates, in a fresh process: CK->Q and CK energy."""
    corner, nets, run = args
    flops = [kit_dff.edff_flop(n, f"{CELL}_{tag(w)}", tag(w)) if w is not None
             else kit_dff.kit_flop(n) for w, n in nets]
    b = fb.FlopBench(corner, flops, Path(run), step=SWEEP_STEP)
    q, cyc = b.ck_to_q(), b.clock_cycle()
    return [{"widths": w, "corner": corner, **q[k], **cyc[k]} for k, (w, _) in enumerate(nets)]


def sweep(cands: list[dict], cdl: bool, jobs: int) -> dict:
    """{tag: {'widths': w, corner: {...}}} for every candidate that builds."""
    import multiprocessing as mp
    from concurrent.futures import ProcessPoolExecutor
    nets = [netlist(w, cdl) for w in cands]
    bad = [(w, n) for w, n in nets if n.startswith("error")]
    for w, n in bad:
        print(f"skipped {w}: {n}", flush=True)
    nets = [(w, n) for w, n in nets if not n.startswith("error")]
    todo = [(c, nets[i:i + CHUNK], str(RUN / ("cdl" if cdl else "rc") / f"{c}_{i}"))
            for c in spec.corners() for i in range(0, len(nets), CHUNK)]
    out: dict = {}
    with ProcessPoolExecutor(max_workers=jobs, mp_context=mp.get_context("spawn"),
                             max_tasks_per_child=1) as pool:
        for rs in pool.map(_measure, todo):
            for r in rs:
                e = out.setdefault(tag(r["widths"]), {"widths": r["widths"]})
                e[r["corner"]] = r
                print(f"{r['corner']} {tag(r['widths'])}: rise {r['rise'] * 1e3:.1f} fall "
                      f"{r['fall'] * 1e3:.1f} ps, CK {r['energy'] * 1e3:.1f} fJ", flush=True)
    return out


def worst_mismatch(e: dict) -> float:
    return max(fb.mismatch(e[c]["rise"], e[c]["fall"]) for c in spec.corners())


def score(e: dict, lim: float, tt: str, kit_slower: float) -> tuple:
    """Balanced at every corner first; then no slower at tt than the kit's dfxtp_1 on the bench
    (the issue's goal); then the lowest CK energy x slower edge at tt.  Else the least
    unbalanced."""
    m = worst_mismatch(e)
    r = e[tt]
    slower = max(r["rise"], r["fall"])
    return (0, int(slower > kit_slower), r["energy"] * slower) if m <= lim else (1, 1, m)


def kit_reference(jobs: int) -> dict:
    """The kit's dfxtp_1 on the sweep's bench (same step) at every corner."""
    import multiprocessing as mp
    from concurrent.futures import ProcessPoolExecutor
    net = str(kit_dff.kit_netlist(RUN / "kit"))
    todo = [(c, [(None, net)], str(RUN / "kit" / c)) for c in spec.corners()]
    with ProcessPoolExecutor(max_workers=jobs, mp_context=mp.get_context("spawn"),
                             max_tasks_per_child=1) as pool:
        return {r["corner"]: r for rs in pool.map(_measure, todo) for r in rs}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cdl", action="store_true", help="pre-layout: the hand CDL's devices")
    ap.add_argument("-j", type=int, default=2, help="parallel simulations (default 2)")
    ap.add_argument("--report", action="store_true", help="only rewrite the report from the last sweep")
    ap.add_argument("--fine", action="store_true", help="only the second pass, around the last sweep's choice")
    a = ap.parse_args()
    s = spec.load()
    lim = float(s["limits"]["rise_fall_mismatch"])
    tt = next(c for c, v in s["corners"].items() if v["process"] == "tt")
    saved = RUN / ("sweep_cdl.json" if a.cdl else "sweep_rc.json")
    saved_kit = RUN / "kit.json"
    if a.report or a.fine:
        done = json.loads(saved.read_text())
    else:
        grid = CDL_GRID if a.cdl else GRID
        cands = [dict(zip(KEYS, v)) for v in itertools.product(*(grid[k] for k in KEYS))]
        res = sweep(cands, a.cdl, a.j)
        done = [e for e in res.values() if all(c in e for c in spec.corners())]
        saved.write_text(json.dumps(done, indent=1))
    if not saved_kit.is_file():
        saved_kit.write_text(json.dumps(kit_reference(a.j), indent=1))
    kref = json.loads(saved_kit.read_text())
    kslow = max(kref[tt]["rise"], kref[tt]["fall"])
    best = min(done, key=lambda e: score(e, lim, tt, kslow))
    if (a.fine or not a.report) and not a.cdl:
        seen = {tag(e["widths"]) for e in done}
        axes = {k: sorted({round(best["widths"][k] + sgn * d, 3) for d in (0, *FINE[k]) for sgn in (-1, 1)
                           if BAND[k[:2]][0] - 1e-9 <= best["widths"][k] + sgn * d <= BAND[k[:2]][1] + 1e-9})
                for k in KEYS}
        fine = [w for w in (dict(zip(KEYS, v)) for v in itertools.product(*(axes[k] for k in KEYS)))
                if tag(w) not in seen]
        res = sweep(fine, False, a.j)
        done += [e for e in res.values() if all(c in e for c in spec.corners())]
        saved.write_text(json.dumps(done, indent=1))
        best = min(done, key=lambda e: score(e, lim, tt, kslow))
    write_report(done, best, lim, tt, a.cdl, kref)
    print("chosen", best["widths"], f"worst mismatch {100 * worst_mismatch(best):.2f} %")
    return 0


def write_report(done: list[dict], best: dict, lim: float, tt: str, cdl: bool, kref: dict) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    corners = list(spec.corners())
    fig, axes = plt.subplots(1, 2, figsize=(10, 4))
    ax = axes[0]
    for c, col in zip(corners, ("C0", "C1", "C2", "C3")):
        ax.scatter([100 * (e[c]["rise"] - e[c]["fall"]) / max(e[c]["rise"], e[c]["fall"]) for e in done],
                   [1e3 * max(e[c]["rise"], e[c]["fall"]) for e in done], s=8, c=col, label=c)
        b = best[c]
        ax.scatter([100 * (b["rise"] - b["fall"]) / max(b["rise"], b["fall"])],
                   [1e3 * max(b["rise"], b["fall"])], s=60, facecolors="none", edgecolors="r")
    ax.axvspan(-100 * lim, 100 * lim, color="g", alpha=0.12)
    ax.set_xlabel("CK->Q (rise - fall) / max, %")
    ax.set_ylabel("slower CK->Q edge, ps")
    ax.legend(fontsize=7)
    ax = axes[1]
    ok = [e for e in done if worst_mismatch(e) <= lim]
    no = [e for e in done if worst_mismatch(e) > lim]
    for grp, col, lab in ((no, "0.6", "unbalanced at some corner"), (ok, "g", "balanced at every corner")):
        ax.scatter([1e3 * max(e[tt]["rise"], e[tt]["fall"]) for e in grp],
                   [1e3 * e[tt]["energy"] for e in grp], s=10, c=col, label=lab)
    ax.scatter([1e3 * max(best[tt]["rise"], best[tt]["fall"])], [1e3 * best[tt]["energy"]], s=60,
               facecolors="none", edgecolors="r", label="chosen")
    k = kref[tt]
    ax.scatter([1e3 * max(k["rise"], k["fall"])], [1e3 * k["energy"]], s=40, marker="x", c="k",
               label="kit dfxtp_1")
    ax.axvline(1e3 * max(k["rise"], k["fall"]), color="k", lw=0.5, ls=":")
    ax.set_xlabel(f"slower CK->Q edge at {tt}, ps")
    ax.set_ylabel(f"CK energy per cycle, Q still, at {tt}, fJ")
    ax.legend(fontsize=7)
    fig.suptitle(f"{CELL} sizing ({'hand CDL, pre-layout' if cdl else 'extracted layout, R and C'})")
    fig.tight_layout()
    name = "EDFF_cdl" if cdl else "EDFF"
    fig.savefig(HERE / f"{name}.png", dpi=80)
    ch = spec.load()["char"]
    w = best["widths"]
    lines = [f"# {CELL} sizing{' (pre-layout, hand CDL)' if cdl else ''}", "",
             f"Written by `sizing/edff.py{' --cdl' if cdl else ''}`: {len(done)} candidates over the "
             f"clock inverters (WPC, WNC: both inverters CK->CKN->CKP) and the output inverter "
             f"(WPQ, WNQ), each "
             + ("the hand CDL with those devices' W changed (no parasitics)" if cdl else
                "built from cells/EDFF.sym, extracted by Magic with R and C") +
             f", simulated by `sizing/flopbench.py` at {ch['figure_slew']} ns clock transition and "
             f"{float(ch['figure_load']) * 1e3:g} fF at every corner (D set up 4.5 ns ahead, E = 1). "
             f"Balanced: CK->Q rise and fall within limits.rise_fall_mismatch = {lim:g} of the larger "
             f"at every corner. Chosen: among the balanced candidates no slower at {tt} than the kit's "
             f"dfxtp_1 on the same bench (the issue's goal), the one with the lowest CK energy per "
             f"cycle (Q still) x slower edge at {tt}. The sweep's bench runs at a 10 ps max step "
             f"(within 0.2 ps of the characterizer's 2 ps); `sizing/EDFF_vs_kit.md` has the chosen "
             f"cell's figures at 2 ps.", "",
             f"![sweep]({name}.png)", "",
             f"Chosen: WPC={w['WPC']:g} WNC={w['WNC']:g} WPQ={w['WPQ']:g} WNQ={w['WNQ']:g} "
             f"(output P/N {w['WPQ'] / w['WNQ']:.2f}, clock inverters P/N {w['WPC'] / w['WNC']:.2f}).", "",
             "| corner, cell | CK->Q rise ps | CK->Q fall ps | mismatch | CK energy fJ/cycle | CK cap fF |",
             "|---|---|---|---|---|---|"]
    for c in corners:
        for who, r in ((CELL, best[c]), ("kit dfxtp_1", kref[c])):
            lines.append(f"| {c} {who} | {r['rise'] * 1e3:.1f} | {r['fall'] * 1e3:.1f} | "
                         f"{100 * fb.mismatch(r['rise'], r['fall']):.2f} % | {r['energy'] * 1e3:.1f} | "
                         f"{max(r['cap_rise'], r['cap_fall']) * 1e3:.2f} |")
    lines += ["", "## Candidates", "",
              "| WPC | WNC | WPQ | WNQ | " + " | ".join(f"{c} rise / fall ps" for c in corners)
              + " | worst mismatch | CK energy fJ at tt |",
              "|---|---|---|---|" + "---|" * len(corners) + "---|---|"]
    kslow = max(kref[tt]["rise"], kref[tt]["fall"])
    for e in sorted(done, key=lambda e: score(e, lim, tt, kslow)):
        w = e["widths"]
        lines.append(f"| {w['WPC']:g} | {w['WNC']:g} | {w['WPQ']:g} | {w['WNQ']:g} | "
                     + " | ".join(f"{e[c]['rise'] * 1e3:.1f} / {e[c]['fall'] * 1e3:.1f}" for c in corners)
                     + f" | {100 * worst_mismatch(e):.2f} % | {e[tt]['energy'] * 1e3:.1f} |")
    (HERE / f"{name}.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    raise SystemExit(main())

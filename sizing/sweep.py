"""The flop sizing sweep shared by sizing/edff.py and sizing/sdffr.py (R2.3): sweep the clock
inverters' and the output inverter's widths, measure CK->Q rise and fall at the figure point at
every spec corner, and choose the widths whose rise and fall agree within
limits.rise_fall_mismatch at every corner; among those, the ones no slower at the typical corner
than the kit flop of the same job on the same bench (the issues' goal) first, then the lowest
product of CK energy per cycle (Q still) and slower edge at the typical corner.

Each candidate is the cell with the map line's widths overridden (keys KEYS), built from its
symbolic description, written to GDS and extracted by Magic with R and C; before the layout
exists (--cdl), the source CDL with the same devices' W changed.  All candidates of a corner sit in
one deck (sizing/flopbench.py), CHUNK at a time, so each transient measures them all.  A Target
says what differs between the flops: the cell, its grids, how its pins sit on the bench, the kit
flop it is compared with.
"""
from __future__ import annotations

import argparse
import itertools
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import flopbench as fb  # noqa: E402
import kit_dff  # noqa: E402

from kisym import ROOT, cells, spec  # noqa: E402
from kisym.signoff import magic  # noqa: E402

# the sizing knobs: clock inverters (CK -> CKN -> CKP) and output inverter (B -> Q)
KEYS = ("WPC", "WNC", "WPQ", "WNQ")
# the source CDL's devices behind each key (pre-layout sweep); every flop's CDL names them so
CDL_DEVICES = {"WPC": ("XMP_CKN", "XMP_CKP"), "WNC": ("XMN_CKN", "XMN_CKP"),
               "WPQ": ("XMP_Q",), "WNQ": ("XMN_Q",)}
# the map's width bands: 0.42 to 1.5 um (P), 0.42 to 0.75 um (N)
BAND = {"WP": (0.42, 1.5), "WN": (0.42, 0.75)}
CHUNK = 16                  # candidates per deck
# a 10 ps max step keeps CK->Q within 0.2 ps of the characterizer's 2 ps step (dfxtp_1, tt) at a
# fifth of the time; the chosen widths are measured again at 2 ps by the kit comparison
SWEEP_STEP = 10e-12


@dataclass(frozen=True)
class Target:
    cell: str                   # EDFF010
    stem: str                   # report names: <stem>.md/.png, <stem>_cdl.md/.png
    script: str                 # the script that writes them, for the report's first line
    grid: dict                  # key -> widths of the first pass on the extracted layout
    cdl_grid: dict              # ... on the source CDL
    fine: dict                  # key -> steps each way of the second pass (extracted layout)
    flop: Callable              # (netlist, subckt, tag) -> flopbench.Flop with the cell's pins
    kit: str                    # the kit flop of the same job (dfxtp_1)
    kit_flop: Callable          # netlist -> flopbench.Flop
    inputs: str                 # how the other inputs sit, for the report ("E = 1")
    run: Path                   # run folder

    @property
    def sym(self) -> str:
        return cells.read_map()[self.cell].description if self.cell in cells.names() else self.stem


def tag(w: dict) -> str:
    return "_".join(f"{k}{w[k]:g}".replace(".", "p") for k in KEYS)


def cdl_variant(t: Target, w: dict, out: Path) -> Path:
    """The source CDL with the keys' devices at the candidate's widths, its subckt renamed."""
    text = (ROOT / "views" / "cdl" / f"{t.cell}.cdl").read_text()
    for key, devs in CDL_DEVICES.items():
        for d in devs:
            pat = re.compile(rf"^({re.escape(d)}\s.*?\bW=)([0-9.]+)", re.M | re.I)
            text, n = pat.subn(lambda m: f"{m.group(1)}{w[key]:g}", text)
            if n != 1:
                raise ValueError(f"{t.cell}.cdl: device {d} found {n} times")
    sub = f"{t.cell}_{tag(w)}"
    text = re.sub(rf"^(\.SUBCKT|\.ENDS)\s+{t.cell}\b", lambda m: f"{m.group(1)} {sub}", text,
                  flags=re.M | re.I)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def layout_variant(t: Target, w: dict, run: Path) -> Path:
    """The cell built with the candidate's widths, extracted with R and C, its subckt renamed."""
    base = dict(cells.read_map()[t.cell].widths)
    c = cells.build(t.cell, widths=dict(base, **w))
    gds = cells.write_gds(c, run / f"{t.cell}.gds")
    ex = magic.extract(gds, t.cell, run / "ext", mode="rc")
    if not ex.ran:
        raise RuntimeError(f"{t.cell} {w}: extraction did not run: {ex.why}")
    return fb.renamed_subckt(ex.netlist, t.cell, f"{t.cell}_{tag(w)}", run / "renamed.spice")


def netlist(t: Target, w: dict, cdl: bool) -> tuple[dict, str]:
    run = t.run / ("cdl" if cdl else "rc") / tag(w)
    try:
        p = cdl_variant(t, w, run / f"{t.cell}.cdl") if cdl else layout_variant(t, w, run)
    except (cells.SymbolicError, RuntimeError, ValueError) as e:
        return w, f"error: {e}"
    return w, str(p)


def _measure(args):
    """One corner, one chunk of candidates, in a fresh process: CK->Q and CK energy."""
    t, corner, nets, run = args
    flops = [t.flop(n, f"{t.cell}_{tag(w)}", tag(w)) if w is not None else t.kit_flop(n)
             for w, n in nets]
    b = fb.FlopBench(corner, flops, Path(run), step=SWEEP_STEP)
    q, cyc = b.ck_to_q(), b.clock_cycle()
    return [{"widths": w, "corner": corner, **q[k], **cyc[k]} for k, (w, _) in enumerate(nets)]


def _pool(jobs: int):
    import multiprocessing as mp
    from concurrent.futures import ProcessPoolExecutor
    # a fresh process per deck: libngspice keeps one circuit database per process
    return ProcessPoolExecutor(max_workers=jobs, mp_context=mp.get_context("spawn"),
                               max_tasks_per_child=1)


def sweep(t: Target, cands: list[dict], cdl: bool, jobs: int) -> dict:
    """{tag: {'widths': w, corner: {...}}} for every candidate that builds."""
    nets = [netlist(t, w, cdl) for w in cands]
    bad = [(w, n) for w, n in nets if n.startswith("error")]
    for w, n in bad:
        print(f"skipped {w}: {n}", flush=True)
    nets = [(w, n) for w, n in nets if not n.startswith("error")]
    todo = [(t, c, nets[i:i + CHUNK], str(t.run / ("cdl" if cdl else "rc") / f"{c}_{i}"))
            for c in spec.corners() for i in range(0, len(nets), CHUNK)]
    out: dict = {}
    with _pool(jobs) as pool:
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
    """Balanced at every corner first; then no slower at tt than the kit flop on the bench
    (the issues' goal); then the lowest CK energy x slower edge at tt.  Else the least
    unbalanced."""
    m = worst_mismatch(e)
    r = e[tt]
    slower = max(r["rise"], r["fall"])
    return (0, int(slower > kit_slower), r["energy"] * slower) if m <= lim else (1, 1, m)


def kit_reference(t: Target, jobs: int) -> dict:
    """The kit flop on the sweep's bench (same step) at every corner."""
    net = str(kit_dff.kit_netlist(t.run / "kit", t.kit))
    todo = [(t, c, [(None, net)], str(t.run / "kit" / c)) for c in spec.corners()]
    with _pool(jobs) as pool:
        return {r["corner"]: r for rs in pool.map(_measure, todo) for r in rs}


def fine_candidates(t: Target, best: dict, seen: set) -> list[dict]:
    """The second pass: FINE steps each way of the first pass's choice, inside the bands."""
    axes = {k: sorted({round(best["widths"][k] + sgn * d, 3) for d in (0, *t.fine[k]) for sgn in (-1, 1)
                       if BAND[k[:2]][0] - 1e-9 <= best["widths"][k] + sgn * d <= BAND[k[:2]][1] + 1e-9})
            for k in KEYS}
    return [w for w in (dict(zip(KEYS, v)) for v in itertools.product(*(axes[k] for k in KEYS)))
            if tag(w) not in seen]


def main(t: Target, doc: str) -> int:
    ap = argparse.ArgumentParser(description=doc.split("\n\n")[0])
    ap.add_argument("--cdl", action="store_true", help="pre-layout: the source CDL's devices")
    ap.add_argument("-j", type=int, default=2, help="parallel simulations (default 2)")
    ap.add_argument("--report", action="store_true", help="only rewrite the report from the last sweep")
    ap.add_argument("--fine", action="store_true", help="only the second pass, around the last sweep's choice")
    a = ap.parse_args()
    s = spec.load()
    lim = float(s["limits"]["rise_fall_mismatch"])
    tt = next(c for c, v in s["corners"].items() if v["process"] == "tt")
    t.run.mkdir(parents=True, exist_ok=True)
    saved = t.run / ("sweep_cdl.json" if a.cdl else "sweep_rc.json")
    saved_kit = t.run / "kit.json"
    if a.report or a.fine:
        done = json.loads(saved.read_text())
    else:
        grid = t.cdl_grid if a.cdl else t.grid
        cands = [dict(zip(KEYS, v)) for v in itertools.product(*(grid[k] for k in KEYS))]
        res = sweep(t, cands, a.cdl, a.j)
        done = [e for e in res.values() if all(c in e for c in spec.corners())]
        saved.write_text(json.dumps(done, indent=1))
    if not saved_kit.is_file():
        saved_kit.write_text(json.dumps(kit_reference(t, a.j), indent=1))
    kref = json.loads(saved_kit.read_text())
    kslow = max(kref[tt]["rise"], kref[tt]["fall"])
    best = min(done, key=lambda e: score(e, lim, tt, kslow))
    if (a.fine or not a.report) and not a.cdl:
        res = sweep(t, fine_candidates(t, best, {tag(e["widths"]) for e in done}), False, a.j)
        done += [e for e in res.values() if all(c in e for c in spec.corners())]
        saved.write_text(json.dumps(done, indent=1))
        best = min(done, key=lambda e: score(e, lim, tt, kslow))
    write_report(t, done, best, lim, tt, a.cdl, kref)
    print("chosen", best["widths"], f"worst mismatch {100 * worst_mismatch(best):.2f} %")
    return 0


def least_energy(t: Target, done: list[dict], lim: float, tt: str, kref: dict) -> list[str]:
    """A line on how low the CK energy goes in the sweep (whether the energy goal is within the
    knobs' reach), against the kit flop's."""
    def say(e):
        w, r = e["widths"], e[tt]
        return (f"{r['energy'] * 1e3:.1f} fJ (" + " ".join(f"{k}={w[k]:g}" for k in KEYS)
                + f", CK->Q {r['rise'] * 1e3:.1f} / {r['fall'] * 1e3:.1f} ps)")
    kslow = max(kref[tt]["rise"], kref[tt]["fall"])
    low = min(done, key=lambda e: e[tt]["energy"])
    ok = [e for e in done if worst_mismatch(e) <= lim and max(e[tt]["rise"], e[tt]["fall"]) <= kslow]
    line = f"Lowest CK energy per cycle at {tt} of any candidate: {say(low)}"
    if ok:
        line += f"; of the balanced ones no slower than {t.kit}: {say(min(ok, key=lambda e: e[tt]['energy']))}"
    return [line + f"; the kit's {t.kit} on the same bench: {kref[tt]['energy'] * 1e3:.1f} fJ."]


def write_report(t: Target, done: list[dict], best: dict, lim: float, tt: str, cdl: bool,
                 kref: dict) -> None:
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
               label=f"kit {t.kit}")
    ax.axvline(1e3 * max(k["rise"], k["fall"]), color="k", lw=0.5, ls=":")
    ax.set_xlabel(f"slower CK->Q edge at {tt}, ps")
    ax.set_ylabel(f"CK energy per cycle, Q still, at {tt}, fJ")
    ax.legend(fontsize=7)
    fig.suptitle(f"{t.cell} sizing ({'source CDL, pre-layout' if cdl else 'extracted layout, R and C'})")
    fig.tight_layout()
    name = f"{t.stem}_cdl" if cdl else t.stem
    fig.savefig(HERE / f"{name}.png", dpi=80)
    ch = spec.load()["char"]
    w = best["widths"]
    lines = [f"# {t.cell} sizing{' (pre-layout, source CDL)' if cdl else ''}", "",
             f"Written by `{t.script}{' --cdl' if cdl else ''}`: {len(done)} candidates over the "
             f"clock inverters (WPC, WNC: both inverters CK->CKN->CKP) and the output inverter "
             f"(WPQ, WNQ), each "
             + ("the source CDL with those devices' W changed (no parasitics)" if cdl else
                f"built from cells/{t.sym}.sym, extracted by Magic with R and C") +
             f", simulated by `sizing/flopbench.py` at {ch['figure_slew']} ns clock transition and "
             f"{float(ch['figure_load']) * 1e3:g} fF at every corner (D set up 4.5 ns ahead, {t.inputs}). "
             f"Balanced: CK->Q rise and fall within limits.rise_fall_mismatch = {lim:g} of the larger "
             f"at every corner. Chosen: among the balanced candidates no slower at {tt} than the kit's "
             f"{t.kit} on the same bench (the issue's goal), the one with the lowest CK energy per "
             f"cycle (Q still) x slower edge at {tt}. The sweep's bench runs at a 10 ps max step "
             f"(within 0.2 ps of the characterizer's 2 ps); `sizing/{t.stem}_vs_kit.md` has the chosen "
             f"cell's figures at 2 ps.", "",
             f"![sweep]({name}.png)", "",
             f"Chosen: WPC={w['WPC']:g} WNC={w['WNC']:g} WPQ={w['WPQ']:g} WNQ={w['WNQ']:g} "
             f"(output P/N {w['WPQ'] / w['WNQ']:.2f}, clock inverters P/N {w['WPC'] / w['WNC']:.2f}).", "",
             *least_energy(t, done, lim, tt, kref), "",
             "| corner, cell | CK->Q rise ps | CK->Q fall ps | mismatch | CK energy fJ/cycle | CK cap fF |",
             "|---|---|---|---|---|---|"]
    for c in corners:
        for who, r in ((t.cell, best[c]), (f"kit {t.kit}", kref[c])):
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

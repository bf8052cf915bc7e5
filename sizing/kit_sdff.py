"""SDFFR010 and the kit's sdfrtp_1 (the same function: mux-scan D flop, active-low asynchronous
clear) on one bench (sizing/flopbench.py), the same stimulus at every spec corner:
CK->Q, RN->Q, setup and hold of D, SI and SE, recovery and removal of RN, CK capacitance and CK
energy per cycle with Q still, sites and transistors.

    python3 sizing/kit_sdff.py [--cdl] [-j 2]   # writes sizing/SDFFR_vs_kit.md

--cdl (or no SDFFR010 in cells/widths.map yet): SDFFR010 from its source CDL, without parasitics.
The kit cell's pins: CLK, D, SCD (scan in), SCE (scan enable), RESET_B, Q.
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import flopbench as fb  # noqa: E402
import kit as kitbench  # noqa: E402
import kit_dff  # noqa: E402

from kisym import spec  # noqa: E402

# run folders: the checkout's build/ (never committed)
BUILD = Path(__file__).resolve().parent.parent / "build" / "sizing"

CELL = "SDFFR010"
KIT = "sdfrtp_1"
RUN = BUILD / "kit_sdff"
PINS = ("d", "si", "se")
# sdfrtp_1 at tt as a separate plain-ngspice bench measured it on the same extraction
# (/work/shared/notes/sequential-char.md; 1 ps max step, reltol 1e-4): ps, fF, fJ
NOTES = {"rise": 645.1, "fall": 689.1, "rn_q_ck_high": 750, "rn_q_ck_low": 645, "cap_rise": 3.17,
         "energy": 200.8, "setup_d_rise": 477, "setup_d_fall": 656, "hold_d_rise": -329,
         "hold_d_fall": -390}
# what the report and the goals call the flop's CK energy: the largest over the states that
# keep Q still (SE, D, SI each way, Q the bit they select)
ENERGY = "energy_max"


def sdffr_flop(netlist: str | Path, subckt: str = CELL, tag: str = CELL) -> fb.Flop:
    return fb.Flop(tag, str(netlist), subckt, ck="CK", d="D", q="Q", si="SI", se="SE", rn="RN")


def kit_flop(netlist: str | Path) -> fb.Flop:
    # SCD is the scan input, SCE the scan enable, RESET_B the active-low clear
    return fb.Flop(KIT, str(netlist), kitbench.PREFIX + KIT, ck="CLK", d="D", q="Q", si="SCD",
                   se="SCE", rn="RESET_B")


def measure(net: Path, knet: Path, run: Path, jobs: int = 2, constraints: bool = True,
            cycle_at: set | None = None) -> list[dict]:
    """Both flops' figures at every corner (kit_dff.figures), the scan and clear arcs too, each
    flop in its own deck: with both extracted flops in one deck at ff_n40C_3v60, libngspice
    (ngspice 45, ngbehavior=hsa) never gets past the measured clock edge's ramp start (7 ns) in
    the falling CK->Q run at the 2 ps step, while each flop alone, or 1, 4 and 10 ps, pass."""
    return kit_dff.all_corners([sdffr_flop(net), kit_flop(knet)], run, constraints=constraints,
                               jobs=jobs, cycle_at=cycle_at, apart=True, pins=PINS, reset=True,
                               every=True)


def _ps(x: float) -> str:
    return f"{x * 1e3:.0f}"


def write_report(res: list[dict], info: dict, from_cdl: bool) -> None:
    ch = spec.load()["char"]
    src = (f"{CELL} from its source CDL (no parasitics: the layout is not drawn yet), {KIT} "
           "extracted by Magic with R and C from the kit's GDS" if from_cdl else
           "both extracted by Magic with R and C from their GDS")
    lines = [f"# {CELL} against the kit's {KIT}, on one bench", "",
             f"Written by `sizing/kit_sdff.py`: {src}; each flop in a deck of its own at each corner "
             "(both in one deck stall ngspice at ff: kit_sdff.measure), the same stimulus, simulated "
             f"by `sizing/flopbench.py` (libngspice, {ch['tran_step_ps']} ps max step; the "
             f"constraint searches 10 ps) at {ch['figure_slew']} ns transition on every input and "
             f"{float(ch['figure_load']) * 1e3:g} fF on Q. Roles: {CELL} CK, D, SI, SE, RN; {KIT} "
             "CLK, D, SCD, SCE, RESET_B.", "",
             "- CK->Q: CK 50 % to Q 50 %, SE = 0, RN = 1, D set up 4.5 ns ahead (settled); "
             "mismatch = |rise - fall| / max.",
             "- RN->Q: RN 50 % to Q 50 % clearing a stored 1, RN falling 1.5 ns before the clock's "
             "rising edge (CK low) and 1.5 ns after it (CK high); the larger is the figure.",
             f"- Setup and hold of D, SI, SE (edge 50 % to CK 50 %, CK 50 % to edge 50 %), for the "
             f"pin's rising and falling edge: a data edge passes when the flop captures it and CK->Q "
             f"is at most {100 * float(ch['constraint_pushout']):g} % over its settled value; the "
             "boundary by a 12-step bisection (0.85 ps), the largest over the other mux inputs' "
             "levels in which the pin decides the captured bit (SE: D and SI apart). Hold: the "
             "edge after CK that must not be captured.",
             f"- Recovery of RN: its release before CK with D = 1 must be captured within the "
             f"push-out; removal: its release after CK must leave Q cleared, within "
             f"{100 * float(ch['constraint_glitch']):g} % of vdd of its rail.",
             "- CK capacitance: the clock source's charge over its rising (falling) edge / vdd, "
             "Miller charge included, the largest over the states below.",
             "- CK energy per clock cycle with Q still: vdd x the supply charge over one clock cycle "
             "less the static current, in each of the 8 levels of SE, D, SI (Q the bit they "
             "select); the largest is the figure, the mean of D = Q = 0 and 1 with SE = SI = 0 (the "
             "sizing sweep's figure) in brackets. The clock source's own energy is not counted.",
             "- The kit's Liberty is no yardstick (see /work/shared/notes/sequential-char.md): its "
             "simulated layout is.", "",
             "| cell | corner | sites | transistors | CK->Q rise / fall ps | mismatch | Q tr rise / "
             "fall ps | RN->Q ps (CK low / high) | recovery ps | removal ps | CK cap rise / fall fF | "
             "CK energy fJ/cycle (D=Q mean) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in res:
        s, n = info[r["tag"]]
        lines.append(
            f"| {r['tag']} | {r['corner']} | {s} | {n} | {r['rise'] * 1e3:.1f} / {r['fall'] * 1e3:.1f} | "
            f"{100 * r['mismatch']:.1f} % | {r['trise'] * 1e3:.1f} / {r['tfall'] * 1e3:.1f} | "
            f"{r['rn_q'] * 1e3:.1f} ({r['rn_q_ck_low'] * 1e3:.1f} / {r['rn_q_ck_high'] * 1e3:.1f}) | "
            f"{_ps(r['recovery'])} | {_ps(r['removal'])} | "
            f"{r['cap_rise'] * 1e3:.2f} / {r['cap_fall'] * 1e3:.2f} | "
            f"{r[ENERGY] * 1e3:.1f} ({r['energy'] * 1e3:.1f}) |")
    lines += ["", "## Setup and hold, ps (pin rising / falling)", "",
              "| cell | corner | " + " | ".join(f"{k} {p.upper()}" for p in PINS for k in ("setup", "hold")) + " |",
              "|---|---|" + "---|" * (2 * len(PINS))]
    for r in res:
        lines.append(f"| {r['tag']} | {r['corner']} | " + " | ".join(
            f"{_ps(r[f'{k}_{p}_rise'])} / {_ps(r[f'{k}_{p}_fall'])}" for p in PINS for k in ("setup", "hold")) + " |")
    states = list(res[0]["energy_states"])
    lines += ["", "## CK energy per cycle in each state that keeps Q still, fJ", "",
              "| cell | corner | " + " | ".join(states) + " |", "|---|---|" + "---|" * len(states)]
    for r in res:
        lines.append(f"| {r['tag']} | {r['corner']} | "
                     + " | ".join(f"{r['energy_states'][st] * 1e3:.1f}" for st in states) + " |")
    tt = next(c for c, v in spec.load()["corners"].items() if v["process"] == "tt")
    k = next(r for r in res if r["tag"] == KIT and r["corner"] == tt)
    lines += ["", f"## {KIT} against the figures measured elsewhere ({tt})", "",
              "/work/shared/notes/sequential-char.md gives the kit flop's figures from a separate "
              "plain-ngspice bench on the same extraction (1 ps max step). The largest differences: "
              "hold of rising D, 13 ps (-317 and -316 ps here with SI = 0 and 1 on the kit flop "
              "alone, the same boundary at a 10, 2 and 1 ps search step: neither the side state nor "
              "the step explains it; a hold boundary lies where the push-out reaches 10 %, so it "
              "follows the reference CK->Q and how long before the clock the captured value was set "
              "up, which the notes do not state), and RN->Q with CK low, 16 ps (2.4 %: it moves by "
              "3 ps whether RN falls 1.5 or 4.5 ns before the clock edge and by 2 ps with D = 0 "
              "instead of 1; the notes do not state their RN timing).", "",
              "| figure | notes | this bench | difference |", "|---|---|---|---|"]
    for key, ref in NOTES.items():
        unit, nd = ("fF", 2) if key.startswith("cap") else ("fJ", 1) if key.startswith("energy") else ("ps", 1)
        mine = k[key] * 1e3
        lines.append(f"| {key} | {ref:g} {unit} | {mine:.{nd}f} {unit} | {mine - ref:+.{nd}f} {unit} "
                     f"({100 * (mine - ref) / abs(ref):+.1f} %) |")
    lines += kit_dff.goals(res, info, CELL, KIT, "issue 9", "sdffr_sites", ENERGY,
                           "Q still, largest state")
    if from_cdl:
        lines += ["", f"From the source CDL these goals say little: EDFF010's CK->Q grew from 394 to "
                  "608 ps and its CK energy from 87 to 233 fJ between its source CDL and its extracted "
                  "layout (sizing/EDFF_cdl.md, sizing/EDFF_vs_kit.md)."]
    else:
        lines += ["", "The CK energy goal is out of the sizing knobs' reach: over the whole sweep "
                  "(sizing/SDFFR.md) the lowest CK energy at tt is 214 fJ (D = Q mean, both clock "
                  "inverters at 0.42 um, where CK->Q is 831 / 732 ps). Of the chosen cell's 245 fJ (D = Q "
                  "mean) the extraction's wire capacitance takes 131 (sizing/energy_split.py): on one "
                  "bench at tt the same extraction without its C elements draws 114 fJ per cycle, without the junction "
                  "areas too 103 fJ, and the source CDL at the same widths 103 fJ. Most of it sits on "
                  "the two clock nets, CKN 6.9 fF and CKP 4.6 fF to the substrate (11.5 fF x vdd^2 = "
                  "125 fJ per cycle), so the gap is the layout's clock wiring, not the widths."]
    (HERE / "SDFFR_vs_kit.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    raise SystemExit(kit_dff.cli(__doc__, CELL, KIT, RUN, measure, write_report))

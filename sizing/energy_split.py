"""Where a flop's CK energy per cycle goes (the figures behind sizing/SDFFR_vs_kit.md's note on
the energy goal): its extraction with R and C, the same without its C elements (the wires'
capacitance), without the devices' junction areas too, and its source CDL, all in one deck at tt on
the flop bench (sizing/flopbench.py, D = Q mean); then the wire capacitance to other nets, per
net, largest first.

    python3 sizing/energy_split.py [SDFFR010]
"""
from __future__ import annotations

import collections
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import flopbench as fb  # noqa: E402
import kit_dff  # noqa: E402
import kit_sdff  # noqa: E402

from kisym import cells, spec  # noqa: E402

# run folders: the checkout's build/ (never committed)
BUILD = Path(__file__).resolve().parent.parent / "build" / "sizing"

FLOPS = {kit_sdff.CELL: kit_sdff.sdffr_flop, kit_dff.CELL: kit_dff.edff_flop}
RUN = BUILD / "energy_split"
CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fp]?)\s*$", re.I)
SUPPLIES = {"VPWR", "VGND", "VPB", "VNB"}


def variants(cell: str, run: Path) -> dict[str, Path]:
    """name -> netlist whose subckt is named `<cell>_<name>`."""
    ext = kit_dff.cell_netlist(cell, run)
    text = ext.read_text()
    noc = "\n".join(ln for ln in text.splitlines() if not CAP.match(ln)) + "\n"
    noj = re.sub(r"\s(ad|as|pd|ps)=\S+", "", noc, flags=re.I)
    out = {}
    for name, t in (("extracted", text), ("no_wire_c", noc), ("no_wire_c_no_junction", noj),
                    ("cdl", cells.cdl(cell).read_text())):
        p = run / f"{name}.spice"
        p.write_text(t)
        out[name] = fb.renamed_subckt(p, cell, f"{cell}_{name}", run / f"{name}_renamed.spice")
    return out


def wire_caps(netlist: Path) -> list[tuple[str, float]]:
    """(net, fF) of the C elements between a signal net and anything else, largest first."""
    tot: collections.Counter = collections.Counter()
    for ln in netlist.read_text().splitlines():
        m = CAP.match(ln)
        if not m:
            continue
        a, b, v, unit = m.groups()
        f = float(v) * {"f": 1.0, "p": 1e3, "": 1e15}[unit.lower()]
        for n in (a.split(".")[0], b.split(".")[0]):
            if n.upper() not in SUPPLIES:
                tot[n] += f
    return tot.most_common()


def clock_nets(netlist: Path, ck: str = "CK") -> dict[str, str]:
    """Extracted net -> CKN, CKP: the outputs of the inverter on CK and of the one after it."""
    devs = [ln.split()[1:5] for ln in netlist.read_text().splitlines() if re.match(r"^X", ln)]
    base = [[t.split(".")[0] for t in d] for d in devs]

    def driven_by(gate):
        return {n for d, g, s, _ in base if g == gate for n in (d, s) if n.upper() not in SUPPLIES}
    out = {}
    for n in driven_by(ck):
        out[n] = "CKN"
        for m in driven_by(n):
            if any(g == n and ({d, s} & SUPPLIES) for d, g, s, _ in base if m in (d, s)):
                out[m] = "CKP"
    return out


def main() -> int:
    cell = sys.argv[1] if len(sys.argv) > 1 else kit_sdff.CELL
    run = RUN / cell
    run.mkdir(parents=True, exist_ok=True)
    nets = variants(cell, run)
    tt = next(c for c, v in spec.load()["corners"].items() if v["process"] == "tt")
    flops = [FLOPS[cell](p, f"{cell}_{n}", n) for n, p in nets.items()]
    b = fb.FlopBench(tt, flops, run / tt)
    for f, c in zip(flops, b.clock_cycle()):
        print(f"{f.tag}: CK energy {c['energy'] * 1e3:.1f} fJ per cycle (D = Q mean), "
              f"CK cap {max(c['cap_rise'], c['cap_fall']) * 1e3:.2f} fF")
    names = clock_nets(nets["extracted"])
    print("wire capacitance per signal net, fF:",
          ", ".join(f"{n}{' (' + names[n] + ')' if n in names else ''} {v:.2f}"
                    for n, v in wire_caps(nets["extracted"])[:8]))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

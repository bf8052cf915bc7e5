"""The TAP cell's stated DC test: what it ties to what, and through how much resistance.

- Ties: a copy of the cell gets two probe labels, one on its nwell (NW) and one on the
  p-substrate beside it (PSUB), and is extracted by Magic.  A probe on a node that already
  carries a port merges into that port, so the copy must still extract with exactly two ports:
  one of {NW, VPWR} and one of {PSUB, VGND}.  A well whose tap contacts are gone comes out as a
  third port.
- Nothing else: the plain cell's extraction with parasitics has no device and no net but
  VPWR and VGND.
- Resistance from each rail to its tap diffusion: Magic's extresist gives no network for a
  net without devices, so the chain is summed from the layout with the kit's own extraction
  values (the sky130A Magic tech file, worst of its resistance variants):
  R = R_mcon / n_mcon + rho_li1 * L / W + R_licon(tap) / n_licon, where L is the longest li1
  path from a tap contact to the nearest rail contact and W the narrowest li1 neck between
  them (the strip eroded from both sides until the contact and the rail part).  This bounds
  the true resistance from above: all current is taken the whole length through the neck.
  The width of the strip's bounding box would not: a T of a 0.17 um stem under a 0.96 um rail
  strap reads as 0.96 um wide, and a narrowed stem would not raise the figure at all.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from kisym import kit
from kisym.rules import RULES

L_NWELL, L_TAP, L_LICON, L_LI, L_MCON, L_MET1 = (64, 20), (65, 44), (66, 44), (67, 20), \
    (67, 44), (68, 20)


@dataclass
class TapPath:
    kind: str           # 'ntap' (in the nwell) or 'ptap'
    rail: str           # the rail it must reach: VPWR or VGND
    n_licon: int
    n_mcon: int
    li_length: float    # um
    li_width: float     # um
    ohms: float         # math.inf when no contact chain reaches the rail


def kit_values() -> dict[str, float]:
    """Ohms per contact and per square from the kit's Magic extraction section, the largest
    over its variants (nominal and high-resistance corners)."""
    tech = kit.path("libs.tech/magic/sky130A.tech").read_text()
    ext = tech[tech.index("\nextract"):]
    ext = ext[:ext.index("\nend")]
    out = {"mcon": 0.0, "mvnsc": 0.0, "mvpsc": 0.0, "li": 0.0}
    for line in ext.splitlines():
        w = line.split()
        if len(w) >= 3 and w[0] == "contact":
            names = w[1].split(",")
            for k in ("mcon", "mvnsc", "mvpsc"):
                if k in names:
                    out[k] = max(out[k], float(w[2]) / 1000)
        if len(w) >= 3 and w[0] == "resist" and w[1].startswith("(allli)"):
            out["li"] = max(out["li"], float(w[2]) / 1000)
    missing = [k for k, v in out.items() if not 0 < v < math.inf]
    if missing:
        raise ValueError(f"kit tech file gives no extraction value for {missing}")
    return out


def _top(gds: Path, cell: str):
    lib = gdstk.read_gds(str(gds))
    return lib, next(c for c in lib.cells if c.name == cell)


def _polys(top, layer):
    return [p for p in top.polygons if (p.layer, p.datatype) == layer]


def _centre(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def _inside(pt, polys):
    return any(gdstk.inside([pt], q)[0] for q in polys)


def _touches(a, b) -> bool:
    return bool(gdstk.boolean(a, b, "and", precision=1e-5))


def neck_width(strip, cut, ends: list) -> float:
    """The width of the narrowest part of ``strip`` that a current from contact ``cut`` to the
    nearest of the contacts ``ends`` must pass: twice the largest erosion of the strip that
    still leaves one piece touching ``cut`` and one of ``ends``, on the manufacturing grid
    (the drawn edges are on it).  Contacts, not their centres: a stem narrowed from one side
    still carries current from a contact whose centre it no longer covers."""
    (x0, y0), (x1, y1) = strip.bounding_box()
    lo, hi = 0.0, min(x1 - x0, y1 - y0) / 2
    while hi - lo > 1e-5:
        d = (lo + hi) / 2
        # miter joins keep a rectilinear strip rectilinear, so a neck parts exactly at half
        # its width
        pieces = gdstk.offset(strip, -d, join="miter", precision=1e-5)
        if any(_touches(q, cut) and any(_touches(q, e) for e in ends) for q in pieces):
            lo = d
        else:
            hi = d
    grid = RULES["grid"]
    return round(round(2 * lo / grid) * grid, 6)


def _rails(top) -> dict[str, list]:
    met1 = _polys(top, L_MET1)
    out = {}
    for lab in top.labels:
        if (lab.layer, lab.texttype) == (68, 5) and lab.text in ("VPWR", "VGND"):
            out[lab.text] = [q for q in met1 if gdstk.inside([lab.origin], q)[0]]
    return out


def rail_to_tap(gds: Path, cell: str) -> list[TapPath]:
    """One path per tap diffusion shape of `cell`."""
    kv = kit_values()
    lib, top = _top(gds, cell)
    nwell = _polys(top, L_NWELL)
    li = gdstk.boolean(_polys(top, L_LI), [], "or")
    rails = _rails(top)
    licons = _polys(top, L_LICON)
    mcons = _polys(top, L_MCON)
    out = []
    for tap in _polys(top, L_TAP):
        ntap = _inside(_centre(tap), nwell)
        kind, rail = ("ntap", "VPWR") if ntap else ("ptap", "VGND")
        on_tap = [c for c in licons if gdstk.inside([_centre(c)], tap)[0]]
        best = TapPath(kind, rail, len(on_tap), 0, math.nan, math.nan, math.inf)
        branches = []
        for strip in li:
            lc = [c for c in on_tap if _touches(c, strip)]
            mc = [c for c in mcons
                  if _touches(c, strip) and _inside(_centre(c), rails.get(rail, []))]
            if not lc or not mc:
                continue
            width = min(neck_width(strip, a, mc) for a in lc)
            if width <= 0:
                continue
            length = max(min(abs(_centre(a)[0] - _centre(b)[0]) + abs(_centre(a)[1] - _centre(b)[1])
                             for b in mc) for a in lc)
            r_lic = kv["mvnsc" if ntap else "mvpsc"]
            ohms = kv["mcon"] / len(mc) + kv["li"] * length / width + r_lic / len(lc)
            branches.append((ohms, len(lc), len(mc), length, width))
        if branches:
            g = sum(1 / b[0] for b in branches)
            best = TapPath(kind, rail, sum(b[1] for b in branches), sum(b[2] for b in branches),
                           max(b[3] for b in branches), min(b[4] for b in branches), 1 / g)
        out.append(best)
    return out


def narrow_tap_strip(gds: Path, dst: Path, cell: str, kind: str, by: float) -> Path:
    """A copy whose li1 strip from the ``kind`` tap ('ntap' or 'ptap') to its rail is ``by``
    narrower: a sliver off the side of the stem along its whole length outside the rail (the
    strap under the rail is kept whole, so the strip stays one piece)."""
    lib, top = _top(gds, cell)
    nwell = _polys(top, L_NWELL)
    taps = [t for t in _polys(top, L_TAP) if _inside(_centre(t), nwell) == (kind == "ntap")]
    lic = [c for c in _polys(top, L_LICON) if any(gdstk.inside([_centre(c)], t)[0] for t in taps)]
    old = _polys(top, L_LI)
    strips = [q for q in gdstk.boolean(old, [], "or") if any(_touches(q, c) for c in lic)]
    assert len(strips) == 1, f"{cell}: {len(strips)} li1 strips on the {kind} contacts"
    (sx0, sy0), (sx1, sy1) = strips[0].bounding_box()
    cy = _centre(lic[0])[1]
    at_contact = gdstk.boolean(strips[0], gdstk.rectangle((sx0, cy - 1e-3), (sx1, cy + 1e-3)),
                               "and", precision=1e-5)
    edge = max(q.bounding_box()[1][0] for q in at_contact)
    rail = _rails(top)["VPWR" if kind == "ntap" else "VGND"]
    sliver = gdstk.boolean(gdstk.rectangle((edge - by, sy0), (edge, sy1)), rail, "not",
                           precision=1e-5)
    top.remove(*old)
    top.add(*gdstk.boolean(old, sliver, "not", precision=1e-5, layer=L_LI[0], datatype=L_LI[1]))
    lib.write_gds(str(dst))
    return Path(dst)


def probe_copy(gds: Path, dst: Path, cell: str) -> Path:
    """A copy with a probe port NW on the nwell and PSUB on the p-substrate below it."""
    lib, top = _top(gds, cell)
    nw = _polys(top, L_NWELL)
    (nx0, ny0), (nx1, ny1) = nw[0].bounding_box()
    cx, cy = (nx0 + nx1) / 2, (ny0 + ny1) / 2
    top.add(gdstk.rectangle((cx - 0.05, cy - 0.05), (cx + 0.05, cy + 0.05), layer=64, datatype=16))
    top.add(gdstk.Label("NW", (cx, cy), layer=64, texttype=5))
    py = ny0 / 2                       # half way between the cell's bottom edge and the nwell
    top.add(gdstk.rectangle((cx - 0.05, py - 0.05), (cx + 0.05, py + 0.05), layer=122, datatype=16))
    top.add(gdstk.Label("PSUB", (cx, py), layer=64, texttype=59))
    lib.write_gds(str(dst))
    return Path(dst)


def add_stray_net(gds: Path, dst: Path, cell: str) -> Path:
    """A copy with a floating li1 island between the two tap strips: a net the cell must not
    have."""
    lib, top = _top(gds, cell)
    li = sorted((p.bounding_box() for p in _polys(top, L_LI)), key=lambda b: b[0][1])
    gap0, gap1 = li[0][1][1], li[-1][0][1]
    x0, x1 = li[0][0][0], li[0][1][0]
    mid = (gap0 + gap1) / 2
    top.add(gdstk.rectangle((x0 + 0.2, mid - 0.1), (x1 - 0.2, mid + 0.1), layer=L_LI[0],
                            datatype=L_LI[1]))
    lib.write_gds(str(dst))
    return Path(dst)


# Element letters this reads, and the fewest words each line has: name, nodes, then a model
# (X M D Q) or a value (R C L).  A line with fewer was cut.
_ELEMENT_WORDS = {"X": 3, "M": 6, "D": 4, "Q": 5, "R": 4, "C": 4, "L": 4}


def _logical(path: Path) -> list[tuple[int, list[str]]]:
    """(first line number, words) of each SPICE line, '+' continuations joined to the line
    before them, comments dropped."""
    out: list[tuple[int, list[str]]] = []
    for n, ln in enumerate(path.read_text(errors="replace").splitlines(), 1):
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].startswith("+"):
            if not out:
                raise ValueError(f"{path} line {n}: a continuation '+' with no line before it")
            out[-1][1].extend([w[0][1:]] if w[0] != "+" else [])
            out[-1][1].extend(w[1:])
            continue
        out.append((n, w))
    return out


def netlist_nets(netlist: Path, cell: str) -> tuple[set[str], int]:
    """Net names (extresist sub-nodes folded into their net) and device count of `cell`.
    Raises ValueError naming the file (and line) when the netlist is not whole: no .subckt
    `cell` in it (a missing or empty file), no .ends after it (cut), or a line inside it that is
    no element this reads or has fewer words than its kind needs (garbled or cut)."""
    path = Path(netlist)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    nets, devices, state = set(), 0, "before"
    for n, w in _logical(path):
        key = w[0].lower()
        if state == "before":
            if key == ".subckt" and len(w) > 1 and w[1] == cell:
                state = "inside"
                nets.update(t for t in w[2:] if "=" not in t)
            continue
        if state == "after":
            break
        if key == ".ends":
            state = "after"
            continue
        kind = w[0][0].upper()
        words = [t for t in w if "=" not in t]
        if kind not in _ELEMENT_WORDS:
            raise ValueError(f"{path} line {n}: {w[0]!r} in .subckt {cell} is no element this "
                             f"check reads ({', '.join(_ELEMENT_WORDS)})")
        if len(words) < _ELEMENT_WORDS[kind]:
            raise ValueError(f"{path} line {n}: {kind} element {w[0]} has {len(words)} of the "
                             f"{_ELEMENT_WORDS[kind]} words it needs (cut or garbled)")
        if kind in "XMDQ":
            devices += 1
            nodes = words[1:-1]
        else:
            nodes = words[1:3]
        nets.update(re.sub(r"\.[tn]\d+$", "", x) for x in nodes)
    if state == "before":
        raise ValueError(f"{path}: no .subckt {cell} (missing, empty or cut before it)")
    if state == "inside":
        raise ValueError(f"{path}: .subckt {cell} has no .ends (cut)")
    return nets, devices


def ties(probe_ports: list[str]) -> list[str]:
    """Findings on the probe copy's extracted ports (see the module doc)."""
    groups = {"nwell to VPWR": {"NW", "VPWR"}, "substrate to VGND": {"PSUB", "VGND"}}
    out = []
    for what, names in groups.items():
        hits = [p for p in probe_ports if p in names]
        if len(hits) != 1:
            out.append(f"{what}: ports {hits} (one port expected: the probe merged into the rail)")
    extra = [p for p in probe_ports if not any(p in g for g in groups.values())]
    if extra:
        out.append(f"other ports {extra}")
    return out


def nothing_else(nets: set[str], devices: int) -> list[str]:
    out = []
    if devices:
        out.append(f"{devices} devices (none expected)")
    if nets != {"VPWR", "VGND"}:
        out.append(f"nets {sorted(nets)} (only VPWR and VGND expected)")
    return out


def resistance_ok(ohms: float, limit: float) -> bool:
    return ohms <= limit


def resistance(paths: list[TapPath], limit: float) -> list[str]:
    out = []
    for kind in ("ntap", "ptap"):
        ps = [p for p in paths if p.kind == kind]
        if not ps:
            out.append(f"no {kind} diffusion")
        for p in ps:
            if not resistance_ok(p.ohms, limit):
                out.append(f"{kind} to {p.rail}: {p.ohms:.1f} ohm > {limit:g} ohm "
                           f"({p.n_licon} licon, {p.n_mcon} mcon)")
    return out


def findings(gds: Path, cell: str, run_dir: Path, limit: float) -> dict[str, list[str]]:
    """The three parts of the stated DC test on `cell` in `gds`.  Without a usable kit this
    raises kit.NoKit ('nokit: ...', naming where it looked) before anything is run: the
    extraction would only report it as a run that did not happen."""
    from kisym.signoff import magic
    kit.root()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    probe = probe_copy(gds, run_dir / f"{cell}_probe.gds", cell)
    rp = magic.extract(probe, cell, run_dir / "probe", mode="lvs")
    rc = magic.extract(gds, cell, run_dir / "plain", mode="rc")
    for r in (rp, rc):
        if not r.ran:
            raise RuntimeError(f"extraction of {cell} did not run: {r.why}")
    nets, devices = netlist_nets(rc.netlist, cell)
    return {"ties": ties(rp.ports), "nothing_else": nothing_else(nets, devices),
            "resistance": resistance(rail_to_tap(gds, cell), limit)}

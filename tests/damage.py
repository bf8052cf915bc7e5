"""Damaged copies of built cells, for the checks that must catch them (R8.7)."""
from __future__ import annotations

from pathlib import Path

import gdstk

from kisym.rules import LAYERS


def _load(src: Path, cell: str):
    lib = gdstk.read_gds(str(src))
    top = [c for c in lib.cells if c.name == cell][0]
    return lib, top


def cut_spacing(src: Path, dst: Path, cell: str, layer: str, rule: float, short: float = 0.005) -> float:
    """Widen the left one of the closest horizontally facing pair of shapes on ``layer`` so the
    gap becomes ``rule - short``; returns the new gap."""
    lib, top = _load(src, cell)
    lay = LAYERS[layer]
    polys = [p for p in top.polygons if (p.layer, p.datatype) == lay]
    best = None
    for a in polys:
        (ax0, ay0), (ax1, ay1) = a.bounding_box()
        for b in polys:
            (bx0, by0), (bx1, by1) = b.bounding_box()
            ov0, ov1 = max(ay0, by0), min(ay1, by1)
            gap = bx0 - ax1
            if a is not b and ov1 - ov0 > 0.1 and 0 < gap and (best is None or gap < best[0]):
                best = (gap, ax1, bx0, ov0, ov1)
    assert best, f"no facing pair on {layer}"
    gap, ax1, bx0, ov0, ov1 = best
    new_edge = round(bx0 - (rule - short), 3)
    assert new_edge > ax1 - 1e-9, f"gap {gap} is already below {rule - short}"
    top.add(gdstk.rectangle((ax1 - 0.01, ov0 + 0.01), (new_edge, ov1 - 0.01), layer=lay[0], datatype=lay[1]))
    lib.write_gds(str(dst))
    return round(bx0 - new_edge, 3)


def remove_gate_contact(src: Path, dst: Path, cell: str) -> int:
    """Remove the licons that sit inside npc: the poly contacts, each the only contact of its
    gate node.  Returns how many were removed."""
    lib, top = _load(src, cell)
    npc = [p for p in top.polygons if (p.layer, p.datatype) == LAYERS["npc"]]
    gone = 0
    for p in list(top.polygons):
        if (p.layer, p.datatype) != LAYERS["licon"]:
            continue
        c = [sum(v) / len(p.points) for v in zip(*p.points)]
        if any(gdstk.inside([tuple(c)], n)[0] for n in npc):
            top.remove(p)
            gone += 1
    lib.write_gds(str(dst))
    return gone


def remove_tap_contacts(src: Path, dst: Path, cell: str, kind: str = "nwell") -> int:
    """Remove the licons of the tap inside (kind='nwell') or outside the nwell."""
    lib, top = _load(src, cell)
    nw = [p for p in top.polygons if (p.layer, p.datatype) == LAYERS["nwell"]]
    gone = 0
    for p in list(top.polygons):
        if (p.layer, p.datatype) != LAYERS["licon"]:
            continue
        c = tuple(sum(v) / len(p.points) for v in zip(*p.points))
        inside = any(gdstk.inside([c], n)[0] for n in nw)
        if inside == (kind == "nwell"):
            top.remove(p)
            gone += 1
    lib.write_gds(str(dst))
    return gone

"""Damaged copies of built cells, for the checks that must catch them (R8.7)."""
from __future__ import annotations

from pathlib import Path

import gdstk

from kisym.rules import LAYERS


def _load(src: Path, cell: str):
    lib = gdstk.read_gds(str(src))
    top = [c for c in lib.cells if c.name == cell][0]
    return lib, top


def _vertical_edges(poly, at_x: float) -> list[tuple[float, float]]:
    pts = list(poly.points)
    out = []
    for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]):
        if abs(x0 - x1) < 1e-9 and abs(x0 - at_x) < 1e-9:
            out.append((min(y0, y1), max(y0, y1)))
    return out


def cut_spacing(src: Path, dst: Path, cell: str, layer: str, rule: float, short: float = 0.005) -> float:
    """Push the right edge of one shape on ``layer`` toward the closest shape facing it, over
    the span where their edges face, until the gap is ``rule - short``; returns the new gap.
    Only the spacing changes: the added piece continues the edge it extends."""
    lib, top = _load(src, cell)
    lay = LAYERS[layer]
    polys = [p for p in top.polygons if (p.layer, p.datatype) == lay]
    best = None
    for a in polys:
        ax1 = a.bounding_box()[1][0]
        for b in polys:
            bx0 = b.bounding_box()[0][0]
            gap = bx0 - ax1
            if a is b or gap <= 0:
                continue
            for ey0, ey1 in _vertical_edges(a, ax1):
                for fy0, fy1 in _vertical_edges(b, bx0):
                    o0, o1 = max(ey0, fy0), min(ey1, fy1)
                    if o1 - o0 > 0.1 and (best is None or gap < best[0]):
                        best = (gap, ax1, bx0, o0, o1)
    assert best, f"no facing pair of edges on {layer}"
    gap, ax1, bx0, o0, o1 = best
    new_edge = round(bx0 - (rule - short), 3)
    assert new_edge >= ax1 - 1e-9, f"gap {gap} is already below {rule - short}"
    if new_edge > ax1:
        top.add(gdstk.rectangle((ax1, o0), (new_edge, o1), layer=lay[0], datatype=lay[1]))
    lib.write_gds(str(dst))
    return round(bx0 - new_edge, 3)


def _remove_licons(src: Path, dst: Path, cell: str, where) -> int:
    """Remove the licons whose centre satisfies ``where(centre, top_cell)``; returns how many."""
    lib, top = _load(src, cell)
    gone = 0
    for p in list(top.polygons):
        if (p.layer, p.datatype) == LAYERS["licon"]:
            c = tuple(sum(v) / len(p.points) for v in zip(*p.points))
            if where(c, top):
                top.remove(p)
                gone += 1
    lib.write_gds(str(dst))
    return gone


def _inside(layer: str):
    def test(c, top):
        return any(gdstk.inside([c], p)[0] for p in top.polygons
                   if (p.layer, p.datatype) == LAYERS[layer])
    return test


def remove_gate_contact(src: Path, dst: Path, cell: str) -> int:
    """Remove the licons inside npc: the poly contacts, each the only contact of its gate."""
    return _remove_licons(src, dst, cell, _inside("npc"))


def remove_tap_contacts(src: Path, dst: Path, cell: str, kind: str = "nwell") -> int:
    """Remove the licons of the tap inside (kind='nwell') or outside the nwell."""
    inside = _inside("nwell")
    return _remove_licons(src, dst, cell, lambda c, top: inside(c, top) == (kind == "nwell"))

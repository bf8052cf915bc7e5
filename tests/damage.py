"""Damaged copies of built cells, for the checks that must catch them (R8.7)."""
from __future__ import annotations

from dataclasses import dataclass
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


# ---- one fault on a finished layout (the merged block), each of a rule one deck owns ----------
# A builder returns the rectangles to draw as (layer, (x0, y0), (x1, y1)) in um from a lower-left
# corner ``at``; ``add_rects`` draws them.  Every other rule the shapes touch is met by a wide
# margin, so the one figure the caller passes decides whether the copy is clean.

def add_rects(src: Path, dst: Path, cell: str, rects) -> tuple[float, float, float, float]:
    """Draw ``rects`` into ``cell``; returns their bounding box (x0, y0, x1, y1)."""
    lib, top = _load(src, cell)
    for layer, (x0, y0), (x1, y1) in rects:
        lay = LAYERS[layer]
        top.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                                layer=lay[0], datatype=lay[1]))
    lib.write_gds(str(dst))
    xs = [x for _, a, b in rects for x in (a[0], b[0])]
    ys = [y for _, a, b in rects for y in (a[1], b[1])]
    return min(xs), min(ys), max(xs), max(ys)


def lv_ndiff_by_nwell(at: tuple[float, float], gap: float) -> list:
    """A 1.8 V n+diff (diff and nsdm, no hvi) ``gap`` below a 1.8 V nwell: diff/tap.9, which
    only Magic checks (the kit's deck has no diff-to-nwell rule, ours only the hv nwell's).  The
    nwell holds a contacted n+tap, without which Magic reports it (nwell.4) whatever the gap."""
    x, y = at
    cx, cy = x + 0.7, y + 0.7

    def sq(half):
        return (cx - half, cy - half), (cx + half, cy + half)
    top = y - gap
    return [("nwell", (x, y), (x + 1.4, y + 1.4)),
            ("tap", *sq(0.205)), ("nsdm", *sq(0.33)), ("licon", *sq(0.085)), ("li1", *sq(0.165)),
            ("diff", (x + 0.45, top - 0.5), (x + 0.95, top)),
            ("nsdm", (x + 0.325, top - 0.625), (x + 1.075, top + 0.125))]


def npc_bar(at: tuple[float, float], width: float) -> list:
    """A lone npc bar ``width`` wide: npc.1, which only the kit's deck checks (Magic makes its own
    npc from the poly contacts; ours checks npc only around a poly licon)."""
    x, y = at
    return [("npc", (x, y), (x + width, y + 1.0))]


def hv_ndiff_in_hvntm(at: tuple[float, float], enclosure: float) -> list:
    """A 5 V n+diff (inside hvi) with hvntm around it by ``enclosure``: hvntm.3, which only our
    deck checks (Magic makes its own hvntm; the kit's deck checks hvntm width and space only)."""
    x, y = at
    d0, d1 = (x + 0.3, y + 0.3), (x + 0.9, y + 0.9)

    def grow(m):
        return (d0[0] - m, d0[1] - m), (d1[0] + m, d1[1] + m)
    return [("hvi", (x, y), (x + 1.2, y + 1.2)), ("diff", d0, d1),
            ("nsdm", *grow(0.15)), ("hvntm", *grow(enclosure))]


# ------------------------------------------------------------------ inner-node cut

# cut -> the conductor layers it joins (below, above), as kisym.connect models a cell
_CUTS = {"licon": ("poly", "diff", "tap", "li1"), "mcon": ("li1", "met1"),
         "via": ("met1", "met2"), "via2": ("met2", "met3")}
_WIRES = ("poly", "tap", "li1", "met1", "met2", "met3")
_BRIDGES = ("li1", "met1", "met2", "met3")     # wire pieces a cut may take out whole
_P = 1e-4


def _area(polys) -> float:
    return sum(abs(p.area()) for p in polys)


def _meets(a, b) -> bool:
    (ax0, ay0), (ax1, ay1) = a.bounding_box()
    (bx0, by0), (bx1, by1) = b.bounding_box()
    if ax1 <= bx0 or bx1 <= ax0 or ay1 <= by0 or by1 <= ay0:
        return False
    return _area(gdstk.boolean(a, b, "and", precision=_P)) > 1e-6


def _box(p) -> tuple:
    (x0, y0), (x1, y1) = p.bounding_box()
    return tuple(round(float(v), 3) for v in (x0, y0, x1, y1))


def _pieces(top):
    """Conductor pieces (layer, polygon) of a flat cell, diffusion split by the gates over it,
    and the cuts (layer, polygon, the pieces it joins)."""
    on = {lay: [p for p in top.polygons if (p.layer, p.datatype) == LAYERS[lay]]
          for lay in _WIRES + ("diff",) + tuple(_CUTS)}
    merged = {lay: gdstk.boolean(on[lay], [], "or", precision=_P) for lay in _WIRES + ("diff",)}
    pieces = [(lay, p) for lay in _WIRES for p in merged[lay]]
    pieces += [("diff", p) for p in gdstk.boolean(merged["diff"], merged["poly"], "not",
                                                   precision=_P)]
    cuts = []
    for lay in _CUTS:
        for c in on[lay]:
            joins = frozenset(i for i, (pl, p) in enumerate(pieces)
                              if pl in _CUTS[lay] and _meets(c, p))
            cuts.append((lay, c, joins))
    return pieces, cuts, merged


def _components(n: int, links) -> list[int]:
    parent = list(range(n))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for group in links:
        group = sorted(group)
        for j in group[1:]:
            parent[find(j)] = find(group[0])
    return [find(i) for i in range(n)]


@dataclass
class InnerCut:
    layer: str                  # what was removed: a cut layer (its contacts) or a wire layer
    boxes: list                 # bounding boxes of the removed shapes
    halves: list                # the terminals on each side of the cut, as text


def cut_inner_net(src: Path, dst: Path, cell: str, net, layer: str | None = None) -> InnerCut:
    """Cut the net ``net`` of ``cell`` in two, each side keeping a device terminal (a source/
    drain diffusion or a gate) or a label, and write the copy to ``dst``.

    ``net`` names the net by a label's text, or by a point on one of its conductors,
    (layer, x, y): an inner node carries no label.  What is removed is one link whose loss
    splits the net: every contact of one layer joining the same two conductors (a contact row
    or a via pair), or one li1/metal piece bridging two parts of the node.  ``layer`` picks
    the kind (a cut or a wire layer); otherwise the most even split wins, then contacts before
    wires, then position, so the same cell always loses the same link.  Raises ValueError when
    the net cannot be cut that way (one shared diffusion, say)."""
    lib, top = _load(src, cell)
    top.flatten()
    pieces, cuts, merged = _pieces(top)
    links = [c[2] for c in cuts]
    comp = _components(len(pieces), links)

    if isinstance(net, str):
        seeds = [i for i, (pl, p) in enumerate(pieces) for lb in top.labels
                 if lb.text == net and (lb.layer, lb.texttype) == LAYERS.get(f"{pl}_label")
                 and gdstk.inside([lb.origin], p)[0]]
    else:
        lay, x, y = net
        seeds = [i for i, (pl, p) in enumerate(pieces)
                 if pl == lay and gdstk.inside([(x, y)], p)[0]]
    if not seeds:
        raise ValueError(f"{cell}: no conductor of net {net!r}")
    root = comp[seeds[0]]
    mine = [i for i in range(len(pieces)) if comp[i] == root]

    def terminals(i: int) -> list[str]:
        lay, p = pieces[i]
        (x0, y0), (x1, y1) = p.bounding_box()
        where = f"({(x0 + x1) / 2:.3f},{(y0 + y1) / 2:.3f})"
        out = []
        if lay == "diff":
            out.append(f"source/drain {where}")
        if lay == "poly" and _area(gdstk.boolean(p, merged["diff"], "and", precision=_P)) > 1e-6:
            out.append(f"gate {where}")
        lab = LAYERS.get(f"{lay}_label")
        out += [f"label {lb.text}" for lb in top.labels
                if (lb.layer, lb.texttype) == lab and gdstk.inside([lb.origin], p)[0]]
        return out

    # candidates: (kind, layer, the pieces a contact group joins, or the wire piece)
    cands = {}
    for k, (lay, c, joins) in enumerate(cuts):
        if len(joins) > 1 and comp[next(iter(joins))] == root:
            cands.setdefault(("cut", lay, joins), []).append(k)
    for i in mine:
        if pieces[i][0] in _BRIDGES:
            cands[("wire", pieces[i][0], i)] = [i]

    scored = []
    for key, members in cands.items():
        kind, lay, _ = key
        if layer is not None and lay != layer:
            continue
        if kind == "cut":
            rest = [links[k] for k in range(len(cuts)) if k not in members]
            gone = set()
        else:
            gone = {members[0]}
            rest = [frozenset(j for j in g if j not in gone) for g in links]
        cc = _components(len(pieces), rest)
        sides: dict[int, list[str]] = {}
        for i in mine:
            if i not in gone:
                sides.setdefault(cc[i], []).extend(terminals(i))
        halves = [sorted(t) for t in sides.values() if t]
        if len(halves) < 2:
            continue
        boxes = sorted(_box(cuts[k][1]) for k in members) if kind == "cut" \
            else [_box(pieces[members[0]][1])]
        scored.append((-min(len(h) for h in halves), kind != "cut", boxes, lay, key, halves))
    if not scored:
        raise ValueError(f"{cell}: net {net!r} has no contact group or "
                         f"{'/'.join(_BRIDGES)} piece whose removal splits it"
                         + (f" on {layer}" if layer else ""))
    _, _, boxes, lay, key, halves = min(scored, key=lambda s: s[:4])
    if key[0] == "cut":
        top.remove(*[cuts[k][1] for k in cands[key]])
    else:
        piece = pieces[key[2]][1]
        # the pin shapes go too: Magic reads a pin shape as the metal itself
        drawn = {LAYERS[lay], LAYERS.get(f"{lay}_pin")}
        top.remove(*[p for p in top.polygons if (p.layer, p.datatype) in drawn
                     and _meets(p, piece)])
    lib.write_gds(str(dst))
    return InnerCut(lay, boxes, sorted(halves))


# ------------------------------------------------------------------ which cells take the damage

def damage_cells() -> list[str]:
    """One logic cell per description of the width map, the middle of its drives (the lower of
    the two middle ones for an even count; a description with one drive gives that cell): every
    drive of a description is drawn from the same lines, so a damaged copy of one stands for them
    all, and a new description is damaged without new test code."""
    from kisym import cells as C
    by_desc: dict[str, list[str]] = {}
    for n, e in C.read_map().items():
        if C.role(n) == "logic":
            by_desc.setdefault(e.description, []).append(n)
    out = []
    for names in by_desc.values():
        names = sorted(names, key=lambda n: (C.logic(n).drive, n))
        out.append(names[(len(names) - 1) // 2])
    return out


def _interior(poly) -> tuple[float, float]:
    """A point inside a (rectilinear) polygon: the centre of its largest fracture piece."""
    parts = poly.fracture(max_points=5) or [poly]       # a rectilinear piece of <= 5 points is a box
    best = max(parts, key=lambda p: abs(p.area()))
    (x0, y0), (x1, y1) = best.bounding_box()
    return round((x0 + x1) / 2, 4), round((y0 + y1) / 2, 4)


def inner_nets(src: Path, cell: str) -> list[tuple[str, float, float]]:
    """A point (layer, x, y) on each inner node of ``cell``: a net that carries no label and
    joins a gate to a source/drain (the node between two stages, such as a CLKBUF's X), in
    position order.  Fed to cut_inner_net, which takes a net by such a point."""
    lib, top = _load(src, cell)
    top.flatten()
    pieces, cuts, merged = _pieces(top)
    comp = _components(len(pieces), [c[2] for c in cuts])
    nets: dict[int, list[int]] = {}
    for i in range(len(pieces)):
        nets.setdefault(comp[i], []).append(i)
    out = []
    for ids in nets.values():
        labels = [lb for i in ids for lb in top.labels
                  if (lb.layer, lb.texttype) == LAYERS.get(f"{pieces[i][0]}_label")
                  and gdstk.inside([lb.origin], pieces[i][1])[0]]
        gate = any(pieces[i][0] == "poly" and _area(gdstk.boolean(
            pieces[i][1], merged["diff"], "and", precision=_P)) > 1e-6 for i in ids)
        sd = any(pieces[i][0] == "diff" for i in ids)
        wires = sorted((i for i in ids if pieces[i][0] in _BRIDGES),
                       key=lambda i: (_box(pieces[i][1]), pieces[i][0]))
        if not labels and gate and sd and wires:
            lay, p = pieces[wires[0]]
            out.append((lay, *_interior(p)))
    return sorted(out, key=lambda t: (t[1], t[2], t[0]))


def remove_one_gate_contact(src: Path, dst: Path, cell: str, index: int) -> tuple[float, float]:
    """Remove poly contact ``index`` (the licons inside npc, in position order) of ``cell``:
    the only contact of its gate.  Returns its centre."""
    lib, top = _load(src, cell)
    inside = _inside("npc")
    found = []
    for p in top.polygons:
        if (p.layer, p.datatype) == LAYERS["licon"]:
            c = tuple(sum(v) / len(p.points) for v in zip(*p.points))
            if inside(c, top):
                found.append((round(c[0], 4), round(c[1], 4), p))
    found.sort(key=lambda t: t[:2])
    x, y, p = found[index]
    top.remove(p)
    lib.write_gds(str(dst))
    return x, y


def gate_contacts(src: Path, cell: str) -> int:
    """How many poly contacts (licons inside npc) ``cell`` has."""
    lib, top = _load(src, cell)
    inside = _inside("npc")
    return sum(1 for p in top.polygons if (p.layer, p.datatype) == LAYERS["licon"]
               and inside(tuple(sum(v) / len(p.points) for v in zip(*p.points)), top))


# ------------------------------------------------------------------ R7.3: the flop's recirculation cut

@dataclass
class FeedbackCut:
    slots: list                 # diffusion boxes (x0, y0, x1, y1) taken out
    gates: list                 # centres of the mux leg's gates whose far side lost its contact
    mux_net: tuple              # a point (layer, x, y) on the mux output


def _gates(top, pieces, merged):
    """Each gate (poly over diffusion) as (box, poly piece index, [diffusion piece indices on
    its two sides])."""
    out = []
    for g in gdstk.boolean(merged["poly"], merged["diff"], "and", precision=_P):
        gb = _box(g)
        poly = next(i for i, (pl, p) in enumerate(pieces)
                    if pl == "poly" and _area(gdstk.boolean(p, g, "and", precision=_P)) > 1e-6)
        sides = []
        for i, (pl, p) in enumerate(pieces):
            if pl != "diff":
                continue
            b = _box(p)
            touches_x = abs(b[2] - gb[0]) < 1e-3 or abs(b[0] - gb[2]) < 1e-3
            if touches_x and b[1] < gb[3] and b[3] > gb[1]:
                sides.append(i)
        out.append((gb, poly, sides))
    return out


def edff_feedback_cut(src: Path, dst: Path, cell: str = "EDFF010", sliver: float = 0.05,
                      slot: float = 0.05, leave: float = 0.0) -> FeedbackCut:
    """Cut the flop's recirculation from the stored bit BB to its enable mux and write the copy.

    Found from the layout's connectivity, not from coordinates: the mux output M is the unlabelled
    net that only meets source/drains, three transistor pairs wide (the D leg, the BB leg and
    the master's gate); the D leg is the pair on M whose far side is the pin D; the BB leg is the
    other pair on M switched by the same two gate nets.  Each BB-leg transistor's far side is a
    diffusion it shares with the BB inverter's drain: a ``slot`` of diffusion is taken out of it
    ``sliver`` from the gate, so the mux leg's terminal is left an uncontacted island and BB no
    longer reaches M.  ``leave`` > 0 stops each slot that far short of the diffusion's top edge
    (the twin: the same rewrite, nothing cut).  Raises ValueError when the cell has no such
    mux."""
    lib, top = _load(src, cell)
    top.flatten()
    pieces, cuts, merged = _pieces(top)
    comp = _components(len(pieces), [c[2] for c in cuts])
    label_net = {}
    for lb in top.labels:
        for i, (pl, p) in enumerate(pieces):
            if (lb.layer, lb.texttype) == LAYERS.get(f"{pl}_label") and gdstk.inside([lb.origin], p)[0]:
                label_net[lb.text] = comp[i]
    gates = _gates(top, pieces, merged)
    gate_net = {comp[poly] for _, poly, _ in gates}

    def far(sides, net):
        return [comp[i] for i in sides if comp[i] != net]

    by_net: dict[int, list] = {}
    for g in gates:
        for i in g[2]:
            by_net.setdefault(comp[i], []).append(g)
    muxes = [n for n, gs in by_net.items() if n not in gate_net and n not in label_net.values()
             and len(gs) == 6]
    if "D" not in label_net or len(muxes) != 1:
        raise ValueError(f"{cell}: no enable mux (a gateless node of three transistor pairs with "
                         f"a leg to D) found: {len(muxes)} candidates")
    m = muxes[0]
    d_leg = [g for g in by_net[m] if far(g[2], m) == [label_net["D"]]]
    selects = {comp[g[1]] for g in d_leg}
    bb_leg = [g for g in by_net[m] if g not in d_leg and comp[g[1]] in selects]
    if len(d_leg) != 2 or len(bb_leg) != 2:
        raise ValueError(f"{cell}: the mux legs are not two transmission gates ({len(d_leg)}, "
                         f"{len(bb_leg)} transistors)")
    slots = []
    lay = LAYERS["diff"]
    diffs = [p for p in top.polygons if (p.layer, p.datatype) == lay]
    for gb, _, sides in bb_leg:
        i = next(i for i in sides if comp[i] != m)
        b = _box(pieces[i][1])
        if abs(b[2] - gb[0]) < 1e-3:           # the far side is left of the gate
            x1 = round(gb[0] - sliver, 3)
            box = (round(x1 - slot, 3), b[1], x1, round(b[3] - leave, 3))
        else:
            x0 = round(gb[2] + sliver, 3)
            box = (x0, b[1], round(x0 + slot, 3), round(b[3] - leave, 3))
        slots.append(box)
        hole = gdstk.rectangle(box[:2], box[2:])
        cut = gdstk.boolean(diffs, hole, "not", precision=_P, layer=lay[0], datatype=lay[1])
        top.remove(*diffs)
        top.add(*cut)
        diffs = cut
    lib.write_gds(str(dst))
    mp = next(i for i in range(len(pieces)) if comp[i] == m and pieces[i][0] in _BRIDGES)
    return FeedbackCut(sorted(slots), sorted(((g[0] + g[2]) / 2, (g[1] + g[3]) / 2)
                                              for g, _, _ in bb_leg),
                       (pieces[mp][0], *_interior(pieces[mp][1])))


# ------------------------------------------------------------------ R7.3 / R8.7: a scan flop's faults

def swap_labels(src: Path, dst: Path, cell: str, a: str, b: str) -> int:
    """Exchange the texts of the labels ``a`` and ``b`` (the pins they name change places:
    Magic names a port by the label on its shape) and write the copy; returns how many labels
    were rewritten.  a == b rewrites the labels unchanged (the twin: the same rewrite, nothing
    swapped)."""
    lib, top = _load(src, cell)
    n = 0
    for lb in top.labels:
        if lb.text in (a, b):
            lb.text = b if lb.text == a else a
            n += 1
    if not any(lb.text == a for lb in top.labels) or not any(lb.text == b for lb in top.labels):
        raise ValueError(f"{cell}: no label {a!r} or {b!r}")
    lib.write_gds(str(dst))
    return n


def master_node(src: Path, cell: str) -> tuple[str, float, float]:
    """A point (layer, x, y) on the master latch's storage node of a flop with a 2:1 mux in
    front of its master (EDFF's enable mux, SDFFR's scan mux), found from the layout's
    connectivity, for cut_inner_net.  The mux output is the unlabelled net that only meets
    source/drains, three transistor pairs wide: two legs switched by the select's two nets and
    the master's transmission gate, switched by two others (the clock's); the storage node is
    that gate's far side.  Raises ValueError when the cell has no such mux."""
    lib, top = _load(src, cell)
    top.flatten()
    pieces, cuts, merged = _pieces(top)
    comp = _components(len(pieces), [c[2] for c in cuts])
    labelled = {comp[i] for lb in top.labels for i, (pl, p) in enumerate(pieces)
                if (lb.layer, lb.texttype) == LAYERS.get(f"{pl}_label")
                and gdstk.inside([lb.origin], p)[0]}
    gates = _gates(top, pieces, merged)
    gate_net = {comp[poly] for _, poly, _ in gates}
    by_net: dict[int, list] = {}
    for g in gates:
        for i in g[2]:
            by_net.setdefault(comp[i], []).append(g)
    muxes = [n for n, gs in by_net.items() if n not in gate_net and n not in labelled
             and len(gs) == 6]
    if len(muxes) != 1:
        raise ValueError(f"{cell}: no 2:1 mux before a master ({len(muxes)} candidates)")
    m = muxes[0]
    legs: dict[int, list] = {}          # far-side net -> the gates reaching it from M
    for g in by_net[m]:
        far = [comp[i] for i in g[2] if comp[i] != m]
        if len(far) != 1:
            raise ValueError(f"{cell}: a mux transistor with {len(far)} far sides")
        legs.setdefault(far[0], []).append(g)
    switched = {n: frozenset(comp[g[1]] for g in gs) for n, gs in legs.items()}
    own = [n for n in legs if len(legs[n]) == 2
           and sum(1 for s in switched.values() if s == switched[n]) == 1]
    if len(legs) != 3 or len(own) != 1:
        raise ValueError(f"{cell}: the mux's three pairs are not two legs on one select and a "
                         f"gate on another pair of nets ({len(legs)} far sides)")
    a = own[0]
    wires = sorted((i for i in range(len(pieces)) if comp[i] == a and pieces[i][0] in _BRIDGES),
                   key=lambda i: (_box(pieces[i][1]), pieces[i][0]))
    if not wires:
        raise ValueError(f"{cell}: the master's storage node has no li1/metal piece")
    lay, p = pieces[wires[0]]
    return (lay, *_interior(p))

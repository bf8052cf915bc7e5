"""Symbolic description + width map -> cell geometry in microns -> GDS.

The translation is the paper's two-step one: MOSGRID labels are first placed on the cell grid
from the transistor widths of the map, then the cell grid is turned into microns with the
pitches of kisym.rules.  Pins are then moved onto met1 tracks (paper, section 2.4).
"""
from __future__ import annotations

import datetime
import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from kisym import primitives as P
from kisym import spec as SPEC
from kisym import ROOT, symbolic
from kisym.logic import Logic, port_order
from kisym.rules import LAYERS, RULES as R, Grid, make_grid, snap, snap_up
from kisym.symbolic import CELLS_DIR, Coord, Description, MapEntry, Obj, SymbolicError, parse, read_map

CDL_DIR = ROOT / "views" / "cdl"

GDS_STAMP = datetime.datetime(2026, 1, 1)   # fixed, so that a rebuild is byte-identical
EPS = 1e-6


@dataclass
class Pin:
    name: str
    rects: list          # met1 (or nwell/pwell for body pins) Rects that make the port
    use: str = "SIGNAL"
    direction: str = "INPUT"
    layer: str = "met1"


@dataclass
class Cell:
    name: str
    width: float
    height: float
    shapes: P.Shapes
    pins: dict = field(default_factory=dict)
    welltap: bool = False
    spacer: bool = False      # no device and no tap: a filler
    objects: list = field(default_factory=list)   # (line, kind, Rects) for tests and errors
    regions: dict = field(default_factory=dict)   # line -> MOSGRID regions its object stands on

    @property
    def sites(self) -> int:
        return round(self.width / SPEC.load()["frame"]["site"]["width"])


def names() -> list[str]:
    return list(read_map())


def default_grid() -> Grid:
    fr = SPEC.load()["frame"]
    return make_grid(site=fr["site"]["width"], row=fr["row_height"], track=fr["met1_pitch"],
                     track_offset=fr["met1_offset"], vtrack=fr["vertical_pitch"],
                     vtrack_offset=fr["vertical_offset"])


class _Translator:
    def __init__(self, desc: Description, widths: dict, grid: Grid, cell_name: str,
                 logic: Logic, entry: MapEntry):
        self.d, self.w, self.g, self.name = desc, widths, grid, cell_name
        self.logic, self.entry = logic, entry
        fr = SPEC.load()["frame"]
        self.site, self.height = fr["site"]["width"], fr["row_height"]
        self.rail_w = fr["rail_width"]
        self.L = SPEC.load()["process"]["lmin"]
        (bx1, by1), (bx2, by2) = desc.of("BOUNDARY")[0].args
        self.bx1, self.bx2 = bx1.value, bx2.value
        if abs(by2.value * grid.y - self.height) > EPS or by1.value != 0:
            raise SymbolicError(desc.path, desc.of("BOUNDARY")[0].line,
                                f"row must span 0..{self.height / grid.y:g} grid units")
        self.labels: dict[str, float] = {}
        self.groups: dict[str, dict] = {}
        self.s = P.Shapes()
        self.objects = []

    # grid -> um ---------------------------------------------------------------------------
    def X(self, c) -> float:
        """A (resolved) virtual x in um: exact on a used column, linear between columns."""
        v = c.value if hasattr(c, "value") else c
        cols = self.cols
        if v in cols:
            return cols[v]
        xs = sorted(cols)
        lo = max((x for x in xs if x < v), default=None)
        hi = min((x for x in xs if x > v), default=None)
        if lo is None or hi is None:
            raise SymbolicError(self.d.path, 0, f"x {v:g} lies outside the BOUNDARY")
        return snap(cols[lo] + (cols[hi] - cols[lo]) * (v - lo) / (hi - lo))

    # finger groups and columns ---------------------------------------------------------------
    def _fingers(self):
        """Each FINGERS group: its finger count from the map, and the virtual columns of its
        rows and gates.  The description is written for one finger (rows x0 and x0+1, gate
        x0+0.5); every numeric x right of x0+1 moves right by NF-1 whole columns, so the cell
        grows by whole contact pitches and the drives share one description."""
        for o in sorted(self.d.of("FINGERS"), key=lambda o: o.args[1]):
            name, x0, key = o.args[:3]
            parity = o.args[3] if len(o.args) > 3 else None
            if key not in self.w:
                raise SymbolicError(self.entry.path, self.entry.line, f"{self.name}: finger count "
                                    f"{key} of group {name} ({self.d.path.name}:{o.line}) is not in the map")
            nf = self.w[key]
            if nf != int(nf) or nf < 1:
                raise SymbolicError(self.entry.path, self.entry.line, f"{self.name}: {key}={nf:g}: a "
                                    "finger count is a whole number, at least 1")
            nf = int(nf)
            if parity and (nf % 2 == 1) != (parity == "ODD"):
                raise SymbolicError(self.entry.path, self.entry.line, f"{self.name}: {key}={nf}: group "
                                    f"{name} ({self.d.path.name}:{o.line}) takes an {parity} count "
                                    "(its last row must stay the kind its neighbour shares)")
            self.groups[name] = {"x0": x0, "nf": nf, "line": o.line}

    def _shift(self, v: float, line: int) -> float:
        """Numeric x after the finger groups to its left have grown; x0+1, the row a group
        ends on with one finger, stays the group's last row."""
        out = v
        for name, g in self.groups.items():
            if g["x0"] + EPS < v < g["x0"] + 1 - EPS:
                raise SymbolicError(self.d.path, line, f"x {v:g} lies inside finger group {name}: "
                                    f"use its labels {name}_S/_D/_G (or _S0, _DN, ...)")
            if v > g["x0"] + 1 - EPS:
                out += g["nf"] - 1
        return out

    def _group_x(self, label: str, line: int) -> list[float]:
        name, row = label.rsplit("_", 1)
        if name not in self.groups:
            raise SymbolicError(self.d.path, line, f"{label}: no finger group {name}")
        g = self.groups[name]
        x0, nf = self._shift(g["x0"], line), g["nf"]
        rows = [x0 + j for j in range(nf + 1)]
        kinds = {"S": rows[0::2], "D": rows[1::2], "G": [x0 + j + 0.5 for j in range(nf)]}
        if row in kinds:
            return kinds[row]
        seq = kinds[row[0]]
        return [seq[0] if row[1] == "0" else seq[-1]]

    def _resolve(self, o: Obj) -> list[Obj]:
        """The object with numeric virtual x; a row label gives one copy per row."""
        if o.kind in ("BOUNDARY", "MOSGRID", "FINGERS", "RAIL") or o.kind in symbolic.LOGIC:
            return [o]
        pts = [a for a in o.args if isinstance(a, tuple)]
        labels = {x.label for x, _ in pts if x.label}
        if not labels:
            return [Obj(o.kind, tuple((Coord(self._shift(a[0].value, o.line), None, a[0].suffix), a[1])
                                      if isinstance(a, tuple) else a for a in o.args), o.line)]
        lab = next(iter(labels))
        if len(labels) == 1 and lab.rsplit("_", 1)[1] in symbolic.REPLICATING:
            xs = self._group_x(lab, o.line)
            return [Obj(o.kind, tuple((Coord(x, None, a[0].suffix), a[1]) if isinstance(a, tuple)
                                      else a for a in o.args), o.line) for x in xs]

        def fix(a):
            if not isinstance(a, tuple):
                return a
            x, y = a
            v = self._group_x(x.label, o.line)[0] if x.label else self._shift(x.value, o.line)
            return (Coord(v, None, x.suffix), y)
        return [Obj(o.kind, tuple(fix(a) for a in o.args), o.line)]

    def _overhangs(self) -> set[tuple[float, float]]:
        """(gate column, contact column) pairs half a column apart where the contact column
        also holds a row of another region of the gate's band (a source/drain shared with a
        neighbour of another width key).  Decided by the regions the rows name, not by their
        widths today, so that no width change moves a column (R3.5)."""
        out = set()
        rows: dict[float, list[tuple[str | None, float, float]]] = {}
        for r in self.objs:
            if r.kind in ("PDCONT", "NDCONT"):
                (x, y1), (_, y2) = r.args
                regs = {c.label.rsplit("_", 1)[0] for c in (y1, y2) if c.label}
                ys = sorted((self.Y(y1, r.line), self.Y(y2, r.line)))
                rows.setdefault(x.value, []).append((regs.pop() if len(regs) == 1 else None, *ys))
        for g in self.objs:
            if g.kind not in ("PMOS", "NMOS"):
                continue
            x, y = g.args[0]
            reg = self._region_of(y, g.line)
            lo, hi = self.labels[reg + "_BOTTOM"], self.labels[reg + "_TOP"]
            band = (reg, lo, hi)
            for c in (x.value - 0.5, x.value + 0.5):
                for rreg, a, b in rows.get(c, []):
                    same_band = b > lo - EPS and a < hi + EPS if rreg is None else \
                        self._same_band(rreg, band[0])
                    other = (a < lo - EPS or b > hi + EPS) if rreg is None else rreg != reg
                    if same_band and other:
                        out.add((x.value, c))
        return out

    def _rows_cover(self):
        """Each gate's diffusion runs to the centre of its neighbouring columns, half a column
        (or the overhang pitch) past its gate: less than L/2 + poly.7, so past the rows drawn
        there it would end too close to the poly.  A gate's region must lie within the rows of its
        band at each neighbouring contact column, or, where that column holds no row of its band
        (a node between series gates), within the next gate's region.  A row drawn on one region
        only (the main device's, beside a keeper) holds for every width up to that row's; a map
        line past it is refused here, at the map line, with the largest width that keeps it."""
        rows: dict[float, list[tuple[str | None, float, float, int]]] = {}
        for r in self.objs:
            if r.kind in ("PDCONT", "NDCONT"):
                (x, y1), (_, y2) = r.args
                regs = {c.label.rsplit("_", 1)[0] for c in (y1, y2) if c.label}
                ys = sorted((self.Y(y1, r.line), self.Y(y2, r.line)))
                rows.setdefault(x.value, []).append((regs.pop() if len(regs) == 1 else None, *ys,
                                                     r.line))
        gates: dict[float, list[tuple[Obj, str]]] = {}
        for g in self.of("PMOS") + self.of("NMOS"):
            gates.setdefault(g.args[0][0].value, []).append((g, self._region_of(g.args[0][1], g.line)))

        def span(reg):
            return self.labels[reg + "_BOTTOM"], self.labels[reg + "_TOP"]

        for x, here in gates.items():
            for g, reg in here:
                lo, hi = span(reg)
                for side in (-1, 1):
                    c = x + side * 0.5
                    mine = [(a, b, ln) for rr, a, b, ln in rows.get(c, [])
                            if (self._same_band(rr, reg) if rr else b > lo - EPS and a < hi + EPS)]
                    if mine:
                        what = f"the rows at x={c:g} ({self.d.path.name}:{mine[0][2]})"
                        cover = sorted((a, b) for a, b, _ in mine)
                    else:
                        nxt = [r2 for _, r2 in gates.get(x + side, []) if self._same_band(r2, reg)]
                        if not nxt:
                            continue
                        what = f"the region {nxt[0]} of the gate at x={x + side:g} in series with it"
                        cover = [span(nxt[0])]
                    merged: list[list[float]] = []
                    for a, b in cover:
                        if merged and a <= merged[-1][1] + EPS:
                            merged[-1][1] = max(merged[-1][1], b)
                        else:
                            merged.append([a, b])
                    if any(a <= lo + EPS and b >= hi - EPS for a, b in merged):
                        continue
                    mg = next(m for m in self.d.of("MOSGRID") if m.args[0] == reg)
                    key, anchor, top = mg.args[3], snap(mg.args[1] * self.g.y), mg.args[2] == "TOP"
                    held = [m for m in merged if m[0] <= anchor + EPS and m[1] >= anchor - EPS]
                    largest = (snap(anchor - held[0][0]) if top else snap(held[0][1] - anchor)) \
                        if held else 0.0
                    raise SymbolicError(
                        self.entry.path, self.entry.line,
                        f"{self.name}: {key}={self.w[key]:g} makes region {reg} ({lo:g}..{hi:g} um) "
                        f"of the gate at {self.d.path.name}:{g.line} wider than "
                        f"{what}: {', '.join(f'{a:g}..{b:g}' for a, b in merged)} um; past them its "
                        f"diffusion would end short of poly.7 ({R['poly.7']:g}) beyond the gate; the "
                        f"largest {key} is {largest:g} um (or draw that row on region {reg} too)")

    def _same_band(self, ra: str, rb: str) -> bool:
        """Two regions are in one band when both lie on the same side of the nwell edge."""
        _, edge, _ = self._band(self.labels[ra + "_MIDDLE"])
        if edge is None:
            return True
        return (self.labels[ra + "_MIDDLE"] >= edge) == (self.labels[rb + "_MIDDLE"] >= edge)

    def _columns(self):
        """Virtual column -> um.  Neighbouring columns stand the pitch their objects need:
        half a DCONT|GATE|DCONT pitch per half column, except two gate columns with no contact
        between them (series gates on one diffusion), which stand GATE|GATE apart, and two
        contact columns with no gate between them (a diffusion break), which stand at least
        DCONT||DCONT apart: a break written half a column wide takes that pitch.  The cell is
        the smallest whole number of sites holding the columns and the edge margins; the columns
        sit in its middle."""
        skip = ("BOUNDARY", "MOSGRID", "FINGERS", "RAIL", "NWELL", "PSELECT", "NSELECT", "HVNTM")
        used, gates, contacts = set(), set(), set()
        for o in self.objs:
            if o.kind in skip or o.kind in symbolic.LOGIC:
                continue
            for a in o.args:
                if isinstance(a, tuple):
                    used.add(a[0].value)
            if o.kind in ("PMOS", "NMOS"):
                gates.add(o.args[0][0].value)
            if o.kind in ("PDCONT", "NDCONT", "PTAP", "NTAP"):
                contacts.add(o.args[0][0].value)
        xs = sorted(used)
        series = snap_up(self.L + R["poly.2"])
        # a contact row wider than the gate beside it (a source/drain shared with a wider
        # neighbour) stands poly.4 clear of that gate's poly, not under it
        overhang = snap_up(self.L / 2 + R["poly.4"] + R["licon.1"] / 2 + R["licon.5c"])
        wide = self._overhangs()
        # two contact rows on separate diffusions: each row's diffusion and hvdifftap.15a
        brk = snap_up(R["licon.1"] + 2 * R["licon.5c"] + R["hvdifftap.15a"])
        pos, p = {}, 0.0
        for k, v in enumerate(xs):
            if k:
                a = xs[k - 1]
                both_gates = a in gates and v in gates and not ({a, v} & contacts)
                step = series if both_gates else (v - a) * self.g.x
                if a in contacts and v in contacts:
                    step = max(step, brk)
                if (a, v) in wide or (v, a) in wide:
                    step = max(step, overhang + (v - a - 0.5) * self.g.x)
                p += step
            pos[v] = p
        if xs:
            left = self.g.edge + (xs[0] - self.bx1 - 0.5) * self.g.x
            right = self.g.edge + (self.bx2 - xs[-1] - 0.5) * self.g.x
            span = left + p + right
        else:
            left, span = 0.0, 2 * self.g.edge + (self.bx2 - self.bx1 - 1) * self.g.x
        self.W = round(math.ceil(span / self.site - 1e-6) * self.site, 6)
        off = (self.W - span) / 2 + left
        self.cols = {v: snap(off + q) for v, q in pos.items()}
        self.cols[self.bx1], self.cols[self.bx2] = 0.0, self.W

    def Y(self, c, line) -> float:
        if c.label is not None:
            if c.label not in self.labels:
                raise SymbolicError(self.d.path, line, f"unknown MOSGRID label {c.label}")
            return self.labels[c.label]
        return snap(c.value * self.g.y)

    # objects ------------------------------------------------------------------------------
    def of(self, kind: str) -> list[Obj]:
        return [o for o in self.objs if o.kind == kind]

    def run(self) -> Cell:
        for o in self.d.objects:
            if o.kind == "MOSGRID":
                self._mosgrid(o)
        self._fingers()
        self.bx2 = self._shift(self.bx2, self.d.of("BOUNDARY")[0].line) if self.groups else self.bx2
        self.objs = [r for o in self.d.objects for r in self._resolve(o)]
        for o in self.objs:
            self._inside(o)
        self._rows_cover()
        self._columns()
        pins = {}
        self._rows_drawn: dict[tuple, list] = {}
        self._line_rows: dict[int, set] = {}
        # one record per description line: a row label's copies are one object
        for o in self.d.objects:
            if o.kind in symbolic.LOGIC or o.kind in ("MOSGRID", "FINGERS", "PIN"):
                continue
            before = len(self.s.rects)
            for r in (x for x in self.objs if x.line == o.line):
                getattr(self, "_" + o.kind.lower())(r, pins)
            self.objects.append((o.line, o.kind, self.s.rects[before:]))
        for o in self.of("PIN"):
            before = len(self.s.rects)
            self._pin(o, pins)
            self.objects.append((o.line, o.kind, self.s.rects[before:]))
        self._frame(pins)
        devices = bool(self.d.of("PMOS") or self.d.of("NMOS"))
        taps = bool(self.d.of("PTAP") or self.d.of("NTAP"))
        return Cell(self.name, self.W, self.height, self.s, pins, welltap=taps and not devices,
                    spacer=not (taps or devices), objects=self._shared_rows(self.objects),
                    regions=self._regions())

    def _regions(self) -> dict[int, set]:
        """Line -> the MOSGRID regions its object stands on; a contact row merged with rows of
        other regions (a shared source/drain) stands on all of theirs."""
        out = {}
        for o in self.d.objects:
            out[o.line] = {c.label.rsplit("_", 1)[0] for a in o.args if isinstance(a, tuple)
                           for c in a[1:] if c.label}
        for key, lines in self._row_lines().items():
            allr = set().union(*(out[ln] for ln in lines))
            for ln in lines:
                out[ln] |= allr
        return out

    def _row_lines(self) -> dict[tuple, set]:
        by_key: dict[tuple, set] = {}
        for ln, keys in self._line_rows.items():
            for k in keys:
                by_key.setdefault(k, set()).add(ln)
        return by_key

    def _shared_rows(self, objects: list) -> list:
        """Each contact row's rects under every line that asked for it, not only the first."""
        out = []
        for line, kind, rects in objects:
            extra = [r for k in self._line_rows.get(line, ()) for r in self._rows_drawn[k]
                     if r not in rects]
            out.append((line, kind, rects + extra))
        return out

    def _inside(self, o):
        """Every point of an object lies inside the BOUNDARY (x) and the row (y)."""
        if o.kind in ("BOUNDARY", "MOSGRID", "FINGERS") or o.kind in symbolic.LOGIC:
            return
        for a in o.args:
            if not isinstance(a, tuple):
                continue
            x, y = a
            yv = self.Y(y, o.line)
            if not (self.bx1 - EPS <= x.value <= self.bx2 + EPS) or not (-EPS <= yv <= self.height + EPS):
                raise SymbolicError(self.d.path, o.line, f"{o.kind} point {x},{y} lies outside the "
                                    f"BOUNDARY {self.bx1:g}..{self.bx2:g} x 0..{self.height / self.g.y:g}")

    def _band(self, anchor_um: float) -> tuple[float | None, float | None, str]:
        """(limit, nwell edge, why) for a region anchored at anchor_um: a region in the nwell
        stops hvdifftap.17 above the nwell edge, a region below it stops hvdifftap.18 under it.
        The nwell edge is the library's, fixed so that cells abut; no width moves it."""
        edges = [self.Y(o.args[0][1], o.line) for o in self.d.of("NWELL")]
        if not edges:
            return None, None, ""
        edge = min(edges)
        if anchor_um >= edge:
            return (snap(edge + R["hvdifftap.17"]), edge,
                    f"the nwell edge at {edge:g} + hvdifftap.17 {R['hvdifftap.17']:g}")
        return (snap(edge - R["hvdifftap.18"]), edge,
                f"the nwell edge at {edge:g} - hvdifftap.18 {R['hvdifftap.18']:g}")

    def _mosgrid(self, o):
        name, anchor, side, key = o.args
        if key not in self.w:
            raise SymbolicError(self.entry.path, self.entry.line,
                                f"{self.name}: width {key} of region {name} ({self.d.path.name}:"
                                f"{o.line}) is not in the map")
        w = self.w[key]
        a = snap(anchor * self.g.y)
        if side not in ("TOP", "BOTTOM"):
            raise SymbolicError(self.d.path, o.line, f"anchor must be TOP or BOTTOM, not {side}")
        top, bot = (a, snap(a - w)) if side == "TOP" else (snap(a + w), a)
        limit, edge, why = self._band(a)
        if limit is not None and (side == "TOP") != (a >= edge):
            # anchored at the row edge, a region grows towards the middle: a width change then
            # moves nothing between the region and the rail
            raise SymbolicError(self.d.path, o.line, f"region {name} is anchored at its band's "
                                f"middle side; anchor it {'TOP' if a >= edge else 'BOTTOM'}, at "
                                "the band edge away from the cell's middle")
        if limit is not None:
            # a region grows from its anchor towards the nwell edge
            down = side == "TOP"
            largest = snap(a - limit) if down else snap(limit - a)
            if (bot < limit - EPS) if down else (top > limit + EPS):
                crosses = (bot < edge) if down else (top > edge)
                raise SymbolicError(
                    self.entry.path, self.entry.line,
                    f"{self.name}: {key}={w:g} puts region {name} ({self.d.path.name}:{o.line}) at "
                    f"y {bot:g}..{top:g} um, past its limit {limit:g} ({why})"
                    + (" and across the nwell edge into the other band" if crosses else "")
                    + f"; the largest {key} is {largest:g} um: a larger drive takes fingers")
        self.labels.update({f"{name}_TOP": top, f"{name}_BOTTOM": bot,
                            f"{name}_MIDDLE": snap((top + bot) / 2)})

    def _boundary(self, o, pins):
        pass   # drawn in _frame

    def _rect(self, o, layer):
        (x1, y1), (x2, y2) = o.args
        self.s.add(layer, self.X(x1), self.Y(y1, o.line), self.X(x2), self.Y(y2, o.line), o.line)

    def _nwell(self, o, pins):
        self._rect(o, "nwell")

    def _pselect(self, o, pins):
        self._rect(o, "psdm")

    def _nselect(self, o, pins):
        self._rect(o, "nsdm")

    def _hvntm(self, o, pins):
        (x1, y1), (x2, y2) = o.args
        e = R["hvntm.3"]
        xa, xb = self.X(x1), self.X(x2)
        # a band narrower than hvntm.1 (a one-site filler) grows past the cell edges to it; it
        # then merges with the neighbours' bands, and stays hvntm.6a clear of a tap's p+tap
        grow = max(0.0, (R["hvntm.1"] - (xb - xa)) / 2)
        self.s.add("hvntm", xa - grow, self.Y(y1, o.line) - e, xb + grow, self.Y(y2, o.line) + e,
                   o.line)

    def _rail(self, o, pins):
        net, y = o.args
        yc = snap(y * self.g.y)
        h = self.rail_w / 2
        r = self.s.add("met1", 0, yc - h, self.W, yc + h, o.line)
        self.s.add("li1", 0, yc - R["li.1"] / 2, self.W, yc + R["li.1"] / 2, o.line)
        c = R["ct.1"]
        # one mcon per site, on the site centres: rows flipped about this rail then put their
        # cuts on exactly the same spots, whatever the stagger
        for k in range(int(round(self.W / self.site))):
            xc = snap((k + 0.5) * self.site)
            self.s.add("mcon", xc - c / 2, yc - c / 2, xc + c / 2, yc + c / 2, o.line)
        pins[net] = Pin(net, [r], use="POWER" if net == "VPWR" else "GROUND", direction="INOUT")

    def _region_of(self, c, line) -> str:
        if c.label is None or not c.label.endswith("_MIDDLE"):
            raise SymbolicError(self.d.path, line, "a transistor's y is its region's _MIDDLE label")
        return c.label[: -len("_MIDDLE")]

    def _mos(self, o):
        (x, y), = o.args
        reg = self._region_of(y, o.line)
        top, bot = self.Y(type(y)(None, reg + "_TOP"), o.line), self.Y(type(y)(None, reg + "_BOTTOM"), o.line)
        # the channel's diffusion reaches the neighbouring columns: a contact row's centre, or
        # half way to a series gate
        P.fet(self.s, self.X(x), bot, top, self.L, 1, tag=o.line,
              left=self.X(x.value - 0.5), right=self.X(x.value + 0.5))

    def _pmos(self, o, pins):
        self._mos(o)

    def _nmos(self, o, pins):
        self._mos(o)

    def _path(self, o, layer: str, width):
        """A wire through the object's points; width(vertical) gives each segment's width.
        Inner corners are squared: each segment runs on by half its width past a joint."""
        pts = [(self.X(x), self.Y(y, o.line)) for x, y in o.args]
        n = len(pts) - 1
        for k, ((xa, ya), (xb, yb)) in enumerate(zip(pts, pts[1:])):
            vert = abs(xa - xb) < EPS
            w = width(vert)
            if abs(xa - xb) < EPS and abs(ya - yb) < EPS:
                continue
            ext0 = w / 2 if k > 0 else 0.0
            ext1 = w / 2 if k < n - 1 else 0.0
            if vert:
                lo, hi = (ya, yb) if ya < yb else (yb, ya)
                e_lo, e_hi = (ext0, ext1) if ya < yb else (ext1, ext0)
                P.wire(self.s, layer, xa, lo - e_lo, xa, hi + e_hi, w, o.line)
            else:
                lo, hi = (xa, xb) if xa < xb else (xb, xa)
                e_lo, e_hi = (ext0, ext1) if xa < xb else (ext1, ext0)
                P.wire(self.s, layer, lo - e_lo, ya, hi + e_hi, ya, w, o.line)

    def _poly(self, o, pins):
        # a vertical poly wire is a gate's own poly (gate length wide); a horizontal one or a
        # jog is poly.1a wide
        gates = {g.args[0][0].value for g in self.of("PMOS") + self.of("NMOS")}
        xs = {x.value for x, _ in o.args}
        self._path(o, "poly", lambda vert: self.L if vert and xs <= gates else R["poly.1a"])

    def _dcont(self, o, base):
        (x1, y1), (x2, y2) = o.args
        if x1.value != x2.value:
            raise SymbolicError(self.d.path, o.line, "a contact row is vertical")
        # rows of one column that overlap are one row: a source/drain shared by neighbours of
        # different widths is contacted once, over the wider one
        a, b = sorted((self.Y(y1, o.line), self.Y(y2, o.line)))
        rows = [sorted((self.Y(r.args[0][1], r.line), self.Y(r.args[1][1], r.line)))
                for r in self.objs if r.kind in ("PDCONT", "NDCONT", "PTAP", "NTAP")
                and abs(r.args[0][0].value - x1.value) < EPS]
        while True:
            grown = [r for r in rows if r[0] <= b + EPS and r[1] >= a - EPS]
            na, nb = min(r[0] for r in grown), max(r[1] for r in grown)
            if (na, nb) == (a, b):
                break
            a, b = na, nb
        key = (x1.value, a, b)
        self._line_rows.setdefault(o.line, set()).add(key)
        if key in self._rows_drawn:
            return
        before = len(self.s.rects)
        P.contact_row(self.s, self.X(x1), a, b, o.line, base)
        self._rows_drawn[key] = self.s.rects[before:]

    def _pdcont(self, o, pins):
        self._dcont(o, "diff")

    def _ndcont(self, o, pins):
        self._dcont(o, "diff")

    def _ptap(self, o, pins):
        self._dcont(o, "tap")

    def _ntap(self, o, pins):
        self._dcont(o, "tap")

    def _li(self, o, pins):
        self._path(o, "li1", lambda vert: R["li.1"])

    def _m1w(self, o, pins):
        self._path(o, "met1", lambda vert: R["m1.1"])

    def _m2w(self, o, pins):
        self._path(o, "met2", lambda vert: R["m2.1"])

    def _via(self, o, pins):
        (x, y), = o.args
        # met1 -> met2 (the li1 under it is the caller's: an MCON if the net starts on li1)
        P.via_stack(self.s, self.X(x), self.Y(y, o.line), "met2", bottom="met1", tag=o.line)

    def _pcont(self, o, pins):
        (x, y), = o.args
        yc = self.Y(y, o.line)
        self._pcont_clear(o, yc)
        P.poly_contact(self.s, self.X(x), yc, o.line)
        # a split gate (P and N gates of one column on two nets) has two poly contacts in the
        # column, one over the other: they stand PCONT|PCONT apart (their li1 pads li.3 clear,
        # which also holds their poly pads poly.2 clear), and the npc between them, narrower
        # than npc.2, is filled (the kit asks for such slivers to be merged)
        pitch = snap_up(R["licon.1"] + 2 * R["li.5"] + R["li.3"])
        half = R["licon.1"] / 2 + R["licon.15"]
        for other in self.of("PCONT"):
            if other is o or abs(other.args[0][0].value - x.value) > EPS:
                continue
            yo = self.Y(other.args[0][1], other.line)
            if abs(yo - yc) < pitch - EPS:
                raise SymbolicError(self.d.path, o.line, f"PCONT at {x},{y} stands "
                                    f"{abs(yo - yc):.3f} um from the PCONT of line {other.line} in "
                                    f"its column; two poly contacts of a column stand PCONT|PCONT "
                                    f"= {pitch:.2f} um apart (li.3 between their li1 pads)")
            gap = abs(yo - yc) - 2 * half
            if yo > yc and gap < R["npc.2"] - EPS:
                self.s.add("npc", self.X(x) - half, yc + half, self.X(x) + half, yo - half, o.line)

    def _pcont_clear(self, o, yc: float):
        """A poly contact in a gate column stands licon.14 above its NMOS and licon.9 below its
        PMOS: a width that brings a region's diffusion closer is refused at the map line, with
        the largest width that keeps the contact clear (the contacts do not move with widths)."""
        x = o.args[0][0].value
        half = R["licon.1"] / 2
        for g in self.of("PMOS") + self.of("NMOS"):
            if abs(g.args[0][0].value - x) > EPS:
                continue
            reg = self._region_of(g.args[0][1], g.line)
            mg = next(m for m in self.d.of("MOSGRID") if m.args[0] == reg)
            key, anchor = mg.args[3], snap(mg.args[1] * self.g.y)
            if g.kind == "NMOS":
                rule, room = "licon.14", snap(yc - half - self.labels[reg + "_TOP"])
                largest = snap(yc - half - R["licon.14"] - anchor)
            else:
                rule, room = "licon.9", snap(self.labels[reg + "_BOTTOM"] - (yc + half))
                largest = snap(anchor - (yc + half + R["licon.9"]))
            if room < R[rule] - EPS:
                raise SymbolicError(self.entry.path, self.entry.line,
                                    f"{self.name}: {key}={self.w[key]:g} brings region {reg} "
                                    f"{room:.3f} um from the poly contact of {self.d.path.name}:"
                                    f"{o.line} ({rule} {R[rule]:g}); the largest {key} is "
                                    f"{largest:g} um")

    def _mcon(self, o, pins):
        (x, y), = o.args
        # the pin stripe joins this pad: the merged shape carries the minimum area
        P.via_stack(self.s, self.X(x), self.Y(y, o.line), "met1", tag=o.line, min_area=False)

    # pins on tracks (paper, section 2.4) ---------------------------------------------------
    def _tracks(self, v: float, sfx: str | None, line, vertical: bool = False) -> list[float]:
        """The track(s) a pin coordinate goes to: x onto the vertical (li1/met2) tracks, y
        onto the met1 tracks, so that a terminal sits where two routing tracks cross."""
        t0, p = (self.g.vtrack_offset, self.g.vtrack) if vertical else (self.g.track_offset, self.g.track)
        k = (v - t0) / p
        lo, hi = snap(t0 + math.floor(k + EPS) * p), snap(t0 + math.ceil(k - EPS) * p)
        if sfx is None:
            if abs(lo - v) > EPS and abs(hi - v) > EPS:
                raise SymbolicError(self.d.path, line, f"pin coordinate {v} is off the tracks and "
                                    "has no R/L/C or U/D/C suffix")
            return [lo if abs(lo - v) <= EPS else hi]
        if sfx in "RU":
            return [hi]
        if sfx in "LD":
            return [lo]
        near = sorted({lo, hi}, key=lambda t: (abs(t - v), t))
        return near

    def _pin(self, o, pins):
        name, (x1, y1), (x2, y2) = o.args
        if x1.value != x2.value:
            raise SymbolicError(self.d.path, o.line, "a pin is a vertical stripe on one x track")
        px = self.X(x1)
        py1, py2 = self.Y(y1, o.line), self.Y(y2, o.line)
        mcons = [m for m in self.of("MCON") if abs(m.args[0][0].value - x1.value) < EPS]
        hw = R["m1.1"] / 2
        obstacles = [r for r in self.s.on("met1")]
        tried = []
        for xt, yt1, yt2 in itertools.product(self._tracks(px, x1.suffix, o.line, vertical=True),
                                              self._tracks(py1, y1.suffix, o.line),
                                              self._tracks(py2, y2.suffix, o.line)):
            stripe = P.Rect("met1", snap(xt - hw), snap(min(yt1, yt2) - hw), snap(xt + hw),
                            snap(max(yt1, yt2) + hw), o.line)
            own = [m for m in mcons if stripe.y0 <= self.Y(m.args[0][1], m.line) <= stripe.y1]
            if not own:
                tried.append(f"x={xt} y={yt1}..{yt2}: no MCON of column {x1} under the stripe")
                continue
            ym = self.Y(own[0].args[0][1], own[0].line)
            # the MCON's own met1 pad (drawn from its line), never a shape another pin put there
            pad = [r for r in obstacles if r.tag == own[0].line and r.x0 <= px <= r.x1
                   and r.y0 <= ym <= r.y1]
            jh = (pad[0].y1 - pad[0].y0) / 2 if pad else hw
            jog = P.Rect("met1", snap(min(xt, px) - hw), snap(ym - jh), snap(max(xt, px) + hw),
                         snap(ym + jh), o.line)
            mine = [stripe] if abs(xt - px) < EPS else [stripe, jog]
            others = [r for r in obstacles if r not in pad]
            bad = [(m, r) for m in mine for r in others if P.spacing(m, r) < R["m1.2"] - EPS]
            # half a met1 space from each cell edge, so an abutting cell's pin keeps m1.2
            margin = R["m1.2"] / 2
            inside = stripe.x0 >= margin - EPS and stripe.x1 <= self.W - margin + EPS
            if bad or not inside:
                why = "within m1.2/2 of the cell edge" if not inside else \
                    f"m1.2 {P.spacing(*bad[0]):.3f} < {R['m1.2']} to line {bad[0][1].tag}"
                tried.append(f"x={xt} y={yt1}..{yt2}: {why}")
                continue
            for m in mine:
                self.s.rects.append(m)
            pins[name] = Pin(name, mine + pad, use="SIGNAL", direction=self.logic.direction(name))
            return
        raise SymbolicError(self.d.path, o.line, f"pin {name} cannot be placed: " + "; ".join(tried))

    # frame: boundary layers and body pins ---------------------------------------------------
    def _frame(self, pins):
        W, H = self.W, self.height
        for layer in ("hvi", "areaid_sc", "prbound"):
            self.s.add(layer, 0, 0, W, H, 0)
        if self.d.of("PMOS"):
            nw = [r for r in self.s.on("nwell")]
            pins["VPB"] = Pin("VPB", nw, use="POWER", direction="INOUT", layer="nwell")
        if self.d.of("NMOS"):
            nw_bot = min([r.y0 for r in self.s.on("nwell")] or [H])
            pw = P.Rect("pwell", 0, 0, W, nw_bot, 0)
            pins["VNB"] = Pin("VNB", [pw], use="GROUND", direction="INOUT", layer="pwell")


def _entry(name: str) -> MapEntry:
    cmap = read_map()
    if name not in cmap:
        raise KeyError(f"no cell {name} in {CELLS_DIR / 'widths.map'}")
    return cmap[name]


def description(name: str) -> Description:
    """The parsed symbolic description of map cell ``name``."""
    entry = _entry(name)
    sym = CELLS_DIR / f"{entry.description}.sym"
    if not sym.is_file():
        raise SymbolicError(entry.path, entry.line, f"{name}: its description {sym.name} is not "
                            f"in {CELLS_DIR}")
    desc = parse(sym)
    widths = {o.args[3] for o in desc.of("MOSGRID")}
    keys = widths | {o.args[2] for o in desc.of("FINGERS")}
    for k in sorted(widths & set(entry.widths)):
        if entry.widths[k] < symbolic.MIN_WIDTH[1] - 1e-9:
            raise SymbolicError(entry.path, entry.line, f"{k}={entry.widths[k]:g}: a transistor is "
                                f"at least {symbolic.MIN_WIDTH[1]} um wide ({symbolic.MIN_WIDTH[0]}, "
                                "minimum channel width)")
    unknown = sorted(set(entry.widths) - keys)
    if unknown:
        raise SymbolicError(entry.path, entry.line, f"{name}: unknown width key(s) "
                            f"{', '.join(unknown)}; {sym.name} has {', '.join(sorted(keys)) or 'none'}")
    return desc


def role(name: str) -> str:
    """'logic', 'welltap' (taps, no device) or 'spacer' (neither), from the description alone."""
    d = description(name)
    if d.of("PMOS") or d.of("NMOS"):
        return "logic"
    return "welltap" if d.of("PTAP") or d.of("NTAP") else "spacer"


def logic(name: str) -> Logic:
    """What cell ``name`` does, as its description states it."""
    return symbolic.logic(description(name), name)


def cdl(name: str) -> Path:
    """The cell's CDL (written as source, not derived from the layout); a missing one is an
    error naming the file."""
    p = CDL_DIR / f"{name}.cdl"
    if not p.is_file():
        entry = _entry(name)
        raise SymbolicError(entry.path, entry.line, f"{name}: its CDL {p} is missing (a cell is a "
                            "map line plus its CDL, written as source)")
    return p


def build(name: str, widths: dict | None = None, grid: Grid | None = None) -> Cell:
    """The cell ``name`` of the width map (``widths`` overrides its widths: a sizing sweep
    tries other widths with it)."""
    entry = _entry(name)
    desc = description(name)
    w = dict(entry.widths)
    w.update(widths or {})
    return _Translator(desc, w, grid or default_grid(), name, symbolic.logic(desc, name),
                       entry).run()


def _merged(rects, layer):
    polys = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in rects]
    # the union gives one clean outline per net of shapes, as a drawn cell would have
    return gdstk.boolean(polys, [], "or", precision=1e-4, layer=layer[0], datatype=layer[1])


def _in_port_order(pins: dict) -> list[tuple[str, Pin]]:
    """The pins in the subcircuit's port order (kisym.logic.port_order).  Magic's extraction
    lists the ports in the order their labels stand in the GDS, so the labels are written so."""
    def signal(direction):
        return [n for n, p in pins.items() if p.use == "SIGNAL" and p.direction == direction]
    supplies = [n for n, p in pins.items() if p.use != "SIGNAL"]
    order = port_order(signal("INPUT"), supplies, signal("OUTPUT"))
    left = sorted(set(pins) - set(order))
    if left:
        raise ValueError(f"signal pin(s) {', '.join(left)} neither INPUT nor OUTPUT")
    return [(n, pins[n]) for n in order]


def to_library(cell: Cell) -> gdstk.Library:
    lib = gdstk.Library(name=SPEC.library(), unit=1e-6, precision=1e-9)
    c = lib.new_cell(cell.name)
    for layer in sorted({r.layer for r in cell.shapes.rects}):
        if layer == "pwell":
            continue
        rs = [r for r in cell.shapes.rects if r.layer == layer]
        if layer in ("licon", "mcon", "via"):
            # cuts stay single squares; overlapping duplicates collapse
            for r in sorted(set((r.x0, r.y0, r.x1, r.y1) for r in rs)):
                c.add(gdstk.rectangle(r[:2], r[2:], layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))
        else:
            c.add(*_merged(rs, LAYERS[layer]))
    for name, pin in _in_port_order(cell.pins):
        if pin.layer == "met1":
            lp, ll = LAYERS["met1_pin"], LAYERS["met1_label"]
            main = max(pin.rects, key=lambda r: (r.y1 - r.y0) * (r.x1 - r.x0))
            for r in pin.rects:
                c.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=lp[0], datatype=lp[1]))
            c.add(gdstk.Label(name, ((main.x0 + main.x1) / 2, (main.y0 + main.y1) / 2),
                              layer=ll[0], texttype=ll[1]))
        elif pin.layer == "nwell":
            r = pin.rects[0]
            lp, ll = LAYERS["nwell_pin"], LAYERS["nwell_label"]
            c.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=lp[0], datatype=lp[1]))
            c.add(gdstk.Label(name, (snap((r.x0 + r.x1) / 2), snap((r.y0 + r.y1) / 2)),
                              layer=ll[0], texttype=ll[1]))
        elif pin.layer == "pwell":
            r = pin.rects[0]
            # body label of the substrate under the n-region: text 64/59 with a 122/16 pin
            y = snap(min(r.y1, 4 * R["li.1"]) / 2)
            x = snap(cell.width / 2)
            lp, ll = LAYERS["pwell_pin"], LAYERS["pwell_label"]
            c.add(gdstk.rectangle((x - 0.085, y - 0.085), (x + 0.085, y + 0.085), layer=lp[0],
                                  datatype=lp[1]))
            c.add(gdstk.Label(name, (x, y), layer=ll[0], texttype=ll[1]))
    return lib


def write_gds(cell: Cell, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    to_library(cell).write_gds(str(path), timestamp=GDS_STAMP)
    return path

"""KLayout on a GDS: the kit's DRC deck, the project's supplementary 5 V deck, and the XOR
against the kit's standard cells (R8.1, R8.6).

Both decks run hierarchically (``deep``): the report lists each error once, in the cell where it
occurs, in that cell's coordinates.  ``DrcResult.count`` is the number of report items (as the
deck reports them); ``DrcResult.boxes`` repeats each item at every placement of its cell, in
top-cell microns, so a caller can say where an error is.

A deck run counts as "ran" only when its report exists, was written by this run, names the
requested top cell and lists the categories of every rule group asked for: the kit's deck runs
no rule without ``feol=1 beol=1`` (a silently empty report), and KLayout exits 0 when it cannot
write the report.
"""
from __future__ import annotations

import math
import re
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from kisym import ROOT, kit
from kisym.signoff import DrcResult, run_tool

KIT_DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
SUPP_DECK = ROOT / "drc" / "kisym_hv.drc"
HD_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

# One category from the start and one from the end of each group of the kit's deck: a run that
# stopped half way, or a group that was not switched on, lacks one of them.
KIT_GROUP_SENTINELS = {
    "feol": ("dnwell.1", "hvntm.2"),
    "beol": ("li.1", "pad.2"),
    "offgrid": ("dnwell_OFFGRID", "areaid_re_OFFGRID"),
}


# ---- report reading -------------------------------------------------------------------------------
_PAIR = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")


def read_lyrdb(report: Path) -> tuple[str, list[str], list[tuple[str, str, tuple]]]:
    """(top cell, category names, items) of a KLayout report database; each item is
    (rule, cell, (x0, y0, x1, y1)) with the bounding box of its marker in the cell's microns.

    Raises ValueError naming the file and what is missing when the report is not whole: empty
    or cut (not well-formed XML), not a report database, without its categories or items
    section, or an item without its category, cell or marker coordinates.  Such a report
    cannot be counted: an item dropped or read as nothing would be one error fewer."""
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise ValueError(f"KLayout report {report} is not whole XML (empty or cut): {e}") from e
    if root.tag != "report-database":
        raise ValueError(f"KLayout report {report}: root element <{root.tag}>, "
                         "not <report-database>")
    for section in ("top-cell", "categories", "items"):
        if root.find(section) is None:
            raise ValueError(f"KLayout report {report} has no <{section}> section")
    top = (root.findtext("top-cell") or "").strip()
    cats = []

    def walk(node, prefix):
        for c in node.findall("category"):
            name = prefix + (c.findtext("name") or "")
            cats.append(name)
            sub = c.find("categories")
            if sub is not None:
                walk(sub, name + ".")

    walk(root.find("categories"), "")
    items = []
    for n, it in enumerate(root.find("items").findall("item"), 1):
        rule = (it.findtext("category") or "").strip().strip("'")
        cell = it.findtext("cell")
        if not rule or cell is None:
            raise ValueError(f"KLayout report {report}: item {n} has no "
                             f"{'category' if not rule else 'cell'}")
        xs, ys = [], []
        for v in it.iter("value"):
            for a, b in _PAIR.findall(v.text or ""):
                xs.append(float(a))
                ys.append(float(b))
        if not xs:
            raise ValueError(f"KLayout report {report}: item {n} ({rule}) has no marker "
                             "coordinates")
        items.append((rule, cell.strip(), (min(xs), min(ys), max(xs), max(ys))))
    return top, cats, items


def read_report(report: Path, top: str, required: tuple[str, ...]) -> tuple[str, list]:
    """Why a deck's report cannot be counted ('' when it can), and its items: the report must
    exist, be whole (read_lyrdb), name ``top`` and list every ``required`` category (a rule
    group that did not run leaves its categories out)."""
    if not report.is_file():
        return f"no report {report} written", []
    try:
        rtop, cats, items = read_lyrdb(report)
    except ValueError as e:
        return str(e), []
    if rtop != top:
        return f"report {report} is of cell {rtop!r}, not {top!r}", []
    missing = [c for c in required if c not in cats]
    if missing:
        return (f"rules did not run (report {report} lacks categories {', '.join(missing)})",
                [])
    return "", items


# ---- placements (for top-cell coordinates) -------------------------------------------------------
def _placements(gds: Path, top: str) -> dict[str, list[tuple]] | None:
    """Every placement of every cell under ``top`` as an affine map (a, b, c, d, tx, ty):
    x' = a x + b y + tx, y' = c x + d y + ty (microns); an arrayed reference gives one map per
    element.  None when ``top`` is not in the file; ValueError naming the file when gdstk
    cannot read it."""
    try:
        lib = gdstk.read_gds(str(gds), unit=1e-6)
    except Exception as e:  # gdstk raises bare RuntimeError/OSError on a cut or garbled GDS
        raise ValueError(f"GDS {gds} could not be read: {e}") from e
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        return None
    out: dict[str, list[tuple]] = {}

    def compose(p, q):       # p after q
        a, b, c, d, tx, ty = p
        e, f, g, h, ux, uy = q
        return (a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h,
                a * ux + b * uy + tx, c * ux + d * uy + ty)

    def walk(cell, t):
        out.setdefault(cell.name, []).append(t)
        for ref in cell.references:
            child = ref.cell if isinstance(ref.cell, gdstk.Cell) else cells.get(str(ref.cell))
            if child is None:
                continue
            m = ref.magnification or 1.0
            r = ref.rotation or 0.0
            ca, sa = math.cos(r), math.sin(r)
            fy = -1.0 if ref.x_reflection else 1.0
            lin = (m * ca, -m * sa * fy, m * sa, m * ca * fy)
            offs = ref.repetition.get_offsets() if ref.repetition.size else [(0.0, 0.0)]
            for ox, oy in offs:
                local = (*lin, ref.origin[0] + ox, ref.origin[1] + oy)
                walk(child, compose(t, local))

    walk(cells[top], (1.0, 0.0, 0.0, 1.0, 0.0, 0.0))
    return out


def _map_box(t, box):
    a, b, c, d, tx, ty = t
    x0, y0, x1, y1 = box
    pts = [(a * x + b * y + tx, c * x + d * y + ty) for x in (x0, x1) for y in (y0, y1)]
    return (min(p[0] for p in pts), min(p[1] for p in pts),
            max(p[0] for p in pts), max(p[1] for p in pts))


def top_boxes(items: list[tuple[str, str, tuple]], places: dict[str, list[tuple]],
              top: str) -> tuple[dict[str, int], list[tuple]]:
    """Report items by rule, and each item's box at every placement of its cell, in ``top``'s
    microns (an item with no cell is in ``top``)."""
    by_rule: dict[str, int] = {}
    boxes = []
    for rule, cell, box in items:
        by_rule[rule] = by_rule.get(rule, 0) + 1
        for t in places.get(cell, places[top] if cell == "" else []):
            boxes.append((rule, *(round(float(v), 4) for v in _map_box(t, box))))
    return by_rule, boxes


# ---- deck runs ------------------------------------------------------------------------------------
def _run_deck(tool: str, deck: Path, gds: Path, top: str, run_dir: Path, extra: dict[str, str],
              required: tuple[str, ...]) -> DrcResult:
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{top}.{tool}.lyrdb"
    log = run_dir / f"{top}.{tool}.log"
    summary = run_dir / f"{top}.{tool}.txt"

    def fail(why: str, secs: float = 0.0) -> DrcResult:
        summary.write_text(f"{tool} of {top} in {gds}: DID NOT RUN: {why}\n")
        return DrcResult(tool, None, {}, report, False, why=why, seconds=secs)

    if not gds.is_file():
        return fail(f"GDS {gds} does not exist")
    try:
        places = _placements(gds, top)
    except ValueError as e:
        return fail(str(e))
    if places is None:
        return fail(f"cell {top} not in {gds}")
    report.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}"]
    for k, v in extra.items():
        cmd += ["-rd", f"{k}={v}"]
    rc, secs = run_tool(cmd, run_dir, log)
    if rc != 0:
        return fail(f"klayout exited {rc} (log {log})", secs)
    why, items = read_report(report, top, required)
    if why:
        return fail(f"{why} (log {log})", secs)
    by_rule, boxes = top_boxes(items, places, top)
    lines = [f"{tool}: {deck}", f"GDS {gds}, top cell {top}, {secs:.1f} s, log {log}",
             f"report items {len(items)} (per cell), boxes in {top} {len(boxes)}"]
    for r, n in sorted(by_rule.items()):
        lines.append(f"  {r:<20} {n:5d}")
    for r, *xy in boxes:
        lines.append(f"{r:<20} " + " ".join(f"{v:9.3f}" for v in xy))
    summary.write_text("\n".join(lines) + "\n")
    return DrcResult(tool, len(items), by_rule, report, True, boxes=boxes, seconds=secs)


def _not_run(tool: str, what: str, top: str, run_dir: Path, e: Exception) -> DrcResult:
    """A result that cannot pass a limit, with a report saying why the deck did not run."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"{top}.{tool}.txt").write_text(f"{what} of {top}: {e}\n")
    return DrcResult(tool, None, {}, run_dir / f"{top}.{tool}.lyrdb", False, why=str(e))


def kit_drc(gds: Path, top: str, run_dir: Path, thr: int = 1) -> DrcResult:
    """The kit's KLayout deck (sky130A_mr.drc) on cell ``top`` of ``gds``, with every group of
    KIT_GROUP_SENTINELS (FEOL, BEOL, off-grid) on."""
    try:
        deck = kit.path(KIT_DECK)
        if not deck.is_file():
            raise kit.NoKit(f"{deck} does not exist")
    except kit.NoKit as e:
        return _not_run("klayout_kit", "kit KLayout DRC", top, run_dir, e)
    extra = {g: "1" for g in KIT_GROUP_SENTINELS}
    extra["thr"] = str(thr)
    required = tuple(c for g in KIT_GROUP_SENTINELS for c in KIT_GROUP_SENTINELS[g])
    return _run_deck("klayout_kit", deck, gds, top, run_dir, extra, required)


def supp_rules() -> list[str]:
    """The rule names the supplementary deck reports (in the order it writes them)."""
    names = re.findall(r'\.output\("([^"]+)"', SUPP_DECK.read_text())
    return list(dict.fromkeys(names))


def supp_drc(gds: Path, top: str, run_dir: Path, thr: int = 1) -> DrcResult:
    """The project's 5 V supplementary deck (drc/kisym_hv.drc) on cell ``top`` of ``gds``."""
    # The deck reads no kit file, but its rules are the kit's: without the kit there is no
    # sky130A to check against, so report nokit like the other checks.
    try:
        kit.root()
    except kit.NoKit as e:
        return _not_run("klayout_hv", "kisym 5 V DRC", top, run_dir, e)
    return _run_deck("klayout_hv", SUPP_DECK, gds, top, run_dir, {"thr": str(thr)},
                     tuple(supp_rules()))


# ---- XOR against the kit's cells -----------------------------------------------------------------
# R8.6: no library cell may be a kit cell, however it was placed or repainted.  Each of our cells is
# XORed against every kit cell (no size filter: a copy with wider rails or a moved shape must still
# be compared), per layer set, in two alignments and four orientations.  {diff, poly} alone is
# the transistor placement: a copy whose metal was redrawn must still be caught.
XOR_LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}
XOR_SETS = (("diff", "poly", "met1"), ("diff", "poly"))
# The placement boundary: prBoundary as the hd and hvl GDS draw it (236/0), as ours does (235/4),
# else areaid.standardc (81/4: the hd fill cells have only that).
_BOUNDARY = ((236, 0), (235, 4), (81, 4))
# "cell origin": both libraries put the lower-left of the placement boundary at 0,0 (each kit
# cell's boundary is the box mirrored in);  "bbox": lower-left corners of the diff+poly boxes.
_ALIGNS = ("origin", "bbox")
# MX flips y (mirror across the x axis), MY flips x, R180 both; standard cells are never turned 90.
_ORIENTS = ("R0", "MX", "MY", "R180")
_NM = 0.001                 # um: every region is brought to a 1 nm grid, so areas are exact integers

_KIT_CACHE: dict[tuple, list[dict]] = {}


@dataclass
class XorResult:
    # "kit cell: set/alignment/orientation, ..." for every kit cell whose XOR with ours is empty in
    # some layer set; None when the check did not run (a silent empty list would pass a limit)
    identical: list[str] | None
    compared: int                          # kit cells XORed: every kit cell read, or 0
    report: Path
    closest: tuple[str, float] | None = None  # kit cell with the smallest xor/union area, ratio
    closest_where: str = ""                # its layer set/alignment/orientation
    ran: bool = True
    why: str = ""
    sets: tuple[str, ...] = ()             # layer sets compared (a set empty in our cell is not)
    seconds: float = 0.0
    details: list[dict] = field(default_factory=list)  # per kit cell: best ratio per layer set

    @property
    def identical_cells(self) -> list[str]:
        return [s.split(":")[0] for s in self.identical or []]


def _cell_layers(db, layout, cell) -> dict:
    """The XOR layers of ``cell`` flattened and merged on a 1 nm grid, its diff+poly box, the box
    of all three layers and its placement boundary."""
    mag = layout.dbu / _NM
    regs = {}
    for name, (l, d) in XOR_LAYERS.items():
        li = layout.find_layer(l, d)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        if abs(mag - 1) > 1e-9:
            r = r.transformed(db.ICplxTrans(mag))
        regs[name] = r.merged()
    boundary = db.Box()
    for l, d in _BOUNDARY:
        li = layout.find_layer(l, d)
        if li is not None and not cell.bbox_per_layer(li).empty():
            boundary = cell.bbox_per_layer(li).transformed(db.ICplxTrans(mag))
            break
    dp = regs["diff"].bbox() + regs["poly"].bbox()
    dpm = dp + regs["met1"].bbox()
    # A set's anchor for the "bbox" alignment: the diff+poly box, or (a cell with neither) the
    # box of the set itself.  Equal regions have equal anchors, so the rule cannot hide a match.
    return {"regs": regs, "area": {k: r.area() for k, r in regs.items()},
            "anchor": {"origin": boundary if not boundary.empty() else db.Box(0, 0, 0, 0),
                       "bbox": dp if not dp.empty() else dpm}}


def _orient(db, box, o: str):
    """The transformation that puts ``box``'s lower-left at 0,0 after flipping within it."""
    l, b, r, t = box.left, box.bottom, box.right, box.top
    return {"R0": db.Trans(0, False, -l, -b), "MX": db.Trans(0, True, -l, t),
            "MY": db.Trans(2, True, r, -b), "R180": db.Trans(2, False, r, t)}[o]


def _kit_cells(db, files: list[Path]) -> list[dict]:
    """Every cell of the kit's files with its XOR layers in all alignments and orientations.
    Read once per process: a pytest session XORs every library cell against the same kit."""
    key = tuple((str(f), f.stat().st_mtime_ns, f.stat().st_size) for f in files)
    if key not in _KIT_CACHE:
        _KIT_CACHE.clear()
        cells = []
        for f in files:
            ly = db.Layout()
            ly.read(str(f))
            for c in ly.each_cell():
                k = _cell_layers(db, ly, c)
                k.update(name=c.name, file=f.name, placed={})
                for a in _ALIGNS:
                    box = k["anchor"][a]
                    # "origin" keeps the kit cell where it is drawn and flips it in its boundary
                    for o in _ORIENTS:
                        t = _orient(db, box, o)
                        if a == "origin":
                            t = db.Trans(db.Vector(box.left, box.bottom)) * t
                        k["placed"][a, o] = {n: r.transformed(t) for n, r in k["regs"].items()}
                del k["regs"]
                cells.append(k)
        _KIT_CACHE[key] = cells
    return _KIT_CACHE[key]


def _compare(ours: dict, kitc: dict, sets: list[tuple[str, ...]]) -> dict:
    """Per layer set: the smallest xor/union area over alignments and orientations, where it
    occurs, and every placement where the XOR is empty.  One AND per layer and placement gives
    both: xor = A + B - 2 (A and B), union = A + B - (A and B), exact integers in nm^2."""
    best = {"+".join(s): (math.inf, 0, "") for s in sets}
    equal = []
    for a in _ALIGNS:
        mine = ours["placed"][a]
        for o in _ORIENTS:
            theirs = kitc["placed"][a, o]
            inter = {}
            for n in XOR_LAYERS:
                x, y = mine[n], theirs[n]
                inter[n] = (x & y).area() if x.bbox().overlaps(y.bbox()) else 0
            for s in sets:
                sn = "+".join(s)
                xor = sum(ours["area"][n] + kitc["area"][n] - 2 * inter[n] for n in s)
                union = sum(ours["area"][n] + kitc["area"][n] - inter[n] for n in s)
                ratio = xor / union
                if xor == 0:
                    equal.append(f"{sn}/{a}/{o}")
                if ratio < best[sn][0]:
                    best[sn] = (ratio, xor, f"{a}/{o}")
    return {"best": best, "equal": equal}


def xor_against_kit(gds: Path, top: str, run_dir: Path) -> XorResult:
    """XOR diff (65/20), poly (66/20) and met1 (68/20) of cell ``top`` against every kit cell:
    every cell of the hd GDS under $PDK_ROOT and of each hvl GDS beside the project.

    Layer sets {diff, poly, met1} and {diff, poly}; a set that is empty in our cell is not
    compared (empty equals empty says nothing).  Alignments: cell origins (the kit cell flipped
    within its placement boundary) and the lower-left corners of the diff+poly boxes (the kit
    cell flipped within that box); orientations as drawn, MX, MY, R180.  A kit cell is identical
    when the XOR of a set is empty in one of these placements.  No kit cell is skipped, so
    ``closest`` (smallest XOR area over union area) shows a near-copy as well."""
    t0 = time.perf_counter()
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{top}.xor.txt"

    def fail(why: str) -> XorResult:
        report.write_text(f"XOR of {top} against the kit: DID NOT RUN: {why}\n")
        return XorResult(None, 0, report, ran=False, why=why, seconds=time.perf_counter() - t0)

    try:
        hd = kit.path(HD_GDS)
        if not hd.is_file():
            raise kit.NoKit(f"{hd} does not exist")
        hvl = sorted(kit.hvl_gds_dir().glob("*.gds"))
        if not hvl:
            raise kit.NoKit(f"no GDS in {kit.hvl_gds_dir()}")
    except kit.NoKit as e:
        return fail(str(e))
    try:
        import klayout.db as db     # the pip module; imported here so the DRC wrappers need none
    except ImportError as e:
        return fail(f"the klayout Python module is not installed ({e})")
    if not gds.is_file():
        return fail(f"GDS {gds} does not exist")
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        return fail(f"cell {top} is not in {gds}")
    ours = _cell_layers(db, ly, ly.cell(top))
    sets = [s for s in XOR_SETS if any(ours["area"][n] for n in s)]
    if not sets:
        return fail(f"cell {top} has no diff, poly or met1")
    # ours stays as drawn for "origin" and is only moved for "bbox": the kit cell is the one flipped
    box = ours["anchor"]["bbox"]
    ours["placed"] = {"origin": ours["regs"],
                      "bbox": {n: r.transformed(db.Trans(db.Vector(-box.left, -box.bottom)))
                               for n, r in ours["regs"].items()}}
    kits = _kit_cells(db, [hd, *hvl])

    identical, details = [], []
    for k in kits:
        c = _compare(ours, k, sets)
        ratio, sn = min((v[0], sn) for sn, v in c["best"].items())
        details.append({"cell": k["name"], "file": k["file"], "ratio": ratio,
                        "where": f"{sn}/{c['best'][sn][2]}", "equal": c["equal"],
                        "best": {sn: {"ratio": v[0], "xor_um2": v[1] * _NM * _NM, "where": v[2]}
                                 for sn, v in c["best"].items()}})
        if c["equal"]:
            identical.append(f"{k['name']}: {', '.join(c['equal'])}")
    details.sort(key=lambda d: (d["ratio"], d["cell"]))
    secs = time.perf_counter() - t0
    near = details[0]
    lines = [f"XOR of {'; '.join('{' + ', '.join(s) + '}' for s in sets)} of {top} ({gds})",
             f"against every kit cell: {len(kits)} ({hd} and {len(hvl)} hvl files); "
             f"alignments {', '.join(_ALIGNS)}; orientations {', '.join(_ORIENTS)}; {secs:.2f} s",
             f"identical: {'; '.join(identical) if identical else 'none'}",
             f"closest: {near['cell']} xor/union {near['ratio']:.4f} at {near['where']}",
             "", f"{'kit cell':<48} " + "  ".join(f"{'+'.join(s):>28}" for s in sets)]
    for d in details:
        cols = "  ".join(f"{d['best'][sn]['ratio']:6.4f} {d['best'][sn]['where']:>21}"
                         for sn in ("+".join(s) for s in sets))
        lines.append(f"{d['cell']:<48} {cols}" + ("  EQUAL" if d["equal"] else ""))
    report.write_text("\n".join(lines) + "\n")
    return XorResult(identical, len(kits), report, closest=(near["cell"], near["ratio"]),
                     closest_where=near["where"], ran=True, sets=tuple("+".join(s) for s in sets),
                     seconds=secs, details=details)

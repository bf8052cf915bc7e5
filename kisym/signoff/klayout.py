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

import json
import math
import re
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

# The XOR compares these layers (R8.6): diff, poly, met1 drawing.
XOR_LAYERS = ((65, 20), (66, 20), (68, 20))
XOR_SIZE_TOL = 0.005        # um: bbox width/height difference still called "the same size"


# ---- report reading -------------------------------------------------------------------------------
_PAIR = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE]-?\d+)?),(-?\d+(?:\.\d*)?(?:[eE]-?\d+)?)")


def read_lyrdb(report: Path) -> tuple[str, list[str], list[tuple[str, str, tuple]]]:
    """(top cell, category names, items) of a KLayout report database; each item is
    (rule, cell, (x0, y0, x1, y1)) with the bounding box of its marker in the cell's microns."""
    root = ET.parse(report).getroot()
    top = (root.findtext("top-cell") or "").strip()
    cats = []

    def walk(node, prefix):
        for c in node.findall("category"):
            name = prefix + (c.findtext("name") or "")
            cats.append(name)
            sub = c.find("categories")
            if sub is not None:
                walk(sub, name + ".")

    top_cats = root.find("categories")
    if top_cats is not None:
        walk(top_cats, "")
    items = []
    for it in root.iter("item"):
        rule = (it.findtext("category") or "").strip().strip("'")
        cell = (it.findtext("cell") or "").strip()
        xs, ys = [], []
        for v in it.iter("value"):
            for a, b in _PAIR.findall(v.text or ""):
                xs.append(float(a))
                ys.append(float(b))
        box = (min(xs), min(ys), max(xs), max(ys)) if xs else (math.nan,) * 4
        items.append((rule, cell, box))
    return top, cats, items


# ---- placements (for top-cell coordinates) -------------------------------------------------------
def _placements(gds: Path, top: str) -> dict[str, list[tuple]] | None:
    """Every placement of every cell under ``top`` as an affine map (a, b, c, d, tx, ty):
    x' = a x + b y + tx, y' = c x + d y + ty (microns).  None when ``top`` is not in the file."""
    lib = gdstk.read_gds(str(gds), unit=1e-6)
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
            offs = ref.repetition.offsets if ref.repetition.size else [(0.0, 0.0)]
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
    places = _placements(gds, top)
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
    if not report.is_file():
        return fail(f"no report written (log {log})", secs)
    rtop, cats, items = read_lyrdb(report)
    if rtop != top:
        return fail(f"report is of cell {rtop!r}, not {top!r}", secs)
    missing = [c for c in required if c not in cats]
    if missing:
        return fail(f"rules did not run (report lacks categories {', '.join(missing)})", secs)
    by_rule: dict[str, int] = {}
    boxes = []
    for rule, cell, box in items:
        by_rule[rule] = by_rule.get(rule, 0) + 1
        for t in places.get(cell, places[top] if cell == "" else []):
            boxes.append((rule, *(round(v, 4) for v in _map_box(t, box))))
    lines = [f"{tool}: {deck}", f"GDS {gds}, top cell {top}, {secs:.1f} s, log {log}",
             f"report items {len(items)} (per cell), boxes in {top} {len(boxes)}"]
    for r, n in sorted(by_rule.items()):
        lines.append(f"  {r:<20} {n:5d}")
    for r, *xy in boxes:
        lines.append(f"{r:<20} " + " ".join(f"{v:9.3f}" for v in xy))
    summary.write_text("\n".join(lines) + "\n")
    return DrcResult(tool, len(items), by_rule, report, True, boxes=boxes, seconds=secs)


def kit_drc(gds: Path, top: str, run_dir: Path, thr: int = 1,
            groups: tuple[str, ...] = ("feol", "beol", "offgrid")) -> DrcResult:
    """The kit's KLayout deck (sky130A_mr.drc) on cell ``top`` of ``gds``, with the FEOL, BEOL
    and off-grid groups on.  ``groups`` exists for the test that a run with no group switched on
    reads as "did not run"."""
    try:
        deck = kit.path(KIT_DECK)
        if not deck.is_file():
            raise kit.NoKit(f"{deck} does not exist")
    except kit.NoKit as e:
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        report = run_dir / f"{top}.klayout_kit.lyrdb"
        (run_dir / f"{top}.klayout_kit.txt").write_text(f"kit KLayout DRC of {top}: {e}\n")
        return DrcResult("klayout_kit", None, {}, report, False, why=str(e))
    extra = {g: "1" for g in groups}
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
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        report = run_dir / f"{top}.klayout_hv.lyrdb"
        (run_dir / f"{top}.klayout_hv.txt").write_text(f"kisym 5 V DRC of {top}: {e}\n")
        return DrcResult("klayout_hv", None, {}, report, False, why=str(e))
    return _run_deck("klayout_hv", SUPP_DECK, gds, top, run_dir, {"thr": str(thr)},
                     tuple(supp_rules()))


# ---- XOR against the kit's cells -----------------------------------------------------------------
@dataclass
class XorResult:
    identical: list[str]                   # kit cells whose diff/poly/met1 equal ours
    compared: int                          # kit cells of our size actually XORed
    report: Path
    ran: bool = True
    why: str = ""
    scanned: int = 0                       # kit cells read (their bbox looked at)
    size: tuple[float, float] | None = None  # our diff/poly/met1 bbox (w, h), um
    seconds: float = 0.0
    details: list[dict] = field(default_factory=list)  # per compared cell: xor area per orientation


# Runs inside KLayout (klayout -b -r): the klayout binary is on PATH everywhere the checks run,
# its Python module is not a dependency of the package.
_XOR_SCRIPT = r'''
import json, glob, os
import pya as db

DBU = 0.001
LAYERS = [tuple(map(int, s.split("/"))) for s in layers.split(",")]
TOL = int(round(float(tol) / DBU))


def regions(layout, cell):
    """The XOR layers of a cell, flattened, in DBU units; None when the cell has none of them."""
    mag = layout.dbu / DBU
    out = []
    for (l, d) in LAYERS:
        li = layout.find_layer(l, d)
        r = db.Region()
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
            if abs(mag - 1) > 1e-9:
                r = r.transformed(db.ICplxTrans(mag))
        out.append(r.merged())
    box = db.Box()
    for r in out:
        box += r.bbox()
    return (out, box) if not box.empty() else (None, box)


def moved(regs, t):
    return [r.transformed(t) for r in regs]


def to_origin(regs, box):
    return moved(regs, db.Trans(-box.left, -box.bottom))


# Mirrors about the bbox: x (left-right), y (top-bottom) and both (180 degrees).
def orientations(box):
    w, h = box.width(), box.height()
    return {"R0": db.Trans(0, False, 0, 0), "MY": db.Trans(2, True, w, 0),
            "MX": db.Trans(0, True, 0, h), "R180": db.Trans(2, False, w, h)}


ly = db.Layout()
ly.read(ours)
top_cell = ly.cell(top)
ours_regs, ours_box = regions(ly, top_cell) if top_cell is not None else (None, None)
res = {"size": None, "scanned": 0, "compared": []}
if ours_regs is not None:
    ours_regs = to_origin(ours_regs, ours_box)
    res["size"] = [ours_box.width() * DBU, ours_box.height() * DBU]
    kits = []
    if hd:
        kits.append((hd, "sky130_fd_sc_hd__"))
    for f in sorted(glob.glob(os.path.join(hvl, "*.gds"))) if hvl else []:
        kits.append((f, "sky130_fd_sc_hvl__"))
    for path, prefix in kits:
        kl = db.Layout()
        kl.read(path)
        for cell in kl.each_cell():
            if not cell.name.startswith(prefix):
                continue
            res["scanned"] += 1
            # Quick size test on the per-layer bboxes before any flattening.
            box = db.Box()
            mag = kl.dbu / DBU
            for (l, d) in LAYERS:
                li = kl.find_layer(l, d)
                if li is not None:
                    box += cell.bbox_per_layer(li).transformed(db.ICplxTrans(mag))
            if box.empty() or abs(box.width() - ours_box.width()) > TOL \
                    or abs(box.height() - ours_box.height()) > TOL:
                continue
            regs, kbox = regions(kl, cell)
            base = to_origin(regs, kbox)
            areas = {}
            for name, t in orientations(kbox).items():
                cand = moved(base, t)
                areas[name] = sum((a ^ b).area() for a, b in zip(ours_regs, cand)) * DBU * DBU
            res["compared"].append({"cell": cell.name, "file": path, "xor_area": areas,
                                    "identical": any(v == 0 for v in areas.values())})
with open(out, "w") as fh:
    json.dump(res, fh, indent=1)
'''


def xor_against_kit(gds: Path, top: str, run_dir: Path) -> XorResult:
    """XOR diff (65/20), poly (66/20) and met1 (68/20) of cell ``top`` against every kit cell
    (hd under $PDK_ROOT, hvl beside the project) of the same size.

    The two cells are aligned at the lower-left corners of the bounding boxes of those three
    layers and compared as drawn, mirrored left-right, mirrored top-bottom and turned 180
    degrees; a kit cell is "identical" when the XOR is empty in one of them.  Only kit cells
    whose three-layer bbox has our width and height within 5 nm are XORed: cells with equal
    diff/poly/met1 necessarily have equal three-layer bboxes (mirroring keeps the size), so the
    filter loses no match.  Turned by 90 degrees is not tried (standard cells are not turned)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{top}.xor.txt"
    raw = run_dir / f"{top}.xor.json"
    try:
        hd = kit.path(HD_GDS)
        hvl = kit.hvl_gds_dir()
        if not hd.is_file():
            raise kit.NoKit(f"{hd} does not exist")
    except kit.NoKit as e:
        report.write_text(f"XOR of {top} against the kit: {e}\n")
        return XorResult([], 0, report, ran=False, why=str(e))
    if not gds.is_file():
        report.write_text(f"XOR of {top}: GDS {gds} does not exist\n")
        return XorResult([], 0, report, ran=False, why=f"GDS {gds} does not exist")
    script = run_dir / "kisym_xor.py"
    script.write_text(_XOR_SCRIPT)
    raw.unlink(missing_ok=True)
    log = run_dir / f"{top}.xor.log"
    layers = ",".join(f"{l}/{d}" for l, d in XOR_LAYERS)
    rc, secs = run_tool(["klayout", "-b", "-r", str(script), "-rd", f"ours={gds}",
                         "-rd", f"top={top}", "-rd", f"hd={hd}", "-rd", f"hvl={hvl}",
                         "-rd", f"layers={layers}", "-rd", f"tol={XOR_SIZE_TOL}",
                         "-rd", f"out={raw}"], run_dir, log)
    why = ""
    if rc != 0 or not raw.is_file():
        why = f"klayout exited {rc} without a result (log {log})"
    else:
        res = json.loads(raw.read_text())
        if res["size"] is None:
            why = f"cell {top} has no diff, poly or met1 (or is not in {gds})"
        elif res["scanned"] == 0:
            why = "no kit cell was read"
    if why:
        report.write_text(f"XOR of {top}: DID NOT RUN: {why}\n")
        return XorResult([], 0, report, ran=False, why=why, seconds=secs)
    identical = [c["cell"] for c in res["compared"] if c["identical"]]
    w, h = res["size"]
    lines = [f"XOR of diff/poly/met1 of {top} ({gds}) against the kit's hd and hvl cells",
             f"three-layer bbox {w:.3f} x {h:.3f} um; kit cells read {res['scanned']}, "
             f"of the same size (+-{XOR_SIZE_TOL} um) and XORed {len(res['compared'])}; "
             f"{secs:.1f} s",
             f"identical: {', '.join(identical) if identical else 'none'}"]
    for c in res["compared"]:
        areas = " ".join(f"{k}={v:.4f}" for k, v in c["xor_area"].items())
        lines.append(f"  {c['cell']:<44} xor area um2: {areas}")
    report.write_text("\n".join(lines) + "\n")
    return XorResult(identical, len(res["compared"]), report, ran=True, scanned=res["scanned"],
                     size=(w, h), seconds=secs, details=res["compared"])

"""The symbolic vocabulary for multi-stage cells (R3): several regions a band, series gates at the
GATE|GATE pitch, diffusion breaks, shared rows of different widths, finger groups, poly/li1/met1/
met2 wiring with jogs; each malformed use named by file and line; and R3.5 on every cell with
more than one region: a width change moves nothing outside its own region.

The structure tests/cases/cells/STACK.sym (series stacks, a break, met2) is signed off here with
the three DRC decks between taps and LVS against its source CDL."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import project
from kisym import ROOT, abut, rules, spec, symbolic
from kisym import cells as C
from kisym import connect
from kisym.signoff import klayout, magic, netgen

CASES = ROOT / "tests" / "cases" / "cells"
LIM = spec.load()["limits"]
GRID = spec.load()["frame"]["grid"]


@pytest.fixture
def cases(tmp_path, monkeypatch):
    """kisym.cells reading the test structures (and the library's TAP) instead of cells/."""
    d = tmp_path / "cells"
    shutil.copytree(CASES, d)
    monkeypatch.setattr(C, "CELLS_DIR", d)
    monkeypatch.setattr(symbolic, "CELLS_DIR", d)
    monkeypatch.setattr(C, "CDL_DIR", d)
    return d


def gate_centres(c: C.Cell, band: str) -> list[float]:
    """x centres of the gates (poly over diff) in the upper ('P') or lower ('N') half."""
    mid = c.height / 2
    out = set()
    for p in c.shapes.on("poly"):
        for d in c.shapes.on("diff"):
            if p.x0 >= d.x0 - 1e-9 and p.x1 <= d.x1 + 1e-9 and p.y0 < d.y0 and p.y1 > d.y1:
                if (d.y0 > mid) == (band == "P"):
                    out.add(round((p.x0 + p.x1) / 2, 4))
    return sorted(out)


# ------------------------------------------------------------------ series gates, break, met2

def test_series_gates_stand_gate_gate_apart(cases):
    c = C.build("STACK")
    pitch = rules.snap_up(spec.load()["process"]["lmin"] + rules.RULES["poly.2"])
    for band in ("P", "N"):
        g = gate_centres(c, band)
        assert len(g) == 3, g
        assert g[1] - g[0] == pytest.approx(pitch), f"{band}: series gates {g[1] - g[0]:.3f} apart"
        # across the diffusion break: contact, gate, contact each half a DCONT|GATE|DCONT pitch
        assert g[2] - g[1] > rules.make_grid().x


def test_twin_a_contact_between_the_gates_widens_them(cases):
    project.edit(cases / "STACK.sym", "PDCONT 3.00,P_BOTTOM", "PDCONT 2.00,P_BOTTOM 2.00,P_TOP\nPDCONT 3.00,P_BOTTOM")
    g = gate_centres(C.build("STACK"), "P")
    assert g[1] - g[0] == pytest.approx(rules.make_grid().x), g


def _signoff(cases, tmp: Path, cell: str) -> dict:
    for n in (cell, "TAP"):
        C.write_gds(C.build(n), tmp / f"{n}.gds")
    g = abut.write([["TAP", cell, "TAP"]], tmp, tmp / f"T_{cell}.gds", top=f"T_{cell}")
    out = {f.__module__.split(".")[-1] + "." + f.__name__: f(g, f"T_{cell}", tmp / f.__name__)
           for f in (magic.drc, klayout.kit_drc, klayout.supp_drc)}
    ex = magic.extract(tmp / f"{cell}.gds", cell, tmp / "lvs", mode="lvs")
    out["lvs"] = netgen.lvs(ex.netlist, cell, C.cdl(cell), cell, tmp / "lvs")
    return out


def test_stack_signs_off(cases, tmp_path):
    r = _signoff(cases, tmp_path, "STACK")
    for k in ("magic.drc", "klayout.kit_drc", "klayout.supp_drc"):
        assert r[k].ran and r[k].count == LIM["drc_errors"], (k, r[k].by_rule)
    assert r["lvs"].mismatches == LIM["lvs_mismatches"], r["lvs"].verdict_text


def test_twin_series_pitch_one_step_short_fails(cases, tmp_path, monkeypatch):
    """The GATE|GATE step is the rule's: one grid step less is a poly.2 error in Magic and in
    the kit's deck."""
    monkeypatch.setitem(rules.RULES, "poly.2", rules.RULES["poly.2"] - GRID)
    r = _signoff(cases, tmp_path, "STACK")
    assert r["magic.drc"].by_rule.get("poly.2", 0) > 0, r["magic.drc"].by_rule
    assert r["klayout.kit_drc"].count > 0


def test_twin_stack_lvs_sees_the_met2_path(cases, tmp_path):
    # the inner node Y reaches the inverter only through the met2 wire: without it, no match
    project.edit(cases / "STACK.sym", "M2W 3.00,5.00 4.00,5.00\n", "")
    r = _signoff(cases, tmp_path, "STACK")
    assert r["lvs"].mismatches is None or r["lvs"].mismatches > LIM["lvs_mismatches"]


# ------------------------------------------------------------------ split gates, half-column break

def _pieces(c: C.Cell, layer: str, band: str) -> list[tuple]:
    """Bounding boxes of the merged shapes of ``layer`` in the upper ('P') or lower ('N') half."""
    import gdstk
    polys = gdstk.boolean([gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in c.shapes.on(layer)],
                          [], "or", precision=1e-4)
    boxes = [tuple(round(v, 4) for xy in p.bounding_box() for v in xy) for p in polys]
    return sorted(b for b in boxes if (b[1] > c.height / 2) == (band == "P"))


def test_half_column_break_stands_dcont_dcont_apart(cases):
    """SPLIT's break is written half a column wide (2.00 | 2.50): its two rows stand
    DCONT||DCONT apart, so the diffusions on either side are exactly hvdifftap.15a apart."""
    c = C.build("SPLIT")
    for band in ("P", "N"):
        d = _pieces(c, "diff", band)
        assert len(d) == 2, d
        assert d[1][0] - d[0][2] == pytest.approx(rules.RULES["hvdifftap.15a"]), (band, d)


def test_split_gate_contacts_share_one_npc(cases):
    """Each split column's two poly contacts stand PCONT|PCONT apart, one npc around both; the
    whole gate's contact has its own."""
    c = C.build("SPLIT")
    pc = sorted({((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2) for r in c.shapes.on("licon")
                 if any(n.x0 <= r.x0 and r.x1 <= n.x1 and n.y0 <= r.y0 and r.y1 <= n.y1
                        for n in c.shapes.on("npc"))})
    cols: dict = {}
    for x, y in pc:
        cols.setdefault(round(x, 4), []).append(y)
    split = {x: ys for x, ys in cols.items() if len(ys) == 2}
    assert len(split) == 2 and len(pc) == 5, cols
    pitch = rules.RULES["licon.1"] + 2 * rules.RULES["li.5"] + rules.RULES["li.3"]
    for ys in split.values():
        assert ys[1] - ys[0] == pytest.approx(pitch)
    import gdstk
    npc = gdstk.boolean([gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in c.shapes.on("npc")],
                        [], "or", precision=1e-4)
    assert len(npc) == 3, [p.bounding_box() for p in npc]


def test_split_signs_off(cases, tmp_path):
    r = _signoff(cases, tmp_path, "SPLIT")
    for k in ("magic.drc", "klayout.kit_drc", "klayout.supp_drc"):
        assert r[k].ran and r[k].count == LIM["drc_errors"], (k, r[k].by_rule)
    assert r["lvs"].mismatches == LIM["lvs_mismatches"], r["lvs"].verdict_text


def test_twin_break_one_step_short_fails(cases, tmp_path, monkeypatch):
    """The break step is the rule's: one grid step less is a diffusion spacing error in Magic
    and in our deck (the kit's deck has no 5 V diffusion spacing)."""
    monkeypatch.setitem(rules.RULES, "hvdifftap.15a", rules.RULES["hvdifftap.15a"] - GRID)
    r = _signoff(cases, tmp_path, "SPLIT")
    assert r["magic.drc"].by_rule.get("diff/tap.15a", 0) > 0, r["magic.drc"].by_rule
    assert r["klayout.supp_drc"].by_rule.get("hvdifftap.15a", 0) > 0, r["klayout.supp_drc"].by_rule


def test_twin_split_npc_not_merged_fails(cases, tmp_path, monkeypatch):
    """Without the merge (the translator told the npc gap between the stacked contacts is
    already npc.2) the kit's deck reports npc.2."""
    pitch = rules.RULES["licon.1"] + 2 * rules.RULES["li.5"] + rules.RULES["li.3"]
    gap = round(pitch - rules.RULES["licon.1"] - 2 * rules.RULES["licon.15"], 4)
    assert gap < rules.RULES["npc.2"]
    monkeypatch.setitem(rules.RULES, "npc.2", gap)
    r = _signoff(cases, tmp_path, "SPLIT")
    assert r["klayout.kit_drc"].by_rule.get("npc.2", 0) > 0, r["klayout.kit_drc"].by_rule


def _closer(cases, steps: int) -> int:
    """SPLIT with the upper contact of the split column at x=3.00 moved ``steps`` hundredths of a
    track down (its poly and li1 with it); returns its line."""
    sym = cases / "SPLIT.sym"
    y = f"{5.20 - steps / 100:.2f}"
    for old in ("PCONT 3.00,5.20", "POLY 3.00,P_BOTTOM 3.00,5.20", "LI 3.00,5.20 3.00,9.50"):
        project.edit(sym, old, old.replace("5.20", y))
    return next(n for n, ln in enumerate(sym.read_text().splitlines(), 1)
                if ln.startswith(f"PCONT 3.00,{y}"))


def test_twin_split_contacts_one_step_close_are_refused(cases):
    line = _closer(cases, 1)            # 0.37 um / 100 rounds to one 5 nm grid step
    with pytest.raises(symbolic.SymbolicError) as e:
        C.build("SPLIT")
    msg = str(e.value)
    assert msg.startswith(f"{cases / 'SPLIT.sym'}:") and "PCONT|PCONT" in msg, msg
    assert int(msg.split(":")[1]) in (line - 1, line), msg


def test_twin_split_pitch_one_step_short_fails(cases, tmp_path, monkeypatch):
    """The PCONT|PCONT pitch is the rule's: with li.3 one grid step less the translator takes
    the contacts one step closer, and Magic and the kit's deck report li.3."""
    monkeypatch.setitem(rules.RULES, "li.3", rules.RULES["li.3"] - GRID)
    _closer(cases, 1)
    r = _signoff(cases, tmp_path, "SPLIT")
    assert r["magic.drc"].by_rule.get("li.3", 0) > 0, r["magic.drc"].by_rule
    assert r["klayout.kit_drc"].by_rule.get("li.3", 0) > 0, r["klayout.kit_drc"].by_rule


# ------------------------------------------------------------------ a row drawn on one region

# SDFFR's row at 7.00 (the master's A) is drawn on the gate's region NT only: the feedback gate
# beside it (NF) may be at most as wide
KEEPER = ("SDFFR010", "WNF", "WNT")


def test_row_cover_refuses_a_gate_wider_than_its_shared_row():
    """Just inside: the feedback gate as wide as the row it shares builds; just past (one grid
    step wider) is refused at the map line, with the largest width."""
    cell, key, row = KEEPER
    entry = C.read_map()[cell]
    lim = entry.widths[row]
    C.build(cell, widths={key: lim})
    with pytest.raises(symbolic.SymbolicError) as e:
        C.build(cell, widths={key: round(lim + GRID, 6)})
    msg = str(e.value)
    assert msg.startswith(f"{entry.path}:{entry.line}:"), msg
    assert f"the largest {key} is {lim:g} um" in msg and "poly.7" in msg, msg


def test_twin_row_cover_guards_poly7(tmp_path, monkeypatch):
    """The refusal is Magic's poly.7: with the check off, the gate one grid step wider than its
    row ends its diffusion short of poly.7 past the gate; at the row's width Magic is clean."""
    cell, key, row = KEEPER
    lim = C.read_map()[cell].widths[row]
    gds = tmp_path / "gds"
    gds.mkdir()
    C.write_gds(C.build("TAP"), gds / "TAP.gds")
    monkeypatch.setattr(C._Translator, "_rows_cover", lambda self: None)
    res = {}
    for name, w in (("inside", lim), ("past", round(lim + GRID, 6))):
        C.write_gds(C.build(cell, widths={key: w}), gds / f"{cell}.gds")
        g = abut.write(abut.between_taps(cell), gds, tmp_path / name / "T.gds", top="T")
        res[name] = magic.drc(g, "T", g.parent)
    assert res["inside"].ran and res["inside"].count == LIM["drc_errors"], res["inside"].by_rule
    assert res["past"].by_rule.get("poly.7", 0) > 0, res["past"].by_rule


# ------------------------------------------------------------------ fingers

def test_fingers_share_alternate_rows():
    """CLKBUF's stage 2 in NF2 fingers: NF2 gates per band at one DCONT|GATE|DCONT pitch, their
    rows alternately on a rail and on Y, and the cell grown by whole sites."""
    site = spec.load()["frame"]["site"]["width"]
    base = C.build("CLKBUF010")
    for cell in ("CLKBUF010", "CLKBUF020", "CLKBUF040"):
        nf = int(C.read_map()[cell].widths["NF2"])
        c = C.build(cell)
        g = gate_centres(c, "P")
        assert len(g) == 1 + nf, (cell, g)                   # stage 1 has one finger
        steps = {round(b - a, 4) for a, b in zip(g[1:], g[2:])}
        assert steps <= {round(rules.make_grid().x, 4)}, steps
        assert abs(c.width / site - round(c.width / site)) < 1e-9
        assert c.width >= base.width + (nf - 1) * rules.make_grid().x - 1e-9
        nets = connect.nets(c)
        y = next(n for n in nets if "Y" in n.pins)
        rails = [n for n in nets if {"VPWR", "VGND"} & set(n.pins)]
        # diffusion pieces: nf // 2 + nf % 2 ... every stage-2 row is on Y or a rail
        assert y.diff_area > 0 and all(r.diff_area > 0 for r in rails)


def test_fingers_on_y_diffusion_scale():
    """Y's rows are shared by two fingers each: four fingers put twice the drain area of two on
    Y (two shared rows against one)."""
    same = {"WN2": 0.50}                         # one stage-2 width for both drives
    a = {cell: next(n for n in connect.nets(C.build(cell, widths=same)) if "Y" in n.pins).diff_area
         for cell in ("CLKBUF020", "CLKBUF040")}
    assert a["CLKBUF040"] == pytest.approx(2 * a["CLKBUF020"], rel=1e-6), a


# ------------------------------------------------------------------ malformed uses

MAL = [
    ("FINGERS F2 2.00 NF2", "FINGERS F2 2.50 NF2", "whole x"),
    ("FINGERS F1 1.00 NF1 ODD", "FINGERS F1 1.00 NF1 SOMETIMES", "ODD or EVEN"),
    ("FINGERS F2 2.00 NF2", "FINGERS F2 2.00 NF2\nFINGERS F2 2.00 NF2", "stated twice"),
    ("PMOS F2_G,P2_MIDDLE", "PMOS F9_G,P2_MIDDLE", "no finger group F9"),
    ("MCON F2_D0,4.32", "MCON 2.50,4.32", "inside finger group F2"),
    ("LI F2_D0,4.32 F2_DN,4.32", "LI F2_D,4.32 3.00,4.32", "repeats the object on every row"),
    ("VIA F2_G0,4.32", "VIA F2_G0,4.32 F2_G0,5.00", "takes 1 fields"),
    ("M2W F1_S0,4.32 F2_G0,4.32", "M2W F1_S0,4.32 F2_G0,5.00", "diagonal"),
    ("POLY F2_G0,4.32 F2_GN,4.32", "POLY F2_G0,4.32", "at least 2 points"),
    ("MOSGRID P2 9.60 TOP WP2", "MOSGRID P2 9.60 BOTTOM WP2", "anchor it TOP"),
]


@pytest.fixture
def clk(tmp_path, monkeypatch):
    d = tmp_path / "cells"
    shutil.copytree(C.CELLS_DIR, d)
    monkeypatch.setattr(C, "CELLS_DIR", d)
    monkeypatch.setattr(symbolic, "CELLS_DIR", d)
    return d


@pytest.mark.parametrize("old,new,needle", MAL, ids=[m[2] for m in MAL])
def test_malformed_new_object_names_file_and_line(clk, old, new, needle):
    sym = clk / "CLKBUF.sym"
    line = next(n for n, ln in enumerate(sym.read_text().splitlines(), 1) if ln.startswith(old))
    project.edit(sym, old, new)
    with pytest.raises(symbolic.SymbolicError) as e:
        C.build("CLKBUF020")
    msg = str(e.value)
    assert msg.startswith(f"{sym}:") and needle in msg, msg
    n = int(msg.split(":")[1])
    assert n in (line, line + 1), (n, line, msg)


@pytest.mark.parametrize("old,new,needle", [
    ("NF2=2", "NF2=1.5", "whole number"),
    ("NF1=1", "NF1=2", "ODD"),
    ("NF2=2", "", "not in the map"),
])
def test_malformed_finger_count_names_the_map_line(clk, old, new, needle):
    m = clk / "widths.map"
    line = next(n for n, ln in enumerate(m.read_text().splitlines(), 1) if ln.startswith("CLKBUF020"))
    text = m.read_text().splitlines()
    text[line - 1] = text[line - 1].replace(old, new)
    m.write_text("\n".join(text) + "\n")
    with pytest.raises(symbolic.SymbolicError) as e:
        C.build("CLKBUF020")
    assert str(e.value).startswith(f"{m}:{line}:") and needle in str(e.value), str(e.value)


def test_malformed_new_object_writes_nothing(tmp_path):
    proj = project.copy(tmp_path / "proj")
    project.edit(proj / "cells" / "CLKBUF.sym", "MCON F2_D0,4.32", "MCON 2.50,4.32")
    out = tmp_path / "gds"
    r = project.run(proj, "gds", "-o", out)
    assert r.returncode == 1 and "CLKBUF.sym:" in r.stderr and "Traceback" not in r.stderr
    assert not out.exists()


# ------------------------------------------------------------------ wires with jogs

def test_jogged_wire_has_square_corners():
    """A three-point wire is an L whose corner is filled: its union is one polygon of the area
    of the two legs less their overlap."""
    import gdstk
    text = (CASES / "STACK.sym").read_text().replace(
        "M2W 3.00,5.00 4.00,5.00", "M2W 3.00,5.00 3.00,7.00 4.00,7.00 4.00,5.00")
    d = symbolic.parse_text(text, "jog.sym")
    assert len(d.of("M2W")[0].args) == 4
    sh = __import__("kisym.primitives", fromlist=["Shapes"]).Shapes()
    t = C._Translator.__new__(C._Translator)
    t.s, t.X, t.Y = sh, (lambda c: c.value), (lambda c, line: c.value)
    t._path(d.of("M2W")[0], "met2", lambda vert: 0.14)
    polys = gdstk.boolean([gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in sh.rects], [], "or")
    assert len(polys) == 1
    w = 0.14
    legs = (2.0 + w / 2) * w + (1.0 + w) * w + (2.0 + w / 2) * w      # square-ended at joints
    assert abs(polys[0].area() - (legs - 2 * w * w)) < 1e-6


# ------------------------------------------------------------------ R3.5 predictability

def _multi_region_cells() -> list[str]:
    return [n for n in C.names() if len(C.description(n).of("MOSGRID")) > 1]


def _by_line(c: C.Cell) -> dict:
    return {(line, kind): sorted(r.box for r in rs) for line, kind, rs in c.objects}


@pytest.mark.parametrize("mcell", _multi_region_cells())
def test_resizing_one_region_moves_nothing_else(mcell):
    """Every width key of the cell, a few grid steps each way: the objects that move all stand
    on that key's region, no pin moves, the cell keeps its width."""
    cell = mcell
    desc = C.description(cell)
    base = C.build(cell)
    widths = C.read_map()[cell].widths
    for o in desc.of("MOSGRID"):
        region, key = o.args[0], o.args[3]
        for steps in (-3, 3):
            w = round(widths[key] + steps * GRID, 6)
            try:
                other = C.build(cell, widths={key: w})
            except symbolic.SymbolicError:
                continue            # past the band's largest (or below 0.42): refused, not moved
            a, b = _by_line(base), _by_line(other)
            moved = [k for k in a if a[k] != b[k]]
            assert moved, f"{cell} {key}={w}: nothing changed"
            bad = [k for k in moved if region not in base.regions.get(k[0], set())]
            assert bad == [], f"{cell} {key}={w}: objects off region {region} moved: {bad}"
            for n, p in base.pins.items():
                if p.layer == "met1" and p.use == "SIGNAL":
                    assert sorted(r.box for r in p.rects) == sorted(r.box for r in other.pins[n].rects), (cell, key, n)
            assert other.width == base.width


def test_predictability_twin_a_width_dependent_pitch_is_caught(monkeypatch):
    """A translator that let a width decide a column step (the overhang step taken only when a
    row is really wider) moves columns when one width crosses another: the test above sees it."""
    cell = "CLKBUF010"
    real = C._Translator._overhangs

    def by_width(self):
        out = real(self)
        # only where the shared row is really the wider: moves with WP1 against WP2
        return {p for p in out if self.labels["P1_BOTTOM"] > self.labels["P2_BOTTOM"] + 1e-9}
    monkeypatch.setattr(C._Translator, "_overhangs", by_width)
    base = C.build(cell, widths={"WP1": 1.40, "WP2": 1.45})
    other = C.build(cell, widths={"WP1": 1.50, "WP2": 1.45})
    moved = [k for k, v in _by_line(base).items() if _by_line(other)[k] != v]
    assert any("P1" not in base.regions.get(k[0], set()) for k in moved), moved

"""The primitives on their own: a fingered FET with its contact rows, and via stacks, drawn into
a small test cell and checked by Magic (full DRC) and by extraction."""
from __future__ import annotations

import gdstk
import pytest

from kisym import primitives as P
from kisym.rules import LAYERS, RULES as R, make_grid
from kisym.signoff import magic


def _gds(s: P.Shapes, path, name):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell(name)
    for r in s.rects:
        ld = LAYERS[r.layer]
        c.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=ld[0], datatype=ld[1]))
    lib.write_gds(str(path))
    return path


def _nfet(fingers: int, w: float = 0.75):
    g = make_grid()
    s = P.Shapes()
    x0, y0, y1 = 1.0, 1.0, 1.0 + w
    gates = P.fet(s, x0 + g.x / 2, y0, y1, R["hvpoly.13"], fingers, pitch=g.x)
    for k in range(fingers + 1):
        P.contact_row(s, x0 + k * g.x, y0, y1)
    # wells, implants and the 5 V marker around the device
    m = 0.6
    xa, xb = x0 - m, x0 + fingers * g.x + m
    s.add("nsdm", xa, y0 - m, xb, y1 + m)
    s.add("hvntm", xa, y0 - m, xb, y1 + m)
    s.add("hvi", xa - 0.3, y0 - 1.0, xb + 0.3, y1 + 1.0)
    return s, gates


@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_fingered_fet_extracts_as_fingers(fingers, run_dir):
    s, gates = _nfet(fingers)
    assert len(gates) == fingers
    gds = _gds(s, run_dir / "F.gds", "F")
    ext = magic.extract(gds, "F", run_dir, mode="lvs")
    text = ext.netlist.read_text()
    devs = [ln for ln in text.splitlines() if "nfet_g5v0d10v5" in ln]
    assert len(devs) == fingers
    assert all("w=0.75" in d and "l=0.5" in d for d in devs)


def test_fingered_fet_drc(run_dir):
    s, _ = _nfet(2)
    res = magic.drc(_gds(s, run_dir / "F.gds", "F"), "F", run_dir)
    assert res.ran
    # a lone device has no tap: only the latch-up and tap rules may speak
    assert {k for k in res.by_rule if not k.startswith("LU")} == set(), res.by_rule


@pytest.mark.parametrize("bottom,top", [("li1", "met1"), ("li1", "met2"), ("poly", "met3")])
def test_via_stack_is_clean(bottom, top, run_dir):
    s = P.Shapes()
    pad = P.via_stack(s, 1.0, 1.0, top=top, bottom=bottom)
    assert pad.layer == top
    layers = {r.layer for r in s.rects}
    want = {"poly": {"poly", "licon", "npc", "li1"}, "li1": {"li1"}}[bottom]
    assert want <= layers and top in layers
    if bottom == "poly":
        # a poly pad alone is not a device; keep it off the 5 V checks
        s.add("hvi", 0.0, 0.0, 2.0, 2.0)
    res = magic.drc(_gds(s, run_dir / "V.gds", "V"), "V", run_dir)
    assert res.ran and res.count == 0, res.by_rule


def test_twin_via_stack_short_enclosure_fails(run_dir):
    s = P.Shapes()
    P.via_stack(s, 1.0, 1.0, top="met2")
    # shave the met1 pad 5 nm inside via.4a
    m1 = [r for r in s.rects if r.layer == "met1"]
    for r in m1:
        s.rects.remove(r)
    v = [r for r in s.rects if r.layer == "via"][0]
    s.add("met1", v.x0 - R["via.4a"] + 0.005, min(r.y0 for r in m1), max(r.x1 for r in m1),
          max(r.y1 for r in m1))
    res = magic.drc(_gds(s, run_dir / "V.gds", "V"), "V", run_dir)
    assert res.ran and res.count > 0

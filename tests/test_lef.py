"""The committed LEF is the regenerated one, and its pins lie on their own GDS shapes.

Each gate has a twin just past it that must fail and one just inside it that must pass, on the
real LEF: geometry twins move one 5 nm manufacturing grid step, a fixed amount, so that they do
not move with any value they guard."""
from __future__ import annotations

import difflib
from pathlib import Path

import pytest

from kisym import cells as C, lef

import damage

STEP = 0.005        # one manufacturing grid step, um: the smallest move a drawn edge can make


def _stale(committed: Path, fresh: str) -> list[str]:
    """The lines where ``committed`` differs from the regenerated text, as a diff without
    context; [] when they are the same byte for byte (ends of lines included, so a lost final
    newline is a difference too)."""
    old = Path(committed).read_text().splitlines(keepends=True)
    new = fresh.splitlines(keepends=True)
    return [ln.rstrip("\n") for ln in difflib.unified_diff(old, new, n=0)
            if ln[:1] in "+-" and not ln.startswith(("+++", "---"))]


def test_committed_lef_equals_regenerated():
    assert _stale(lef.LEF_FILE, lef.text()) == []


def test_lef_pins_on_their_shapes(gds_dir):
    assert lef.pins_off_shape(lef.LEF_FILE, gds_dir) == []


# ---------------------------------------------------------------- equality gate twins

def _first_rect_moved(text: str, d: float) -> tuple[str, str]:
    """``text`` with the first RECT's x0 moved by ``d``; returns it and the new line."""
    lines = text.splitlines(keepends=True)
    i = next(k for k, ln in enumerate(lines) if ln.split()[:1] == ["RECT"])
    t = lines[i].split()
    t[1] = f"{float(t[1]) + d:.3f}"
    lines[i] = "        " + " ".join(t) + "\n"
    return "".join(lines), lines[i].rstrip("\n")


def test_twin_lef_one_step_off_is_stale(tmp_path):
    fresh = lef.text()
    changed, line = _first_rect_moved(fresh, STEP)
    (tmp_path / "c.lef").write_text(changed)
    got = _stale(tmp_path / "c.lef", fresh)
    assert len(got) == 2 and got[0] == "-" + line, got


def test_twin_lef_final_newline_lost_is_stale(tmp_path):
    fresh = lef.text()
    (tmp_path / "c.lef").write_text(fresh.rstrip("\n"))
    assert _stale(tmp_path / "c.lef", fresh) != []


def test_twin_lef_same_text_is_not_stale(tmp_path):
    fresh = lef.text()
    (tmp_path / "c.lef").write_text(fresh)
    assert _stale(tmp_path / "c.lef", fresh) == []


# ---------------------------------------------------------------- pin gate twins

def _edit_rect(text: str, macro: str, pin: str, index: int, d: tuple) -> str:
    """``text`` with rect ``index`` of ``pin`` in ``macro`` moved by d = (dx0, dy0, dx1, dy1)."""
    out, in_macro, in_pin, k, done = [], False, False, 0, False
    for line in text.splitlines():
        t = line.split()
        if t[:1] == ["MACRO"]:
            in_macro = t[1] == macro
        if in_macro and t[:2] == ["PIN", pin]:
            in_pin = True
        if in_pin and t[:1] == ["RECT"]:
            if k == index:
                v = [float(a) + b for a, b in zip(t[1:5], d)]
                line = "        RECT " + " ".join(f"{a:.3f}" for a in v) + " ;"
                done = True
            k += 1
        if in_pin and t[:2] == ["END", pin]:
            in_pin = False
        out.append(line)
    assert done, (macro, pin, index)
    return "\n".join(out) + "\n"


def _findings(tmp_path, text: str, gds_dir) -> list[str]:
    p = tmp_path / "twin.lef"
    p.write_text(text)
    return lef.pins_off_shape(p, gds_dir)


# The pin twins stand on one logic cell of each description (damage.damage_cells: the middle
# drive of each description in the width map), so a new description's pins are checked without
# new test code.
DAMAGED = damage.damage_cells()


def _stripe(cell: str, pin: str) -> int:
    """Index of a signal pin's met1 stripe among its LEF rects: the tallest one (the stripe runs
    across the met1 tracks; the other rects are its contact pad and jogs)."""
    rects = lef.read_pins(lef.LEF_FILE)[cell][pin]
    return max(range(len(rects)), key=lambda k: (rects[k][4] - rects[k][2], -k))


def _signal(cell: str) -> tuple[str, str]:
    lg = C.logic(cell)
    return lg.inputs[0], lg.outputs[0][0]


def _pins(cell: str) -> list[tuple[str, int]]:
    """(pin, rect) of a cell: its input's stripe (met1), the nwell pin, the substrate pin."""
    a, _ = _signal(cell)
    return [(a, _stripe(cell, a)), ("VPB", 0), ("VNB", 0)]


CASES = [(c, p, i) for c in DAMAGED for p, i in _pins(c)]
IDS = [f"{c}-{p}" for c, p, _ in CASES]
SIDES = {"left": (-1, 0, 0, 0), "bottom": (0, -1, 0, 0), "right": (0, 0, 1, 0),
         "top": (0, 0, 0, 1)}        # each edge pushed outward
MOVES = {"left": (-1, 0, -1, 0), "down": (0, -1, 0, -1), "right": (1, 0, 1, 0),
         "up": (0, 1, 0, 1)}


@pytest.mark.parametrize("move", MOVES)
@pytest.mark.parametrize("mcell,pin,index", CASES, ids=IDS)
def test_twin_pin_moved_one_step_is_off_its_shape(tmp_path, gds_dir, mcell, pin, index, move):
    d = tuple(STEP * s for s in MOVES[move])
    found = _findings(tmp_path, _edit_rect(lef.LEF_FILE.read_text(), mcell, pin, index, d),
                      gds_dir)
    assert [f for f in found if f.startswith(f"{mcell}/{pin} ") and "is off the" in f], found


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("mcell,pin,index", CASES, ids=IDS)
def test_twin_pin_edge_one_step_out_fails(tmp_path, gds_dir, mcell, pin, index, side):
    d = tuple(STEP * s for s in SIDES[side])
    found = _findings(tmp_path, _edit_rect(lef.LEF_FILE.read_text(), mcell, pin, index, d),
                      gds_dir)
    assert [f for f in found if f.startswith(f"{mcell}/{pin} ") and "is off the" in f], found


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("mcell,pin,index", CASES, ids=IDS)
def test_twin_pin_edge_one_step_in_passes(tmp_path, gds_dir, mcell, pin, index, side):
    # the same edge pulled one step inward: the rect still lies on its own shape
    d = tuple(-STEP * s for s in SIDES[side])
    assert _findings(tmp_path, _edit_rect(lef.LEF_FILE.read_text(), mcell, pin, index, d),
                     gds_dir) == []


@pytest.mark.parametrize("mcell", DAMAGED)
def test_twin_pin_moved_onto_another_net_is_caught(tmp_path, gds_dir, mcell):
    # the input's stripe moved sideways onto the output's stripe (one or more vertical tracks):
    # on metal, but the wrong net; the distance is where the output's stripe is, not a tolerance
    a, y = _signal(mcell)
    rects = lef.read_pins(lef.LEF_FILE)[mcell]
    ra, ry = rects[a][_stripe(mcell, a)], rects[y][_stripe(mcell, y)]
    dx = round((ry[1] + ry[3]) / 2 - (ra[1] + ra[3]) / 2, 3)
    assert dx != 0 and ry[2] <= ra[2] and ra[4] <= ry[4], (ra, ry)   # lands inside Y's stripe
    found = _findings(tmp_path, _edit_rect(lef.LEF_FILE.read_text(), mcell, a, _stripe(mcell, a),
                                           (dx, 0, dx, 0)), gds_dir)
    assert [f for f in found if f.startswith(f"{mcell}/{a} ") and "another net" in f], found


@pytest.mark.parametrize("mcell", DAMAGED)
def test_twin_pin_name_without_gds_label_is_caught(tmp_path, gds_dir, mcell):
    a, _ = _signal(mcell)
    found = _findings(tmp_path, _rename_pin(lef.LEF_FILE.read_text(), mcell, a, a + "X"), gds_dir)
    assert [f for f in found if f.startswith(f"{mcell}/{a}X ") and "no met1_label" in f], found


@pytest.mark.parametrize("mcell", DAMAGED)
def test_twin_pin_on_an_unchecked_layer_is_caught(tmp_path, gds_dir, mcell):
    a, _ = _signal(mcell)
    text = lef.LEF_FILE.read_text()
    i = text.index(f"  PIN {a}\n", text.index(f"MACRO {mcell}\n"))
    j = text.index("LAYER met1", i)
    found = _findings(tmp_path, text[:j] + "LAYER li1" + text[j + len("LAYER met1"):], gds_dir)
    assert [f for f in found if f.startswith(f"{mcell}/{a} ") and "layer li1" in f], found


def _rename_pin(text: str, macro: str, pin: str, new: str) -> str:
    """``text`` with pin ``pin`` of ``macro`` (only) renamed ``new``."""
    m = text.index(f"MACRO {macro}\n")
    e = text.index(f"END {macro}\n", m)
    body = text[m:e].replace(f"  PIN {pin}\n", f"  PIN {new}\n", 1).replace(
        f"  END {pin}\n", f"  END {new}\n", 1)
    assert body != text[m:e]
    return text[:m] + body + text[e:]

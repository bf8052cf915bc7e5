"""The committed LEF is the regenerated one, and its pins lie on their own GDS shapes."""
from __future__ import annotations

import re

from kisym import lef


def test_committed_lef_equals_regenerated():
    assert lef.LEF_FILE.read_text() == lef.text()


def test_lef_pins_on_their_shapes(gds_dir):
    assert lef.pins_off_shape(lef.LEF_FILE, gds_dir) == []


def _move_pin(text: str, macro: str, pin: str, dx: float) -> str:
    out, in_macro, in_pin, done = [], False, False, False
    for line in text.splitlines():
        t = line.split()
        if t[:1] == ["MACRO"]:
            in_macro = t[1] == macro
        if in_macro and t[:2] == ["PIN", pin]:
            in_pin = True
        if in_pin and t[:1] == ["RECT"] and not done:
            x0, y0, x1, y1 = map(float, t[1:5])
            line = f"        RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;"
            done = True
        if in_pin and t[:2] == ["END", pin]:
            in_pin = False
        out.append(line)
    assert done
    return "\n".join(out) + "\n"


def test_twin_moved_pin_is_caught(tmp_path, gds_dir):
    bad = tmp_path / "moved.lef"
    # 0.2 um to the left puts A's stripe partly off its metal
    bad.write_text(_move_pin(lef.LEF_FILE.read_text(), "INV010", "A", -0.2))
    found = lef.pins_off_shape(bad, gds_dir)
    assert any("INV010/A" in f for f in found)


def test_twin_pin_moved_onto_another_net_is_caught(tmp_path, gds_dir):
    bad = tmp_path / "swapped.lef"
    # A's first rect moved onto Y's stripe (0.74 um right): on metal, but the wrong net
    bad.write_text(_move_pin(lef.LEF_FILE.read_text(), "INV010", "A", 0.74))
    found = lef.pins_off_shape(bad, gds_dir)
    assert any("INV010/A" in f for f in found)


def test_twin_regenerated_lef_differs_from_a_changed_one():
    assert lef.text().replace("SIZE 1.440", "SIZE 1.920") != lef.LEF_FILE.read_text()

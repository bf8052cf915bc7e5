"""R8.6: a KLayout XOR of diff, poly and met1 finds no library cell equal to a kit cell (hd cells
under $PDK_ROOT, hvl cells beside the project).  Twins: a kit hvl cell, read at test time from
the shared folder (never copied into the repo), is found equal to itself, also when mirrored;
the same cell with one met1 shape moved by one grid step is not."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from kisym import kit, spec
from kisym.signoff import klayout as K

LIM = spec.load()["limits"]["xor_identical_cells"]
GRID = spec.load()["frame"]["grid"]
TWIN = "sky130_fd_sc_hvl__inv_1"


def test_cell_equals_no_kit_cell(cell, gds_dir, run_dir):
    r = K.xor_against_kit(gds_dir / f"{cell}.gds", cell, run_dir)
    assert r.ran, r.why
    assert r.scanned > 400, f"only {r.scanned} kit cells read"
    assert len(r.identical) <= LIM, f"{cell} equals {r.identical} ({r.report})"


def _kit_twin(out: Path, mirror: bool = False, nudge: float = 0.0) -> Path:
    """The kit's hvl inv_1, optionally mirrored left-right and moved, or with its first met1
    shape moved right by ``nudge``; written under the test's temp folder only."""
    lib = gdstk.read_gds(str(kit.hvl_gds_dir() / f"{TWIN}.gds"), unit=1e-6)
    src = next(c for c in lib.cells if c.name == TWIN)
    flat = src.copy("TWIN").flatten()
    if nudge:
        # the smallest met1 shape: inside the cell, so the bbox (and the size filter) is unchanged
        m1 = min((p for p in flat.polygons if (p.layer, p.datatype) == (68, 20)),
                 key=lambda p: p.area())
        m1.translate(nudge, 0)
    if mirror:
        for p in flat.polygons:
            p.mirror((0, 0), (0, 1))
            p.translate(7.0, 3.0)
    new = gdstk.Library("twin", unit=1e-6, precision=1e-9)
    new.add(flat)
    new.write_gds(str(out))
    return out


def test_twin_kit_cell_is_found(run_dir):
    r = K.xor_against_kit(_kit_twin(run_dir / "twin.gds"), "TWIN", run_dir)
    assert r.ran, r.why
    assert len(r.identical) > LIM and TWIN in r.identical, r.identical


def test_twin_mirrored_kit_cell_is_found(run_dir):
    r = K.xor_against_kit(_kit_twin(run_dir / "twin_m.gds", mirror=True), "TWIN", run_dir)
    assert r.ran, r.why
    assert TWIN in r.identical, (r.identical, r.report)


def test_twin_one_grid_step_off_is_not_equal(run_dir):
    r = K.xor_against_kit(_kit_twin(run_dir / "twin_n.gds", nudge=GRID), "TWIN", run_dir)
    assert r.ran, r.why
    assert TWIN in [d["cell"] for d in r.details], "the nudged twin was not even compared"
    assert TWIN not in r.identical, r.report


def test_unknown_kit_reports_nokit(run_dir, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(run_dir / "no_kit_here"))
    r = K.xor_against_kit(run_dir / "any.gds", "ANY", run_dir)
    assert not r.ran and r.why.startswith("nokit"), r.why

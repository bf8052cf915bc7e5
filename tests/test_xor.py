"""R8.6: a KLayout XOR of diff, poly and met1 finds no library cell equal to a kit cell (every cell of
the hd GDS under $PDK_ROOT and of the hvl GDS files beside the project).

Each library cell is XORed against every kit cell; the count of kit cells is taken here, with
gdstk, from the kit's files, so a check that silently skips kit cells fails.  Twins, built at
test time from the kit's hvl inv_1 read from the shared folder (never copied into the repo): the
cell as drawn; its met1 replaced by our wide rails (the {diff, poly} set must catch it); the cell
mirrored each way and shifted -- all must be found.  The cell with one diff shape moved by one
grid step must not be found equal, and must show as the closest kit cell."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from kisym import kit, spec
from kisym.signoff import klayout as K

SPEC = spec.load()
LIM = SPEC["limits"]["xor_identical_cells"]
GRID = SPEC["frame"]["grid"]
TWIN = "sky130_fd_sc_hvl__inv_1"
DIFF, MET1 = K.XOR_LAYERS["diff"], K.XOR_LAYERS["met1"]


def _kit_cell_count() -> int:
    """Cells in the kit's hd GDS and hvl GDS files, counted without KLayout."""
    files = [kit.path(K.HD_GDS), *sorted(kit.hvl_gds_dir().glob("*.gds"))]
    return sum(len(gdstk.read_rawcells(str(f))) for f in files)


@pytest.fixture(scope="module")
def kit_cells() -> int:
    n = _kit_cell_count()
    assert n > 400, f"only {n} kit cells in the kit's files"
    return n


def test_cell_equals_no_kit_cell(cell, gds_dir, run_dir, kit_cells):
    r = K.xor_against_kit(gds_dir / f"{cell}.gds", cell, run_dir)
    assert r.ran, r.why
    assert r.compared == kit_cells, f"{cell}: XORed {r.compared} of {kit_cells} kit cells"
    assert len(r.identical) <= LIM, \
        f"{cell} equals {r.identical}; closest {r.closest} at {r.closest_where} ({r.report})"


def _kit_twin(out: Path, *, rails: bool = False, mirror: str = "", shift=(0.0, 0.0),
              nudge: float = 0.0) -> Path:
    """The kit's hvl inv_1, flattened, written under the test's temp folder only.
    rails: its met1 removed and our VPWR/VGND rails (spec rail width, centred on the row edges)
    drawn instead; mirror: 'x' flips x, 'y' flips y, 'xy' both; shift: moved by (dx, dy) um;
    nudge: its largest diff shape moved right by that many um."""
    lib = gdstk.read_gds(str(kit.hvl_gds_dir() / f"{TWIN}.gds"), unit=1e-6)
    src = next(c for c in lib.cells if c.name == TWIN)
    flat = src.copy("TWIN").flatten()
    if rails:
        # as wide as its placement boundary (prBoundary, 236/0)
        width = max(p.bounding_box()[1][0] for p in flat.polygons
                    if (p.layer, p.datatype) == (236, 0))
        flat.remove(*[p for p in flat.polygons if (p.layer, p.datatype) == MET1])
        h, rw = SPEC["frame"]["row_height"], SPEC["frame"]["rail_width"]
        for y in (0.0, h):
            flat.add(gdstk.rectangle((0, y - rw / 2), (width, y + rw / 2),
                                     layer=MET1[0], datatype=MET1[1]))
    if nudge:
        d = max((p for p in flat.polygons if (p.layer, p.datatype) == DIFF), key=lambda p: p.area())
        d.translate(nudge, 0)
    for p in flat.polygons:
        if "x" in mirror:
            p.mirror((0, 0), (0, 1))
        if "y" in mirror:
            p.mirror((0, 0), (1, 0))
        p.translate(*shift)
    new = gdstk.Library("twin", unit=1e-6, precision=1e-9)
    new.add(flat)
    new.write_gds(str(out))
    return out


def _equal_sets(r: K.XorResult, name: str) -> list[str]:
    """The set/alignment/orientation entries under which ``name`` was found equal."""
    return [w for s in r.identical if s.split(":")[0] == name for w in s.split(": ")[1].split(", ")]


def test_twin_kit_cell_is_found(run_dir, kit_cells):
    r = K.xor_against_kit(_kit_twin(run_dir / "twin.gds"), "TWIN", run_dir)
    assert r.ran and r.compared == kit_cells, (r.why, r.compared)
    assert len(r.identical) > LIM and TWIN in r.identical_cells, r.identical
    assert "diff+poly+met1/origin/R0" in _equal_sets(r, TWIN), r.identical
    assert r.closest == (TWIN, 0.0), r.closest


def test_twin_with_our_rails_is_found_by_diff_poly(run_dir):
    r = K.xor_against_kit(_kit_twin(run_dir / "twin_r.gds", rails=True), "TWIN", run_dir)
    assert r.ran, r.why
    assert TWIN in r.identical_cells, (r.closest, r.closest_where, r.report)
    # only the transistor placement gives it away: its metal is not the kit's
    sets = {w.split("/")[0] for w in _equal_sets(r, TWIN)}
    assert sets == {"diff+poly"}, r.identical


@pytest.mark.parametrize("mirror", ["x", "y", "xy"])
def test_twin_mirrored_and_shifted_is_found(run_dir, mirror):
    gds = _kit_twin(run_dir / f"twin_{mirror}.gds", mirror=mirror, shift=(7.0, 3.0))
    r = K.xor_against_kit(gds, "TWIN", run_dir)
    assert r.ran, r.why
    assert TWIN in r.identical_cells, (r.closest, r.closest_where, r.report)


def test_twin_one_diff_shape_one_grid_step_off_is_not_equal(run_dir, kit_cells):
    r = K.xor_against_kit(_kit_twin(run_dir / "twin_n.gds", nudge=GRID), "TWIN", run_dir)
    assert r.ran and r.compared == kit_cells, (r.why, r.compared)
    assert len(r.identical) <= LIM, r.identical
    # still visible as a near-copy
    assert r.closest[0] == TWIN and 0 < r.closest[1] < 0.01, (r.closest, r.closest_where)


def test_unknown_kit_reports_nokit(run_dir, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(run_dir / "no_kit_here"))
    r = K.xor_against_kit(run_dir / "any.gds", "ANY", run_dir)
    assert not r.ran and r.why.startswith("nokit"), r.why
    assert r.identical is None and r.compared == 0


def test_hvl_cells_found_in_order(tmp_path, monkeypatch):
    """A full kit install under $PDK_ROOT comes first; then shared/ beside the project; then,
    for a worktree, beside the checkout holding its repository; then, for a clone, beside the
    repository it came from.  No fixed path of one machine."""
    import shutil
    fake_kit = tmp_path / "pdk"
    hvl = fake_kit / "sky130A" / kit.HVL_GDS
    hvl.mkdir(parents=True)
    gdstk.Library().write_gds(str(hvl / "x.gds"))
    monkeypatch.setenv("PDK_ROOT", str(fake_kit))
    assert kit.hvl_gds_dir() == hvl
    # without it, the neighbour of the project, of its main checkout or of its origin: never a
    # path of one machine
    shutil.rmtree(hvl)
    assert kit.hvl_gds_dir() in (kit.ROOT.parent / kit.SHARED_HVL_GDS,
                                 *([kit._main_checkout().parent / kit.SHARED_HVL_GDS]
                                   if kit._main_checkout() else []),
                                 *([kit._origin().parent / kit.SHARED_HVL_GDS] if kit._origin() else []))
    assert "/work/" not in Path(kit.__file__).read_text().split("def hvl_candidates")[1]


def test_hvl_cells_missing_is_nokit_naming_the_places(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "ROOT", tmp_path / "proj")
    monkeypatch.setattr(kit, "_origin", lambda: tmp_path / "elsewhere")
    monkeypatch.setattr(kit, "_main_checkout", lambda: tmp_path / "main")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.NoKit) as e:
        kit.hvl_gds_dir()
    msg = str(e.value)
    assert msg.startswith("nokit: ")
    for p in (tmp_path / "nokit" / "sky130A" / kit.HVL_GDS, tmp_path / kit.SHARED_HVL_GDS):
        assert str(p) in msg, msg

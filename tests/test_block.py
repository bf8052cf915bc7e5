"""R8.4: the routed test block.  Every row cell placed and routed by OpenROAD; the merged GDS
passes Magic DRC, the kit's KLayout deck and the supplementary deck, and matches in LVS; OpenSTA
times it at every spec corner with extracted parasitics.

The block is built once (``routed_block``, shared with test_spec_consistency).  Each gate has a
failing twin: the same comparison on a copy damaged just past the limit.
"""
from __future__ import annotations

import copy
import re
from pathlib import Path

import gdstk
import pytest

from kisym import block, cells, spec
from kisym.rules import LAYERS, RULES
from kisym.signoff import netgen

S = spec.load()
LIMITS = S["limits"]
CORNERS = list(S["corners"])
DECKS = ("magic", "kit", "supp")

_BUILT: dict[str, block.BlockResult] = {}


def routed_block(gds_dir: Path, factory) -> block.BlockResult:
    """One block run per test session (both test files use it)."""
    key = str(gds_dir)
    if key not in _BUILT:
        _BUILT[key] = block.run(factory.mktemp("block"), gds_dir)
    return _BUILT[key]


@pytest.fixture(scope="module")
def blk(gds_dir, tmp_path_factory) -> block.BlockResult:
    return routed_block(gds_dir, tmp_path_factory)


def _need(blk, *parts):
    """The block must have got as far as the part a test reads; say why not otherwise."""
    for p in parts:
        assert getattr(blk, p) is not None, f"block did not get to {p}: {blk.why}"


# ---- the comparisons every gate and its twin share ---------------------------------------

def drt_ok(n: int | None) -> bool:
    return n is not None and n <= LIMITS["drt_violations"]


def drc_ok(d) -> bool:
    return d.ran and d.count is not None and d.count <= LIMITS["drc_errors"]


def lvs_ok(r) -> bool:
    return r.ran and r.match and r.mismatches is not None and r.mismatches <= LIMITS["lvs_mismatches"]


def sta_problems(sta) -> list[str]:
    """Why the timing gate fails: a corner missing, a driver without parasitics, a negative
    slack, or a slew/capacitance violator (the limits are the Liberty's, set from
    spec limits.max_transition / max_capacitance)."""
    if not sta.ran:
        return [f"STA did not run: {sta.why}"]
    out = []
    for c in CORNERS:
        t = sta.corners.get(c)
        if t is None:
            out.append(f"{c}: no timing")
            continue
        if t.unannotated != 0:
            out.append(f"{c}: {t.unannotated} drivers without SPEF parasitics")
        for what, v in (("setup slack", t.setup_slack), ("hold slack", t.hold_slack)):
            if v is None or v < 0:
                out.append(f"{c}: {what} {v}")
        for what, v in (("max slew violators", t.max_slew_violations),
                        ("max cap violators", t.max_cap_violations)):
            if v != 0:
                out.append(f"{c}: {what} {v}")
    return out


# ---- the block ---------------------------------------------------------------------------

def test_block_ran(blk):
    assert blk.ran, blk.why


def test_every_cell_in_block(blk):
    _need(blk, "flow")
    missing = [c for c in cells.names() if c not in blk.instances]
    assert not missing, f"cells not placed in the block: {missing} (placed: {blk.instances})"


def test_rows_fully_covered(blk):
    # an empty site would break the nwell between neighbours
    _need(blk, "flow")
    assert blk.uncovered_sites == 0


def test_rows_covered_twin(blk):
    # the same count on the placement before filler_placement
    _need(blk, "flow")
    placed = blk.run_dir / "placed.def"
    rows = block.def_rows(placed.read_text(), block.lef_widths(blk.views.lef.read_text()))
    assert block.uncovered_sites(rows) > 0


def test_fillers_powered(blk):
    # fillers come after the first global_connect: their supply pins must be on the rails
    # before routing and in the netlists
    _need(blk, "flow")
    assert blk.flow.unpowered.get("routing") == 0, blk.flow.unpowered
    assert blk.flow.unpowered.get("written") == 0, blk.flow.unpowered


def test_fillers_powered_twin(blk):
    # the same count right after filler_placement, before global_connect
    _need(blk, "flow")
    assert blk.flow.unpowered.get("filled", 0) > 0, blk.flow.unpowered


def test_detailed_route_violations(blk):
    _need(blk, "flow", "drt_check")
    assert drt_ok(blk.flow.drt_violations), f"{blk.flow.drt_violations} ({blk.flow.drt_report})"
    assert drt_ok(blk.drt_check.violations), f"{blk.drt_check.by_type} ({blk.drt_check.report})"


def test_detailed_route_twin(blk, tmp_path):
    # one box of a new net across an input pin: a short the same count must see
    from kisym.signoff import openroad
    _need(blk, "flow")
    r = openroad.drt_check(blk.flow.odb, tmp_path, damage_pin="in0")
    assert r.ran, r.why
    assert not drt_ok(r.violations), r.by_type


@pytest.mark.parametrize("deck", DECKS)
def test_merged_drc(blk, deck):
    _need(blk, "merge")
    d = blk.drc.get(deck)
    assert d is not None, blk.why
    assert drc_ok(d), f"{deck}: {d.count} {d.by_rule} {d.why} ({d.report})"


def _damaged_gds(src: Path, dst: Path, top: str) -> Path:
    """The merged GDS with a met1 bar just below m1.1 and an hvntm square just below hvntm.1,
    both in the empty margin outside the core."""
    lib = gdstk.read_gds(str(src))
    cell = [c for c in lib.cells if c.name == top][0]
    w = RULES["m1.1"] - RULES["grid"]
    cell.add(gdstk.rectangle((1.0, 1.0), (1.0 + w, 2.0), *LAYERS["met1"]))
    h = RULES["hvntm.1"] - RULES["grid"]
    cell.add(gdstk.rectangle((1.0, 2.5), (1.0 + h, 2.5 + h), *LAYERS["hvntm"]))
    lib.write_gds(str(dst))
    return dst


@pytest.mark.parametrize("deck", DECKS)
def test_merged_drc_twin(blk, deck, tmp_path):
    from kisym.signoff import klayout, magic
    _need(blk, "merge")
    bad = _damaged_gds(blk.merge.gds, tmp_path / "damaged.gds", block.TOP)
    fn = {"magic": magic.drc, "kit": klayout.kit_drc, "supp": klayout.supp_drc}[deck]
    d = fn(bad, block.TOP, tmp_path)
    assert d.ran, d.why
    assert not drc_ok(d), f"{deck} missed the damage: {d.count}"


def test_lvs(blk):
    _need(blk, "lvs")
    assert lvs_ok(blk.lvs), f"{blk.lvs.verdict_text} {blk.lvs.why} ({blk.lvs.report})"


def test_lvs_twin(blk, tmp_path):
    # one input pin moved to the neighbouring chain's net in the block netlist
    _need(blk, "lvs")
    text = blk.flow.netlist.read_text()
    bad = re.sub(r"\.A\(in0\)", ".A(in1)", text, count=1)
    assert bad != text
    v = tmp_path / blk.flow.netlist.name
    v.write_text(bad)
    r = netgen.lvs(blk.extract.netlist, block.TOP, [*blk.views.cdl, v], block.TOP, tmp_path)
    assert r.ran, r.why
    assert not lvs_ok(r), r.verdict_text


def test_sta_both_corners(blk):
    _need(blk, "sta")
    assert set(blk.sta.corners) == set(CORNERS), blk.sta.why
    assert not sta_problems(blk.sta)


def _twin_sdc(blk, tmp_path, extra: str, **sdc) -> Path:
    s = {**S, "sdc": {**S["sdc"], **sdc}}
    text = Path(blk.sdc).read_text()
    # the block's own SDC with the changed values, written the same way
    ins = re.search(r"set_input_delay \S+ -clock \S+ \[get_ports \{([^}]*)\}\]", text).group(1)
    outs = re.search(r"set_output_delay \S+ -clock \S+ \[get_ports \{([^}]*)\}\]", text).group(1)
    has_src = "[get_ports" in text.splitlines()[0]
    p = tmp_path / "twin.sdc"
    p.write_text(block.sdc_text(s, has_src, ins.split(), outs.split()) + extra)
    return p


def test_sta_setup_twin(blk, tmp_path):
    # the clock period cut by the worst setup slack and one step more
    _need(blk, "sta")
    worst = min(t.setup_slack for t in blk.sta.corners.values())
    period = S["sdc"]["clock_period"] - worst - 0.01
    r = block.restat(blk, _twin_sdc(blk, tmp_path, "", clock_period=round(period, 4)), tmp_path)
    assert r.ran, r.why
    assert sta_problems(r)
    assert min(t.setup_slack for t in r.corners.values()) < 0


def test_sta_hold_twin(blk, tmp_path):
    # the earliest input arrival moved earlier by the worst hold slack and one step more
    _need(blk, "sta")
    worst = min(t.hold_slack for t in blk.sta.corners.values())
    early = round(S["sdc"]["input_delay"] - worst - 0.01, 4)
    ins = "in0 in1 in2 in3"
    extra = f"set_input_delay -min {early} -clock {S['sdc']['clock_port']} [get_ports {{{ins}}}]\n"
    r = block.restat(blk, _twin_sdc(blk, tmp_path, extra), tmp_path)
    assert r.ran, r.why
    assert sta_problems(r)
    assert min(t.hold_slack for t in r.corners.values()) < 0


def test_sta_cap_twin(blk, tmp_path):
    # outputs loaded with the capacitance limit itself: the wire takes the driver past it
    _need(blk, "sta")
    r = block.restat(blk, _twin_sdc(blk, tmp_path, "", load=LIMITS["max_capacitance"]), tmp_path)
    assert r.ran, r.why
    assert all(t.max_cap_violations > 0 for t in r.corners.values()), r.corners


def test_sta_slew_twin(blk, tmp_path):
    # outputs loaded until the drivers' transition passes the Liberty limit
    _need(blk, "sta")
    r = block.restat(blk, _twin_sdc(blk, tmp_path, "", load=4 * LIMITS["max_capacitance"]),
                     tmp_path)
    assert r.ran, r.why
    assert all(t.max_slew_violations > 0 for t in r.corners.values()), r.corners


# ---- the block's own verdict (kisym block prints summary() and exits 0 only when ok) ----------

def test_block_ok(blk):
    assert blk.ok, blk.summary()
    assert len(blk.summary().splitlines()) >= len(blk.gates()) + 1


def _past(blk, what: str):
    """A copy of the result with one figure just past its limit."""
    b = copy.deepcopy(blk)
    c0 = CORNERS[0]
    if what == "drt":
        b.flow.drt_violations = LIMITS["drt_violations"] + 1
    elif what == "drt_check":
        b.drt_check.violations = LIMITS["drt_violations"] + 1
    elif what == "uncovered":
        b.uncovered_sites = 1
    elif what == "unpowered":
        b.flow.unpowered["written"] = 1
    elif what == "missing":
        b.instances.pop(cells.names()[-1])
    elif what in DECKS:
        b.drc[what].count = LIMITS["drc_errors"] + 1
    elif what == "lvs":
        b.lvs.match = False
    elif what in ("setup_slack", "hold_slack"):
        setattr(b.sta.corners[c0], what, -0.001)
    else:
        setattr(b.sta.corners[c0], what, 1)
    return b


@pytest.mark.parametrize("what", ["drt", "drt_check", "uncovered", "unpowered", "missing",
                                  *DECKS, "lvs", "setup_slack", "hold_slack",
                                  "max_slew_violations", "max_cap_violations", "unannotated"])
def test_block_ok_twin(blk, what):
    _need(blk, "lvs", "sta")
    b = _past(blk, what)
    assert not b.ok
    assert "FAIL" in b.summary()

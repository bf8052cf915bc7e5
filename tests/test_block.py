"""R8.4: the routed test block.  Every row cell placed and routed by OpenROAD; the merged GDS
passes Magic DRC, the kit's KLayout deck and the supplementary deck, and matches in LVS; OpenSTA
times it at every spec corner with extracted parasitics.

The block is built once (``routed_block``, shared with test_spec_consistency).  Each gate has
twins on the routed block: the same comparison on a copy moved a fixed step just past its limit
(it must fail) and one just inside it (it must pass).
"""
from __future__ import annotations

import copy
import itertools
import re
from pathlib import Path

import gdstk
import pytest

from kisym import block, cells, spec
from kisym.rules import LAYERS, RULES
from kisym.signoff import netgen

import damage
import project

S = spec.load()
LIMITS = S["limits"]
CORNERS = list(S["corners"])
# the corners each check signs off at (spec block.setup_corners / hold_corners /
# recovery_corners / removal_corners)
CHECK_CORNERS = {k: list(S["block"][f"{k}_corners"])
                 for k in ("setup", "hold", "recovery", "removal")}
ASYNC_CHECKS = ("recovery", "removal")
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


def corner_problems(c: str, t, async_pins: int = 0) -> list[str]:
    """Why one corner fails the timing gate: a driver without parasitics, a negative setup slack
    or a setup violator at a setup corner (hold likewise at a hold corner), a setup or hold
    count missing or a worst slack that its count contradicts at any corner, or a
    slew/capacitance violator (the limits are the Liberty's, set from spec limits.max_transition
    / max_capacitance); with async_pins clear/preset pins in the design, at a recovery (removal)
    corner: a pin not checked or more violators than spec limits.timing_violations."""
    out = []
    if t.unannotated != 0:
        out.append(f"{c}: {t.unannotated} drivers without SPEF parasitics")
    for kind in ("setup", "hold"):
        v, n, bad = (getattr(t, f"{kind}_{f}") for f in ("slack", "checked", "violations"))
        if not n or bad is None:
            out.append(f"{c}: {kind} endpoints {n}, violators {bad}")
        elif v is None or (v < 0) != (bad > 0):
            out.append(f"{c}: {kind} worst slack {v} disagrees with {bad} violators")
        if c not in CHECK_CORNERS[kind]:
            continue
        if v is None or v < 0:
            out.append(f"{c}: {kind} slack {v}")
        if bad is None or bad > LIMITS["timing_violations"]:
            out.append(f"{c}: {kind} violators {bad}")
    for kind in ASYNC_CHECKS if async_pins else ():
        if c not in CHECK_CORNERS[kind]:
            continue
        n, bad = getattr(t, f"{kind}_checked"), getattr(t, f"{kind}_violations")
        if n != async_pins:
            out.append(f"{c}: {kind} checked at {n} of {async_pins} clear/preset pins")
        if bad is None or bad > LIMITS["timing_violations"]:
            out.append(f"{c}: {kind} violators {bad} (slack {getattr(t, f'{kind}_slack')})")
    for what, v in (("max slew violators", t.max_slew_violations),
                    ("max cap violators", t.max_cap_violations)):
        if v != 0:
            out.append(f"{c}: {what} {v}")
    return out


def sta_problems(sta, async_pins: int = 0) -> list[str]:
    """Why the timing gate fails: the STA did not run, a corner is missing, or a corner fails."""
    if not sta.ran:
        return [f"STA did not run: {sta.why}"]
    out = []
    for c in CORNERS:
        t = sta.corners.get(c)
        out += [f"{c}: no timing"] if t is None else corner_problems(c, t, async_pins)
    return out


def async_pins_in(text: str) -> int:
    """Clear/preset pins (the flops' descriptions' CLEAR/PRESET functions) connected in a
    netlist: each is to carry a recovery and a removal check."""
    logic = block.logic_cells()
    return sum(1 for m, _, conns in instances(text) if m in logic
               for p in logic[m].asyncs if p in conns)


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


def test_liberty_cells(blk):
    # every logic cell the block places has a Liberty cell at every corner (else the STA times
    # it as a black box)
    _need(blk, "flow")
    assert blk.untimed() == {}
    assert {n: met for n, _, met in blk.gates()}["Liberty cells"]


def test_liberty_cells_twin(blk, tmp_path):
    # the last corner's Liberty without the design's last logic cell (a flop where there is one)
    _need(blk, "flow")
    c, cell = CORNERS[-1], blk.cells[-1]
    text = blk.views.libs[c].read_text()
    i = text.index(f'cell ("{cell}")')
    j = text.find("\n    cell (", i + 1)
    bad = text[:i] + (text[j + 1:] if j > 0 else "}\n")
    assert cell not in block.liberty_cells(bad) and len(block.liberty_cells(bad)) == \
        len(block.liberty_cells(text)) - 1
    lib = tmp_path / blk.views.libs[c].name
    lib.write_text(bad)
    b = copy.copy(blk)
    b.views = block.Views(blk.views.lef, {**blk.views.libs, c: lib}, blk.views.cdl)
    assert b.untimed() == {c: [cell]}
    assert not {n: met for n, _, met in b.gates()}["Liberty cells"] and not b.ok


def test_detailed_route_violations(blk):
    _need(blk, "flow", "drt_check")
    assert drt_ok(blk.flow.drt_violations), f"{blk.flow.drt_violations} ({blk.flow.drt_report})"
    assert drt_ok(blk.drt_check.violations), f"{blk.drt_check.by_type} ({blk.drt_check.report})"


def test_detailed_route_twin(blk, tmp_path):
    # flow/drt_check.tcl patched to lay a box of a new net across the block's first signal
    # input pin and the start of its route (tests/cases/faults/drt_check_short.patch): a short
    # the same count must see
    from kisym.signoff import openroad
    _need(blk, "flow")
    proj = project.planted("drt_check_short", tmp_path / "proj")
    r = openroad.drt_check(blk.flow.odb, tmp_path / "run", script=proj / "flow" / "drt_check.tcl")
    assert r.ran, r.why
    assert "kisym drt_check: planted a short" in r.log.read_text()
    assert not drt_ok(r.violations) and set(r.by_type) == {"Short"}, r.by_type


@pytest.mark.parametrize("deck", DECKS)
def test_merged_drc(blk, deck):
    _need(blk, "merge")
    d = blk.drc.get(deck)
    assert d is not None, blk.why
    assert drc_ok(d), f"{deck}: {d.count} {d.by_rule} {d.why} ({d.report})"


# One fault per copy, each of a rule that one deck alone checks, so that the deck named is the
# one that must catch it (all three decks were run once on every copy: the other two stayed at
# 0).  The just-past copy is one manufacturing-grid step short of the rule, the just-inside copy
# sits on it.  The shapes go into the block's empty left margin (spec block.core_space).
DRC_STEP = 0.005                         # um: one step of the 5 nm grid, whatever the rule
DRC_AT = (0.3, 12.0)
# um around the shapes free of the block's own: the farthest rule they touch (nwell.8, a 1.8 V
# nwell to a 5 V one)
DRC_CLEAR = 2.0
DRC_FAULTS = {
    # deck: (rule as the deck names it, the shapes, the rule's value in um)
    "magic": ("diff/tap.9", damage.lv_ndiff_by_nwell, 0.34),    # the kit's difftap.9
    "kit": ("npc.1", damage.npc_bar, RULES["npc.1"]),
    "supp": ("hvntm.3", damage.hv_ndiff_in_hvntm, RULES["hvntm.3"]),
}


def _drc_fn(deck: str):
    from kisym.signoff import klayout, magic
    return {"magic": magic.drc, "kit": klayout.kit_drc, "supp": klayout.supp_drc}[deck]


def _free(gds: Path, top: str, box, clear: float) -> bool:
    """No drawn shape of the layout within ``clear`` of ``box`` (the placement boundary, which
    spans the die, is no mask layer)."""
    lib = gdstk.read_gds(str(gds))
    cell = [c for c in lib.cells if c.name == top][0]
    x0, y0, x1, y1 = box[0] - clear, box[1] - clear, box[2] + clear, box[3] + clear
    for p in cell.get_polygons():
        if (p.layer, p.datatype) == LAYERS["prbound"]:
            continue
        (a0, b0), (a1, b1) = p.bounding_box()
        if a0 < x1 and a1 > x0 and b0 < y1 and b1 > y0:
            return False
    return True


def _within(m, box, eps: float = 1e-6) -> bool:
    _, x0, y0, x1, y1 = m
    return (box[0] - eps <= x0 and x1 <= box[2] + eps
            and box[1] - eps <= y0 and y1 <= box[3] + eps)


@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("deck", DECKS)
def test_merged_drc_twin(blk, deck, side, tmp_path):
    _need(blk, "merge")
    rule, shapes, value = DRC_FAULTS[deck]
    figure = round(value - DRC_STEP if side == "past" else value, 3)
    gds = tmp_path / f"{side}.gds"
    box = damage.add_rects(blk.merge.gds, gds, block.TOP, shapes(DRC_AT, figure))
    assert _free(blk.merge.gds, block.TOP, box, DRC_CLEAR), f"the margin at {box} is not empty"
    d = _drc_fn(deck)(gds, block.TOP, tmp_path / deck)
    assert d.ran, d.why
    if side == "inside":
        assert drc_ok(d), f"{deck} flags {rule} at {figure}: {d.by_rule} ({d.report})"
        return
    assert not drc_ok(d), f"{deck} missed {rule} at {figure} ({d.report})"
    assert set(d.by_rule) == {rule}, d.by_rule
    # every marker on the fault: nothing else in the block was touched
    off = [m for m in d.boxes if not _within(m, box)]
    assert d.boxes and not off, (off, d.report)


def test_lvs(blk):
    _need(blk, "lvs")
    assert lvs_ok(blk.lvs), f"{blk.lvs.verdict_text} {blk.lvs.why} ({blk.lvs.report})"


def test_lvs_twin(blk, tmp_path):
    # one input pin moved to the neighbouring chain's net in the block netlist
    _need(blk, "lvs")
    text = blk.flow.netlist.read_text()
    bad = re.sub(r"\.A\(n0_0\)", ".A(n1_0)", text, count=1)
    assert bad != text
    v = tmp_path / blk.flow.netlist.name
    v.write_text(bad)
    r = netgen.lvs(blk.extract.netlist, block.TOP, [*blk.views.cdl, v], block.TOP, tmp_path)
    assert r.ran, r.why
    assert not lvs_ok(r), r.verdict_text


def test_sta_every_corner(blk):
    # setup at the setup corners, hold at the hold corners, recovery and removal at theirs,
    # slew/cap and parasitics everywhere
    _need(blk, "sta")
    assert set(blk.sta.corners) == set(CORNERS), blk.sta.why
    assert not sta_problems(blk.sta, async_pins_in(blk.flow.sta_netlist.read_text()))


# ---- timing twins: one figure at one corner moved 5 ps (slack, transition) or 1 fF
# (capacitance) past or inside its limit, from the figure measured on the routed block.  Each
# is an STA run on the same routed netlist and SPEF with a derived SDC.

STEP_NS = 0.005                     # ns: slack and transition twins sit 5 ps either side
STEP_PF = 0.001                     # pF: capacitance twins sit 1 fF either side
SIDES = {"past": -1, "inside": 1}   # sign of the twin's slack to its limit
LANDED = {"ns": 0.0002, "pF": 0.0002}   # the report prints 4 digits: how near a twin must land
KIND_PROBLEM = {"setup": "setup slack", "hold": "hold slack", "cap": "max cap violators",
                "slew": "max slew violators", "recovery": "recovery violators",
                "removal": "removal violators"}
# the block's gate row of a kind ('limits {c}' for the others)
GATE_ROW = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal"}


def _sdc_ports(blk) -> tuple[list[str], list[str]]:
    text = Path(blk.sdc).read_text()
    ins = re.search(r"set_input_delay \S+ -clock \S+ \[get_ports \{([^}]*)\}\]", text).group(1)
    outs = re.search(r"set_output_delay \S+ -clock \S+ \[get_ports \{([^}]*)\}\]", text).group(1)
    return ins.split(), outs.split()


def _sdc_value(blk, pattern: str) -> float:
    """A number of the block's own SDC (what the block was timed with)."""
    return float(re.search(pattern, Path(blk.sdc).read_text(), re.M).group(1))


def _twin_sdc(blk, path: Path, extra: str = "", driven: list[str] | None = None, **sdc) -> Path:
    """The block's own SDC, written the same way, with ``sdc`` values changed, the driving cell
    on the ``driven`` inputs only (all when None), and ``extra`` lines at the end."""
    s = {**S, "sdc": {**S["sdc"], **sdc}}
    ins, outs = _sdc_ports(blk)
    has_src = "[get_ports" in Path(blk.sdc).read_text().splitlines()[0]
    text = block.sdc_text(s, has_src, ins, outs)
    if driven is not None:
        text, n = re.subn(r"^(set_driving_cell .*\[get_ports \{)[^}]*(\}\])",
                          lambda m: m.group(1) + " ".join(driven) + m.group(2), text, flags=re.M)
        assert n == 1, text
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + extra)
    return path


def worst_check(report: Path, check: str) -> tuple[str, float, float, float]:
    """(pin, limit, value, slack) of the worst pin in report_check_types' ``check`` section
    ('max slew' or 'max capacitance') of a corner's STA report."""
    m = re.search(rf"^{check}\s*\n\s*\nPin\s+Limit\s+\S+\s+Slack\s*\n-+\n"
                  r"(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", Path(report).read_text(), re.M)
    assert m, f"no {check} section in {report}"
    return m.group(1), float(m.group(2)), float(m.group(3)), float(m.group(4))


def _slack(sta, c: str, kind: str) -> float:
    """The figure a twin moves, as its slack to the limit (negative: past it)."""
    t = sta.corners[c]
    if kind in ("setup", "hold", *ASYNC_CHECKS):
        return getattr(t, f"{kind}_slack")
    return worst_check(t.report, {"cap": "max capacitance", "slew": "max slew"}[kind])[3]


def _judge(blk, r, c: str, kind: str, side: str, unit: str = "ns") -> None:
    """The twin landed where it was aimed; the gate (this file's and the block's own verdict)
    fails just past and passes just inside, at the corner the twin was aimed at."""
    assert r.ran, r.why
    step = STEP_NS if unit == "ns" else STEP_PF
    got = _slack(r, c, kind)
    assert abs(got - SIDES[side] * step) <= LANDED[unit], f"{kind} {side} {c} landed at {got}"
    n_async = async_pins_in(blk.flow.sta_netlist.read_text())
    probs = corner_problems(c, r.corners[c], n_async)
    b = copy.copy(blk)
    b.sta = r
    row = {name: met for name, _, met in b.gates()}[f"{GATE_ROW.get(kind, 'limits')} {c}"]
    if side == "past":
        assert any(KIND_PROBLEM[kind] in p for p in probs), \
            f"{c}: {kind} slack {got}, past the limit; the gate: {probs} ({r.corners[c].report})"
        assert not row and not b.ok and sta_problems(r, n_async)
        return
    assert probs == [] and row, probs
    # where this corner binds the figure, every corner is inside and the whole gate passes
    if all(got <= _slack(r, o, kind) for o in CHECK_CORNERS.get(kind, CORNERS)):
        assert sta_problems(r, n_async) == [] and b.ok, sta_problems(r, n_async)


@pytest.mark.parametrize("corner", CHECK_CORNERS["setup"])
@pytest.mark.parametrize("side", SIDES)
def test_sta_setup_twin(blk, tmp_path, side, corner):
    # the clock period cut by the corner's setup slack, less or more 5 ps
    _need(blk, "sta")
    period = blk.sta.clock_period - (blk.sta.corners[corner].setup_slack - SIDES[side] * STEP_NS)
    sdc = _twin_sdc(blk, tmp_path / "twin.sdc", clock_period=f"{period:.6f}")
    _judge(blk, block.restat(blk, sdc, tmp_path), corner, "setup", side)


@pytest.mark.parametrize("corner", CHECK_CORNERS["hold"])
@pytest.mark.parametrize("side", SIDES)
def test_sta_hold_twin(blk, tmp_path, side, corner):
    # a hold uncertainty of the corner's hold slack, less or more 5 ps: every hold check (flop to
    # flop, input to flop, to an output) loses the same amount, so the worst lands 5 ps past or
    # inside
    _need(blk, "sta")
    margin = blk.sta.corners[corner].hold_slack - SIDES[side] * STEP_NS
    extra = f"set_clock_uncertainty -hold {margin:.6f} [get_clocks {S['sdc']['clock_port']}]\n"
    _judge(blk, block.restat(blk, _twin_sdc(blk, tmp_path / "twin.sdc", extra), tmp_path),
           corner, "hold", side)


def test_sta_hold_twin_corner(blk, tmp_path):
    # the same hold uncertainty, aimed 5 ps past at the hold corner, leaves a corner that signs
    # off setup only untouched by the gate: hold is judged where spec block.hold_corners says
    _need(blk, "sta")
    c = CHECK_CORNERS["hold"][0]
    others = [o for o in CORNERS if o not in CHECK_CORNERS["hold"]]
    assert others, "every corner is a hold corner"
    margin = max(blk.sta.corners[o].hold_slack for o in CORNERS) + STEP_NS
    extra = f"set_clock_uncertainty -hold {margin:.6f} [get_clocks {S['sdc']['clock_port']}]\n"
    r = block.restat(blk, _twin_sdc(blk, tmp_path / "twin.sdc", extra), tmp_path)
    assert r.ran, r.why
    assert all(r.corners[o].hold_slack < 0 for o in CORNERS)
    b = copy.copy(blk)
    b.sta = r
    rows = {name: met for name, _, met in b.gates()}
    assert not rows[f"hold {c}"] and not b.ok
    assert all(f"hold {o}" not in rows and rows[f"limits {o}"] for o in others), rows


# ---- one endpoint of many: a max (min) delay on one output port alone moves its setup (hold)
# slack to 5 ps past or inside, at the check corner where that port is tightest; every other
# endpoint keeps its slack.

ENDPOINT_DELAY = {"setup": "set_max_delay", "hold": "set_min_delay"}
ENDPOINT_SIGN = {"setup": 1, "hold": -1}    # slack moves with the max delay, against the min


@pytest.fixture(scope="module")
def endpoint_probe(blk, tmp_path_factory):
    """(port, the probe's delays, the probe's STA): one STA run with a max delay of minus the
    clock period and a min delay of the clock period on the block's first output port alone,
    so that the port is the worst setup and hold endpoint at every corner and each corner's
    worst slack is the port's at the probe's delays."""
    _need(blk, "sta")
    port = _sdc_ports(blk)[1][0]
    d0 = {"setup": -blk.sta.clock_period, "hold": blk.sta.clock_period}
    extra = "".join(f"{ENDPOINT_DELAY[k]} {d0[k]:.6f} -to [get_ports {port}]\n" for k in d0)
    root = tmp_path_factory.mktemp("endpoint_probe")
    r = block.restat(blk, _twin_sdc(blk, root / "probe.sdc", extra), root)
    assert r.ran, r.why
    for c in CORNERS:
        for k in d0:
            assert getattr(r.corners[c], f"{k}_violations") == 1, (c, k)
    return port, d0, r


def _endpoint_sdc(blk, probe, kind: str, side: str, path: Path) -> tuple[Path, str]:
    """(the twin's SDC, the corner it is aimed at)."""
    port, d0, r = probe
    c = min(CHECK_CORNERS[kind], key=lambda o: getattr(r.corners[o], f"{kind}_slack"))
    s = getattr(r.corners[c], f"{kind}_slack")
    delay = d0[kind] - ENDPOINT_SIGN[kind] * (s - SIDES[side] * STEP_NS)
    extra = f"{ENDPOINT_DELAY[kind]} {delay:.6f} -to [get_ports {port}]\n"
    return _twin_sdc(blk, path, extra), c


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_sta_endpoint_twin(blk, endpoint_probe, tmp_path, kind, side):
    # just past, the port is its corner's one violator of all the endpoints, and that corner is
    # the one of the three that fails; just inside, every corner passes
    sdc, c = _endpoint_sdc(blk, endpoint_probe, kind, side, tmp_path / "twin.sdc")
    r = block.restat(blk, sdc, tmp_path)
    _judge(blk, r, c, kind, side)
    t, t0 = r.corners[c], blk.sta.corners[c]
    n = getattr(t, f"{kind}_checked")
    assert n == getattr(t0, f"{kind}_checked") > 1
    assert getattr(t, f"{kind}_violations") == (1 if side == "past" else 0)
    if side == "inside":
        return
    n_async = async_pins_in(blk.flow.sta_netlist.read_text())
    probs = sta_problems(r, n_async)
    assert probs and all(p.startswith(f"{c}:") for p in probs), probs
    b = copy.copy(blk)
    b.sta = r
    rows = [(name, met) for name, _, met in b.gates() if name.split()[-1] in CORNERS]
    failing = [name for name, met in rows if not met]
    assert failing == [f"{kind} {c}"], failing
    assert len({name.split()[-1] for name, _ in rows}) == 3


def test_sta_planted_best_endpoint(blk, endpoint_probe, tmp_path):
    # flow/sta.tcl patched so that clock_worst reports the best endpoint's slack, not the worst
    # (tests/cases/faults/sta_clock_worst_best.patch), run on the setup endpoint twin just past:
    # the worst setup slack now reads positive, so the slack alone would pass; the count of
    # violating endpoints, held against it, fails the gate
    from kisym.signoff import openroad
    sdc, c = _endpoint_sdc(blk, endpoint_probe, "setup", "past", tmp_path / "twin.sdc")
    proj = project.planted("sta_clock_worst_best", tmp_path / "proj")
    run = tmp_path / "run"
    run.mkdir()
    cfg = openroad.write_config(run / "sta_config.tcl",
                                block.sta_config(S, blk.views, run, blk.flow, sdc, CORNERS))
    r = openroad.sta(cfg, run, script=proj / "flow" / "sta.tcl")
    assert r.ran, r.why
    t = r.corners[c]
    assert t.setup_slack >= blk.sta.corners[c].setup_slack > 0, t.setup_slack
    assert t.setup_violations == 1
    probs = corner_problems(c, t, async_pins_in(blk.flow.sta_netlist.read_text()))
    assert not any("setup slack" in p for p in probs), probs
    assert f"{c}: setup worst slack {t.setup_slack} disagrees with 1 violators" in probs, probs
    b = copy.copy(blk)
    b.sta = r
    text, met = {name: (text, met) for name, text, met in b.gates()}[f"setup {c}"]
    assert not met and "disagrees with 1 violators" in text and not b.ok, text



# ---- a group other than the clocks': the first output port without its output delay and under
# a max delay alone falls in OpenSTA's "path delay" group (read with the clocks' before issue 14
# only where a clock captured it: this twin's -4 ns path read as no violator)

def _path_delay_sdc(blk, port: str, delay: float, path: Path) -> Path:
    sdc = _twin_sdc(blk, path, f"set_max_delay {delay:.6f} -to [get_ports {port}]\n")
    text, n = re.subn(rf"^(set_output_delay .*\{{.*?)(?<=[{{ ]){re.escape(port)}(?=[ }}]) ?",
                      r"\1", sdc.read_text(), count=1, flags=re.M)
    assert n == 1, text
    sdc.write_text(text)
    return sdc


@pytest.fixture(scope="module")
def path_delay_probe(blk, tmp_path_factory):
    """(port, the probe's STA) with the port's max delay at 0: its slack at each corner is
    minus its arrival."""
    _need(blk, "sta")
    port = _sdc_ports(blk)[1][0]
    root = tmp_path_factory.mktemp("path_delay_probe")
    r = block.restat(blk, _path_delay_sdc(blk, port, 0.0, root / "probe.sdc"), root)
    assert r.ran, r.why
    for c in CORNERS:
        assert r.corners[c].setup_violations == 1 and r.corners[c].setup_slack < 0, c
    return port, r


@pytest.mark.parametrize("side", SIDES)
def test_sta_path_delay_group_twin(blk, path_delay_probe, tmp_path, side):
    # just past, the port's path-delay path is the one setup violator of its corner and that
    # corner fails; just inside, the same path passes and so does every corner
    port, probe = path_delay_probe
    c = min(CHECK_CORNERS["setup"], key=lambda o: probe.corners[o].setup_slack)
    delay = -probe.corners[c].setup_slack + SIDES[side] * STEP_NS
    r = block.restat(blk, _path_delay_sdc(blk, port, delay, tmp_path / "twin.sdc"), tmp_path)
    _judge(blk, r, c, "setup", side)
    assert r.corners[c].setup_violations == (1 if side == "past" else 0)
    assert r.corners[c].setup_checked == blk.sta.corners[c].setup_checked

def instances(text: str) -> list[tuple[str, str, dict[str, str]]]:
    """(master, instance, pin -> net) of every cell instance of a structural Verilog netlist."""
    body = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    out = []
    for m in re.finditer(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", body, re.M | re.S):
        if m.group(1) in ("module", "input", "output", "wire", "inout", "assign"):
            continue
        conns = dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)", m.group(3)))
        out.append((m.group(1), m.group(2), conns))
    return out


def net_loads(text: str) -> dict[str, list[tuple[str, str]]]:
    """net -> the (instance, input pin) on it, input pins as each master's description states."""
    logic = block.logic_cells()
    out: dict[str, list[tuple[str, str]]] = {}
    for master, inst, conns in instances(text):
        for pin in (logic[master].inputs if master in logic else []):
            if pin in conns:
                out.setdefault(conns[pin], []).append((inst, pin))
    return out


def drivers(text: str) -> dict[str, tuple[str, str, str]]:
    """net -> (master, instance, output pin) driving it."""
    logic = block.logic_cells()
    out = {}
    for master, inst, conns in instances(text):
        for pin in (logic[master].outputs if master in logic else []):
            if pin in conns:
                out[conns[pin]] = (master, inst, pin)
    return out


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", SIDES)
def test_sta_cap_twin(blk, tmp_path, side, corner):
    # The driver the corner's report names worst for capacitance, with the limit the STA applied
    # to it (its Liberty max_capacitance): a cell pin driving an output port gets that port's
    # load changed by its slack less or more 1 fF; an input port (the SDC's driving cell drives
    # its net) gets a load of its own of that size.  Every other port keeps the block's load, so
    # no other driver moves.
    _need(blk, "sta")
    pin, limit, _, slack = worst_check(blk.sta.corners[corner].report, "max capacitance")
    ins, outs = _sdc_ports(blk)
    if "/" in pin:
        inst, opin = pin.rsplit("/", 1)
        port, master = next(((n, m) for n, (m, i, o) in drivers(blk.flow.sta_netlist.read_text())
                             .items() if (i, o) == (inst, opin)), (None, None))
        assert port in outs, f"{pin} drives no output port ({port}): no load to move it with"
        load = _sdc_value(blk, r"^set_load (\S+) ")
    else:
        assert pin in ins, f"{pin} is neither a cell pin nor an input port"
        port, master, opin = pin, S["sdc"]["driving_cell"], S["sdc"]["driving_pin"]
        load = 0.0
    assert limit == pytest.approx(_lib_limit(blk, corner, master, opin, "max_capacitance"))
    twin = load + slack - SIDES[side] * STEP_PF
    sdc = _twin_sdc(blk, tmp_path / "twin.sdc", f"set_load {twin:.6f} [get_ports {port}]\n")
    r = block.restat(blk, sdc, tmp_path)
    assert r.ran, r.why
    got = worst_check(r.corners[corner].report, "max capacitance")
    assert got[:2] == (pin, limit), (got, pin, limit)     # the same driver, the same limit
    _judge(blk, r, corner, "cap", side, unit="pF")


# The fan-out driver's output transition moved to its limit by the edge on the block's input
# port (the driver's input): a load cannot do it within every capacitance limit at tt, where
# max_capacitance leaves the transition well inside max_transition (it is set by ss).  A
# CLKBUF's output transition hardly follows its input's, so the edge is tens of ns long (past
# the tables' 2 ns, where OpenSTA extrapolates) and delays every path by as much: the twins'
# clock period is SLEW_PERIODS times the block's, so that only the transition moves a gate.
SLEW_PERIODS = 4


def _fanout_driver(blk) -> tuple[str, str, str, list]:
    """(master, instance, output pin, loads) of the strongest clock buffer's instance whose
    output net has the most loads: the block's fan-out net."""
    text = blk.flow.sta_netlist.read_text()
    loads, drv = net_loads(text), drivers(text)
    logic = block.logic_cells()
    clk = [c for c in logic.values() if c.clock_cell and c.logic]
    assert clk, "no clock buffer in the library"
    strongest = max(clk, key=lambda c: (c.drive, c.name)).name
    nets = [(len(loads.get(n, [])), n) for n, (m, _, _) in drv.items() if m == strongest]
    assert nets, f"no {strongest} in the block"
    _, net = max(nets)
    m, inst, pin = drv[net]
    return m, inst, pin, loads[net]


def _fanout_port(blk) -> str:
    """The one input port that drives the fan-out driver (and nothing else)."""
    _, inst, _, _ = _fanout_driver(blk)
    ins, _ = _sdc_ports(blk)
    loads = net_loads(blk.flow.sta_netlist.read_text())
    ports = [p for p in ins if [i for i, _ in loads.get(p, [])] == [inst]]
    assert len(ports) == 1, f"ports driving only {inst}: {ports}"
    return ports[0]


@pytest.fixture(scope="module")
def slew_sta(blk, tmp_path_factory):
    """STA of the block with its input port driven by an edge of transition T (ns) instead of
    the driving cell, at SLEW_PERIODS times the clock period; one run per T."""
    runs: dict[float, object] = {}
    root = tmp_path_factory.mktemp("slew_twin")
    ins, _ = _sdc_ports(blk)
    period = blk.sta.clock_period * SLEW_PERIODS

    port = _fanout_port(blk)

    def run(t: float):
        t = round(t, 6)
        if t not in runs:
            d = root / f"T{t}"
            sdc = _twin_sdc(blk, d / "twin.sdc",
                            f"set_input_transition {t} [get_ports {port}]\n",
                            driven=[p for p in ins if p != port], clock_period=f"{period:.6f}")
            runs[t] = block.restat(blk, sdc, d)
        return runs[t]
    return run


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", SIDES)
def test_sta_slew_twin(blk, slew_sta, side, corner):
    # the input edge that puts the fan-out driver's transition 5 ps past / inside the limit the
    # STA applied to it (its Liberty max_transition), by secant steps from two slow edges
    _need(blk, "sta")
    master, inst, opin, _ = _fanout_driver(blk)
    _fanout_port(blk)                   # one input port drives the fan-out driver and nothing else
    target = SIDES[side] * STEP_NS
    x0, x1 = 10.0, 40.0        # ns: the slew tables end at 2 ns, beyond it OpenSTA extrapolates
    f0, f1 = (_slack(slew_sta(x), corner, "slew") for x in (x0, x1))
    for _ in range(10):
        if abs(f1 - target) <= LANDED["ns"] / 2 or f1 == f0:
            break
        x0, x1, f0 = x1, x1 + (target - f1) * (x1 - x0) / (f1 - f0), f1
        f1 = _slack(slew_sta(x1), corner, "slew")
    r = slew_sta(x1)
    pin, limit, _, _ = worst_check(r.corners[corner].report, "max slew")
    assert pin == f"{inst}/{opin}", (pin, inst)                 # the fan-out driver binds
    assert limit == pytest.approx(_lib_limit(blk, corner, master, opin, "max_transition"))
    _judge(blk, r, corner, "slew", side)


def _lib_limit(blk, corner: str, master: str, pin: str, attr: str) -> float:
    """A pin's limit in the Liberty the block's STA read at `corner`."""
    from kisym import liberty
    return float(liberty.read(blk.views.libs[corner])["cells"][master]["pins"][pin][attr])


def test_fanout_net(blk):
    """The routed netlist: one instance of the library's strongest clock buffer drives a net
    that reaches at least spec block.fanout inputs (a chain head each)."""
    _need(blk, "flow")
    assert fanout_problems(blk.flow.netlist.read_text()) == []


def fanout_problems(text: str) -> list[str]:
    logic = block.logic_cells()
    clk = [c for c in logic.values() if c.clock_cell and c.logic]
    if not clk:
        return ["no clock buffer in the library"]
    strongest = max(clk, key=lambda c: (c.drive, c.name)).name
    loads, drv = net_loads(text), drivers(text)
    want = int(S["block"]["fanout"])
    big = [(i, n, len(loads.get(n, []))) for n, (m, i, _) in drv.items()
           if m == strongest and len(loads.get(n, [])) >= want]
    if len(big) != 1:
        counts = sorted(len(loads.get(n, [])) for n, (m, _, _) in drv.items() if m == strongest)
        return [f"{len(big)} {strongest} instances drive >= {want} inputs (their load counts: "
                f"{counts})"]
    return []


def test_fanout_net_twin(blk):
    # the same netlist with one load of the fan-out net moved to a net of its own
    _need(blk, "flow")
    text = blk.flow.netlist.read_text()
    loads, drv = net_loads(text), drivers(text)
    net = max(loads, key=lambda n: len(loads[n]))
    inst, pin = loads[net][0]
    bad, n = re.subn(rf"(\b{re.escape(inst)}\s*\((?:[^;]*?))\.{pin}\s*\(\s*{re.escape(net)}\s*\)",
                     rf"\1.{pin}({net}_moved)", text, count=1, flags=re.S)
    assert n == 1 and len(net_loads(bad)[net]) == len(loads[net]) - 1
    assert len(loads[net]) == int(S["block"]["fanout"])    # one off leaves it one short
    assert fanout_problems(bad)


# ---- the register: flops chained state output -> data input, controls from pins ------------

CASES = Path(__file__).parent / "cases" / "block"


def _stub(name: str) -> block.CellInfo:
    """A flop's CellInfo from a stub description in tests/cases/block."""
    from kisym import symbolic
    return block.cell_info(symbolic.logic(symbolic.parse(CASES / f"{name}.sym"), name))


def test_register_roles():
    # written from next_state, not from names: EDFF's D is the chain pin and E an enable; a
    # scan flop chains D and SI, and takes SE (a select) and RN (its clear) from pins
    assert (_stub("EDFF_STUB").chain, _stub("EDFF_STUB").control) == (["D"], ["E"])
    scan = _stub("SCAN_STUB")
    assert (scan.chain, scan.control, scan.state_out) == (["D", "SI"], ["SE", "RN"], "Q")


def test_register_roles_twin():
    # a flop whose next state follows no data input whatever the others hold (a toggle) has
    # no chain pin, and the block refuses it with its name
    tog = _stub("TOGGLE_STUB")
    assert tog.chain == [] and tog.control == ["T"]
    inv = block.logic_cells(["INV010"])["INV010"]
    with pytest.raises(ValueError, match="TOGGLE_STUB"):
        block.block_verilog([inv, tog], "clk", chains=1, register=2, groups=1)


def test_register_verilog_edff():
    # EDFF's register as it was: D from the previous state output, E from one pin per group,
    # the last state output of each group on reg_q<k>; a scan flop beside it stays out of the
    # register (it has a scan chain of its own, test_block_scan.py)
    inv = block.logic_cells(["INV010"])["INV010"]
    cells_ = [inv, _stub("EDFF_STUB"), _stub("SCAN_STUB")]
    text = block.block_verilog(cells_, "clk", chains=1, register=4, groups=2, scan=0)
    assert {m for m, _, _ in instances(text)} == {"INV010", "EDFF_STUB"}
    r = {i: conns for m, i, conns in instances(text) if m == "EDFF_STUB"}
    assert [r[f"r{k}"]["D"] for k in range(4)] == ["reg_d", "q0", "reg_q0", "q2"]
    assert [r[f"r{k}"]["E"] for k in range(4)] == ["reg_E0", "reg_E0", "reg_E1", "reg_E1"]
    assert [r[f"r{k}"]["Q"] for k in range(4)] == ["q0", "reg_q0", "q2", "reg_q1"]
    assert all(r[i]["CK"] == "clk" for i in r)
    assert block.register_ports(cells_, 4, 2) == (["reg_d", "reg_E0", "reg_E1"],
                                                  ["reg_q0", "reg_q1"])


def register_chain(text: str) -> tuple[list[str], list[str]]:
    """(flop instances in chain order, problems) of a netlist: from reg_d, each flop's chain pins
    (the data inputs its next state follows, from its description) on one net, its state
    output on the next flop's; every flop of the design that is no scan flop on the chain,
    spec block.register of them; each control pin on a port reg_<pin>..., spec block.enable_groups ports a pin, each
    shared by consecutive flops; a group's last flop driving a port reg_q..."""
    logic = block.logic_cells()
    insts = instances(text)
    # the register's flops: scan flops have their chain (test_block_scan.py)
    flops = {i: (m, conns) for m, i, conns in insts
             if m in logic and logic[m].flop and logic[m].scan is None}
    order, probs, net = [], [], block.REG_IN
    while True:
        heads = sorted({i for i, (m, conns) in flops.items()
                        if any(conns.get(p) == net for p in logic[m].chain)})
        if not heads:
            break
        if len(heads) > 1 or heads[0] in order:
            probs.append(f"net {net} feeds the chain pins of {heads}")
            break
        i = heads[0]
        m, conns = flops[i]
        off = [p for p in logic[m].chain if conns.get(p) != net]
        if off:
            probs.append(f"{i}: chain pins {off} not on {net}")
        order.append(i)
        net = conns.get(logic[m].state_out)
    want = int(S["block"]["register"])
    if len(order) != want:
        probs.append(f"{len(order)} flops chained from {block.REG_IN}, spec block.register {want}")
    stray = sorted(set(flops) - set(order))
    if stray:
        probs.append(f"flops off the chain: {stray}")
    groups = int(S["block"]["enable_groups"])
    pins = sorted({p for i in order for p in logic[flops[i][0]].control})
    for p in pins:
        ports = [flops[i][1].get(p) for i in order if p in logic[flops[i][0]].control]
        runs = [k for k, _ in itertools.groupby(ports)]
        if any(not str(x).startswith(f"reg_{p}") for x in ports) or len(set(ports)) != groups \
                or len(runs) != len(set(runs)):
            probs.append(f"control {p} on {ports}: not {groups} ports reg_{p}... shared by "
                         "consecutive flops")
    taps = [flops[i][1].get(logic[flops[i][0]].state_out) for i in order]
    outs = [q for q in taps if str(q).startswith(block.REG_OUT)]
    if len(outs) != groups or (taps and taps[-1] not in outs):
        probs.append(f"state outputs on ports {outs}: not {groups} with the last flop's")
    return order, probs


def test_register_chain(blk):
    _need(blk, "flow")
    order, probs = register_chain(blk.flow.netlist.read_text())
    assert probs == [] and order, probs


def test_register_chain_twin(blk):
    # one flop's chain pin moved to a net of its own: the chain stops there
    _need(blk, "flow")
    text = blk.flow.netlist.read_text()
    order, _ = register_chain(text)
    logic = block.logic_cells()
    k = len(order) // 2
    m, conns = next((m, c) for m, i, c in instances(text) if i == order[k])
    pin = logic[m].chain[0]
    bad, n = re.subn(rf"(\b{re.escape(order[k])}\s*\((?:[^;]*?))\.{pin}\s*\(\s*"
                     rf"{re.escape(conns[pin])}\s*\)", rf"\1.{pin}(broken)", text, count=1,
                     flags=re.S)
    assert n == 1
    got, probs = register_chain(bad)
    assert got == order[:k] and probs


# ---- the clock tree: OpenROAD CTS from the library's clock cells ----------------------------

def clock_tree(text: str) -> tuple[dict[str, int], list[tuple[str, str]], list[str]]:
    """(flop -> clock buffers between the clock port and its clock pin, (instance, master) of
    every cell on the clock network, problems): only the library's clock buffers (Logic
    clock_cell) and flop clock pins on the clock network, at least one buffer, every flop
    reached, each through the same number of buffers."""
    logic = block.logic_cells()
    bufs = {c.name for c in block.clock_buffers(list(logic.values()))}
    insts = instances(text)
    depth, cells_on, probs = {}, [], []
    front, seen = [(S["sdc"]["clock_port"], 0)], set()
    while front:
        net, d = front.pop()
        if net in seen:
            continue
        seen.add(net)
        for m, i, conns in insts:
            lc = logic.get(m)
            pins = [p for p, n in conns.items() if n == net and lc and p in lc.inputs + lc.clocks]
            if not pins:
                continue
            cells_on.append((i, m))
            if lc.flop and pins == lc.clocks:
                depth[i] = d
            elif m in bufs:
                front.append((conns[lc.outputs[0]], d + 1))
            else:
                probs.append(f"{m} {i} ({', '.join(pins)}) on the clock network is no clock buffer")
    flops = {i for m, i, _ in insts if m in logic and logic[m].flop}
    if flops - set(depth):
        probs.append(f"flops the clock does not reach: {sorted(flops - set(depth))}")
    if not any(m in bufs for _, m in cells_on):
        probs.append("no clock buffer on the clock network")
    if len(set(depth.values())) > 1:
        probs.append(f"flops at different buffer depths: {sorted(set(depth.values()))}")
    return depth, cells_on, probs


def test_clock_tree(blk):
    _need(blk, "flow")
    depth, on, probs = clock_tree(blk.flow.netlist.read_text())
    assert probs == [] and depth, probs


@pytest.mark.parametrize("fault", ["inverter", "unreached", "no_tree"])
def test_clock_tree_twin(blk, fault):
    # a clock buffer's master swapped for the inverter, one flop's clock pin on a net of its own,
    # the block's netlist as written before CTS (the port straight onto every clock pin)
    _need(blk, "flow")
    text = blk.flow.netlist.read_text()
    depth, on, _ = clock_tree(text)
    logic = block.logic_cells()
    if fault == "inverter":
        inst, master = next((i, m) for i, m in on if not logic[m].flop)
        bad = re.sub(rf"^(\s*){master}(\s+{re.escape(inst)}\s*\()", r"\1INV010\2", text,
                     count=1, flags=re.M)
    elif fault == "unreached":
        inst = sorted(depth)[0]
        ck = logic[next(m for m, i, _ in instances(text) if i == inst)].clocks[0]
        bad = re.sub(rf"(\b{re.escape(inst)}\s*\((?:[^;]*?))\.{ck}\s*\(\s*[^)\s]+\s*\)",
                     rf"\1.{ck}(clk_cut)", text, count=1, flags=re.S)
    else:
        bad = (blk.run_dir / f"{block.TOP}_in.v").read_text()
    assert bad != text
    assert clock_tree(bad)[2]


def test_clock_figures(blk):
    # the clock skew OpenSTA reports and the arrival spread are recorded at every corner (no
    # gate on their size: limits.leaf_skew is the macro's figure, R7.1), and printed
    _need(blk, "sta")
    text = blk.summary()
    for c in CORNERS:
        t = blk.sta.corners[c]
        assert None not in (t.skew_setup, t.skew_hold, t.latency_spread), c
        assert t.latency_spread >= 0 and t.latency_min > 0, c
        assert re.search(rf"ok   clock {c}: skew setup {t.skew_setup:.4f} ns", text), text


def test_cts_buffers_from_logic(blk):
    # CTS was given the library's clock cells (their descriptions' CLOCKCELL), the strongest as
    # the root, and used nothing else
    _need(blk, "flow")
    cfg = _config(blk)
    want = [c.name for c in block.clock_buffers(list(block.logic_cells().values()))]
    assert cts_list_problems(cfg, want) == []
    used = re.findall(r"^\s+(\S+): \d+$", (blk.run_dir / "cts.rpt").read_text(), re.M)
    assert used and set(used) <= set(want), used


def _words(v: str) -> list[str]:
    """The words of a config.tcl value ({x} or [list {a} {b}])."""
    return re.sub(r"\[list|[\[\]{}]", " ", v).split()


def cts_list_problems(cfg: dict[str, str], want: list[str]) -> list[str]:
    got, root = _words(cfg.get("cts_buffers", "")), _words(cfg.get("cts_root", ""))
    out = []
    if sorted(got) != sorted(want):
        out.append(f"cts_buffers {got}, clock cells {want}")
    if root != want[-1:]:
        out.append(f"cts_root {root}, strongest clock cell {want[-1]}")
    return out


def test_cts_buffers_twin(blk):
    cfg = _config(blk)
    want = [c.name for c in block.clock_buffers(list(block.logic_cells().values()))]
    assert cts_list_problems({**cfg, "cts_buffers": cfg["cts_buffers"] + " INV010"}, want)
    assert cts_list_problems({**cfg, "cts_root": f"{{{want[0]}}}"}, want)


def _config(blk) -> dict[str, str]:
    text = (blk.run_dir / "config.tcl").read_text()
    return {m.group(1): m.group(2) for m in re.finditer(r"^set cfg\((\w+)\)\s+(.*)$", text, re.M)}


def test_pnr_liberty(blk):
    # the place-and-route run's Liberty is the first corner's, less its is_clock_cell lines
    # (one per clock cell) and nothing else; sign-off STA reads the files unchanged
    _need(blk, "flow")
    lib = Path(_words(_config(blk)["lib"])[0])
    src = blk.views.libs[CORNERS[0]]
    assert pnr_liberty_problems(lib.read_text(), src.read_text()) == []


def pnr_liberty_problems(pnr: str, src: str) -> list[str]:
    n = len(block.clock_buffers(list(block.logic_cells().values())))
    dropped = [ln for ln in src.splitlines() if ln not in set(pnr.splitlines())]
    out = []
    if len(dropped) != n or any("is_clock_cell" not in ln for ln in dropped):
        out.append(f"lines dropped: {dropped}, want one is_clock_cell line for each of {n}")
    if block.CLOCK_CELL_ATTR.sub("", src) != pnr:
        out.append("the P&R Liberty differs from the source in more than is_clock_cell")
    return out


def test_pnr_liberty_twin(blk):
    lib = Path(_words(_config(blk)["lib"])[0])
    src = blk.views.libs[CORNERS[0]].read_text()
    assert pnr_liberty_problems(lib.read_text().replace("cell_rise", "cell_fall", 1), src)
    assert pnr_liberty_problems(src, src)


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
        # at the last corner that signs the check off
        setattr(b.sta.corners[CHECK_CORNERS[what.split("_")[0]][-1]], what, -0.001)
    elif what in ("setup_violations", "hold_violations", "setup_checked", "hold_checked"):
        # a violator under a worst slack that stays positive, or the count missing, at the last
        # corner that signs the check off
        setattr(b.sta.corners[CHECK_CORNERS[what.split("_")[0]][-1]], what,
                1 if what.endswith("violations") else None)
    elif what == "hold_elsewhere":
        # a hold violator under a positive worst slack where hold is not signed off
        c = next(o for o in CORNERS if o not in CHECK_CORNERS["hold"])
        b.sta.corners[c].hold_violations = 1
    elif what in ("skew_setup", "skew_hold", "latency_min"):
        # a clock figure that was not measured at the last corner
        setattr(b.sta.corners[CORNERS[-1]], what, None)
    else:
        setattr(b.sta.corners[c0], what, 1)
    return b


@pytest.mark.parametrize("what", ["drt", "drt_check", "uncovered", "unpowered", "missing",
                                  *DECKS, "lvs", "setup_slack", "hold_slack",
                                  "setup_violations", "hold_violations", "setup_checked",
                                  "hold_checked", "hold_elsewhere",
                                  "max_slew_violations", "max_cap_violations", "unannotated",
                                  "skew_setup", "skew_hold", "latency_min"])
def test_block_ok_twin(blk, what):
    _need(blk, "lvs", "sta")
    b = _past(blk, what)
    assert not b.ok
    assert "FAIL" in b.summary()


# ---- no usable kit ------------------------------------------------------------------------

def test_block_run_nokit(blk, gds_dir, tmp_path, monkeypatch):
    # PDK_ROOT at a made-up folder: the block says nokit and names the folder; it neither raises
    # nor passes.  Its twin is the block built with the real kit, which got past the kit.
    assert not blk.why.startswith("nokit"), blk.why
    made_up = tmp_path / "nokit"
    monkeypatch.setenv("PDK_ROOT", str(made_up))
    r = block.run(tmp_path / "block", gds_dir)
    assert not r.ran and not r.ok
    assert r.why.startswith("nokit: ") and str(made_up) in r.why, r.why
    head = r.summary().splitlines()[0]
    assert "FAILED" in head and "nokit" in head, head

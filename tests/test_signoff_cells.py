"""Every cell, rebuilt from source: DRC in three decks between taps and in the abutment array,
LVS of the Magic extraction against the CDL (written as source), and the damaged copies that
must be caught."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from kisym import abut, cells as C, spec
from kisym.signoff import klayout, magic, netgen

import damage

ROOT = Path(__file__).resolve().parent.parent
CDL = ROOT / "views" / "cdl"
LIM = spec.load()["limits"]
DECKS = {"magic": magic.drc, "kit": klayout.kit_drc, "supp": klayout.supp_drc}


def _count(res):
    assert res.ran, f"{res.tool} did not run: {res.why}"
    return res.count


@pytest.fixture(scope="module")
def array_gds(gds_dir, tmp_path_factory):
    return abut.write(abut.array_rows(), gds_dir, tmp_path_factory.mktemp("arr") / "ARRAY.gds")


@pytest.mark.parametrize("deck", DECKS)
def test_drc_between_taps(cell, deck, gds_dir, run_dir):
    gds = abut.write(abut.between_taps(cell), gds_dir, run_dir / f"T_{cell}.gds", top=f"T_{cell}")
    res = DECKS[deck](gds, f"T_{cell}", run_dir)
    assert _count(res) <= LIM["drc_errors"], res.by_rule


@pytest.mark.parametrize("deck", DECKS)
def test_drc_abutment_array(deck, array_gds, run_dir):
    rows = abut.array_rows()
    # every neighbour order is in it, and the rows are staggered
    pairs = {(a, b) for r in rows for a, b in zip(r, r[1:])}
    logic = [n for n in C.names() if not C.build(n).welltap]
    tap = abut.between_taps(logic[0])[0][0]
    assert {(a, b) for a in logic for b in logic} | {(a, tap) for a in logic} | {(tap, a) for a in logic} <= pairs
    res = DECKS[deck](array_gds, "ARRAY", run_dir)
    assert _count(res) <= LIM["drc_errors"], res.by_rule


def _widest_pair() -> tuple[list[str], str, float]:
    """The library's widest ordered pair of logic cells, the tap, and the block's in-row reach
    (two tap distances: the tapcell checkerboard's tap pitch in one row)."""
    logic = [n for n in C.names() if not C.build(n).welltap]
    w = {n: C.build(n).width for n in logic}
    a = max(logic, key=lambda n: w[n])
    return [a, a], abut.between_taps(a)[0][0], 2 * spec.load()["block"]["tap_distance"]


def test_array_taps_a_wide_pair_from_the_rows_beside_it():
    """A pair wider than two tap distances stands in the array between taps with a tap centred
    over its junction in the rows above and below; the other pairs keep the three staggered rows."""
    rows = abut.array_rows()
    w = {n: C.build(n).width for n in {n for r in rows for n in r}}
    pair, tap, reach = _widest_pair()
    in_rows = lambda rs: {(a, b) for r in rs for a, b in zip(r, r[1:])}     # noqa: E731
    if sum(w[n] for n in pair) <= reach:
        assert len(rows) == 3
        return
    assert len(rows) == 6 and tuple(pair) in in_rows(rows[4:5]) - in_rows(rows[:3])
    assert all(w[a] + w[b] <= reach for a, b in in_rows(rows[:3]) if tap not in (a, b))

    def edges(r, cell):
        x, out = 0.0, []
        for n in r:
            if n == cell:
                out.append((x, x + w[n]))
            x += w[n]
        return out
    x, junctions = 0.0, []
    for a, b in zip(rows[4], rows[4][1:]):
        x += w[a]
        if tap not in (a, b):
            junctions.append(x)
    for beside in (rows[3], rows[5]):
        assert sum(w[n] for n in beside) == pytest.approx(sum(w[n] for n in rows[4]))
        for j in junctions:
            assert any(abs((x0 + x1) / 2 - j) <= w[tap] / 2 for x0, x1 in edges(beside, tap)), j


def test_twin_wide_pair_tapped_only_in_its_own_row_fails_latchup(gds_dir, run_dir):
    """Just past: the widest pair between two taps of its own row only, as the array had it,
    breaks Magic's latch-up rules (diffusion to tap under 15 um); just inside: the same pair with
    the rows beside it that hold a tap over its junction is clean."""
    pair, tap, reach = _widest_pair()
    if sum(C.build(n).width for n in pair) <= reach:
        assert len(abut.array_rows()) == 3      # no pair needs the rows beside it
        return
    alone = abut.write([[tap, *pair, tap]], gds_dir, run_dir / "own" / "W.gds", top="W")
    res = magic.drc(alone, "W", alone.parent)
    assert _count(res) > LIM["drc_errors"] and set(res.by_rule) <= {"LU.2", "LU.3"}, res.by_rule
    beside = abut.write(abut.tapped_from_beside([tuple(pair)]), gds_dir, run_dir / "beside" / "B.gds",
                        top="B")
    res = magic.drc(beside, "B", beside.parent)
    assert _count(res) <= LIM["drc_errors"], res.by_rule


def _composite(cell: str) -> tuple[list[str], str]:
    """A row that signs off a cell with no device (netgen does not compare an empty cell):
    TAP|cell|LOGIC|TAP, or TAP|LOGIC|TAP for the tap itself.  Returns the row and its top name."""
    t = abut.between_taps(cell)[0][0]
    logic = next(n for n in C.names() if not (C.build(n).welltap or C.build(n).spacer))
    row = [t, logic, t] if cell == t else [t, cell, logic, t]
    return row, "R_" + "_".join(row)


def _composite_cdl(row: list[str], top: str, path: Path) -> Path:
    """The schematic of a row from the cells' CDLs, bodies tied as the taps tie them."""
    import re
    tie = {"VPB": "VPWR", "VNB": "VGND"}
    text, inst, outer = "", [], []
    for n in sorted(set(row)):
        text += (CDL / f"{n}.cdl").read_text()
    for i, n in enumerate(row):
        ports = re.search(rf"^\.SUBCKT\s+{n}\s+(.*)$", (CDL / f"{n}.cdl").read_text(),
                          re.M | re.I).group(1).split()
        inst.append(f"X{i} {' '.join(tie.get(p, p) for p in ports)} {n}")
        outer += [p for p in ports if p not in tie and p not in outer]
    text += f".SUBCKT {top} {' '.join(outer)}\n" + "\n".join(inst) + "\n.ENDS\n"
    path.write_text(text)
    return path


def test_lvs(cell, gds_dir, run_dir):
    """The cell's LVS step (netgen.cell_lvs, as `kisym signoff` runs it): netgen, and the port
    order of its committed CDL and of its extraction against the order its description states,
    with its Verilog module's and LEF macro's pin sets."""
    c = C.build(cell)
    if c.welltap or c.spacer:
        # an n-tap that misses VPWR splits VPB from VPWR, a broken rail splits VGND: both fail
        row, top = _composite(cell)
        gds = abut.write([row], gds_dir, run_dir / "R.gds", top=top, pins=True)
        ext = magic.extract(gds, top, run_dir, mode="lvs")
        res = netgen.lvs(ext.netlist, top, _composite_cdl(row, top, run_dir / "r.cdl"), top, run_dir)
        # netgen does not compare a cell without devices: its ports are checked on their own
        alone = magic.extract(gds_dir / f"{cell}.gds", cell, run_dir / "alone", mode="lvs")
        assert alone.ran, alone.why
        assert netgen.cell_ports(cell, CDL / f"{cell}.cdl", alone.netlist) == []
    else:
        ext = magic.extract(gds_dir / f"{cell}.gds", cell, run_dir, mode="lvs")
        res = netgen.cell_lvs(ext.netlist, cell, run_dir, CDL / f"{cell}.cdl")
        assert res.port_errors == 0, res.verdict_text
    assert res.ran, res.why
    assert res.mismatches <= LIM["lvs_mismatches"], res.verdict_text


# ---- damaged copies: each must be caught --------------------------------------------------

# Damaged copies stand on one logic cell of each description (damage.damage_cells: the middle
# drive of each description in the width map), so a new description is damaged without new test
# code.
DAMAGED = damage.damage_cells()


def _spacing_cut(gds_dir: Path, run_dir: Path, short: float, cell: str) -> tuple[Path, float]:
    """TAP|cell|TAP with the cell's closest facing met1 pair brought to m1.2 - short."""
    from kisym.rules import RULES
    d = run_dir / "cut"
    d.mkdir()
    for n in C.names():
        if n != cell:
            (d / f"{n}.gds").write_bytes((gds_dir / f"{n}.gds").read_bytes())
    gap = damage.cut_spacing(gds_dir / f"{cell}.gds", d / f"{cell}.gds", cell, "met1",
                             RULES["m1.2"], short=short)
    assert gap == pytest.approx(RULES["m1.2"] - short)
    return abut.write(abut.between_taps(cell), d, run_dir / "T.gds", top=f"T_{cell}"), gap


@pytest.mark.parametrize("mcell", DAMAGED)
def test_twin_spacing_5nm_short_is_caught(gds_dir, run_dir, mcell):
    gds, gap = _spacing_cut(gds_dir, run_dir, 0.005, mcell)
    for deck in ("magic", "kit"):
        res = DECKS[deck](gds, f"T_{mcell}", run_dir / deck)
        assert _count(res) > LIM["drc_errors"], f"{deck} missed a met1 spacing of {gap} in {mcell}"


@pytest.mark.parametrize("mcell", DAMAGED)
def test_twin_spacing_at_rule_passes(gds_dir, run_dir, mcell):
    gds, _ = _spacing_cut(gds_dir, run_dir, 0.0, mcell)
    for deck in ("magic", "kit"):
        res = DECKS[deck](gds, f"T_{mcell}", run_dir / deck)
        assert _count(res) <= LIM["drc_errors"], res.by_rule


def _lvs(gds: Path, cell: str, run_dir: Path):
    ext = magic.extract(gds, cell, run_dir, mode="lvs")
    res = netgen.cell_lvs(ext.netlist, cell, run_dir, CDL / f"{cell}.cdl")
    assert res.ran, res.why
    return res


@pytest.mark.parametrize("mcell", DAMAGED)
def test_twin_only_contact_removed_is_caught(gds_dir, run_dir, mcell):
    """Each poly contact in turn (each the only contact of its gate: a CLKBUF's A and X) taken
    out of an otherwise intact cell: LVS against the CDL fails."""
    n = damage.gate_contacts(gds_dir / f"{mcell}.gds", mcell)
    assert n >= 1
    for k in range(n):
        bad = run_dir / str(k) / f"{mcell}.gds"
        bad.parent.mkdir()
        at = damage.remove_one_gate_contact(gds_dir / f"{mcell}.gds", bad, mcell, k)
        res = _lvs(bad, mcell, bad.parent)
        assert res.mismatches > LIM["lvs_mismatches"], f"{mcell}: contact at {at} removed"


@pytest.mark.parametrize("mcell", DAMAGED)
def test_twin_inner_node_cut_is_caught(gds_dir, run_dir, mcell):
    """Each inner node (a net between two stages, no label: a CLKBUF's X, an EDFF's CKN or BB)
    cut in two by damage.cut_inner_net: LVS against the CDL fails.  An inner node drives a
    gate from a source/drain, on both sides: the middle of a series stack (an EDFF's FAP) and a
    node that meets no gate (its mux output M) are no stage's output.  A cell with no inner node
    (INV010) has nothing to cut, and its CDL has no inner net either."""
    nodes = damage.inner_nets(gds_dir / f"{mcell}.gds", mcell)
    cdl = (CDL / f"{mcell}.cdl").read_text()
    ports = set(re.search(rf"^\.SUBCKT\s+{mcell}\s+(.*)$", cdl, re.M | re.I).group(1).split())
    devs = [ln.split()[1:4] for ln in cdl.splitlines() if ln[:1] in "XxMm"]
    inner = ({g for _, g, _ in devs} & {t for d, _, s in devs for t in (d, s)}) - ports
    assert len(nodes) == len(inner), (nodes, inner)
    for k, node in enumerate(nodes):
        bad = run_dir / str(k) / f"{mcell}.gds"
        bad.parent.mkdir()
        cut = damage.cut_inner_net(gds_dir / f"{mcell}.gds", bad, mcell, node)
        res = _lvs(bad, mcell, bad.parent)
        print(f"{mcell} inner node at {node}: {cut}; LVS {res.mismatches} mismatches")
        assert res.mismatches > LIM["lvs_mismatches"], (cut, res.verdict_text)


def test_twin_tap_without_ntap_contacts_is_caught(gds_dir, run_dir):
    d = run_dir / "bad"
    d.mkdir()
    (d / "INV010.gds").write_bytes((gds_dir / "INV010.gds").read_bytes())
    assert damage.remove_tap_contacts(gds_dir / "TAP.gds", d / "TAP.gds", "TAP", "nwell") > 0
    row, top = _composite("TAP")
    gds = abut.write([row], d, run_dir / "R.gds", top=top, pins=True)
    ext = magic.extract(gds, top, run_dir, mode="lvs")
    res = netgen.lvs(ext.netlist, top, _composite_cdl(row, top, run_dir / "r.cdl"), top, run_dir)
    assert res.ran and res.mismatches > LIM["lvs_mismatches"]


# ---- R7.3: the flop's recirculation from BB to its enable mux cut (damage.edff_feedback_cut,
# which the function test reuses for its hold check)

EDFFS = [n for n in C.names() if C.read_map()[n].description == "EDFF"]


@pytest.mark.parametrize("mcell", EDFFS)
def test_twin_edff_feedback_cut_is_caught(gds_dir, run_dir, mcell):
    bad = run_dir / "cut" / f"{mcell}.gds"
    bad.parent.mkdir()
    cut = damage.edff_feedback_cut(gds_dir / f"{mcell}.gds", bad, mcell)
    assert len(cut.slots) == 2 and len(cut.gates) == 2, cut      # the mux leg's P and N
    res = _lvs(bad, mcell, bad.parent)
    assert res.mismatches > LIM["lvs_mismatches"], (cut, res.verdict_text)


@pytest.mark.parametrize("mcell", EDFFS)
def test_twin_edff_feedback_slot_short_of_a_cut_matches(gds_dir, run_dir, mcell):
    """The same slots stopped 0.1 um short of the diffusion's edge cut nothing: the copy still
    matches, so the mismatch above is the cut's.  (The intact cell matches in test_lvs.)"""
    bad = run_dir / "slot" / f"{mcell}.gds"
    bad.parent.mkdir()
    damage.edff_feedback_cut(gds_dir / f"{mcell}.gds", bad, mcell, leave=0.1)
    res = _lvs(bad, mcell, bad.parent)
    assert res.mismatches <= LIM["lvs_mismatches"], res.verdict_text


# ---- R7.3 / R8.7: a flop whose Logic selects between two data inputs (seqstim.select_pairs:
# SDFFR's scan mux) with those two inputs exchanged at the pins, and with its master latch's
# storage node cut; the function test (test_function_seq.py) runs the same copies

def _scan_cells() -> list[str]:
    from bench import seqstim
    return [n for n in C.names() if C.logic(n).kind == "seq" and seqstim.select_pairs(C.logic(n))]


SCANS = _scan_cells()


def _select_pair(cell: str) -> tuple[str, str]:
    from bench import seqstim
    _, a, b = seqstim.select_pairs(C.logic(cell))[0]
    return a, b


@pytest.mark.parametrize("mcell", SCANS)
def test_twin_scan_inputs_swapped_is_caught(gds_dir, run_dir, mcell):
    a, b = _select_pair(mcell)
    bad = run_dir / "swap" / f"{mcell}.gds"
    bad.parent.mkdir()
    assert damage.swap_labels(gds_dir / f"{mcell}.gds", bad, mcell, a, b) >= 2
    res = _lvs(bad, mcell, bad.parent)
    print(f"{mcell} {a}/{b} swapped: LVS {res.mismatches} mismatches")
    assert res.mismatches > LIM["lvs_mismatches"], res.verdict_text


@pytest.mark.parametrize("mcell", SCANS)
def test_twin_scan_labels_rewritten_match(gds_dir, run_dir, mcell):
    """The same rewrite with nothing exchanged (each label given its own text) still matches,
    so the mismatch above is the swap's."""
    a, _ = _select_pair(mcell)
    bad = run_dir / "same" / f"{mcell}.gds"
    bad.parent.mkdir()
    assert damage.swap_labels(gds_dir / f"{mcell}.gds", bad, mcell, a, a) >= 1
    res = _lvs(bad, mcell, bad.parent)
    assert res.mismatches <= LIM["lvs_mismatches"], res.verdict_text


@pytest.mark.parametrize("mcell", SCANS)
def test_twin_master_node_cut_is_caught(gds_dir, run_dir, mcell):
    """The master's storage node (damage.master_node: the far side of the master's
    transmission gate from the scan mux) cut in two; the intact cell matches in test_lvs."""
    node = damage.master_node(gds_dir / f"{mcell}.gds", mcell)
    bad = run_dir / "mcut" / f"{mcell}.gds"
    bad.parent.mkdir()
    cut = damage.cut_inner_net(gds_dir / f"{mcell}.gds", bad, mcell, node)
    res = _lvs(bad, mcell, bad.parent)
    print(f"{mcell} master node at {node}: {cut}; LVS {res.mismatches} mismatches")
    assert res.mismatches > LIM["lvs_mismatches"], (cut, res.verdict_text)

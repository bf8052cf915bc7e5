"""R8.3: ngspice on the Magic-extracted cell with parasitics (R and C) agrees with the Verilog
model at every spec corner (tt and ss: process, temperature and supply from spec.yaml).

The model's behaviour comes from simulating views/verilog/kisym.v with Icarus (vvp), never
from reading it.  Both agree when, for each input level, the spice output is a logic level
(>= function_vhigh * vdd or <= function_vlow * vdd) equal to the model's, and for each input
edge the output moves the same way and the spice delay at the model's slew and load (spec
char.figure_slew / figure_load, the point its specify delays are taken at) lies within
tolerances.function_delay_rel of the specify delay.
The model's rise and fall must also stand the same way round as the spice edges
(funccheck.edge_identity): the delay tolerance alone passes a model with them swapped.
Twins: a model with Y = A, a model with rise and fall swapped, and a netlist whose output node
is cut from the devices, must fail; the delay gate fails just past its limit on each side; the
level gates and the bench's settle gate are held on damaged copies of the extracted cell whose
measured levels sit just past and just inside them.
"""
from __future__ import annotations

import re

import pytest
from bench import funccheck, indep, session, vmodel

from kisym import spec

CORNERS = list(spec.corners())


def _function_cells() -> list[tuple[str, str, str]]:
    """(cell, input, output) of every one-input, one-output logic cell, as its description
    states them (kisym.cells.logic): a new drive is function-tested without new test code."""
    from kisym import cells
    out = []
    for n in cells.names():
        lg = cells.logic(n)
        if lg.kind == "comb" and len(lg.inputs) == 1 and len(lg.outputs) == 1:
            out.append((n, lg.inputs[0], lg.outputs[0][0]))
    return out


FUNCTION_CELLS = _function_cells()
# the gate's twins need one cell only: the first one stands for all
TWIN = FUNCTION_CELLS[0]


def _fig():
    ch = spec.load()["char"]
    return float(ch["figure_slew"]), float(ch["figure_load"])


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("function")


@pytest.fixture(scope="module")
def meas(gds_dir, root):
    return session.measured(gds_dir, TWIN[0], root, inp=TWIN[1], out=TWIN[2])


def _model(vfile, corner, run_dir, fc=TWIN):
    cell, inp, out = fc
    return vmodel.simulate(vfile, cell, inp, out, run_dir, vmodel.corner_defines(corner, CORNERS))


@pytest.mark.parametrize("fc", FUNCTION_CELLS, ids=[c for c, _, _ in FUNCTION_CELLS])
@pytest.mark.parametrize("corner", CORNERS)
def test_function_matches_model(gds_dir, root, corner, fc):
    vfile = session.model_path()
    assert vfile.is_file(), f"{vfile} is missing"
    CELL, INP, OUT = fc
    # every function cell in one bench run per corner (the kit's models load once for all)
    m = session.measured_cells(gds_dir, FUNCTION_CELLS, root)[CELL][corner]
    model = _model(vfile, corner, root / "model" / CELL / corner, fc)
    fig = _fig()
    for edge in ("rise", "fall"):
        e = m.points[fig][edge]
        print(f"{corner} input {edge}: spice {e.out_edge} {e.delay * 1e3:.1f} ps, model "
              f"{model.edges[edge][0]} {model.edges[edge][1] * 1e3:.1f} ps")
    print(f"{corner} levels: spice {m.dc}, model {model.dc}")
    assert funccheck.findings(m, model, INP) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_wrong_model_fails(meas, root, corner):
    CELL, INP, OUT = TWIN
    bad = funccheck.wrong_model(session.model_path(), root / f"y_eq_a_{corner}.v", CELL, OUT, INP)
    model = _model(bad, corner, root / "wrong" / corner)
    f = funccheck.findings(meas[corner], model, INP)
    assert any("output" in x for x in f) and any(x.startswith("!A") for x in f), f


@pytest.fixture(scope="module")
def cut_meas(damaged):
    return {c: damaged[("cut", c)] for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_cut_output_fails(cut_meas, root, corner):
    model = _model(session.model_path(), corner, root / "model_cut" / corner)
    f = funccheck.findings(cut_meas[corner], model, TWIN[1])
    assert any("no logic level" in x or "spice 0" in x or "spice 1" in x for x in f), f
    assert any("output none" in x for x in f), f


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("off,ok", [(0.26, False), (0.24, True), (-0.26, False), (-0.24, True)])
def test_delay_gate_twins(meas, root, corner, off, ok):
    """A model whose specify delays sit just past (or just inside) function_delay_rel of the
    spice delays, on each side, run through the same comparison."""
    rel = spec.load()["tolerances"]["function_delay_rel"]
    assert abs(abs(off) - rel) <= 0.011          # the twins stand next to the spec's limit
    m = meas[corner]
    fig = _fig()
    # spice = model * (1 + off)  ->  model = spice / (1 + off)
    d = {oe: m.by_output(*fig, oe).delay / (1 + off) for oe in ("rise", "fall")}
    tag = f"{corner}_{'p' if off > 0 else 'm'}{abs(off):g}"
    vfile = funccheck.scaled_model(session.model_path(), root / f"delay_{tag}.v", TWIN[0], d)
    model = _model(vfile, corner, root / "delay" / tag)
    assert (funccheck.findings(m, model, TWIN[1]) == []) is ok


# R8.3's logic levels as fractions of vdd, written here and not read from spec.yaml: the twins
# stand at fixed distances from them, so a looser spec.yaml lets a "past" twin through
R8_VHIGH, R8_VLOW = 0.90, 0.10


def _identity(f):
    return [x for x in f if x.startswith("edges swapped")]


@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_edges_fail(meas, root, corner):
    """The model with its rise and fall delays swapped fails the function test at every
    corner, though each swapped delay may lie within function_delay_rel of the spice one."""
    m = meas[corner]
    d = {oe: m.by_output(*_fig(), oe).delay for oe in ("rise", "fall")}
    vfile = funccheck.scaled_model(session.model_path(), root / f"swapped_{corner}.v", TWIN[0],
                                   {"rise": d["fall"], "fall": d["rise"]})
    f = funccheck.findings(m, _model(vfile, corner, root / "swapped" / corner), TWIN[1])
    print(f"{corner}: {f}")
    assert _identity(f), f


# the model's rise and fall set 2 ps either side of the spice edges' midpoint (twice Icarus's
# 1 ps precision), the wrong way round (past) and the right way round (inside)
IDENTITY_PS = 2.0


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("order,caught", [("wrong", True), ("right", False)])
def test_edge_identity_twins(meas, root, corner, order, caught):
    """The edge-order gate at its limit (the model's rise equal to its fall): a model whose
    edges stand 2 ps apart the wrong way round fails it, the right way round passes it."""
    m = meas[corner]
    d = {oe: m.by_output(*_fig(), oe).delay for oe in ("rise", "fall")}
    mid, sign = (d["rise"] + d["fall"]) / 2, (1 if d["rise"] > d["fall"] else -1)
    s = sign * IDENTITY_PS * 1e-3 * (1 if order == "right" else -1)
    vfile = funccheck.scaled_model(session.model_path(), root / f"order_{order}_{corner}.v",
                                   TWIN[0], {"rise": mid + s, "fall": mid - s})
    model = _model(vfile, corner, root / "order" / order / corner)
    print(f"{corner} {order}: spice {d}, model {model.edges}")
    assert bool(_identity(funccheck.findings(m, model, TWIN[1]))) is caught


@pytest.mark.parametrize("corner", CORNERS)
def test_level_gate_twins(corner):
    """The comparator alone, 0.1 % of vdd either side of R8's levels."""
    v = indep.corner(corner).vdd
    eps = 0.001 * v
    assert funccheck.level(R8_VHIGH * v + eps, v) == "1"
    assert funccheck.level(R8_VHIGH * v - eps, v) == "x"
    assert funccheck.level(R8_VLOW * v - eps, v) == "0"
    assert funccheck.level(R8_VLOW * v + eps, v) == "x"


# Damaged copies of the extracted cell: the pull-up's supply lowered and the pull-down's raised
# (funccheck.shift_supply) by a fixed fraction of vdd each, so that the static 1 and 0 the bench
# measures sit where the twin needs them.  Level twins: 1 % of vdd past R8's levels (0.89 /
# 0.11 vdd) and 1 % inside (0.91 / 0.09).  Settle twins: 10 % past and inside the bench's
# 0.1 % of vdd (tolerances.bench_settle) that an output must come to its rail within.
SUPPLY_TWINS = {            # name -> (fraction of vdd off each rail, what it stands for)
    "level_past": (0.11, "past"),
    "level_inside": (0.09, "inside"),
    "settle_past": (0.0011, "past"),
    "settle_inside": (0.0009, "inside"),
}
# how near its aim a damaged cell's measured level must land to count as a twin of that gate
LEVEL_AIM, SETTLE_AIM = 0.002, 0.00002


@pytest.fixture(scope="module")
def damaged(gds_dir, root):
    """{(damage, corner): indep.Measured} at the figure point of each damaged copy of the
    extracted cell: the output cut, and each of SUPPLY_TWINS; all of a corner in one bench
    deck, so that the kit's models load once per corner."""
    CELL, INP, OUT = TWIN
    good = session.extracted(gds_dir, CELL, root).netlist
    decks = []
    for corner in CORNERS:
        c = indep.corner(corner)
        nets = {"cut": funccheck.cut_output(good, root / f"{CELL}_cut_{corner}.spice", OUT)}
        for name, (frac, _) in SUPPLY_TWINS.items():
            nets[name] = funccheck.shift_supply(good, root / f"{CELL}_{name}_{corner}.spice",
                                                {"VPWR": -frac * c.vdd, "VGND": frac * c.vdd})
        jobs = [(net, funccheck.rename_subckt(net, f"{CELL}_{name}"), f"{name}_")
                for name, net in nets.items()]
        decks.append(indep.cells_deck(jobs, c, [_fig()], root / "damaged" / corner, INP, OUT,
                                      name=f"damaged_{corner}"))
    res = indep.run_decks(decks)
    return {(name, corner): indep.read_cell(r, indep.corner(corner), [_fig()], inp=INP,
                                            pre=f"{name}_")
            for corner, r in zip(CORNERS, res) for name in ["cut", *SUPPLY_TWINS]}


def _level_findings(f, inp):
    return [x for x in f if x.startswith((f"!{inp}:", f"{inp}:"))]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("twin", ["level_past", "level_inside"])
def test_level_gate_on_damaged_cell(damaged, root, corner, twin):
    """The extracted cell whose measured static 1 and 0 sit 1 % of vdd past R8's levels fails
    the function test's level gate; one whose levels sit 1 % inside passes it."""
    CELL, INP, OUT = TWIN
    frac, side = SUPPLY_TWINS[twin]
    m = damaged[(twin, corner)]
    v = m.corner.vdd
    hi, lo = max(m.dc.values()) / v, min(m.dc.values()) / v
    print(f"{corner} {twin}: static 1 at {hi:.5f} vdd, static 0 at {lo:.5f} vdd")
    assert abs(hi - (1 - frac)) <= LEVEL_AIM and abs(lo - frac) <= LEVEL_AIM, (hi, lo)
    model = _model(session.model_path(), corner, root / "model_level" / twin / corner)
    found = _level_findings(funccheck.findings(m, model, INP), INP)
    print("\n".join(found))
    if side == "past":
        assert any(x.startswith(f"!{INP}:") for x in found) and \
            any(x.startswith(f"{INP}:") for x in found), found
    else:
        assert found == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("twin", ["settle_past", "settle_inside"])
def test_bench_settle_on_damaged_cell(damaged, corner, twin):
    """The bench's settle gate (an output within tolerances.bench_settle of its rail at the
    end of its run, else the Liberty check reports no settled output): a cell whose outputs
    end 0.11 % of vdd off their rails is not settled, one at 0.09 % is."""
    frac, side = SUPPLY_TWINS[twin]
    m = damaged[(twin, corner)]
    v = m.corner.vdd
    # where a rising output ends (the static 1) and a falling one (the static 0)
    off = {"rise": 1 - max(m.dc.values()) / v, "fall": min(m.dc.values()) / v}
    print(f"{corner} {twin}: outputs end {off['rise']:.6f} / {off['fall']:.6f} vdd off the rails")
    assert all(abs(x - frac) <= SETTLE_AIM for x in off.values()), off
    for oe in ("rise", "fall"):
        e = m.by_output(*_fig(), oe)
        assert e.settled is (side == "inside"), (oe, off)


# ---- an inner node cut (R8.7: the net between a CLKBUF's two stages) ---------------------
# damage.cut_inner_net on one cell of each description (damage.damage_cells) that has an inner
# node (damage.inner_nets: no label, a gate and a source/drain on it): the cut copy extracted
# with R and C as the views' netlists are, and run through the same comparison with the model.

def _inner_cuts() -> list[tuple[str, int]]:
    import damage
    from kisym import cells
    out = []
    for c in damage.damage_cells():
        lg = cells.logic(c)
        if lg.kind != "comb" or len(lg.inputs) != 1 or len(lg.outputs) != 1:
            continue
        # the inner nodes of the source CDL: nets of its devices that are no port
        cdl = cells.cdl(c).read_text()
        ports = set(re.search(rf"^\.SUBCKT\s+{c}\s+(.*)$", cdl, re.M | re.I).group(1).split())
        inner = {t for ln in cdl.splitlines() if ln[:1] in "XxMm" for t in ln.split()[1:5]}
        out += [(c, k) for k in range(len(inner - ports))]
    return out


INNER_CUTS = _inner_cuts()


@pytest.fixture(scope="module")
def inner_cut_meas(gds_dir, root):
    """{(cell, k, corner): indep.Measured at the figure point} of each cut copy, all in one
    bench deck per corner (the kit's models load once per corner for all of them)."""
    import damage
    from kisym.signoff import magic
    jobs, cuts = [], {}
    for cell, k in INNER_CUTS:
        d = root / "inner_cut" / f"{cell}_{k}"
        d.mkdir(parents=True)
        node = damage.inner_nets(gds_dir / f"{cell}.gds", cell)[k]
        cuts[(cell, k)] = damage.cut_inner_net(gds_dir / f"{cell}.gds", d / f"{cell}.gds", cell,
                                               node)
        ext = magic.extract(d / f"{cell}.gds", cell, d, mode="rc")
        assert ext.ran, ext.why
        name = funccheck.rename_subckt(ext.netlist, f"{cell}_cut{k}")
        jobs.append((ext.netlist, name, f"{cell.lower()}_cut{k}_"))
    fcs = {c: (i, o) for c, i, o in FUNCTION_CELLS}
    jobs = [(*j, [_fig()], fcs[cell]) for j, (cell, _) in zip(jobs, INNER_CUTS)]
    decks = [indep.cells_deck(jobs, indep.corner(c), [], root / "inner_cut" / c,
                              name=f"inner_{c}") for c in CORNERS]
    out = {}
    for c, r in zip(CORNERS, indep.run_decks(decks)):
        for cell, k in INNER_CUTS:
            out[(cell, k, c)] = indep.read_cell(r, indep.corner(c), [_fig()], inp=fcs[cell][0],
                                                pre=f"{cell.lower()}_cut{k}_")
    return out, cuts


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("mcell,k", INNER_CUTS, ids=[f"{c}-{k}" for c, k in INNER_CUTS])
def test_inner_node_cut_fails(inner_cut_meas, root, corner, mcell, k):
    """The cell with an inner node cut (its extraction with R and C) against the Verilog model:
    the function test fails at every corner, with an output that no longer follows the input
    (a wrong or no logic level, or no output edge).  Its twin is the intact cell passing the
    same test (test_function_matches_model)."""
    meas, cuts = inner_cut_meas
    fc = next(f for f in FUNCTION_CELLS if f[0] == mcell)
    model = _model(session.model_path(), corner, root / "model_inner" / f"{mcell}_{k}" / corner, fc)
    m = meas[(mcell, k, corner)]
    f = funccheck.findings(m, model, fc[1])
    print(f"{corner} {mcell} cut {cuts[(mcell, k)]}: levels {m.dc}; {f}")
    assert any("no logic level" in x or " spice 0" in x or " spice 1" in x or "output none" in x
               or "spice output" in x for x in f), f

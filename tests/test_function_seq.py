"""R8.3 for flops: ngspice on the Magic-extracted flop with parasitics (R and C) agrees with the
Verilog model at every spec corner, on one stimulus made from the flop's Logic (bench/seqfunc:
load through the enable, several holds with the free inputs toggling and the enable moving
between the edges, both output edges, every load path): every sampled output is the model's
logic level, and every CK->Q lies within function_delay_rel of the model's.  And R7.3: EDFF
with its recirculation cut (BB no longer reaches the enable mux) fails the hold check, while
the intact cell passes the same test.

Every sequential cell of the width map is tested without new test code.  Until EDFF's layout is
in the map, the same bench runs on the hand CDL (views/cdl/EDFF010.cdl) against the model
written from the hand Liberty (tests/cases/verilog), with the cut made on a copy of the CDL
(the mux's BB side left open); all of a corner's netlists share one deck.
"""
from __future__ import annotations

import pytest
from bench import funccheck, indep, seqfunc, session, vread

from kisym import ROOT, cells, spec, symbolic, verilog

S = spec.load()
CORNERS = list(S["corners"])
CASES = ROOT / "tests" / "cases" / "verilog"
HAND = "EDFF010"


def _seq_cells() -> list[str]:
    return [n for n in cells.names() if cells.logic(n).kind == "seq"]


SEQ_CELLS = _seq_cells()


def _hand_logic():
    return symbolic.logic(symbolic.parse_text((CASES / "edff_stub.sym").read_text(),
                                              CASES / "edff_stub.sym"), HAND)


def _defines(corner: str) -> tuple[str, ...]:
    return tuple(sorted(vread.defines_for(corner, CORNERS)))


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("flop_function")


@pytest.fixture(scope="module")
def hand_model(root):
    lg = _hand_logic()
    p = root / "hand_edff010.v"
    verilog.write({c: CASES / f"edff010__{c}.lib" for c in CORNERS}, p,
                  lambda n: lg if n == HAND else None)
    return p


@pytest.fixture(scope="module")
def runs(gds_dir, root):
    """{(name, corner): seqfunc.SpiceRun} for the hand CDL ('hand'), its feedback cut
    ('hand_cut') and each sequential cell's extraction with R and C (its name), each on its own
    Logic's waveforms, all of a corner in one deck; and the waveforms by name."""
    hand_lg = _hand_logic()
    cdl = ROOT / "views" / "cdl" / f"{HAND}.cdl"
    cut = funccheck.cut_terminals(cdl, root / "hand_cut.cdl", "BB", ["XMP_MF", "XMN_MF"])
    funccheck.rename_subckt(cut, f"{HAND}_cut")
    groups = {"hand": (hand_lg, [(cdl, HAND, "hand_"), (cut, f"{HAND}_cut", "hand_cut_")])}
    for n in SEQ_CELLS:
        net = session.extracted(gds_dir, n, root).netlist
        groups[n] = (cells.logic(n), [(net, n, f"{n.lower()}_")])
    wvs = {g: seqfunc.waves(lg) for g, (lg, _) in groups.items()}
    decks = [seqfunc.deck([(wvs[g], jobs) for g, (_, jobs) in groups.items()], indep.corner(c),
                          root / "decks" / c, f"flops_{c}") for c in CORNERS]
    res = indep.run_decks(decks)
    out = {}
    for c, r in zip(CORNERS, res):
        for g, (lg, jobs) in groups.items():
            for _, sub, pre in jobs:
                out[(pre[:-1], c)] = seqfunc.read(r, indep.corner(c), wvs[g], pre)
    return out, wvs


def _report(name, corner, sp, model, wv):
    for o, k, edge, d in seqfunc.model_edges(model, wv):
        print(f"{name} {corner} {o} {edge} after edge {k}: spice "
              f"{sp.delays[(o, k, edge)] * 1e3:.1f} ps, model {d * 1e3:.1f} ps")


# an empty parameter list would be a skip: with no flop in the width map there is no such test
if SEQ_CELLS:
    @pytest.mark.parametrize("corner", CORNERS)
    @pytest.mark.parametrize("mcell", SEQ_CELLS)
    def test_flop_function_matches_model(runs, root, corner, mcell):
        sp_runs, wvs = runs
        wv = wvs[mcell]
        model = seqfunc.model(session.model_path(), wv, root / "model" / mcell / corner,
                              _defines(corner))
        sp = sp_runs[(mcell.lower(), corner)]
        _report(mcell, corner, sp, model, wv)
        assert seqfunc.findings(sp, model, wv) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_cdl_function_matches_model(runs, hand_model, root, corner):
    """The bench on the hand CDL against the model of the hand Liberty: the flop loads, holds
    through plain holds and excursions, and times both edges within function_delay_rel."""
    sp_runs, wvs = runs
    model = seqfunc.model(hand_model, wvs["hand"], root / "hand_model" / corner, _defines(corner))
    sp = sp_runs[("hand", corner)]
    _report("hand", corner, sp, model, wvs["hand"])
    assert len(seqfunc.model_edges(model, wvs["hand"])) >= 3
    assert seqfunc.findings(sp, model, wvs["hand"]) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_cdl_feedback_cut_fails_hold(runs, hand_model, root, corner):
    """R7.3 on the hand CDL: with XMP_MF/XMN_MF cut from BB (the recirculation into the enable
    mux open) the flop loses the bit in a hold after an excursion, holding 1 and holding 0;
    its twin, the intact CDL, passes (test_hand_cdl_function_matches_model)."""
    sp_runs, wvs = runs
    wv = wvs["hand"]
    model = seqfunc.model(hand_model, wv, root / "hand_model_cut" / corner, _defines(corner))
    f = seqfunc.findings(sp_runs[("hand_cut", corner)], model, wv)
    print("\n".join(f))
    held = seqfunc.hold_findings(f, wv)
    assert any("model 1" in x for x in held) and any("model 0" in x for x in held), f


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("off,ok", [(0.26, False), (0.24, True), (-0.26, False), (-0.24, True)])
def test_flop_delay_gate_twins(runs, hand_model, root, corner, off, ok):
    """A model whose CK->Q sits just past (or just inside) function_delay_rel of the spice
    CK->Q, on each side, run through the same comparison."""
    rel = S["tolerances"]["function_delay_rel"]
    assert abs(abs(off) - rel) <= 0.011
    sp_runs, wvs = runs
    wv = wvs["hand"]
    sp = sp_runs[("hand", corner)]
    base = seqfunc.model(hand_model, wv, root / "twin_base" / corner, _defines(corner))
    edges = seqfunc.model_edges(base, wv)
    # spice = model * (1 + off): each edge's mean spice CK->Q over its occurrences
    spice = {e: sum(sp.delays[(o, k, e)] for o, k, ee, _ in edges if ee == e) /
             sum(1 for *_, ee, _ in edges if ee == e) for e in ("rise", "fall")}
    d = {e: spice[e] / (1 + off) for e in spice}
    tag = f"{corner}_{'p' if off > 0 else 'm'}{abs(off):g}"
    vfile = funccheck.scaled_model(hand_model, root / f"flop_delay_{tag}.v", HAND, d)
    model = seqfunc.model(vfile, wv, root / "twin" / tag, _defines(corner))
    f = seqfunc.findings(sp, model, wv)
    # the spread of one edge's CK->Q over its occurrences is far below the 1 % between twins
    spread = max(abs(sp.delays[(o, k, e)] - spice[e]) / spice[e] for o, k, e, _ in edges)
    assert spread < 0.005, spread
    assert (f == []) is ok, f

"""R8.3 for flops: ngspice on the Magic-extracted flop with parasitics (R and C) agrees with the
Verilog model at every spec corner, on one stimulus made from the flop's Logic (bench/seqfunc:
load through the enable, several holds with the free inputs toggling and the enable moving
between the edges, both output edges, every load path): every sampled output is the model's
logic level, and every CK->Q lies within function_delay_rel of the model's.  And R7.3: EDFF
with its recirculation cut (damage.edff_feedback_cut: BB's diffusion opened beside the mux leg,
the copy extracted with R and C as the intact one) fails the hold check, holding a 1 and holding
a 0, while the intact cell passes the same test.

Every sequential cell of the width map is tested without new test code; all of a corner's
netlists (each flop and its damaged copy) share one deck, so that the kit's models load once.
"""
from __future__ import annotations

import pytest
from bench import funccheck, indep, seqfunc, session, vread

from kisym import cells, spec

S = spec.load()
CORNERS = list(S["corners"])


def _seq_cells() -> list[str]:
    return [n for n in cells.names() if cells.logic(n).kind == "seq"]


SEQ_CELLS = _seq_cells()
# R7.3's damage (damage.edff_feedback_cut) is EDFF's: its recirculation into the enable mux
EDFFS = [n for n in SEQ_CELLS if cells.read_map()[n].description == "EDFF"]


def _defines(corner: str) -> tuple[str, ...]:
    return tuple(sorted(vread.defines_for(corner, CORNERS)))


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("flop_function")


@pytest.fixture(scope="module")
def runs(gds_dir, root):
    """({(prefix, corner): seqfunc.SpiceRun}, {cell: seqfunc.Waves}) of each sequential cell's
    extraction with R and C (prefix: the cell's name in lower case) and, for an EDFF, of its
    feedback cut extracted the same way (prefix + '_cut'), each on its own Logic's waveforms."""
    import damage
    from kisym.signoff import magic
    groups = {}
    for n in SEQ_CELLS:
        jobs = [(session.extracted(gds_dir, n, root).netlist, n, f"{n.lower()}_")]
        if n in EDFFS:
            d = root / "feedback_cut" / n
            d.mkdir(parents=True)
            cut = damage.edff_feedback_cut(gds_dir / f"{n}.gds", d / f"{n}.gds", n)
            ext = magic.extract(d / f"{n}.gds", n, d, mode="rc")
            assert ext.ran and len(cut.slots) == 2, (ext.why, cut)
            jobs.append((ext.netlist, funccheck.rename_subckt(ext.netlist, f"{n}_cut"),
                         f"{n.lower()}_cut_"))
        groups[n] = (cells.logic(n), jobs)
    wvs = {g: seqfunc.waves(lg) for g, (lg, _) in groups.items()}
    decks = [seqfunc.deck([(wvs[g], jobs) for g, (_, jobs) in groups.items()], indep.corner(c),
                          root / "decks" / c, f"flops_{c}") for c in CORNERS]
    res = indep.run_decks(decks)
    out = {}
    for c, r in zip(CORNERS, res):
        for g, (lg, jobs) in groups.items():
            for _, _, pre in jobs:
                out[(pre[:-1], c)] = seqfunc.read(r, indep.corner(c), wvs[g], pre)
    return out, wvs


def _model(wv, corner, run_dir, vfile=None):
    return seqfunc.model(vfile or session.model_path(), wv, run_dir, _defines(corner))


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
        model = _model(wv, corner, root / "model" / mcell / corner)
        sp = sp_runs[(mcell.lower(), corner)]
        _report(mcell, corner, sp, model, wv)
        assert {e for _, _, e, _ in seqfunc.model_edges(model, wv)} == {"rise", "fall"}
        assert seqfunc.findings(sp, model, wv) == []

    @pytest.mark.parametrize("corner", CORNERS)
    @pytest.mark.parametrize("off,ok", [(0.26, False), (0.24, True), (-0.26, False), (-0.24, True)])
    def test_flop_delay_gate_twins(runs, root, corner, off, ok):
        """A model whose CK->Q sits just past (or just inside) function_delay_rel of the spice
        CK->Q, on each side, run through the same comparison (the first flop stands for all)."""
        rel = S["tolerances"]["function_delay_rel"]
        assert abs(abs(off) - rel) <= 0.011
        cell = SEQ_CELLS[0]
        sp_runs, wvs = runs
        wv = wvs[cell]
        sp = sp_runs[(cell.lower(), corner)]
        edges = seqfunc.model_edges(_model(wv, corner, root / "twin_base" / corner), wv)
        # spice = model * (1 + off), from each edge's mean spice CK->Q over its occurrences
        spice = {e: sum(sp.delays[(o, k, e)] for o, k, ee, _ in edges if ee == e) /
                 sum(1 for *_, ee, _ in edges if ee == e) for e in ("rise", "fall")}
        # the spread of one edge's CK->Q over its occurrences is far below the 1 % between twins
        spread = max(abs(sp.delays[(o, k, e)] - spice[e]) / spice[e] for o, k, e, _ in edges)
        assert spread < 0.002, spread
        tag = f"{corner}_{'p' if off > 0 else 'm'}{abs(off):g}"
        vfile = funccheck.scaled_model(session.model_path(), root / f"flop_delay_{tag}.v", cell,
                                       {e: spice[e] / (1 + off) for e in spice})
        f = seqfunc.findings(sp, _model(wv, corner, root / "twin" / tag, vfile), wv)
        assert (f == []) is ok, f


if EDFFS:
    @pytest.mark.parametrize("corner", CORNERS)
    @pytest.mark.parametrize("mcell", EDFFS)
    def test_feedback_cut_fails_hold(runs, root, corner, mcell):
        """R7.3: with the recirculation cut, an excursion leaves the mux and master floating at
        the other value and the next edge stores it: the flop loses a held 1 and a held 0.
        Its twin, the intact cell, passes test_flop_function_matches_model."""
        sp_runs, wvs = runs
        wv = wvs[mcell]
        model = _model(wv, corner, root / "model_cut" / mcell / corner)
        f = seqfunc.findings(sp_runs[(f"{mcell.lower()}_cut", corner)], model, wv)
        print("\n".join(f))
        held = seqfunc.hold_findings(f, wv)
        assert any("model 1" in x for x in held) and any("model 0" in x for x in held), f

"""The CLKBUF issue's goals, as numbers, against the kit's 5 V buffers on one bench: each CLKBUF no
wider than the kit buffer of its drive, its slower edge at the figure point no slower than that
buffer's (both extracted by Magic with R and C from their GDS and simulated by the independent
bench, tests/bench/indep.py), and its rise and fall balanced within
limits.clock_rise_fall_mismatch at tt.

A goal not met is not skipped: it must stand in GAPS.md (figure | limit | measured) with the
figures this test measures, and a met goal must not."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest
from bench import indep

from kisym import ROOT, kit, spec
from kisym.signoff import magic

sys.path.insert(0, str(ROOT / "sizing"))
import kit as kitbench  # noqa: E402  (sizing/kit.py: the kit cells' names, sites)

S = spec.load()
TT = next(c for c, v in S["corners"].items() if v["process"] == "tt")
FIG = (float(S["char"]["figure_slew"]), float(S["char"]["figure_load"]))
LIM = float(S["limits"]["clock_rise_fall_mismatch"])
TOL = float(S["tolerances"]["resim_abs"])
PAIRS = kitbench.PAIRS


def gap_row(figure_start: str) -> list[str] | None:
    for line in (ROOT / "GAPS.md").read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells and cells[0].startswith(figure_start):
            return cells
    return None


def _ps(text: str) -> float:
    m = re.findall(r"([0-9]+(?:\.[0-9]+)?) ps", text)
    if len(m) != 1:
        raise ValueError(f"no one figure in ps in {text!r}")
    return float(m[0]) / 1e3


@pytest.fixture(scope="module")
def bench(gds_dir, tmp_path_factory):
    """(rise, fall, rise transition, fall transition) in ns at the figure point at tt, for each
    CLKBUF and each kit buffer, from one bench: all of them in one deck, the kit's models
    loaded once."""
    run = tmp_path_factory.mktemp("goals")
    jobs = {}
    for ours, theirs in PAIRS.items():
        for name, gds, top, o in ((ours, Path(gds_dir) / f"{ours}.gds", ours, "Y"),
                                  (theirs, kitbench.kit_gds(theirs), kitbench.PREFIX + theirs, "X")):
            ex = magic.extract(gds, top, run / name, mode="rc")
            assert ex.ran, ex.why
            jobs[name] = (ex.netlist, top, f"{name.lower()}_", [FIG], ("A", o))
    c = indep.corner(TT)
    (res,) = indep.run_decks([indep.cells_deck(list(jobs.values()), c, [], run / "bench",
                                               name="goals")])
    out = {}
    for name, (_, _, pre, pts, (inp, _)) in jobs.items():
        m = indep.read_cell(res, c, pts, inp=inp, pre=pre)
        r, f = m.by_output(*FIG, "rise"), m.by_output(*FIG, "fall")
        out[name] = (r.delay, f.delay, r.transition, f.transition)
    return out


@pytest.mark.parametrize("ours", list(PAIRS))
def test_no_wider_than_the_kit_buffer(ours, gds_dir):
    mine = kitbench.sites(Path(gds_dir) / f"{ours}.gds", ours)
    theirs = kitbench.sites(kitbench.kit_gds(PAIRS[ours]), kitbench.PREFIX + PAIRS[ours])
    assert mine <= theirs, f"{ours}: {mine} sites, kit {PAIRS[ours]} {theirs}"


def test_twin_kit_sites_are_read():
    # the kit's width comes from its own GDS: buf_1 is 5 sites (a cell read as 0 would pass all)
    assert kitbench.sites(kitbench.kit_gds("buf_1"), kitbench.PREFIX + "buf_1") == 5


def slower_edge_finding(ours: str, mine: float, theirs: float, row: list[str] | None) -> str | None:
    """None when the goal and GAPS.md agree: met and not listed, or missed and listed with the
    figures measured (within tolerances.resim_abs)."""
    if mine <= theirs:
        return None if row is None else f"{ours}: met ({mine * 1e3:.1f} <= {theirs * 1e3:.1f} ps) but listed in GAPS.md"
    if row is None:
        return f"{ours}: slower edge {mine * 1e3:.1f} ps > kit {theirs * 1e3:.1f} ps and not in GAPS.md"
    lim, meas = _ps(row[1]), _ps(row[2])
    if abs(lim - theirs) > TOL or abs(meas - mine) > TOL:
        return f"{ours}: GAPS.md says {row[1]} / {row[2]}, measured {theirs * 1e3:.1f} / {mine * 1e3:.1f} ps"
    return None


@pytest.mark.parametrize("ours", list(PAIRS))
def test_slower_edge_vs_the_kit_buffer(ours, bench):
    mine, theirs = max(bench[ours][:2]), max(bench[PAIRS[ours]][:2])
    print(f"{ours} {mine * 1e3:.1f} ps, {PAIRS[ours]} {theirs * 1e3:.1f} ps")
    assert slower_edge_finding(ours, mine, theirs, gap_row(f"{ours} slower edge")) is None


def test_slower_edge_twins():
    row = ["X slower edge", "<= kit on the bench: 250.0 ps", "260.0 ps"]
    assert slower_edge_finding("X", 0.2499, 0.2500, None) is None            # met, not listed
    assert slower_edge_finding("X", 0.2499, 0.2500, row)                     # met, still listed
    assert slower_edge_finding("X", 0.2601, 0.2500, None)                    # missed, not listed
    assert slower_edge_finding("X", 0.2600, 0.2500, row) is None             # missed, listed
    assert slower_edge_finding("X", 0.2600 + 2 * TOL, 0.2500, row)           # listed figure stale


def balance_findings(rise: float, fall: float, trise: float, tfall: float, lim: float) -> list[str]:
    out = []
    for what, a, b in (("delay", rise, fall), ("transition", trise, tfall)):
        m = abs(a - b) / max(a, b)
        if m > lim:
            out.append(f"{what} rise {a * 1e3:.1f} ps, fall {b * 1e3:.1f} ps: {100 * m:.2f} % > {100 * lim:g} %")
    return out


@pytest.mark.parametrize("ours", list(PAIRS))
def test_rise_and_fall_balanced_at_tt(ours, bench):
    assert balance_findings(*bench[ours], LIM) == []


@pytest.mark.parametrize("past", [0.005, -0.005])
def test_balance_twins(past):
    lim = LIM
    fall = 0.2
    rise = fall / (1 - (lim + past))                 # mismatch = lim + past, rise the slower
    bad = balance_findings(rise, fall, 0.2, 0.2, lim) + balance_findings(0.2, 0.2, fall, rise, lim)
    assert bool(bad) == (past > 0), bad


def test_kit_cells_found():
    assert kitbench.kit_gds("buf_4").is_file(), kit.hvl_candidates()

"""KLayout decks: the project's 5 V supplementary deck (drc/kisym_hv.drc) on one case per rule
exactly at the limit (must be clean) and 5 nm past it (must fail under that rule's name), and the
kit's deck wrapper on met1 spacing at and 5 nm below 0.14 um and on an off-grid shape.

The cases (tests/cases/drc/hv_cases.py) are drawn at test time into one GDS per side, each case
its own cell, so the deck runs twice for all of them."""
from __future__ import annotations

import importlib.util
import re
from pathlib import Path

import gdstk
import pytest

from kisym import rules, spec
from kisym.signoff import klayout as K

LIM = spec.load()["limits"]["drc_errors"]
GRID = spec.load()["frame"]["grid"]

_p = Path(__file__).parent / "cases" / "drc" / "hv_cases.py"
_spec = importlib.util.spec_from_file_location("kisym_hv_cases", _p)
hv = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(hv)


def _per_case(res, origins: dict) -> dict[str, list[str]]:
    """Rules reported in each case: by the cell the report names, or (for an error the deck
    reports in the top cell) by the case slot its marker falls in."""
    _, _, items = K.read_lyrdb(res.report)
    out: dict[str, list[str]] = {cid: [] for cid in origins}
    for rule, cell, (x0, y0, x1, y1) in items:
        if cell in out:
            out[cell].append(rule)
            continue
        for cid, (ox, oy) in origins.items():
            if ox - 5 <= (x0 + x1) / 2 < ox + hv.PITCH - 5 and oy - 5 <= (y0 + y1) / 2 < oy + hv.PITCH - 5:
                out[cid].append(rule)
                break
        else:
            out.setdefault("?", []).append(rule)
    return out


@pytest.fixture(scope="module")
def hv_runs(tmp_path_factory):
    d = tmp_path_factory.mktemp("hv_deck")
    runs = {}
    for side, delta in (("limit", 0.0), ("past", hv.PAST)):
        gds = d / f"{side}.gds"
        origins = hv.build(gds, delta)
        res = K.supp_drc(gds, hv.TOP, d / side)
        runs[side] = (res, _per_case(res, origins) if res.ran else {})
    return runs


def test_every_deck_rule_has_a_case():
    deck = set(K.supp_rules())
    cased = {rule for rule, _ in hv.CASES.values()}
    assert deck - cased == set(), f"rules with no case: {sorted(deck - cased)}"
    assert cased - deck == set(), f"cases of rules the deck lacks: {sorted(cased - deck)}"


def test_deck_values_are_the_rule_table():
    """Each value the deck words as ': 0.43um' is the one rules.py (or the case module's kit
    extras) holds for that rule."""
    text = K.SUPP_DECK.read_text()
    seen = 0
    for name, val in re.findall(r'\.output\("([^"]+)", "[^"]*: ([0-9.]+)um"\)', text):
        if name in rules.RULES or name in hv.EXTRA:
            assert float(val) == pytest.approx(hv.limit(name), abs=1e-9), name
            seen += 1
    assert seen >= 25


def test_cases_on_grid():
    for side, delta in (("limit", 0.0), ("past", hv.PAST)):
        lib = gdstk.Library()
        for cid, (_, draw) in hv.CASES.items():
            c = lib.new_cell(cid)
            draw(c, delta)
            for p in c.polygons:
                for x, y in p.points:
                    for v in (x, y):
                        assert abs(v / GRID - round(v / GRID)) < 1e-6, (side, cid, v)


def test_deck_ran_on_both_sides(hv_runs):
    for side, (res, per) in hv_runs.items():
        assert res.ran, f"{side}: {res.why}"
        assert "?" not in per, f"{side}: errors outside every case: {per.get('?')}"


@pytest.mark.parametrize("case", list(hv.CASES))
def test_case_at_limit_is_clean(hv_runs, case):
    res, per = hv_runs["limit"]
    assert res.ran, res.why
    assert len(per[case]) <= LIM, f"{case} at its limit: {per[case]} (report {res.report})"


@pytest.mark.parametrize("case", list(hv.CASES))
def test_case_past_limit_fails(hv_runs, case):
    res, per = hv_runs["past"]
    rule = hv.CASES[case][0]
    assert res.ran, res.why
    n = per[case].count(rule)
    assert n > LIM, f"{case} 5 nm past: {rule} reported {n} times; all: {per[case]}"


def test_whole_limit_run_clean(hv_runs):
    res, _ = hv_runs["limit"]
    assert res.count is not None and res.count <= LIM, res.by_rule


# ---- the kit's deck ---------------------------------------------------------------------------
def _met1_pair(path: Path, space: float, offgrid: bool = False) -> Path:
    lib = gdstk.Library("kit_m1", unit=1e-6, precision=1e-9)
    c = lib.new_cell("M1")
    ly, dt = rules.LAYERS["met1"]
    c.add(gdstk.rectangle((0, 0), (1.0, 0.5), layer=ly, datatype=dt))
    y = round(0.5 + space, 4)
    c.add(gdstk.rectangle((0, y), (1.0, y + 0.5), layer=ly, datatype=dt))
    if offgrid:
        # 2 nm off the 5 nm grid, far from the pair
        c.add(gdstk.rectangle((5.002, 0), (6.0, 0.5), layer=ly, datatype=dt))
    lib.write_gds(str(path))
    return path


M1_SPACE = rules.RULES["m1.2"]


def test_kit_deck_met1_space_at_limit_clean(tmp_path):
    r = K.kit_drc(_met1_pair(tmp_path / "m1.gds", M1_SPACE), "M1", tmp_path)
    assert r.ran, r.why
    assert r.count <= LIM, r.by_rule


def test_kit_deck_met1_space_5nm_short_fails(tmp_path):
    r = K.kit_drc(_met1_pair(tmp_path / "m1.gds", M1_SPACE - 0.005), "M1", tmp_path)
    assert r.ran, r.why
    assert r.by_rule.get("m1.2", 0) > LIM, r.by_rule
    # the marker lies between the two bars
    assert any(b[0] == "m1.2" and b[2] >= 0.5 - 1e-6 and b[4] <= 0.5 + M1_SPACE for b in r.boxes)


def test_kit_deck_flags_offgrid(tmp_path):
    r = K.kit_drc(_met1_pair(tmp_path / "m1.gds", M1_SPACE, offgrid=True), "M1", tmp_path)
    assert r.ran, r.why
    assert r.by_rule.get("m1_OFFGRID", 0) > LIM, r.by_rule


def test_kit_deck_without_groups_did_not_run(tmp_path):
    """The kit's deck with feol/beol off checks nothing and reports clean: the wrapper must call
    that 'did not run', never 0 errors."""
    r = K.kit_drc(_met1_pair(tmp_path / "m1.gds", M1_SPACE - 0.005), "M1", tmp_path, groups=())
    assert not r.ran and r.count is None
    assert "did not run" in r.why


def test_missing_cell_did_not_run(tmp_path):
    g = _met1_pair(tmp_path / "m1.gds", M1_SPACE)
    for f in (K.kit_drc, K.supp_drc):
        r = f(g, "NOSUCH", tmp_path)
        assert not r.ran and r.count is None and "not in" in r.why


def test_unknown_kit_reports_nokit(tmp_path, monkeypatch):
    g = _met1_pair(tmp_path / "m1.gds", M1_SPACE)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit_here"))
    for f in (K.kit_drc, K.supp_drc):
        r = f(g, "M1", tmp_path)
        assert not r.ran and r.count is None
        assert r.why.startswith("nokit"), r.why

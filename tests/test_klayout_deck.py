"""KLayout decks: the project's 5 V supplementary deck (drc/kisym_hv.drc), and the kit's deck
wrapper on met1 spacing at and 5 nm below 0.14 um and on an off-grid shape.

The supplementary deck is checked statement by statement, not rule by rule: a rule with a
distance check and an overlap half is two ``.output`` statements, and a set of rule names is
complete while one of the two has no case (issue 6: ten such halves were never exercised).  Each
statement has a case (tests/cases/drc/hv_cases.py) exactly at its limit, which must be clean, and
5 nm past it, which must fire that statement and no other.

Every case on both sides, and three faults with their fixed twins, are drawn at test time into one
GDS, each its own cell, and the deck runs on it twice, in parallel: as it is (rule names, through
the wrapper the flow uses), and as a copy whose only change is a category of its own per statement
(which statement fired)."""
from __future__ import annotations

import importlib.util
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import project
import pytest

from kisym import rules, spec
from kisym.signoff import klayout as K

LIM = spec.load()["limits"]["drc_errors"]
GRID = spec.load()["frame"]["grid"]

_p = Path(__file__).parent / "cases" / "drc" / "hv_cases.py"
_spec = importlib.util.spec_from_file_location("kisym_hv_cases", _p)
hv = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(hv)

# ---- the deck's statements ----------------------------------------------------------------------
_OUTPUT = re.compile(r'\.output\("([^"]+)", "([^"]*)"\)')
_TAG = re.compile(r" \[([^\]]+)\]$")


def deck_statements(text: str) -> list[tuple[int, str, str]]:
    """(line index, statement, rule) of every ``.output`` statement that is not commented out; a
    statement is its rule name, plus " [tag]" when its description ends with one."""
    out = []
    for i, line in enumerate(text.split("\n")):
        if line.lstrip().startswith("#") or ".output(" not in line:
            continue
        found = _OUTPUT.findall(line)
        # one statement a line, in the one form this walk reads: nothing escapes it
        assert len(found) == 1 and line.count(".output(") == 1, f"deck line {i + 1}: {line}"
        rule, desc = found[0]
        tag = _TAG.search(desc)
        out.append((i, f"{rule} [{tag.group(1)}]" if tag else rule, rule))
    return out


def by_statement_deck(text: str) -> tuple[str, dict[str, str]]:
    """The deck with each statement's category renamed to one of its own (s01, s02, ...), and
    the map category -> statement.  Nothing else in the text changes."""
    lines = text.split("\n")
    cats = {}
    for k, (i, stmt, rule) in enumerate(deck_statements(text), 1):
        cat = f"s{k:02d}"
        lines[i] = lines[i].replace(f'.output("{rule}", ', f'.output("{cat}", ')
        cats[cat] = stmt
    return "\n".join(lines), cats


def _per_cell(res, origins: dict, cats: dict | None = None) -> dict[str, list[str]]:
    """What the report holds in each drawn cell: by the cell the report names, or (for an error
    the deck reports in the top cell) by the slot its marker falls in.  With ``cats``, categories
    are mapped to the statements they stand for."""
    _, _, items = K.read_lyrdb(res.report)
    out: dict[str, list[str]] = {name: [] for name in origins}
    for cat, cell, (x0, y0, x1, y1) in items:
        what = cats.get(cat, f"unknown category {cat}") if cats is not None else cat
        if cell in out:
            out[cell].append(what)
            continue
        for name, (ox, oy) in origins.items():
            mx, my = (x0 + x1) / 2 - ox, (y0 + y1) / 2 - oy
            if -5 <= mx < hv.PITCH - 5 and -5 <= my < hv.PITCH - 5:
                out[name].append(what)
                break
        else:
            out.setdefault("?", []).append(what)
    return out


@pytest.fixture(scope="module")
def hv_runs(tmp_path_factory):
    """{"deck": (result, per cell rule names), "by_statement": (result, per cell statements)}"""
    d = tmp_path_factory.mktemp("hv_deck")
    gds = d / "cases.gds"
    origins = hv.build(gds)
    text, cats = by_statement_deck(K.SUPP_DECK.read_text())
    copy = d / "kisym_hv.by_statement.drc"
    copy.write_text(text)
    with ThreadPoolExecutor(2) as ex:
        deck = ex.submit(K.supp_drc, gds, hv.TOP, d / "deck")
        # the wrapper's own runner, so the copy's run is judged "ran" by the same test (every
        # category present in the report)
        stmt = ex.submit(K._run_deck, "klayout_hv_stmt", copy, gds, hv.TOP, d / "by_statement",
                         {"thr": "1"}, tuple(cats))
        deck, stmt = deck.result(), stmt.result()
    return {"deck": (deck, _per_cell(deck, origins) if deck.ran else {}),
            "by_statement": (stmt, _per_cell(stmt, origins, cats) if stmt.ran else {})}


def _rule(stmt: str) -> str:
    return stmt.split(" [")[0]


def test_every_deck_statement_has_a_case():
    stmts = [s for _, s, _ in deck_statements(K.SUPP_DECK.read_text())]
    twice = sorted({s for s in stmts if stmts.count(s) > 1})
    assert not twice, f"statements that share rule and description (tag one): {twice}"
    cased = {stmt for stmt, _ in hv.CASES.values()}
    assert set(stmts) - cased == set(), f"statements with no case: {sorted(set(stmts) - cased)}"
    lacking = sorted(cased - set(stmts))
    assert not lacking, f"cases of statements the deck lacks: {lacking}"
    # every rule the wrapper requires in a report is one the walk found
    assert set(K.supp_rules()) == {_rule(s) for s in stmts}


def test_by_statement_deck_differs_only_in_categories():
    text = K.SUPP_DECK.read_text()
    copy, cats = by_statement_deck(text)
    assert len(cats) == len(deck_statements(text))
    back = copy
    for cat, stmt in cats.items():
        back = back.replace(f'.output("{cat}", ', f'.output("{_rule(stmt)}", ')
    assert back == text
    assert len(set(cats)) == len(cats)


def test_deck_values_are_the_rule_table():
    """Each value a statement's description words as ': 0.43um' is the one rules.py (or the case
    module's kit extras) holds for that rule."""
    text = K.SUPP_DECK.read_text()
    seen = 0
    for i, stmt, name in deck_statements(text):
        m = re.search(r': ([0-9.]+)um(?: \[[^\]]+\])?"\)', text.split("\n")[i])
        if m:
            assert name in rules.RULES or name in hv.EXTRA, f"{stmt}: a value no table holds"
            assert float(m.group(1)) == pytest.approx(hv.limit(name), abs=1e-9), stmt
            seen += 1
    # every statement but the five with no distance (straddles, implants, gates outside hvi)
    assert seen >= 40


def test_cases_on_grid():
    for name, draw in hv.cells().items():
        c = gdstk.Cell(name)
        draw(c)
        for p in c.polygons:
            for x, y in p.points:
                for v in (x, y):
                    assert abs(v / GRID - round(v / GRID)) < 1e-6, (name, v)


def test_deck_ran(hv_runs):
    for run, (res, per) in hv_runs.items():
        assert res.ran, f"{run}: {res.why}"
        assert "?" not in per, f"{run}: errors outside every case: {per.get('?')}"


@pytest.mark.parametrize("case", list(hv.CASES))
def test_case_at_limit_is_clean(hv_runs, case):
    for run, (res, per) in hv_runs.items():
        assert res.ran, res.why
        got = per[f"limit/{case}"]
        assert len(got) <= LIM, f"{case} at its limit ({run}): {got} (report {res.report})"


@pytest.mark.parametrize("case", list(hv.CASES))
def test_case_past_limit_fails(hv_runs, case):
    """The deck as the flow runs it reports the case's rule."""
    res, per = hv_runs["deck"]
    rule = _rule(hv.CASES[case][0])
    assert res.ran, res.why
    n = per[f"past/{case}"].count(rule)
    assert n > LIM, f"{case} 5 nm past: {rule} reported {n} times; all: {per[f'past/{case}']}"


@pytest.mark.parametrize("case", list(hv.CASES))
def test_case_past_limit_fires_its_statement_alone(hv_runs, case):
    res, per = hv_runs["by_statement"]
    assert res.ran, res.why
    want = {hv.CASES[case][0], *hv.TOGETHER.get(case, ())}
    got = per[f"past/{case}"]
    assert set(got) == want, f"{case} 5 nm past: fired {sorted(set(got))}, want {sorted(want)}"
    assert len(got) > LIM


def test_together_names_cases_and_other_statements():
    assert set(hv.TOGETHER) <= set(hv.CASES)
    for case, others in hv.TOGETHER.items():
        assert hv.CASES[case][0] not in others, case


@pytest.mark.parametrize("fault", list(hv.FAULTS))
def test_fault_flagged_by_our_deck(hv_runs, fault):
    """Issue 6: hvntm over a 1.8 V n+diff, a p+diff inside hvi with no nwell and a poly licon
    with no npc were flagged by no deck.  Ours flags each one, by the statement that owns it, and
    its fixed twin is clean."""
    stmt = hv.FAULTS[fault][0]
    res, per = hv_runs["deck"]
    assert res.ran, res.why
    assert per[f"fault/{fault}"].count(_rule(stmt)) > LIM, per[f"fault/{fault}"]
    assert len(per[f"fixed/{fault}"]) <= LIM, per[f"fixed/{fault}"]
    res, per = hv_runs["by_statement"]
    assert res.ran, res.why
    assert set(per[f"fault/{fault}"]) == {stmt}, per[f"fault/{fault}"]


def test_whole_limit_run_clean(hv_runs):
    """Every clean cell together: the deck's report holds nothing but the failing cells' errors."""
    res, per = hv_runs["deck"]
    assert res.ran, res.why
    clean = [c for c in per if c.startswith(("limit/", "fixed/"))]
    assert len(clean) == len(hv.CASES) + len(hv.FAULTS)
    failing = sum(len(v) for c, v in per.items() if c.startswith(("past/", "fault/")))
    assert res.count - failing <= LIM, res.by_rule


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


# The copy's kit_drc, run in the copy (its own package first on the path); prints its result.
_COPY_KIT_DRC = """
import json, sys
from kisym.signoff import klayout as K
r = K.kit_drc(sys.argv[1], "M1", sys.argv[2])
print(json.dumps({"ran": r.ran, "count": r.count, "why": r.why, "by_rule": r.by_rule}))
"""


def test_kit_deck_with_beol_off_did_not_run(tmp_path):
    """The kit's deck with its BEOL group off checks no metal and reports no m1.2 on a pair
    5 nm short: the wrapper must call that 'did not run', never 0 errors.  The group is
    switched off by a deliberate test bug (tests/cases/faults/kit_drc_beol_off.patch) in a
    scratch copy of the project."""
    proj = project.planted("kit_drc_beol_off", tmp_path / "proj")
    gds = _met1_pair(tmp_path / "m1.gds", M1_SPACE - 0.005)
    p = subprocess.run([sys.executable, "-c", _COPY_KIT_DRC, str(gds), str(tmp_path / "run")],
                       cwd=proj, capture_output=True, text=True, env=project.env(proj))
    assert p.returncode == 0, p.stderr
    r = json.loads(p.stdout.splitlines()[-1])
    assert not r["ran"] and r["count"] is None, r
    beol = K.KIT_GROUP_SENTINELS["beol"]
    assert "did not run" in r["why"] and all(c in r["why"] for c in beol), r["why"]
    # the report itself: the deck ran, without the group's rules
    _, cats, items = K.read_lyrdb(tmp_path / "run" / "M1.klayout_kit.lyrdb")
    assert not set(beol) & set(cats) and not [i for i in items if i[0] == "m1.2"], cats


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

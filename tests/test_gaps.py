"""GAPS.md is the one list of figures not yet met; nothing else may be skipped."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def gap_rows() -> list[list[str]]:
    rows = []
    for line in (ROOT / "GAPS.md").read_text().splitlines():
        if line.startswith("|") and not set(line) <= set("|- "):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if cells != ["figure", "limit", "measured"]:
                rows.append(cells)
    return rows


def test_gaps_rows_are_figure_limit_measured():
    for r in gap_rows():
        assert len(r) == 3 and all(r), f"malformed GAPS row: {r}"


# Every way a test can end without passing or failing: pytest's skip/xfail in all spellings
# (importorskip included), unittest's, and the exception they raise.
SKIP = re.compile(r"\b(?:importorskip|skip|skipif|xfail|SkipTest|skipTest|skip_if|skipUnless)\b")


def gap_figures(rows: list[list[str]] | None = None) -> list[str]:
    return [r[0] for r in (gap_rows() if rows is None else rows) if r and r[0]]


def skip_findings(text: str, where: str, figures: list[str]) -> list[str]:
    """Lines that can skip a test without naming a figure GAPS.md lists.  A skip is allowed only
    on a line that says GAPS and quotes the figure of one of its rows; a bare "GAPS" is not."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        code = line.split("#", 1)[0] if not line.lstrip().startswith(("'", '"')) else line
        if not SKIP.search(code):
            continue
        if "GAPS" in line and any(f in line for f in figures):
            continue
        out.append(f"{where}:{n}: skip outside GAPS.md: {line.strip()}")
    return out


def test_no_skip_outside_gaps():
    figures = gap_figures()
    bad = []
    for f in sorted((ROOT / "tests").rglob("*.py")):
        if f.name == "test_gaps.py":
            continue
        bad += skip_findings(f.read_text(), str(f), figures)
    assert bad == []


ROW = ["INV010 cell_rise ss", "0.2 ns", "0.25 ns"]


@pytest.mark.parametrize("planted", [
    "pytest.importorskip('numpy')",
    "pytest.skip('GAPS')",                                   # says GAPS, names no row
    "pytest.skip('see GAPS.md: some figure')",               # names a row GAPS.md does not hold
    "@pytest.mark.skipif(True, reason='slow')",
    "@pytest.mark.xfail",
    "raise unittest.SkipTest('later')",
    "self.skipTest('later')",
])
def test_twin_planted_skip_is_caught(planted):
    assert skip_findings(f"import pytest\n{planted}\n", "t.py", gap_figures([ROW]))
    assert skip_findings(f"import pytest\n{planted}\n", "t.py", gap_figures([]))


def test_twin_skip_tied_to_a_gaps_row_passes():
    line = f"pytest.skip('GAPS.md: {ROW[0]}')"
    assert skip_findings(line, "t.py", gap_figures([ROW])) == []
    assert skip_findings(line, "t.py", gap_figures([])), "a row that is gone no longer excuses it"


def test_runtime_skips_are_counted(tmp_path):
    """Beside the text scan, the session itself fails on a skip no GAPS row explains (a skip
    the scan cannot see: made by a plugin, a conftest hook, or a computed call)."""
    t = tmp_path / "test_planted.py"
    t.write_text("import pytest\n\ndef test_a():\n    getattr(pytest, 'sk' + 'ip')('x')\n")
    (tmp_path / "conftest.py").write_text((ROOT / "tests" / "conftest.py").read_text())
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(t)],
                       capture_output=True, text=True, cwd=tmp_path,
                       env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert r.returncode != 0 and "skipped outside GAPS.md" in r.stdout, r.stdout[-2000:]
    t.write_text("def test_a():\n    pass\n")
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(t)],
                       capture_output=True, text=True, cwd=tmp_path,
                       env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert r.returncode == 0, r.stdout[-2000:]


def test_unknown_kit_reports_nokit(tmp_path):
    fake = tmp_path / "pdk"
    (fake / "sky130A").mkdir(parents=True)
    env = dict(os.environ, PDK_ROOT=str(fake))
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", str(ROOT / "tests" / "test_gaps.py"),
                        "-k", "rows_are"], env=env, capture_output=True, text=True, cwd=ROOT)
    assert r.returncode != 0 and "nokit" in (r.stdout + r.stderr)
    r = subprocess.run([sys.executable, "-m", "kisym", "signoff", "TAP"], env=env,
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode != 0 and "nokit" in (r.stdout + r.stderr)
    assert "Traceback" not in r.stderr


def test_twin_known_kit_is_not_nokit():
    from kisym import kit
    assert kit.root().name == "sky130A"


# ---- GAPS.md against the library and the requirements -----------------------------------------

REQUIREMENTS = ROOT.parent / "shared" / "REQUIREMENTS.md"


def release() -> dict:
    from kisym import spec
    return spec.load()["release"]


def built_cells() -> set[str]:
    from kisym import cells as C
    return set(C.names())


def _test_exists(nodeid: str) -> bool:
    path, _, func = nodeid.partition("::")
    f = ROOT / path
    return bool(func) and f.is_file() and re.search(rf"^def {re.escape(func)}\(", f.read_text(),
                                                    re.M) is not None


def release_findings(rows: list[list[str]], built: set[str], rel: dict) -> list[str]:
    """A row for a built cell, a release cell with neither its cell nor its row, an item with
    neither its test nor its row, an item with both, and a 'cell' row no release cell names."""
    figs = gap_figures(rows)
    out = []
    for c in rel["cells"]:
        row = f"cell {c}" in figs
        if c in built and row:
            out.append(f"cell {c} is built but GAPS.md still holds its row")
        elif c not in built and not row:
            out.append(f"cell {c} (spec.yaml release.cells) is neither built nor a GAPS.md row")
    for f in figs:
        if f.startswith("cell ") and f[5:] not in rel["cells"]:
            out.append(f"GAPS.md row {f!r} names no cell of spec.yaml release.cells")
    for it in rel["items"]:
        row, test = it["name"] in figs, it.get("test")
        if test and not _test_exists(test):
            out.append(f"item {it['name']!r}: its test {test} does not exist")
        elif test and row:
            out.append(f"item {it['name']!r} has its test {test} but GAPS.md still holds its row")
        elif not test and not row:
            out.append(f"item {it['name']!r} is neither built (no test) nor a GAPS.md row")
    return out


def test_gaps_holds_every_release_cell_and_item():
    assert release_findings(gap_rows(), built_cells(), release()) == []


def _rows_without(figure: str) -> list[list[str]]:
    rows = gap_rows()
    assert figure in gap_figures(rows), f"no GAPS row {figure!r} to take out"
    return [r for r in rows if r[0] != figure]


def test_twin_release_findings():
    """Each term of the verdict, one item at a time, the rest intact."""
    rel, built, rows = release(), built_cells(), gap_rows()
    missing = next(c for c in rel["cells"] if c not in built)
    assert release_findings(_rows_without(f"cell {missing}"), built, rel) == [
        f"cell {missing} (spec.yaml release.cells) is neither built nor a GAPS.md row"]
    done = next(c for c in rel["cells"] if c in built)
    assert release_findings(rows + [[f"cell {done}", "x", "y"]], built, rel) == [
        f"cell {done} is built but GAPS.md still holds its row"]
    assert release_findings(rows, built | {missing}, rel) == [
        f"cell {missing} is built but GAPS.md still holds its row"]
    assert release_findings(rows + [["cell NOPE010", "x", "y"]], built, rel) == [
        "GAPS.md row 'cell NOPE010' names no cell of spec.yaml release.cells"]
    item = rel["items"][0]["name"]
    assert release_findings(_rows_without(item), built, rel) == [
        f"item {item!r} is neither built (no test) nor a GAPS.md row"]
    this = "tests/test_gaps.py::test_twin_release_findings"
    with_test = dict(rel, items=[dict(rel["items"][0], test=this), *rel["items"][1:]])
    assert release_findings(_rows_without(item), built, with_test) == []
    assert release_findings(rows, built, with_test) == [
        f"item {item!r} has its test {this} but GAPS.md still holds its row"]
    gone = dict(rel, items=[dict(rel["items"][0], test="tests/test_gaps.py::test_nope")])
    assert release_findings(_rows_without(item), built, gone) == [
        f"item {item!r}: its test tests/test_gaps.py::test_nope does not exist"]


def requirement_functions(text: str) -> dict[str, list[str]]:
    """R6.1's and R6.2's cell functions (the capitalized names in their list items)."""
    out = {}
    for n in ("1", "2"):
        m = re.search(rf"^{n}\. (.+?)(?=^\d\. |^## |\Z)", text.split("## R6", 1)[1], re.M | re.S)
        assert m, f"{REQUIREMENTS}: R6.{n} not found"
        body = re.sub(r"\([^)]*\)", "", m.group(1))
        out[f"R6.{n}"] = re.findall(r"\b([A-Z][A-Z0-9]+)\b", body.split(". They")[0])
    return out


def test_release_names_every_required_function():
    """Every cell function R6.1 and R6.2 name has a cell in spec.yaml release.cells, and every
    requirement that asks for something built beyond cells has an item."""
    assert REQUIREMENTS.is_file(), f"{REQUIREMENTS} is missing: the requirements cannot be read"
    text = REQUIREMENTS.read_text()
    rel = release()
    funcs = requirement_functions(text)
    assert funcs["R6.1"] == ["INV", "CLKBUF", "SDFFR", "EDFF", "TAP"], funcs
    assert funcs["R6.2"] == ["TIE", "FILL", "BUF", "NAND2", "NOR2", "MUX2", "SDFFRE"], funcs
    for req, names in funcs.items():
        for f in names:
            assert any(re.fullmatch(rf"{f}(\d{{3}})?\d*", c) for c in rel["cells"]), \
                f"{req} names {f}: no cell of it in spec.yaml release.cells"
    for req in ("R6.3", "R7.1", "R7.2", "R7.3", "R9"):
        assert any(it["name"].startswith(req + " ") for it in rel["items"]), \
            f"{req}: no item in spec.yaml release.items"


def test_twin_requirements_garbled():
    """A requirements text without R6.2's list, or cut before it, cannot be read: an error."""
    text = REQUIREMENTS.read_text()
    for bad in (text.replace("\n2. TIE", "\nTIE"), text[:text.index("\n2. TIE")], ""):
        with pytest.raises((AssertionError, IndexError)):
            requirement_functions(bad)

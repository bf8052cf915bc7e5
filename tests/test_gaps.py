"""GAPS.md is the one list of figures not yet met; nothing else may be skipped."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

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


def test_no_skip_outside_gaps():
    pat = re.compile(r"pytest\.skip|mark\.skip|skipif|xfail|unittest\.skip")  # only GAPS.md may list
    for f in (ROOT / "tests").rglob("*.py"):
        if f.name == "test_gaps.py":
            continue
        for n, line in enumerate(f.read_text().splitlines(), 1):
            assert not (pat.search(line) and "GAPS" not in line), f"{f}:{n}: skip outside GAPS.md"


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

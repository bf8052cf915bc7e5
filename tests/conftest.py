"""Shared fixtures: the cells are built once per session from source into a temporary folder."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from kisym import cells as C


def pytest_generate_tests(metafunc):
    # one test per library cell, so a new cell is signed off without new test code
    if "cell" in metafunc.fixturenames:
        metafunc.parametrize("cell", C.names())


# The session's GDS and its fresh characterization.  The characterization is most of a CI
# run's simulation and its workers keep both cores busy only while it runs alone; so it starts
# in the background as soon as the tests are collected (when any of them wants it), and the
# tests that wait for it run last in their stage (pytest_collection_modifyitems) while the
# stage's other tests share the cores with it.
_SESSION: dict = {}
# the fixtures that wait for the fresh characterization (clear_flops from when a flop with a
# clear is in the width map; until then it characterizes SDFFR010's source CDL itself)
FRESH_FIXTURES = {"fresh", "flops", "clear_flops"}


def _needs_fresh(item) -> bool:
    return bool(FRESH_FIXTURES & set(getattr(item, "fixturenames", ())))


def _build_gds(tmp_path_factory) -> Path:
    if "gds" not in _SESSION:
        out = tmp_path_factory.mktemp("gds")
        subprocess.run([sys.executable, "-m", "kisym", "gds", "-o", str(out)], check=True)
        _SESSION["gds"] = out
    return _SESSION["gds"]


def _start_fresh(tmp_path_factory) -> None:
    """Characterize every corner anew from the session's GDS in a background thread (its
    workers are processes that end with this one)."""
    if "thread" in _SESSION:
        return
    import threading

    from kisym import char
    gds = _build_gds(tmp_path_factory)
    out = tmp_path_factory.mktemp("views")

    def work():
        try:
            _SESSION["fresh"] = char.build_views(out, gds, out / "run")
        except BaseException as e:      # handed to the test that asks for it
            _SESSION["fresh_error"] = e
    _SESSION["thread"] = threading.Thread(target=work, name="fresh characterization", daemon=True)
    _SESSION["thread"].start()


def _wants_this_fresh(item) -> bool:
    """The item's `fresh` is this file's (a test module may define its own)."""
    defs = getattr(getattr(item, "_fixtureinfo", None), "name2fixturedefs", {}).get("fresh")
    return bool(defs) and defs[-1].func is fresh.__wrapped__


def pytest_collection_finish(session):
    if any(_wants_this_fresh(it) for it in session.items):
        _start_fresh(session.config._tmp_path_factory)


@pytest.fixture(scope="session")
def gds_dir(tmp_path_factory) -> Path:
    return _build_gds(tmp_path_factory)


@pytest.fixture(scope="session")
def fresh(gds_dir, tmp_path_factory):
    """Every corner characterized anew from the GDS built from source (extraction with RC), once
    a session: the views' tests (test_char.py) and the flops' (test_char_seq.py) share it."""
    _start_fresh(tmp_path_factory)
    _SESSION["thread"].join()
    if "fresh_error" in _SESSION:
        raise _SESSION["fresh_error"]
    rep = _SESSION["fresh"]
    print(f"\nfresh characterization: {rep.seconds} s per corner "
          f"(models load {rep.load_seconds} s), netlist: {rep.source}")
    return rep


@pytest.fixture
def run_dir(tmp_path) -> Path:
    return tmp_path


_STAGE_TIME: dict[str, float] = {}
_UNEXPLAINED: list[str] = []

# CI stages in the order R8 asks: 1. the central cells' layout checks and the routed block;
# 2. the sequential cells' Liberty arcs (tests marked `sequential`); 3. the other cells.  The
# session runs them in that order and stops at the end of a stage that failed.
STAGES = {1: "central cells and the routed block", 2: "sequential cells' Liberty arcs",
          3: "the other cells"}
_ITEM_STAGE: dict[str, int] = {}
_STAGE_FAILED: dict[int, int] = {}
_STAGE_RUN: dict[int, int] = {}


def _central() -> set[str]:
    from kisym import spec
    return set(spec.load()["release"]["central"])


def stage_of(item) -> int:
    if item.get_closest_marker("sequential"):
        return 2
    params = getattr(item, "callspec", None)
    names = [v for k, v in (params.params.items() if params else ()) if k in ("cell", "mcell")]
    names += [v[0] for k, v in (params.params.items() if params else ()) if k == "fc"]
    central = _central()
    for n in names:
        try:
            if C.read_map()[n].description not in central:
                return 3
        except KeyError:
            pass
    return 1


def pytest_configure(config):
    config.addinivalue_line("markers", "sequential: a sequential cell's Liberty arcs (CI stage 2)")


def pytest_collection_modifyitems(session, config, items):
    for it in items:
        _ITEM_STAGE[it.nodeid] = stage_of(it)
    # stable: file order within a stage, the tests that wait for the fresh characterization last
    items.sort(key=lambda it: (_ITEM_STAGE[it.nodeid], _needs_fresh(it)))


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    yield
    s = _ITEM_STAGE.get(item.nodeid, 1)
    nxt = _ITEM_STAGE.get(nextitem.nodeid, s) if nextitem is not None else None
    if nxt is not None and nxt > s and _STAGE_FAILED.get(s):
        item.session.shouldstop = (f"CI stage {s} ({STAGES[s]}) failed: "
                                   f"{_STAGE_FAILED[s]} test(s); later stages not run")


def _gap_figures() -> list[str]:
    gaps = Path(__file__).resolve().parent.parent / "GAPS.md"
    rows = []
    for line in (gaps.read_text().splitlines() if gaps.exists() else []):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and not set(line) <= set("|- ") and cells[0] != "figure":
            rows.append(cells[0])
    return [r for r in rows if r]


_NODE_TIME: dict[str, float] = {}


def pytest_runtest_logreport(report):
    _NODE_TIME[report.nodeid] = _NODE_TIME.get(report.nodeid, 0.0) + report.duration
    # wall time per test file (a CI stage), setup and teardown included
    stage = report.nodeid.split("::")[0]
    _STAGE_TIME[stage] = _STAGE_TIME.get(stage, 0.0) + report.duration
    ci = _ITEM_STAGE.get(report.nodeid, 1)
    if report.when == "call" or report.failed:
        _STAGE_RUN[ci] = _STAGE_RUN.get(ci, 0) + (report.when == "call")
    if report.failed:
        _STAGE_FAILED[ci] = _STAGE_FAILED.get(ci, 0) + 1
    # a skip or xfail passes only when its reason names a figure of GAPS.md
    if report.skipped or hasattr(report, "wasxfail"):
        why = str(getattr(report, "wasxfail", "") or report.longrepr)
        if not ("GAPS" in why and any(f in why for f in _gap_figures())):
            _UNEXPLAINED.append(f"{report.nodeid}: {why[-200:]}")


def pytest_sessionfinish(session, exitstatus):
    if _UNEXPLAINED and exitstatus == 0:
        session.exitstatus = 1


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    if _UNEXPLAINED:
        tr.write_sep("!", "skipped outside GAPS.md")
        for u in _UNEXPLAINED:
            tr.write_line(u)
    tr.write_sep("-", "CI stages (R8 order)")
    ci_time: dict[int, float] = {}
    for nodeid, t in _NODE_TIME.items():
        k = _ITEM_STAGE.get(nodeid, 1)
        ci_time[k] = ci_time.get(k, 0.0) + t
    for k, name in STAGES.items():
        n = sum(1 for v in _ITEM_STAGE.values() if v == k)
        if n == 0:
            state = "no tests yet" + (" (no sequential cell in the library)" if k == 2 else "")
        elif not _STAGE_RUN.get(k):
            state = f"not run ({n} tests): an earlier stage failed"
        elif _STAGE_FAILED.get(k):
            state = f"FAILED: {_STAGE_FAILED[k]} of {n}"
        else:
            state = f"passed: {n} tests"
        tr.write_line(f"stage {k} ({name}): {state}, {ci_time.get(k, 0.0):.1f} s")
    tr.write_sep("-", "time per test file")
    for stage, t in _STAGE_TIME.items():
        tr.write_line(f"{t:8.1f} s  {stage}")
    gaps = Path(__file__).resolve().parent.parent / "GAPS.md"
    if gaps.exists():
        tr.write_sep("-", "GAPS.md")
        tr.write_line(gaps.read_text())


def pytest_sessionstart(session):
    # an unknown kit stops the whole run with one clear word, not with a crash per test
    from kisym import kit
    try:
        kit.root()
    except kit.NoKit as e:
        pytest.exit(str(e), returncode=3)

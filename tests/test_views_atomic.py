"""Views are written whole or not at all, from workers that run the invoking checkout (issue 5,
items 1 and 3): the characterization workers import the checkout that started them; the
Liberty writer refuses tables whose axes are not its template's; a failing worker, an
interrupt or a bad description leaves every committed view byte-identical and no worker
running; the write-all helper leaves nothing behind when one text fails.

One copied checkout serves the module; a test that edits one of its files puts it back."""
from __future__ import annotations

import contextlib
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from kisym import ROOT, char, files, lef, liberty, spec, verilog

CORNERS = list(spec.corners())

# Bounded waits are counts of polls, POLL_S apart, never one long sleep or a time limit.
POLL_S = 0.05
POLLS_START = 1200        # for the workers to appear (extraction runs first)
POLLS_EXIT = 400          # for a stopped run to exit
# For a run's processes to be gone once the run has exited: they should be gone already (the run
# reaps its workers before it exits); the kernel's parent-death kill takes a moment. Far less
# than a worker's own life (the models alone take seconds to load), so a worker left running
# cannot slip through by finishing.
POLLS_GONE = 20


@pytest.fixture(scope="module")
def clone(tmp_path_factory) -> Path:
    """A second checkout: this one's kisym, spec, cells and views in another folder."""
    root = tmp_path_factory.mktemp("clone").resolve()
    for d in ("kisym", "cells", "views"):
        shutil.copytree(ROOT / d, root / d, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy2(ROOT / "spec.yaml", root / "spec.yaml")
    return root


def _snapshot(folder: Path) -> dict[str, bytes]:
    # every file, hidden ones too: a temporary left behind is a difference
    return {str(p.relative_to(folder)): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


@contextlib.contextmanager
def _edited(path: Path, pattern: str, repl: str):
    text = path.read_text()
    new, n = re.subn(pattern, repl, text, count=1, flags=re.M)
    assert n == 1, f"{path} no longer matches {pattern!r}"
    path.write_text(new)
    try:
        yield
    finally:
        path.write_text(text)


def _views_cmd(clone: Path, gds_dir: Path, run: Path) -> list[str]:
    return [sys.executable, "-m", "kisym", "views", "-o", str(clone / "views"), "--gds", str(gds_dir),
            "--run", str(run)]


def _procs_naming(folder: Path, but: int | None = None) -> list[tuple[int, str]]:
    """(pid, command line) of live processes whose command line names `folder`."""
    out = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit() or int(d.name) in (but, os.getpid()):
            continue
        try:
            cmd = (d / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
        except OSError:
            continue
        if str(folder) in cmd:
            out.append((int(d.name), cmd))
    return out


def _workers(run: Path) -> list[tuple[int, str]]:
    return [p for p in _procs_naming(run) if "job.pkl" in p[1]]


def _gone(run: Path, but: int | None = None) -> list[tuple[int, str]]:
    """What is still running of a run after at most POLLS_GONE polls."""
    for _ in range(POLLS_GONE):
        left = _procs_naming(run, but)
        if not left:
            return []
        time.sleep(POLL_S)
    return left


# ------------------------------------------------------------------ item 1: the invoking checkout

def test_worker_runs_the_invoking_checkout(clone, tmp_path):
    """The clone's run_corners (with no cells: the worker only starts, imports, reports) gets
    back a result made by the clone's kisym, whatever kisym pip installed last."""
    code = ("import sys; sys.path.insert(0, sys.argv[1])\n"
            "from kisym import char\n"
            "r = char.run_corners([sys.argv[2]], [], sys.argv[3])\n"
            "print(char.__file__); print(r[0].root)\n")
    p = subprocess.run([sys.executable, "-c", code, str(clone), CORNERS[0], str(tmp_path / "run")],
                       cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr
    parent_file, worker_root = p.stdout.split()
    assert Path(parent_file) == clone / "kisym" / "char.py"
    assert worker_root == str(clone), f"the worker ran {worker_root}'s kisym, not the clone's"


def test_worker_refuses_another_kisym(tmp_path):
    """Twin: a worker told to run a checkout that holds no kisym stops, naming it, and writes
    no result (whatever other kisym Python would find is not taken instead)."""
    empty = tmp_path / "not_a_checkout"
    empty.mkdir()
    result = tmp_path / "result.pkl"
    p = subprocess.run(char.worker_command(empty, tmp_path / "job.pkl", result), cwd=tmp_path,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode != 0
    assert f"invoking checkout {empty.resolve()}" in p.stderr, p.stderr
    assert not result.exists()


# ------------------------------------------------------------------ item 1: tables vs template

def _lib(index_1: list[float], index_2: list[float]) -> liberty.Library:
    lib = liberty.Library(name="t", corner="c", process=1.0, temperature=25.0, voltage=3.3,
                          slews=[0.05, 0.1], loads=[0.001, 0.08], delay_threshold=0.5,
                          slew_lower=0.1, slew_upper=0.9, default_max_transition=2.5)
    tab = liberty.Table(index_1, index_2, [[0.1, 0.2], [0.3, 0.4]])
    y = liberty.Pin("Y", "output", function="!A",
                    timing=[liberty.Timing("A", "negative_unate", tables={"cell_rise": tab})])
    lib.cells.append(liberty.Cell("INVX", 1.0, [("VPWR", "primary_power"), ("VGND", "primary_ground")],
                                  pins=[liberty.Pin("A", "input", capacitance=0.001), y]))
    return lib


@pytest.mark.parametrize("index_1,index_2,refused", [
    ([0.05, 0.1], [0.001, 0.0800001], "index_2"),      # the last load one printed digit off
    ([0.05, 0.100001], [0.001, 0.08], "index_1"),     # one printed digit off
    ([0.05, 0.1], [0.001, 0.05, 0.08], "index_2"),     # another table size
    ([0.05, 0.1], [0.001, 0.08 + 1e-12], None),        # twin: the same axes as the file prints them
], ids=["load_off", "slew_off", "size_off", "twin_equal"])
def test_liberty_refuses_table_off_its_template(tmp_path, index_1, index_2, refused):
    lib = _lib(index_1, index_2)
    path = tmp_path / "t.lib"
    path.write_text("old\n")
    if refused:
        with pytest.raises(ValueError, match=f"cell INVX pin Y timing from A cell_rise: {refused}"):
            liberty.dumps(lib)
        with pytest.raises(ValueError):
            liberty.write(lib, path)
        assert path.read_text() == "old\n"
    else:
        liberty.write(lib, path)
        got = liberty.read(path)
        tab = got["cells"]["INVX"]["pins"]["Y"]["timing"][0]["cell_rise"]
        tmpl = got["templates"][tab["template"]]
        assert (tab["index_1"], tab["index_2"]) == (tmpl["index_1"], tmpl["index_2"])


# ------------------------------------------------------------------ item 3: the write-all helper

@pytest.mark.parametrize("failure", [RuntimeError, KeyboardInterrupt])
def test_write_all_third_text_fails(tmp_path, failure):
    """A failure while the third of three texts is made: the first two files keep their bytes,
    the third does not appear, no temporary is left. Twin: with all three made, all are new."""
    a, b, c = tmp_path / "a.lib", tmp_path / "sub" / "b.v", tmp_path / "c.lef"
    a.write_text("old a\n")
    b.parent.mkdir()
    b.write_text("old b\n")

    def third():
        raise failure("the third text failed")

    with pytest.raises(failure, match="third text failed"):
        files.write_all({a: "new a\n", b: "new b\n", c: third})
    assert _snapshot(tmp_path) == {"a.lib": b"old a\n", "sub/b.v": b"old b\n"}
    files.write_all({a: "new a\n", b: "new b\n", c: lambda: "new c\n"})
    assert _snapshot(tmp_path) == {"a.lib": b"new a\n", "sub/b.v": b"new b\n", "c.lef": b"new c\n"}


def test_write_all_bad_input(tmp_path):
    with pytest.raises(ValueError, match="given twice"):
        files.write_all({tmp_path / "x": "1", str(tmp_path / "x"): "2"})
    with pytest.raises(TypeError, match=r"x: content is int"):
        files.write_all({tmp_path / "x": 3})
    assert _snapshot(tmp_path) == {}


@pytest.mark.parametrize("writer", ["liberty", "verilog", "lef"])
def test_writers_keep_old_file_on_failure(tmp_path, monkeypatch, writer):
    """Each view writer goes through kisym.files: a text that cannot be written (here one that
    is not encodable) leaves the old file whole; a plain open-and-write truncates it first."""
    path = tmp_path / f"view.{writer}"
    path.write_text("old view\n")
    bad = "library (x) { comment : \"\udc80\"; }\n"
    with pytest.raises(UnicodeEncodeError):
        if writer == "liberty":
            lib = _lib([0.05, 0.1], [0.001, 0.08])
            lib.comment = "\udc80"
            liberty.write(lib, path)
        elif writer == "verilog":
            monkeypatch.setattr(verilog, "dumps", lambda libs: bad)
            verilog.write({}, path)
        else:
            monkeypatch.setattr(lef, "text", lambda names=None: bad)
            lef.write(path)
    assert _snapshot(tmp_path) == {path.name: b"old view\n"}


# ------------------------------------------------------------------ item 3: run_corners stops its workers

_STOP_SCRIPT = """\
import os, signal, sys, threading, time
from pathlib import Path
sys.path.insert(0, sys.argv[1])
from kisym import char, spec
run, exc = Path(sys.argv[2]), {"KeyboardInterrupt": KeyboardInterrupt, "SystemExit": SystemExit,
                               "RuntimeError": RuntimeError}[sys.argv[3]]
corners = list(spec.corners())
jobs, _ = char.netlists_for(["INV010"], None, run)

def fail(signum, frame):
    raise exc("injected")

def fire():
    # once every running worker's bench has written its deck (ngspice loading), bounded polls
    decks = [run / c / "deck0" / f"char_{c}.sp" for c in corners[:char.PARALLEL]]
    for _ in range(1200):
        if all(d.is_file() for d in decks):
            os.kill(os.getpid(), signal.SIGINT if exc is KeyboardInterrupt else signal.SIGUSR1)
            return
        time.sleep(0.05)

signal.signal(signal.SIGUSR1, fail)
threading.Thread(target=fire, daemon=True).start()
try:
    char.run_corners(corners, jobs, run)
    print("finished")
except exc:
    left = []
    for d in Path("/proc").iterdir():
        try:
            if d.name.isdigit() and int(d.name) != os.getpid() and \\
                    str(run) in (d / "cmdline").read_bytes().decode(errors="replace"):
                left.append(d.name)
        except OSError:
            pass
    print("raised, workers left:", len(left))
"""


@pytest.mark.parametrize("exc", ["KeyboardInterrupt", "SystemExit", "RuntimeError"])
def test_run_corners_stops_workers_when_interrupted(clone, tmp_path, exc):
    """An exception in the parent while the workers load the models: by the time run_corners
    has passed it on, every worker is gone, although the parent lives on (so no parent-death
    signal did the work)."""
    run = tmp_path / "run"
    p = subprocess.run([sys.executable, "-c", _STOP_SCRIPT, str(clone), str(run), exc], cwd=tmp_path,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.stdout.strip() == "raised, workers left: 0", p.stdout + p.stderr
    assert not [f for f in run.rglob("*result.pkl*")]


# ------------------------------------------------------------------ item 3: `kisym views` runs

def test_failing_worker_leaves_views(clone, gds_dir, tmp_path):
    """One corner's worker fails (its process corner is not in the kit's model library): the
    run stops with a message naming the corner, every view is byte-identical, no worker is
    left running."""
    before = _snapshot(clone / "views")
    run = tmp_path / "run"
    bad = list(spec.corners())[-1]              # the spec's last corner, whichever it is
    with _edited(clone / "spec.yaml", rf"^(\s*{bad}: \{{process: )\w+,", r"\1kisym_nosuch,"):
        p = subprocess.run(_views_cmd(clone, gds_dir, run), cwd=clone, capture_output=True,
                           text=True, stdin=subprocess.DEVNULL)
    assert p.returncode != 0
    assert f"corner {bad} failed" in p.stderr and "kisym_nosuch" in p.stderr, p.stderr
    assert _snapshot(clone / "views") == before
    assert _gone(run) == []


@pytest.mark.parametrize("sig", [signal.SIGINT, signal.SIGTERM], ids=["SIGINT", "SIGTERM"])
def test_interrupt_leaves_views_and_stops_workers(clone, gds_dir, tmp_path, sig):
    """A signal to `kisym views` while its workers simulate: it exits non-zero, every view is
    byte-identical, no process of the run is left, no result file is half written."""
    before = _snapshot(clone / "views")
    run = tmp_path / "run"
    # the first wave: char.PARALLEL corners' workers run at once (on whichever deck comes
    # first), the others wait their turn
    first = CORNERS[:char.PARALLEL]

    def started() -> bool:
        # every running worker's process is up and its bench has written its deck: ngspice
        # is loading
        return len(_workers(run)) == len(first) and \
            all(any(run.glob(f"{c}/deck*/char_{c}.sp")) for c in first)

    p = subprocess.Popen(_views_cmd(clone, gds_dir, run), cwd=clone, stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True, stdin=subprocess.DEVNULL)
    try:
        for _ in range(POLLS_START):
            if started() or p.poll() is not None:
                break
            time.sleep(POLL_S)
        assert started(), f"workers did not start (exit {p.poll()}): {_workers(run)}"
        p.send_signal(sig)
        for _ in range(POLLS_EXIT):
            if p.poll() is not None:
                break
            time.sleep(POLL_S)
        assert p.poll() is not None, "kisym views still runs after the signal"
    finally:
        if p.poll() is None:
            p.kill()
        _, err = p.communicate()
    assert p.returncode != 0, err
    assert _gone(run, but=p.pid) == []
    assert _snapshot(clone / "views") == before
    assert not [f for f in run.rglob("*result.pkl*") if f.name != "result.pkl"]


def test_bad_description_writes_no_view(clone, gds_dir, tmp_path):
    """A description that reads but does not build (a shape outside the cell): the run stops
    naming its file and line before anything is written; Liberty and Verilog included."""
    before = _snapshot(clone / "views")
    with _edited(clone / "cells" / "INV.sym", r"^LI \S+?,(\S+) \S+?,(\S+)$", r"LI 99.00,\1 99.00,\2"):
        p = subprocess.run(_views_cmd(clone, gds_dir, tmp_path / "run"), cwd=clone,
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode != 0
    assert re.search(r"INV\.sym:\d+: ", p.stderr), p.stderr
    assert _snapshot(clone / "views") == before

"""A scratch copy of the project (code, spec, cells, views) and a way to run its command line,
for the tests that must damage inputs without touching the checkout."""
from __future__ import annotations

import os
import signal
import shutil
import subprocess
import sys
from pathlib import Path

from kisym import ROOT

PARTS = ("kisym", "cells", "views", "drc", "flow", "spec.yaml")


def copy(dst: Path) -> Path:
    dst.mkdir(parents=True, exist_ok=True)
    for p in PARTS:
        src = ROOT / p
        if src.is_dir():
            shutil.copytree(src, dst / p, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(src, dst / p)
    return dst


def env(proj: Path) -> dict:
    # the copy's code first on the path, so `python -m kisym` runs the copy, not the checkout
    return dict(os.environ, PYTHONPATH=str(proj), TMPDIR="/tmp")


def run(proj: Path, *args, **kw) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "kisym", *map(str, args)], cwd=proj,
                          capture_output=True, text=True, env=env(proj), **kw)


def interruptible() -> None:
    """In the child before exec: SIGINT as a terminal gives it.  A shell that starts a job in
    the background (CI run with `&`) passes SIGINT on ignored, and Python then never turns it
    into KeyboardInterrupt: a test of the user's Ctrl-C would see nothing happen."""
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def popen(proj: Path, *args) -> subprocess.Popen:
    return subprocess.Popen([sys.executable, "-m", "kisym", *map(str, args)], cwd=proj,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            env=env(proj), preexec_fn=interruptible)


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


# Deliberate test bugs: each is a patch in tests/cases/faults/ that a test applies to a scratch
# copy of the project (never a switch in the product).  Its first lines say that it is a
# deliberate test bug; `git apply` reads only from the first `diff --git` line on.
FAULTS = Path(__file__).resolve().parent / "cases" / "faults"
FAULT_HEADER = "deliberate test bug"


def planted(name: str, dst: Path) -> Path:
    """A scratch copy of the project with the fault patch ``name`` (tests/cases/faults/<name>.patch)
    applied; the patch must say in its first lines that it is a deliberate test bug and must
    apply whole."""
    patch = FAULTS / f"{name}.patch"
    head = patch.read_text().split("diff --git", 1)[0]
    assert FAULT_HEADER in head.lower(), f"{patch}: its first lines must say it is a {FAULT_HEADER}"
    proj = copy(dst)
    r = subprocess.run(["git", "apply", "--whitespace=nowarn", str(patch)], cwd=proj,
                       capture_output=True, text=True)
    assert r.returncode == 0, f"{patch} does not apply: {r.stderr}"
    return proj

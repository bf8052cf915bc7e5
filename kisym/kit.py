"""Where the process kit is, and a clear `nokit` when it is not the one kisym knows."""
from __future__ import annotations

import os
from pathlib import Path

from kisym import ROOT


class NoKit(RuntimeError):
    """The kit under $PDK_ROOT is missing or is not sky130A as kisym expects."""

    def __init__(self, why: str):
        super().__init__(f"nokit: {why}")
        self.why = why


# Files every sign-off step reads; a kit lacking any of them is not one kisym can use.
REQUIRED = (
    "libs.tech/magic/sky130A.magicrc",
    "libs.tech/magic/sky130A.tech",
    "libs.tech/netgen/sky130A_setup.tcl",
    "libs.tech/klayout/drc/sky130A_mr.drc",
    "libs.tech/combined/sky130.lib.spice",
    "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
)


def root() -> Path:
    """$PDK_ROOT/sky130A, checked; raises NoKit otherwise."""
    pr = os.environ.get("PDK_ROOT")
    if not pr:
        raise NoKit("PDK_ROOT is not set")
    kit = Path(pr) / "sky130A"
    if not kit.is_dir():
        raise NoKit(f"{kit} does not exist (PDK_ROOT={pr} is not a sky130A kit)")
    missing = [r for r in REQUIRED if not (kit / r).is_file()]
    if missing:
        raise NoKit(f"{kit} lacks {', '.join(missing)}")
    return kit


def path(rel: str) -> Path:
    return root() / rel


HVL_GDS = "libs.ref/sky130_fd_sc_hvl/gds"
SHARED_HVL_GDS = "shared/kit/sky130_fd_sc_hvl/gds"


def _git(*args: str) -> str | None:
    """What git prints (stripped) for ``git -C ROOT args``; None when ROOT is not in a git
    checkout (a copy of the project).  Raises NoKit naming the command and what git said when
    git cannot run or fails otherwise: a place that could not be looked at is never read as
    a place that is not there."""
    import subprocess
    cmd = ["git", "-C", str(ROOT), *args]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.SubprocessError) as e:
        raise NoKit(f"`{' '.join(cmd)}` could not run ({e})") from e
    if p.returncode != 0:
        if "not a git repository" in p.stderr:
            return None
        raise NoKit(f"`{' '.join(cmd)}` failed (exit {p.returncode}): {p.stderr.strip()}")
    return p.stdout.strip()


def _git_answer(*args: str) -> str | None:
    """``_git``, and an answer that must not be empty: git exits 0 only after printing it."""
    out = _git(*args)
    if out == "":
        raise NoKit(f"`git -C {ROOT} {' '.join(args)}` exited 0 and printed nothing")
    return out


def _origin() -> Path | None:
    """The repository this checkout was cloned from, when it is a folder on this machine
    (None: not a git checkout, no remote `origin`, or a remote elsewhere)."""
    try:
        url = _git_answer("remote", "get-url", "origin")
    except NoKit as e:
        if "No such remote" in str(e):
            return None
        raise
    if url is None or (("://" in url or ":" in url.split("/")[0]) and
                       not url.startswith("file://")):
        return None
    p = Path(url[len("file://"):] if url.startswith("file://") else url)
    p = p if p.is_absolute() else ROOT / p           # git keeps a relative URL as given
    return p.resolve() if p.is_dir() else None


def _main_checkout() -> Path | None:
    """For a git worktree, the checkout that holds its repository (the worktree itself may
    live elsewhere); None for a checkout that holds its own repository or a copy without git."""
    common = _git_answer("rev-parse", "--path-format=absolute", "--git-common-dir")
    if common is None:
        return None
    if not Path(common).is_dir():
        raise NoKit(f"git gives {common!r} as the repository of {ROOT}: not a folder")
    p = Path(common).resolve().parent
    return p if p != ROOT.resolve() else None


def _hvl_places():
    """hvl_candidates one at a time: git is asked only when the places before it lack the
    cells."""
    pr = os.environ.get("PDK_ROOT")
    if pr:
        yield Path(pr) / "sky130A" / HVL_GDS
    yield ROOT.parent / SHARED_HVL_GDS
    m = _main_checkout()
    if m is not None:
        yield m.parent / SHARED_HVL_GDS
    o = _origin()
    if o is not None:
        yield o.parent / SHARED_HVL_GDS


def hvl_candidates() -> list[Path]:
    """Where the kit's 5 V (hvl) cells are looked for, in order: a full kit install under
    $PDK_ROOT; the workplace's shared/ beside the project; for a git worktree, beside the
    checkout that holds its repository; and, for a clone, beside the repository it was cloned
    from.  Raises NoKit when git cannot say where the last two are."""
    return list(_hvl_places())


def hvl_gds_dir() -> Path:
    """The kit's 5 V cells (GDS), for the XOR check and the side-by-side bench only."""
    looked: list[Path] = []
    try:
        for cand in _hvl_places():
            looked.append(cand)
            if cand.is_dir() and any(cand.glob("*.gds")):
                return cand
    except NoKit as e:
        raise NoKit("the kit's hvl cells (sky130_fd_sc_hvl GDS) are in none of: "
                    + ", ".join(str(p) for p in looked) + f"; and the places git names could "
                    f"not be looked at: {e.why}") from e
    raise NoKit("the kit's hvl cells (sky130_fd_sc_hvl GDS) are in none of: "
                + ", ".join(str(p) for p in looked))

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


def _origin() -> Path | None:
    """The repository this checkout was cloned from, when it is a folder on this machine."""
    import subprocess
    try:
        url = subprocess.run(["git", "-C", str(ROOT), "remote", "get-url", "origin"],
                             capture_output=True, text=True, timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return None
    p = Path(url[len("file://"):] if url.startswith("file://") else url)
    return p.resolve() if url and p.is_dir() else None


def _main_checkout() -> Path | None:
    """For a git worktree, the checkout that holds its repository (the worktree itself may
    live elsewhere)."""
    import subprocess
    try:
        common = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--path-format=absolute",
                                 "--git-common-dir"],
                                capture_output=True, text=True, timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return None
    p = Path(common).parent if common else None
    return p.resolve() if p is not None and p.is_dir() and p.resolve() != ROOT.resolve() else None


def hvl_candidates() -> list[Path]:
    """Where the kit's 5 V (hvl) cells are looked for, in order: a full kit install under
    $PDK_ROOT; the workplace's shared/ beside the project; for a git worktree, beside the
    checkout that holds its repository; and, for a clone, beside the repository it was cloned
    from."""
    out = []
    pr = os.environ.get("PDK_ROOT")
    if pr:
        out.append(Path(pr) / "sky130A" / HVL_GDS)
    out.append(ROOT.parent / SHARED_HVL_GDS)
    m = _main_checkout()
    if m is not None:
        out.append(m.parent / SHARED_HVL_GDS)
    o = _origin()
    if o is not None:
        out.append(o.parent / SHARED_HVL_GDS)
    return out


def hvl_gds_dir() -> Path:
    """The kit's 5 V cells (GDS), for the XOR check and the side-by-side bench only."""
    looked = hvl_candidates()
    for cand in looked:
        if cand.is_dir() and any(cand.glob("*.gds")):
            return cand
    raise NoKit("the kit's hvl cells (sky130_fd_sc_hvl GDS) are in none of: "
                + ", ".join(str(p) for p in looked))

"""Sign-off wrappers: each runs one tool and returns counts and report paths, never a verdict.

A result whose tool did not run (no kit, missing cell, tool error) says so in ``ran``/``why``
and carries counts that cannot pass a limit (None), so a caller comparing against a limit fails
instead of reading a silent zero.
"""
from __future__ import annotations

import os
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class DrcResult:
    tool: str
    count: int | None                      # error boxes; None when the check did not run
    by_rule: dict[str, int]                # rule name (as the deck words it) -> boxes
    report: Path
    ran: bool
    why: str = ""                          # why it did not run ("nokit: ...", "cell X not in GDS")
    boxes: list[tuple[str, float, float, float, float]] = field(default_factory=list)  # um
    seconds: float = 0.0


@dataclass
class LvsResult:
    match: bool
    device_delta: int | None               # sum over device classes of |layout - schematic|
    net_delta: int | None                  # |layout nets - schematic nets|
    property_errors: int | None            # devices whose W/L/... differ
    pin_errors: int | None
    report: Path
    verdict_text: str                      # the report's "Final result" paragraph
    ran: bool = True
    why: str = ""
    devices: tuple[int, int] | None = None  # (layout, schematic) device counts of the top cell
    nets: tuple[int, int] | None = None
    seconds: float = 0.0
    # netlists and views whose ports differ from the cell's stated order (netgen.cell_lvs); None
    # where no order is stated (a block, a test structure): netgen binds top ports by name
    port_errors: int | None = None

    @property
    def mismatches(self) -> int | None:
        """One figure to compare with limits.lvs_mismatches: every counted difference, and at
        least 1 when the verdict is not a clean unique match."""
        if not self.ran or None in (self.device_delta, self.net_delta, self.property_errors,
                                    self.pin_errors):
            return None
        n = (self.device_delta + self.net_delta + self.property_errors + self.pin_errors
             + (self.port_errors or 0))
        return n if self.match else max(n, 1)


@dataclass
class ExtractResult:
    """A Magic extraction.  Path-like (``os.fspath`` gives the netlist) so it can stand where a
    netlist path is expected."""
    netlist: Path
    mode: str                              # 'lvs', 'c' or 'rc'
    ports: list[str]                       # order of the extracted .subckt line
    devices: int                           # X instances of the top subckt
    ran: bool
    why: str = ""
    log: Path | None = None
    seconds: float = 0.0

    def __fspath__(self) -> str:
        return str(self.netlist)


def run_tool(cmd: list[str], cwd: Path, log: Path) -> tuple[int, float]:
    """Run a batch tool with no stdin (Magic falls back to reading commands from stdin when a
    script stops early), output to ``log``; returns (exit code, seconds)."""
    env = dict(os.environ, TMPDIR="/tmp", OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdin=subprocess.DEVNULL, stdout=f,
                           stderr=subprocess.STDOUT, env=env)
    return p.returncode, time.monotonic() - t0


def tcl_quote(s: str | Path) -> str:
    """A Tcl word for a path or name (braces keep spaces and $ literal)."""
    s = str(s)
    if any(c in s for c in "{}\\"):
        raise ValueError(f"unsupported character in Tcl word: {s!r}")
    return "{" + s + "}"

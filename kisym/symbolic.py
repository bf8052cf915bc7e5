"""Reader of the symbolic cell descriptions (cells/*.sym) and of the width map (cells/widths.map).

A description reads like the paper's Fig. 2(b): one object a line, coordinates on the cell grid
(x in contact-column units, y in met1-track units), y given either as a number or as a MOSGRID
label (P_TOP, P_MIDDLE, P_BOTTOM, N_TOP, ...).  Pin coordinates may carry the suffixes R/L/C
(x) and U/D/C (y).  Nothing here knows a micron: that is the translator's job (kisym.cells).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from kisym import ROOT

CELLS_DIR = ROOT / "cells"


class SymbolicError(ValueError):
    """A malformed description; the message names the file and line."""

    def __init__(self, path, line: int, msg: str):
        super().__init__(f"{path}:{line}: {msg}")
        self.path, self.line = str(path), line


@dataclass(frozen=True)
class Coord:
    """A grid coordinate: a number or a MOSGRID label, with an optional track suffix."""
    value: float | None
    label: str | None = None
    suffix: str | None = None

    def __str__(self):
        return (self.label or f"{self.value:.3f}") + (self.suffix or "")


@dataclass(frozen=True)
class Obj:
    kind: str
    args: tuple            # Coord pairs and words, in the order the kind's syntax gives
    line: int


@dataclass
class Description:
    name: str
    path: Path
    objects: list[Obj] = field(default_factory=list)

    def of(self, kind: str) -> list[Obj]:
        return [o for o in self.objects if o.kind == kind]


# kind -> argument pattern: P = point (x,y), W = word, N = number
SYNTAX: dict[str, str] = {
    "BOUNDARY": "PP",
    "MOSGRID": "WNWW",      # region name, anchor y, TOP|BOTTOM, width key
    "RAIL": "WN",           # net, y
    "NWELL": "PP", "PSELECT": "PP", "NSELECT": "PP", "HVNTM": "PP",
    "PMOS": "P", "NMOS": "P",   # gate at x, in the region its y label names
    "POLY": "PP",
    "PDCONT": "PP", "NDCONT": "PP",
    "PTAP": "PP", "NTAP": "PP",
    "LI": "PP", "M1W": "PP",
    "PCONT": "P", "MCON": "P",
    "PIN": "WPP",
}

_NUM = re.compile(r"^-?\d+(\.\d+)?$")
_XCOORD = re.compile(r"^(-?\d+(?:\.\d+)?)([RLC]?)$")
_YCOORD = re.compile(r"^(-?\d+(?:\.\d+)?)([UDC]?)$")
_LABEL = re.compile(r"^([A-Z][A-Z0-9]*)_(TOP|MIDDLE|BOTTOM)$")


def _coord(tok: str, axis: str, allow_suffix: bool, path, line) -> Coord:
    m = _LABEL.match(tok)
    if m and axis == "y":
        return Coord(None, tok)
    m = (_XCOORD if axis == "x" else _YCOORD).match(tok)
    if not m:
        raise SymbolicError(path, line, f"bad {axis} coordinate {tok!r}")
    if m.group(2) and not allow_suffix:
        raise SymbolicError(path, line, f"track suffix on {tok!r} is allowed on PIN only")
    return Coord(float(m.group(1)), None, m.group(2) or None)


def parse_text(text: str, path: str | Path = "<text>") -> Description:
    desc = None
    ended = False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        toks = line.split()
        kind = toks[0]
        if kind == "@BEGIN":
            if desc is not None or len(toks) != 2:
                raise SymbolicError(path, n, "@BEGIN needs one name and comes once")
            desc = Description(toks[1], Path(path))
            continue
        if desc is None:
            raise SymbolicError(path, n, f"{kind} before @BEGIN")
        if ended:
            raise SymbolicError(path, n, f"{kind} after @END")
        if kind == "@END":
            ended = True
            continue
        if kind not in SYNTAX:
            raise SymbolicError(path, n, f"unknown object {kind!r}")
        pat = SYNTAX[kind]
        if len(toks) - 1 != len(pat):
            raise SymbolicError(path, n, f"{kind} takes {len(pat)} fields, got {len(toks) - 1}")
        args = []
        for p, tok in zip(pat, toks[1:]):
            if p == "W":
                if not re.match(r"^[A-Za-z][A-Za-z0-9_]*$", tok):
                    raise SymbolicError(path, n, f"bad name {tok!r}")
                args.append(tok)
            elif p == "N":
                if not _NUM.match(tok):
                    raise SymbolicError(path, n, f"bad number {tok!r}")
                args.append(float(tok))
            else:
                parts = tok.split(",")
                if len(parts) != 2:
                    raise SymbolicError(path, n, f"bad coordinate {tok!r} (want x,y)")
                args.append((_coord(parts[0], "x", kind == "PIN", path, n),
                             _coord(parts[1], "y", kind == "PIN", path, n)))
        desc.objects.append(Obj(kind, tuple(args), n))
    if desc is None:
        raise SymbolicError(path, 1, "no @BEGIN")
    if not ended:
        raise SymbolicError(path, len(text.splitlines()) or 1, "missing @END")
    if len(desc.of("BOUNDARY")) != 1:
        raise SymbolicError(path, 1, "exactly one BOUNDARY required")
    return desc


def parse(path: str | Path) -> Description:
    path = Path(path)
    return parse_text(path.read_text(), path)


@dataclass(frozen=True)
class MapEntry:
    cell: str
    description: str
    widths: dict
    line: int


def read_map(path: str | Path = CELLS_DIR / "widths.map") -> dict[str, MapEntry]:
    """Cell name -> description and MOSGRID widths, in file order."""
    out: dict[str, MapEntry] = {}
    path = Path(path)
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        toks = line.split()
        if len(toks) < 2:
            raise SymbolicError(path, n, "want: CELL DESCRIPTION [KEY=W ...]")
        widths = {}
        for t in toks[2:]:
            k, _, v = t.partition("=")
            if not _NUM.match(v or "x"):
                raise SymbolicError(path, n, f"bad width {t!r}")
            widths[k] = float(v)
        if toks[0] in out:
            raise SymbolicError(path, n, f"cell {toks[0]} mapped twice")
        out[toks[0]] = MapEntry(toks[0], toks[1], widths, n)
    return out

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
from kisym.logic import (ASYNC_TYPES, CHECKS, EDGE_TYPES, PG_TYPES, SENSES, TIMING_TYPES, Logic, Seq,
                         async_sense, derived_sense, function_vars, parse_function)
from kisym.rules import RULES

CELLS_DIR = ROOT / "cells"
MIN_WIDTH = ("difftap.2", RULES["difftap.2"])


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


# kind -> argument pattern: P = point (x,y), W = word, N = number; a trailing "+" repeats the
# last field (a wire with jogs), a trailing "?" makes the last field optional
SYNTAX: dict[str, str] = {
    "BOUNDARY": "PP",
    "MOSGRID": "WNWW",      # region name, anchor y, TOP|BOTTOM, width key
    "RAIL": "WN",           # net, y
    "NWELL": "PP", "PSELECT": "PP", "NSELECT": "PP", "HVNTM": "PP",
    "PMOS": "P", "NMOS": "P",   # gate at x, in the region its y label names
    # finger group: name, first source/drain row (a contact column), finger count key of the
    # map, optional ODD|EVEN; its rows and gates are the x labels NAME_S, NAME_D, NAME_G (every
    # row or gate of that kind) and NAME_S0/SN, NAME_D0/DN, NAME_G0/GN (the first/last one)
    "FINGERS": "WNWW?",
    "POLY": "PP+",
    "PDCONT": "PP", "NDCONT": "PP",
    "PTAP": "PP", "NTAP": "PP",
    "LI": "PP+", "M1W": "PP+", "M2W": "PP+",
    "PCONT": "P", "MCON": "P", "VIA": "P",
    "PIN": "WPP",
    # logic, stated once beside the layout: signal pins, output functions, timing senses
    "INPUT": "W",
    "OUTPUT": "W=F",        # pin = Liberty function (the rest of the line)
    "ARC": "WWW",           # related input, output, timing sense
    "FOOTPRINT": "W",
    "CLOCKCELL": "",        # the cell is a clock buffer (CTS may use it; Liberty says so)
    # flops: the clock pin and its active edge; the stored state and its next_state; the
    # asynchronous clear/preset; the constraint checks and the pulse widths
    "CLOCK": "WW",          # pin, rising | falling (the pin is an input: no INPUT line)
    "STATE": "W=F",         # state = next_state function over the inputs and the state
    "CLEAR": "F",           # Liberty function under which the state is 0 (e.g. !RN)
    "PRESET": "F",
    "SETUPHOLD": "WW",      # data pin, clock pin
    "RECREM": "WW",         # asynchronous pin, clock pin
    "PULSE": "WWW?",        # pin, HIGH and/or LOW: min_pulse_width_high/_low
}
WIRES = ("POLY", "LI", "M1W", "M2W")
LOGIC = ("INPUT", "OUTPUT", "ARC", "FOOTPRINT", "CLOCKCELL", "CLOCK", "STATE", "CLEAR", "PRESET",
         "SETUPHOLD", "RECREM", "PULSE")

_NUM = re.compile(r"^-?\d+(\.\d+)?$")
_XCOORD = re.compile(r"^(-?\d+(?:\.\d+)?)([RLC]?)$")
_YCOORD = re.compile(r"^(-?\d+(?:\.\d+)?)([UDC]?)$")
_LABEL = re.compile(r"^([A-Z][A-Z0-9]*)_(TOP|MIDDLE|BOTTOM)$")
FINGER_ROWS = ("S", "D", "G", "S0", "SN", "D0", "DN", "G0", "GN")
_XLABEL = re.compile(r"^([A-Z][A-Z0-9]*)_(" + "|".join(FINGER_ROWS) + r")([RLC]?)$")
REPLICATING = ("S", "D", "G")


def _coord(tok: str, axis: str, allow_suffix: bool, path, line) -> Coord:
    m = _LABEL.match(tok)
    if m and axis == "y":
        return Coord(None, tok)
    m = _XLABEL.match(tok)
    if m and axis == "x":
        if m.group(3) and not allow_suffix:
            raise SymbolicError(path, line, f"track suffix on {tok!r} is allowed on PIN only")
        return Coord(None, f"{m.group(1)}_{m.group(2)}", m.group(3) or None)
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
        if pat == "F":
            # the whole rest of the line is a function
            if len(toks) < 2:
                raise SymbolicError(path, n, f"{kind} wants: {kind} FUNCTION")
            toks = [kind, " ".join(toks[1:])]
        elif pat.endswith("F"):
            # the function is free text: everything after the '=' field
            head = len(pat) - 1
            if len(toks) < head + 2 or toks[head] != "=":
                raise SymbolicError(path, n, f"{kind} wants: {kind} PIN = FUNCTION")
            toks = toks[:head + 1] + [" ".join(toks[head + 1:])]
        if pat.endswith("+"):
            if len(toks) - 1 < len(pat) - 1:
                raise SymbolicError(path, n, f"{kind} takes at least {len(pat) - 1} points, got "
                                    f"{len(toks) - 1}")
            pat = pat[:-1] + pat[-2] * (len(toks) - len(pat))
        elif pat.endswith("?"):
            # "WNWW?": the last W may be left out
            pat = pat[:-2] if len(toks) - 1 == len(pat) - 2 else pat[:-1]
        if len(toks) - 1 != len(pat):
            raise SymbolicError(path, n, f"{kind} takes {len(pat)} fields, got {len(toks) - 1}")
        args = []
        for p, tok in zip(pat, toks[1:]):
            if p == "=":
                continue
            if p == "F":
                args.append(tok)
            elif p == "W":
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
        if kind in WIRES:
            for (x1, y1), (x2, y2) in zip(args, args[1:]):
                if x1 != x2 and y1 != y2:
                    raise SymbolicError(path, n, f"{kind} from {x1},{y1} to {x2},{y2} is diagonal: "
                                        "a wire runs horizontally or vertically (add a jog point)")
        if kind == "FINGERS":
            if args[1] != int(args[1]):
                raise SymbolicError(path, n, "a finger group starts on a contact column (a whole x)")
            if len(args) == 4 and args[3] not in ("ODD", "EVEN"):
                raise SymbolicError(path, n, f"finger parity is ODD or EVEN, not {args[3]}")
            if any(o.args[0] == args[0] for o in desc.of("FINGERS")):
                raise SymbolicError(path, n, f"finger group {args[0]} is stated twice")
        labels = [c.label for a in args if isinstance(a, tuple) for c in a[:1] if c.label]
        reps = {lb for lb in labels if lb.rsplit("_", 1)[1] in REPLICATING}
        if reps and (len(reps) > 1 or len(labels) != sum(isinstance(a, tuple) for a in args)):
            raise SymbolicError(path, n, f"{kind}: a row label ({', '.join(sorted(reps))}) repeats "
                                "the object on every row, so all its points take that one label")
        if kind == "PIN" and any(o.args[0] == args[0] for o in desc.of("PIN")):
            first = next(o.line for o in desc.of("PIN") if o.args[0] == args[0])
            raise SymbolicError(path, n, f"pin {args[0]} is already placed at line {first}")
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
    path: Path = CELLS_DIR / "widths.map"


def read_map(path: str | Path | None = None) -> dict[str, MapEntry]:
    """Cell name -> description and MOSGRID widths, in file order."""
    out: dict[str, MapEntry] = {}
    path = Path(path) if path else CELLS_DIR / "widths.map"
    if not path.is_file():
        raise SymbolicError(path, 0, "the width map is missing")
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
            if not re.match(r"^[A-Za-z][A-Za-z0-9_]*$", k) or not _NUM.match(v or "x"):
                raise SymbolicError(path, n, f"bad width {t!r} (want KEY=MICRONS, e.g. WP=1.50)")
            if k in widths:
                raise SymbolicError(path, n, f"width {k} given twice")
            w = float(v)
            if w <= 0:
                raise SymbolicError(path, n, f"{t}: a width or finger count is positive")
            widths[k] = w
        if toks[0] in out:
            raise SymbolicError(path, n, f"cell {toks[0]} mapped twice")
        if not re.match(r"^[A-Za-z][A-Za-z0-9_]*$", toks[0]):
            raise SymbolicError(path, n, f"bad cell name {toks[0]!r}")
        out[toks[0]] = MapEntry(toks[0], toks[1], widths, n, path)
    return out


def logic(desc: Description, cell: str) -> Logic:
    """The logic the description states (INPUT, OUTPUT, ARC, FOOTPRINT lines; for a flop also
    CLOCK, STATE, CLEAR/PRESET, SETUPHOLD, RECREM, PULSE), checked against its own PIN objects
    and devices; errors name the file and line."""
    err = lambda line, msg: SymbolicError(desc.path, line, msg)          # noqa: E731
    devices = desc.of("PMOS") + desc.of("NMOS")
    ins, outs, clk = desc.of("INPUT"), desc.of("OUTPUT"), desc.of("CLOCK")
    names: dict[str, int] = {}
    for o in clk + ins + outs:
        nm = o.args[0]
        if nm in names:
            raise err(o.line, f"pin {nm} is already stated at line {names[nm]}")
        if nm in PG_TYPES:
            raise err(o.line, f"{nm} is a supply pin, not a signal pin")
        names[nm] = o.line
    if devices and not outs:
        raise err(devices[0].line, f"{desc.name} draws transistors but states no logic: add its "
                  "INPUT, OUTPUT = FUNCTION and ARC lines")
    if outs and not devices:
        raise err(outs[0].line, f"{desc.name} states logic but draws no transistor")
    inputs = tuple(o.args[0] for o in sorted(clk + ins, key=lambda o: o.line))
    seq, clock, edge = _seq(desc, inputs, err)
    if seq is not None:
        clock, edge = clk[0].args
    known = set(inputs) | ({seq.state} if seq else set())
    outputs = []
    for o in outs:
        try:
            tree = parse_function(o.args[1])
        except ValueError as e:
            raise err(o.line, str(e)) from None
        unknown = function_vars(tree) - known
        if unknown:
            raise err(o.line, f"function of {o.args[0]} uses {', '.join(sorted(unknown))}, which "
                      "is no INPUT" + (f" nor the state {seq.state}" if seq else ""))
        outputs.append((o.args[0], o.args[1]))
    kind = "seq" if seq else ("comb" if outs else "physical")
    lg = Logic(cell, kind, inputs, tuple(outputs))
    senses, timing, seen = [], [], {}
    stored = {o: seq is not None and seq.state in function_vars(parse_function(f))
              for o, f in outputs}
    for o in desc.of("ARC"):
        rel, out, sense = o.args
        if rel not in inputs:
            raise err(o.line, f"ARC from {rel}, which is no INPUT")
        if out not in dict(outputs):
            raise err(o.line, f"ARC to {out}, which is no OUTPUT")
        if (rel, out) in seen:
            raise err(o.line, f"ARC {rel} {out} is already stated at line {seen[rel, out]}")
        seen[rel, out] = o.line
        if sense in TIMING_TYPES:
            if not stored[out]:
                raise err(o.line, f"ARC {rel} {out} {sense}: {out} is no function of a stored state")
            if sense in EDGE_TYPES:
                want = f"{edge}_edge"
                if rel != clock or sense != want:
                    raise err(o.line, f"ARC {rel} {out} {sense}: the clock is {clock}, its edge "
                              f"{want}")
                timing.append((rel, out, sense, "non_unate"))
            else:
                fn = getattr(seq, sense)
                if not fn or rel not in function_vars(parse_function(fn)):
                    raise err(o.line, f"ARC {rel} {out} {sense}: no {sense.upper()} function of {rel}")
                timing.append((rel, out, sense, async_sense(sense, fn, rel)))
            continue
        if sense not in SENSES:
            raise err(o.line, f"timing sense {sense} is not one of {', '.join(SENSES + TIMING_TYPES)}")
        if stored[out]:
            raise err(o.line, f"ARC {rel} {out} {sense}: {out} holds a state; its arcs are "
                      f"{', '.join(TIMING_TYPES)}")
        want = derived_sense(lg, rel, out)
        if want != sense:
            raise err(o.line, f"ARC {rel} {out} states {sense}, but the function of {out} "
                      + (f"makes it {want}" if want else f"does not depend on {rel}"))
        senses.append((rel, out, sense))
    for o in outs:
        if stored[o.args[0]]:
            if (clock, o.args[0]) not in seen:
                raise err(o.line, f"{o.args[0]} holds the state but no ARC {clock} {o.args[0]} "
                          f"{edge}_edge is stated")
            for fkind in ASYNC_TYPES:
                fn = getattr(seq, fkind)
                for rel in sorted(function_vars(parse_function(fn)) if fn else ()):
                    if (rel, o.args[0]) not in seen:
                        raise err(o.line, f"{o.args[0]} is {fkind}ed by {rel} but no ARC {rel} "
                                  f"{o.args[0]} {fkind} is stated")
            continue
        for rel in inputs:
            if (rel, o.args[0]) not in seen and derived_sense(lg, rel, o.args[0]):
                raise err(o.line, f"{o.args[0]} depends on {rel} but no ARC {rel} {o.args[0]} is "
                          "stated")
    checks, pulses = _checks(desc, seq, inputs, clock, err)
    pins = {o.args[0]: o.line for o in desc.of("PIN")}
    for nm, line in pins.items():
        if nm not in names:
            raise err(line, f"PIN {nm} is neither an INPUT nor an OUTPUT of {desc.name}")
    for nm, line in names.items():
        if nm not in pins:
            raise err(line, f"{nm} has no PIN object (its met1 stripe)")
    fp = desc.of("FOOTPRINT")
    pg = [(r.args[0], PG_TYPES.get(r.args[0], "")) for r in desc.of("RAIL")]
    if desc.of("PMOS"):
        pg.append(("VPB", PG_TYPES["VPB"]))
    if desc.of("NMOS"):
        pg.append(("VNB", PG_TYPES["VNB"]))
    order = list(PG_TYPES)
    pg.sort(key=lambda p: order.index(p[0]) if p[0] in order else len(order))
    # the paper's drive code ends the name (INV010, CLKBUF040): the load axis scales with it
    m = re.search(r"(\d{3})$", cell)
    drive = int(m.group(1)) / 10 if m and lg.kind in ("comb", "seq") else 1.0
    if drive <= 0:
        raise err(1, f"{cell}: drive code {m.group(1)} is no drive")
    return Logic(cell, lg.kind, inputs, tuple(outputs), tuple(senses), tuple(pg),
                 footprint=fp[0].args[0] if fp else desc.name.lower(), drive=drive,
                 clock_cell=bool(desc.of("CLOCKCELL")), seq=seq, clock=clock, edge=edge,
                 timing=tuple(timing), checks=checks, pulses=pulses)


def _seq(desc: Description, inputs: tuple, err):
    """The flop's ff group from its CLOCK, STATE, CLEAR and PRESET lines (None for a cell with
    no STATE); (seq, clock, edge)."""
    clk, st = desc.of("CLOCK"), desc.of("STATE")
    flop_lines = [o for k in ("CLEAR", "PRESET", "SETUPHOLD", "RECREM", "PULSE") for o in desc.of(k)]
    if not st:
        if clk or flop_lines:
            o = (clk or flop_lines)[0]
            raise err(o.line, f"{o.kind} belongs to a flop: state its STATE line")
        return None, None, None
    if len(st) > 1:
        raise err(st[1].line, f"one STATE a cell (the first is at line {st[0].line})")
    if len(clk) != 1:
        raise err(st[0].line, "a flop states exactly one CLOCK pin and its edge")
    pin, edge = clk[0].args
    if edge not in ("rising", "falling"):
        raise err(clk[0].line, f"a clock edge is rising or falling, not {edge}")
    state, nxt = st[0].args
    if state in inputs:
        raise err(st[0].line, f"the state {state} is also a pin name")
    try:
        tree = parse_function(nxt)
    except ValueError as e:
        raise err(st[0].line, str(e)) from None
    unknown = function_vars(tree) - set(inputs) - {state}
    if unknown:
        raise err(st[0].line, f"next_state uses {', '.join(sorted(unknown))}, which is no INPUT")
    if pin in function_vars(tree):
        raise err(st[0].line, f"next_state uses the clock {pin}")
    fns = {}
    for kind in ("CLEAR", "PRESET"):
        lines = desc.of(kind)
        if len(lines) > 1:
            raise err(lines[1].line, f"one {kind} a flop")
        if lines:
            try:
                t = parse_function(lines[0].args[0])
            except ValueError as e:
                raise err(lines[0].line, str(e)) from None
            bad = function_vars(t) - (set(inputs) - {pin})
            if bad:
                raise err(lines[0].line, f"{kind} uses {', '.join(sorted(bad))}, which is no "
                          "data INPUT")
            fns[kind.lower()] = lines[0].args[0]
    on = pin if edge == "rising" else f"!{pin}"
    return Seq(state, nxt, on, fns.get("clear"), fns.get("preset")), pin, edge


def _checks(desc: Description, seq, inputs: tuple, clock, err):
    """SETUPHOLD / RECREM lines -> (pin, clock, kind); PULSE lines -> (pin, high|low)."""
    checks, seen = [], {}
    asyncs = set()
    if seq:
        for fn in (seq.clear, seq.preset):
            if fn:
                asyncs |= function_vars(parse_function(fn))
    for kind in CHECKS:
        for o in desc.of(kind):
            pin, rel = o.args
            if pin in seen:
                raise err(o.line, f"{pin} is already checked at line {seen[pin]}")
            if rel != clock:
                raise err(o.line, f"{kind} {pin} {rel}: the clock is {clock}")
            if pin not in inputs or pin == clock:
                raise err(o.line, f"{kind} of {pin}, which is no data INPUT")
            if (kind == "RECREM") != (pin in asyncs):
                raise err(o.line, f"{pin} is {'an asynchronous' if pin in asyncs else 'a synchronous'}"
                          f" input: its check is {'RECREM' if pin in asyncs else 'SETUPHOLD'}")
            seen[pin] = o.line
            checks.append((pin, rel, kind))
    if seq:
        for pin in (p for p in inputs if p != clock and p not in seen):
            raise err(desc.of("STATE")[0].line, f"data input {pin} has no SETUPHOLD or RECREM "
                      "line")
    pulses = []
    for o in desc.of("PULSE"):
        pin, *levels = o.args
        if pin not in inputs:
            raise err(o.line, f"PULSE of {pin}, which is no INPUT")
        for lv in levels:
            if lv not in ("HIGH", "LOW"):
                raise err(o.line, f"a pulse is HIGH or LOW, not {lv}")
            if (pin, lv.lower()) in pulses:
                raise err(o.line, f"PULSE {pin} {lv} is stated twice")
            pulses.append((pin, lv.lower()))
    return tuple(checks), tuple(pulses)

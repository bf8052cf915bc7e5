"""The specify delays of a Verilog model file, read the way a simulator would, and held
against the Liberty files.

Written apart from kisym/verilog.py on purpose: the writer's own reader (verilog.read_specify)
and its own lookup (verilog.specify_delays) would agree with the writer whatever it wrote.
Here the file is run through its own preprocessor (`ifdef / `ifndef / `elsif / `else / `endif
under a given set of defines, as `iverilog -D` would select), each path's rise and fall are
taken from its delay list in the file's own `timescale unit, and the Liberty is read with the
bench's reader (libread) and interpolated with the bench's own bilinear lookup.

A flop's timing checks are read the same way: each $setuphold / $recrem / $width of the
specify block with its limits resolved through the specparams a compiler sees under the given
defines (or as numbers), held against the Liberty's setup/hold (recovery/removal) constraint
tables at data and clock transition char.figure_slew, and its min_pulse_width_high/low.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from kisym import spec

from . import libcheck, libread

_UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group().count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def active_lines(text: str, defines: set[str]) -> list[str]:
    """The lines a compiler sees with `defines` set: conditional directives resolved, nested
    ones included; a `define in the file adds to the set from there on."""
    defs = set(defines)
    # each level: (this branch is on, some branch of this block was taken, parent is on)
    stack: list[list[bool]] = []
    on = True
    out = []
    for ln in _strip_comments(text).splitlines():
        s = ln.strip()
        m = re.match(r"`(ifdef|ifndef|elsif)\s+(\w+)", s)
        if m:
            kind, name = m.groups()
            hit = (name in defs) != (kind == "ifndef")
            if kind == "elsif":
                if not stack:
                    raise ValueError(f"`elsif with no `ifdef: {ln!r}")
                top = stack[-1]
                top[0] = top[2] and not top[1] and hit
                top[1] = top[1] or top[0]
            else:
                stack.append([on and hit, on and hit, on])
            on = stack[-1][0]
            continue
        if s.startswith("`else"):
            if not stack:
                raise ValueError("`else with no `ifdef")
            top = stack[-1]
            top[0] = top[2] and not top[1]
            top[1] = True
            on = top[0]
            continue
        if s.startswith("`endif"):
            if not stack:
                raise ValueError("`endif with no `ifdef")
            stack.pop()
            on = stack[-1][0] if stack else True
            continue
        if not on:
            continue
        m = re.match(r"`define\s+(\w+)", s)
        if m:
            defs.add(m.group(1))
        out.append(ln)
    if stack:
        raise ValueError("unterminated `ifdef")
    return out


def _time_unit_ns(lines: list[str]) -> float:
    for ln in lines:
        m = re.match(r"\s*`timescale\s+(\d+)\s*(\w+)\s*/", ln)
        if m:
            return int(m.group(1)) * _UNITS[m.group(2)]
    raise ValueError("no `timescale in the model file (its delays would have no unit)")


def _number(tok: str) -> float:
    # min:typ:max -> typ, the value a simulator uses unless told otherwise
    parts = tok.split(":")
    return float(parts[1] if len(parts) == 3 else parts[0])


def _rise_fall(delays: list[str]) -> tuple[float, float]:
    """Verilog's delay list of a path: one value for both edges, (rise, fall[, turn-off]), or
    the six-value form (0->1, 1->0, ...)."""
    v = [_number(x) for x in delays]
    if len(v) == 1:
        return v[0], v[0]
    if len(v) in (2, 3, 6):
        return v[0], v[1]
    raise ValueError(f"a path delay list of {len(v)} values")


def paths(text: str, defines: set[str]) -> dict[str, dict[tuple[str, str], tuple[float, float]]]:
    """{module: {(input, output): (rise ns, fall ns)}} of the specify paths a compiler sees."""
    lines = active_lines(text, defines)
    unit = _time_unit_ns(lines)
    body = "\n".join(lines)
    out: dict = {}
    for mod in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", body, re.S):
        got = out.setdefault(mod.group(1), {})
        for spec_blk in re.finditer(r"\bspecify\b(.*?)\bendspecify\b", mod.group(2), re.S):
            for p in re.finditer(r"\(\s*(\w+)\s*[-+]?[=*]>\s*(\w+)\s*\)\s*=\s*\(?([^;)]*)\)?\s*;",
                                 spec_blk.group(1)):
                key = (p.group(1), p.group(2))
                if key in got:
                    raise ValueError(f"{mod.group(1)}: path {key} given twice")
                r, f = _rise_fall([x.strip() for x in p.group(3).split(",")])
                got[key] = (r * unit, f * unit)
    return out


def specparams(text: str, defines: set[str]) -> dict[str, dict[str, float]]:
    """{module: {specparam: value in ns}} of the specparams a compiler sees, at module level or
    in a specify block (several may share one declaration)."""
    lines = active_lines(text, defines)
    unit = _time_unit_ns(lines)
    body = "\n".join(lines)
    out: dict = {}
    for mod in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", body, re.S):
        got = out.setdefault(mod.group(1), {})
        for decl in re.finditer(r"\bspecparam\b([^;]*);", mod.group(2)):
            for item in decl.group(1).split(","):
                name, _, val = item.partition("=")
                name = name.strip()
                if name in got:
                    raise ValueError(f"{mod.group(1)}: specparam {name} declared twice")
                got[name] = _number(val.strip()) * unit
    return out


_EVENT = re.compile(r"^\s*(posedge|negedge)\s+(\w+)\s*(?:&&&\s*(.+?))?\s*$")


def checks(text: str, defines: set[str]) -> dict[str, dict[tuple, tuple]]:
    """{module: {(check, pin, which): (first, second, clock event)}} of the timing checks a
    compiler sees, limits in ns: ('$setuphold', D, 'rise') for `$setuphold(posedge CK, posedge
    D, setup, hold, ...)`, ('$recrem', RN, 'rise') for `$recrem(posedge RN, posedge CK, recovery,
    removal, ...)`, ('$width', CK, 'high') for `$width(posedge CK, limit, ...)` (second None)."""
    lines = active_lines(text, defines)
    unit = _time_unit_ns(lines)
    params = specparams(text, defines)
    body = "\n".join(lines)
    out: dict = {}
    for mod in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", body, re.S):
        name = mod.group(1)
        got = out.setdefault(name, {})
        sp = params.get(name, {})

        def limit(tok: str) -> float:
            tok = tok.strip()
            if re.fullmatch(r"[A-Za-z_]\w*", tok):
                if tok not in sp:
                    raise ValueError(f"{name}: limit {tok} is no specparam")
                return sp[tok]
            return _number(tok) * unit

        for blk in re.finditer(r"\bspecify\b(.*?)\bendspecify\b", mod.group(2), re.S):
            for c in re.finditer(r"(\$setuphold|\$recrem|\$width)\s*\(([^;]*)\)\s*;", blk.group(1)):
                kind, args = c.group(1), [a.strip() for a in c.group(2).split(",")]
                ev = [_EVENT.match(a) for a in args[:2]]
                if kind == "$width":
                    if not ev[0]:
                        raise ValueError(f"{name}: {c.group(0)}: no edge")
                    key = (kind, ev[0].group(2), "high" if ev[0].group(1) == "posedge" else "low")
                    val = (limit(args[1]), None, None)
                else:
                    if not (ev[0] and ev[1]):
                        raise ValueError(f"{name}: {c.group(0)}: two edge events wanted")
                    # $setuphold(clock, data, ...); $recrem(data: the release, clock, ...)
                    clock, data = (ev[0], ev[1]) if kind == "$setuphold" else (ev[1], ev[0])
                    key = (kind, data.group(2), "rise" if data.group(1) == "posedge" else "fall")
                    val = (limit(args[2]), limit(args[3]), f"{clock.group(1)} {clock.group(2)}")
                if key in got:
                    raise ValueError(f"{name}: check {key} given twice")
                got[key] = val
    return out


@dataclass
class Arc:
    rise: float      # ns, cell_rise at the figure point
    fall: float      # ns, cell_fall at the figure point


def liberty_arcs(text: str) -> dict[str, dict[tuple[str, str], Arc]]:
    """{cell: {(related_pin, output): Arc}} of a Liberty text, at the spec's figure point
    (char.figure_slew, char.figure_load), in ns."""
    ch = spec.load()["char"]
    lib = libread.parse(text)
    tunit = libcheck.unit(lib.get("time_unit", "1ns"), "s") / 1e-9
    cunit = libcheck.cap_unit(lib) / 1e-12
    # the table's own units: its index_1 is in time units, its index_2 in capacitance units
    x1, x2 = float(ch["figure_slew"]) / tunit, float(ch["figure_load"]) / cunit
    out: dict = {}
    for c in lib.all("cell"):
        arcs = out.setdefault(c.args[0], {})
        for pin in c.all("pin"):
            for t in pin.all("timing"):
                if t.get("timing_type", "combinational") not in DELAY_TYPES:
                    continue
                vals = {k: libread.table(t.one(k), lib).interp(x1, x2) * tunit
                        for k in ("cell_rise", "cell_fall") if t.all(k)}
                # a one-edge arc (a clear: cell_fall only) holds that delay for both edges
                r = vals.get("cell_rise", vals.get("cell_fall"))
                arcs[(t.get("related_pin"), pin.args[0])] = Arc(r, vals.get("cell_fall", r))
    return out


# Liberty timing_types of delay arcs; the constraint types and the Verilog check they become
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
_CONSTRAINTS = {"setup": ("$setuphold", 0), "hold": ("$setuphold", 1),
                "recovery": ("$recrem", 0), "removal": ("$recrem", 1)}


def liberty_checks(text: str) -> dict[str, dict[tuple, tuple]]:
    """{cell: {(check, pin, which): (first, second, clock event)}} of a Liberty text in ns, as
    checks() gives them for the Verilog: each setup/hold (recovery/removal) group's
    rise_constraint (which 'rise') and fall_constraint ('fall') at data and clock transition
    char.figure_slew; min_pulse_width_high/low of a pin as ('$width', pin, 'high'/'low')."""
    ch = spec.load()["char"]
    lib = libread.parse(text)
    tunit = libcheck.unit(lib.get("time_unit", "1ns"), "s") / 1e-9
    x = float(ch["figure_slew"]) / tunit
    out: dict = {}
    for c in lib.all("cell"):
        got = out.setdefault(c.args[0], {})
        for pin in c.all("pin"):
            p = pin.args[0]
            for level in ("high", "low"):
                v = pin.get(f"min_pulse_width_{level}")
                if v is not None:
                    got[("$width", p, level)] = (float(v) * tunit, None, None)
            for t in pin.all("timing"):
                m = re.fullmatch(r"(setup|hold|recovery|removal)_(rising|falling)",
                                 t.get("timing_type", ""))
                if not m:
                    continue
                kind, slot = _CONSTRAINTS[m.group(1)]
                clock = f"{'posedge' if m.group(2) == 'rising' else 'negedge'} {t.get('related_pin')}"
                for table, which in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                    if not t.all(table):
                        continue
                    v = libread.table(t.one(table), lib).interp(x, x) * tunit
                    cur = list(got.get((kind, p, which), (None, None, clock)))
                    if cur[slot] is not None or cur[2] != clock:
                        raise ValueError(f"{c.args[0]}/{p}: {m.group(0)} {table} given twice "
                                         "or against two clock edges")
                    cur[slot] = v
                    got[(kind, p, which)] = tuple(cur)
    return out


def defines_for(corner: str, corners: list[str]) -> set[str]:
    """The model's corner switch as its header states it: the spec's first corner is the
    default, another is selected by defining KISYM_<CORNER>."""
    return set() if corner == corners[0] else {f"KISYM_{corner.upper()}"}


def findings(vtext: str, lib_texts: dict[str, str], tol_ns: float) -> list[str]:
    """Every specify path of every module, per corner (lib_texts: corner -> Liberty text, in
    spec order), against the Liberty's cell_rise (the path's rise) and cell_fall (its fall);
    a path without an arc, or an arc without a path, is a finding too."""
    corners = list(lib_texts)
    out = []
    for c in corners:
        got = paths(vtext, defines_for(c, corners))
        want = liberty_arcs(lib_texts[c])
        for cell in sorted(set(got) | set(want)):
            g, w = got.get(cell, {}), want.get(cell, {})
            if cell not in got:
                out.append(f"{c} {cell}: in the Liberty, no module in the Verilog")
                continue
            for key in sorted(set(g) | set(w)):
                if key not in w:
                    out.append(f"{c} {cell} {key}: a specify path with no Liberty arc")
                elif key not in g:
                    out.append(f"{c} {cell} {key}: a Liberty arc with no specify path")
                else:
                    for edge, vv, lv in (("rise", g[key][0], w[key].rise),
                                         ("fall", g[key][1], w[key].fall)):
                        if not abs(vv - lv) <= tol_ns:
                            out.append(f"{c} {cell} {key} {edge}: Verilog {vv * 1e3:.3f} ps, "
                                       f"Liberty cell_{edge} {lv * 1e3:.3f} ps")
    return out


def check_findings(vtext: str, lib_texts: dict[str, str], tol_ns: float) -> list[str]:
    """Every timing check of every module, per corner (lib_texts: corner -> Liberty text, in
    spec order), against the Liberty's constraints and pulse widths: each limit within tol_ns,
    the clock edge the same; a check without a Liberty figure, a Liberty figure without a
    check, or a Liberty constraint with only one of its pair, is a finding too."""
    corners = list(lib_texts)
    out = []
    for c in corners:
        got = checks(vtext, defines_for(c, corners))
        want = liberty_checks(lib_texts[c])
        for cell in sorted(set(got) | set(want)):
            g, w = got.get(cell, {}), want.get(cell, {})
            for key in sorted(set(g) | set(w)):
                if key not in w:
                    out.append(f"{c} {cell} {key}: a Verilog check with no Liberty figure")
                    continue
                if key not in g:
                    out.append(f"{c} {cell} {key}: a Liberty figure with no Verilog check")
                    continue
                if None in w[key][:2] and key[0] != "$width":
                    out.append(f"{c} {cell} {key}: the Liberty gives one limit of the pair only")
                    continue
                if g[key][2] != w[key][2]:
                    out.append(f"{c} {cell} {key}: Verilog clock event {g[key][2]}, Liberty "
                               f"{w[key][2]}")
                names = {"$setuphold": ("setup", "hold"), "$recrem": ("recovery", "removal"),
                         "$width": ("width", None)}[key[0]]
                for k, nm in enumerate(names):
                    if nm is None:
                        continue
                    if not abs(g[key][k] - w[key][k]) <= tol_ns:
                        out.append(f"{c} {cell} {key} {nm}: Verilog {g[key][k] * 1e3:.3f} ps, "
                                   f"Liberty {w[key][k] * 1e3:.3f} ps")
    return out

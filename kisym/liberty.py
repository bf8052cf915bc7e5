"""Liberty (NLDM) views: a small data model, a deterministic writer, a reader, and the boolean
function strings that Liberty, the characterizer and the Verilog writer share.

Units (the header says the same): time 1 ns, capacitance 1 pF, voltage 1 V, current 1 mA,
leakage power 1 nW. Internal-power tables hold energy per transition in capacitive_load_unit *
voltage_unit^2 = 1 pF * 1 V^2 = 1 pJ (how OpenSTA and the kit's libraries read them).
Numbers are rounded to SIG significant digits and printed without exponents, so a rebuild from
the same simulation gives the same bytes.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from kisym import files

SIG = 6


def fmt(x: float, sig: int = SIG) -> str:
    """x rounded to `sig` significant digits, fixed notation, no trailing zeros."""
    x = float(x)
    if x == 0.0:
        return "0"
    d = Decimal(f"{x:.{sig - 1}e}")
    s = format(d, "f")
    if "." in s:
        s = s.rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def round_sig(x: float, sig: int = SIG) -> float:
    """The value the writer prints, as a float (what a reader of the file gets back)."""
    return float(fmt(x, sig))


# ---------------------------------------------------------------- boolean functions

# one parser for every reader of a function string: the description's logic owns it
from kisym.logic import eval_function, function_vars, parse_function  # noqa: E402,F401


# ---------------------------------------------------------------- data model

@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]      # values[i1][i2]


@dataclass
class Timing:
    related_pin: str
    timing_sense: str | None        # positive_unate | negative_unate | non_unate; None on a check
    timing_type: str = "combinational"
    # cell_rise, cell_fall, rise_transition, fall_transition (over input slew x load); on a
    # constraint check (setup_rising, hold_rising, recovery_rising, removal_rising, ...)
    # rise_constraint, fall_constraint (over constrained pin slew x related pin slew)
    tables: dict[str, Table] = field(default_factory=dict)


@dataclass
class Power:
    related_pin: str | None         # None: an input pin's own edges (a 1-D table over its slew)
    tables: dict[str, Table] = field(default_factory=dict)   # rise_power, fall_power
    when: str | None = None


@dataclass
class FF:
    """A flop's storage: ff (STATE, STATE_N) { clocked_on; next_state; clear; preset }."""
    state: str
    state_n: str
    clocked_on: str
    next_state: str
    clear: str | None = None
    preset: str | None = None
    # both clear and preset true at once: what the state becomes (L, H, N, T, X)
    clear_preset_var1: str | None = None
    clear_preset_var2: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None
    timing: list[Timing] = field(default_factory=list)
    internal_power: list[Power] = field(default_factory=list)
    clock: bool = False                          # a flop's clock pin
    min_pulse_width_high: float | None = None    # ns
    min_pulse_width_low: float | None = None


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list[tuple[str, str]]             # (name, pg_type)
    pins: list[Pin] = field(default_factory=list)
    leakage: list[tuple[str, float]] = field(default_factory=list)   # (when, nW)
    cell_leakage_power: float | None = None
    footprint: str | None = None
    dont_use: bool = False
    dont_touch: bool = False
    comment: str | None = None
    load_scale: float = 1.0            # the drive's load axis: the library's loads times this
    clock_cell: bool = False           # a clock buffer (is_clock_cell), for CTS and STA
    ff: FF | None = None               # a flop's storage


@dataclass
class Library:
    name: str
    corner: str
    process: float
    temperature: float
    voltage: float
    slews: list[float]
    loads: list[float]
    delay_threshold: float          # fraction of vdd
    slew_lower: float
    slew_upper: float
    default_max_transition: float
    cells: list[Cell] = field(default_factory=list)
    comment: str = ""
    # the constraint tables' axis (constrained and related pin slews, ns); used when a cell has
    # a constraint check
    constraint_slews: list[float] = field(default_factory=list)


PG_VOLTAGE = {"primary_power": "vdd", "primary_ground": "gnd", "nwell": "vdd", "pwell": "gnd"}

DELAY_TEMPLATE = "del_{n1}x{n2}"
POWER_TEMPLATE = "pwr_{n1}x{n2}"
CONSTRAINT_TEMPLATE = "cons_{n1}x{n2}"
INPUT_POWER_TEMPLATE = "pwr_in_{n1}"
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
# constraint checks a Logic's SETUPHOLD / RECREM lines give, as Liberty timing_type prefixes
CHECK_TYPES = ("setup", "hold", "recovery", "removal")


# ---------------------------------------------------------------- writer

def _q(s: str) -> str:
    return f'"{s}"'


def _list(xs) -> str:
    return _q(", ".join(fmt(x) for x in xs))


def _table(out: list[str], ind: str, kind: str, template: str, t: Table) -> None:
    out.append(f"{ind}{kind} ({_q(template)}) {{")
    out.append(f"{ind}    index_1 ({_list(t.index_1)});")
    if t.index_2:                      # a 1-D table (an input pin's power over its slew) has none
        out.append(f"{ind}    index_2 ({_list(t.index_2)});")
    rows = [_list(r) for r in t.values]
    out.append(f"{ind}    values ({(', ' + chr(92) + chr(10) + ind + '            ').join(rows)});")
    out.append(f"{ind}}}")


def scaled_loads(lib: Library, scale: float) -> list[float]:
    """A drive's load axis: the library's loads times the drive's scale, as the file prints it."""
    return [round_sig(x * scale) for x in lib.loads]


def templates(lib: Library, n1: int, n2: int) -> dict[float, tuple[str, str]]:
    """Load scale -> (delay, power) template names: one pair per drive's load axis."""
    out = {}
    for sc in sorted({1.0} | {c.load_scale for c in lib.cells}):
        tag = "" if sc == 1.0 else f"_x{fmt(sc)}"
        out[sc] = (DELAY_TEMPLATE.format(n1=n1, n2=n2) + tag, POWER_TEMPLATE.format(n1=n1, n2=n2) + tag)
    return out


def table_axes(lib: Library, cell: Cell, kind: str, one_d: bool = False) -> tuple[list[str], list[str], str]:
    """The axes (index_1, index_2, as the file prints them) and the template name of a table of
    `kind` in `cell`: delay and output power tables over the library's slews x the cell's
    loads, constraint tables over the constraint slews on both axes, an input pin's own power
    (one_d) over the slews alone."""
    n1, n2 = len(lib.slews), len(lib.loads)
    if kind in CONSTRAINT_TABLES:
        n = len(lib.constraint_slews)
        return ([fmt(x) for x in lib.constraint_slews], [fmt(x) for x in lib.constraint_slews],
                CONSTRAINT_TEMPLATE.format(n1=n, n2=n))
    if one_d:
        return [fmt(x) for x in lib.slews], [], INPUT_POWER_TEMPLATE.format(n1=n1)
    dt, pt = templates(lib, n1, n2)[cell.load_scale]
    return ([fmt(x) for x in lib.slews], [fmt(x) for x in scaled_loads(lib, cell.load_scale)],
            pt if kind in POWER_TABLES else dt)


def _check_axes(lib: Library) -> None:
    """Every table's axes are its template's (the library's slews, and its loads scaled to the
    cell's drive; the constraint slews for a constraint; the slews alone for an input pin's own
    power), compared as the file prints them, and its values are index_1 rows of index_2
    numbers. A table's own axes override the template's in a reader, so a table
    characterized at other points than the library states (another checkout's spec, say) would
    read cleanly and silently disagree."""
    for c in lib.cells:
        for p in c.pins:
            groups = [(f"timing from {t.related_pin}", t.tables, False) for t in p.timing]
            groups += [(f"internal_power from {w.related_pin}", w.tables, w.related_pin is None)
                       for w in p.internal_power]
            for where, tables, one_d in groups:
                for kind, t in tables.items():
                    want = table_axes(lib, c, kind, one_d)
                    at = f"cell {c.name} pin {p.name} {where} {kind}"
                    what = ("constraint slews", "constraint slews") if kind in CONSTRAINT_TABLES \
                        else ("slews", "loads")
                    for axis, got, ref, w in (("index_1", t.index_1, want[0], what[0]),
                                              ("index_2", t.index_2, want[1], what[1])):
                        if [fmt(x) for x in got] != ref:
                            raise ValueError(f"{at}: {axis} ({', '.join(fmt(x) for x in got)}) is not "
                                             f"its template's, the library's {w} ({', '.join(ref)})")
                    shape = [len(r) for r in t.values]
                    rows = [len(want[1]) or len(want[0])] * (len(want[0]) if want[1] else 1)
                    if shape != rows:
                        raise ValueError(f"{at}: values are rows of {shape} numbers, not "
                                         f"{len(rows)} rows of {rows[0]}")


def dumps(lib: Library) -> str:
    """The Liberty text of `lib`. Raises ValueError naming cell, pin and table when a table's
    index_1/index_2 are not its template's (lib.slews/lib.loads)."""
    _check_axes(lib)
    n1, n2 = len(lib.slews), len(lib.loads)
    tmpl = templates(lib, n1, n2)
    pct = lambda f: fmt(100.0 * f)                                   # noqa: E731
    o: list[str] = []
    o.append(f"library ({_q(lib.name)}) {{")
    if lib.comment:
        o.append(f"    comment : {_q(lib.comment)};")
    o += [
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    leakage_power_unit : "1nW";',
        '    capacitive_load_unit (1, "pf");',
        "    revision : 1;",
        f"    nom_process : {fmt(lib.process)};",
        f"    nom_temperature : {fmt(lib.temperature)};",
        f"    nom_voltage : {fmt(lib.voltage)};",
        f"    operating_conditions ({_q(lib.corner)}) {{",
        f"        process : {fmt(lib.process)};",
        f"        temperature : {fmt(lib.temperature)};",
        f"        voltage : {fmt(lib.voltage)};",
        '        tree_type : "balanced_tree";',
        "    }",
        f"    default_operating_conditions : {_q(lib.corner)};",
        f"    voltage_map (VPWR, {fmt(lib.voltage)});",
        "    voltage_map (VGND, 0);",
        f"    voltage_map (VPB, {fmt(lib.voltage)});",
        "    voltage_map (VNB, 0);",
        f"    input_threshold_pct_rise : {pct(lib.delay_threshold)};",
        f"    input_threshold_pct_fall : {pct(lib.delay_threshold)};",
        f"    output_threshold_pct_rise : {pct(lib.delay_threshold)};",
        f"    output_threshold_pct_fall : {pct(lib.delay_threshold)};",
        f"    slew_lower_threshold_pct_rise : {pct(lib.slew_lower)};",
        f"    slew_lower_threshold_pct_fall : {pct(lib.slew_lower)};",
        f"    slew_upper_threshold_pct_rise : {pct(lib.slew_upper)};",
        f"    slew_upper_threshold_pct_fall : {pct(lib.slew_upper)};",
        "    slew_derate_from_library : 1;",
        f"    default_max_transition : {fmt(lib.default_max_transition)};",
        "    default_cell_leakage_power : 0;",
        "    default_fanout_load : 1;",
        "    default_input_pin_cap : 0;",
        "    default_inout_pin_cap : 0;",
        "    default_output_pin_cap : 0;",
        "    default_leakage_power_density : 0;",
    ]
    for sc, (dt, pt) in tmpl.items():
        o += [
            f"    lu_table_template ({_q(dt)}) {{",
            '        variable_1 : "input_net_transition";',
            '        variable_2 : "total_output_net_capacitance";',
            f"        index_1 ({_list(lib.slews)});",
            f"        index_2 ({_list(scaled_loads(lib, sc))});",
            "    }",
            f"    power_lut_template ({_q(pt)}) {{",
            '        variable_1 : "input_transition_time";',
            '        variable_2 : "total_output_net_capacitance";',
            f"        index_1 ({_list(lib.slews)});",
            f"        index_2 ({_list(scaled_loads(lib, sc))});",
            "    }",
        ]
    cons = any(k in CONSTRAINT_TABLES for c in lib.cells for p in c.pins for t in p.timing for k in t.tables)
    if cons:
        n = len(lib.constraint_slews)
        o += [
            f"    lu_table_template ({_q(CONSTRAINT_TEMPLATE.format(n1=n, n2=n))}) {{",
            '        variable_1 : "constrained_pin_transition";',
            '        variable_2 : "related_pin_transition";',
            f"        index_1 ({_list(lib.constraint_slews)});",
            f"        index_2 ({_list(lib.constraint_slews)});",
            "    }",
        ]
    if any(w.related_pin is None for c in lib.cells for p in c.pins for w in p.internal_power):
        o += [
            f"    power_lut_template ({_q(INPUT_POWER_TEMPLATE.format(n1=n1))}) {{",
            '        variable_1 : "input_transition_time";',
            f"        index_1 ({_list(lib.slews)});",
            "    }",
        ]
    for c in lib.cells:
        o.append(f"    cell ({_q(c.name)}) {{")
        if c.comment:
            o.append(f"        comment : {_q(c.comment)};")
        o.append(f"        area : {fmt(c.area)};")
        if c.footprint:
            o.append(f"        cell_footprint : {_q(c.footprint)};")
        if c.clock_cell:
            o.append("        is_clock_cell : true;")
        if c.dont_use:
            o.append("        dont_use : true;")
        if c.dont_touch:
            o.append("        dont_touch : true;")
        if c.cell_leakage_power is not None:
            o.append(f"        cell_leakage_power : {fmt(c.cell_leakage_power)};")
        for when, val in c.leakage:
            o += ["        leakage_power () {", f"            when : {_q(when)};",
                  f"            value : {fmt(val)};", "        }"]
        for name, typ in c.pg_pins:
            o += [f"        pg_pin ({_q(name)}) {{", f"            pg_type : {_q(typ)};",
                  f"            voltage_name : {_q(name)};"]
            if typ in ("nwell", "pwell"):
                o.append('            physical_connection : "device_layer";')
            o.append("        }")
        if c.ff:
            f = c.ff
            o.append(f"        ff ({_q(f.state)}, {_q(f.state_n)}) {{")
            for attr in ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1",
                         "clear_preset_var2"):
                v = getattr(f, attr)
                if v is not None:
                    o.append(f"            {attr} : {_q(v)};")
            o.append("        }")
        power = next((n for n, t in c.pg_pins if t == "primary_power"), None)
        ground = next((n for n, t in c.pg_pins if t == "primary_ground"), None)
        for p in c.pins:
            o.append(f"        pin ({_q(p.name)}) {{")
            o.append(f"            direction : {_q(p.direction)};")
            if p.clock:
                o.append("            clock : true;")
            if power and ground:
                o.append(f"            related_power_pin : {_q(power)};")
                o.append(f"            related_ground_pin : {_q(ground)};")
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance",
                         "max_capacitance", "max_transition", "min_pulse_width_high",
                         "min_pulse_width_low"):
                v = getattr(p, attr)
                if v is not None:
                    o.append(f"            {attr} : {fmt(v)};")
            if p.function:
                o.append(f"            function : {_q(p.function)};")
                if power and ground:
                    o.append(f"            power_down_function : {_q(f'(!{power} + {ground})')};")
            for pw in p.internal_power:
                o.append("            internal_power () {")
                if pw.related_pin is not None:
                    o.append(f"                related_pin : {_q(pw.related_pin)};")
                if pw.when is not None:
                    o.append(f"                when : {_q(pw.when)};")
                for kind in POWER_TABLES:
                    if kind in pw.tables:
                        _table(o, " " * 16, kind, table_axes(lib, c, kind, pw.related_pin is None)[2],
                               pw.tables[kind])
                o.append("            }")
            for t in p.timing:
                o += ["            timing () {", f"                related_pin : {_q(t.related_pin)};"]
                if t.timing_sense is not None:
                    o.append(f"                timing_sense : {_q(t.timing_sense)};")
                o.append(f"                timing_type : {_q(t.timing_type)};")
                for kind in TIMING_TABLES + CONSTRAINT_TABLES:
                    if kind in t.tables:
                        _table(o, " " * 16, kind, table_axes(lib, c, kind)[2], t.tables[kind])
                o.append("            }")
            o.append("        }")
        o.append("    }")
    o.append("}")
    return "\n".join(o) + "\n"


def write(lib: Library, path: str | Path) -> Path:
    """Write dumps(lib) to path atomically (kisym.files): the old file or the new, never a part."""
    return files.write_text(path, dumps(lib))


# ---------------------------------------------------------------- reader

_LEX = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


# Complex attributes that may appear more than once in a group: kept as a list of argument lists.
_REPEATED = ("voltage_map", "define")


def _tokens(text: str):
    for m in _LEX.finditer(text):
        t = m.group(0)
        if t.isspace() or t.startswith("/*") or t.startswith("//") or t == "\\\n":
            continue
        yield t


def _unq(t: str) -> str:
    return t[1:-1] if len(t) >= 2 and t[0] == '"' and t[-1] == '"' else t


def parse(text: str) -> dict:
    """Generic Liberty parse: {'type', 'args', 'attrs': {name: value}, 'groups': [...]}.
    Simple attributes map to a string; complex ones (`name (a, b);`) to a list of strings."""
    toks = list(_tokens(text))
    pos = 0

    def group(gtype: str, args: list[str]) -> dict:
        nonlocal pos
        g = {"type": gtype, "args": args, "attrs": {}, "groups": []}
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return g
            name = t
            pos += 1
            nxt = toks[pos]
            if nxt == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(toks[pos])
                    pos += 1
                pos += 1
                g["attrs"][name] = _unq(" ".join(val))
            elif nxt == "(":
                pos += 1
                args2: list[str] = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args2.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    g["groups"].append(group(name, args2))
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    if name in _REPEATED:
                        g["attrs"].setdefault(name, []).append(args2)
                    else:
                        g["attrs"][name] = args2
            else:
                raise ValueError(f"liberty: unexpected {nxt!r} after {name!r} (token {pos})")
        raise ValueError("liberty: unexpected end of file (missing '}')")

    if len(toks) < 4 or toks[0] != "library" or toks[1] != "(":
        raise ValueError("liberty: file does not start with library (...)")
    pos = 2
    args: list[str] = []
    while toks[pos] != ")":
        if toks[pos] != ",":
            args.append(_unq(toks[pos]))
        pos += 1
    pos += 1
    if toks[pos] != "{":
        raise ValueError("liberty: library group has no body")
    pos += 1
    lib = group("library", args)
    if pos != len(toks):
        raise ValueError("liberty: text after the library group")
    return lib


def _floats(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


def _table_of(g: dict, templates: dict) -> dict:
    tmpl = templates.get(g["args"][0] if g["args"] else "", {})
    i1 = g["attrs"].get("index_1", tmpl.get("index_1"))
    i2 = g["attrs"].get("index_2", tmpl.get("index_2"))
    vals = g["attrs"]["values"]
    return {"template": g["args"][0] if g["args"] else None,
            "index_1": _floats(i1[0]) if i1 else [],
            "index_2": _floats(i2[0]) if i2 else [],
            "values": [_floats(r) for r in vals]}


def _num(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return v


def read(path: str | Path) -> dict:
    """The parts of a Liberty file the tests use, as plain dicts:
    {'name', 'attrs', 'templates': {name: {'index_1', 'index_2'}},
     'cells': {cell: {'area', 'attrs', 'pg_pins': {name: attrs}, 'leakage': [{'when', 'value'}],
                      'ff': None or {'variables': [IQ, IQN], 'clocked_on', 'next_state', ...},
                      'pins': {pin: {'direction', 'capacitance', ..., 'function', 'clock',
                                     'min_pulse_width_high', 'min_pulse_width_low',
                                     'timing': [{'related_pin', 'timing_sense', 'timing_type',
                                                 'cell_rise': {'index_1', 'index_2', 'values'}, ...,
                                                 'rise_constraint': {...}, 'fall_constraint': {...}}],
                                     'internal_power': [{'related_pin', 'when', 'rise_power': {...},
                                                         ...}]}}}}}
    Numeric attributes come back as floats; a 1-D table has index_2 [] and one row of values."""
    return loads(Path(path).read_text())


def loads(text: str) -> dict:
    """read() on Liberty text rather than a file."""
    tree = parse(text)
    templates = {}
    for g in tree["groups"]:
        if g["type"] in ("lu_table_template", "power_lut_template"):
            templates[g["args"][0]] = {k: g["attrs"][k] for k in ("index_1", "index_2") if k in g["attrs"]}
    out = {"name": tree["args"][0], "attrs": {k: _num(v) if isinstance(v, str) else v
                                              for k, v in tree["attrs"].items()},
           "templates": {k: {kk: _floats(vv[0]) for kk, vv in v.items()} for k, v in templates.items()},
           "operating_conditions": {g["args"][0]: {k: _num(v) for k, v in g["attrs"].items()}
                                    for g in tree["groups"] if g["type"] == "operating_conditions"},
           "cells": {}}
    for cg in tree["groups"]:
        if cg["type"] != "cell":
            continue
        cell = {"attrs": {k: _num(v) for k, v in cg["attrs"].items()},
                "area": _num(cg["attrs"].get("area")),
                "pg_pins": {}, "leakage": [], "pins": {}, "ff": None}
        for g in cg["groups"]:
            if g["type"] == "ff":
                if cell["ff"] is not None:
                    raise ValueError(f"liberty: cell {cg['args'][0]} has more than one ff group")
                cell["ff"] = {"variables": list(g["args"]), **g["attrs"]}
            elif g["type"] == "pg_pin":
                cell["pg_pins"][g["args"][0]] = dict(g["attrs"])
            elif g["type"] == "leakage_power":
                cell["leakage"].append({"when": g["attrs"].get("when"), "value": _num(g["attrs"].get("value"))})
            elif g["type"] == "pin":
                pin = {k: _num(v) if k != "function" else v for k, v in g["attrs"].items()}
                pin["timing"], pin["internal_power"] = [], []
                for sg in g["groups"]:
                    if sg["type"] in ("timing", "internal_power"):
                        arc = {k: v for k, v in sg["attrs"].items()}
                        for tg in sg["groups"]:
                            arc[tg["type"]] = _table_of(tg, templates)
                        pin[sg["type"]].append(arc)
                cell["pins"][g["args"][0]] = pin
        out["cells"][cg["args"][0]] = cell
    return out


# ---------------------------------------------------------------- comparison

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _close(a, b, rel: float, abs_: float) -> bool:
    return abs(a - b) <= max(rel * abs(b), abs_)


def compare(committed: dict, fresh: dict, rel: float, abs_time: float) -> list[str]:
    """Every figure of `committed` against `fresh` (both from read()); returns the differences,
    empty when each lies within rel (fraction of the fresh value) or, for time figures (ns:
    delay, transition and constraint tables, pulse widths), within abs_time. Structure (cells,
    pins, arcs, senses, timing types, when-conditions, functions, ff groups, clock pins, table
    indices) must be the same."""
    bad: list[str] = []

    def num(where, a, b, is_time=False):
        if a is None or b is None or isinstance(a, str) or isinstance(b, str):
            if a != b:
                bad.append(f"{where}: {a!r} vs fresh {b!r}")
            return
        if not _close(float(a), float(b), rel, abs_time if is_time else 0.0):
            bad.append(f"{where}: {a} vs fresh {b} ({(a - b) / b * 100 if b else float('inf'):+.3g} %)")

    def table(where, ta, tb, is_time):
        for k in ("index_1", "index_2"):
            if len(ta[k]) != len(tb[k]) or any(not _close(x, y, 1e-9, 0) for x, y in zip(ta[k], tb[k])):
                bad.append(f"{where} {k}: {ta[k]} vs fresh {tb[k]}")
                return
        if len(ta["values"]) != len(tb["values"]):
            bad.append(f"{where}: {len(ta['values'])} rows vs fresh {len(tb['values'])}")
            return
        for i, (ra, rb) in enumerate(zip(ta["values"], tb["values"])):
            if len(ra) != len(rb):
                bad.append(f"{where} row {i}: {len(ra)} values vs fresh {len(rb)}")
                continue
            for j, (a, b) in enumerate(zip(ra, rb)):
                num(f"{where}[{i}][{j}]", a, b, is_time)

    for k in ("nom_voltage", "nom_temperature", "nom_process", "default_max_transition"):
        num(f"library {k}", committed["attrs"].get(k), fresh["attrs"].get(k))
    if set(committed["cells"]) != set(fresh["cells"]):
        bad.append(f"cells {sorted(committed['cells'])} vs fresh {sorted(fresh['cells'])}")
    for cn in sorted(set(committed["cells"]) & set(fresh["cells"])):
        ca, cb = committed["cells"][cn], fresh["cells"][cn]
        num(f"{cn} area", ca["area"], cb["area"])
        num(f"{cn} cell_leakage_power", ca["attrs"].get("cell_leakage_power"),
            cb["attrs"].get("cell_leakage_power"))
        la = {x["when"]: x["value"] for x in ca["leakage"]}
        lb = {x["when"]: x["value"] for x in cb["leakage"]}
        if set(la) != set(lb):
            bad.append(f"{cn} leakage states {sorted(la)} vs fresh {sorted(lb)}")
        for w in sorted(set(la) & set(lb)):
            num(f"{cn} leakage_power when {w}", la[w], lb[w])
        fa, fb = ca.get("ff"), cb.get("ff")
        if (fa is None) != (fb is None):
            bad.append(f"{cn} ff group only in {'committed' if fa else 'fresh'}")
        elif fa is not None:
            for k in sorted(set(fa) | set(fb)):
                if fa.get(k) != fb.get(k):
                    bad.append(f"{cn} ff {k}: {fa.get(k)!r} vs fresh {fb.get(k)!r}")
        if list(ca["pg_pins"]) != list(cb["pg_pins"]):
            bad.append(f"{cn} pg_pins {list(ca['pg_pins'])} vs fresh {list(cb['pg_pins'])}")
        if set(ca["pins"]) != set(cb["pins"]):
            bad.append(f"{cn} pins {sorted(ca['pins'])} vs fresh {sorted(cb['pins'])}")
        for pn in sorted(set(ca["pins"]) & set(cb["pins"])):
            pa, pb = ca["pins"][pn], cb["pins"][pn]
            for k in ("direction", "function", "clock"):
                if pa.get(k) != pb.get(k):
                    bad.append(f"{cn}/{pn} {k}: {pa.get(k)!r} vs fresh {pb.get(k)!r}")
            for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
                      "max_transition"):
                num(f"{cn}/{pn} {k}", pa.get(k), pb.get(k))
            for k in ("min_pulse_width_high", "min_pulse_width_low"):
                num(f"{cn}/{pn} {k}", pa.get(k), pb.get(k), True)
            for group, kinds in (("timing", TIME_TABLES + CONSTRAINT_TABLES),
                                 ("internal_power", POWER_TABLES)):
                key = lambda t: (t.get("related_pin"), t.get("timing_type"), t.get("when"))  # noqa: E731
                ga = {key(t): t for t in pa[group]}
                gb = {key(t): t for t in pb[group]}
                if set(ga) != set(gb) or len(ga) != len(pa[group]) or len(gb) != len(pb[group]):
                    bad.append(f"{cn}/{pn} {group} arcs {sorted(map(str, ga))} vs fresh {sorted(map(str, gb))}")
                for arc in sorted(set(ga) & set(gb), key=str):
                    ta, tb = ga[arc], gb[arc]
                    where = f"{cn}/{pn} {group} from {arc[0]}" + \
                        (f" {arc[1]}" if arc[1] not in (None, "combinational") else "") + \
                        (f" when {arc[2]}" if arc[2] else "")
                    if ta.get("timing_sense") != tb.get("timing_sense"):
                        bad.append(f"{where} timing_sense {ta.get('timing_sense')} vs fresh {tb.get('timing_sense')}")
                    for kind in kinds:
                        if (kind in ta) != (kind in tb):
                            bad.append(f"{where}: {kind} only in {'committed' if kind in ta else 'fresh'}")
                        elif kind in ta:
                            table(f"{where} {kind}", ta[kind], tb[kind], group == "timing")
    return bad

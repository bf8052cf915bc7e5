"""Every entry of a kisym Liberty file held against the independent bench, the spec and the
built cell.  Nothing here reads the characterizer's code; a figure is compared with what this
bench measured, a condition with spec.yaml, the area with the GDS.

`check()` walks the whole file: an attribute or group it has no rule for is itself a finding
("unchecked"), so a new entry type cannot slip through unexamined.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from kisym import spec

from . import indep, libread


def drive(name: str) -> float:
    """The drive a cell's name states (the paper's Table 1 naming): its last three digits / 10,
    so INV010 is drive 1 and CLKBUF040 drive 4.  Its Liberty tables span the spec's loads times
    this, and its max_capacitance may reach limits.max_capacitance times this."""
    m = re.fullmatch(r"[A-Za-z_]\w*?(\d{3})", name)
    if not m or int(m.group(1)) == 0:
        raise ValueError(f"{name}: no drive code (three digits) ends the name")
    return int(m.group(1)) / 10


# The logic cells the bench knows how to drive, as the bench knows them (not read from the
# project's descriptions): input pins, output pins with their functions, and whether the cell is
# a clock buffer (Liberty is_clock_cell).  A cell with no signal pin at all (TAP, FILL) is a
# physical cell: area, pg_pins and dont_use only.
def _logic(function: str, clock: bool) -> dict:
    return {"inputs": ["A"], "outputs": ["Y"], "function": {"Y": function}, "clock": clock}


CELLS = {
    "INV010": _logic("!A", clock=False),
    # two inverting stages: non-inverting clock buffers, one description at three drives
    "CLKBUF010": _logic("A", clock=True),
    "CLKBUF020": _logic("A", clock=True),
    "CLKBUF040": _logic("A", clock=True),
}
PHYSICAL = {"inputs": [], "outputs": [], "function": {}, "clock": False}


def flops() -> set[str]:
    """The flops the bench knows (tests/bench/seqruns.py; seqcheck.py walks their cells)."""
    from . import seqruns
    return set(seqruns.FLOPS)

# max_capacitance: the bench simulates the output transition at the largest table slew and the
# claimed max_capacitance (it must not exceed limits.max_transition at any corner), and this
# fraction past it, where it must exceed the limit at the worst corner unless max_capacitance is
# capped at limits.max_capacitance x drive.  2 %: the characterizer rounds max_capacitance down
# by at most 0.1 fF (0.1 % at INV010's 0.1 pF) and reads it off a linearly interpolated table;
# 2 % of load moves the extracted cells' transition by about 40 ps at ss.
MAXCAP_STEP = 0.02


def loads(cell: str) -> list[float]:
    """The load axis (pF) of `cell`'s tables: the spec's loads times the cell's drive."""
    return [round(float(x) * drive(cell), 12) for x in spec.load()["char"]["loads"]]


def slews() -> list[float]:
    return [float(x) for x in spec.load()["char"]["slews"]]


def figure() -> tuple[float, float]:
    ch = spec.load()["char"]
    return float(ch["figure_slew"]), float(ch["figure_load"])


def table_points(cell: str) -> list[tuple[float, float]]:
    """Every point the bench simulates for `cell`'s Liberty check: its table's (slew, load)
    points, and the spec's figure point (the input capacitance and the function test are taken
    there) where the cell's load axis does not hold it."""
    pts = [(s, ld) for s in slews() for ld in loads(cell)]
    return pts if figure() in pts else pts + [figure()]


def limit_points(max_cap: float) -> list[tuple[float, float]]:
    """The points the max_capacitance rule reads (see MAXCAP_STEP): the largest table slew at
    max_cap and MAXCAP_STEP past it (pF)."""
    s = slews()[-1]
    return [(s, round(max_cap, 12)), (s, round(max_cap * (1 + MAXCAP_STEP), 12))]


PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
# Attributes that carry no figure or condition (free text, bookkeeping).
INFORMATIONAL = {"comment", "revision", "cell_footprint", "tree_type", "nom_process",
                 "process"}


@dataclass
class Finding:
    kind: str           # entry type, e.g. 'cell_rise', 'timing_sense', 'capacitance'
    where: str
    liberty: object
    expected: object
    note: str = ""

    def __str__(self):
        return (f"{self.kind} at {self.where}: Liberty {self.liberty!r}, "
                f"expected {self.expected!r} {self.note}".rstrip())


def tol() -> dict:
    t = spec.load()["tolerances"]
    return {"rel": float(t["resim_rel"]), "abs": float(t["resim_abs"]),
            "energy_abs": float(t["energy_abs"]), "leakage_abs": float(t["leakage_abs"]) * 1e-9}


# ----------------------------------------------------------------- small readers

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit(text: str, base: str) -> float:
    """'1ns' -> 1e-9 (base 's'), '1nW' -> 1e-9 (base 'W'), '1kohm' -> 1e3 (base 'ohm')."""
    m = re.fullmatch(rf"\s*([0-9.eE+-]+)\s*([fpnumk]?){base}\s*", text, re.I)
    if not m or m.group(2) not in _PREFIX:
        raise ValueError(f"unit {text!r} is not in {base}")
    return float(m.group(1)) * _PREFIX[m.group(2)]


def cap_unit(lib: libread.Group) -> float:
    """capacitive_load_unit (1, pf) -> 1e-12 farad."""
    v = lib.get("capacitive_load_unit")
    pre = v[1].strip().lower()
    if len(pre) != 2 or pre[1] != "f" or pre[0] not in _PREFIX:
        raise ValueError(f"capacitive_load_unit {v!r}")
    return float(v[0]) * _PREFIX[pre[0]]


def eval_function(expr: str, env: dict[str, int]) -> int:
    """Liberty function syntax: ! and postfix ' for not, & * or space for and, | + for or,
    ^ for xor, parentheses, 0/1."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v = v | xorx()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v = v ^ andx()
        return v

    def andx():
        v = unary()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            v = v & unary()
        return v

    def unary():
        if peek() == "!":
            take()
            return 1 - unary()
        t = take()
        if t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"function {expr!r}: unbalanced")
        elif t in ("0", "1"):
            v = int(t)
        else:
            v = env[t]
        while peek() == "'":
            take()
            v = 1 - v
        return v

    v = orx()
    if pos != len(toks):
        raise ValueError(f"function {expr!r}: trailing {toks[pos:]}")
    return v


def gds_area(gds: Path, cell: str) -> float:
    """Width x height of the prBoundary (235/4) of `cell` in um^2."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == cell)
    boxes = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == (235, 4)]
    if not boxes:
        raise ValueError(f"{gds}: {cell} has no prBoundary")
    x0 = min(b[0][0] for b in boxes)
    y0 = min(b[0][1] for b in boxes)
    x1 = max(b[1][0] for b in boxes)
    y1 = max(b[1][1] for b in boxes)
    return (x1 - x0) * (y1 - y0)


# ----------------------------------------------------------------- the check

class _Walker:
    def __init__(self, lib, corner: indep.Corner, measured: dict, areas: dict, ports: dict,
                 limits: dict):
        self.lib, self.c, self.meas, self.areas, self.ports = lib, corner, measured, areas, ports
        self.limits = limits
        self.f: list[Finding] = []
        # template name -> (kind, load scale): which drive's axis each template states
        self.templates: dict[str, tuple[str, float | None]] = {}
        s = spec.load()
        self.s, self.ch, self.lim = s, s["char"], s["limits"]
        self.t = tol()
        self.tunit = unit(lib.get("time_unit", "1ns"), "s") / 1e-9        # Liberty -> ns
        self.cunit = cap_unit(lib) / 1e-12                                # Liberty -> pF
        self.punit = unit(lib.get("leakage_power_unit", "1nW"), "W")      # Liberty -> W
        v = unit(lib.get("voltage_unit", "1V"), "V")
        self.eunit = self.cunit * v * v                                   # Liberty -> pJ

    def bad(self, kind, where, lib_v, exp, note=""):
        self.f.append(Finding(kind, where, lib_v, exp, note))

    def eq(self, kind, where, lib_v, exp):
        try:
            ok = abs(float(lib_v) - float(exp)) <= 1e-9 + 1e-6 * abs(float(exp))
        except (TypeError, ValueError):
            ok = str(lib_v) == str(exp)
        if not ok:
            self.bad(kind, where, lib_v, exp)

    def close(self, kind, where, lib_v, meas, abs_=None):
        if not indep.within(meas, lib_v, self.t["rel"], self.t["abs"] if abs_ is None else abs_):
            self.bad(kind, where, lib_v, meas, "(independent bench)")

    # -- library level
    def library(self):
        lib, c = self.lib, self.c
        ch = self.ch
        self.eq("library name", "library", lib.args[0], f"{self.s['library']}__{c.name}")
        pct = {"input_threshold_pct_rise": ch["delay_threshold"],
               "input_threshold_pct_fall": ch["delay_threshold"],
               "output_threshold_pct_rise": ch["delay_threshold"],
               "output_threshold_pct_fall": ch["delay_threshold"],
               "slew_lower_threshold_pct_rise": ch["slew_lower"],
               "slew_lower_threshold_pct_fall": ch["slew_lower"],
               "slew_upper_threshold_pct_rise": ch["slew_upper"],
               "slew_upper_threshold_pct_fall": ch["slew_upper"]}
        fixed = {"technology": "cmos", "delay_model": "table_lookup",
                 "slew_derate_from_library": 1.0, "nom_temperature": c.temp,
                 "nom_voltage": c.vdd, "default_operating_conditions": c.name,
                 "default_max_transition": self.lim["max_transition"] / self.tunit,
                 "default_fanout_load": 1.0, "default_cell_leakage_power": 0.0,
                 "default_input_pin_cap": 0.0, "default_inout_pin_cap": 0.0,
                 "default_output_pin_cap": 0.0, "default_leakage_power_density": 0.0}
        units = {"time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                 "leakage_power_unit", "capacitive_load_unit"}
        rails = {"VPWR": c.vdd, "VPB": c.vdd, "VGND": 0.0, "VNB": 0.0}
        seen_map = set()
        # the load axes the file's logic cells need: one per drive (the bench's own drives)
        self.scales = {drive(g.args[0]) for g in lib.all("cell")
                       if g.args[0] in CELLS or g.args[0] in flops()}
        for a in lib.attrs:
            n = a.name
            val = a.values[0] if a.simple else a.values
            if n in pct:
                self.eq(n, "library", val, 100 * pct[n])
            elif n in fixed:
                self.eq(n, "library", val[0] if isinstance(val, list) else val, fixed[n])
            elif n in units:
                self._unit_ok(n, val)
            elif n == "voltage_map":
                seen_map.add(val[0])
                if val[0] not in rails:
                    self.bad(n, "library", val, f"one of {sorted(rails)}")
                else:
                    self.eq(n, f"library {val[0]}", val[1], rails[val[0]])
            elif n == "define":
                pass
            elif n not in INFORMATIONAL:
                self.bad("unchecked", f"library attribute {n}", val, "a rule")
        if seen_map != set(rails):
            self.bad("voltage_map", "library", sorted(seen_map), sorted(rails))
        for g in lib.groups:
            if g.kind == "operating_conditions":
                self.eq("operating_conditions", "library", g.args[0], c.name)
                for a in g.attrs:
                    if a.name == "temperature":
                        self.eq("operating temperature", g.args[0], a.values[0], c.temp)
                    elif a.name == "voltage":
                        self.eq("operating voltage", g.args[0], a.values[0], c.vdd)
                    elif a.name not in INFORMATIONAL:
                        self.bad("unchecked", f"operating_conditions {a.name}", a.values, "a rule")
            elif g.kind in ("lu_table_template", "power_lut_template"):
                self._template(g)
            elif g.kind == "cell":
                self.cell(g)
            else:
                self.bad("unchecked", f"library group {g.kind}", g.args, "a rule")
        for sc in sorted(self.scales):
            for kind in ("lu_table_template", "power_lut_template"):
                if (kind, sc) not in self.templates.values():
                    self.bad("template", "library", sorted(self.templates),
                             f"a {kind} for the drive-{sc:g} load axis")
        names = [g.args[0] for g in lib.all("cell")]
        for cname in sorted(set(self.meas) | set(self.areas)):
            if cname not in names:
                self.bad("cell", f"library cell {cname}", names, "a cell group (built or measured)")

    def _unit_ok(self, n, val):
        try:
            if n == "capacitive_load_unit":
                cap_unit(self.lib)
            else:
                base = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A",
                        "pulling_resistance_unit": "ohm", "leakage_power_unit": "W"}[n]
                unit(val, base)
        except (ValueError, KeyError, IndexError) as e:
            self.bad(n, "library", val, "a unit", str(e))

    def _template(self, g):
        want1 = [float(x) / self.tunit for x in self.ch["slews"]]
        base = [float(x) / self.cunit for x in self.ch["loads"]]
        v1 = g.get("variable_1")
        if g.kind == "lu_table_template" and v1 == "constrained_pin_transition":
            self._constraint_template(g)
            return
        if g.kind == "power_lut_template" and g.get("variable_2") is None \
                and g.attr("index_2") is None:
            # an input pin's own power, over its slew alone
            for a in g.attrs:
                if a.name == "variable_1":
                    self.eq("template variable_1", g.args[0], a.values[0], "input_transition_time")
                elif a.name == "index_1":
                    got = libread.floats(a.values[0])
                    if not _same(got, want1):
                        self.bad("template index_1", g.args[0], got, want1)
                else:
                    self.bad("unchecked", f"template {a.name}", a.values, "a rule")
            self.templates[g.args[0]] = (g.kind, "1d")
            return
        var1 = {"lu_table_template": "input_net_transition",
                "power_lut_template": "input_transition_time"}[g.kind]
        scale = None
        for a in g.attrs:
            if a.name == "variable_1":
                self.eq("template variable_1", g.args[0], a.values[0], var1)
            elif a.name == "variable_2":
                self.eq("template variable_2", g.args[0], a.values[0], "total_output_net_capacitance")
            elif a.name == "index_1":
                got = libread.floats(a.values[0])
                if not _same(got, want1):
                    self.bad("template index_1", g.args[0], got, want1)
            elif a.name == "index_2":
                # the spec's loads times the drive of one of the file's cells
                got = libread.floats(a.values[0])
                scale = next((sc for sc in sorted(self.scales)
                              if _same(got, [x * sc for x in base])), None)
                if scale is None:
                    self.bad("template index_2", g.args[0], got,
                             f"the spec's loads {base} times a drive of {sorted(self.scales)}")
            else:
                self.bad("unchecked", f"template {a.name}", a.values, "a rule")
        self.templates[g.args[0]] = (g.kind, scale)

    def _constraint_template(self, g):
        """A setup/hold table's template: constrained (data) pin slew x related (clock) pin
        slew, both over spec char.constraint_slews."""
        want = [float(x) / self.tunit for x in self.ch["constraint_slews"]]
        for a in g.attrs:
            if a.name == "variable_1":
                pass
            elif a.name == "variable_2":
                self.eq("template variable_2", g.args[0], a.values[0], "related_pin_transition")
            elif a.name in ("index_1", "index_2"):
                got = libread.floats(a.values[0])
                if not _same(got, want):
                    self.bad(f"template {a.name}", g.args[0], got, want,
                             "(spec char.constraint_slews)")
            else:
                self.bad("unchecked", f"template {a.name}", a.values, "a rule")
        self.templates[g.args[0]] = ("constraint", None)

    # -- cells
    def cell(self, g):
        name = g.args[0]
        where = f"{self.c.name} {name}"
        if name in flops():
            return          # tests/bench/seqcheck.py walks a flop (the sequential stage)
        if name in CELLS:
            info = CELLS[name]
        elif not g.all("pin"):
            info = PHYSICAL
        else:
            self.bad("cell", where, name, f"a logic cell the bench knows ({sorted(CELLS)})")
            return
        m = self.meas.get(name)
        self.cell_name = name
        logic = bool(info["outputs"])
        if logic and m is None:
            self.bad("cell", where, name, "a measurement of it")
            return
        pins_seen = {}
        for a in g.attrs:
            n, val = a.name, (a.values[0] if a.simple else a.values)
            if n == "area":
                if name in self.areas:
                    if indep.exceeds(abs(float(val) - self.areas[name]),
                                     1e-6 + 1e-6 * self.areas[name]):
                        self.bad("area", where, val, round(self.areas[name], 6), "(GDS prBoundary)")
                else:
                    self.bad("area", where, val, "a built GDS to compare with")
            elif n == "cell_leakage_power" and logic:
                mean = sum(m.leakage.values()) / len(m.leakage)
                self.close(n, where, float(val) * self.punit, mean, abs_=self.t["leakage_abs"])
            elif n in ("dont_use", "dont_touch"):
                # a cell with no logic is kept away from synthesis and the resizer; a logic
                # cell is not
                self.eq(n, where, val, "false" if logic else "true")
            elif n == "is_clock_cell":
                # CTS takes its buffers from the cells so marked: a clock buffer only
                if not info["clock"]:
                    self.bad(n, where, val, "absent (not a clock buffer)")
                else:
                    self.eq(n, where, val, "true")
            elif n in INFORMATIONAL:
                pass
            else:
                self.bad("unchecked", f"{where} attribute {n}", val, "a rule")
        whens = []
        for sg in g.groups:
            if sg.kind == "leakage_power" and logic:
                whens.append(self._leakage(sg, m, where))
            elif sg.kind == "pg_pin":
                self._pg_pin(sg, name, where)
            elif sg.kind == "pin" and sg.args[0] in info["inputs"]:
                pins_seen[sg.args[0]] = True
                self._input_pin(sg, m, where)
            elif sg.kind == "pin" and sg.args[0] in info["outputs"]:
                pins_seen[sg.args[0]] = True
                self._output_pin(sg, m, where, info)
            else:
                self.bad("unchecked", f"{where} group {sg.kind} {sg.args}", "", "a rule")
        for p in info["inputs"] + info["outputs"]:
            if p not in pins_seen:
                self.bad("pin", where, sorted(pins_seen), f"a pin {p}")
        if info["clock"] and g.get("is_clock_cell") is None:
            self.bad("is_clock_cell", where, None, "true (a clock buffer)")
        if logic:
            want = sorted(m.leakage)
            if sorted(w for w in whens if w) != want:
                self.bad("leakage_power when", where, sorted(w for w in whens if w), want)
        pg = sorted(sg.args[0] for sg in g.all("pg_pin"))
        if name in self.ports:
            power_ports = sorted(p for p in self.ports[name] if p.upper() in PG_TYPES)
            if pg != power_ports:
                self.bad("pg_pin", where, pg, power_ports, "(ports of the extracted cell)")

    def _leakage(self, g, m, where):
        when = g.get("when")
        if when is None or when.replace(" ", "") not in m.leakage:
            self.bad("leakage_power when", where, when, sorted(m.leakage))
            return None
        w = when.replace(" ", "")
        for a in g.attrs:
            if a.name == "value":
                self.close("leakage_power", f"{where} when {w}", float(a.values[0]) * self.punit,
                           m.leakage[w], abs_=self.t["leakage_abs"])
            elif a.name != "when":
                self.bad("unchecked", f"{where} leakage_power {a.name}", a.values, "a rule")
        return w

    def _pg_pin(self, g, cell, where):
        name = g.args[0]
        for a in g.attrs:
            v = a.values[0]
            if a.name == "pg_type":
                self.eq("pg_type", f"{where} {name}", v, PG_TYPES.get(name, "?"))
            elif a.name == "voltage_name":
                self.eq("voltage_name", f"{where} {name}", v, name)
            elif a.name == "physical_connection":
                self.eq("physical_connection", f"{where} {name}", v,
                        "device_layer" if name in ("VPB", "VNB") else "?")
            elif a.name == "related_bias_pin":
                self.eq("related_bias_pin", f"{where} {name}", v,
                        {"VPWR": "VPB", "VGND": "VNB"}.get(name, "?"))
            else:
                self.bad("unchecked", f"{where} pg_pin {a.name}", v, "a rule")

    def _input_pin(self, g, m, where):
        name = g.args[0]
        w = f"{where} pin {name}"
        fig = (float(self.ch["figure_slew"]), float(self.ch["figure_load"]))
        meas_c = {ie: m.points[fig][ie].cin for ie in ("rise", "fall")}
        vals = {}
        for a in g.attrs:
            n, v = a.name, a.values[0]
            if n == "direction":
                self.eq(n, w, v, "input")
            elif n in ("related_power_pin", "related_ground_pin"):
                self.eq(n, w, v, "VPWR" if "power" in n else "VGND")
            elif n in ("capacitance", "rise_capacitance", "fall_capacitance"):
                vals[n] = float(v) * self.cunit
            elif n == "max_transition":
                self.eq(n, w, v, self.lim["max_transition"] / self.tunit)
            else:
                self.bad("unchecked", f"{w} {n}", v, "a rule")
        for n in ("rise_capacitance", "fall_capacitance"):
            if n not in vals:
                self.bad(n, w, None, "a value")
            else:
                self.close(n, w, vals[n], meas_c[n.split("_")[0]], abs_=0.0)
        if "capacitance" not in vals:
            self.bad("capacitance", w, None, "a value")
        else:
            # the one pin capacitance is the larger edge's (worst case for the driver)
            self.close("capacitance", w, vals["capacitance"], indep.largest(meas_c.values()),
                       abs_=0.0)
            if "rise_capacitance" in vals and "fall_capacitance" in vals:
                big = indep.largest([vals["rise_capacitance"], vals["fall_capacitance"]])
                if indep.exceeds(abs(vals["capacitance"] - big), 1e-6 * big):
                    self.bad("capacitance", w, vals["capacitance"] / self.cunit, big / self.cunit,
                             "(not the larger of rise_ and fall_capacitance)")

    def _output_pin(self, g, m, where, info):
        name = g.args[0]
        w = f"{where} pin {name}"
        timings, powers = g.all("timing"), g.all("internal_power")
        for a in g.attrs:
            n, v = a.name, a.values[0]
            if n == "direction":
                self.eq(n, w, v, "output")
            elif n in ("related_power_pin", "related_ground_pin"):
                self.eq(n, w, v, "VPWR" if "power" in n else "VGND")
            elif n == "max_capacitance":
                self._max_capacitance(float(v) * self.cunit, w)
            elif n == "max_transition":
                self.eq(n, w, float(v) * self.tunit, self.lim["max_transition"])
            elif n == "function":
                self._function(v, m, w, info, name)
            elif n == "power_down_function":
                self.eq(n, w, v.replace(" ", ""), "(!VPWR+VGND)")
            else:
                self.bad("unchecked", f"{w} {n}", v, "a rule")
        for sg in g.groups:
            if sg.kind not in ("timing", "internal_power"):
                self.bad("unchecked", f"{w} group {sg.kind}", sg.args, "a rule")
        rel = sorted(t.get("related_pin") or "" for t in timings)
        if rel != sorted(info["inputs"]):
            self.bad("timing related_pin", w, rel, sorted(info["inputs"]))
        rel = sorted(t.get("related_pin") or "" for t in powers)
        if rel != sorted(info["inputs"]):
            self.bad("internal_power related_pin", w, rel, sorted(info["inputs"]))
        for t in timings:
            self._timing(t, m, w)
        for p in powers:
            self._power(p, m, w)

    def _max_capacitance(self, v, w):
        """v (pF) at most limits.max_capacitance x drive; at the largest table slew and load v,
        no output transition the bench simulates exceeds limits.max_transition at any corner;
        MAXCAP_STEP past v one does at the worst corner, unless v is that cap (then the cap, not
        the transition, is what limits the load)."""
        cell = self.cell_name
        cap = float(self.lim["max_capacitance"]) * drive(cell)
        tmax = float(self.lim["max_transition"])
        if v > cap * (1 + 1e-9):
            self.bad("max_capacitance", w, v, f"at most {cap:g}",
                     "(limits.max_capacitance x the name's drive)")
        at, past = limit_points(v)

        def worst(point):
            """(transition ns, corner) of the slower output edge at `point`, every spec corner;
            None where the bench has no settled measurement there."""
            out = []
            for cn in self.s["corners"]:
                m = self.limits.get(cell, {}).get(cn)
                try:
                    es = [m.by_output(*point, oe) for oe in ("rise", "fall")]
                except (AttributeError, KeyError):
                    return None
                if not all(e.settled and math.isfinite(e.transition) for e in es):
                    return None
                out.append((max(e.transition for e in es), cn))
            return max(out)

        for point in (at,) if v >= cap * (1 - 1e-9) else (at, past):
            if worst(point) is None:
                self.bad("max_capacitance", w, v, f"a bench measurement at {point} (ns, pF) "
                         "at every corner", "(no bench measurement)")
                return
        t, cn = worst(at)
        if t > tmax:
            self.bad("max_capacitance", w, v, f"a load whose transition is at most {tmax:g} ns",
                     f"(bench: over max_transition: {t:.4f} ns at {cn}, {at[0]:g} ns input)")
        if v < cap * (1 - 1e-9):
            t, cn = worst(past)
            if t <= tmax:
                self.bad("max_capacitance", w, v, f"the largest load whose transition is at most "
                         f"{tmax:g} ns", f"(bench: not the largest: {past[1]:g} pF still gives "
                         f"{t:.4f} ns at {cn})")

    def _function(self, fn, m, w, info, pin):
        """The function is the bench's own for the cell at every input state, and each input
        state's static output level the bench saw is the function's."""
        v = self.c.vdd
        tt = self.s["tolerances"]
        inp = info["inputs"][0]
        mine = info["function"].get(pin)
        for state in (0, 1):
            env = {inp: state}
            try:
                got, want = eval_function(fn, env), eval_function(mine, env)
            except (ValueError, KeyError, IndexError, TypeError) as e:
                self.bad("function", w, fn, mine, str(e))
                return
            if got != want:
                self.bad("function", f"{w} when {inp}={state}", fn, mine, "(the bench's function)")
        for state, level in m.dc.items():
            env = {inp: 0 if state.startswith("!") else 1}
            want = eval_function(fn, env)
            ok = level >= tt["function_vhigh"] * v if want else level <= tt["function_vlow"] * v
            if not ok:
                self.bad("function", f"{w} when {state}", f"{fn} = {want}", f"{level:.4g} V")

    def _timing(self, t, m, w):
        sense_seen = None
        for a in t.attrs:
            n, v = a.name, a.values[0]
            if n == "related_pin":
                pass
            elif n == "timing_type":
                self.eq(n, w, v, "combinational")
            elif n == "timing_sense":
                sense_seen = v
            else:
                self.bad("unchecked", f"{w} timing {n}", v, "a rule")
        # sense from the waveforms: which way the output went after each input edge
        dirs = {ie: {e[ie].out_edge for e in m.points.values()} for ie in ("rise", "fall")}
        if dirs == {"rise": {"rise"}, "fall": {"fall"}}:
            sense = "positive_unate"
        elif dirs == {"rise": {"fall"}, "fall": {"rise"}}:
            sense = "negative_unate"
        else:
            sense = f"no clean unate response {dirs}"
        if sense_seen != sense:
            self.bad("timing_sense", w, sense_seen, sense)
        for kind in TIMING_TABLES:
            grps = t.all(kind)
            if len(grps) != 1:
                self.bad(kind, w, f"{len(grps)} tables", "one")
                continue
            self._table(grps[0], kind, m, w, self.tunit,
                        lambda e: e.delay if kind.startswith("cell") else e.transition,
                        self.t["abs"])
        for sg in t.groups:
            if sg.kind not in TIMING_TABLES:
                self.bad("unchecked", f"{w} timing group {sg.kind}", sg.args, "a rule")

    def _power(self, p, m, w):
        for a in p.attrs:
            if a.name != "related_pin":
                self.bad("unchecked", f"{w} internal_power {a.name}", a.values, "a rule")
        # energies pass through zero, where 5 % of the entry is finer than the bench can
        # measure: below it the bench's own resolution (tolerances.energy_abs) governs, so that
        # a small entry scaled x2, x0.5 or x-1 is caught wherever the bench can see the change
        floor = self.t["energy_abs"]
        for kind in POWER_TABLES:
            grps = p.all(kind)
            if len(grps) != 1:
                self.bad(kind, w, f"{len(grps)} tables", "one")
                continue
            self._table(grps[0], kind, m, w, self.eunit, lambda e: e.energy, floor)
        for sg in p.groups:
            if sg.kind not in POWER_TABLES:
                self.bad("unchecked", f"{w} internal_power group {sg.kind}", sg.args, "a rule")

    def _table(self, g, kind, m, w, scale, pick, abs_):
        tab = libread.table(g, self.lib)
        want1 = slews()
        want2 = loads(self.cell_name)        # the cell's own drive's axis
        i1 = [x * self.tunit for x in tab.index_1]
        i2 = [x * self.cunit for x in tab.index_2]
        if not (_same(i1, want1) and _same(i2, want2)):
            self.bad(f"{kind} index", w, (i1, i2), (want1, want2))
            return
        # the template it names states the same axes (a reader that takes the template's)
        tkind = "power_lut_template" if kind in POWER_TABLES else "lu_table_template"
        name = g.args[0] if g.args else None
        if self.templates.get(name) != (tkind, drive(self.cell_name)):
            self.bad(f"{kind} template", w, name,
                     f"a {tkind} on the drive-{drive(self.cell_name):g} axis")
        if len(tab.values) != len(i1) or any(len(r) != len(i2) for r in tab.values):
            self.bad(f"{kind} shape", w, [len(r) for r in tab.values], (len(i1), len(i2)))
            return
        out_edge = "rise" if kind.startswith(("cell_rise", "rise")) else "fall"
        for a, s in enumerate(want1):
            for b, ld in enumerate(want2):
                try:
                    e = m.by_output(s, ld, out_edge)
                except KeyError as ex:
                    self.bad(kind, f"{w} ({s}, {ld})", tab.values[a][b], "a measured edge", str(ex))
                    continue
                if not e.settled:
                    self.bad(kind, f"{w} ({s}, {ld})", tab.values[a][b], "a settled output")
                self.close(kind, f"{w} ({s} ns, {ld} pF)", tab.values[a][b] * scale, pick(e), abs_)


def _same(got: list[float], want: list[float]) -> bool:
    return len(got) == len(want) and all(abs(x - y) <= 1e-9 for x, y in zip(got, want))


def check(text: str, corner: indep.Corner, measured: dict, areas: dict | None = None,
          ports: dict | None = None, limits: dict | None = None) -> list[Finding]:
    """Every entry of the Liberty `text` for `corner`.

    measured: cell -> indep.Measured (logic cells, every point of table_points); areas: cell ->
    um^2 of each built GDS (every built cell must be in the file); ports: cell -> ports of its
    extracted netlist; limits: cell -> corner -> indep.Measured at the limit_points of the
    file's max_capacitance (every spec corner, each file: the rule holds over all corners).
    Returns the findings (empty: all agree)."""
    try:
        lib = libread.parse(text)
    except (ValueError, IndexError) as e:
        return [Finding("syntax", "file", str(e), "a readable Liberty file")]
    w = _Walker(lib, corner, measured, areas or {}, ports or {}, limits or {})
    w.library()
    return w.f

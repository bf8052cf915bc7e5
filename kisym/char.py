"""Characterizer: NLDM timing, pin capacitance, internal energy and leakage of kisym cells with
ngspice (libngspice through ctypes), written out as Liberty and Verilog views.

One process per corner, the spec's corners in parallel; in each process the kit's models are
loaded once (one deck holds every cell of the run, each with its own supply, inputs and loads)
and every point is an `alter` plus a `tran` on that loaded circuit.

Measurement conventions (the Liberty header states the same units):
- Input ramps are linear; a 10-90 % slew S from spec `char.slews` is a 0-100 % ramp of S/0.8.
- Delay: input crossing `char.delay_threshold` of vdd to output crossing it (last crossings,
  so a Miller bump does not count). Transition: output `slew_lower` to `slew_upper` time.
- Internal energy per output transition, in pJ: vdd * (charge drawn from VPWR+VPB during the
  event, less the static current, less the charge that went into the external load C*dV when
  the output rose). Switching energy of the load is the STA tool's to add.
- Input capacitance: charge the input source delivers over one full edge / vdd, at the spec's
  figure point (char.figure_slew, char.figure_load) on the related output; rise_ and
  fall_capacitance from the rising and falling edge, capacitance = the larger.
- Leakage per input state from a DC operating point at gmin = LEAK_GMIN (see there): vdd *
  current out of VPWR+VPB, in nW; cell_leakage_power is the mean over the states.
"""
from __future__ import annotations

import itertools
import os
import pickle
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from kisym import ROOT, kit, liberty, spec
from kisym.netlist import subckt_blocks, subckt_names, subckt_ports

PG_LOGIC = (("VPWR", "primary_power"), ("VGND", "primary_ground"),
            ("VPB", "nwell"), ("VNB", "pwell"))
POWER_NETS = ("VPWR", "VPB")      # both draw from the one supply source
GROUND_NETS = ("VGND", "VNB")


# ngspice's default gmin (S) sits across every reverse-biased junction: at 3.3 V it alone draws
# gmin*V^2 = 0.011 nW per junction, more than the 5 V devices really leak at 25 C (INV010 with
# A=1: 2e-5 nW). Leakage operating points therefore run at LEAK_GMIN, where the figures no longer
# move with gmin; transients keep the default (their static current is subtracted at GMIN).
GMIN = 1e-12
LEAK_GMIN = 1e-18


class CharError(RuntimeError):
    pass


# ---------------------------------------------------------------- the cells, as data

@dataclass(frozen=True)
class CellDef:
    """What the characterizer needs to know about a cell.

    kind: 'comb' (timing arcs from `outputs` and `senses`), 'seq' (flops: not yet),
    'physical' (no logic: TAP, FILL; Liberty gets area and pg_pins only)."""
    name: str
    kind: str = "comb"
    inputs: tuple[str, ...] = ()
    outputs: tuple[tuple[str, str], ...] = ()           # (pin, Liberty function)
    senses: tuple[tuple[str, str, str], ...] = ()       # (input, output, timing_sense)
    pg_pins: tuple[tuple[str, str], ...] = PG_LOGIC
    footprint: str | None = None
    max_capacitance: float | None = None                 # pF; None: spec limits.max_capacitance

    def function(self, out: str) -> str:
        return dict(self.outputs)[out]


CELLS: dict[str, CellDef] = {
    "INV010": CellDef("INV010", inputs=("A",), outputs=(("Y", "!A"),),
                      senses=(("A", "Y", "negative_unate"),), footprint="inv"),
    # More combinational cells are one line each, e.g.
    #   "NAND2_010": CellDef("NAND2_010", inputs=("A", "B"), outputs=(("Y", "!(A&B)"),),
    #                        senses=(("A", "Y", "negative_unate"), ("B", "Y", "negative_unate"))),
    #   "BUF010": CellDef("BUF010", inputs=("A",), outputs=(("X", "A"),),
    #                     senses=(("A", "X", "positive_unate"),)),
    # Sequential cells (SDFFR, EDFF) take kind="seq" and get their own arcs (CK->Q, setup/hold,
    # recovery/removal) in characterize_sequential().
    "TAP": CellDef("TAP", kind="physical", pg_pins=(("VPWR", "primary_power"), ("VGND", "primary_ground"))),
    "FILL": CellDef("FILL", kind="physical", pg_pins=(("VPWR", "primary_power"), ("VGND", "primary_ground"))),
}


def sensitizing_states(cdef: CellDef, inp: str, out: str) -> list[dict[str, int]]:
    """Side-input states under which `inp` toggles `out` (each as {pin: 0/1}, inp excluded)."""
    tree = liberty.parse_function(cdef.function(out))
    others = [p for p in cdef.inputs if p != inp]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        if liberty.eval_function(tree, {**env, inp: 0}) != liberty.eval_function(tree, {**env, inp: 1}):
            states.append(env)
    return states


def derived_sense(cdef: CellDef, inp: str, out: str) -> str:
    tree = liberty.parse_function(cdef.function(out))
    dirs = set()
    for env in sensitizing_states(cdef, inp, out):
        dirs.add(liberty.eval_function(tree, {**env, inp: 1}))
    if not dirs:
        raise CharError(f"{cdef.name}: {out} does not depend on {inp}")
    return {frozenset({1}): "positive_unate", frozenset({0}): "negative_unate"}.get(
        frozenset(dirs), "non_unate")


# ---------------------------------------------------------------- netlists

# netlist reading lives in kisym.netlist (shared with the extraction wrapper)


# ---------------------------------------------------------------- results

@dataclass
class ArcResult:
    related: str
    output: str
    sense: str
    side: dict[str, int]
    tables: dict[str, list[list[float]]] = field(default_factory=dict)
    # cell_rise, cell_fall, rise_transition, fall_transition (ns); rise_power, fall_power (pJ)


@dataclass
class CellResult:
    cell: str
    corner: str
    netlist: str
    subckt: str
    slews: list[float]
    loads: list[float]
    arcs: list[ArcResult] = field(default_factory=list)
    caps: dict[str, tuple[float, float]] = field(default_factory=dict)   # pin: (rise, fall) pF
    leakage: list[tuple[str, float]] = field(default_factory=list)      # (when, nW)
    runs: int = 0


@dataclass
class CornerResult:
    corner: str
    cells: list[CellResult]
    seconds: float          # wall time of the corner's process, models load included
    load_seconds: float


@dataclass
class Job:
    cell: str
    netlist: str
    subckt: str


# ---------------------------------------------------------------- the bench

def _corner(name: str) -> dict:
    c = spec.corners()[name]
    return {"name": name, "process": c["process"], "temp": float(c["temp"]), "vdd": float(c["vdd"])}


def _crossings(t: list[float], v: list[float], level: float, rising: bool) -> list[float]:
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[k - 1] + (t[k] - t[k - 1]) * (a / (a - b)))
    return out


def _integral(t: list[float], y: list[float], t0: float = float("-inf"), t1: float = float("inf")) -> float:
    s = 0.0
    for k in range(1, len(t)):
        if t[k] <= t0 or t[k - 1] >= t1:
            continue
        s += 0.5 * (y[k] + y[k - 1]) * (t[k] - t[k - 1])
    return s


def _when(env: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in env.items())


class Bench:
    """One corner's loaded deck with several cells, and the measurements on it."""

    T0 = 0.1e-9              # ramp start: the op point before it is the initial state
    SETTLE = 1e-3            # output within this fraction of vdd of its rail at tstop
    MAX_DOUBLINGS = 6

    def __init__(self, corner: str, jobs: list[Job], run_dir: str | Path):
        from kisym.signoff.ngspice import Shared
        self.c = _corner(corner)
        self.s = spec.load()
        ch = self.s["char"]
        self.slews = [float(x) for x in ch["slews"]]
        self.loads = [float(x) for x in ch["loads"]]
        self.step = float(ch["tran_step_ps"]) * 1e-12
        self.th = float(ch["delay_threshold"])
        self.lo, self.hi = float(ch["slew_lower"]), float(ch["slew_upper"])
        self.fig = (float(ch["figure_slew"]), float(ch["figure_load"]))
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.jobs = jobs
        self.defs = [CELLS[j.cell] for j in jobs]
        self.deck = self.run_dir / f"char_{corner}.sp"
        self.deck.write_text(self._deck_text())
        self.ng = Shared.get(self.run_dir)
        t = time.monotonic()
        self.ng.source(self.deck)
        self.load_seconds = time.monotonic() - t
        self.runs = 0
        self._istatic: dict = {}

    # -- deck
    def _n(self, k: int, pin: str) -> str:
        if pin in POWER_NETS:
            return f"c{k}_vpwr"
        if pin in GROUND_NETS:
            return f"c{k}_vgnd"
        return f"c{k}_{pin.lower()}"

    def _deck_text(self) -> str:
        kitroot = kit.root()
        vdd = self.c["vdd"]
        lines = [f"* kisym characterization bench, corner {self.c['name']}",
                 f".lib {kitroot}/libs.tech/combined/sky130.lib.spice {self.c['process']}",
                 ".option num_threads=1",
                 f".temp {self.c['temp']:g}"]
        seen: dict[str, str] = {}
        saves = []
        for k, (j, d) in enumerate(zip(self.jobs, self.defs)):
            body = subckt_blocks(j.netlist)
            for nm in subckt_names(j.netlist):
                if nm.lower() in seen and seen[nm.lower()] != j.netlist:
                    raise CharError(f"subckt {nm} defined by both {seen[nm.lower()]} and {j.netlist}")
            if not any(nm.lower() in seen for nm in subckt_names(j.netlist)):
                lines.append(f"* from {j.netlist}")
                lines.append(body.rstrip())
            for nm in subckt_names(j.netlist):
                seen[nm.lower()] = j.netlist
            ports = subckt_ports(j.netlist, j.subckt)
            known = {p.upper(): p for p in (*d.inputs, *(o for o, _ in d.outputs), *(n for n, _ in d.pg_pins))}
            nodes = []
            for p in ports:
                if p.upper() not in known:
                    raise CharError(f"{j.netlist}: port {p} of {j.subckt} is not a pin of {d.name}")
                nodes.append(self._n(k, known[p.upper()]))
            missing = set(known) - {p.upper() for p in ports}
            if missing:
                raise CharError(f"{j.netlist}: {j.subckt} lacks ports {sorted(missing)}")
            lines += [f"vdd_{k} c{k}_vpwr 0 {vdd:g}", f"vss_{k} c{k}_vgnd 0 0",
                      f"x_{k} {' '.join(nodes)} {j.subckt}"]
            for p in d.inputs:
                lines.append(f"vin_{k}_{p.lower()} {self._n(k, p)} 0 pwl(0 0 1 0)")
                saves += [f"v({self._n(k, p)})", f"i(vin_{k}_{p.lower()})"]
            for o, _ in d.outputs:
                lines.append(f"cl_{k}_{o.lower()} {self._n(k, o)} 0 {self.fig[1] * 1e-12:g}")
                saves.append(f"v({self._n(k, o)})")
            saves.append(f"i(vdd_{k})")
        lines.append(".save " + " ".join(saves))
        lines.append(".end")
        return "\n".join(lines) + "\n"

    # -- runs
    def _set_input(self, k: int, pin: str, pwl: list[float]) -> None:
        pts = " ".join(f"{x:.6g}" for x in pwl)
        self.ng.cmd(f"alter @vin_{k}_{pin.lower()}[pwl] = [ {pts} ]")

    def _set_const(self, k: int, pin: str, level: int) -> None:
        v = self.c["vdd"] * level
        self._set_input(k, pin, [0, v, 1, v])

    def _edge(self, k: int, d: CellDef, inp: str, out: str, side: dict[str, int],
              rising_in: bool, slew: float, load: float, out_rises: bool) -> dict[str, float]:
        """One input edge at (slew ns, load pF): delay and output transition (ns), internal
        energy (pJ), and the input's charge over the edge as a capacitance (pF)."""
        vdd = self.c["vdd"]
        ramp = slew * 1e-9 / (self.hi - self.lo)
        v0, v1 = (0.0, vdd) if rising_in else (vdd, 0.0)
        for o, _ in d.outputs:
            self.ng.cmd(f"alter cl_{k}_{o.lower()} = {(load if o == out else self.fig[1]) * 1e-12:.6g}")
        for p, lv in side.items():
            self._set_const(k, p, lv)
        self._set_input(k, inp, [0, v0, self.T0, v0, self.T0 + ramp, v1])
        # Time after the ramp: a generous first guess (200 ns per pF), doubled until the output
        # has settled, so that the supply charge of the whole event is integrated.
        tail = 1e-9 + load * 1e-12 * 2e5
        target = vdd if out_rises else 0.0
        nin, nout = self._n(k, inp), self._n(k, out)
        for _ in range(self.MAX_DOUBLINGS + 1):
            tstop = self.T0 + ramp + tail
            self.ng.cmd(f"tran {self.step:.6g} {tstop:.6g}")
            self.runs += 1
            t = self.ng.vector("time")
            vi, vo = self.ng.vector(nin), self.ng.vector(nout)
            idd, iin = self.ng.vector(f"vdd_{k}#branch"), self.ng.vector(f"vin_{k}_{inp.lower()}#branch")
            self.ng.destroy_all()
            if abs(vo[-1] - target) <= self.SETTLE * vdd:
                break
            tail *= 2
        else:
            raise CharError(f"{d.name} {self.c['name']}: {out} did not settle to {target:g} V after "
                            f"{inp} {'rise' if rising_in else 'fall'} (slew {slew}, load {load}); "
                            f"last {vo[-1]:.4g} V")
        lv = self.th * vdd
        tin = _crossings(t, vi, lv, rising_in)
        tout = _crossings(t, vo, lv, out_rises)
        tlo = _crossings(t, vo, self.lo * vdd, out_rises)
        thi = _crossings(t, vo, self.hi * vdd, out_rises)
        if not (tin and tout and tlo and thi):
            raise CharError(f"{d.name} {self.c['name']}: {out} did not cross its thresholds")
        delay = tout[-1] - tin[-1]
        trans = abs(thi[-1] - tlo[-1])
        # Supply charge during the event, less the static current before and after it. The
        # static currents come from operating points: a sample of the transient current is
        # no estimate of it (trapezoidal integration rings point to point; the integral is
        # right, single samples are not).
        final = {**side, inp: 1 if rising_in else 0}
        q_dd = -_integral(t, idd)
        q_static = -(idd[0] * (tin[-1] - t[0]) + self._static(k, final) * (t[-1] - tin[-1]))
        q_load = max(0.0, load * 1e-12 * (vo[-1] - vo[0]))
        energy = vdd * (q_dd - q_static - q_load)
        q_in = abs(_integral(t, iin))
        return {"delay": delay * 1e9, "trans": trans * 1e9, "energy": energy * 1e12,
                "cin": q_in / vdd * 1e12}

    def cell(self, k: int) -> CellResult:
        d, j = self.defs[k], self.jobs[k]
        if d.kind == "seq":
            return characterize_sequential(self, k)
        res = CellResult(d.name, self.c["name"], j.netlist, j.subckt, self.slews, self.loads)
        if d.kind == "physical":
            return res
        runs0 = self.runs
        caps: dict[str, list[float]] = {}
        for inp, out, sense in d.senses:
            if derived_sense(d, inp, out) != sense:
                raise CharError(f"{d.name}: {inp}->{out} stated {sense}, function says "
                                f"{derived_sense(d, inp, out)}")
            if sense == "non_unate":
                raise CharError(f"{d.name}: non_unate arcs are not characterized yet")
            side = sensitizing_states(d, inp, out)[0]
            arc = ArcResult(inp, out, sense, side)
            for rising_in in (True, False):
                out_rises = rising_in == (sense == "positive_unate")
                o = "rise" if out_rises else "fall"
                tabs = {f"cell_{o}": [], f"{o}_transition": [], f"{o}_power": []}
                for s in self.slews:
                    rows = {key: [] for key in tabs}
                    for ld in self.loads:
                        m = self._edge(k, d, inp, out, side, rising_in, s, ld, out_rises)
                        rows[f"cell_{o}"].append(m["delay"])
                        rows[f"{o}_transition"].append(m["trans"])
                        rows[f"{o}_power"].append(m["energy"])
                    for key in tabs:
                        tabs[key].append(rows[key])
                arc.tables.update(tabs)
                m = self._edge(k, d, inp, out, side, rising_in, self.fig[0], self.fig[1], out_rises)
                caps.setdefault(inp, [0.0, 0.0])[0 if rising_in else 1] = max(
                    caps.get(inp, [0.0, 0.0])[0 if rising_in else 1], m["cin"])
            res.arcs.append(arc)
        res.caps = {p: (v[0], v[1]) for p, v in caps.items()}
        res.leakage = self.leakage(k)
        for p in d.inputs:
            self._set_const(k, p, 0)
        res.runs = self.runs - runs0
        return res

    def _static(self, k: int, env: dict[str, int], gmin: float = GMIN) -> float:
        """Supply branch current (A, ngspice sign) of cell k at rest in input state env."""
        key = (k, tuple(sorted(env.items())), gmin)
        if key not in self._istatic:
            for p, lv in env.items():
                self._set_const(k, p, lv)
            if gmin != GMIN:
                self.ng.cmd(f"option gmin={gmin:g}")
            try:
                self.ng.cmd("op")
            finally:
                if gmin != GMIN:
                    self.ng.cmd(f"option gmin={GMIN:g}")
            self.runs += 1
            self._istatic[key] = self.ng.vector(f"vdd_{k}#branch")[0]
            self.ng.destroy_all()
        return self._istatic[key]

    def leakage(self, k: int) -> list[tuple[str, float]]:
        d = self.defs[k]
        out = []
        for bits in itertools.product((0, 1), repeat=len(d.inputs)):
            env = dict(zip(d.inputs, bits))
            out.append((_when(env), -self._static(k, env, LEAK_GMIN) * self.c["vdd"] * 1e9))
        return out


def characterize_sequential(bench: Bench, k: int) -> CellResult:
    """Flops: CK->Q tables, setup/hold (bracketing search seeded from the neighbouring entry,
    a step-count limit), recovery/removal for reset. Comes with SDFFR/EDFF."""
    raise CharError(f"{bench.defs[k].name}: sequential characterization is not written yet")


# Cells per deck. Every point simulates every cell of its deck (the others sit static, but
# their devices are still evaluated), so a deck of many cells makes each point slower; each
# new deck loads the models again (about 4.5 s). Measured with hand netlists: INV alone 13 ms
# a point, INV+NAND2+BUF in one deck 33 ms a point. Four is a first choice; measure again
# when the flops come.
CELLS_PER_DECK = 4


def characterize_corner(corner: str, jobs: list[Job], run_dir: str | Path,
                        per_deck: int = CELLS_PER_DECK) -> CornerResult:
    """Every job's cell at one corner, in this process."""
    t = time.monotonic()
    cells, load = [], 0.0
    for g in range(0, len(jobs), per_deck):
        b = Bench(corner, jobs[g:g + per_deck], Path(run_dir) / f"deck{g // per_deck}")
        load += b.load_seconds
        cells += [b.cell(k) for k in range(len(b.jobs))]
    return CornerResult(corner, cells, time.monotonic() - t, load)


def characterize(cell: str, corner: str, netlist_path: str | Path, subckt_name: str | None = None,
                 run_dir: str | Path | None = None) -> CellResult:
    """One cell at one corner in this process. netlist_path: hand CDL or a Magic extraction
    (with parasitics); subckt_name defaults to the cell name."""
    run_dir = Path(run_dir) if run_dir else ROOT / "build" / "char"
    job = Job(cell, str(Path(netlist_path).resolve()), subckt_name or cell)
    return characterize_corner(corner, [job], run_dir).cells[0]


# ---------------------------------------------------------------- views

def _table(tab: list[list[float]], slews, loads) -> liberty.Table:
    return liberty.Table(list(slews), list(loads), [list(r) for r in tab])


def cell_width(cell: str, gds_dir: str | Path | None) -> float:
    """Cell width in um from the GDS's prBoundary, else from the committed LEF's SIZE."""
    from kisym.rules import LAYERS
    if gds_dir and (Path(gds_dir) / f"{cell}.gds").is_file():
        import gdstk
        lib = gdstk.read_gds(str(Path(gds_dir) / f"{cell}.gds"))
        top = next((c for c in lib.cells if c.name == cell), None)
        if top is not None:
            lay, dt = LAYERS["prbound"]
            boxes = [p.bounding_box() for p in top.get_polygons(layer=lay, datatype=dt)]
            if boxes:
                return round(max(b[1][0] for b in boxes) - min(b[0][0] for b in boxes), 6)
    for lef in sorted((ROOT / "views" / "lef").glob("*.lef")):
        m = re.search(r"MACRO\s+" + re.escape(cell) + r"\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                      lef.read_text(), re.S)
        if m:
            return float(m.group(1))
    raise CharError(f"{cell}: no width (no {cell}.gds with a prBoundary in {gds_dir}, no LEF)")


def to_liberty(corner: str, results: list[CellResult], widths: dict[str, float],
               source: str) -> liberty.Library:
    s = spec.load()
    c = _corner(corner)
    ch = s["char"]
    lib = liberty.Library(
        name=f"{s['library']}__{corner}", corner=corner, process=1.0, temperature=c["temp"],
        voltage=c["vdd"], slews=[float(x) for x in ch["slews"]], loads=[float(x) for x in ch["loads"]],
        delay_threshold=float(ch["delay_threshold"]), slew_lower=float(ch["slew_lower"]),
        slew_upper=float(ch["slew_upper"]), default_max_transition=float(s["limits"]["max_transition"]),
        comment=f"kisym {corner}: process {c['process']}, {c['temp']:g} C, {c['vdd']:g} V; "
                f"characterized with ngspice on {source}; internal power in pJ")
    height = float(s["frame"]["row_height"])
    byname = {r.cell: r for r in results}
    for name in [n for n in CELLS if n in byname]:
        d, r = CELLS[name], byname[name]
        area = widths[name] * height
        if d.kind == "physical":
            # No logic: area and pg_pins only, so a netlist that keeps its taps links in STA
            # without black boxes; dont_use keeps synthesis and the resizer off it.
            lib.cells.append(liberty.Cell(name, area, list(d.pg_pins), dont_use=True, dont_touch=True))
            continue
        cell = liberty.Cell(name, area, list(d.pg_pins), footprint=d.footprint,
                            leakage=list(r.leakage),
                            cell_leakage_power=sum(v for _, v in r.leakage) / len(r.leakage))
        for p in d.inputs:
            rc, fc = r.caps[p]
            cell.pins.append(liberty.Pin(p, "input", capacitance=max(rc, fc),
                                         rise_capacitance=rc, fall_capacitance=fc))
        for o, fn in d.outputs:
            pin = liberty.Pin(o, "output", function=fn,
                              max_capacitance=d.max_capacitance or float(s["limits"]["max_capacitance"]),
                              max_transition=float(s["limits"]["max_transition"]))
            for a in (a for a in r.arcs if a.output == o):
                pin.timing.append(liberty.Timing(a.related, a.sense, tables={
                    k: _table(a.tables[k], r.slews, r.loads) for k in liberty.TIMING_TABLES}))
                pin.internal_power.append(liberty.Power(a.related, tables={
                    k: _table(a.tables[k], r.slews, r.loads) for k in liberty.POWER_TABLES}))
            cell.pins.append(pin)
        lib.cells.append(cell)
    return lib


@dataclass
class ViewsReport:
    libs: dict[str, Path]
    verilog: Path
    seconds: dict[str, float]          # per corner, wall time of its process
    load_seconds: dict[str, float]
    source: str                         # "extracted-rc" or "cdl"
    netlists: dict[str, str]


def run_corners(corners: list[str], jobs: list[Job], run_dir: Path, parallel: int = 2) -> list[CornerResult]:
    """characterize_corner for each corner, each in its own Python process (libngspice holds
    one circuit per process), at most `parallel` at a time. Plain subprocesses rather than
    multiprocessing: nothing re-imports the caller's __main__, nothing forks a loaded ngspice."""
    run_dir = Path(run_dir).resolve()
    pending = list(corners)
    running: list[tuple[str, subprocess.Popen, Path]] = []
    done: dict[str, CornerResult] = {}
    while pending or running:
        while pending and len(running) < parallel:
            cn = pending.pop(0)
            d = Path(run_dir) / cn
            d.mkdir(parents=True, exist_ok=True)
            with open(d / "job.pkl", "wb") as f:
                pickle.dump((cn, jobs, str(d)), f)
            err = open(d / "worker.err", "w")
            proc = subprocess.Popen([sys.executable, "-m", "kisym.char", str(d / "job.pkl"),
                                     str(d / "result.pkl")], stdout=err, stderr=err,
                                    stdin=subprocess.DEVNULL, cwd=d,
                                    env=dict(os.environ, OMP_NUM_THREADS="1"))
            err.close()
            running.append((cn, proc, d))
        cn, proc, d = running.pop(0)
        if proc.wait() != 0 or not (d / "result.pkl").is_file():
            for _, p2, _ in running:
                p2.wait()
            tail = (d / "worker.err").read_text(errors="replace")[-3000:]
            raise CharError(f"characterization of corner {cn} failed (exit {proc.returncode}):\n{tail}")
        with open(d / "result.pkl", "rb") as f:
            done[cn] = pickle.load(f)
    return [done[c] for c in corners]


def _worker_main(argv: list[str]) -> int:
    with open(argv[0], "rb") as f:
        corner, jobs, run_dir = pickle.load(f)
    res = characterize_corner(corner, jobs, run_dir)
    with open(argv[1] + ".tmp", "wb") as f:
        pickle.dump(res, f)
    os.replace(argv[1] + ".tmp", argv[1])
    return 0


def netlists_for(cells: list[str], gds_dir: str | Path | None, run_dir: Path) -> tuple[list[Job], str]:
    """The netlist each cell is characterized from: the Magic extraction with parasitics of
    gds_dir/<cell>.gds when gds_dir is given, else the hand CDL (development only)."""
    jobs = []
    for c in cells:
        if CELLS[c].kind == "physical":
            continue
        if gds_dir:
            from kisym.signoff import magic
            ex = magic.extract(Path(gds_dir) / f"{c}.gds", c, run_dir / "extract" / c, "rc")
            if not getattr(ex, "ran", True):
                raise CharError(f"{c}: extraction with parasitics did not run: {ex.why}")
            net = Path(ex)
            names = subckt_names(net)
            sub = next((n for n in names if n.lower() == c.lower()), names[-1] if names else c)
        else:
            net, sub = ROOT / "views" / "cdl" / f"{c}.cdl", c
        jobs.append(Job(c, str(Path(net).resolve()), sub))
    return jobs, ("magic extraction with parasitics (rc)" if gds_dir else "hand CDL")


def build_views(out_dir: str | Path, gds_dir: str | Path | None = None, run_dir: str | Path | None = None,
                cells: list[str] | None = None, widths: dict[str, float] | None = None,
                corners: list[str] | None = None) -> ViewsReport:
    """Characterize `cells` (default: every cell in CELLS) at every spec corner, one process per
    corner in parallel, and write out_dir/lib/<library>__<corner>.lib and
    out_dir/verilog/<library>.v. With gds_dir the cells are extracted from gds_dir/<cell>.gds
    with parasitics (the views to commit); without it the hand CDL is used."""
    from kisym import verilog
    out_dir = Path(out_dir).resolve()
    run_dir = (Path(run_dir) if run_dir else ROOT / "build" / "char").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    cells = list(cells) if cells else list(CELLS)
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        raise CharError(f"no characterization data for {unknown}")
    kit.root()                                   # a missing kit stops here, as NoKit
    corners = corners or list(spec.corners())
    jobs, source = netlists_for(cells, gds_dir, run_dir)
    w = {c: (widths or {}).get(c) or cell_width(c, gds_dir) for c in cells}
    results = run_corners(corners, jobs, run_dir)
    libs = {}
    lname = spec.library()
    for cr in results:
        phys = [CellResult(c, cr.corner, "", "", [], []) for c in cells if CELLS[c].kind == "physical"]
        lib = to_liberty(cr.corner, cr.cells + phys, w, source)
        libs[cr.corner] = liberty.write(lib, out_dir / "lib" / f"{lname}__{cr.corner}.lib")
    vpath = verilog.write(libs, out_dir / "verilog" / f"{lname}.v")
    return ViewsReport(libs, vpath, {r.corner: r.seconds for r in results},
                       {r.corner: r.load_seconds for r in results}, source,
                       {j.cell: j.netlist for j in jobs})


if __name__ == "__main__":
    # Worker entry (run_corners): python -m kisym.char JOB.pkl RESULT.pkl
    # (through the imported module, so the pickled results name kisym.char classes, not __main__)
    from kisym.char import _worker_main as _main
    raise SystemExit(_main(sys.argv[1:]))

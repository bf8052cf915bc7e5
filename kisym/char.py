"""Characterization, orchestrated: which cells, which corners, one worker process per corner and
deck (libngspice holds one circuit per process), and the views written from the results
(Liberty, Verilog, LEF) all or none.

The jobs are split along the bench's jobs, the flow one way: kisym.bench (the loaded ngspice
deck: sources, alter, tran, vectors, static currents) <- kisym.comb (combinational arcs) and
kisym.seq (flops: CK->Q, setup/hold, pulse widths, clock and data pin power, leakage per stored
state) <- kisym.char (this module: jobs, workers, max_capacitance, Liberty and views).  Their
measurement conventions are stated in those modules and in the Liberty header.
"""
from __future__ import annotations

import math
import os
import pickle
import re
import signal
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from kisym import ROOT, bench, comb, files, kit, liberty, seq, spec
# the bench's names, as callers (tests, sizing scripts) know them from here
from kisym.bench import (GMIN, LEAK_GMIN, ArcResult, CellResult, CharError,  # noqa: F401
                         ConstraintResult, Job, PinPower)
from kisym.logic import Logic, derived_sense, sensitizing_states  # noqa: F401
from kisym.netlist import subckt_names

# ---------------------------------------------------------------- the cells, as data

# A cell's pins, functions and timing senses are stated once, beside its symbolic description
# (kisym.logic.Logic, read through kisym.cells); the characterizer only reads them.
CellDef = Logic


def cell_defs(names: list[str] | None = None) -> dict[str, Logic]:
    """Map cell -> its logic, for `names` (default: every cell of the width map)."""
    from kisym import cells
    return {n: cells.logic(n) for n in (names or cells.names())}


# ---------------------------------------------------------------- results

@dataclass
class CornerResult:
    corner: str
    cells: list[CellResult]
    seconds: float          # wall time of the corner's process, models load included
    load_seconds: float
    root: str = ""          # kisym.ROOT of that process: run_corners takes only its own checkout's


# ---------------------------------------------------------------- the bench


class Bench(bench.Bench):
    """The bench (kisym.bench) with each cell's characterization by its kind: kisym.comb for a
    combinational cell, kisym.seq for a flop."""

    def cell(self, k: int) -> CellResult:
        if self.defs[k].kind == "seq":
            return seq.characterize(self, k)
        return comb.characterize(self, k)

    def figure(self, k: int, slew: float | None = None, load: float | None = None) -> dict:
        if self.defs[k].kind == "seq":
            return seq.figure(self, k, slew, load)
        return comb.figure(self, k, slew, load)

    def leakage(self, k: int) -> list[tuple[str, float]]:
        return comb.leakage(self, k)


# Cells per deck. Every point simulates every cell of its deck (the others sit static, but
# their devices are still evaluated), so a deck of many cells makes each point slower: with
# INV010 and the three CLKBUFs extracted with R and C in one deck a corner took 298 s, one cell
# a deck (each in its own process, see run_corners) 30 s for the slowest.
CELLS_PER_DECK = 1


def characterize_corner(corner: str, jobs: list[Job], run_dir: str | Path,
                        per_deck: int = CELLS_PER_DECK, first_deck: int = 0) -> CornerResult:
    """Every job's cell at one corner, in this process (decks numbered from first_deck)."""
    t = time.monotonic()
    cells, load = [], 0.0
    for g in range(0, len(jobs), per_deck):
        b = Bench(corner, jobs[g:g + per_deck], Path(run_dir) / f"deck{first_deck + g // per_deck}")
        load += b.load_seconds
        cells += [b.cell(k) for k in range(len(b.jobs))]
    return CornerResult(corner, cells, time.monotonic() - t, load, str(ROOT))


def characterize(cell: str, corner: str, netlist_path: str | Path, subckt_name: str | None = None,
                 run_dir: str | Path | None = None, logic: Logic | None = None) -> CellResult:
    """One cell at one corner in this process. netlist_path: source CDL or a Magic extraction
    (with parasitics); subckt_name defaults to the cell name, logic to its description's."""
    run_dir = Path(run_dir) if run_dir else ROOT / "build" / "char"
    job = Job(cell, str(Path(netlist_path).resolve()), subckt_name or cell,
              logic or cell_defs([cell])[cell])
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


def max_capacitances(results: list[CornerResult], defs: dict[str, Logic] | None = None) -> dict[str, float]:
    """Each output's max_capacitance: the largest load, up to limits.max_capacitance times the
    drive, at which no output transition of any arc, input slew or corner exceeds
    limits.max_transition (interpolated along the load axis, rounded down to 0.1 fF): the
    library never promises a load its own tables call too slow.  (STA with a routed net's
    parasitics sees the far end's slew, some 9 % above the table's at the same load.)"""
    s = spec.load()
    tmax = float(s["limits"]["max_transition"])
    defs = defs or cell_defs()
    out: dict[str, float] = {}
    for cr in results:
        for r in cr.cells:
            d = defs[r.cell]
            cap = float(s["limits"]["max_capacitance"]) * d.drive
            for a in r.arcs:
                for key in ("rise_transition", "fall_transition"):
                    for row in a.tables.get(key, []):
                        for k, (lo, hi) in enumerate(zip(r.loads, r.loads[1:])):
                            t0, t1 = row[k], row[k + 1]
                            if t1 > tmax >= t0:
                                cap = min(cap, lo + (hi - lo) * (tmax - t0) / (t1 - t0))
                        if row and row[0] > tmax:
                            cap = min(cap, r.loads[0])
            key = f"{r.cell}"
            out[key] = min(out.get(key, cap), cap)
    return {k: math.floor(v * 1e4 + 1e-9) / 1e4 for k, v in out.items()}


def criterion() -> str:
    """The flops' constraint criterion as the Liberty header states it (values from spec.yaml)."""
    ch = spec.load()["char"]
    return (f"setup, hold, recovery, removal and min_pulse_width: a data edge (a clock pulse, "
            f"the release or the pulse of a clear or preset) passes when the flop "
            f"captures the value it should and its CK->Q is at most "
            f"{liberty.fmt(100 * float(ch['constraint_pushout']))} % over its settled value (data far "
            f"from the clock; a clear's or preset's pulse: its own delay); where that value leaves "
            f"Q still, Q moves at most "
            f"{liberty.fmt(100 * float(ch['constraint_glitch']))} % of vdd; the constraint is the "
            f"boundary, searched to {liberty.fmt(1000 * float(ch['constraint_resolution']))} ps "
            f"(its passing end; at most {int(ch['constraint_steps'])} bracket doublings and as many "
            f"halvings) at the figure load {liberty.fmt(float(ch['figure_load']))} pF")


def to_liberty(corner: str, results: list[CellResult], widths: dict[str, float],
               source: str, max_caps: dict[str, float] | None = None,
               defs: dict[str, Logic] | None = None) -> liberty.Library:
    """The Liberty of `results` at `corner`; defs: each cell's logic (default: the
    descriptions of the width map), cells in the map's order."""
    s = spec.load()
    c = bench.corner(corner)
    ch = s["char"]
    lib = liberty.Library(
        name=f"{s['library']}__{corner}", corner=corner, process=1.0, temperature=c["temp"],
        voltage=c["vdd"], slews=[float(x) for x in ch["slews"]], loads=[float(x) for x in ch["loads"]],
        delay_threshold=float(ch["delay_threshold"]), slew_lower=float(ch["slew_lower"]),
        slew_upper=float(ch["slew_upper"]), default_max_transition=float(s["limits"]["max_transition"]),
        comment=f"kisym {corner}: process {c['process']}, {c['temp']:g} C, {c['vdd']:g} V; "
                f"characterized with ngspice on {source}; internal power in pJ; " + criterion(),
        constraint_slews=[float(x) for x in ch["constraint_slews"]])
    height = float(s["frame"]["row_height"])
    byname = {r.cell: r for r in results}
    defs = defs or cell_defs()
    for name in [n for n in defs if n in byname]:
        d, r = defs[name], byname[name]
        area = widths[name] * height
        if d.kind == "physical":
            # No logic: area and pg_pins only, so a netlist that keeps its taps links in STA
            # without black boxes; dont_use keeps synthesis and the resizer off it.
            lib.cells.append(liberty.Cell(name, area, list(d.pg_pins), dont_use=True, dont_touch=True))
            continue
        cell = liberty.Cell(name, area, list(d.pg_pins), footprint=d.footprint,
                            leakage=list(r.leakage),
                            cell_leakage_power=sum(v for _, v in r.leakage) / len(r.leakage),
                            load_scale=d.drive, clock_cell=d.clock_cell)
        if d.seq is not None:
            q = d.seq
            cell.ff = liberty.FF(q.state, q.state_n, q.clocked_on, q.next_state, q.clear, q.preset)
        for p in d.inputs:
            rc, fc = r.caps[p]
            pin = liberty.Pin(p, "input", capacitance=max(rc, fc), rise_capacitance=rc,
                              fall_capacitance=fc, clock=p == d.clock,
                              min_pulse_width_high=r.pulses.get((p, "high")),
                              min_pulse_width_low=r.pulses.get((p, "low")))
            for pw in (w for w in r.pin_power if w.pin == p):
                pin.internal_power.append(liberty.Power(None, when=pw.when, tables={
                    "rise_power": liberty.Table(list(r.slews), [], [list(pw.rise)]),
                    "fall_power": liberty.Table(list(r.slews), [], [list(pw.fall)])}))
            for cr in (x for x in r.constraints if x.pin == p):
                pin.timing.append(liberty.Timing(cr.related, None, cr.timing_type, tables={
                    k: _table(cr.tables[k], r.constraint_slews, r.constraint_slews)
                    for k in liberty.CONSTRAINT_TABLES if k in cr.tables}))
            cell.pins.append(pin)
        for o, fn in d.outputs:
            pin = liberty.Pin(o, "output", function=fn,
                              max_capacitance=(max_caps or {}).get(name) or d.max_capacitance
                              or float(s["limits"]["max_capacitance"]) * d.drive,
                              max_transition=float(s["limits"]["max_transition"]))
            # a clear's (preset's) arc has Q's one edge only
            for a in (a for a in r.arcs if a.output == o):
                pin.timing.append(liberty.Timing(a.related, a.sense, a.timing_type, tables={
                    k: _table(a.tables[k], r.slews, r.loads) for k in liberty.TIMING_TABLES
                    if k in a.tables}))
                pin.internal_power.append(liberty.Power(a.related, tables={
                    k: _table(a.tables[k], r.slews, r.loads) for k in liberty.POWER_TABLES
                    if k in a.tables}))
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
    lef: Path | None = None
    results: list[CornerResult] = field(default_factory=list)   # what the Liberty files hold


# Workers at once: the CI runner's two cores.
PARALLEL = 2


def run_corners(corners: list[str], jobs: list[Job], run_dir: Path, parallel: int = PARALLEL) -> list[CornerResult]:
    """characterize_corner for each corner, each in its own Python process (libngspice holds
    one circuit per process), at most `parallel` at a time. Plain subprocesses rather than
    multiprocessing: nothing re-imports the caller's __main__, nothing forks a loaded ngspice.

    The workers run this checkout's code and spec (see worker_command). A worker that fails,
    or any exception, KeyboardInterrupt or SystemExit here, stops every running worker (see
    _stop) before it propagates; a worker's result.pkl is complete or absent."""
    if parallel < 1:
        raise ValueError(f"parallel must be 1 or more, not {parallel}")
    twice = sorted({c for c in corners if list(corners).count(c) > 1})
    if twice:
        raise ValueError(f"corner(s) {', '.join(twice)} given twice (one run folder each)")
    run_dir = Path(run_dir).resolve()
    # One worker per corner and deck: a libngspice that has loaded the models once loads them
    # again more slowly each time (7 s, 18 s, 31 s, 43 s, 68 s for five decks in one process),
    # so each process loads one deck and ends.
    groups = [jobs[g:g + CELLS_PER_DECK] for g in range(0, len(jobs), CELLS_PER_DECK)] or [[]]
    # corners interleaved: every corner starts at once, so a corner that fails fails early;
    # the flops' decks first (each takes several times a combinational cell's), so that the
    # short ones fill the cores at the end
    order = sorted(range(len(groups)), key=lambda k: not any(j.logic.kind == "seq" for j in groups[k]))
    pending = [(cn, k, groups[k]) for k in order for cn in corners]
    running: dict[tuple, tuple[subprocess.Popen, Path]] = {}
    done: dict[tuple, CornerResult] = {}
    try:
        while pending or running:
            while pending and len(running) < parallel:
                cn, k, grp = pending.pop(0)
                d = run_dir / cn / f"task{k}"
                running[cn, k] = (_start_worker(cn, grp, d, run_dir / cn, k), d)
            finished = [t for t, (proc, _) in running.items() if proc.poll() is not None]
            for t in finished:
                proc, d = running.pop(t)
                done[t] = _result(t[0], proc, d)
            if running and not finished:
                # Every worker is looked at each round, not only the oldest, so that a failing
                # corner stops the run at once instead of after the others' tens of seconds.
                time.sleep(WAIT_POLL_S)
    except BaseException:
        _stop([proc for proc, _ in running.values()])
        for _, d in running.values():
            for tmp in files.temporaries(d / "result.pkl"):
                tmp.unlink(missing_ok=True)
        raise
    out = []
    for cn in corners:
        parts = [done[cn, k] for k in range(len(groups))]
        out.append(CornerResult(cn, [c for r in parts for c in r.cells], sum(r.seconds for r in parts),
                                sum(r.load_seconds for r in parts), parts[0].root))
    return out


# How often run_corners looks at its running workers (s).
WAIT_POLL_S = 0.1
# A stopped worker gets STOP_POLLS looks, STOP_POLL_S apart, to go after SIGTERM before SIGKILL.
STOP_POLLS = 50
STOP_POLL_S = 0.02

# The worker's whole program. The invoking checkout goes first on sys.path: `python -m
# kisym.char` would import whichever kisym was installed last (another clone, with another spec)
# and pickle that clone's results. Should another kisym still come in (root holds none), the
# worker stops before doing anything, naming both.
_WORKER_CODE = """\
import sys
from pathlib import Path
root = Path(sys.argv[1]).resolve()
sys.path.insert(0, str(root))
try:
    import kisym
except ImportError as e:
    sys.exit(f"kisym worker: no kisym in the invoking checkout {root}: {e}")
if Path(kisym.ROOT).resolve() != root:
    sys.exit(f"kisym worker: imported kisym from {kisym.__file__}, not from the invoking checkout {root}")
from kisym.char import _worker_main
raise SystemExit(_worker_main(sys.argv[2:]))
"""


def worker_command(root: str | Path, job: str | Path, result: str | Path) -> list[str]:
    """The command line of one characterization worker: this Python, the checkout `root` first
    on its path, the pickled (corner, jobs, run_dir) in `job`, the CornerResult to `result`."""
    return [sys.executable, "-c", _WORKER_CODE, str(Path(root).resolve()), str(os.getpid()),
            str(job), str(result)]


def _start_worker(corner: str, jobs: list[Job], d: Path, bench_dir: Path | None = None,
                  first_deck: int = 0) -> subprocess.Popen:
    d.mkdir(parents=True, exist_ok=True)
    result = d / "result.pkl"
    result.unlink(missing_ok=True)             # a result left by an earlier run is not this one's
    files.write_text(d / "job.pkl", pickle.dumps((corner, jobs, str(bench_dir or d), first_deck)))
    with open(d / "worker.err", "w") as err:
        # Its own session (process group): a Ctrl-C at the terminal reaches only this process,
        # which then stops the group as a whole (_stop); nothing in it outlives the run.
        return subprocess.Popen(worker_command(ROOT, d / "job.pkl", result), stdout=err, stderr=err,
                                stdin=subprocess.DEVNULL, cwd=d, start_new_session=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))


def _result(corner: str, proc: subprocess.Popen, d: Path) -> CornerResult:
    path = d / "result.pkl"
    if proc.returncode != 0 or not path.is_file():
        tail = (d / "worker.err").read_text(errors="replace")[-3000:]
        raise CharError(f"characterization of corner {corner} failed (exit {proc.returncode}; "
                        f"{d / 'worker.err'}):\n{tail}")
    with open(path, "rb") as f:
        res = pickle.load(f)
    if type(res) is not CornerResult or res.root != str(ROOT) or res.corner != corner:
        raise CharError(f"{path}: a {type(res).__module__}.{type(res).__qualname__} for corner "
                        f"{getattr(res, 'corner', '?')} from the checkout {getattr(res, 'root', '?')!r}, "
                        f"not this checkout's ({ROOT}) result for {corner}")
    return res


def _signal_group(proc: subprocess.Popen, sig: int) -> None:
    # Only a leader not yet reaped: its group id cannot have been handed to another process.
    if proc.poll() is None:
        try:
            os.killpg(proc.pid, sig)
        except ProcessLookupError:
            pass


def _stop(procs: list[subprocess.Popen]) -> None:
    """SIGTERM to each worker's process group, SIGKILL to what is left after STOP_POLLS polls,
    and every worker reaped before this returns."""
    # A second Ctrl-C (or a SIGTERM) must not cut the stopping short and leave workers running;
    # it is delivered when this returns.
    try:
        held = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})
    except (AttributeError, OSError, ValueError):
        held = None
    try:
        for p in procs:
            _signal_group(p, signal.SIGTERM)
        for _ in range(STOP_POLLS):
            if all(p.poll() is not None for p in procs):
                break
            time.sleep(STOP_POLL_S)
        for p in procs:
            _signal_group(p, signal.SIGKILL)
        for p in procs:
            p.wait()
    finally:
        if held is not None:
            signal.pthread_sigmask(signal.SIG_SETMASK, held)


def _die_with_parent(parent: int) -> None:
    """Belt and braces to run_corners's own stopping: the kernel kills this worker when the
    process that started it dies, even by SIGKILL, which leaves that process no cleanup."""
    import ctypes
    try:
        libc = ctypes.CDLL(None, use_errno=True)
        if libc.prctl(1, signal.SIGKILL, 0, 0, 0) != 0:          # PR_SET_PDEATHSIG
            return
    except (OSError, AttributeError):
        return                                                   # not Linux: the parent's stop alone
    if os.getppid() != parent:
        os._exit(1)                                              # it died before the line above


def _worker_main(argv: list[str]) -> int:
    """A worker's work (see _WORKER_CODE): argv is [parent pid, job.pkl, result.pkl]."""
    if len(argv) != 3:
        raise SystemExit(f"kisym worker: want PARENT_PID JOB.pkl RESULT.pkl, got {argv}")
    parent, job, result = argv
    _die_with_parent(int(parent))
    with open(job, "rb") as f:
        corner, jobs, run_dir, first = pickle.load(f)
    res = characterize_corner(corner, jobs, run_dir, first_deck=first)
    files.write_text(result, pickle.dumps(res))
    return 0


def netlists_for(cells: list[str], gds_dir: str | Path | None, run_dir: Path) -> tuple[list[Job], str]:
    """The netlist each cell is characterized from: the Magic extraction with parasitics of
    gds_dir/<cell>.gds when gds_dir is given, else the source CDL (development only)."""
    jobs = []
    defs = cell_defs(cells)
    for c in cells:
        if defs[c].kind == "physical":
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
        jobs.append(Job(c, str(Path(net).resolve()), sub, defs[c]))
    return jobs, ("magic extraction with parasitics (rc)" if gds_dir else "source CDL")


def build_views(out_dir: str | Path, gds_dir: str | Path | None = None, run_dir: str | Path | None = None,
                cells: list[str] | None = None, widths: dict[str, float] | None = None,
                corners: list[str] | None = None, log=None) -> ViewsReport:
    """Characterize `cells` (default: every cell of the width map) at every spec corner, one process per
    corner in parallel, and write out_dir/lib/<library>__<corner>.lib,
    out_dir/verilog/<library>.v and out_dir/lef/<library>.lef (every cell of the library). With
    gds_dir the cells are extracted from gds_dir/<cell>.gds with parasitics (the views to
    commit); without it the source CDL is used.

    All or nothing: every text is made in memory first and the files are written together
    (kisym.files.write_all), so a failure or an interrupt anywhere leaves out_dir as it was.
    log(step, seconds), when given, hears of each step as it ends."""
    from kisym import lef, verilog
    log = log or (lambda step, secs: None)
    t0 = time.monotonic()
    out_dir = Path(out_dir).resolve()
    run_dir = (Path(run_dir) if run_dir else ROOT / "build" / "char").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    from kisym import cells as C
    cells = list(cells) if cells else C.names()
    unknown = [c for c in cells if c not in C.names()]
    if unknown:
        raise CharError(f"no cell {' '.join(unknown)} in the width map")
    defs = cell_defs(cells)            # a cell without its logic stops here, naming the line
    for c in cells:
        C.cdl(c)                       # ... and one without its source CDL
    kit.root()                                   # a missing kit stops here, as NoKit
    # before the characterization: a description that does not build stops the run in a
    # second, not after minutes of simulation
    lef_text = lef.text()
    log("cells built, LEF made", time.monotonic() - t0)
    corners = corners or list(spec.corners())
    t0 = time.monotonic()
    jobs, source = netlists_for(cells, gds_dir, run_dir)
    log(f"extraction with parasitics ({len(jobs)} cells)", time.monotonic() - t0)
    w = {c: (widths or {}).get(c) or cell_width(c, gds_dir) for c in cells}
    t0 = time.monotonic()
    results = run_corners(corners, jobs, run_dir)
    caps = max_capacitances(results)
    for r in results:
        log(f"characterization {r.corner} (in parallel)", r.seconds)
    t0 = time.monotonic()
    lname = spec.library()
    libs: dict[str, Path] = {}
    texts: dict[Path, str] = {}
    for cr in results:
        phys = [CellResult(c, cr.corner, "", "", [], []) for c in cells if defs[c].kind == "physical"]
        lib = to_liberty(cr.corner, cr.cells + phys, w, source, caps)
        libs[cr.corner] = out_dir / "lib" / f"{lname}__{cr.corner}.lib"
        texts[libs[cr.corner]] = liberty.dumps(lib)
    vpath = out_dir / "verilog" / f"{lname}.v"
    texts[vpath] = verilog.text({c: texts[p] for c, p in libs.items()})
    lpath = out_dir / "lef" / f"{lname}.lef"
    texts[lpath] = lef_text
    files.write_all(texts)
    log(f"views written ({len(texts)} files)", time.monotonic() - t0)
    return ViewsReport(libs, vpath, {r.corner: r.seconds for r in results},
                       {r.corner: r.load_seconds for r in results}, source,
                       {j.cell: j.netlist for j in jobs}, lpath, results)

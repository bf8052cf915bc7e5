"""Independent ngspice bench for the Liberty checks and the function tests.

Shares no code with the characterizer (kisym/char.py, kisym/signoff/ngspice.py,
kisym/liberty.py): it writes plain decks, runs `ngspice -b` as a subprocess and reads the
`meas` lines from stdout.  One deck per corner, so that the kit's models (about 3 s) load once
per corner; in it each cell is one instance with its own supply and load, and a `.control`
loop runs one transient per table point and input edge, the cells side by side, point after
point (cells_deck); the corners run as processes side by side.  Each run covers its point's
ramp and SETTLE_NS after it, at the bench's own step (BENCH_STEP_PS) and reltol (header()).

What it measures (the definitions the Liberty header and the characterizer's doc state):
- input: a linear ramp whose 10-90 % time (spec char.slew_lower/upper) is the table slew;
- delay: input 50 % to output 50 % (char.delay_threshold); transition: output 10-90 %;
- the output edge that follows each input edge, found from the waveform, not assumed;
- input capacitance per input edge (charge method): the charge the input source delivers over
  the whole edge and its settling, divided by vdd;
- internal energy per output edge: vdd times the charge drawn from VPWR (+VPB, one source)
  over the edge and its settling, less C_load * vdd^2 when the output rose (that charge went
  into the external load, and the STA tool adds the load's switching energy itself);
- leakage per input state: vdd times the DC current out of VPWR (+VPB), input held at a rail,
  at a gmin far below the default (see header()).
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from kisym import kit, spec

BENCH_STEP_PS = 2.0     # the bench's own transient step (see cells_deck)

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({_NUM})(?:\s|$)", re.I)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def corners() -> list[Corner]:
    return [Corner(n, c["process"], float(c["temp"]), float(c["vdd"]))
            for n, c in spec.corners().items()]


def corner(name: str) -> Corner:
    return next(c for c in corners() if c.name == name)


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Port order from the `.subckt` line (continuation lines included), as written."""
    lines = Path(netlist).read_text().splitlines()
    for k, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == name.lower():
            ports = w[2:]
            for nxt in lines[k + 1:]:
                if not nxt.startswith("+"):
                    break
                ports += nxt[1:].split()
            return [p for p in ports if "=" not in p]
    raise KeyError(f"{netlist}: no .subckt {name}")


def continuous_models(process: str) -> list[str]:
    """The kit's `.lib <process>` section of combined/sky130.lib.spice without its legacy
    discrete models: its `.param` lines and its `.include continuous/...` files (the parameters
    of the corner, the global options, the FET, BJT, diode, R and C models), not the
    `corners/` and `rescap/` files (RF, vpp caps, SONOS, SRAM).  Those took 5.8 of a deck's 5.9 s
    of loading, and no bench deck uses them (the cells are 5 V FETs, diodes and parasitics): a
    netlist that did would fail on an unknown model.  Every figure of 111 runs of both flops of
    every kind, and the leakage of 12 states, at the three corners, equals its value with the
    whole section to the last printed digit; every bench deck's header loads these."""
    lib = kit.path("libs.tech/combined/sky130.lib.spice")
    out, inside = [], False
    for line in lib.read_text().splitlines():
        w = line.split()
        if w[:2] == [".lib", process]:
            inside = True
        elif inside and w[:1] == [".endl"]:
            return out
        elif inside and w[:1] == [".param"]:
            out.append(line)
        elif inside and w[:1] == [".include"] and w[1].strip('"').startswith("continuous/"):
            out.append(f".include {lib.parent / w[1].strip(chr(34))}")
    raise ValueError(f"{lib}: no section .lib {process}")


def header(c: Corner, netlists: list[Path], title: str) -> list[str]:
    out = [f"* {title}", ".option num_threads=1",
           # tighter than the default: 50 % crossings hold to well under 1 ps
           ".option reltol=1e-4", ".option klu", ".option seed=1",
           # the default gmin (1e-12 S) across each reverse-biased junction alone draws
           # 3.3 pA at 3.3 V, more than the devices leak; leakage stops moving below 1e-18
           # (checked down to 1e-21, equal to 6 digits), and the timing does not notice it
           ".option gmin=1e-21",
           *continuous_models(c.process), f".temp {c.temp:g}"]
    return out + [f".include {Path(n).resolve()}" for n in netlists]


@dataclass
class Deck:
    lines: list
    run_dir: Path
    name: str


def _parse(stdout: str) -> dict[str, float]:
    res = {}
    for line in stdout.splitlines():
        m = _MEAS.match(line)
        if m:
            res[m.group(1).lower()] = float(m.group(2))
    return res


# An ngspice stderr line that reports a failure, whatever its prefix ("Error: no such device or
# model name v9" after an `alter` of a source the deck lacks: ngspice exits 0 and runs on with
# the stimulus it had).  A measure that cannot be made says "Error: measure NAME ... : out of
# interval" on a good run: its value is absent and the caller judges that, so those lines are
# not errors here.  Seen on good runs besides them: gmin stepping notes and "Warning: Dynamic
# gmin stepping failed" (true gmin stepping then completes).
_STDERR_ERROR = re.compile(r"(^|\s)(error|fatal|cannot|can't|unknown|not found|no such)", re.I)
_MEASURE_LINE = re.compile(r"^Error: measure\s+\S+\s.*:\s*out of interval\s*$", re.I)


def stderr_errors(text: str) -> list[str]:
    """The lines of an ngspice -b stderr that report a failure (not a measure out of interval)."""
    return [ln.strip() for ln in text.splitlines()
            if _STDERR_ERROR.search(ln) and not _MEASURE_LINE.match(ln.strip())]


def run_decks(decks: list[Deck], parallel: int = 2) -> list[dict[str, float]]:
    """Run each deck with `ngspice -b` (at most `parallel` at once, the next one started as soon
    as any ends); every `meas` result by lower-case name.  A measurement that failed is absent;
    callers decide what that means."""
    env = dict(os.environ, OMP_NUM_THREADS="1", TMPDIR="/tmp")

    def one(d: Deck) -> dict[str, float]:
        d.run_dir.mkdir(parents=True, exist_ok=True)
        # ngspice reads .spiceinit from its cwd; HOME points there too so a user's file cannot
        (d.run_dir / ".spiceinit").write_text(SPICEINIT)
        (d.run_dir / f"{d.name}.sp").write_text("\n".join(d.lines + [".end", ""]))
        with open(d.run_dir / f"{d.name}.out", "w") as out, \
                open(d.run_dir / f"{d.name}.err", "w") as err:
            rc = subprocess.run(["ngspice", "-b", f"{d.name}.sp"], cwd=d.run_dir, stdout=out,
                                stderr=err, stdin=subprocess.DEVNULL,
                                env=dict(env, HOME=str(d.run_dir))).returncode
        err_text = (d.run_dir / f"{d.name}.err").read_text(errors="replace")
        if rc != 0:
            raise RuntimeError(f"ngspice failed on {d.run_dir / d.name}.sp (rc {rc}): "
                               f"{err_text[-1500:]}")
        bad = stderr_errors(err_text)
        if bad:
            raise RuntimeError(f"ngspice reported errors on {d.run_dir / d.name}.sp (it exits 0 "
                               f"and simulates on after them): {'; '.join(bad[:5])}")
        return _parse((d.run_dir / f"{d.name}.out").read_text(errors="replace"))

    with ThreadPoolExecutor(max_workers=max(1, parallel)) as pool:
        futures = [pool.submit(one, d) for d in decks]
        try:
            return [f.result() for f in futures]
        finally:
            for f in futures:
                f.cancel()          # a failure stops the decks not started yet


def instance(subckt: str, ports: list[str], nets: dict[str, str], inst: str) -> str:
    up = {k.upper(): v for k, v in nets.items()}
    missing = [p for p in ports if p.upper() not in up]
    if missing:
        raise KeyError(f"{subckt}: ports {missing} have no net in the bench")
    return f"X{inst} {' '.join(up[p.upper()] for p in ports)} {subckt}"


def ramp_time(slew: float) -> float:
    """0-100 % ramp (s) of a linear input whose 10-90 % time is `slew` ns."""
    ch = spec.load()["char"]
    return slew * 1e-9 / (ch["slew_upper"] - ch["slew_lower"])


@dataclass
class Edge:
    """One input edge at one table point."""
    out_edge: str          # 'rise' / 'fall' / 'none'
    delay: float           # ns
    transition: float      # ns
    energy: float          # pJ, internal (module doc)
    cin: float             # pF, charge method
    settled: bool          # within tolerances.bench_settle of its rail at the end of the run


@dataclass
class Measured:
    corner: Corner
    points: dict = field(default_factory=dict)    # (slew, load) -> {'rise'|'fall' (input): Edge}
    leakage: dict = field(default_factory=dict)   # '!A' / 'A' -> W
    dc: dict = field(default_factory=dict)        # '!A' / 'A' -> output volts

    def by_output(self, slew: float, load: float, out_edge: str) -> Edge:
        hits = [e for e in self.points[(slew, load)].values() if e.out_edge == out_edge]
        if len(hits) != 1:
            raise KeyError(f"{self.corner.name} ({slew}, {load}): {len(hits)} input edges "
                           f"give an output {out_edge}")
        return hits[0]


SETTLE_NS = 12.0     # after the ramp: > 10 output time constants at 80 fF in the slow corner


def cell_deck(netlist: Path, subckt: str, c: Corner, points: list[tuple[float, float]],
              run_dir: Path, inp: str = "A", out: str = "Y", tag: str = "lib") -> Deck:
    """Every point twice (input rise, input fall), each its own transient."""
    return cells_deck([(netlist, subckt, "")], c, points, run_dir, inp, out,
                      f"{tag}_{subckt}_{c.name}", f"independent bench {subckt} {c.name}")


def cells_deck(jobs: list[tuple], c: Corner, points: list[tuple[float, float]],
               run_dir: Path, inp: str = "A", out: str = "Y", name: str | None = None,
               title: str | None = None) -> Deck:
    """cell_deck for several cells in one deck, so that the kit's models load once for all:
    jobs are (netlist, subckt, prefix), the prefix (lower case, [a-z0-9_]) set before every
    node and measurement name of that cell (read_cell(..., pre=prefix) reads them back); a job
    (netlist, subckt, prefix, its_points) is simulated at its own points instead of `points`,
    and one (netlist, subckt, prefix, its_points, (inp, out)) through its own pins.

    Each cell is one instance with its own input source, supply and load.  A `.control` loop
    runs one transient per point index and input edge: every cell at its own k-th point, the
    input PWLs and loads altered in between, each run's results dropped after its `meas` lines
    (`destroy all`).  A transient's cost grows faster than its instances (each kit transistor
    carries its own copy of the binned models): all 52 runs of a table as instances of one
    transient cost about three times as much as the runs one after another.  A cell whose
    points are done stays in the circuit, its input held, and costs its share of each run."""
    ch = spec.load()["char"]
    lo, hi, mid = ch["slew_lower"], ch["slew_upper"], ch["delay_threshold"]
    v = c.vdd
    names = " ".join(j[1] for j in jobs)
    L = header(c, list(dict.fromkeys(j[0] for j in jobs)),
               title or f"independent bench {names} {c.name}")
    t0 = 0.5e-9
    cells, saves = [], []
    for job in jobs:
        netlist, subckt, pre = job[:3]
        pts = job[3] if len(job) > 3 else points
        ci, co = job[4] if len(job) > 4 else (inp, out)
        a, y, vp = f"a{pre}", f"y{pre}", f"vp{pre}"
        nets = {ci: a, co: y, "VPWR": vp, "VPB": vp, "VGND": "0", "VNB": "0"}
        L += [f"VA{pre} {a} 0 PWL(0 0 1e-9 0)", f"VP{pre} {vp} 0 {v:g}",
              instance(subckt, subckt_ports(netlist, subckt), nets, f"u{pre}"),
              f"CL{pre} {y} 0 1f"]
        saves += [f"v({a})", f"v({y})", f"i(VP{pre})", f"i(VA{pre})"]
        cells.append((pre, a, y, list(pts)))
    ctl = [".control", "save " + " ".join(saves)]
    for k in range(max((len(x[3]) for x in cells), default=0)):
        for e, (v0, v1) in (("r", (0, v)), ("f", (v, 0))):
            run, meas, tstop = [], [], 0.0
            for pre, a, y, pts in cells:
                if k >= len(pts):
                    if k == len(pts) and e == "r":     # done: its input held at 0 V from now on
                        run.append(f"alter @VA{pre}[pwl] = [ 0 0 1e-9 0 ]")
                    continue
                slew, load = pts[k]
                ramp = ramp_time(slew)
                tend = t0 + ramp + SETTLE_NS * 1e-9
                tstop = max(tstop, tend)
                n = f"{pre}{e}{k}"
                pwl = f"[ 0 {v0:g} {t0:.6e} {v0:g} {t0 + ramp:.6e} {v1:g} ]"
                run += [f"alter CL{pre} = {load:g}p", f"alter @VA{pre}[pwl] = {pwl}"]
                trig = "RISE=1" if e == "r" else "FALL=1"
                meas += [f"meas tran y0_{n} FIND v({y}) AT={t0:.6e}",
                         f"meas tran y1_{n} FIND v({y}) AT={tend:.6e}"]
                for oe, cross in (("r", "RISE=LAST"), ("f", "FALL=LAST")):
                    meas.append(f"meas tran d{oe}_{n} TRIG v({a}) VAL={mid * v:g} {trig} "
                                f"TARG v({y}) VAL={mid * v:g} {cross}")
                meas += [f"meas tran tr_{n} TRIG v({y}) VAL={lo * v:g} RISE=LAST "
                         f"TARG v({y}) VAL={hi * v:g} RISE=LAST",
                         f"meas tran tf_{n} TRIG v({y}) VAL={hi * v:g} FALL=LAST "
                         f"TARG v({y}) VAL={lo * v:g} FALL=LAST",
                         f"meas tran qp_{n} INTEG i(VP{pre}) FROM=0 TO={tend:.6e}",
                         f"meas tran qa_{n} INTEG i(VA{pre}) FROM=0 TO={tend:.6e}"]
                # leakage and static levels: each transient starts from the DC operating
                # point, so t=0 of the first point's two runs holds the input at each rail
                if k == 0:
                    meas += [f"meas tran il_{pre}{e} FIND i(VP{pre}) AT=0",
                             f"meas tran yl_{pre}{e} FIND v({y}) AT=0"]
            # the bench's own step, set here and not from the characterizer's settings; with
            # reltol 1e-4 it is converged (a 0.5 ps run moved no delay by more than 0.2 ps);
            # the run ends 0.2 ns past its last measurement
            ctl += run + [f"tran {BENCH_STEP_PS:g}p {tstop + 0.2e-9:.6e}"] + meas + ["destroy all"]
    L += ctl + ["quit", ".endc"]
    return Deck(L, Path(run_dir), name or f"bench_{c.name}")


def read_cell(r: dict[str, float], c: Corner, points: list[tuple[float, float]],
              inp: str = "A", pre: str = "") -> Measured:
    ch = spec.load()["char"]
    lo, hi = ch["slew_lower"], ch["slew_upper"]
    settle = float(spec.load()["tolerances"]["bench_settle"])
    v = c.vdd
    m = Measured(c)
    for k, (slew, load) in enumerate(points):
        m.points[(slew, load)] = {}
        for e, ie in (("r", "rise"), ("f", "fall")):
            n = f"{pre}{e}{k}"
            y0, y1 = r.get(f"y0_{n}", math.nan), r.get(f"y1_{n}", math.nan)
            if y0 < lo * v and y1 > hi * v:
                oe = "rise"
            elif y0 > hi * v and y1 < lo * v:
                oe = "fall"
            else:
                oe = "none"
            rail = v if oe == "rise" else 0.0
            settled = oe != "none" and abs(y1 - rail) <= settle * v
            d = r.get(f"d{oe[0]}_{n}", math.nan) * 1e9
            tt = r.get(f"t{oe[0]}_{n}", math.nan) * 1e9
            e_vdd = -r.get(f"qp_{n}", math.nan) * v
            e_int = e_vdd - (load * 1e-12 * v * v if oe == "rise" else 0.0)
            cin = abs(r.get(f"qa_{n}", math.nan)) / v
            m.points[(slew, load)][ie] = Edge(oe, d, tt, e_int * 1e12, cin * 1e12, settled)
    # the 'r' instances start with the input low, the 'f' ones with it high
    m.leakage = {f"!{inp}": -r.get(f"il_{pre}r", math.nan) * v,
                 inp: -r.get(f"il_{pre}f", math.nan) * v}
    m.dc = {f"!{inp}": r.get(f"yl_{pre}r", math.nan), inp: r.get(f"yl_{pre}f", math.nan)}
    return m


def measure_cell(netlist: Path, subckt: str, corner_names: list[str], run_dir: Path,
                 points: list[tuple[float, float]] | None = None, inp: str = "A",
                 out: str = "Y", tag: str = "lib") -> dict[str, Measured]:
    """Every table point (default: all of spec char.slews x char.loads) at each corner."""
    ch = spec.load()["char"]
    if points is None:
        points = [(float(s), float(ld)) for s in ch["slews"] for ld in ch["loads"]]
    cs = [corner(n) for n in corner_names]
    decks = [cell_deck(netlist, subckt, c, points, Path(run_dir) / c.name, inp, out, tag)
             for c in cs]
    res = run_decks(decks)
    return {c.name: read_cell(r, c, points, inp=inp) for c, r in zip(cs, res)}


def largest(values) -> float:
    """max() of measures that never drops a failed one: NaN when any value is NaN, infinite or
    None, and when there is none.  max() alone keeps or drops a NaN by where it stands
    (max([nan, 1]) is nan, max([1, nan]) is 1), so a failed run could hide behind a good one;
    a NaN here fails every comparison that reads it (within, exceeds)."""
    vs = list(values)
    if not vs or not all(v is not None and math.isfinite(v) for v in vs):
        return math.nan
    return max(vs)


def exceeds(value, limit) -> bool:
    """value > limit, as the condition of a finding: True too when either is NaN or None, which
    `value > limit` reads as False (a pass)."""
    return not (value is not None and limit is not None and value <= limit)


def within(measured: float, ref: float, rel: float, abs_: float) -> bool:
    """The re-simulation gate: |ref - measured| <= max(rel * |measured|, abs)."""
    return (math.isfinite(ref) and math.isfinite(measured)
            and abs(ref - measured) <= max(rel * abs(measured), abs_))

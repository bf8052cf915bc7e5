"""Independent ngspice bench for the Liberty checks and the function tests.

Shares no code with the characterizer (kisym/char.py, kisym/signoff/ngspice.py,
kisym/liberty.py): it writes plain decks, runs `ngspice -b` as a subprocess and reads the
`.meas` lines from stdout.  Many instances go in one deck, so that the kit's models (about 3 s)
load once per corner.

Measurement definitions (the Liberty conventions this bench holds the views to):
- input: a linear ramp whose 10-90 % time (spec char.slew_lower/upper) is the table slew.
- delay: input 50 % to output 50 % (char.delay_threshold); transition: output 10-90 %.
- input capacitance per edge (charge method): the charge the input source delivers from the
  start of its ramp until the output has crossed its 50 % point, divided by vdd.
- internal energy per edge: energy drawn from VPWR (and VPB, tied to it) over the whole edge
  and its settling, minus the part the tool books as switching energy, 1/2 C_load vdd^2 per
  edge (the convention of the kit's own libraries); the fall edge therefore goes negative.
- leakage per input state: vdd times the DC current from VPWR (+VPB) with A held at 0 or vdd.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from kisym import kit, spec

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({_NUM})(?:\s|$)", re.I)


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


def _header(c: Corner, netlists: list[Path], title: str) -> list[str]:
    lib = kit.path("libs.tech/combined/sky130.lib.spice")
    out = [f"* {title}", ".option num_threads=1",
           # tighter than the defaults: 50 % crossings must hold to well under 1 ps
           ".option reltol=1e-4", ".option klu",
           f".lib {lib} {c.process}", f".temp {c.temp:g}", ".option seed=1"]
    out += [f".include {Path(n).resolve()}" for n in netlists]
    return out


def run_deck(lines: list[str], run_dir: Path, name: str) -> dict[str, float]:
    """Write `name`.sp, run ngspice -b, return every `.meas` result by (lower-case) name.

    A measurement that failed is absent from the dict; the caller decides what that means."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = run_dir / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    env = dict(os.environ, OMP_NUM_THREADS="1", TMPDIR="/tmp", HOME=str(run_dir))
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                       capture_output=True, text=True)
    (run_dir / f"{name}.out").write_text(p.stdout)
    (run_dir / f"{name}.err").write_text(p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} (rc {p.returncode}): {p.stderr[-800:]}")
    res = {}
    for line in p.stdout.splitlines():
        m = _MEAS.match(line)
        if m:
            res[m.group(1).lower()] = float(m.group(2))
    return res


def _instance(subckt: str, ports: list[str], nets: dict[str, str], inst: str) -> str:
    up = {k.upper(): v for k, v in nets.items()}
    try:
        conn = [up[p.upper()] for p in ports]
    except KeyError as e:
        raise KeyError(f"{subckt}: port {e} has no net in the bench") from None
    return f"X{inst} {' '.join(conn)} {subckt}"


@dataclass
class Point:
    slew: float     # ns, 10-90 %
    load: float     # pF


@dataclass
class ArcResult:
    """One table point of a one-input inverting or non-inverting cell, both input edges."""
    slew: float
    load: float
    # keyed by the output edge: 'rise' / 'fall'
    delay: dict = field(default_factory=dict)        # ns
    transition: dict = field(default_factory=dict)   # ns
    energy: dict = field(default_factory=dict)       # pJ, internal (see module doc)
    # keyed by the input edge
    out_edge: dict = field(default_factory=dict)     # input edge -> output edge seen
    cin: dict = field(default_factory=dict)          # pF


def _pwl(t0: float, ramp: float, t1: float, v: float) -> str:
    """0 -> v ramp at t0, v -> 0 ramp at t1 (seconds)."""
    pts = [(0, 0), (t0, 0), (t0 + ramp, v), (t1, v), (t1 + ramp, 0)]
    return "PWL(" + " ".join(f"{t:.6e} {x:.6g}" for t, x in pts) + ")"


def arc_bench(netlist: Path, subckt: str, c: Corner, points: list[Point], run_dir: Path,
              inp: str = "A", out: str = "Y", settle: float = 12.0,
              extra_ports: dict | None = None, tag: str = "arc") -> list[ArcResult]:
    """Simulate every point (own instance, own supply) with an input rise then an input fall.

    The output edge direction is found, not assumed: the bench measures whichever way the
    output crossed its 50 % point after each input edge."""
    sp = spec.load()["char"]
    lo, hi, mid = sp["slew_lower"], sp["slew_upper"], sp["delay_threshold"]
    v = c.vdd
    ports = subckt_ports(netlist, subckt)
    L = _header(c, [netlist], f"independent arc bench {subckt} {c.name}")
    t0 = 1e-9
    meas = []
    tstop = 0.0
    for k, p in enumerate(points):
        ramp = p.slew * 1e-9 / (hi - lo)
        t1 = t0 + ramp + settle * 1e-9
        tend = t1 + ramp + settle * 1e-9
        tstop = max(tstop, tend)
        a, y, vp = f"a{k}", f"y{k}", f"vp{k}"
        nets = {inp: a, out: y, "VPWR": vp, "VPB": vp, "VGND": "0", "VNB": "0"}
        nets.update(extra_ports or {})
        L += [f"VA{k} {a} 0 {_pwl(t0, ramp, t1, v)}", f"VP{k} {vp} 0 {v:g}",
              _instance(subckt, ports, nets, f"u{k}"), f"CL{k} {y} 0 {p.load:g}p"]
        for e, (ts, te) in (("r", (t0, t1)), ("f", (t1, tend))):
            # output at the end of the window, and which way it went
            meas += [f".meas tran yend_{e}{k} FIND v({y}) AT={te - 0.05e-9:.6e}",
                     f".meas tran ystart_{e}{k} FIND v({y}) AT={ts:.6e}"]
            tr_in = "RISE=1" if e == "r" else "FALL=1"
            for oe, cross in (("r", "RISE=1"), ("f", "FALL=1")):
                meas.append(f".meas tran d_{e}{oe}{k} TRIG v({a}) VAL={mid * v:g} {tr_in} "
                            f"TARG v({y}) VAL={mid * v:g} {cross}")
            meas += [f".meas tran tr_{e}{k} TRIG v({y}) VAL={lo * v:g} RISE=1 "
                     f"TARG v({y}) VAL={hi * v:g} RISE=1",
                     f".meas tran tf_{e}{k} TRIG v({y}) VAL={hi * v:g} FALL=1 "
                     f"TARG v({y}) VAL={lo * v:g} FALL=1",
                     f".meas tran qp_{e}{k} INTEG i(VP{k}) FROM={ts:.6e} TO={te - 0.05e-9:.6e}",
                     ]
        # input charge per edge, from the ramp start to the output's 50 % crossing: a
        # current-controlled integrator (1e3 * i(VA) into 1 pF: 10 fC reads as 10 V), since a
        # .meas window cannot end at another measurement's time under ngbehavior=hsa
        L += [f"FQ{k} 0 q{k} VA{k} 1e3", f"CQ{k} q{k} 0 1p", f"RQ{k} q{k} 0 1e15"]
        meas += [f".meas tran qa0_r{k} FIND v(q{k}) AT={t0:.6e}",
                 f".meas tran qa1_r{k} FIND v(q{k}) WHEN v({y})={mid * v:g} CROSS=1",
                 f".meas tran qa0_f{k} FIND v(q{k}) AT={t1:.6e}",
                 f".meas tran qa1_f{k} FIND v(q{k}) WHEN v({y})={mid * v:g} CROSS=2"]
    step = spec.load()["char"]["tran_step_ps"]
    # a finer max step than the characterizer's, so that the two are not held to one grid
    L += meas + [f".tran {step / 5:g}p {tstop:.6e}", ".save " + " ".join(
        [f"v(a{k}) v(y{k}) v(q{k}) i(VP{k})" for k in range(len(points))])]
    r = run_deck(L, run_dir, f"{tag}_{subckt}_{c.name}")
    out_res = []
    for k, p in enumerate(points):
        ar = ArcResult(p.slew, p.load)
        for e, ie in (("r", "rise"), ("f", "fall")):
            y0, y1 = r[f"ystart_{e}{k}"], r[f"yend_{e}{k}"]
            if y0 < lo * v and y1 > hi * v:
                oe = "rise"
            elif y0 > hi * v and y1 < lo * v:
                oe = "fall"
            else:
                raise RuntimeError(f"{subckt} {c.name} point {k}: output went {y0:.3f} -> "
                                   f"{y1:.3f} V after an input {ie}; no full swing")
            ar.out_edge[ie] = oe
            ar.delay[oe] = r[f"d_{e}{oe[0]}{k}"] * 1e9
            ar.transition[oe] = r[f"t{oe[0]}_{e}{k}"] * 1e9
            e_vdd = -r[f"qp_{e}{k}"] * v * 1e12                  # pJ from VPWR
            ar.energy[oe] = e_vdd - 0.5 * p.load * v * v           # pF * V^2 = pJ
            q = (r[f"qa1_{e}{k}"] - r[f"qa0_{e}{k}"]) * 1e-3 * 1e-12  # C
            ar.cin[ie] = abs(q) / v * 1e12                         # pF
        out_res.append(ar)
    return out_res


def leakage_bench(netlist: Path, subckt: str, c: Corner, run_dir: Path, inp: str = "A",
                  out: str = "Y", tag: str = "leak") -> dict[str, float]:
    """Leakage power (W) with the input held low ('!A') and high ('A'), by a DC sweep."""
    ports = subckt_ports(netlist, subckt)
    v = c.vdd
    L = _header(c, [netlist], f"independent leakage bench {subckt} {c.name}")
    nets = {inp: "a", out: "y", "VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}
    L += [f"VA a 0 0", f"VP vp 0 {v:g}", _instance(subckt, ports, nets, "u0"),
          f".dc VA 0 {v:g} {v:g}",
          f".meas dc i_lo FIND i(VP) AT=0", f".meas dc i_hi FIND i(VP) AT={v:g}",
          f".meas dc y_lo FIND v(y) AT=0", f".meas dc y_hi FIND v(y) AT={v:g}"]
    r = run_deck(L, run_dir, f"{tag}_{subckt}_{c.name}")
    return {f"!{inp}": -r["i_lo"] * v, inp: -r["i_hi"] * v,
            "y_lo": r["y_lo"], "y_hi": r["y_hi"]}


def within(measured: float, ref: float, rel: float, abs_: float) -> bool:
    """The re-simulation gate: |ref - measured| <= max(rel * |measured|, abs)."""
    return math.isfinite(ref) and abs(ref - measured) <= max(rel * abs(measured), abs_)

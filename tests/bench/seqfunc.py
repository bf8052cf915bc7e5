"""A flop's function on the extracted netlist against its Verilog model, on one stimulus.

The stimulus (seqstim.function_steps, from the Logic) becomes one set of waveforms: the clock
with period PERIOD_NS, its active edge at t_k for step k, the step's inputs applied a quarter
period after the previous active edge (far from both edges: setup and hold are met by
nanoseconds), an excursion's inputs from a quarter to EXCURSION_END of a period after it, the
clear/preset pins idle.  ngspice sees every edge as a linear ramp whose 10-90 % time is
char.figure_slew, centred on the edge's time (50 % there); the model sees the edge at that
time.  The flop's outputs carry char.figure_load: the spice CK->Q is at the figure point, where
the model's specify delays are taken.

Both are read at the same sample times: a little before every active edge (the bit the edge
is about to replace, after the inputs moved) and 0.4 periods after it (the bit it stored).
They agree when every sample after the first active edge is the same logic level (spice: at
least function_vhigh or at most function_vlow of vdd; the model: 0 or 1, never X), and every
output edge of the model after an active edge has a spice edge of the same direction whose
CK->Q lies within function_delay_rel of the model's.

Why the excursions: with the enable low the bit a rising-edge flop's master samples comes round
only through the recirculation (EDFF: BB back into the enable mux).  A flop whose recirculation
is cut still holds a plain hold: the mux and master nodes float and keep the bit as charge for
milliseconds (hand CDL, clock stopped low: 10 ms at tt and 1 ms at ss lose it; at ff, -40 C, a
floating master still sits near mid-rail after 3 s).  An excursion drives the other value onto
them and leaves them floating there, so the next edge stores it; a good flop's recirculation
drives its own bit back within the period.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from kisym import spec
from kisym.logic import Logic

from . import funccheck, indep, seqstim, vmodel

PERIOD_NS = 5.0
EXCURSION_END = 0.6         # of a period after the active edge: past the clock's other edge
# ngspice's largest step (the flop's deck is long beside one arc's): 10 ps keeps a CK->Q within
# about 1 ps of a 1 ps-step run (notes/ngspice-speed.md)
TMAX_PS = 10.0
GMIN = 1e-12               # S, ngspice's default


@dataclass
class Waves:
    lg: Logic
    seq: seqstim.Sequence
    pins: dict                     # input -> [(ns, 0/1)], first at 0
    edges: list                    # ns, active clock edge of each step
    samples: list                  # ns
    sample_step: list              # the step whose bit each sample reads (-1: before the first edge)
    t_end: float


def waves(lg: Logic, seq: seqstim.Sequence | None = None, period: float = PERIOD_NS) -> Waves:
    seq = seq or seqstim.function_steps(lg)
    active = 1 if lg.edge == "rising" else 0
    edges = [period * (k + 1) for k in range(len(seq.steps))]
    clk = [(0.0, 1 - active)]
    for tk in edges:
        clk += [(tk, active), (tk + period / 2, 1 - active)]
    pins = {lg.clock: clk}
    for p in seqstim.sync_pins(lg):
        w = [(0.0, seq.steps[0][p])]
        for k in range(1, len(seq.steps)):
            x = seq.excursions.get(k)
            for t, val in ((edges[k - 1] + period / 4, (x or seq.steps[k])[p]),
                           (edges[k - 1] + EXCURSION_END * period, seq.steps[k][p])):
                if val != w[-1][1]:
                    w.append((t, val))
        pins[p] = w
    for p, v in seq.idle.items():
        pins[p] = [(0.0, v)]
    samples, owner = [], []
    for k, tk in enumerate(edges):
        samples.append(tk - 0.05 * period)
        owner.append(k - 1)
        samples.append(tk + 0.4 * period)
        owner.append(k)
    return Waves(lg, seq, pins, edges, samples, owner, edges[-1] + period)


# ---------------------------------------------------------------- ngspice

def _pwl(w: list[tuple[float, int]], vdd: float, ramp_ns: float) -> str:
    pts = [(0.0, w[0][1] * vdd)]
    for t, v in w[1:]:
        pts += [(t - ramp_ns / 2, (1 - v) * vdd), (t + ramp_ns / 2, v * vdd)]
    return "PWL(" + " ".join(f"{t * 1e-9:.9e} {v:g}" for t, v in pts) + ")"


def deck(groups: list[tuple[Waves, list[tuple[Path, str, str]]]], corner: indep.Corner,
         run_dir: Path, name: str) -> indep.Deck:
    """One ngspice deck for every group (waveforms, jobs): each job (netlist, subckt, prefix)
    runs on its group's waveforms with its own sources and output loads, so that the kit's
    models load once for all."""
    ch = spec.load()["char"]
    v = corner.vdd
    mid = float(ch["delay_threshold"]) * v
    ramp = indep.ramp_time(float(ch["figure_slew"])) * 1e9
    load = float(ch["figure_load"])
    nets_all = list(dict.fromkeys(j[0] for _, jobs in groups for j in jobs))
    L = indep.header(corner, nets_all, f"flop function {name}")
    # the bench's gmin is set for leakage; a damaged flop's open node (joined to nothing but
    # off devices) needs the default to stay solvable, and over a period the 3 pA it lets
    # through moves a few fF by under a millivolt
    L = [ln for ln in L if not ln.startswith(".option gmin")] + [f".option gmin={GMIN:g}"]
    # trapezoidal integration stalled ("timestep too small") at an enable edge of the good hand
    # CDL under some step limits and not others; gear holds every deck, and moves a CK->Q by
    # under 1 ps, far inside function_delay_rel
    L.append(".option method=gear")
    meas, saves = [], []
    for wv, jobs in groups:
        outs = [o for o, _ in wv.lg.outputs]
        period = wv.edges[1] - wv.edges[0] if len(wv.edges) > 1 else PERIOD_NS
        clk = wv.lg.clock
        cross = "RISE" if wv.lg.edge == "rising" else "FALL"
        for netlist, subckt, pre in jobs:
            ports = indep.subckt_ports(netlist, subckt)
            nets = {"VPWR": f"{pre}vp", "VPB": f"{pre}vp", "VGND": "0", "VNB": "0"}
            L.append(f"V{pre}vp {pre}vp 0 {v:g}")
            for p, w in wv.pins.items():
                nets[p] = f"{pre}{p.lower()}"
                L.append(f"V{pre}{p.lower()} {nets[p]} 0 {_pwl(w, v, ramp)}")
            for o in outs:
                nets[o] = f"{pre}{o.lower()}"
                L.append(f"C{pre}{o.lower()} {nets[o]} 0 {load:g}p")
            L.append(indep.instance(subckt, ports, nets, f"{pre}dut"))
            for o in outs:
                y = nets[o]
                for k, ts in enumerate(wv.samples):
                    meas.append(f".meas tran {pre}{o.lower()}_s{k} FIND v({y}) AT={ts * 1e-9:.9e}")
                for k, tk in enumerate(wv.edges):
                    td = (tk - period / 4) * 1e-9
                    for oe, kw in (("r", "RISE"), ("f", "FALL")):
                        meas.append(f".meas tran {pre}{o.lower()}_d{oe}{k} TRIG v({nets[clk]}) "
                                    f"VAL={mid:g} TD={td:.9e} {cross}=1 TARG v({y}) VAL={mid:g} "
                                    f"TD={td:.9e} {kw}=1")
                saves.append(f"v({y})")
            saves.append(f"v({nets[clk]})")
    t_end = max(wv.t_end for wv, _ in groups)
    L += meas + [f".tran {indep.BENCH_STEP_PS:g}p {t_end * 1e-9:.9e} 0 {TMAX_PS:g}p",
                 ".save " + " ".join(saves)]
    return indep.Deck(L, Path(run_dir), name)


@dataclass
class SpiceRun:
    corner: indep.Corner
    volts: dict = field(default_factory=dict)      # (output, sample index) -> V
    delays: dict = field(default_factory=dict)     # (output, step, 'rise'|'fall') -> ns (nan: none)


def read(r: dict[str, float], corner: indep.Corner, wv: Waves, pre: str) -> SpiceRun:
    s = SpiceRun(corner)
    for o, _ in wv.lg.outputs:
        for k in range(len(wv.samples)):
            s.volts[(o, k)] = r.get(f"{pre}{o.lower()}_s{k}", math.nan)
        for k in range(len(wv.edges)):
            for oe, edge in (("r", "rise"), ("f", "fall")):
                s.delays[(o, k, edge)] = r.get(f"{pre}{o.lower()}_d{oe}{k}", math.nan) * 1e9
    return s


# ---------------------------------------------------------------- the model

def model(vfile: Path, wv: Waves, run_dir: Path, defines: tuple[str, ...] = ()) -> vmodel.Run:
    lg = wv.lg
    outs = [o for o, _ in lg.outputs]
    return vmodel.simulate_waves(vfile, lg.name, list(wv.pins), outs, {"dut": wv.pins},
                                 wv.samples, wv.t_end, run_dir, defines, tag=lg.name)["dut"]


def model_edges(run: vmodel.Run, wv: Waves) -> list[tuple[str, int, str, float]]:
    """(output, step, 'rise'|'fall', CK->Q ns) of each model output edge 0->1 or 1->0 that
    follows an active clock edge within half a period."""
    out = []
    half = (wv.edges[1] - wv.edges[0]) / 2 if len(wv.edges) > 1 else PERIOD_NS / 2
    for o, ch in run.changes.items():
        prev = None
        for t, val in ch:
            if prev in ("0", "1") and val in ("0", "1") and val != prev:
                k = max((j for j, tk in enumerate(wv.edges) if tk <= t), default=None)
                if k is not None and t - wv.edges[k] < half:
                    out.append((o, k, "rise" if val == "1" else "fall", t - wv.edges[k]))
            prev = val
    return out


# ---------------------------------------------------------------- the comparison

def findings(sp: SpiceRun, run: vmodel.Run, wv: Waves) -> list[str]:
    """Disagreements between the spice run and the model run (module doc)."""
    v = sp.corner.vdd
    out = []
    for o, _ in wv.lg.outputs:
        for k, step in enumerate(wv.sample_step):
            if step < 0:
                continue
            m = run.samples.get((o, k), "?")
            volts = sp.volts[(o, k)]
            lv = funccheck.level(volts, v) if math.isfinite(volts) else "none"
            where = (f"{o} at {wv.samples[k]:.3f} ns (step {step} {wv.seq.kind[step]}"
                     f"{' after an excursion' if step in wv.seq.excursions else ''})")
            if m not in ("0", "1"):
                out.append(f"{where}: model {m}")
            elif lv != m:
                out.append(f"{where}: spice {lv} ({volts:.4g} V), model {m}")
    for o, k, edge, d in model_edges(run, wv):
        s = sp.delays[(o, k, edge)]
        if not (math.isfinite(s) and s < (wv.edges[1] - wv.edges[0]) / 2):
            out.append(f"{o} {edge} after edge {k}: no spice edge (model {d * 1e3:.1f} ps)")
        elif not funccheck.delay_ok(s, d):
            out.append(f"{o} {edge} after edge {k}: spice {s * 1e3:.1f} ps, model {d * 1e3:.1f} ps")
    return out


def hold_findings(found: list[str], wv: Waves) -> list[str]:
    """The findings that read a bit the flop was to hold (a sample of a hold step)."""
    return [f for f in found if "hold" in f.split(":")[0]]

"""A flop's function on the extracted netlist against its Verilog model, on one stimulus.

The stimulus (seqstim.function_steps, from the Logic) becomes one set of waveforms: the clock
with period PERIOD_NS, its active edge at t_k for step k, the step's inputs applied a quarter
period after the previous active edge (far from both edges: setup and hold are met by
nanoseconds), an excursion's inputs from a quarter to EXCURSION_END of a period after it, the
clear/preset pins idle but in their cases (seqstim.AsyncCase of step k): asserted ASSERT_AT of
a period after edge k, at the clock's active level (the edge kept the bit, so nothing else
moves) or past its other edge, its effect sampled at the end of that level (ASYNC_SAMPLE, in
place of the sample that would fall there); released RECREM_MARGIN_NS outside the window of
the Liberty's recovery and removal at the figure point (recrem(), the limits the model's
$recrem holds): recovery + margin before edge k+1, which must capture, or removal + margin
after it, which the clear held, so the bit must stay (a negative limit counts as 0 there:
_async_times).  ngspice sees every edge as a linear
ramp whose 10-90 % time is char.figure_slew, centred on the edge's time (50 % there); the model
sees the edge at that time.  The flop's outputs carry char.figure_load: the spice CK->Q is at
the figure point, where the model's specify delays are taken.

Both are read at the same sample times: a little before every active edge (the bit the edge
is about to replace, after the inputs moved) and 0.4 periods after it (the bit it stored).
They agree when every sample after the first active edge is the same logic level (spice: at
least function_vhigh or at most function_vlow of vdd; the model: 0 or 1, never X), and every
output edge of the model after an active edge has a spice edge of the same direction whose
CK->Q lies within function_delay_rel of the model's; an output edge that follows a clear's
assertion (nearer than any clock edge) is timed from the assertion, on both sides.

Why a release after the held edge: the clear of a master-slave flop clears the master through
its feedback only once the clock has closed it (SDFFR: RN low forces AB high, and the master's
feedback, on while CK is high, then pulls A low).  A flop whose master storage node is cut
from that feedback keeps the sampled bit in A as charge and hands it on when the clear lets
go; the bit must stay cleared.

Why the excursions: with the enable low the bit a rising-edge flop's master samples comes round
only through the recirculation (EDFF: BB back into the enable mux).  A flop whose recirculation
is cut still holds a plain hold: the mux and master nodes float and keep the bit as charge for
milliseconds (source CDL, clock stopped low: 10 ms at tt and 1 ms at ss lose it; at ff, -40 C, a
floating master still sits near mid-rail after 3 s).  An excursion drives the other value onto
them and leaves them floating there, so the next edge stores it; a good flop's recirculation
drives its own bit back within the period.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from kisym import spec
from kisym.logic import Logic

from . import funccheck, indep, seqstim, vmodel, vread

PERIOD_NS = 5.0
EXCURSION_END = 0.6         # of a period after the active edge: past the clock's other edge
# ngspice's largest step (the flop's deck is long beside one arc's): 10 ps keeps a CK->Q within
# about 1 ps of a 1 ps-step run (notes/ngspice-speed.md)
TMAX_PS = 10.0
GMIN = 1e-12               # S, ngspice's default


# a clear/preset asserted this far (fraction of a period) after an active edge: at the active
# level, long after the edge's own activity (the edge kept the bit); at the inactive level,
# past the clock's other edge
ASSERT_AT = {"active": 0.1, "inactive": 0.6}
# ... and its effect read at the end of that clock level (after edge k, fraction of a period):
# just before the clock's other edge's ramp, or the next active edge's.  SDFFR010 at ss takes
# 1.2-1.4 ns from RN to Q, of the 2 ns either level leaves after the assertion
ASYNC_SAMPLE = {"active": 0.47, "inactive": 0.98}
# a release this much outside the Liberty's recovery (before the capturing edge) or removal
# (after the edge the clear held): twice the deck's largest step
RECREM_MARGIN_NS = 0.02


@dataclass
class Waves:
    lg: Logic
    seq: seqstim.Sequence
    pins: dict                     # input -> [(ns, 0/1)], first at 0
    edges: list                    # ns, active clock edge of each step
    samples: list                  # ns
    sample_step: list              # the step whose bit each sample reads (-1: before the first edge)
    t_end: float
    asserts: dict = field(default_factory=dict)    # step -> (ns asserted, ns released)


def recrem(lib_text: str, cell: str) -> dict[tuple[str, str], tuple[float, float]]:
    """{(pin, release edge 'rise'|'fall'): (recovery, removal) ns} of a cell's Liberty text at
    the figure point, read as the Verilog model's $recrem limits are (vread.liberty_checks)."""
    out = {}
    for (chk, pin, which), (rec, rem, _) in vread.liberty_checks(lib_text).get(cell, {}).items():
        if chk == "$recrem":
            out[(pin, which)] = (rec, rem)
    return out


def _async_times(wv_edges: list, seq: seqstim.Sequence, figures: dict, period: float,
                 name: str, margin: float) -> dict[int, tuple[float, float]]:
    """When each asynchronous case of `seq` asserts and releases (see module doc); margin < 0
    puts the release that far inside the window (t - recovery, t + removal) instead (the
    twins).

    Outside, the release stays on its own side of the edge: a negative limit counts as 0.  The
    model decides a release on the far side by the pin's level at the edge (held: no capture;
    released: a capture), whatever the Liberty says of it; SDFFR010's recovery is negative (its
    master holds the bit through the clear, so a release up to 0.13-0.20 ns after the edge still
    captures it), and only a release before the edge captures in both."""
    out = {}
    for k, a in seq.asyncs.items():
        if k + 1 >= len(wv_edges):
            raise ValueError(f"{name}: the {a.pin} case of step {k} has no edge after it")
        which = "rise" if a.level == 0 else "fall"            # the release edge
        if (a.pin, which) not in figures:
            raise ValueError(f"{name}: no recovery/removal of {a.pin} ({which}) in the Liberty")
        rec, rem = figures[(a.pin, which)]
        t_on = wv_edges[k] + ASSERT_AT[a.phase] * period
        nxt = wv_edges[k + 1]
        if a.release == "recovery":
            t_off = nxt - (max(rec, 0.0) if margin > 0 else rec) - margin
        else:
            t_off = nxt + (max(rem, 0.0) if margin > 0 else rem) + margin
        # the output edge the assertion makes, and the sample after the held edge, need room
        if not (t_on + 0.2 * period < t_off < nxt + 0.3 * period):
            raise ValueError(f"{name}: {a.pin} released at {t_off:.3f} ns (recovery {rec:.3f}, "
                             f"removal {rem:.3f} ns) does not fit a {period:g} ns period")
        out[k] = (t_on, t_off)
    return out


def waves(lg: Logic, seq: seqstim.Sequence | None = None, period: float = PERIOD_NS,
          figures: dict | None = None, margin: float = RECREM_MARGIN_NS) -> Waves:
    """The waveforms of `seq` (default: seqstim.function_steps); `figures` ({(pin, release
    edge): (recovery, removal) ns}, see recrem()) places a clear's release `margin` outside
    the window (inside for margin < 0)."""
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
    times = _async_times(edges, seq, figures or {}, period, lg.name, margin)
    for p, v in seq.idle.items():
        w = [(0.0, v)]
        for k, (t_on, t_off) in sorted(times.items()):
            if seq.asyncs[k].pin == p:
                w += [(t_on, seq.asyncs[k].level), (t_off, v)]
        pins[p] = w
    samples, owner = [], []
    for k, tk in enumerate(edges):
        samples.append(tk - 0.05 * period)
        owner.append(k - 1)
        samples.append(tk + 0.4 * period)
        owner.append(k)
    for k, a in seq.asyncs.items():
        # the sample of that level: after edge k (active), before edge k+1 (inactive)
        j = 2 * k + (1 if a.phase == "active" else 2)
        samples[j] = edges[k] + ASYNC_SAMPLE[a.phase] * period
    return Waves(lg, seq, pins, edges, samples, owner, edges[-1] + period, times)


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
                # a clear/preset's assertion to the output edge it makes
                for k, (t_on, _) in wv.asserts.items():
                    a = wv.seq.asyncs[k]
                    td = (t_on - period / 20) * 1e-9
                    kw_in = "FALL" if a.level == 0 else "RISE"
                    for oe, kw in (("r", "RISE"), ("f", "FALL")):
                        meas.append(f".meas tran {pre}{o.lower()}_a{oe}{k} TRIG v({nets[a.pin]}) "
                                    f"VAL={mid:g} TD={td:.9e} {kw_in}=1 TARG v({y}) VAL={mid:g} "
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
    # (output, step, 'rise'|'fall') -> ns from the assertion of step k's clear/preset
    async_delays: dict = field(default_factory=dict)


def read(r: dict[str, float], corner: indep.Corner, wv: Waves, pre: str) -> SpiceRun:
    s = SpiceRun(corner)
    for o, _ in wv.lg.outputs:
        for k in range(len(wv.samples)):
            s.volts[(o, k)] = r.get(f"{pre}{o.lower()}_s{k}", math.nan)
        for k in range(len(wv.edges)):
            for oe, edge in (("r", "rise"), ("f", "fall")):
                s.delays[(o, k, edge)] = r.get(f"{pre}{o.lower()}_d{oe}{k}", math.nan) * 1e9
        for k in wv.asserts:
            for oe, edge in (("r", "rise"), ("f", "fall")):
                s.async_delays[(o, k, edge)] = r.get(f"{pre}{o.lower()}_a{oe}{k}", math.nan) * 1e9
    return s


# ---------------------------------------------------------------- the model

def model(vfile: Path, wv: Waves, run_dir: Path, defines: tuple[str, ...] = ()) -> vmodel.Run:
    lg = wv.lg
    outs = [o for o, _ in lg.outputs]
    return vmodel.simulate_waves(vfile, lg.name, list(wv.pins), outs, {"dut": wv.pins},
                                 wv.samples, wv.t_end, run_dir, defines, tag=lg.name)["dut"]


def _attributed(run: vmodel.Run, wv: Waves) -> list[tuple[str, str, int, str, float]]:
    """(output, 'clock' | 'async', step, 'rise'|'fall', ns) of each model output edge 0->1 or
    1->0 within half a period of the event before it: an active clock edge (CK->Q) or a
    clear/preset's assertion (its own arc), whichever came last."""
    out = []
    half = (wv.edges[1] - wv.edges[0]) / 2 if len(wv.edges) > 1 else PERIOD_NS / 2
    events = sorted([(tk, "clock", k) for k, tk in enumerate(wv.edges)] +
                    [(t_on, "async", k) for k, (t_on, _) in wv.asserts.items()])
    for o, ch in run.changes.items():
        prev = None
        for t, val in ch:
            if prev in ("0", "1") and val in ("0", "1") and val != prev:
                ev = max((e for e in events if e[0] <= t), default=None)
                if ev is not None and t - ev[0] < half:
                    out.append((o, ev[1], ev[2], "rise" if val == "1" else "fall", t - ev[0]))
            prev = val
    return out


def model_edges(run: vmodel.Run, wv: Waves) -> list[tuple[str, int, str, float]]:
    """(output, step, 'rise'|'fall', CK->Q ns) of each model output edge that follows an
    active clock edge within half a period (no clear/preset assertion between)."""
    return [(o, k, e, d) for o, src, k, e, d in _attributed(run, wv) if src == "clock"]


def async_edges(run: vmodel.Run, wv: Waves) -> list[tuple[str, int, str, float]]:
    """(output, step, 'rise'|'fall', ns) of each model output edge that follows the assertion
    of step k's clear/preset within half a period."""
    return [(o, k, e, d) for o, src, k, e, d in _attributed(run, wv) if src == "async"]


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
            a = wv.seq.asyncs.get(step)
            where = (f"{o} at {wv.samples[k]:.3f} ns (step {step} {wv.seq.kind[step]}"
                     f"{' after an excursion' if step in wv.seq.excursions else ''}"
                     f"{f' with {a.pin} asserted at the {a.phase} clock level' if a else ''})")
            if m not in ("0", "1"):
                out.append(f"{where}: model {m}")
            elif lv != m:
                out.append(f"{where}: spice {lv} ({volts:.4g} V), model {m}")
    out += clock_findings(sp, run, wv)
    for o, k, edge, d in async_edges(run, wv):
        a = wv.seq.asyncs[k]
        s = sp.async_delays[(o, k, edge)]
        what = f"{o} {edge} after {a.pin} asserted in step {k} ({a.phase} clock level)"
        if not (math.isfinite(s) and s < (wv.edges[1] - wv.edges[0]) / 2):
            out.append(f"{what}: no spice edge (model {d * 1e3:.1f} ps)")
        elif not funccheck.delay_ok(s, d):
            out.append(f"{what}: spice {s * 1e3:.1f} ps, model {d * 1e3:.1f} ps")
    return out


def clock_findings(sp: SpiceRun, run: vmodel.Run, wv: Waves, steps=None) -> list[str]:
    """The CK->Q part of findings(): each model output edge after an active clock edge (of
    `steps` only, where given) against the spice edge."""
    out = []
    for o, k, edge, d in model_edges(run, wv):
        if steps is not None and k not in steps:
            continue
        s = sp.delays[(o, k, edge)]
        if not (math.isfinite(s) and s < (wv.edges[1] - wv.edges[0]) / 2):
            out.append(f"{o} {edge} after edge {k}: no spice edge (model {d * 1e3:.1f} ps)")
        elif not funccheck.delay_ok(s, d):
            out.append(f"{o} {edge} after edge {k}: spice {s * 1e3:.1f} ps, model {d * 1e3:.1f} ps")
    return out


def level_steps(found: list[str]) -> set[int]:
    """The steps whose sampled bit a finding says is wrong (not a delay finding)."""
    return {int(m.group(1)) for f in found for m in [re.search(r"\(step (\d+) ", f)] if m}


def hold_findings(found: list[str], wv: Waves) -> list[str]:
    """The findings that read a bit the flop was to hold (a sample of a hold step)."""
    return [f for f in found if "hold" in f.split(":")[0]]

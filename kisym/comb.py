"""Combinational arcs on the bench (kisym.bench): NLDM delay, transition and internal energy
tables of each arc, input pin capacitance and leakage per input state.

- Delay: input crossing `char.delay_threshold` of vdd to output crossing it (last crossings).
  Transition: output `slew_lower` to `slew_upper` time.
- Internal energy per output transition, in pJ: vdd * (charge drawn from VPWR+VPB during the
  event, less the static current, less the charge that went into the external load C*dV when
  the output rose). Switching energy of the load is the STA tool's to add.
- Input capacitance: charge the input source delivers over one full edge / vdd, at the spec's
  figure point (char.figure_slew, char.figure_load) on the related output; rise_ and
  fall_capacitance from the rising and falling edge, capacitance = the larger.
- Leakage per input state from a DC operating point at gmin = LEAK_GMIN (kisym.bench): vdd *
  current out of VPWR+VPB, in nW; cell_leakage_power is the mean over the states.
"""
from __future__ import annotations

import itertools

from kisym import liberty
from kisym.bench import LEAK_GMIN, ArcResult, Bench, CellResult, CharError, crossings, integral, when
from kisym.logic import Logic, derived_sense, sensitizing_states


def edge(b: Bench, k: int, d: Logic, inp: str, out: str, side: dict[str, int],
         rising_in: bool, slew: float, load: float, out_rises: bool) -> dict[str, float]:
    """One input edge at (slew ns, load pF): delay and output transition (ns), internal
    energy (pJ), and the input's charge over the edge as a capacitance (pF)."""
    vdd = b.vdd
    ramp = slew * 1e-9 / (b.hi - b.lo)
    v0, v1 = (0.0, vdd) if rising_in else (vdd, 0.0)
    for o, _ in d.outputs:
        b.set_load(k, o, load if o == out else b.fig[1])
    for p, lv in side.items():
        b.set_const(k, p, lv)
    b.set_input(k, inp, [0, v0, b.T0, v0, b.T0 + ramp, v1])
    # Time after the ramp: a generous first guess (200 ns per pF), doubled until the output
    # has settled, so that the supply charge of the whole event is integrated.
    tail = 1e-9 + load * 1e-12 * 2e5 / d.drive       # a stronger drive settles sooner
    target = vdd if out_rises else 0.0
    nin, nout = b.node(k, inp), b.node(k, out)
    for _ in range(b.MAX_DOUBLINGS + 1):
        tstop = b.T0 + ramp + tail
        b.ng.cmd(f"tran {b.step:.6g} {tstop:.6g}")
        b.runs += 1
        t = b.ng.vector("time")
        vi, vo = b.ng.vector(nin), b.ng.vector(nout)
        idd, iin = b.ng.vector(f"vdd_{k}#branch"), b.ng.vector(f"vin_{k}_{inp.lower()}#branch")
        b.ng.destroy_all()
        if abs(vo[-1] - target) <= b.SETTLE * vdd:
            break
        tail *= 2
    else:
        raise CharError(f"{d.name} {b.c['name']}: {out} did not settle to {target:g} V after "
                        f"{inp} {'rise' if rising_in else 'fall'} (slew {slew}, load {load}); "
                        f"last {vo[-1]:.4g} V")
    lv = b.th * vdd
    tin = crossings(t, vi, lv, rising_in)
    tout = crossings(t, vo, lv, out_rises)
    tlo = crossings(t, vo, b.lo * vdd, out_rises)
    thi = crossings(t, vo, b.hi * vdd, out_rises)
    if not (tin and tout and tlo and thi):
        raise CharError(f"{d.name} {b.c['name']}: {out} did not cross its thresholds")
    delay = tout[-1] - tin[-1]
    trans = abs(thi[-1] - tlo[-1])
    # Supply charge during the event, less the static current before and after it. The
    # static currents come from operating points: a sample of the transient current is
    # no estimate of it (trapezoidal integration rings point to point; the integral is
    # right, single samples are not).
    final = {**side, inp: 1 if rising_in else 0}
    q_dd = -integral(t, idd)
    q_static = -(idd[0] * (tin[-1] - t[0]) + b.static(k, final) * (t[-1] - tin[-1]))
    q_load = max(0.0, load * 1e-12 * (vo[-1] - vo[0]))
    energy = vdd * (q_dd - q_static - q_load)
    q_in = abs(integral(t, iin))
    return {"delay": delay * 1e9, "trans": trans * 1e9, "energy": energy * 1e12,
            "cin": q_in / vdd * 1e12}


def characterize(b: Bench, k: int) -> CellResult:
    """Cell k of the bench: every arc's tables over the spec's slews x the drive's loads, the
    input capacitances and the leakage per input state."""
    d, j = b.defs[k], b.jobs[k]
    # the drive's own load axis: the spec's loads times its drive (as the Liberty prints it)
    loads = [liberty.round_sig(x * d.drive) for x in b.loads]
    res = CellResult(d.name, b.c["name"], j.netlist, j.subckt, b.slews, loads)
    if d.kind == "physical":
        return res
    runs0 = b.runs
    caps: dict[str, list[float]] = {}
    for inp, out, sense in d.senses:
        if derived_sense(d, inp, out) != sense:      # the description checks this too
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
            for s in b.slews:
                rows = {key: [] for key in tabs}
                for ld in loads:
                    m = edge(b, k, d, inp, out, side, rising_in, s, ld, out_rises)
                    rows[f"cell_{o}"].append(m["delay"])
                    rows[f"{o}_transition"].append(m["trans"])
                    rows[f"{o}_power"].append(m["energy"])
                for key in tabs:
                    tabs[key].append(rows[key])
            arc.tables.update(tabs)
            m = edge(b, k, d, inp, out, side, rising_in, b.fig[0], b.fig[1], out_rises)
            caps.setdefault(inp, [0.0, 0.0])[0 if rising_in else 1] = max(
                caps.get(inp, [0.0, 0.0])[0 if rising_in else 1], m["cin"])
        res.arcs.append(arc)
    res.caps = {p: (v[0], v[1]) for p, v in caps.items()}
    res.leakage = leakage(b, k)
    for p in d.inputs:
        b.set_const(k, p, 0)
    res.runs = b.runs - runs0
    return res


def figure(b: Bench, k: int, slew: float | None = None, load: float | None = None) -> dict:
    """Each arc's output rise and fall at one point (default: the spec's figure point):
    {(input, output): {'rise': {...}, 'fall': {...}}}, each edge with delay and transition
    (ns), internal energy (pJ) and the input's capacitance (pF)."""
    d = b.defs[k]
    slew = b.fig[0] if slew is None else slew
    load = b.fig[1] if load is None else load
    out = {}
    for inp, o, sense in d.senses:
        side = sensitizing_states(d, inp, o)[0]
        for rising_in in (True, False):
            out_rises = rising_in == (sense == "positive_unate")
            m = edge(b, k, d, inp, o, side, rising_in, slew, load, out_rises)
            out.setdefault((inp, o), {})["rise" if out_rises else "fall"] = m
    return out


def leakage(b: Bench, k: int) -> list[tuple[str, float]]:
    """Static power (nW) per input state, the supply's current read with VPWR at 0 V
    (Bench.low_rail: read at vdd, INV010's smallest state at ff moves 79 % with the solver)."""
    d = b.defs[k]
    out = []
    b.low_rail(k, True)
    try:
        for bits in itertools.product((0, 1), repeat=len(d.inputs)):
            env = dict(zip(d.inputs, bits))
            out.append((when(env), -b.static(k, env, LEAK_GMIN) * b.vdd * 1e9))
    finally:
        b.low_rail(k, False)
    return out

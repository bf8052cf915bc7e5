"""A flop model's timing checks and clock-to-output delays, found by simulating it in Icarus
(never by reading its text), against the Liberty figures as the bench reads them
(vread.liberty_checks, vread.liberty_arcs).

For every check the Liberty gives (setup/hold and recovery/removal per data edge, pulse widths)
one instance moves its pin just inside the violation window and one just outside it, on each
side of the window: MARGIN_PS from the Liberty's limit.  Inside, the notifier must make the
stored bit X; outside, it must not.  The side inputs come from the Logic (seqstim.arming), so
that the check is armed.  A plain instance loads the other value twice and times both output
edges against the Liberty's cell_rise and cell_fall at the figure point.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from kisym.logic import Logic

from . import seqstim, vmodel

MARGIN_PS = 2.0          # twice the model's 1 ps time precision
T_LOAD, T_TEST, T_END = 10.0, 30.0, 45.0      # ns: a clean load, the checked edge, the sample


@dataclass
class Case:
    name: str            # instance name
    check: tuple         # (check, pin, which) as vread.checks keys it
    side: str            # 'setup' / 'hold' (the first / second limit), or 'width'
    inside: bool
    t_data: float        # ns: the data edge (for a width: the pulse's end)


def _clock(lg: Logic, edges: list[float], period_high: float = 5.0) -> list[tuple[float, int]]:
    act = 1 if lg.edge == "rising" else 0
    w = [(0.0, 1 - act)]
    for t in edges:
        w += [(t, act), (t + period_high, 1 - act)]
    return w


def cases(lg: Logic, figures: dict[tuple, tuple]) -> tuple[list[Case], dict]:
    """(cases, instance -> pin waveforms) for every check of one cell's Liberty figures."""
    m = MARGIN_PS * 1e-3
    idle = seqstim.async_idle(lg)
    out, waves = [], {}
    for key, (first, second, _) in sorted(figures.items()):
        chk, pin, which = key
        if chk == "$width":
            w = first
            for inside, pw in ((True, w - m), (False, w + m)):
                name = f"w_{pin}_{which}_{'in' if inside else 'out'}"
                if which == "high":
                    ck = [(0.0, 0), (T_LOAD, 1), (T_LOAD + 5, 0), (T_TEST, 1), (T_TEST + pw, 0)]
                else:
                    ck = [(0.0, 0), (T_LOAD, 1), (T_TEST - pw, 0), (T_TEST, 1), (T_TEST + 5, 0)]
                a = seqstim.loads(lg, 1)[0]
                wv = {lg.clock if pin == lg.clock else pin: ck}
                wv.update({p: [(0.0, v)] for p, v in {**a, **idle}.items()})
                waves[name] = wv
                out.append(Case(name, key, "width", inside, T_TEST + (pw if which == "high" else 0)))
            continue
        env, q = seqstim.arming(lg, pin)
        pre = 0 if which == "rise" else 1
        for side, lim in (("setup", first), ("hold", second)):
            for inside in (True, False):
                if side == "setup":
                    t = T_TEST - lim + (m if inside else -m)
                else:
                    t = T_TEST + lim + (-m if inside else m)
                name = f"c_{pin}_{which}_{side}_{'in' if inside else 'out'}"
                load = seqstim.loads(lg, q)[0]
                wv = {lg.clock: _clock(lg, [T_LOAD, T_TEST])}
                for p in lg.data_inputs:
                    start = {**load, **idle}.get(p, 0)
                    later = pre if p == pin else env.get(p, start)
                    w = [(0.0, start)]
                    if later != start:
                        w.append((T_LOAD + 7.0, later))
                    if p == pin:
                        w.append((t, 1 - pre))
                    wv[p] = w
                waves[name] = wv
                out.append(Case(name, key, side, inside, t))
    return out, waves


def delay_waves(lg: Logic) -> dict:
    """Load 0, then 1 (the output rises at T_TEST), then 0 (it falls at T_TEST + 20)."""
    idle = seqstim.async_idle(lg)
    wv = {lg.clock: _clock(lg, [T_LOAD, T_TEST, T_TEST + 20])}
    l0, l1 = seqstim.loads(lg, 0)[0], seqstim.loads(lg, 1)[0]
    for p in seqstim.sync_pins(lg):
        w = [(0.0, l0[p])]
        if l1[p] != l0[p]:
            w += [(T_LOAD + 7.0, l1[p]), (T_TEST + 7.0, l0[p])]
        wv[p] = w
    for p, v in idle.items():
        wv[p] = [(0.0, v)]
    return {"dly": wv}


@dataclass
class Result:
    cases: list
    runs: dict            # instance -> vmodel.Run
    outputs: list


def run(vfile: Path, lg: Logic, figures: dict[tuple, tuple], run_dir: Path,
        defines: tuple[str, ...] = ()) -> Result:
    cs, wv = cases(lg, figures)
    wv.update(delay_waves(lg))
    outs = [o for o, _ in lg.outputs]
    ins = list(lg.inputs)
    for name in wv:
        for p in ins:
            wv[name].setdefault(p, [(0.0, 0)])
    runs = vmodel.simulate_waves(vfile, lg.name, ins, outs, wv, [T_END, T_TEST + 20 + 10],
                                 T_TEST + 40, run_dir, defines, tag=f"checks_{lg.name}")
    return Result(cs, runs, outs)


def findings(res: Result) -> list[str]:
    """Each inside case whose output is not X at the sample, each outside case whose output
    is X (or anything but 0 or 1)."""
    out = []
    for c in res.cases:
        for o in res.outputs:
            v = res.runs[c.name].samples.get((o, 0), "?")
            if c.inside and v != "x":
                out.append(f"{c.name}: {c.check} {c.side}, data edge at {c.t_data:.4f} ns "
                           f"inside the window: {o} = {v}, not X")
            if not c.inside and v not in ("0", "1"):
                out.append(f"{c.name}: {c.check} {c.side}, data edge at {c.t_data:.4f} ns "
                           f"outside the window: {o} = {v}")
    return out


def delays(res: Result) -> dict[str, dict[str, float]]:
    """output -> {'rise': ns, 'fall': ns} from the plain instance: each output change's time
    after the clock edge that caused it."""
    out = {}
    for o in res.outputs:
        d = {}
        for t, v in res.runs["dly"].changes.get(o, []):
            if T_TEST <= t < T_TEST + 10 and v == "1":
                d["rise"] = t - T_TEST
            if T_TEST + 20 <= t < T_TEST + 30 and v == "0":
                d["fall"] = t - (T_TEST + 20)
        out[o] = d
    return out

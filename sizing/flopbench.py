"""A flop bench for sizing and for the goals: several edge-triggered flops in one libngspice deck
per corner, each with its own supply, clock, data and load, simulated together by every
transient (so a sweep's candidates, or EDFF010 and the kit's dfxtp_1, cost one run per point).

Measured at the spec's figure point (char.figure_slew on CK and on D, char.figure_load on Q):
- CK->Q rise and fall: CK 50 % to Q 50 %, D set up SETTLED ns ahead of the clock edge.
- setup and hold of D, for rising and falling data (data 50 % to CK 50 %, and CK 50 % to data
  50 %): a data edge passes when the flop captures the new value and its CK->Q is at most
  char.constraint_pushout over the settled value; the constraint is the boundary, found by a
  bisection of SEARCH_STEPS steps inside a bracket whose ends are checked first.
- CK capacitance, rise and fall: the charge the clock source delivers over its rising (falling)
  edge, divided by vdd (Miller charge included: the characterizer's definition).
- CK energy per clock cycle with Q still (D = Q, other inputs as the flop's `const`): vdd times
  the charge drawn from VPWR+VPB over one full clock cycle, less the static current over the same
  time; the mean of the cycles with Q = 0 and Q = 1.  The clock source's own energy is the
  driver's, not the flop's.

Every instance sees the same stimulus except its data edge time, so the searches of all instances
run in lockstep.  The kit's models load once per process: run one process per corner.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from kisym import kit, spec  # noqa: E402
from kisym.netlist import subckt_blocks, subckt_ports  # noqa: E402

POWER = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")

T1 = 0.1e-9            # first clock edge (ramp start): writes the state before the measured edge
HIGH = 1.5e-9          # clock high time after it
SETTLED = 4.5e-9       # D ahead of the measured edge for the settled CK->Q
T2 = 7.0e-9            # the measured clock edge (ramp start) of the figure runs
CYCLE = 3.0e-9         # energy run: clock high and low time of the measured cycle
# Constraint searches: a shorter run (the data edges stay within SEARCH_AHEAD of the clock) at a
# coarser step: a 10 ps max step keeps CK->Q within 0.2 ps of the 2 ps runs (dfxtp_1, tt) at a
# fifth of the time; the settled CK->Q the searches compare with comes from the figure runs.
T2_SEARCH = 4.5e-9
SEARCH_AHEAD = 2.5e-9
SEARCH_STEP = 10e-12
TAIL = 1.0e-9          # run past the CK->Q limit, so a late flip back is seen
QUIET = 3.0e-9         # after a clock edge, before the supply current counts as static
SEARCH_STEPS = 12      # bisection steps per constraint search: 3.5 ns / 2**12 = 0.85 ps
BRACKET = {"setup": (-1.0e-9, SEARCH_AHEAD), "hold": (-1.5e-9, 2.0e-9)}
MAX_DOUBLINGS = 4
STEP_LADDER = (1, 2, 4)  # divisors of the spec's step tried in turn (see FlopBench._tran)


class BenchError(RuntimeError):
    pass


@dataclass
class Flop:
    """One instance: a netlist's subcircuit with its pins by role (CK, D, Q) and the other
    inputs held at a logic level (EDFF010's E at 1: D is loaded)."""
    tag: str
    netlist: str
    subckt: str
    ck: str = "CK"
    d: str = "D"
    q: str = "Q"
    const: dict = field(default_factory=dict)


def _crossings(t, v, level, rising):
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[k - 1] + (t[k] - t[k - 1]) * (a / (a - b)))
    return out


def _integral(t, y, t0=float("-inf"), t1=float("inf")):
    s = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t0), min(t[k], t1)
        if b <= a:
            continue
        # linear between the samples: the trapezoid of the clipped interval
        dt = t[k] - t[k - 1]
        ya = y[k - 1] + (y[k] - y[k - 1]) * (a - t[k - 1]) / dt
        yb = y[k - 1] + (y[k] - y[k - 1]) * (b - t[k - 1]) / dt
        s += 0.5 * (ya + yb) * (b - a)
    return s


def renamed_subckt(netlist: str | Path, subckt: str, new: str, out: Path) -> Path:
    """A copy of the netlist's subcircuit blocks with `subckt` renamed (instances of one cell
    built with different widths share its name)."""
    text = subckt_blocks(netlist)
    pat = re.compile(r"^(\.subckt|\.ends)(\s+)" + re.escape(subckt) + r"\b", re.I | re.M)
    text = pat.sub(lambda m: f"{m.group(1)}{m.group(2)}{new}", text)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    return out


class FlopBench:
    def __init__(self, corner: str, flops: list[Flop], run_dir: str | Path,
                 step: float | None = None):
        from kisym.signoff.ngspice import Shared
        s = spec.load()
        c = s["corners"][corner]
        self.corner, self.process = corner, c["process"]
        self.temp, self.vdd = float(c["temp"]), float(c["vdd"])
        ch = s["char"]
        # the characterizer's max step unless told (a sweep may trade 0.2 ps for 5x the speed)
        self.step = step or float(ch["tran_step_ps"]) * 1e-12
        self.th = float(ch["delay_threshold"])
        self.lo, self.hi = float(ch["slew_lower"]), float(ch["slew_upper"])
        self.slew = float(ch["figure_slew"]) * 1e-9
        self.load = float(ch["figure_load"]) * 1e-12
        self.pushout = float(ch["constraint_pushout"])
        self.ramp = self.slew / (self.hi - self.lo)        # 10-90 % slew -> 0-100 % ramp
        self.flops = flops
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.deck = self.run_dir / f"flops_{corner}.sp"
        self.deck.write_text(self._deck())
        self.ng = Shared.get(self.run_dir)
        self.ng.source(self.deck)
        self.runs = 0
        self._settled: dict | None = None

    # ------------------------------------------------------------ deck
    def _deck(self) -> str:
        lines = [f"* kisym sizing flop bench, corner {self.corner}",
                 f".lib {kit.root()}/libs.tech/combined/sky130.lib.spice {self.process}",
                 ".option num_threads=1", f".temp {self.temp:g}"]
        saves, seen = [], set()
        for k, f in enumerate(self.flops):
            if f.netlist not in seen:
                lines += [f"* from {f.netlist}", subckt_blocks(f.netlist).rstrip()]
                seen.add(f.netlist)
            nodes = []
            role = {f.ck.upper(): f"k{k}_ck", f.d.upper(): f"k{k}_d", f.q.upper(): f"k{k}_q",
                    **{p.upper(): f"k{k}_{p.lower()}" for p in f.const}}
            for p in subckt_ports(f.netlist, f.subckt):
                P = p.upper()
                if P in POWER:
                    nodes.append(f"k{k}_vdd")
                elif P in GROUND:
                    nodes.append("0")
                elif P in role:
                    nodes.append(role[P])
                else:
                    raise BenchError(f"{f.netlist}: port {p} of {f.subckt} has no role on the bench")
            lines += [f"vdd_{k} k{k}_vdd 0 {self.vdd:g}", f"x_{k} {' '.join(nodes)} {f.subckt}",
                      f"vck_{k} k{k}_ck 0 pwl(0 0 1 0)", f"vd_{k} k{k}_d 0 pwl(0 0 1 0)",
                      f"cl_{k} k{k}_q 0 {self.load:g}"]
            for p, lv in f.const.items():
                lines.append(f"vc_{k}_{p.lower()} k{k}_{p.lower()} 0 {self.vdd * lv:g}")
            saves += [f"v(k{k}_q)", f"i(vdd_{k})", f"i(vck_{k})"]
        saves.append("v(k0_ck)")
        lines += [".save " + " ".join(saves), ".end"]
        return "\n".join(lines) + "\n"

    # ------------------------------------------------------------ stimulus
    def _pwl(self, name: str, pts: list[tuple[float, float]]) -> None:
        self.ng.cmd(f"alter @{name}[pwl] = [ {' '.join(f'{t:.6g} {v:.6g}' for t, v in pts)} ]")

    def _clock(self, edges: list[tuple[float, int]]) -> list[tuple[float, float]]:
        """PWL of a clock starting low with ramps starting at the given times."""
        pts, lv = [(0.0, 0.0)], 0
        for t, to in edges:
            pts += [(t, self.vdd * lv), (t + self.ramp, self.vdd * to)]
            lv = to
        return pts

    def _data(self, d0: int, edges: list[tuple[float, int]]) -> list[tuple[float, float]]:
        pts, lv = [(0.0, self.vdd * d0)], d0
        for t50, to in edges:                  # data edges given by their 50 % time
            t = max(t50 - self.ramp / 2, pts[-1][0] + 1e-12)
            pts += [(t, self.vdd * lv), (t + self.ramp, self.vdd * to)]
            lv = to
        return pts

    def _tran(self, tstop: float, step: float | None = None) -> dict:
        from kisym.signoff.ngspice import NgspiceError
        # ngspice 45 now and then stops at a clock ramp's first breakpoint ("timestep too
        # small", 2.5e-24 s) on netlists without parasitics; a finer step passes it.  A fixed
        # ladder of steps keeps the run deterministic.
        for div in STEP_LADDER:
            try:
                self.ng.cmd(f"tran {(step or self.step) / div:.6g} {tstop:.6g}")
                break
            except NgspiceError as e:
                self.ng.destroy_all()
                if not any("too small" in ln for ln in e.lines) or div == STEP_LADDER[-1]:
                    raise
        self.runs += 1
        v = {"time": self.ng.vector("time"), "ck": self.ng.vector("k0_ck")}
        for k in range(len(self.flops)):
            v[k] = (self.ng.vector(f"k{k}_q"), self.ng.vector(f"vdd_{k}#branch"),
                    self.ng.vector(f"vck_{k}#branch"))
        self.ng.destroy_all()
        return v

    def _shot(self, d_new: int, data_edges: list[list[tuple[float, int]]], after: float,
              search: bool = False) -> dict:
        """Clock edge at T1 writes !d_new; every instance k gets its own data edges (50 % times
        relative to the measured CK 50 %) and the measured clock edge at T2 (T2_SEARCH); the
        run stops `after` s past its CK 50 %."""
        t2 = T2_SEARCH if search else T2
        self.tck = t2 + self.ramp * self.th
        ck = self._clock([(T1, 1), (T1 + self.ramp + HIGH, 0), (t2, 1)])
        for k in range(len(self.flops)):
            self._pwl(f"vck_{k}", ck)
            self._pwl(f"vd_{k}", self._data(1 - d_new, [(self.tck + t, lv) for t, lv in data_edges[k]]))
        return self._tran(self.tck + after, SEARCH_STEP if search else None)

    def _q_times(self, v: dict, k: int, q_rises: bool) -> tuple[float | None, bool]:
        """(last 50 % crossing of Q toward its new value after the measured edge, relative to
        CK 50 %; whether Q ends on the new value's side)."""
        t, q = v["time"], v[k][0]
        xs = [x for x in _crossings(t, q, self.th * self.vdd, q_rises) if x > self.tck]
        end_ok = (q[-1] > self.th * self.vdd) == q_rises
        return (xs[-1] - self.tck if xs else None), end_ok

    # ------------------------------------------------------------ CK->Q
    def ck_to_q(self) -> list[dict]:
        """Each flop's settled CK->Q rise and fall (ns) and Q transitions (ns)."""
        if self._settled is not None:
            return self._settled
        out = [dict() for _ in self.flops]
        for d_new, edge in ((1, "rise"), (0, "fall")):
            tail = 3e-9
            for _ in range(MAX_DOUBLINGS + 1):
                v = self._shot(d_new, [[(-SETTLED, d_new)]] * len(self.flops), tail)
                ends = [v[k][0][-1] for k in range(len(self.flops))]
                if all(abs(e - self.vdd * d_new) <= 0.01 * self.vdd for e in ends):
                    break
                tail *= 2
            else:
                raise BenchError(f"{self.corner}: Q did not settle after the clock edge ({edge})")
            t = v["time"]
            for k in range(len(self.flops)):
                d, ok = self._q_times(v, k, d_new == 1)
                q = v[k][0]
                lo = [x for x in _crossings(t, q, self.lo * self.vdd, d_new == 1) if x > self.tck]
                hi = [x for x in _crossings(t, q, self.hi * self.vdd, d_new == 1) if x > self.tck]
                if d is None or not ok or not lo or not hi:
                    raise BenchError(f"{self.flops[k].tag} {self.corner}: Q did not {edge} on the edge")
                out[k][edge] = d * 1e9
                out[k][f"t{edge}"] = abs(hi[-1] - lo[-1]) * 1e9
        self._settled = out
        return out

    # ------------------------------------------------------------ constraints
    def _passes(self, kind: str, data_rises: bool, x: list[float]) -> list[bool]:
        """Does each flop k pass with its constrained data edge at x[k] (s; setup: data before
        CK, hold: data after CK)?"""
        settled = self.ck_to_q()
        if kind == "setup":
            d_new = 1 if data_rises else 0
            edges = [[(-xk, d_new)] for xk in x]
        else:   # hold: the late edge leaves the captured value; it rises when d_new = 0
            d_new = 0 if data_rises else 1
            edges = [[(-SEARCH_AHEAD, d_new), (xk, 1 - d_new)] for xk in x]
        edge = "rise" if d_new else "fall"
        lim = max(s[edge] for s in settled) * 1e-9 * (1 + self.pushout)
        v = self._shot(d_new, edges, lim + TAIL, search=True)
        out = []
        for k in range(len(self.flops)):
            d, ok = self._q_times(v, k, d_new == 1)
            out.append(d is not None and ok and d <= settled[k][edge] * 1e-9 * (1 + self.pushout))
        return out

    def constraint(self, kind: str, data_rises: bool) -> list[float]:
        """Each flop's setup or hold (ns) for rising or falling data: the boundary between a
        passing and a failing data edge, within (bracket / 2**SEARCH_STEPS)."""
        lo_x, hi_x = BRACKET[kind]
        # setup passes at large x (data early); hold passes at large x (data late)
        n = len(self.flops)
        good, bad = [hi_x] * n, [lo_x] * n
        for x, want in ((hi_x, True), (lo_x, False)):
            got = self._passes(kind, data_rises, [x] * n)
            wrong = [self.flops[k].tag for k in range(n) if got[k] != want]
            if wrong:
                raise BenchError(f"{self.corner} {kind} {'rise' if data_rises else 'fall'}: "
                                 f"{wrong} {'fail' if want else 'pass'} at {x * 1e9:g} ns")
        for _ in range(SEARCH_STEPS):
            mid = [(g + b) / 2 for g, b in zip(good, bad)]
            got = self._passes(kind, data_rises, mid)
            for k in range(n):
                if got[k]:
                    good[k] = mid[k]
                else:
                    bad[k] = mid[k]
        return [(g + b) / 2 * 1e9 for g, b in zip(good, bad)]

    # ------------------------------------------------------------ CK capacitance and energy
    def clock_cycle(self) -> list[dict]:
        """Each flop's CK capacitance (rise, fall; pF) and CK energy per cycle with Q still
        (pJ; per state and the mean)."""
        n = len(self.flops)
        t_r = T2
        t_f = T2 + self.ramp + CYCLE
        t_end = t_f + self.ramp + CYCLE
        res = [dict() for _ in range(n)]
        # the static current's window (2 ns before the measured cycle) must start QUIET after the
        # first clock pulse's falling edge: its supply current is still 0.04 uA 1.2 ns after it
        # (EDFF010, tt), which over the cycle would count as tens of fJ
        if t_r - 2.0e-9 < T1 + 2 * self.ramp + HIGH + QUIET:
            raise BenchError(f"T2 {T2 * 1e9:g} ns leaves no quiet stretch before the measured cycle")
        for q in (0, 1):
            ck = self._clock([(T1, 1), (T1 + self.ramp + HIGH, 0), (t_r, 1), (t_f, 0)])
            for k in range(n):
                self._pwl(f"vck_{k}", ck)
                self._pwl(f"vd_{k}", [(0.0, self.vdd * q), (1.0, self.vdd * q)])
            v = self._tran(t_end)
            t = v["time"]
            for k in range(n):
                qv, idd, ick = v[k]
                if abs(qv[-1] - self.vdd * q) > 0.01 * self.vdd:
                    raise BenchError(f"{self.flops[k].tag} {self.corner}: Q not still at {q}")
                # static current: the quiet stretch before the measured cycle (the state of
                # the cycle's end is the same as its start)
                q0, q1 = t_r - 2.0e-9, t_r - 0.05e-9
                istat = _integral(t, idd, q0, q1) / (q1 - q0)
                a, b = t_r - 0.05e-9, t_end
                qcyc = -(_integral(t, idd, a, b) - istat * (b - a))
                res[k][f"energy_q{q}"] = self.vdd * qcyc * 1e12
                cr = abs(_integral(t, ick, t_r - 0.05e-9, t_f - 0.05e-9)) / self.vdd * 1e12
                cf = abs(_integral(t, ick, t_f - 0.05e-9, t_end)) / self.vdd * 1e12
                res[k].setdefault("cap_rise", []).append(cr)
                res[k].setdefault("cap_fall", []).append(cf)
        for r in res:
            r["energy"] = (r["energy_q0"] + r["energy_q1"]) / 2
            r["cap_rise"] = max(r["cap_rise"])
            r["cap_fall"] = max(r["cap_fall"])
        return res


def mismatch(a: float, b: float) -> float:
    return abs(a - b) / max(a, b)

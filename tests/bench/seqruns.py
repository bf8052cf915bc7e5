"""What the independent bench does to a flop: the flops it knows (stated here, not read from the
project's descriptions), and the runs that exercise each kind of Liberty entry, with the
criterion each run is judged by.

Every run starts from a DC operating point with every input at its first level and the store
node held at the run's stored bit (`.ic`, seqbench): the flop has held that bit and those
levels for ever, the master open while the clock is low, Q at its rail whatever the load.  The
first edge of a run begins START ns in (later where a data edge before the clock edge needs
the room).  The loads, slews and times below are the bench's own.

The constraint criterion (spec char.constraint_pushout and constraint_glitch, as the project
states it): a capture passes when Q ends at the value the flop should capture and, where Q
switches, its CK->Q (to Q's last 50 % crossing) is no more than pushout over the settled CK->Q of
the same state with the data set far ahead (or, for hold, never changed); where Q should stay,
when Q moves no more than glitch x vdd from its rail from the clock edge on.  A clear's pin
(SDFFR010's RN) is judged the same way: its releasing edge before the clock (recovery) must let
the flop capture within the push-out, after it (removal) must leave Q cleared within the glitch
limit; its pulse must clear a stored 1 with Q's fall no more than push-out over the clear held
for good (judge_clear).
"""
from __future__ import annotations

import functools
import itertools
from dataclasses import dataclass

from kisym import spec

from . import indep, libcheck
from .seqbench import Result, Run, State, Wave, ramp

START = 0.3             # ns: the first edge's 50 % point comes no earlier than this
GAP = 0.05              # ns from t=0 to a data edge's ramp
SETTLE = 1.5            # ns after the measured edge's ramp: CK->Q at 10 fF at ss, pushed out 2x
# ns per pF of load that a measured edge's Q takes to settle to 0.1 % of vdd before its energy
# window closes: over 7 output time constants of the extraction at ss (10-90 % transition
# 2.39 ns at 0.1 pF: 11 ns/pF)
SETTLE_NS_PER_PF = 80.0
# ns after a clock or data edge's ramp before the next one (no Q move), the edge's energy
# window: E falling with D away from the stored bit hands EDFF010's master to the bit's own
# inverter through two transmission gates, which settles slowly at ss (supply current 23 uA
# 0.8 ns after the ramp, 1 uA at 2 ns, 0.09 uA at 3 ns); this bench's E fall energy there is
# 115.7 fJ with 0.8 ns, 136.0 with 3 ns and 136.2 with 6 ns
SETTLE_CK = 3.0
# ns: the step cap of a run read for Q's levels only (next_state_run): every sample of every
# next_state run of both flops at the three corners equals its value at the bench's 10 ps cap
# within 0.1 mV, in 40 % of the time
LEVEL_STEP = 0.05


@dataclass(frozen=True)
class Flop:
    """A positive-edge flop as the bench knows it.  An asynchronous clear (`clear`, a Liberty
    function over the pins of `idle`) forces the stored bit to 0 while it holds, whatever the
    clock does; `idle` gives the level of each such pin at which it does not (every run that
    does not exercise the pin holds it there)."""
    clock: str
    data: tuple             # data inputs the clock edge samples
    output: str
    state: str              # the ff group's state variable as the bench names it
    next_state: str         # Liberty syntax over the data inputs and `state`
    function: str           # the output over `state`
    checks: tuple           # pins with setup and hold against the clock
    pulses: tuple = ()      # ((pin, level), ...) with a min_pulse_width
    clear: str = ""         # Liberty syntax over the asynchronous pins ("" : no clear)
    idle: tuple = ()        # ((asynchronous pin, level at which the clear does not hold), ...)
    recrem: tuple = ()      # asynchronous pins with recovery and removal against the clock
    footprint: str = ""     # the hand Liberty's cell_footprint (seqcase)

    @property
    def asyncs(self) -> tuple:
        return tuple(p for p, _ in self.idle)

    @property
    def inputs(self) -> tuple:
        return (self.clock,) + self.data + self.asyncs

    def with_idle(self, env: dict) -> dict:
        """`env` with every asynchronous pin it does not give at its idle level."""
        return {**dict(self.idle), **env}

    def clears(self, env: dict) -> bool:
        return bool(self.clear) and bool(libcheck.eval_function(self.clear, self.with_idle(env)))

    def possible(self, env: dict, stored: int) -> bool:
        """A state the flop can hold: no stored 1 while the clear holds."""
        return not (self.clears(env) and stored == 1)

    def next(self, env: dict, stored: int) -> int:
        """The bit after an active clock edge (0 while the clear holds)."""
        return _next(self, tuple(sorted(self.with_idle(env).items())), stored)

    def loader(self, s: int) -> dict:
        """Data levels that load `s` whatever the flop holds (the first such assignment)."""
        return dict(_loader(self, s))

    def release(self, pin: str) -> str:
        """The edge of an asynchronous pin that releases the clear: 'rise' or 'fall'."""
        return "rise" if dict(self.idle)[pin] else "fall"


@functools.lru_cache(maxsize=None)
def _next(flop: Flop, env: tuple, stored: int) -> int:
    e = dict(env)
    if flop.clears(e):
        return 0
    e.update({flop.state: stored, flop.state + "N": 1 - stored})
    return libcheck.eval_function(flop.next_state, e)


@functools.lru_cache(maxsize=None)
def _loader(flop: Flop, s: int) -> tuple:
    for lv in itertools.product((0, 1), repeat=len(flop.data)):
        env = dict(zip(flop.data, lv))
        if flop.next(env, 0) == s and flop.next(env, 1) == s:
            return tuple(env.items())
    raise ValueError(f"no data levels load {s}")


FLOPS = {
    # E=1 loads D, E=0 keeps the stored bit
    "EDFF010": Flop(clock="CK", data=("D", "E"), output="Q", state="IQ",
                    next_state="(D&E)|(IQ&!E)", function="IQ", checks=("D", "E"),
                    pulses=(("CK", "high"), ("CK", "low")), footprint="edff"),
    # SE=0 loads D, SE=1 loads SI; RN=0 clears Q at once, whatever the clock does
    "SDFFR010": Flop(clock="CK", data=("D", "SI", "SE"), output="Q", state="IQ",
                     next_state="(D&!SE)|(SI&SE)", function="IQ", checks=("D", "SI", "SE"),
                     pulses=(("CK", "high"), ("CK", "low"), ("RN", "low")), clear="!RN",
                     idle=(("RN", 1),), recrem=("RN",), footprint="sdffr"),
}


def figure() -> tuple[float, float]:
    ch = spec.load()["char"]
    return float(ch["figure_slew"]), float(ch["figure_load"])


def pushout() -> float:
    return float(spec.load()["char"]["constraint_pushout"])


def glitch() -> float:
    return float(spec.load()["char"]["constraint_glitch"])


# ------------------------------------------------------------------ capture runs

@dataclass(frozen=True)
class Capture:
    """A run's recipe: the stored bit, the data levels the flop has held, an optional data edge
    (pin, time from the measured clock edge ns, new level, slew ns), the clock slew, the load
    (pF), an optional high pulse width (the clock falls W after the measured edge) or low pulse
    width (the clock, high before, falls W before it).  after: what the flop should capture is
    the data before the data edge (a hold run) rather than after it (a setup run)."""
    stored: int
    levels: tuple           # ((pin, level), ...)
    ck_slew: float
    load: float
    data_edge: tuple | None = None
    high: float | None = None
    low: float | None = None
    settle: float = SETTLE
    after: bool = False

    def run(self, flop: Flop) -> Run:
        lv = dict(self.levels)
        r = ramp(self.ck_slew)
        t2 = START + r / 2 + (self.low or 0.0)
        if self.data_edge:
            pin, rel, new, s = self.data_edge
            t2 = max(t2, GAP + ramp(s) / 2 - rel)
        if self.low is None:
            ck = Wave(0, ((t2, 1, self.ck_slew),) + (((t2 + self.high, 0, self.ck_slew),)
                                                     if self.high is not None else ()))
        else:
            # high for ever, then a low pulse of `low` ns at 50 %, both edges at the slew
            ck = Wave(1, ((t2 - self.low, 0, self.ck_slew), (t2, 1, self.ck_slew)))
        waves = [(flop.clock, ck)]
        lv = flop.with_idle(lv)
        for p in flop.data + flop.asyncs:
            edges = ()
            if self.data_edge and self.data_edge[0] == p:
                pin, rel, new, s = self.data_edge
                edges = ((t2 + rel, new, s),)
            waves.append((p, Wave(lv[p], edges)))
        tstop = t2 + r / 2 + self.settle + (self.high or 0.0)
        return Run(tuple(waves), self.load, (flop.clock, t2, self.ck_slew), round(tstop, 6),
                   windows=((round(t2 - r / 2, 6), round(tstop, 6)),), stored=self.stored)


def settled(cap: Capture) -> dict:
    """The data levels the flop should capture: after a setup run's data edge, before a hold
    run's."""
    lv = dict(cap.levels)
    if cap.data_edge and not cap.after:
        lv[cap.data_edge[0]] = cap.data_edge[2]
    return lv


def expected(flop: Flop, cap: Capture) -> int:
    return flop.next(settled(cap), cap.stored)


def reference(flop: Flop, cap: Capture) -> Capture:
    """The same state with the data settled: the levels the flop should capture, no data
    edge, no short pulse."""
    return Capture(cap.stored, tuple(sorted(settled(cap).items())), cap.ck_slew, cap.load)


def judge(flop: Flop, cap: Capture, res: Result, ref: Result | None) -> tuple[bool, str]:
    """(passes the criterion, why) for one capture run and its reference."""
    want = expected(flop, cap)
    got = res.level(res.q1)
    if res.level(res.q0) != cap.stored:
        return False, f"Q was {res.q0:.3g} V before the edge, not the stored {cap.stored}"
    if got != want:
        return False, f"wrong value: Q ended at {res.q1:.3g} V, not {want}"
    if want == cap.stored:
        rail = res.vdd if want else 0.0
        # NaN when either extreme was not measured (indep.largest): no proof that Q stayed
        away = indep.largest([abs(res.qmin - rail), abs(res.qmax - rail)])
        if not away <= glitch() * res.vdd:
            return False, (f"Q should stay at {want} but moved {away:.3g} V from its rail "
                           f"({res.qmin:.3g}-{res.qmax:.3g} V)")
        return True, f"Q stayed (moved {away * 1e3:.0f} mV)"
    limit = (1 + pushout()) * ref.delay
    if not res.delay <= limit:
        return False, (f"pushed out: CK->Q {res.delay * 1e3:.1f} ps > {limit * 1e3:.1f} ps "
                       f"(settled {ref.delay * 1e3:.1f} ps)")
    return True, f"CK->Q {res.delay * 1e3:.1f} ps (settled {ref.delay * 1e3:.1f} ps)"


def constraint_cases(flop: Flop, pin: str, check: str, data_edge: str) -> list[tuple[int, dict]]:
    """(stored bit, levels of the other data inputs) where a `data_edge` ('rise'/'fall') of `pin`
    decides what the flop captures: the value before the edge and the one after it load
    different bits, in a state the flop can hold before the edge (an asynchronous pin's
    releasing edge: stored 0 under the clear).  check: 'setup'/'hold' (recovery/removal), the
    same states; named for the caller.  A side input the next state reads in neither case
    (SDFFR's SI while SE=0 decides by D) is held low only: it reaches the flop through a path
    that is switched off there, and its other level would repeat the case."""
    old, new = (0, 1) if data_edge == "rise" else (1, 0)
    others = [p for p in flop.data if p != pin]
    out = []
    for s in (0, 1):
        for lv in itertools.product((0, 1), repeat=len(others)):
            env = dict(zip(others, lv))
            if not flop.possible({**env, pin: old}, s):
                continue
            pair = (flop.next({**env, pin: old}, s), flop.next({**env, pin: new}, s))
            if pair[0] == pair[1]:
                continue
            # a side input at 1 that the next state does not read here: its 0 twin stands for it
            if any(env[q] and (flop.next({**env, q: 0, pin: old}, s),
                               flop.next({**env, q: 0, pin: new}, s)) == pair for q in others):
                continue
            out.append((s, env))
    return out


def constraint_capture(flop: Flop, pin: str, check: str, data_edge: str, stored: int,
                       others: dict, offset: float, data_slew: float, ck_slew: float) -> Capture:
    """A data edge `offset` ns before the clock edge (setup) or after it (hold)."""
    old, new = (0, 1) if data_edge == "rise" else (1, 0)
    levels = tuple(sorted({**others, pin: old}.items()))
    rel = -offset if check == "setup" else offset
    return Capture(stored, levels, ck_slew, figure()[1], (pin, round(rel, 6), new, data_slew),
                   after=check == "hold")


def switching(flop: Flop, s: int, ck_slew: float, load: float, settle: float = SETTLE) -> Capture:
    """Q switches from s at the edge: the data load the other bit."""
    return Capture(s, tuple(sorted(flop.loader(1 - s).items())), ck_slew, load, settle=settle)


def pulse_capture(flop: Flop, kind: str, width: float, s: int) -> Capture:
    """Q switches from s with a clock pulse of `width` ns: 'high' ends it after the edge, 'low'
    is the low time before it (mpw at the figure slew)."""
    slew, load = figure()
    lv = tuple(sorted(flop.loader(1 - s).items()))
    if kind == "high":
        return Capture(s, lv, slew, load, high=round(width, 6))
    return Capture(s, lv, slew, load, low=round(width, 6))


# ------------------------------------------------------------------ static-output runs

def toggle_run(flop: Flop, pin: str, state: dict, stored: int, slews: list[float]) -> Run:
    """`pin` pulsed once at each slew, away from its level in `state` and back, every other
    input held at its level in `state` (the clock too) with `stored` in the flop.  Q must not
    move: for the clock, `state` must be one where a clock edge keeps the stored bit.  One
    window per edge, from its ramp's start to SETTLE_CK after its end."""
    t = START - ramp(slews[0]) / 2
    edges, windows = [], []
    level = state[pin]
    for s in slews:
        r = ramp(s)
        for _ in range(2):
            t += r / 2
            edges.append((round(t, 6), 1 - level, s))
            windows.append((round(t - r / 2, 6), round(t + r / 2 + SETTLE_CK, 6)))
            level = 1 - level
            t += r / 2 + SETTLE_CK + 0.01
    waves = tuple((p, Wave(state[p], tuple(edges) if p == pin else ())) for p in flop.inputs)
    first = edges[0]
    return Run(waves, figure()[1], (pin, first[0], first[2]), round(t + 0.2, 6),
               windows=tuple(windows), stored=stored)


def still_states(flop: Flop) -> list[tuple[dict, int]]:
    """(data levels and asynchronous pins; stored bit) where a clock edge leaves the flop as it
    was: every data level with the asynchronous pins idle, and a clock running under a held
    clear (stored 0, the data at each bit: forced_states)."""
    out = []
    for lv in itertools.product((0, 1), repeat=len(flop.data)):
        env = flop.with_idle(dict(zip(flop.data, lv)))
        for s in (0, 1):
            if flop.next(env, s) == s:
                out.append((env, s))
    return out + forced_states(flop)


def forced_states(flop: Flop) -> list[tuple[dict, int]]:
    """(levels of the data and the asynchronous pins; stored bit) with one asynchronous pin
    at its clearing level: the data at each bit (_sides), stored 0."""
    out = []
    for pin in flop.asyncs:
        for v in (0, 1):
            out.append(({**flop.with_idle(flop.loader(v)), pin: 1 - dict(flop.idle)[pin]}, 0))
    return out


def pin_states(flop: Flop, pin: str) -> list[tuple[dict, int]]:
    """(levels of every other input including the clock, stored bit): the states a pin's own
    edges are measured in, the pin low (its first edge rises, its second falls), each a state
    the flop can hold (under a clear, stored 0)."""
    others = [p for p in flop.inputs if p != pin]
    out = []
    for lv in itertools.product((0, 1), repeat=len(others)):
        for s in (0, 1):
            env = {**dict(zip(others, lv)), pin: 0}
            if flop.possible(env, s):
                out.append((env, s))
    return out


def deciding_states(flop: Flop, pin: str) -> list[tuple[dict, int]]:
    """(levels of every input, the pin low; stored bit) with the clock at its inactive level
    (the master open) and the other data inputs where `pin` decides the next state: where a
    data pin's own edges reach the most of the flop (the states of constraint_cases, a side
    input the next state does not read held low).  An asynchronous pin: async_states."""
    if pin in flop.asyncs:
        return async_states(flop, pin)
    return [({**flop.with_idle(env), flop.clock: 0, pin: 0}, s)
            for s, env in constraint_cases(flop, pin, "setup", "rise")]


def _sides(flop: Flop, clock=(0, 1)) -> list[dict]:
    """The clock at each level of `clock` with data that load 0 and data that load 1: the
    states an asynchronous pin acts from.  The data reach the flop's inside only through the
    bit they select (SDFFR's scan mux output), and the clock decides which latch is open, so
    these stand for every level of the clock and the data."""
    return [{flop.clock: ck, **flop.loader(v)} for ck in clock for v in (0, 1)]


def async_states(flop: Flop, pin: str) -> list[tuple[dict, int]]:
    """(levels of every input, the asynchronous pin at its clearing level; stored bit 0): the
    pin's own edges with Q still (its releasing edge first, then the clearing one), the clock at
    its inactive level as for a data pin's (the master open to the data: with the clock high it
    holds the cleared bit, and the pin's edges reach less of the flop)."""
    active = 1 - dict(flop.idle)[pin]
    if active != 0:
        raise ValueError(f"{pin}: the bench's asynchronous pins clear when low")
    return [({**flop.with_idle(side), pin: 0}, 0) for side in _sides(flop, clock=(0,))]


def clear_states(flop: Flop) -> list[dict]:
    """Levels of every input (the asynchronous pins idle) from which the clear acts on a
    stored 1 (the RN->Q arc, RN's pulse width): each level of the clock, each bit of the data."""
    return [flop.with_idle(side) for side in _sides(flop)]


def clear_run(flop: Flop, pin: str, state: dict, slew: float, load: float) -> Run:
    """A stored 1 with the inputs at `state`; `pin` moves to its clearing level at `slew` (ns):
    Q falls.  Timed and its energy taken from the pin's edge; SETTLE_NS_PER_PF per pF of load
    for Q to settle (as a clock edge's energy run)."""
    r = ramp(slew)
    t = START + r / 2
    waves = tuple((p, Wave(state[p], ((t, 1 - state[p], slew),) if p == pin else ()))
                  for p in flop.inputs)
    tstop = round(t + r / 2 + SETTLE + SETTLE_NS_PER_PF * load, 6)
    return Run(waves, load, (pin, t, slew), tstop, windows=((round(t - r / 2, 6), tstop),),
               stored=1)


@dataclass(frozen=True)
class ClearPulse:
    """A stored 1 with the inputs at `levels`; `pin` pulses to its clearing level for `width`
    ns at 50 % (figure slew and load).  Judged by judge_clear against reference()."""
    pin: str
    levels: tuple
    width: float

    def run(self, flop: Flop) -> Run:
        slew, load = figure()
        r = ramp(slew)
        lv = dict(self.levels)
        t = START + r / 2
        waves = tuple((p, Wave(lv[p], ((t, 1 - lv[p], slew), (t + self.width, lv[p], slew))
                               if p == self.pin else ())) for p in flop.inputs)
        tstop = round(t + self.width + r / 2 + SETTLE, 6)
        return Run(waves, load, (self.pin, t, slew), tstop, stored=1)

    def reference(self, flop: Flop) -> Run:
        """The same state cleared for good (the clear arc's run at the figure point)."""
        return clear_run(flop, self.pin, dict(self.levels), *figure())


def clear_pulses(flop: Flop, pin: str, width: float) -> list[ClearPulse]:
    """One pulse of `width` ns from each clear state."""
    return [ClearPulse(pin, tuple(sorted(st.items())), round(width, 6))
            for st in clear_states(flop)]


def judge_clear(res: Result, ref: Result) -> tuple[bool, str]:
    """(the pulse cleared the stored 1 within the criterion, why): the project's criterion for
    a clear's pulse as for a data edge (spec char.constraint_pushout): Q ends at 0, its last
    50 % crossing no more than pushout over the delay of the clear held for good in the same
    state (ref), both timed from the pulse's leading edge."""
    if res.level(res.q0) != 1:
        return False, f"Q was {res.q0:.3g} V before the pulse, not the stored 1"
    if res.level(res.q1) != 0:
        return False, f"not cleared: Q ended at {res.q1:.3g} V"
    limit = (1 + pushout()) * ref.delay
    if not res.delay <= limit:
        return False, (f"pushed out: {res.delay * 1e3:.1f} ps > {limit * 1e3:.1f} ps "
                       f"(held {ref.delay * 1e3:.1f} ps)")
    return True, f"cleared in {res.delay * 1e3:.1f} ps (held {ref.delay * 1e3:.1f} ps)"


def next_state_run(flop: Flop, levels: dict, stored: int) -> Run:
    """`stored` held with the data at `levels`, one rising clock edge, then the falling one:
    Q is sampled before the rise, after it and after the fall."""
    slew, load = figure()
    r = ramp(slew)
    t2 = START + r / 2
    tf2 = t2 + 2.0
    waves = [(flop.clock, Wave(0, ((t2, 1, slew), (tf2, 0, slew))))]
    levels = flop.with_idle(levels)
    waves += [(p, Wave(levels[p])) for p in flop.data + flop.asyncs]
    tstop = tf2 + r / 2 + 1.5
    return Run(tuple(waves), load, (flop.clock, t2, slew), round(tstop, 6),
               samples=(round(t2 - r / 2 - 0.05, 6), round(tf2 - r / 2 - 0.05, 6),
                        round(tstop - 0.01, 6)), stored=stored, step=LEVEL_STEP)


def leak_states(flop: Flop) -> list[State]:
    """Every level of every input with each stored bit the flop can hold there."""
    out = []
    for lv in itertools.product((0, 1), repeat=len(flop.inputs)):
        for s in (0, 1):
            if flop.possible(dict(zip(flop.inputs, lv)), s):
                out.append(State(tuple(zip(flop.inputs, lv)), s))
    return out


def leak_kinds(flop: Flop) -> list[State]:
    """One leakage state of each kind, every other input low: each stored bit with the
    asynchronous pins idle, and each asynchronous pin at its clearing level (stored 0).  A
    walk simulates these and the file's largest and smallest states (seqcheck._leakage)."""
    idle = flop.with_idle({p: 0 for p in (flop.clock,) + flop.data})
    out = [State(tuple((p, idle[p]) for p in flop.inputs), s) for s in (0, 1)]
    for pin in flop.asyncs:
        env = {**idle, pin: 1 - dict(flop.idle)[pin]}
        out.append(State(tuple((p, env[p]) for p in flop.inputs), 0))
    return out

"""Sequential arcs of a flop (a Logic of kind 'seq': EDFF, SDFFR) on the bench (kisym.bench).

Every transient starts with a preamble that puts the flop into a known stored bit q0 whatever
state the initial operating point left it in (a latch's operating point is any of its three
solutions): the data inputs take levels whose next_state is q0 for either stored bit, the clock
makes one active edge at T0, and returns to its inactive level PRE_ACTIVE later.  The test's
own input levels are applied PRE_HOLD after the preamble edge; the test's clock and data edges
come after BASE, when the master has loaded them.  The side states come from the Logic
(next_state, clear, preset), never from pin names.

What is measured (times threshold to threshold, `char.delay_threshold`; ramps as kisym.bench):
- CK->Q (timing_type from the Logic, e.g. rising_edge, non_unate): cell_rise/fall and
  rise/fall_transition over the clock's slew x the drive's loads, with the data set up at the
  preamble (1.36 ns ahead of the clock edge's ramp and more); rise_power/fall_power: vdd * (supply charge from just before
  the clock edge until Q has settled, less the charge into the load), pJ.  The static current is
  not subtracted (here or below): at the transients' gmin it is under 1e-4 of every event's.
- Clear and preset (ARC ... clear|preset; positive_unate for an active-low clear, the sense
  kisym.logic gives): the forced edge's cell_<edge> and <edge>_transition over the pin's slew x
  the loads (Q's one edge: fall for a clear), and <edge>_power as CK->Q's, with the flop
  holding the other bit; each entry the largest over the clock at rest with the data in each
  next-state class (what the open master holds) and the clock at its active level (the master
  closed on the stored bit): Flop.async_cases, which stand for every data state at both clock
  levels (tests: the figure point against all sixteen of SDFFR010's).
- Constraints (SETUPHOLD: setup_<edge> and hold_<edge>): for each constrained-pin edge,
  rise_constraint / fall_constraint over the pin's slew (rows) x the clock's slew (columns), both
  from `char.constraint_slews`, at the figure load.  Criterion (`char.constraint_pushout`,
  `char.constraint_glitch`): a data edge passes when the flop captures the value it should
  (setup: the new one; hold: the old one) and Q reaches it no more than constraint_pushout over
  its settled CK->Q (the same capture with the data edge far away); when that value leaves Q
  where it was (E falling before the clock: the flop keeps its bit), Q must not move more than
  constraint_glitch * vdd from its rail.  The constraint is the boundary between passing and
  failing edges, searched from the neighbouring table entries (bracketing, then trials either
  side of the boundary interpolated on the criterion's margin, or bisection, until the bracket
  is `char.constraint_resolution` narrow; each phase at most `char.constraint_steps` trials),
  reported at its passing end.  The other inputs are set so that the pin decides the captured value; where
  several such states exist, the largest constraint of them is reported.
- Recovery and removal (RECREM: recovery_<edge> and removal_<edge>): the asynchronous pin's
  release (active level -> idle) alone, its table rise_constraint for an active-low pin, over
  the same axes and by the same criterion: recovery, a release before the clock edge after
  which the flop captures next_state in time; removal, one after it that leaves the forced
  bit within constraint_glitch; in every data state that loads the other bit.
- min_pulse_width_high/low of the clock (PULSE): the shortest pulse (50 % to 50 %) at the
  figure slew after which the flop still captures within the same criterion, whichever bit it
  holds (the largest over the captures of both Q edges); the pulse at the active level follows
  the capturing edge, the one at the inactive level precedes it.  An asynchronous pin's at its
  active level: the shortest pulse that forces its bit with the pin's delay within
  constraint_pushout of its settled value and leaves it there, the largest over async_cases.
- Pin capacitance: the charge the pin's source delivers over its edge / vdd at the figure slew
  (clock: the largest over the states that keep Q still; data pins: as their power below).
- Clock internal power: per clock edge, over the clock's slew, in each state that keeps Q still
  (a `when` condition over the data inputs and Q each), and under each held clear or preset (a
  `when` over that pin and Q, the largest over the data's next-state classes); an asynchronous
  pin's own power: both its edges with Q still (the forced bit stored), the clock at rest, the
  largest over the next-state classes; data pins' internal power: per edge,
  over the pin's slew, with the clock at its inactive level (the master open), the largest
  over the states of the other inputs and the stored bit in which the pin decides the next
  state (no `when`: it holds for every state).  Each edge's energy is vdd * the supply's
  charge from the cell at rest before the edge until it is at rest again after it (at_rest:
  the supply current within I_REST for REST_SPAN, at the first of SETTLE_T, 2 SETTLE_T, ...
  past the ramp): an edge that hands the master to the stored bit's own inverter (E falling
  with D away from the bit) settles over nanoseconds at ss.  A (pin, state)'s edges at every
  slew are one transient, each pair after a preamble of its own (Flop.pin_cycles).
- Leakage per state of the inputs and the stored bit: the state set by a preamble (slowed by
  LEAK_PACE), then held by a transient at gmin = LEAK_GMIN (Gear integration: no trapezoidal
  ringing) for T, doubled until a hold of half as long reads the same current within
  LEAK_SETTLED: an operating point cannot be told which bit a latch holds, and with the clock
  active it may settle on the master's metastable point (0.35 mW at tt).  The supply's current
  is read with VPWR at 0 V (kisym.bench.Bench.low_rail): read at vdd it carries the rounding
  of the extraction's rail resistors, 10-21 % of EDFF010's figures at ff_n40C_3v60.
"""
from __future__ import annotations

import itertools
import math
import time
from dataclasses import dataclass

from kisym import liberty
from kisym.bench import (GMIN, LEAK_GMIN, PWL_DIGITS, ArcResult, Bench, CellResult, CharError,
                         ConstraintResult, PinPower, crossings, integral)
from kisym.logic import (ASYNC_TYPES, CHECKS, EDGE_TYPES, Logic, async_state, eval_function, function_vars,
                         next_state, parse_function)

# The preamble and the test's timeline (s); see the module docstring.  PRE_ACTIVE lets the slave
# latch the preamble's bit: it must outlast the clock's min_pulse_width at its active level
# with PRE_MARGIN to spare at every corner (characterize checks it).  0.4 ns did not load
# SDFFR010's extraction at ss (the DC point's 1 stayed; 0.5 ns loads it); PRE_HOLD is past any
# hold time of the preamble edge; SETTLE_T lets the opened master load the test's levels
# before anything is timed.
T0 = 0.1e-9
PRE_HOLD = 0.3e-9
PRE_ACTIVE = 0.8e-9
PRE_MARGIN = 1.25
SETTLE_T = 1.2e-9
# Measured on EDFF010 (source CDL) at ss, the slowest corner: a master opened 0.6 ns before the
# edge moved setup and hold by up to 4 ps against 1.2, 1.5, 3 and 5 ns, which agree within the
# 1 ps resolution (tt and ff converge by 0.6 ns); PRE_ACTIVE from 0.3 to 1.5 ns changed nothing.
QUIET = 1e-4                # fraction of vdd: Q this close to its rail is at rest
# The cell is at rest when its supply current has stayed within I_REST of zero for REST_SPAN
# (Flop.pin_cycle).  30 nA: every pin energy within 0.1 fJ of a 10 nA rest (EDFF010 at ss, E
# falling with D=0 and a stored 1, its slowest edge: a 4.8 ns window, 9.6 ns at 10 nA); the
# static current is under 0.3 nA at every corner.
I_REST = 30e-9              # A
REST_SPAN = 0.2e-9          # s
# Leakage (Flop._leak): the first hold (s), its max step (T / LEAK_STEPS: Gear takes them as
# soon as nothing moves), where it is read (away from the last step, which ngspice may cut to
# femtoseconds at tstop, and C dV/dt with it), how close a hold and one twice as long must
# read, and at most how many doublings.  The preamble is slowed by LEAK_PACE so that its ramps
# stay above ngspice's smallest step (1e-11 of the max step: a 62.5 ps ramp stops a hold with
# steps over 1 s).
LEAK_T0 = 1.0
LEAK_STEPS = 100
LEAK_READ = 0.9
LEAK_SETTLED = 0.005
LEAK_DOUBLINGS = 14
LEAK_PACE = 100.0
LEAK_RAMP_SEGMENTS = 32
# A trial runs TAIL settled CK->Q past its deadline: long enough for a Q that crossed in time to
# show that it stays (it would fall back through the threshold), or for a still Q to glitch.
TAIL = 0.4
FIRST_BRACKET = 0.1e-9      # a search's first step with no neighbouring entry to start from
NEXT_BRACKET = 0.01e-9      # ... from a neighbour along its row or column
PLANE_BRACKET = 0.004e-9    # ... from three neighbours (the entry's left, upper, upper-left)
# Whether a check's edge comes before the clock edge it is checked against (setup, recovery) or
# after it (hold, removal).
LEADS = {"setup": True, "recovery": True, "hold": False, "removal": False}


@dataclass(frozen=True)
class Case:
    """One way to exercise a check: the side inputs `env` (every data input but the pin), the
    stored bit q0, and the value the flop must end with when the edge passes (`expect`) or when
    it fails (`wrong`)."""
    env: tuple[tuple[str, int], ...]
    q0: int
    expect: int
    wrong: int

    @property
    def toggles(self) -> bool:
        """True when a passing edge moves Q (the CK->Q push-out criterion applies), False when
        it leaves Q still (the glitch criterion)."""
        return self.expect != self.q0


class FlopLogic:
    """What the Logic of a flop says about exercising it: the next state, the levels that store
    a bit whatever the stored one, the states that move or keep Q, the side states of a check,
    and `when` conditions over pins.  No simulation here."""

    def __init__(self, lg: Logic):
        self.lg = lg
        if lg.kind != "seq" or lg.seq is None:
            raise CharError(f"{lg.name}: not a flop")
        self.clock = lg.clock
        self.act = 1 if lg.edge == "rising" else 0
        asyncs: set[str] = set()
        for fn in (lg.seq.clear, lg.seq.preset):
            if fn:
                asyncs |= function_vars(parse_function(fn))
        self.asyncs = sorted(asyncs, key=lg.inputs.index)
        self.sync = [p for p in lg.data_inputs if p not in asyncs]
        # the asynchronous inputs' levels that leave the clock in charge
        self.idle = next((dict(zip(self.asyncs, bits))
                          for bits in itertools.product((1, 0), repeat=len(self.asyncs))
                          if async_state(lg, {**dict(zip(self.asyncs, bits)), **{p: 0 for p in self.sync},
                                              lg.seq.state: 0}) is None), None)
        if self.idle is None:
            raise CharError(f"{lg.name}: no level of {', '.join(self.asyncs)} lets the clock decide")
        # each asynchronous pin's active level (its clear or preset holds, the others idle) and
        # the bit it forces
        self.active: dict[str, int] = {}
        self.forces: dict[str, int] = {}
        for kind, fn in (("clear", lg.seq.clear), ("preset", lg.seq.preset)):
            if not fn:
                continue
            tree = parse_function(fn)
            for p in sorted(function_vars(tree), key=lg.inputs.index):
                lv = next((v for v in (0, 1) if eval_function(tree, {**self.idle, p: v})), None)
                if lv is None or p in self.active:
                    what = f"the {kind}" if lv is None else "one of clear and preset"
                    raise CharError(f"{lg.name}: {p} alone does not make {what} hold")
                self.active[p], self.forces[p] = lv, 0 if kind == "clear" else 1
        # the output watched: one whose function is the state or its complement
        self.out, self.out_inv = None, False
        for o, fn in lg.outputs:
            tree = parse_function(fn)
            if function_vars(tree) == {lg.seq.state}:
                self.out = o
                self.out_inv = eval_function(tree, {lg.seq.state: 1}) == 0
                break
        if self.out is None:
            raise CharError(f"{lg.name}: no output is the stored state or its complement")
        self.pre = {q: self._preamble_env(q) for q in (0, 1)}

    # ------------------------------------------------------------ states from the Logic
    def ns(self, env: dict[str, int], q: int) -> int:
        return next_state(self.lg, {**env, self.lg.seq.state: q})

    def q_level(self, q: int) -> int:
        """The watched output's logic level when the stored bit is q."""
        return 1 - q if self.out_inv else q

    def _preamble_env(self, q0: int) -> dict[str, int]:
        for bits in itertools.product((0, 1), repeat=len(self.sync)):
            env = {**dict(zip(self.sync, bits)), **self.idle}
            if self.ns(env, 0) == q0 and self.ns(env, 1) == q0:
                return env
        raise CharError(f"{self.lg.name}: no input state stores {q0} whatever the stored bit")

    def toggle_case(self, q0: int) -> dict[str, int]:
        """The first data-input state (product order) whose next_state is not q0."""
        for bits in itertools.product((0, 1), repeat=len(self.sync)):
            env = {**dict(zip(self.sync, bits)), **self.idle}
            if self.ns(env, q0) != q0:
                return env
        raise CharError(f"{self.lg.name}: no input state changes a stored {q0}")

    def still_states(self) -> list[tuple[dict[str, int], int]]:
        """Every (data-input state, stored bit) whose next_state keeps the bit."""
        out = []
        for bits in itertools.product((0, 1), repeat=len(self.sync)):
            env = {**dict(zip(self.sync, bits)), **self.idle}
            for q in (0, 1):
                if self.ns(env, q) == q:
                    out.append((env, q))
        return out

    def check_cases(self, pin: str, kind: str, p0: int, p1: int) -> list[Case]:
        """How to exercise `kind` (setup: the edge p0->p1 before the clock must be captured;
        hold: the one after it must not) of `pin`: every side state in which the pin decides
        the next state; those whose passing edge moves Q when there are any.  An asynchronous
        pin's recovery and removal: recrem_cases."""
        if pin in self.active:
            return self.recrem_cases(pin, kind)
        others = [p for p in self.sync if p != pin]
        cases = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            env = {**dict(zip(others, bits)), **self.idle}
            for q0 in (0, 1):
                n0, n1 = self.ns({**env, pin: p0}, q0), self.ns({**env, pin: p1}, q0)
                if n0 == n1:
                    continue
                exp, wrong = (n1, n0) if LEADS[kind] else (n0, n1)
                cases.append(Case(tuple(sorted(env.items())), q0, exp, wrong))
        if not cases:
            raise CharError(f"{self.lg.name}: {pin} never decides the next state")
        moving = [c for c in cases if c.toggles]
        return moving or cases

    def clock_groups(self) -> list[tuple[str, list[tuple[dict[str, int], int]]]]:
        """The clock's power groups: (`when`, the states it is the largest over).  Each
        Q-still state (still_states) with the clear and preset idle, over the data inputs and
        Q; and for each asynchronous pin held at its active level (a clock running under a
        held reset), one over that pin and Q: the data do not reach Q there
        (forced_states)."""
        st = self.lg.seq.state
        out = [(self.when({**env, st: q}), [(env, q)]) for env, q in self.still_states()]
        for pin in self.active:
            states = [(env, q) for env, q in self.forced_states() if env[pin] == self.active[pin]]
            out.append((self.when({pin: self.active[pin], st: self.forces[pin]}), states))
        return out

    def data_states(self, pin: str | None = None) -> list[dict[str, int]]:
        """Every state of the synchronous data inputs, the asynchronous ones idle (but `pin`,
        which is left out)."""
        idle = {p: v for p, v in self.idle.items() if p != pin}
        return [{**dict(zip(self.sync, bits)), **idle}
                for bits in itertools.product((0, 1), repeat=len(self.sync))]

    def check_edges(self, pin: str, check: str) -> list[tuple[str, int, int]]:
        """The constrained edges of a check: (table, p0, p1).  A SETUPHOLD pin's both edges; a
        RECREM pin's release only (active level -> idle), the edge that hands the flop back to
        the clock."""
        if check == "SETUPHOLD":
            return [("rise_constraint", 0, 1), ("fall_constraint", 1, 0)]
        if check == "RECREM":
            p0, p1 = self.active[pin], self.idle[pin]
            return [("rise_constraint" if p1 else "fall_constraint", p0, p1)]
        raise CharError(f"{self.lg.name}: {check} of {pin} is not characterized yet")

    def recrem_cases(self, pin: str, kind: str) -> list[Case]:
        """How to exercise the recovery (the release of the asynchronous `pin`, from its active
        level to its idle one, before the clock edge: the flop must capture next_state) or the
        removal (the release after it: the flop must keep the forced bit) of `pin`: every data
        state whose next state is not the forced bit (in the others the release changes
        nothing), the stored bit the forced one."""
        f = self.forces[pin]
        cases = []
        for env in self.data_states(pin):
            n = self.ns(env, f)
            if n == f:
                continue
            exp, wrong = (n, f) if LEADS[kind] else (f, n)
            cases.append(Case(tuple(sorted(env.items())), f, exp, wrong))
        if not cases:
            raise CharError(f"{self.lg.name}: no data state lets the release of {pin} matter")
        return cases

    def master_classes(self, pin: str, q: int) -> list[dict[str, int]]:
        """One data state (data_states, the first in product order) per next state from the
        stored bit q: the states an asynchronous pin's edges are measured in.  The data
        inputs reach the storage only through what the master loads while the clock is at
        rest, next_state: states of one next state differ only at the scan mux's inputs, which
        the pin's edges do not reach.  SDFFR010's source CDL at tt, figure point, all eight data
        states at each clock level: RN->Q within a class 0.01 ps and 0.01 fJ apart, between
        the classes 0.6 ps and 29 fJ (the master's NAND switches when it holds a 1)."""
        out: dict[int, dict[str, int]] = {}
        for env in self.data_states(pin):
            out.setdefault(self.ns(env, q), env)
        return [out[v] for v in sorted(out)]

    def async_cases(self, pin: str) -> list[tuple[dict[str, int], int]]:
        """The states in which the active edge of the asynchronous `pin` forces its bit over
        the other one (stored), `pin` at its idle level: the clock at rest with the data in
        each next-state class (master_classes), and the clock at its active level with the
        first data state, the master closed on the stored bit (on SDFFR010's source CDL all
        eight data states there lie within 0.01 ps and 0.01 fJ)."""
        rest = 1 - self.act
        classes = self.master_classes(pin, 1 - self.forces[pin])
        return [({**env, pin: self.idle[pin]}, ck) for ck, envs in ((rest, classes), (1 - rest, classes[:1]))
                for env in envs]

    def every_async_case(self, pin: str) -> list[tuple[dict[str, int], int]]:
        """Every data state at each clock level, `pin` idle: what async_cases stands for."""
        rest = 1 - self.act
        return [({**env, pin: self.idle[pin]}, ck) for ck in (rest, 1 - rest)
                for env in self.data_states(pin)]

    def forced_states(self) -> list[tuple[dict[str, int], int]]:
        """(input state, stored bit) in which an asynchronous pin holds its bit (the others
        idle): the asynchronous pin at its active level and the data in each next-state class
        (master_classes); the clock may run there with Q still."""
        out = []
        for pin in self.active:
            for env in self.master_classes(pin, self.forces[pin]):
                out.append(({**env, pin: self.active[pin]}, self.forces[pin]))
        return out

    def when(self, env: dict[str, int]) -> str:
        """A state over the data inputs and the stored bit, as a Liberty `when` over pins (the
        stored bit as the watched output)."""
        terms = []
        for p in self.lg.data_inputs:
            if p in env:
                terms.append(p if env[p] else f"!{p}")
        lvl = self.q_level(env[self.lg.seq.state])
        terms.append(self.out if lvl else f"!{self.out}")
        return "&".join(terms)

    def _leak_when(self, env: dict[str, int], q: int) -> str:
        terms = [p if env[p] else f"!{p}" for p in self.lg.inputs]
        terms.append(self.out if self.q_level(q) else f"!{self.out}")
        return "&".join(terms)


class Flop(FlopLogic):
    """The flop k of bench b, and its transients."""

    def __init__(self, b: Bench, k: int):
        super().__init__(b.defs[k])
        self.b, self.k = b, k
        ch = b.s["char"]
        self.cslews = [float(x) for x in ch["constraint_slews"]]
        self.pushout = float(ch["constraint_pushout"])
        self.glitch = float(ch["constraint_glitch"])
        self.steps = int(ch["constraint_steps"])
        self.resolution = float(ch["constraint_resolution"]) * 1e-9
        self.cstep = float(ch["constraint_step_ps"]) * 1e-12
        self.fstep = float(ch["seq_step_ps"]) * 1e-12
        self.r0 = b.ramp(min(b.slews))
        self.base = T0 + self.r0 + PRE_ACTIVE + self.r0 + SETTLE_T
        self.replay = SETTLE_T + self.base - T0     # a replayed preamble (run), its start to its end
        self._ref: dict = {}
        self._wait: dict = {}       # (bit, load): how long the preamble's Q needs there
        self._tail: dict = {}       # (bit, load): how long the edge's Q needs to settle
        self._rest_t: dict = {}     # pin: (wait, {(slew, edge): room}) its pin_cycles needed to rest
        self._leak_hold = LEAK_T0   # the hold the last leakage state settled with, halved
        self._async_ref: dict = {}  # (pin, env, clock level, slew): settled delay (s), search step

    # ------------------------------------------------------------ waveforms and runs
    def _frac(self, rising: bool) -> float:
        """Where on its ramp an edge crosses the delay threshold."""
        return self.b.th if rising else 1.0 - self.b.th

    def run(self, q0: int, levels: dict[str, int], data_edges=(), clock_edges=(),
            tstop: float = 0.0, fine: bool = False, keep_active: bool = False,
            pins: tuple[str, ...] = (), tmax: float | None = None,
            pace: float = 1.0, replays: tuple[float, ...] = ()) -> dict[str, list[float]]:
        """One transient: the preamble storing q0, `levels` on the data inputs from PRE_HOLD
        after it, then data_edges [(pin, crossing time, ramp, level)] and clock_edges
        [(crossing time, ramp, level)].  keep_active leaves the clock at its active level
        after the preamble edge.  fine: the step of the CK->Q tables (char.seq_step_ps), else
        the searches' (char.constraint_step_ps); tmax, when given, lets the steps grow to it
        (the leakage's long hold); pace stretches the preamble's timeline (its ramps and
        waits) by that factor.  At each time of `replays` (the clock inactive, the inputs at
        `levels`) the preamble is played again: the data inputs back to the levels that store
        q0, SETTLE_T later its clock pulse with `levels` back PRE_HOLD after its edge; the
        flop is where the preamble left it self.replay later."""
        b, vdd = self.b, self.b.vdd
        t0, r0 = T0 * pace, self.r0 * pace
        tpf = t0 + r0 + PRE_ACTIVE * pace          # the preamble clock's return
        if replays and (pace != 1 or keep_active):
            raise CharError(f"{self.lg.name}: a replayed preamble is paced 1, the clock at rest")
        # A slowed preamble's clock edges are slow beside the flop's own delays: new levels
        # must not reach the master while its clock is on the way back (they would race
        # through to the slave), so they come after it.
        ta = (tpf if pace > 1 and not keep_active else t0) + r0 + PRE_HOLD * pace
        # A slowed preamble's change of the levels is cut into LEAK_RAMP_SEGMENTS pieces: each
        # corner is a breakpoint the solver must step on, so its steps stay short while the
        # master switches to the new levels against the slave's stored bit.  Left to grow
        # towards a long hold's max step, a step of 0.5 ns across that switching lands the
        # slave on its other bit (SDFFR010's source CDL at ff, CK low, a stored 0 with the master
        # loading a 1: Q at 1 after 96 ns; with 1 ns steps, or this ramp cut, it stays at 0).
        # The preamble's own clock edges move master and slave to one bit: nothing to cut.
        segs = LEAK_RAMP_SEGMENTS if pace > 1 else 1

        def ramp(pts: list[float], start: float, v0: float, v1: float) -> None:
            for k in range(segs + 1):
                pts += [start + k * r0 / segs, (v0 + (v1 - v0) * k / segs) * vdd]

        for p in self.lg.inputs:
            if p == self.clock:
                continue
            cur = self.pre[q0][p]
            pts = [0.0, cur * vdd]
            lv = levels.get(p, cur)
            if lv != cur:
                ramp(pts, ta, cur, lv)
                cur = lv
            # (ramp start, ramp, level): a data edge starts where its ramp crosses its time
            moves = [(tx - self._frac(new == 1) * r, r, new) for pin, tx, r, new in data_edges if pin == p]
            for tp in replays:
                moves += [(tp, r0, self.pre[q0][p]), (tp + SETTLE_T + r0 + PRE_HOLD, r0, lv)]
            for start, r, new in sorted(moves):
                if new == cur:
                    continue
                pts += [start, cur * vdd, start + r, new * vdd]
                cur = new
            self._set(p, pts)
        ina, act = 1 - self.act, self.act
        pts = [0.0, ina * vdd, t0, ina * vdd, t0 + r0, act * vdd]
        cur = act
        if not keep_active:
            pts += [tpf, act * vdd, tpf + r0, ina * vdd]
            cur = ina
        moves = []
        for tx, r, new in clock_edges:
            moves.append((tx - self._frac(new > cur) * r, r, new))
            cur = new
        for tp in replays:
            moves += [(tp + SETTLE_T, r0, act), (tp + SETTLE_T + r0 + PRE_ACTIVE, r0, ina)]
        cur = act if keep_active else ina
        for start, r, new in sorted(moves):
            pts += [start, cur * vdd, start + r, new * vdd]
            cur = new
        self._set(self.clock, pts)
        step = (self.fstep if fine else self.cstep) * pace
        return b.tran(self.k, tstop, step=step, tmax=tmax or step, pins=pins)

    def _set(self, pin: str, pts: list[float]) -> None:
        times = pts[0::2]
        if any(t1 <= t0 for t0, t1 in zip(times, times[1:])):
            raise CharError(f"{self.lg.name}: the waveform of {pin} goes back in time: {pts}")
        self.b.set_input(self.k, pin, pts)

    def _state_ok(self, res: dict, q: int, t: float, what: str) -> None:
        """The watched output holds bit q at time t (the preamble did its job)."""
        v = _at(res["time"], res[self.out], t) / self.b.vdd
        want = self.q_level(q)
        if abs(v - want) > 0.1:
            raise CharError(f"{self.lg.name} {self.b.c['name']}: {what}: {self.out} is at "
                            f"{v:.3f} vdd at {t * 1e9:.3f} ns, not {want}")

    # ------------------------------------------------------------ CK->Q
    def clock_edge(self, slew: float, load: float, q0: int, env: dict[str, int] | None = None,
                   fine: bool = True) -> dict[str, float]:
        """The capturing clock edge at (slew ns, load pF) with the data set up at the preamble:
        CK->Q delay and Q transition (ns), internal energy (pJ), the clock's charge as a
        capacitance (pF)."""
        b, vdd = self.b, self.b.vdd
        env = env if env is not None else self.toggle_case(q0)
        q1 = self.ns(env, q0)
        if q1 == q0:
            raise CharError(f"{self.lg.name}: {env} keeps the stored {q0}")
        rc = b.ramp(slew)
        rising_out = self.q_level(q1) == 1
        for o, _ in self.lg.outputs:
            b.set_load(self.k, o, load if o == self.out else b.fig[1])
        # The preamble may have moved Q (from the bit the initial operating point chose) into
        # this load: the clock edge waits until that has settled (a wait doubled until Q sits
        # within QUIET of its rail where the energy's window opens, kept for the next slews:
        # what is left to charge then is under 1e-4 * C * vdd^2), and the run goes on until the
        # edge's own Q transition has settled (the tail, doubled, as kisym.comb's).
        # first guesses: the other bit's wait at this load, else 40 ns per pF
        wait = self._wait.get((q0, load), self._wait.get((1 - q0, load), load * 1e-12 * 4e4))
        tail = self._tail.get((q0, load), 1e-9 + load * 1e-12 * 4e4 / self.lg.drive)
        target = vdd * self.q_level(q1)
        for _ in range(2 * b.MAX_DOUBLINGS + 1):
            t0 = self.base + wait
            tc = t0 + self._frac(self.act == 1) * rc
            res = self.run(q0, env, clock_edges=[(tc, rc, self.act)], tstop=t0 + rc + tail,
                           fine=fine, pins=(self.out, self.clock))
            t, v = res["time"], res[self.out]
            before = _at(t, v, t0)
            if abs(before - vdd * self.q_level(q0)) > QUIET * vdd:
                wait = max(2 * wait, 1e-9)
            elif abs(v[-1] - target) > b.SETTLE * vdd:
                tail *= 2
            else:
                break
        else:
            raise CharError(f"{self.lg.name} {b.c['name']}: {self.out} did not settle to {target:g} V "
                            f"(clock slew {slew}, load {load}); {before:.4g} V before the edge, "
                            f"last {v[-1]:.4g} V")
        self._wait[q0, load] = wait
        self._tail[q0, load] = tail
        b.set_load(self.k, self.out, b.fig[1])
        tout = crossings(t, v, b.th * vdd, rising_out)
        tlo = crossings(t, v, b.lo * vdd, rising_out)
        thi = crossings(t, v, b.hi * vdd, rising_out)
        if not (tout and tlo and thi):
            raise CharError(f"{self.lg.name} {b.c['name']}: {self.out} did not cross its thresholds")
        q_dd = -integral(t, res["idd"], t0)
        q_load = max(0.0, load * 1e-12 * (v[-1] - _at(t, v, t0)))
        energy = vdd * (q_dd - q_load)
        q_in = abs(integral(t, res[f"i:{self.clock}"], t0))
        return {"delay": (tout[-1] - tc) * 1e9, "trans": abs(thi[-1] - tlo[-1]) * 1e9,
                "energy": energy * 1e12, "cin": q_in / vdd * 1e12}

    def clock_to_q(self, loads: list[float]) -> ArcResult:
        rel, out, ttype, sense = next(a for a in self.lg.timing if a[2] in ("rising_edge", "falling_edge"))
        arc = ArcResult(rel, out, sense, {}, timing_type=ttype)
        for q0 in (0, 1):
            env = self.toggle_case(q0)
            o = "rise" if self.q_level(self.ns(env, q0)) == 1 else "fall"
            tabs = {f"cell_{o}": [], f"{o}_transition": [], f"{o}_power": []}
            for s in self.b.slews:
                row = {key: [] for key in tabs}
                for ld in loads:
                    m = self.clock_edge(s, ld, q0, env)
                    row[f"cell_{o}"].append(m["delay"])
                    row[f"{o}_transition"].append(m["trans"])
                    row[f"{o}_power"].append(m["energy"])
                for key in tabs:
                    tabs[key].append(row[key])
            arc.tables.update(tabs)
            arc.side[o] = env
        return arc

    # ------------------------------------------------------------ clear and preset
    def async_edge(self, pin: str, slew: float, load: float, env: dict[str, int], ck: int,
                   fine: bool = True) -> dict[str, float]:
        """The active edge of the asynchronous `pin` at (slew ns, load pF), the flop holding the
        bit it does not force, the data inputs at env and the clock held at level ck: the delay
        to Q and Q's transition (ns), the internal energy (pJ), the pin's charge as a
        capacitance (pF); the waits and tails as clock_edge's."""
        b, vdd = self.b, self.b.vdd
        f = self.forces[pin]
        q0 = 1 - f
        r = b.ramp(slew)
        rising_out = self.q_level(f) == 1
        for o, _ in self.lg.outputs:
            b.set_load(self.k, o, load if o == self.out else b.fig[1])
        wait = self._wait.get((q0, load), self._wait.get((f, load), load * 1e-12 * 4e4))
        tail = self._tail.get((pin, load), 1e-9 + load * 1e-12 * 4e4 / self.lg.drive)
        target = vdd * self.q_level(f)
        for _ in range(2 * b.MAX_DOUBLINGS + 1):
            t0 = self.base + wait
            tx = t0 + self._frac(self.active[pin] == 1) * r
            res = self.run(q0, env, data_edges=[(pin, tx, r, self.active[pin])],
                           keep_active=ck == self.act, tstop=t0 + r + tail, fine=fine,
                           pins=(self.out, pin))
            t, v = res["time"], res[self.out]
            before = _at(t, v, t0)
            if abs(before - vdd * self.q_level(q0)) > QUIET * vdd:
                wait = max(2 * wait, 1e-9)
            elif abs(v[-1] - target) > b.SETTLE * vdd:
                tail *= 2
            else:
                break
        else:
            raise CharError(f"{self.lg.name} {b.c['name']}: {self.out} did not settle to {target:g} V "
                            f"after {pin} (slew {slew}, load {load}, {env}, clock at {ck}); "
                            f"{before:.4g} V before the edge, last {v[-1]:.4g} V")
        self._wait[q0, load] = wait
        self._tail[pin, load] = tail
        b.set_load(self.k, self.out, b.fig[1])
        tout = crossings(t, v, b.th * vdd, rising_out)
        tlo = crossings(t, v, b.lo * vdd, rising_out)
        thi = crossings(t, v, b.hi * vdd, rising_out)
        if not (tout and tlo and thi):
            raise CharError(f"{self.lg.name} {b.c['name']}: {self.out} did not cross its thresholds "
                            f"after {pin}")
        q_dd = -integral(t, res["idd"], t0)
        q_load = max(0.0, load * 1e-12 * (v[-1] - _at(t, v, t0)))
        energy = vdd * (q_dd - q_load)
        q_in = abs(integral(t, res[f"i:{pin}"], t0))
        return {"delay": (tout[-1] - tx) * 1e9, "trans": abs(thi[-1] - tlo[-1]) * 1e9,
                "energy": energy * 1e12, "cin": q_in / vdd * 1e12}

    def async_point(self, pin: str, slew: float, load: float,
                    cases: list[tuple[dict[str, int], int]]) -> dict[str, float]:
        """async_edge's figures at one point, each the largest over `cases`."""
        ms = [self.async_edge(pin, slew, load, env, ck) for env, ck in cases]
        return {key: max(m[key] for m in ms) for key in ms[0]}

    def async_arc(self, rel: str, out: str, ttype: str, sense: str, loads: list[float]) -> ArcResult:
        """The clear (preset) arc rel -> out: cell_<edge>, <edge>_transition and <edge>_power
        over rel's slew x the loads, each the largest over async_cases (Q's one edge: fall for
        a clear of a Q that follows the state).  The worst comes from both clock levels: on
        SDFFR010's source CDL at tt (figure point) the clock at rest gives the longer delay (663
        ps: the slave's NAND feedback pulls its storage through the clocked feedback's series
        PMOS), the clock high the larger energy (152 fJ against 136: the master's feedback
        clears its storage too).

        Every state is measured at the figure point (its slew, the load nearest its load) and
        at the table's four corners; the states that are the largest of some figure there
        (async_worst) are measured over the whole table, the others nowhere else: a state
        that is not the worst at the figure point nor at any corner is taken for not being it
        anywhere between (SDFFR010's extraction at tt, ss and ff: the same largest entries as
        every state at every entry)."""
        arc = ArcResult(rel, out, sense, {}, timing_type=ttype)
        o = "rise" if self.q_level(self.forces[rel]) == 1 else "fall"
        keys = (("delay", f"cell_{o}"), ("trans", f"{o}_transition"), ("energy", f"{o}_power"))
        slews = self.b.slews
        ms: dict[tuple[int, int], list[dict[str, float]]] = {}

        def measure(i: int, j: int, states) -> None:
            have = ms.setdefault((i, j), [])
            for env, ck in states:
                have.append(self.async_edge(rel, slews[i], loads[j], env, ck))
        states = self.async_cases(rel)
        worst = self.async_worst(states, measure, ms, len(slews), loads)
        for i in range(len(slews)):
            for j in range(len(loads)):
                if (i, j) not in ms:
                    measure(i, j, worst)
        for m_key, k in keys:
            arc.tables[k] = [[max(m[m_key] for m in ms[i, j]) for j in range(len(loads))]
                             for i in range(len(slews))]
        return arc

    def async_worst(self, states, measure, ms, n_slews: int, loads: list[float]) -> list:
        """The states (of `states`, in order) that are the largest of some figure (delay,
        transition, energy) at the figure point or at a corner of the table, each of those
        entries measured in every state (measure(i, j, states) adds to ms[i, j])."""
        fig_i = self._fig_index()
        fig_j = min(range(len(loads)), key=lambda j: abs(math.log(loads[j] / self.b.fig[1])))
        points = [(fig_i, fig_j)] + [(i, j) for i in (0, n_slews - 1) for j in (0, len(loads) - 1)]
        picked = set()
        for i, j in dict.fromkeys(points):
            measure(i, j, states)
            for key in ("delay", "trans", "energy"):
                top = max(m[key] for m in ms[i, j])
                picked |= {k for k, m in enumerate(ms[i, j]) if m[key] == top}
        return [st for k, st in enumerate(states) if k in picked]

    def async_power(self, pin: str) -> tuple[PinPower, tuple[float, float]]:
        """The asynchronous pin's own energy per edge and slew, and its capacitance per edge at
        the figure slew, with Q still: the flop holding the forced bit, the clock at rest at
        its inactive level (the master open to the data, whose level the pin's edges move
        through the master's NAND), the largest over the data's next-state classes
        (master_classes).  Its edges that move Q are the clear (preset) arc's."""
        f = self.forces[pin]
        states = [(env, f) for env in self.master_classes(pin, f)]
        return self._pin_power(pin, states)

        # ------------------------------------------------------------ the criterion
    def settled(self, case: Case, value_env: dict[str, int], rc: float) -> float:
        """CK->Q (s) of the capture the case's stored bit q0 makes into next_state(value_env)
        with the data set up at the preamble and no edge near (the settled value the
        criterion pushes out from), at the search's step and the figure load."""
        key = (tuple(sorted(value_env.items())), case.q0, rc)
        if key not in self._ref:
            q1 = self.ns(value_env, case.q0)
            tc = self.base + self._frac(self.act == 1) * rc
            tail = 1e-9
            for _ in range(self.b.MAX_DOUBLINGS + 1):
                res = self.run(case.q0, value_env, clock_edges=[(tc, rc, self.act)],
                               tstop=tc + rc + tail, pins=(self.out,))
                v = res[self.out][-1] / self.b.vdd
                if abs(v - self.q_level(q1)) <= 0.1:
                    break
                tail *= 2
            self._state_ok(res, case.q0, self.base, "the settled CK->Q's preamble")
            self._state_ok(res, q1, res["time"][-1], "the settled CK->Q")
            tq = crossings(res["time"], res[self.out], self.b.th * self.b.vdd, self.q_level(q1) == 1)
            self._ref[key] = tq[-1] - tc
        return self._ref[key]

    def verdict(self, res: dict, case: Case, tc: float, d_ref: float) -> float:
        """The criterion's margin of the transient `res` with the capturing clock crossing at
        tc (it passes when <= 0)."""
        return criterion_margin(res["time"], res[self.out], tc, d_ref, self.q_level(case.expect),
                                case.toggles, self.b.vdd, self.b.th, self.pushout, self.glitch)

    def constraint_trial(self, pin: str, kind: str, p0: int, p1: int, case: Case, rd: float,
                         rc: float, x: float) -> float:
        """The criterion's margin of the edge p0->p1 of `pin` (ramp rd) at x (s: setup and
        recovery, before the clock crossing; hold and removal, after it) against a clock edge of
        ramp rc (<= 0: it passes)."""
        env = dict(case.env)
        fd, fc = self._frac(p1 > p0), self._frac(self.act == 1)
        before = LEADS[kind]
        lead = x if before else -x                     # how far the data edge leads the clock
        tc = max(self.base + fc * rc, self.base + fd * rd + lead)
        td = tc - lead
        captured = {**env, pin: p1 if before else p0}
        if case.toggles:
            d_ref = self.settled(case, captured, rc)
        else:
            d_ref = self.settled(case, {**env, pin: p0 if before else p1}, rc)
        tstop = tc + (1 + self.pushout + TAIL) * d_ref
        if pin in self.active:
            # a release acts on the storage itself, not through the clock: one after the
            # window could still move Q, so the run goes on past its ramp as long again
            tstop = max(tstop, td + (1 - fd) * rd + (1 + TAIL) * d_ref)
        res = self.run(case.q0, {**env, pin: p0}, data_edges=[(pin, td, rd, p1)],
                       clock_edges=[(tc, rc, self.act)], tstop=tstop, pins=(self.out,))
        self._state_ok(res, case.q0, self.base, f"{kind} of {pin}, preamble")
        return self.verdict(res, case, tc, d_ref)

    def boundary(self, passes, seed: float, first: float, lo_limit: float = -math.inf,
                 what: str = "") -> float:
        return search(passes, seed, first, self.steps, self.resolution, lo_limit,
                      f"{self.lg.name} {self.b.c['name']}: {what}")

    def constraint_table(self, pin: str, kind: str, p0: int, p1: int) -> list[list[float]]:
        """The constraint (ns) of the edge p0->p1 of `pin` over its slew (rows) x the clock's
        (columns): the largest over the check's cases.  Each case's search starts from its own
        neighbouring entries (extrapolated along the row and down the column); a case is not
        searched at an entry where it passes at the largest value found there already (its
        boundary lies below)."""
        cases = self.check_cases(pin, kind, p0, p1)
        n = len(self.cslews)
        vals = [[[None] * n for _ in range(n)] for _ in cases]
        tab = [[0.0] * n for _ in range(n)]
        order = list(range(len(cases)))
        for i, ds in enumerate(self.cslews):
            for j, cs in enumerate(self.cslews):
                rd, rc = self.b.ramp(ds), self.b.ramp(cs)
                worst = None
                for c in order:
                    case = cases[c]

                    def passes(x, case=case):
                        return self.constraint_trial(pin, kind, p0, p1, case, rd, rc, x)
                    if worst is not None and passes(worst) <= 0:
                        continue
                    seed, first = _seed(vals[c], i, j)
                    if seed is None:
                        seed = worst if worst is not None else (tab[i][j - 1] if j else
                                                                 tab[i - 1][0] if i else None)
                    what = (f"{kind} of {pin} {'rise' if p1 else 'fall'} at slews {ds}/{cs} "
                            f"({dict(case.env)}, bit {case.q0})")
                    if seed is None:
                        v = self.boundary(passes, 0.0, FIRST_BRACKET, what=what)
                    else:
                        v = self.boundary(passes, seed, first or NEXT_BRACKET, what=what)
                    vals[c][i][j] = v
                    worst = v if worst is None else max(worst, v)
                tab[i][j] = worst
                # the case that set this entry goes first at the next
                order.sort(key=lambda c: -(vals[c][i][j] if vals[c][i][j] is not None else -math.inf))
        # to the fs: the bisection's sums leave float dust (1e-18 ns) where a boundary is 0
        return [[round(v * 1e9, 6) for v in row] for row in tab]

    def constraints(self, timer=None) -> list[ConstraintResult]:
        """Every check's tables; timer(name, seconds), when given, hears of each table."""
        edge = self.lg.edge
        out = []
        for pin, rel, check in self.lg.checks:
            for kind in CHECKS[check]:
                cr = ConstraintResult(pin, rel, f"{kind}_{edge}")
                for table, p0, p1 in self.check_edges(pin, check):
                    t = time.monotonic()
                    cr.tables[table] = self.constraint_table(pin, kind, p0, p1)
                    if timer:
                        timer(f"{kind} {pin} {table.split('_')[0]}", time.monotonic() - t)
                out.append(cr)
        return out

    # ------------------------------------------------------------ pulse widths
    def pulse_trial(self, level: str, rc: float, w: float, q0: int = 0) -> float:
        """A clock pulse of width w (s, threshold to threshold) at `level` (high|low): does the
        flop, holding q0, still capture the other bit within the criterion?  The pulse at the
        active level follows the capturing edge (the slave must latch); the one at the inactive
        level precedes it (the master must load)."""
        env = self.toggle_case(q0)
        case = Case(tuple(sorted(env.items())), q0, self.ns(env, q0), q0)
        d_ref = self.settled(case, env, rc)
        active_pulse = (level == "high") == (self.act == 1)
        fa, fi = self._frac(self.act == 1), self._frac(self.act == 0)
        if active_pulse:
            tc = self.base + fa * rc
            edges = [(tc, rc, self.act), (tc + w, rc, 1 - self.act)]
            res = self.run(q0, env, clock_edges=edges, pins=(self.out,),
                           tstop=max(tc + (1 + self.pushout + TAIL) * d_ref, tc + w + rc + TAIL * d_ref))
        else:
            tf = self.base + fi * rc
            tc = tf + w
            edges = [(tf, rc, 1 - self.act), (tc, rc, self.act)]
            res = self.run(q0, env, clock_edges=edges, keep_active=True, pins=(self.out,),
                           tstop=tc + (1 + self.pushout + TAIL) * d_ref)
        self._state_ok(res, q0, self.base, f"min_pulse_width_{level}, preamble")
        return self.verdict(res, case, tc, d_ref)

    def async_ref(self, pin: str, env: dict[str, int], ck: int, slew: float) -> float:
        """The settled delay (s) of the asynchronous pin's active edge in state (env, ck) at
        `slew` and the figure load, at the searches' step: what its pulse's criterion pushes
        out from."""
        key = (pin, tuple(sorted(env.items())), ck, slew)
        if key not in self._async_ref:
            m = self.async_edge(pin, slew, self.b.fig[1], env, ck, fine=False)
            self._async_ref[key] = m["delay"] * 1e-9
        return self._async_ref[key]

    def async_pulse_trial(self, pin: str, slew: float, w: float, env: dict[str, int], ck: int) -> float:
        """A pulse of the asynchronous `pin` at its active level, w (s) wide threshold to
        threshold, the flop holding the bit the pin does not force, the data at env, the clock
        held at level ck: the criterion's margin of the forced bit's capture (Q must get there
        within the push-out of the settled delay, async_ref, and stay: the run goes on that
        delay and the tail past the pulse's end, where a pulse too short to hold the bit lets
        the storage hand Q back)."""
        f = self.forces[pin]
        case = Case(tuple(sorted(env.items())), 1 - f, f, 1 - f)
        d_ref = self.async_ref(pin, env, ck, slew)
        r = self.b.ramp(slew)
        a, i = self.active[pin], self.idle[pin]
        tc = self.base + self._frac(a == 1) * r
        edges = [(pin, tc, r, a), (pin, tc + w, r, i)]
        tstop = max(tc + (1 + self.pushout + TAIL) * d_ref, tc + w + r + (1 + TAIL) * d_ref)
        res = self.run(case.q0, env, data_edges=edges, keep_active=ck == self.act,
                       tstop=tstop, pins=(self.out,))
        self._state_ok(res, case.q0, self.base, f"min_pulse_width of {pin}, preamble")
        return self.verdict(res, case, tc, d_ref)

    def async_pulse(self, pin: str) -> float:
        """min_pulse_width (ns) of the asynchronous pin at its active level, at the figure
        slew: the shortest pulse that still forces its bit and leaves it there, the largest
        over async_cases (a state is searched only when it fails at the largest width found
        so far).  The push-out sets it: SDFFR010's source CDL at tt gives 490 ps with the clock
        low, where a 473 ps pulse still leaves Q at 0 but its fall comes over 10 % late (the
        clock high: 394 and 371 ps)."""
        slew = self.b.fig[0]
        r = self.b.ramp(slew)
        worst = None
        for env, ck in self.async_cases(pin):
            def trial(w, env=env, ck=ck):
                return self.async_pulse_trial(pin, slew, w, env, ck)
            if worst is not None and trial(worst) <= 0:
                continue
            w = self.boundary(trial, 0.3e-9 if worst is None else worst, FIRST_BRACKET,
                              lo_limit=r + 1e-12, what=f"min_pulse_width of {pin} ({env}, clock at {ck})")
            worst = w if worst is None else max(worst, w)
        return round(worst * 1e9, 6)

    def pulses(self) -> dict[tuple[str, str], float]:
        out = {}
        rc = self.b.ramp(self.b.fig[0])
        for pin, level in self.lg.pulses:
            if pin in self.active and level == ("high" if self.active[pin] else "low"):
                out[pin, level] = self.async_pulse(pin)
                continue
            if pin != self.clock:
                raise CharError(f"{self.lg.name}: PULSE {pin} {level.upper()}: only the clock's and "
                                "an asynchronous pin's at its active level are characterized")
            # The width must hold for every stored bit: the capture of a rising Q and of a
            # falling one load the master and latch the slave through different transistors
            # (EDFF010's Q-fall capture needs some 35 % more high time than its Q-rise).  The
            # second bit is searched only when it fails at the first one's width.
            worst = None
            for q0 in (0, 1):
                def trial(w, q0=q0):
                    return self.pulse_trial(level, rc, w, q0)
                if worst is not None and trial(worst) <= 0:
                    continue
                # no shorter pulse than its own ramps: it would not reach the rail
                w = self.boundary(trial, 0.3e-9 if worst is None else worst, FIRST_BRACKET,
                                  lo_limit=rc + 1e-12, what=f"min_pulse_width_{level} (bit {q0})")
                worst = w if worst is None else max(worst, w)
            out[pin, level] = round(worst * 1e9, 6)
        return out

    # ------------------------------------------------------------ clock and data pin power
    def _rest(self, res: dict, t: float) -> bool:
        return at_rest(res["time"], res["idd"], t)

    def rest_level(self, pin: str) -> int:
        """The level a pin's cycle (pin_cycle) starts from: the clock's inactive one, an
        asynchronous pin's idle one, else 0."""
        if pin == self.clock:
            return 1 - self.act
        return self.idle.get(pin, 0)

    def pin_cycles(self, pin: str, slews: list[float], env: dict[str, int], q: int
                   ) -> list[dict[str, dict[str, float]]]:
        """The pin's two edges, away from its rest level and back (the clock: its active edge,
        then its inactive one; a data pin: rise, then fall; an asynchronous pin: to its active
        level and back; the clock at rest at its inactive level), at each slew of `slews` in
        turn, in state (env, q), in one transient: per slew, each edge's internal energy (pJ)
        and the pin's charge over it as a capacitance (pF), keyed 'first' and 'second'.

        Each slew's pair of edges follows a preamble, as if it had a run of its own: the first
        the run's, the others a replayed one (run).  A pin's edge after a clock pulse is not
        the same as one after its own edges: EDFF010's extraction at tt, D rising with E high
        and a stored 0 takes -17.47 fJ after a clock pulse and -18.03 fJ after D's own pair
        (every later pair too), the clock's active edge 0.1-0.2 fJ less after its own pair; D
        changes between clock edges, as the preamble has it.  Each edge's window opens where its ramp starts, the
        cell at rest there, and closes at the first point SETTLE_T * 2**k (k >= 0) past the
        ramp's end where the cell is at rest again (`_rest`); the next edge's ramp starts
        `room` past that ramp's end.  The wait after each preamble, and an edge's room where
        no window closed within it, are doubled until the cell is at rest, and kept for the
        pin's next state (a longer wait or room moves no window, only lengthens the run).  An
        edge can take nanoseconds to settle: E falling with D away from the stored bit at ss
        hands the master to the stored bit's own inverter, which pulls the mux and the master
        up through two transmission gates (3 ns to 0.1 uA), and the preamble's data change
        before a clock power run can do the same."""
        b, vdd = self.b, self.b.vdd
        is_clock = pin == self.clock
        level0 = self.rest_level(pin)
        ramps = [b.ramp(s) for s in slews]
        wait, rooms = self._rest_t.get(pin, (0.0, {}))
        rooms = dict(rooms)
        keys = [(s, e) for s in slews for e in (0, 1)]
        levels = env if is_clock else {**env, pin: level0}
        for _ in range(2 * b.MAX_DOUBLINGS + 1):
            # the next ramp a REST_SPAN past the room: no window closes on its ramp
            starts, replays, t = [], [], self.base + wait
            for n, k in enumerate(keys):
                if n and n % 2 == 0:
                    replays.append(t)
                    t += self.replay + wait
                starts.append(t)
                t += ramps[n // 2] + rooms.setdefault(k, 2 * SETTLE_T) + REST_SPAN
            edges = [(t0 + self._frac((level0 == 0) == (n % 2 == 0)) * ramps[n // 2], ramps[n // 2],
                      1 - level0 if n % 2 == 0 else level0) for n, t0 in enumerate(starts)]
            if is_clock:
                res = self.run(q, levels, clock_edges=edges, tstop=t, pins=(self.out, pin),
                               replays=tuple(replays))
            else:
                res = self.run(q, levels, data_edges=[(pin, *e) for e in edges], tstop=t,
                               pins=(self.out, pin), replays=tuple(replays))
            if not all(self._rest(res, x) for x in starts[0::2]):
                wait = max(2 * wait, SETTLE_T)
                continue
            closes, short = [], []
            for n, (t0, k) in enumerate(zip(starts, keys)):
                end, g = t0 + ramps[n // 2], SETTLE_T
                while g <= rooms[k] and not self._rest(res, end + g):
                    g *= 2
                if g > rooms[k]:
                    short.append(k)
                closes.append(end + g)
            if not short:
                break
            for k in short:
                rooms[k] *= 2
        else:
            raise CharError(f"{self.lg.name} {b.c['name']}: {pin} edges in {env}, bit {q}: the "
                            f"supply current did not come to rest (wait {wait * 1e9:g} ns, rooms "
                            f"{max(rooms.values()) * 1e9:g} ns after the ramp)")
        self._rest_t[pin] = (wait, rooms)
        t = res["time"]
        for x in starts[0::2]:
            self._state_ok(res, q, x, f"{pin} power, before its edges")
        self._state_ok(res, q, t[-1], f"{pin} power, Q still")
        out = []
        for k in range(len(slews)):
            m = {}
            for name, n in (("first", 2 * k), ("second", 2 * k + 1)):
                q_dd = -integral(t, res["idd"], starts[n], closes[n])
                q_in = abs(integral(t, res[f"i:{pin}"], starts[n], closes[n]))
                m[name] = {"energy": vdd * q_dd * 1e12, "cin": q_in / vdd * 1e12}
            out.append(m)
        return out

    def clock_cycles(self, slews: list[float], env: dict[str, int], q: int) -> list[dict[str, dict[str, float]]]:
        """Both clock edges at each slew in state (env, q), which keeps Q still (pin_cycles),
        keyed 'active' and 'inactive'."""
        return [{"active": m["first"], "inactive": m["second"]}
                for m in self.pin_cycles(self.clock, slews, env, q)]

    def clock_power(self) -> tuple[list[PinPower], tuple[float, float]]:
        """The clock's internal energy per edge in each of its power groups (clock_groups),
        and its capacitance (rise, fall: the largest over their states at the figure slew)."""
        pw, cap = [], [0.0, 0.0]
        rise_is_active = self.act == 1
        fig = self._fig_index()
        for when, states in self.clock_groups():
            runs = [self.clock_cycles(self.b.slews, env, q) for env, q in states]
            rise, fall = [], []
            for k in range(len(self.b.slews)):
                ms = [run[k] for run in runs]
                r = [m["active"] if rise_is_active else m["inactive"] for m in ms]
                f = [m["inactive"] if rise_is_active else m["active"] for m in ms]
                rise.append(max(x["energy"] for x in r))
                fall.append(max(x["energy"] for x in f))
                if k == fig:
                    cap = [max([cap[0]] + [x["cin"] for x in r]), max([cap[1]] + [x["cin"] for x in f])]
            pw.append(PinPower(self.clock, when, rise, fall))
        return pw, (cap[0], cap[1])

    def _fig_index(self) -> int:
        if self.b.fig[0] not in self.b.slews:
            raise CharError(f"{self.lg.name}: the figure slew {self.b.fig[0]} is not in char.slews")
        return self.b.slews.index(self.b.fig[0])

    def deciding_states(self, pin: str) -> list[tuple[dict[str, int], int]]:
        """Every (state of the other inputs, stored bit) in which `pin` decides the next state."""
        others = [p for p in self.sync if p != pin]
        out = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            e = {**dict(zip(others, bits)), **self.idle}
            for q0 in (0, 1):
                if self.ns({**e, pin: 0}, q0) != self.ns({**e, pin: 1}, q0):
                    out.append((e, q0))
        if not out:
            raise CharError(f"{self.lg.name}: {pin} never decides the next state")
        return out

    def data_toggles(self, pin: str, slews: list[float], env: dict[str, int], q: int
                     ) -> list[dict[str, dict[str, float]]]:
        """The pin's two edges at each slew in state (env, q), the clock at rest at its
        inactive level (pin_cycles), keyed 'rise' and 'fall'."""
        first, second = ("rise", "fall") if self.rest_level(pin) == 0 else ("fall", "rise")
        return [{first: m["first"], second: m["second"]} for m in self.pin_cycles(pin, slews, env, q)]

    def data_power(self, pin: str) -> tuple[PinPower, tuple[float, float]]:
        """The pin's own energy per edge and slew, and its capacitance per edge at the figure
        slew: each the largest over the states where the pin decides the next state (the
        Liberty's group has no `when`: it holds for every state)."""
        return self._pin_power(pin, self.deciding_states(pin))

    def _pin_power(self, pin: str, states: list[tuple[dict[str, int], int]]
                   ) -> tuple[PinPower, tuple[float, float]]:
        fig = self._fig_index()
        runs = [self.data_toggles(pin, self.b.slews, env, q) for env, q in states]
        rise, fall, cap = [], [], None
        for k in range(len(self.b.slews)):
            ms = [run[k] for run in runs]
            rise.append(max(m["rise"]["energy"] for m in ms))
            fall.append(max(m["fall"]["energy"] for m in ms))
            if k == fig:
                cap = (max(m["rise"]["cin"] for m in ms), max(m["fall"]["cin"] for m in ms))
        return PinPower(pin, None, rise, fall), cap

    # ------------------------------------------------------------ leakage
    def leakage(self) -> list[tuple[str, float]]:
        """Static power (nW) in every state of the inputs and the stored bit that the clear and
        preset allow."""
        b, lg = self.b, self.lg
        out = []
        b.ng.cmd("option method=gear")
        b.ng.cmd(f"option gmin={LEAK_GMIN:g}")
        b.low_rail(self.k, True)            # the supply's current resolved (Bench.low_rail)
        try:
            for bits in itertools.product((0, 1), repeat=len(lg.inputs)):
                env = dict(zip(lg.inputs, bits))
                forced = async_state(lg, {**env, lg.seq.state: 0})
                for q in (0, 1):
                    if forced is not None and forced != q:
                        continue
                    out.append((self._leak_when(env, q), self._leak(env, q) * b.vdd * 1e9))
        finally:
            b.low_rail(self.k, False)
            b.ng.cmd("option method=trap")
            b.ng.cmd(f"option gmin={GMIN:g}")
        return out

    def _leak(self, env: dict[str, int], q: int) -> float:
        """Current (A) out of the supply with the flop holding bit q and its inputs at env: the
        state set by a preamble and held for T, read at LEAK_READ * T; T doubled (from the last
        state's, at most LEAK_DOUBLINGS times) until a hold of half as long read the same within
        LEAK_SETTLED.  Two holds, not two points of one: with small steps a node moving on
        leakage currents moves less per step than ngspice's tolerance and can sit still.  Read
        with VPWR at 0 V (leakage()), every state of EDFF010 at ff, -40 C reads the same within
        0.04 % from a 0.125 s hold to a 512 s one; read at vdd the rounding moved it 19-37 %
        between holds of 1 s and 512 s (the drift once taken for settling)."""
        data = {p: v for p, v in env.items() if p != self.clock}
        keep_active = env[self.clock] == self.act
        want = async_state(self.lg, {**env, self.lg.seq.state: q})
        hold = self._leak_hold
        prev = None
        for _ in range(LEAK_DOUBLINGS + 1):
            # an asynchronous input in its active state takes its level with the others, after
            # the preamble edge, which it would otherwise override
            res = self.run(q, data, keep_active=keep_active, tstop=hold, tmax=hold / LEAK_STEPS,
                           pins=(self.out,), pace=LEAK_PACE)
            self._state_ok(res, q if want is None else want, res["time"][-1], f"leakage in {env}")
            cur = -_at(res["time"], res["idd"], LEAK_READ * hold)
            if prev is not None and leak_settled(prev, cur):
                self._leak_hold = hold / 2
                return cur
            prev = cur
            hold *= 2
        raise CharError(f"{self.lg.name} {self.b.c['name']}: leakage in {env}, bit {q}: not "
                        f"settled after a {hold / 2:g} s hold ({prev:.4g} A)")


def preamble_check(cell: str, corner: str, mpw_active: float | None) -> None:
    """Every transient's preamble stores its bit with one clock pulse PRE_ACTIVE long: the cell's
    min_pulse_width at that level (ns) must leave PRE_MARGIN to spare, or the stored bit is the
    DC point's, not the preamble's."""
    if mpw_active is not None and mpw_active * 1e-9 * PRE_MARGIN > PRE_ACTIVE:
        raise CharError(f"{cell} {corner}: the clock's min_pulse_width {mpw_active:g} ns leaves the "
                        f"preamble's {PRE_ACTIVE * 1e9:g} ns pulse less than {PRE_MARGIN:g}x")


def at_rest(t: list[float], i: list[float], x: float) -> bool:
    """The supply current i(t) has stayed within I_REST of zero over the REST_SPAN before x:
    nothing in the cell is still moving there.  The current of each time step is its mean over
    the step (the trapezoid the energy's integral takes): the trapezoidal rule rings on a node
    that creeps up on subthreshold current, the sampled current alternating in sign from step
    to step about the true one (SDFFR010's source CDL at tt, CK low with a stored 0: +-0.26 uA
    about -0.9 nA, 40 ns after the edge; Gear and xmu=0.4 both read -0.9 nA), which the step's
    mean cancels and a sample does not.  A step that begins within the PWL's rounding of x
    (bench.PWL_DIGITS) is taken to begin at x, after the span: where x is a ramp's start it is
    the ramp's first step, and ngspice's own time point there may fall short of it (EDFF010's
    extraction at tt: 1.7e-24 s, and the clock ramp's first step, -4.3 uA, was read as the
    cell not at rest after 0.5 nA for 9 ns; its energy windows grew to 38 ns)."""
    lo, hi = x - REST_SPAN, x - abs(x) * 10.0 ** (1 - PWL_DIGITS)
    return all(abs(0.5 * (i[k - 1] + i[k])) <= I_REST for k in range(1, len(t))
               if t[k] > lo and t[k - 1] < hi)


def leak_settled(half: float, full: float) -> bool:
    """A leakage hold reads `full`, one half as long `half`: the hold has settled."""
    return abs(full - half) <= LEAK_SETTLED * abs(full)


def criterion_margin(t: list[float], v: list[float], tc: float, d_ref: float, level: int,
                     moves: bool, vdd: float, th: float, pushout: float, glitch: float) -> float:
    """How far the watched output's waveform (t, v) after a capturing clock crossing at tc is
    from failing the constraint criterion: the trial passes when this is <= 0.

    When the passing value moves Q (moves), Q must end on the side of `level` and its last
    crossing of th*vdd towards it come at most (1 + pushout) * d_ref after tc: the margin is
    log((delay/d_ref - 1) / pushout), +inf when Q does not get there (no measure of how far).
    Otherwise Q, at `level`, must stay within glitch * vdd of that rail from tc on: the margin
    is log(largest excursion / (glitch * vdd)), +inf once Q has gone over the threshold (the
    other value captured).  Both grow smoothly towards the boundary (a
    push-out rises about exponentially as the data edge nears the clock), which lets the
    search interpolate."""
    if moves:
        rising = level == 1
        tq = crossings(t, v, th * vdd, rising)
        if not tq or (v[-1] > th * vdd) != rising:
            return math.inf
        return math.log(max((tq[-1] - tc) / d_ref - 1.0, 1e-9) / pushout)
    rail = level * vdd
    k0 = next((i for i, x in enumerate(t) if x >= tc), len(t))
    if k0 >= len(t):
        return math.inf
    worst = max(abs(x - rail) for x in v[k0:])
    if worst > th * vdd:
        return math.inf                 # Q went over: no measure of how far
    return math.log(max(worst, 1e-12) / (glitch * vdd))


def passes_criterion(t: list[float], v: list[float], tc: float, d_ref: float, level: int,
                     moves: bool, vdd: float, th: float, pushout: float, glitch: float) -> bool:
    """criterion_margin(...) <= 0."""
    return criterion_margin(t, v, tc, d_ref, level, moves, vdd, th, pushout, glitch) <= 0


def search(trial, seed: float, first: float, steps: int, resolution: float,
           lo_limit: float = -math.inf, what: str = "") -> float:
    """The smallest x that passes, trial(x) being the criterion's margin at x (the trial
    passes when it is <= 0; it falls as x grows).  From `seed`, steps of `first` (doubled
    each time) or the line through the two trials nearest the boundary bracket it in at most
    `steps` trials; then trials on either side of that line's zero (or mid-bracket) close the
    bracket to `resolution` in at most `steps` more.  x never goes below lo_limit.  Returns
    the bracket's passing end."""
    seen: list[tuple[float, float]] = []
    lo = hi = None                      # the largest failing x, the smallest passing x

    def ev(x: float) -> None:
        nonlocal lo, hi
        m = trial(x)
        seen.append((x, m))
        if m <= 0:
            hi = x if hi is None else min(hi, x)
        else:
            lo = x if lo is None else max(lo, x)

    def zero() -> float | None:
        fin = sorted((p for p in seen if math.isfinite(p[1])), key=lambda p: abs(p[1]))[:2]
        if len(fin) < 2 or fin[0][1] == fin[1][1] or fin[0][0] == fin[1][0]:
            return None
        (x1, m1), (x2, m2) = fin
        return x1 - m1 * (x2 - x1) / (m2 - m1)

    ev(max(seed, lo_limit))
    w = first
    for _ in range(steps):
        if lo is not None and hi is not None:
            break
        if hi is not None and hi <= lo_limit:
            return hi
        z = zero()
        if hi is not None:              # look below the passing end
            y = hi - w
            if z is not None and z < hi:
                y = max(z - resolution, hi - 4 * w)
            y = max(y, lo_limit)
        else:                           # look above the failing end
            y = lo + w
            if z is not None and z > lo:
                y = min(z + resolution, lo + 4 * w)
        w *= 2
        ev(y)
    if lo is None or hi is None:
        if hi is not None and hi <= lo_limit:
            return hi
        raise CharError(f"{what}: no boundary within {steps} steps from {seed * 1e9:g} ns "
                        f"(first {first * 1e9:g} ns)")
    for _ in range(steps):
        if hi - lo <= resolution:
            break
        z = zero()
        if z is None or not lo < z < hi or hi - lo <= 2 * resolution:
            x = 0.5 * (lo + hi)
        else:                           # just past the estimate, on the side still far off
            x = z + 0.5 * resolution if hi - z > z - lo else z - 0.5 * resolution
            x = min(max(x, lo + 0.25 * resolution), hi - 0.25 * resolution)
        ev(x)
    return hi


def _seed(v: list[list[float | None]], i: int, j: int) -> tuple[float | None, float | None]:
    """A search's first guess at entry (i, j) from the entries before it, and its first step:
    the row's step carried over from the row above (within a few ps, mostly: PLANE_BRACKET),
    else a straight line along the row or down the column (NEXT_BRACKET)."""
    def g(a, b):
        return v[a][b] if a >= 0 and b >= 0 else None
    left, up, diag = g(i, j - 1), g(i - 1, j), g(i - 1, j - 1)
    if None not in (left, up, diag):
        return left + up - diag, PLANE_BRACKET
    for near, far in ((left, g(i, j - 2)), (up, g(i - 2, j))):
        if near is not None:
            return (2 * near - far if far is not None else near), NEXT_BRACKET
    return None, None


def _at(t: list[float], v: list[float], x: float) -> float:
    """v at time x, linear between samples."""
    for i in range(1, len(t)):
        if t[i] >= x:
            return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])
    return v[-1]


# ---------------------------------------------------------------- the cell

def characterize(b: Bench, k: int) -> CellResult:
    """Flop k of the bench: CK->Q tables, the clear and preset arcs, constraint tables, pulse
    widths, pin capacitances and internal power, leakage per state.  The result's `phases`
    holds each phase's seconds (where the time goes)."""
    t0 = time.monotonic()
    d, j = b.defs[k], b.jobs[k]
    f = Flop(b, k)
    for rel, out, ttype, _ in d.timing:
        if ttype not in EDGE_TYPES + ASYNC_TYPES:
            raise CharError(f"{d.name}: the {ttype} arc {rel}->{out} is not characterized yet")
    loads = [liberty.round_sig(x * d.drive) for x in b.loads]
    res = CellResult(d.name, b.c["name"], j.netlist, j.subckt, b.slews, loads,
                     constraint_slews=list(f.cslews))
    runs0 = b.runs
    tick = [time.monotonic()]

    def phase(name: str) -> None:
        now = time.monotonic()
        res.phases[name] = res.phases.get(name, 0.0) + now - tick[0]
        tick[0] = now

    res.arcs.append(f.clock_to_q(loads))
    phase("CK->Q")
    for rel, out, ttype, sense in d.timing:
        if ttype in ASYNC_TYPES:
            res.arcs.append(f.async_arc(rel, out, ttype, sense, loads))
            phase(f"{rel}->{out} {ttype}")
    ck_power, ck_cap = f.clock_power()
    res.pin_power += ck_power
    res.caps[f.clock] = ck_cap
    phase(f"{f.clock} power")
    for p in d.data_inputs:
        pw, cap = f.async_power(p) if p in f.active else f.data_power(p)
        res.pin_power.append(pw)
        res.caps[p] = cap
        phase(f"{p} power")

    def timer(name: str, secs: float) -> None:
        res.phases[name] = secs
        tick[0] = time.monotonic()
    res.constraints = f.constraints(timer)
    res.pulses = f.pulses()
    preamble_check(d.name, b.c["name"], res.pulses.get((f.clock, "high" if f.act == 1 else "low")))
    phase("pulse widths")
    res.leakage = f.leakage()
    phase("leakage")
    res.runs = b.runs - runs0
    res.seconds = time.monotonic() - t0
    return res


def figure(b: Bench, k: int, slew: float | None = None, load: float | None = None) -> dict:
    """The flop's figures at one point (default: the spec's figure point): CK->Q 'rise' and
    'fall' (delay, trans ns; energy pJ; cin pF of the clock), the clock's capacitance
    ('ck_cap': rise, fall pF) and energy per cycle with Q still ('ck_energy' pJ, the largest
    over the Q-still states), each clear (preset) arc's delay, transition, energy and pin
    capacitance, the largest over every data state at both clock levels (every_async_case:
    the states the tables' async_cases stand for) ('async': {(pin, clear|preset): {...}}), and
    each check's constraint at the slew on both pins ('constraints': {(pin,
    setup|hold|recovery|removal, rise|fall): ns}; a RECREM pin's release edge only)."""
    f = Flop(b, k)
    slew = b.fig[0] if slew is None else slew
    load = b.fig[1] if load is None else load
    out = {}
    for q0 in (0, 1):
        m = f.clock_edge(slew, load, q0)
        out["rise" if f.q_level(1 - q0) == 1 else "fall"] = m
    caps, energy = [0.0, 0.0], 0.0
    for env, q in f.still_states():
        m = f.clock_cycles([slew], env, q)[0]
        caps = [max(caps[0], m["active"]["cin"]), max(caps[1], m["inactive"]["cin"])]
        energy = max(energy, m["active"]["energy"] + m["inactive"]["energy"])
    out["ck_cap"] = tuple(caps) if f.act == 1 else (caps[1], caps[0])
    out["ck_energy"] = energy
    out["async"] = {}
    for rel, _, ttype, _ in b.defs[k].timing:
        if ttype in ASYNC_TYPES:
            out["async"][rel, ttype] = f.async_point(rel, slew, load, f.every_async_case(rel))
    r = b.ramp(slew)
    cons = {}
    for pin, _, check in b.defs[k].checks:
        for kind in CHECKS[check]:
            for table, p0, p1 in f.check_edges(pin, check):
                e = table.split("_")[0]
                worst = None
                for case in f.check_cases(pin, kind, p0, p1):
                    def passes(x, case=case):
                        return f.constraint_trial(pin, kind, p0, p1, case, r, r, x)
                    if worst is not None and passes(worst) <= 0:
                        continue
                    worst = f.boundary(passes, worst or 0.0, FIRST_BRACKET, what=f"{kind} {pin}")
                cons[pin, kind, e] = round(worst * 1e9, 6)
    out["constraints"] = cons
    return out

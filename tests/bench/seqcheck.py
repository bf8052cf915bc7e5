"""Every entry of a flop's Liberty cell group held against the independent sequential bench
(tests/bench/seqbench.py, seqruns.py).  Nothing here reads the characterizer's code.

The walk asks the bench for the runs each entry needs: once with a recording bench (plan()),
so that every run of every corner can be simulated in one go, then for real (check()).  An
attribute or group it has no rule for is a finding ("unchecked").

Rules, per entry type (M = MARGIN):
- ff: clocked_on and next_state against the bench's runs: every data level and stored bit,
  Q before the edge the file calls active, after it and after the other edge; and against the
  bench's own statement of the flop (FLOPS).  Q's function likewise.
- CK->Q (timing_type, sense, and cell_rise/fall, rise/fall_transition at two table points: the
  figure point and the far corner), the output edge found from the waveform;
  resim_rel / resim_abs.  The arc's rise_power / fall_power at the same points (resim_rel,
  energy_abs floor).
- each constraint table (setup/hold, rise/fall, of every checked pin) at two points (the
  anti-diagonal corners of data slew x clock slew): a data edge at V + M passes the criterion
  (seqruns.judge) in every state where the edge decides the capture; at V - M, and at V / 2
  where V > 2 M, it fails in at least one of them.
- min_pulse_width_high/low: a pulse of W + M captures, W - M and W / 2 (where W > 2 M) do not.
- capacitance of each input per edge (charge method, figure slew; the clock's in the states
  where a clock edge keeps Q, a data pin's the largest over its states), `capacitance` the
  larger edge's and equal to the larger of the file's two; an input's own internal power at
  two slews (toggle_slews) in the states its `when` selects, the largest (resim_rel,
  seq_energy_abs floor); leakage per `when` (resim_rel, leakage_abs floor), from a run that
  held the state and settled, where every state the `when` selects is simulated: one state of
  each kind (seqruns.leak_kinds) and those of the file's largest and smallest entries;
  cell_leakage_power the mean of the file's own entries over every state.
- a clear (SDFFR010's RN): the ff group's `clear` at each level of its pin against the bench's
  runs; the RN->Q arc (timing_type clear, cell_fall / fall_transition and its fall_power at
  the two arc points, the worst over the clear states); recovery and removal as the releasing
  edge's setup and hold (the sense rule above); RN's min_pulse_width_low: a pulse of W + M
  clears a stored 1 from every clear state within the push-out criterion, W - M (and W / 2)
  does not from one.

A spot walk (full=False: tests/test_liberty_sequential.py walks one corner a flop fully and
the others so) keeps every rule above but these: each constraint table at one point, the
entry nearest the figure slew on both axes (spot_points), with V + M and V - M only; the
input's own power and its capacitance at the figure slew only; next_state's runs where the
data load each bit only (every level is still held to the bench's statement of the flop).

A decided walk (check(decided=True)) asks for no run: a sense offset whose trials are not
simulated up to the one that decides it gets no verdict, and any other missing run is an
error.  Its findings are real ones, not all of them: the damaged copies that are only to be
caught are judged so, on the runs probe() plans for them.
"""
from __future__ import annotations

import functools
import itertools
import math

from kisym import spec

from . import indep, libcheck, libread
from . import seqruns as SR
from .libcheck import Finding
from .seqbench import Bench, Result, Run, State

# The constraint and pulse-width sense checks stand this far either side of the file's value,
# chosen from how sharp the criterion is (measured on EDFF010's extraction at tt, ss and ff, at
# both checked points of every table and both pulse widths: 17 entries a corner).  Near a
# boundary the push-out moves 0.06 % to 3 % of the settled CK->Q per ps of data time; the
# flattest entry (D hold rise, slow data, fast clock) reads 1.083-1.086 of its settled CK->Q
# 25 ps inside its boundary and 1.116-1.124 25 ps outside it, every other entry is past 1.13, a
# wrong value or a moved Q at -25 ps and under 1.08 at +25 ps.  Two benches' pushed-out CK->Q
# near a boundary differ by about 1 % (the characterizer's D hold rise at ss sits 20 ps from this
# bench's boundary on that flattest entry, with their settled CK->Q within 0.1 %), which 25 ps
# covers there (1.5 %) and far more elsewhere; the characterizer's search resolves 1 ps.  25 ps
# stays small beside the constraints it guards (100-600 ps at the slow-data point), so a halved
# table moves its large entries well past it.  Fixed here, not read from the spec it checks.
MARGIN = 0.025          # ns

# timing_type -> the capture it is checked by: recovery as a setup of the releasing edge (the
# flop must capture the data), removal as its hold (the flop must stay cleared)
CHECK_TYPES = {"setup_rising": "setup", "hold_rising": "hold", "recovery_rising": "setup",
               "removal_rising": "hold"}
# a state's leakage at the end of its run and half way agree this well when it has settled
# (they agree to 0.3 % on EDFF010 at every corner after LEAK_S; 25 % at ff after 1 s)
LEAK_SETTLED = 0.01
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def timing_types(fl: SR.Flop, pin: str) -> dict[str, tuple[str, tuple]]:
    """timing_type -> (capture check, constraint tables) a pin's timing groups must give: both
    data edges' setup and hold of a checked pin; the releasing edge's recovery and removal of an
    asynchronous pin (its clearing edge acts whatever the clock does)."""
    if pin in fl.checks:
        return {t: (CHECK_TYPES[t], CONSTRAINT_TABLES) for t in ("setup_rising", "hold_rising")}
    if pin in fl.recrem:
        k = (f"{fl.release(pin)}_constraint",)
        return {t: (CHECK_TYPES[t], k) for t in ("recovery_rising", "removal_rising")}
    return {}
ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@functools.lru_cache(maxsize=1 << 16)
def _eval(expr: str, env: tuple) -> int:
    return libcheck.eval_function(expr, dict(env))


def eval_function(expr: str, env: dict) -> int:
    """libcheck.eval_function, remembered: a walk evaluates each `when` in every state (a
    flop's leakage groups alone, 48 x 48 on SDFFR010), for every damaged copy again."""
    return _eval(expr, tuple(sorted(env.items())))


def energy_settle(load: float) -> float:
    """ns after the clock edge's ramp for an energy run: the output settles to bench_settle of
    its rail (seqruns.SETTLE_NS_PER_PF)."""
    return SR.SETTLE + SR.SETTLE_NS_PER_PF * load


class _Recorder:
    """A bench that notes what is asked of it (plan()) and answers from `bench`'s results where
    it has them.  mode: how a sense check's trials are asked for (_FlopWalker._trials): 'all'
    of them; 'pass', all of an offset that must pass (every one is needed there) and the first
    of one that must fail (the first often decides it); 'rest', the trials not yet simulated
    from the first of them on, where the simulated ones do not decide the offset yet;
    'entries', none: each sense entry's value and trials are noted (entries: (kind, where) ->
    (value, [(label, must pass, trials)]), probe()); 'decided', none, and nothing else either
    (a missing run is an error): an offset whose trials are not all simulated up to the first
    that decides it gets no verdict (check())."""

    def __init__(self, bench: Bench | None = None, mode: str = "rest"):
        self.runs: dict[str, list[Run]] = {}
        self.states: dict[str, list[State]] = {}
        self.bench, self.mode = bench, mode
        self.entries: dict = {}

    def has(self, corner, run) -> bool:
        return self.bench is not None and (corner, run) in self.bench.results

    def get(self, corner, run):
        if self.has(corner, run):
            return self.bench.results[(corner, run)]
        if self.mode == "decided":
            raise KeyError(f"a decided walk needs a run not simulated at {corner}: {run}")
        self.runs.setdefault(corner, []).append(run)
        nan = math.nan
        return Result(nan, nan, nan, nan, nan, nan, nan, [nan] * len(run.windows),
                      {p: [nan] * len(run.windows) for p, _ in run.waves},
                      [nan] * len(run.samples), 1.0)

    def leak(self, corner, state):
        if self.bench is not None and (corner, state) in self.bench.leaks:
            return self.bench.leaks[(corner, state)]
        if self.mode == "decided":
            raise KeyError(f"a decided walk needs a leakage state not simulated at {corner}: "
                           f"{state}")
        self.states.setdefault(corner, []).append(state)
        return math.nan, math.nan, math.nan


class _FlopWalker(libcheck._Walker):
    """One flop cell group of one corner's file."""

    def __init__(self, lib, corner, bench, areas, ports, full=True):
        super().__init__(lib, corner, {}, areas or {}, ports or {}, {})
        self.bench = bench
        self.full = full

    def res(self, run: Run, corner: str | None = None) -> Result:
        return self.bench.get(corner or self.c.name, run)

    def _figure(self, kind, where, v: float) -> bool:
        """False, with a finding, for a Liberty figure that is no number (nan, inf): a run built
        on it would be a garbled stimulus (ngspice reads `nann` as a vector name, says so on
        stderr and simulates on), so nothing is simulated for it."""
        if math.isfinite(v):
            return True
        self.bad(kind, where, v, "a number")
        return False

    # ------------------------------------------------------------ cell
    def flop(self, g):
        name = g.args[0]
        self.cell_name = name
        self.fl = SR.FLOPS[name]
        w = f"{self.c.name} {name}"
        self.w = w
        ffs = g.all("ff")
        if len(ffs) != 1:
            self.bad("ff", w, f"{len(ffs)} ff groups", "one")
            self.var = (self.fl.state, self.fl.state + "N")
        else:
            self.var = tuple(ffs[0].args) if len(ffs[0].args) == 2 else (self.fl.state,
                                                                          self.fl.state + "N")
            if len(ffs[0].args) != 2:
                self.bad("ff", w, ffs[0].args, "(state, complement)")
        for a in g.attrs:
            n, val = a.name, (a.values[0] if a.simple else a.values)
            if n == "area":
                self._area(val, w)
            elif n == "cell_leakage_power":
                pass                    # with the leakage groups below
            elif n in ("dont_use", "dont_touch"):
                self.eq(n, w, val, "false")
            elif n in libcheck.INFORMATIONAL:
                pass
            else:
                self.bad("unchecked", f"{w} attribute {n}", val, "a rule")
        self._leakage(g, w)
        seen = set()
        for sg in g.groups:
            if sg.kind == "ff":
                self._ff(sg, w)
            elif sg.kind == "leakage_power":
                pass
            elif sg.kind == "pg_pin":
                self._pg_pin(sg, name, w)
            elif sg.kind == "pin" and sg.args[0] == self.fl.clock:
                seen.add(sg.args[0])
                self._clock_pin(sg, f"{w} pin {sg.args[0]}")
            elif sg.kind == "pin" and sg.args[0] in self.fl.data + self.fl.asyncs:
                seen.add(sg.args[0])
                self._data_pin(sg, f"{w} pin {sg.args[0]}")
            elif sg.kind == "pin" and sg.args[0] == self.fl.output:
                seen.add(sg.args[0])
                self._output_pin(sg, f"{w} pin {sg.args[0]}")
            else:
                self.bad("unchecked", f"{w} group {sg.kind} {sg.args}", "", "a rule")
        want = set(self.fl.inputs) | {self.fl.output}
        if seen != want:
            self.bad("pin", w, sorted(seen), sorted(want))
        pg = sorted(sg.args[0] for sg in g.all("pg_pin"))
        if name in self.ports:
            power = sorted(p for p in self.ports[name] if p.upper() in libcheck.PG_TYPES)
            if pg != power:
                self.bad("pg_pin", w, pg, power, "(ports of the extracted cell)")
        elif pg != sorted(libcheck.PG_TYPES):
            self.bad("pg_pin", w, pg, sorted(libcheck.PG_TYPES))

    def _area(self, val, w):
        name = self.cell_name
        if name in self.areas:
            if indep.exceeds(abs(float(val) - self.areas[name]), 1e-6 + 1e-6 * self.areas[name]):
                self.bad("area", w, val, round(self.areas[name], 6), "(GDS prBoundary)")
            return
        # no layout yet (the source CDL): a whole number of sites of one row
        site = spec.load()["frame"]["site"]
        n = float(val) / (site["width"] * site["height"])
        if not math.isfinite(n) or abs(n - round(n)) > 1e-6 or n < 1:
            self.bad("area", w, val, "a whole number of sites", f"({n:.4f} sites)")

    # ------------------------------------------------------------ ff, function, next_state
    def _env(self, levels: dict, s: int) -> dict:
        st, sn = self.var
        fn = eval_function(self.fl.function, {self.fl.state: s,
                                                       self.fl.state + "N": 1 - s})
        return {**levels, st: s, sn: 1 - s, self.fl.output: fn}

    def _ff(self, g, w):
        fl = self.fl
        clocked, nxt, clear = None, None, None
        for a in g.attrs:
            n, v = a.name, a.values[0]
            if n == "clocked_on":
                clocked = v
            elif n == "next_state":
                nxt = v
            elif n == "clear" and fl.clear:
                clear = v
            else:
                # the bench's flops have at most a clear: no preset or their combination
                self.bad("unchecked" if n not in ("clear", "preset", "clear_preset_var1",
                                                  "clear_preset_var2") else n, f"{w} ff {n}", v,
                         "none (the bench's flop has no such input)")
        if clocked is None or nxt is None or (fl.clear and clear is None):
            self.bad("ff", w, (clocked, nxt, clear), "clocked_on and next_state" +
                     (" and clear" if fl.clear else ""))
            return
        if clear is not None and not self._clear(clear, w):
            return
        # the active edge the file states: clocked_on true after it
        try:
            hi = eval_function(clocked, {fl.clock: 1})
            lo = eval_function(clocked, {fl.clock: 0})
        except (KeyError, ValueError, IndexError) as e:
            self.bad("clocked_on", w, clocked, f"a function of {fl.clock}", str(e))
            return
        if hi == lo:
            self.bad("clocked_on", w, clocked, f"a function of {fl.clock}")
            return
        rising = hi == 1
        pins = fl.data + fl.asyncs
        # under a held clear the data reach the flop only through the bit they select: its runs
        # take one assignment of each bit (the function is compared at every level)
        classes = [fl.loader(0), fl.loader(1)]
        for lv in itertools.product((0, 1), repeat=len(pins)):
            env = dict(zip(pins, lv))
            for s in (0, 1):
                if not fl.possible(env, s):
                    continue
                mine = fl.next(env, s)
                try:
                    # the file's flop: Q 0 while its clear holds, else next_state after the edge
                    held = clear is not None and eval_function(clear, env) == 1
                    theirs = 0 if held else eval_function(nxt, self._env(env, s))
                except (KeyError, ValueError, IndexError) as e:
                    self.bad("next_state", w, nxt, fl.next_state, str(e))
                    return
                where = f"{w} ff when {_env_text(env)} {self.var[0]}={s}"
                if fl.clears(env) and {p: env[p] for p in fl.data} not in classes:
                    if theirs != mine:
                        self.bad("next_state", where, f"{nxt} = {theirs} (clear {clear})",
                                 f"{fl.next_state} = {mine} (clear {fl.clear})",
                                 "(the bench's function)")
                    continue
                if theirs != mine:
                    self.bad("next_state", where, f"{nxt} = {theirs}" +
                             (f" (clear {clear})" if clear is not None else ""),
                             f"{fl.next_state} = {mine}" +
                             (f" (clear {fl.clear})" if fl.clear else ""), "(the bench's function)")
                if not self.full and {p: env[p] for p in fl.data} not in classes:
                    continue            # a spot walk runs the data that load each bit only
                r = self.res(SR.next_state_run(fl, env, s))
                before, after_rise, after_fall = (r.level(x) for x in r.samples)
                # what the file says Q does over a rise then a fall of the clock
                want_rise = theirs if rising or held else s
                want_fall = theirs
                got = (before, after_rise, after_fall)
                if before != s:
                    self.bad("next_state", where, got, (s, want_rise, want_fall),
                             "(the bench could not load the state)")
                elif (after_rise, after_fall) != (want_rise, want_fall):
                    kind = "clocked_on" if after_fall == theirs else "next_state"
                    self.bad(kind, where, f"clocked_on {clocked}, next_state {nxt}: Q "
                             f"{want_rise} after CK rise, {want_fall} after CK fall",
                             f"{after_rise}, {after_fall}", "(bench)")

    def _clear(self, clear, w) -> bool:
        """The ff group's clear at each level of the asynchronous pin, against the bench's
        statement (FLOPS) and its runs: at the clearing level a stored 1 falls (the RN->Q arc's
        run at the figure point), at the idle level it stays (the next_state run's first
        sample).  False when the function cannot be read."""
        fl = self.fl
        if len(fl.asyncs) != 1:
            raise ValueError(f"{self.cell_name}: the bench clears through one pin")
        pin = fl.asyncs[0]
        idle = dict(fl.idle)[pin]
        for level in (0, 1):
            env = {pin: level}
            try:
                theirs = eval_function(clear, env)
            except (KeyError, ValueError, IndexError) as e:
                self.bad("clear", w, clear, f"a function of {pin} ({fl.clear})", str(e))
                return False
            if level == idle:
                r = self.res(SR.next_state_run(fl, fl.loader(1), 1))
                seen = int(r.level(r.samples[0]) != 1)
            else:
                r = self.res(SR.clear_run(fl, pin, SR.clear_states(fl)[0], *SR.figure()))
                seen = int(r.level(r.q1) == 0)
            if theirs != seen or theirs != fl.clears(env):
                self.bad("clear", f"{w} ff when {pin}={level}", f"{clear} = {theirs}",
                         f"{fl.clear} = {int(fl.clears(env))}",
                         f"(bench: a stored 1 {'clears' if seen else 'stays'})")
        return True

    # ------------------------------------------------------------ pins
    def _common(self, n, v, w, direction) -> bool:
        if n == "direction":
            self.eq(n, w, v, direction)
        elif n in ("related_power_pin", "related_ground_pin"):
            self.eq(n, w, v, "VPWR" if "power" in n else "VGND")
        elif n == "max_transition":
            self.eq(n, w, float(v) * self.tunit, self.lim["max_transition"])
        else:
            return False
        return True

    def _caps(self, vals: dict, meas: dict, w):
        for n in ("rise_capacitance", "fall_capacitance"):
            if n not in vals:
                self.bad(n, w, None, "a value")
            else:
                self.close(n, w, vals[n], meas[n.split("_")[0]], abs_=0.0)
        if "capacitance" not in vals:
            self.bad("capacitance", w, None, "a value")
            return
        self.close("capacitance", w, vals["capacitance"], indep.largest(meas.values()), abs_=0.0)
        if "rise_capacitance" in vals and "fall_capacitance" in vals:
            big = indep.largest([vals["rise_capacitance"], vals["fall_capacitance"]])
            if indep.exceeds(abs(vals["capacitance"] - big), 1e-6 * big):
                self.bad("capacitance", w, vals["capacitance"] / self.cunit, big / self.cunit,
                         "(not the larger of rise_ and fall_capacitance)")

    def _toggle(self, pin: str, states: list[tuple[dict, int]], slews: list[float]):
        """Per (state, run): the toggle run of `pin` at every slew."""
        return [(st, s, self.res(SR.toggle_run(self.fl, pin, st, s, slews))) for st, s in states]

    def _clock_pin(self, g, w):
        fl = self.fl
        vals, clock_attr = {}, None
        for a in g.attrs:
            n, v = a.name, a.values[0]
            if self._common(n, v, w, "input"):
                continue
            if n == "clock":
                clock_attr = v
            elif n in ("capacitance", "rise_capacitance", "fall_capacitance"):
                vals[n] = float(v) * self.cunit
            elif n in ("min_pulse_width_high", "min_pulse_width_low"):
                self._mpw(fl.clock, n, float(v) * self.tunit, w)
            else:
                self.bad("unchecked", f"{w} {n}", v, "a rule")
        self.eq("clock", w, clock_attr, "true")
        self._mpw_present(g, fl.clock, w)
        # the clock's own edges with Q still: capacitance at the figure slew, power per slew
        slews = toggle_slews(self.full)
        still = SR.still_states(fl)
        runs = self._toggle(fl.clock, [({**env, fl.clock: 0}, s) for env, s in still], slews)
        meas = input_caps(fl, fl.clock, [r for _, _, r in runs], self.c.vdd, slews)
        self._caps(vals, meas, w)
        for _, _, r in runs:
            if not _still(r):
                self.bad("internal_power", w, "Q still", f"Q moved ({r.qmin:.3g}-{r.qmax:.3g} V)",
                         "(bench)")
        groups = g.all("internal_power")
        if not groups:
            self.bad("internal_power", w, None, "the clock's power with Q still")
        covered = []
        keyed = {(_key(st), s): r for st, s, r in runs}
        for p in groups:
            sel = self._when_states(p, w, still, [fl.clock])
            if sel is None:
                continue
            covered += sel
            if not sel:
                self.bad("when", w, p.get("when"), "a state where the clock keeps Q")
                continue
            picked = [keyed[(_key({**e, fl.clock: 0}), s)] for e, s in sel]
            self._pin_power(p, w, picked, slews)
        missing = [(e, s) for e, s in still if (e, s) not in covered]
        if groups and missing:
            self.bad("when", w, [p.get("when") for p in groups],
                     f"every state where the clock keeps Q (missing {missing})")

    def _when_states(self, p, w, states, exclude):
        """The states (env, stored) a power group's `when` selects, None when unreadable.  No
        `when`: every state."""
        when = p.get("when")
        out = []
        for env, s in states:
            if when is None:
                out.append((env, s))
                continue
            e = self._env({k: v for k, v in env.items() if k not in exclude}, s)
            try:
                if eval_function(when, e):
                    out.append((env, s))
            except (KeyError, ValueError, IndexError) as ex:
                self.bad("when", w, when, f"a condition on {sorted(e)}", str(ex))
                return None
        return out

    def _pin_power(self, p, w, runs: list[Result], slews: list[float]):
        """An input's own rise_power / fall_power (1-D over its slew) against the energy of
        `runs` (toggle runs at `slews`) per edge, the largest over them (the project's
        definition: the largest case of the states a group stands for, those its `when` selects
        or, without one, every state)."""
        for a in p.attrs:
            if a.name not in ("when",):
                self.bad("unchecked", f"{w} internal_power {a.name}", a.values, "a rule")
        for j, kind in enumerate(("rise_power", "fall_power")):
            grps = p.all(kind)
            if len(grps) != 1:
                self.bad(kind, w, f"{len(grps)} tables", "one")
                continue
            tab = libread.table(grps[0], self.lib)
            idx = [x * self.tunit for x in tab.index_1]
            if tab.index_2 or not libcheck._same(idx, libcheck.slews()) or len(tab.values) != 1:
                self.bad(f"{kind} index", w, (idx, tab.index_2), (libcheck.slews(), []))
                continue
            for i, s in enumerate(idx):
                if not runs or s not in slews:
                    continue                # re-simulated at toggle_slews() only
                k = slews.index(s)
                bench = indep.largest(r.energy[2 * k + j] for r in runs)
                self.close(kind, f"{w} ({s} ns)", tab.values[0][i] * self.eunit, bench,
                           abs_=float(spec.load()["tolerances"]["seq_energy_abs"]))
        for sg in p.groups:
            if sg.kind not in ("rise_power", "fall_power"):
                self.bad("unchecked", f"{w} internal_power group {sg.kind}", sg.args, "a rule")

    def _mpw_present(self, g, pin, w):
        for p, level in self.fl.pulses:
            if p == pin and g.get(f"min_pulse_width_{level}") is None:
                self.bad(f"min_pulse_width_{level}", w, None, "a value (a pulse width of the "
                         "bench's flop)")

    def _data_pin(self, g, w):
        """A data pin, or an asynchronous one (its pulse width, recovery and removal)."""
        fl = self.fl
        pin = g.args[0]
        vals = {}
        for a in g.attrs:
            n, v = a.name, a.values[0]
            if self._common(n, v, w, "input"):
                continue
            if n in ("capacitance", "rise_capacitance", "fall_capacitance"):
                vals[n] = float(v) * self.cunit
            elif n == "clock":
                self.bad("clock", w, v, "absent (not the clock)")
            elif n.startswith("min_pulse_width_") and (pin, n.split("_")[-1]) in fl.pulses:
                self._mpw(pin, n, float(v) * self.tunit, w)
            else:
                self.bad("unchecked", f"{w} {n}", v, "a rule")
        self._mpw_present(g, pin, w)
        slews = toggle_slews(self.full)
        deciding = self._toggle(pin, SR.deciding_states(fl, pin), slews)
        meas = input_caps(fl, pin, [r for _, _, r in deciding], self.c.vdd, slews)
        self._caps(vals, meas, w)
        for p in g.all("internal_power"):
            if p.get("when") is None:
                self._pin_power(p, w, [r for _, _, r in deciding], slews)
                continue
            sel = self._when_states(p, w, SR.pin_states(fl, pin), [pin])
            if sel is None:
                continue
            if not sel:
                self.bad("when", w, p.get("when"), "a state of the other inputs")
                continue
            picked = [r for _, _, r in self._toggle(pin, sel, slews)]
            self._pin_power(p, w, picked, slews)
        if not g.all("internal_power"):
            self.bad("internal_power", w, None, "the pin's own power")
        checks = []
        for t in g.all("timing"):
            checks.append(self._constraint(t, w, pin))
        want = sorted((c, fl.clock) for c in timing_types(fl, pin))
        if sorted(c for c in checks if c) != want:
            self.bad("timing_type", w, sorted(c for c in checks if c), want)
        for sg in g.groups:
            if sg.kind not in ("timing", "internal_power"):
                self.bad("unchecked", f"{w} group {sg.kind}", sg.args, "a rule")

    # ------------------------------------------------------------ constraints
    def _constraint(self, t, w, pin):
        fl = self.fl
        rel, typ = t.get("related_pin"), t.get("timing_type")
        for a in t.attrs:
            if a.name not in ("related_pin", "timing_type"):
                self.bad("unchecked", f"{w} timing {a.name}", a.values[0], "a rule")
        if rel != fl.clock:
            self.bad("related_pin", w, rel, fl.clock)
        types = timing_types(fl, pin)
        if typ not in types:
            self.bad("timing_type", w, typ, sorted(types))
            return None
        check, tables = types[typ]
        ww = f"{w} {typ}"
        cs = [float(x) for x in spec.load()["char"]["constraint_slews"]]
        for kind in tables:
            grps = t.all(kind)
            if len(grps) != 1:
                self.bad(kind, ww, f"{len(grps)} tables", "one")
                continue
            tab = libread.table(grps[0], self.lib)
            i1 = [x * self.tunit for x in tab.index_1]
            i2 = [x * self.tunit for x in tab.index_2]
            if not (libcheck._same(i1, cs) and libcheck._same(i2, cs)):
                self.bad(f"{kind} index", ww, (i1, i2), (cs, cs), "(spec char.constraint_slews)")
                continue
            if len(tab.values) != len(i1) or any(len(r) != len(i2) for r in tab.values):
                self.bad(f"{kind} shape", ww, [len(r) for r in tab.values], (len(i1), len(i2)))
                continue
            edge = "rise" if kind == "rise_constraint" else "fall"
            for a, b in (constraint_points(len(i1), len(i2)) if self.full else spot_points(i1)):
                v = tab.values[a][b] * self.tunit
                self._sense(kind, f"{ww} ({i1[a]} ns, {i2[b]} ns)", pin, check, edge, v,
                            i1[a], i2[b])
        for sg in t.groups:
            if sg.kind not in tables:
                self.bad("unchecked", f"{ww} group {sg.kind}", sg.args,
                         f"a rule (the bench checks {list(tables)})")
        return (typ, rel)

    def _trials(self, trials, must_pass: bool, label: str = "") -> list | None:
        """Each trial judged in turn, (passes, why), up to the first that fails: that decides
        an offset either way (one that must pass fails; one that must fail does).  trials:
        (run, reference run, judge(result, reference result)).  While planning (a _Recorder)
        only the trials the verdict may need are asked for (_Recorder.mode); None: no verdict
        (a decided walk that lacks a trial the verdict needs)."""
        mode = getattr(self.bench, "mode", None)
        if mode in ("all", "pass"):
            for a, b, _ in (trials if mode == "all" or must_pass else trials[:1]):
                self.res(a), self.res(b)
            return [(False, "planning")]
        if mode == "entries":
            v = self._entry[2]
            self.bench.entries.setdefault(self._entry[:2], (v, []))[1].append(
                (label, must_pass, trials))
            return [(False, "planning")]
        out = []
        for k, (a, b, judge) in enumerate(trials):
            if mode in ("rest", "decided") and not (self.bench.has(self.c.name, a)
                                                    and self.bench.has(self.c.name, b)):
                if mode == "decided":
                    return None
                for x, y, _ in trials[k:]:
                    self.res(x), self.res(y)
                return [(False, "planning")]
            out.append(judge(self.res(a), self.res(b)))
            if not out[-1][0]:
                break
        return out

    def _captures(self, caps, must_pass: bool, label: str = "") -> list | None:
        fl = self.fl
        return self._trials([(c.run(fl), SR.reference(fl, c).run(fl),
                              lambda r, ref, c=c: SR.judge(fl, c, r, ref)) for c in caps],
                            must_pass, label)

    def _sense(self, kind, where, pin, check, edge, v, data_slew, ck_slew):
        """V + M passes in every deciding state; V - M and V / 2 (V > 2 M) fail in one."""
        if not self._figure(kind, where, v):
            return
        cases = SR.constraint_cases(self.fl, pin, check, edge)
        self._entry = (kind, where, v)
        for label, x, must_pass in _offsets(v, self.full):
            got = self._captures([SR.constraint_capture(self.fl, pin, check, edge, s, o, x,
                                                        data_slew, ck_slew)
                                  for s, o in cases], must_pass, label)
            self._verdict(kind, where, label, x, v, got, must_pass)

    def _verdict(self, kind, where, label, x, v, got, must_pass):
        """got: the trials judged up to the first that fails (_trials); None: no verdict."""
        if got is None:
            return
        if must_pass and not all(ok for ok, _ in got):
            why = "; ".join(y for ok, y in got if not ok)
            self.bad(kind, where, v, f"a {label} edge ({x * 1e3:.1f} ps) that passes",
                     f"(bench: fails: {why})")
        elif not must_pass and all(ok for ok, _ in got):
            self.bad(kind, where, v, f"a {label} edge ({x * 1e3:.1f} ps) that fails",
                     "(bench: passes in every state: the value is pessimistic)")

    def _mpw(self, pin, n, v, w):
        """A pulse of V + M does its work in every state, V - M and V / 2 (V > 2 M) fail in
        one: the clock's captures (both Q edges); an asynchronous pin's clears a stored 1
        (SR.judge_clear: within the push-out of the clear held)."""
        if not self._figure(n, w, v):
            return
        kind = n.split("_")[-1]
        self._entry = (n, w, v)
        for label, x, must_pass in _offsets(v):
            if x <= 0:
                continue            # no pulse at all: nothing to simulate
            if pin == self.fl.clock:
                got = self._captures([SR.pulse_capture(self.fl, kind, x, s) for s in (0, 1)],
                                     must_pass, label)
            else:
                got = self._trials([(c.run(self.fl), c.reference(self.fl), SR.judge_clear)
                                    for c in SR.clear_pulses(self.fl, pin, x)], must_pass, label)
            self._verdict(n, w, label, x, v, got, must_pass)

    # ------------------------------------------------------------ output
    def _output_pin(self, g, w):
        fl = self.fl
        for a in g.attrs:
            n, v = a.name, a.values[0]
            if self._common(n, v, w, "output"):
                continue
            if n == "function":
                self._function(v, w)
            elif n == "max_capacitance":
                self._max_cap(float(v) * self.cunit, w)
            elif n == "power_down_function":
                self.eq(n, w, v.replace(" ", ""), "(!VPWR+VGND)")
            else:
                self.bad("unchecked", f"{w} {n}", v, "a rule")
        for n in ("function", "max_capacitance", "max_transition"):
            if g.get(n) is None:
                self.bad(n, w, None, "a value")
        timings, powers = g.all("timing"), g.all("internal_power")
        # one arc from the clock, one from each asynchronous pin (the clear)
        want = sorted((fl.clock,) + fl.asyncs)
        if sorted(str(t.get("related_pin")) for t in timings) != want:
            self.bad("timing related_pin", w, [t.get("related_pin") for t in timings], want)
        if sorted(str(p.get("related_pin")) for p in powers) != want:
            self.bad("internal_power related_pin", w, [p.get("related_pin") for p in powers],
                     want)
        pts = arc_points(self.cell_name)
        runs = {}
        for pt in pts:
            for s in (0, 1):
                runs[(pt, s)] = self.res(SR.switching(fl, s, pt[0], pt[1],
                                                      settle=energy_settle(pt[1])).run(fl))
        for t in timings:
            if t.get("related_pin") == fl.clock:
                self._arc(t, w, runs, pts)
            elif t.get("related_pin") in fl.asyncs:
                self._clear_arc(t, w, t.get("related_pin"), pts)
        for p in powers:
            if p.get("related_pin") == fl.clock:
                self._arc_power(p, w, runs, pts)
            elif p.get("related_pin") in fl.asyncs:
                self._clear_power(p, w, p.get("related_pin"), pts)
        for sg in g.groups:
            if sg.kind not in ("timing", "internal_power"):
                self.bad("unchecked", f"{w} group {sg.kind}", sg.args, "a rule")

    def _clear_runs(self, pin, pt) -> list[Result]:
        """The clear arc's runs at a table point: a stored 1 cleared from every clear state."""
        return [self.res(SR.clear_run(self.fl, pin, st, pt[0], pt[1]))
                for st in SR.clear_states(self.fl)]

    def _clear_arc(self, t, w, pin, pts):
        """The clear arc (timing_type clear): Q falls only.  Its delay and transition at two
        table points are the worst over the clear states (the clock at each level, the data at
        each bit): the largest."""
        ww = f"{w} timing {pin}"
        runs = {pt: self._clear_runs(pin, pt) for pt in pts}
        edges = {r.edge for rs in runs.values() for r in rs}
        for a in t.attrs:
            n, v = a.name, a.values[0]
            if n == "related_pin":
                pass
            elif n == "timing_type":
                self.eq(n, ww, v, "clear")
            elif n == "timing_sense":
                # the clearing edge and Q's fall run the same way: positive_unate
                same = (self.fl.release(pin) == "rise")
                self.eq(n, ww, v, ("positive_unate" if same else "negative_unate")
                        if edges == {"fall"} else f"Q edges {sorted(edges)}")
            else:
                self.bad("unchecked", f"{ww} {n}", v, "a rule")
        if t.get("timing_type") is None:
            self.bad("timing_type", ww, None, "clear")
        for kind in ("cell_rise", "rise_transition"):
            if t.all(kind):
                self.bad(kind, ww, "a table", "absent (the clear only lowers Q)")
        for kind in ("cell_fall", "fall_transition"):
            grps = t.all(kind)
            if len(grps) != 1:
                self.bad(kind, ww, f"{len(grps)} tables", "one")
                continue
            tab = self._table_ok(grps[0], kind, ww, "lu_table_template")
            if tab is None:
                continue
            for pt in pts:
                where = f"{ww} ({pt[0]} ns, {pt[1]} pF)"
                lib_v = tab.at(pt[0] / self.tunit, pt[1] / self.cunit) * self.tunit
                if any(r.edge != "fall" for r in runs[pt]):
                    self.bad(kind, where, lib_v, "a Q fall in the bench from every clear state",
                             f"(Q edges {[r.edge for r in runs[pt]]})")
                    continue
                val = indep.largest(r.delay if kind == "cell_fall" else r.fall for r in runs[pt])
                self.close(kind, where, lib_v, val)
        for sg in t.groups:
            if sg.kind not in ARC_TABLES:
                self.bad("unchecked", f"{ww} group {sg.kind}", sg.args, "a rule")

    def _clear_power(self, p, w, pin, pts):
        """The clear's internal power (fall_power: Q falls): the largest over the clear states,
        all drawn from VPWR (Q's load discharges to ground)."""
        ww = f"{w} internal_power {pin}"
        for a in p.attrs:
            if a.name != "related_pin":
                self.bad("unchecked", f"{ww} {a.name}", a.values, "a rule")
        if p.all("rise_power"):
            self.bad("rise_power", ww, "a table", "absent (the clear only lowers Q)")
        grps = p.all("fall_power")
        if len(grps) != 1:
            self.bad("fall_power", ww, f"{len(grps)} tables", "one")
        else:
            tab = self._table_ok(grps[0], "fall_power", ww, "power_lut_template")
            for pt in pts if tab is not None else []:
                rs = self._clear_runs(pin, pt)
                where = f"{ww} ({pt[0]} ns, {pt[1]} pF)"
                lib_v = tab.at(pt[0] / self.tunit, pt[1] / self.cunit) * self.eunit
                if any(r.edge != "fall" for r in rs):
                    self.bad("fall_power", where, lib_v, "a Q fall in the bench")
                    continue
                self.close("fall_power", where, lib_v,
                           indep.largest(arc_energy(r, pt[1], self.c.vdd) for r in rs),
                           abs_=self.t["energy_abs"])
                if any(abs(r.q1) > float(spec.load()["tolerances"]["bench_settle"]) * self.c.vdd
                       for r in rs):
                    self.bad("fall_power", where, lib_v, "a settled output",
                             f"(Q {[round(r.q1, 4) for r in rs]} V)")
        for sg in p.groups:
            if sg.kind not in ("rise_power", "fall_power"):
                self.bad("unchecked", f"{ww} group {sg.kind}", sg.args, "a rule")

    def _function(self, fn, w):
        fl = self.fl
        for s in (0, 1):
            try:
                theirs = eval_function(fn, self._env({}, s))
            except (KeyError, ValueError, IndexError) as e:
                self.bad("function", w, fn, fl.function, str(e))
                return
            mine = eval_function(fl.function, {fl.state: s, fl.state + "N": 1 - s})
            if theirs != mine:
                self.bad("function", f"{w} when {self.var[0]}={s}", f"{fn} = {theirs}",
                         f"{fl.function} = {mine}", "(the bench's function)")
            # Q as the bench saw it with s stored (the next_state runs' first sample)
            r = self.res(SR.next_state_run(fl, fl.loader(s), s))
            if r.level(r.samples[0]) != theirs:
                self.bad("function", f"{w} when {self.var[0]}={s}", f"{fn} = {theirs}",
                         f"{r.samples[0]:.4g} V", "(bench)")

    def _by_edge(self, runs, pt, edge) -> Result | None:
        hits = [runs[(pt, s)] for s in (0, 1) if runs[(pt, s)].edge == edge]
        return hits[0] if len(hits) == 1 else None

    def _arc(self, t, w, runs, pts):
        fl = self.fl
        ww = f"{w} timing {fl.clock}"
        for a in t.attrs:
            n, v = a.name, a.values[0]
            if n == "related_pin":
                pass
            elif n == "timing_type":
                # the bench's flops capture on the clock's rising edge
                self.eq(n, ww, v, "rising_edge")
            elif n == "timing_sense":
                # Q rises after one edge and falls after another of the same clock direction
                seen = {runs[(pt, s)].edge for pt in pts for s in (0, 1)}
                self.eq(n, ww, v, "non_unate" if seen == {"rise", "fall"} else f"edges {seen}")
            else:
                self.bad("unchecked", f"{ww} {n}", v, "a rule")
        if t.get("timing_type") is None:
            self.bad("timing_type", ww, None, "rising_edge")
        for kind in ARC_TABLES:
            grps = t.all(kind)
            if len(grps) != 1:
                self.bad(kind, ww, f"{len(grps)} tables", "one")
                continue
            tab = self._table_ok(grps[0], kind, ww, "lu_table_template")
            if tab is None:
                continue
            edge = "rise" if kind in ("cell_rise", "rise_transition") else "fall"
            for pt in pts:
                r = self._by_edge(runs, pt, edge)
                where = f"{ww} ({pt[0]} ns, {pt[1]} pF)"
                lib_v = tab.at(pt[0] / self.tunit, pt[1] / self.cunit) * self.tunit
                if r is None:
                    self.bad(kind, where, lib_v, f"a Q {edge} in the bench", "(bench)")
                    continue
                val = r.delay if kind.startswith("cell") else getattr(r, edge)
                self.close(kind, where, lib_v, val)
        for sg in t.groups:
            if sg.kind not in ARC_TABLES:
                self.bad("unchecked", f"{ww} group {sg.kind}", sg.args, "a rule")

    def _table_ok(self, g, kind, w, tkind):
        tab = libread.table(g, self.lib)
        i1 = [x * self.tunit for x in tab.index_1]
        i2 = [x * self.cunit for x in tab.index_2]
        want2 = libcheck.loads(self.cell_name)
        if not (libcheck._same(i1, libcheck.slews()) and libcheck._same(i2, want2)):
            self.bad(f"{kind} index", w, (i1, i2), (libcheck.slews(), want2))
            return None
        if len(tab.values) != len(i1) or any(len(r) != len(i2) for r in tab.values):
            self.bad(f"{kind} shape", w, [len(r) for r in tab.values], (len(i1), len(i2)))
            return None
        name = g.args[0] if g.args else None
        if self.templates.get(name) != (tkind, libcheck.drive(self.cell_name)):
            self.bad(f"{kind} template", w, name,
                     f"a {tkind} on the drive-{libcheck.drive(self.cell_name):g} axis")
        return tab

    def _arc_power(self, p, w, runs, pts):
        fl = self.fl
        ww = f"{w} internal_power {fl.clock}"
        for a in p.attrs:
            if a.name != "related_pin":
                self.bad("unchecked", f"{ww} {a.name}", a.values, "a rule")
        vdd = self.c.vdd
        for kind in ("rise_power", "fall_power"):
            grps = p.all(kind)
            if len(grps) != 1:
                self.bad(kind, ww, f"{len(grps)} tables", "one")
                continue
            tab = self._table_ok(grps[0], kind, ww, "power_lut_template")
            if tab is None:
                continue
            edge = kind.split("_")[0]
            for pt in pts:
                r = self._by_edge(runs, pt, edge)
                where = f"{ww} ({pt[0]} ns, {pt[1]} pF)"
                lib_v = tab.at(pt[0] / self.tunit, pt[1] / self.cunit) * self.eunit
                if r is None:
                    self.bad(kind, where, lib_v, f"a Q {edge} in the bench", "(bench)")
                    continue
                self.close(kind, where, lib_v, arc_energy(r, pt[1], vdd),
                           abs_=self.t["energy_abs"])
                if abs(r.q1 - (vdd if edge == "rise" else 0.0)) > \
                        float(spec.load()["tolerances"]["bench_settle"]) * vdd:
                    self.bad(kind, where, lib_v, "a settled output", f"(Q {r.q1:.4g} V)")
        for sg in p.groups:
            if sg.kind not in ("rise_power", "fall_power"):
                self.bad("unchecked", f"{ww} group {sg.kind}", sg.args, "a rule")

    def _max_cap(self, v, w):
        """As libcheck's rule for logic cells: at the largest clock slew and load v no output
        transition exceeds max_transition at any corner; MAXCAP_STEP past v one does, unless v is
        the cap limits.max_capacitance x drive."""
        fl = self.fl
        if not self._figure("max_capacitance", w, v):
            return
        cap = float(self.lim["max_capacitance"]) * libcheck.drive(self.cell_name)
        tmax = float(self.lim["max_transition"])
        if v > cap * (1 + 1e-9):
            self.bad("max_capacitance", w, v, f"at most {cap:g}",
                     "(limits.max_capacitance x the name's drive)")
        at, past = libcheck.limit_points(v)

        def worst(pt):
            """(transition ns, corner) of the slower Q edge at `pt`, over every corner; None
            where a corner's runs do not give both Q edges."""
            got = {cn: [self.res(SR.switching(fl, s, pt[0], pt[1],
                                              settle=energy_settle(pt[1])).run(fl), cn)
                        for s in (0, 1)] for cn in spec.corners()}
            out = []
            for cn, rs in got.items():
                if {r.edge for r in rs} != {"rise", "fall"}:
                    return None
                out.append((indep.largest(getattr(r, r.edge) for r in rs), cn))
            # a corner not measured is the worst: max() keeps or drops a NaN by its place
            return next((x for x in out if not math.isfinite(x[0])), None) or max(out)

        # both points asked for before either is judged (plan() sees every run)
        at_pt = worst(at)
        past_pt = worst(past) if v < cap * (1 - 1e-9) else None
        wa = at_pt
        if wa is None or not math.isfinite(wa[0]):
            self.bad("max_capacitance", w, v, "a bench measurement", "(no output edge)")
            return
        if wa[0] > tmax:
            self.bad("max_capacitance", w, v, f"a load whose transition is at most {tmax:g} ns",
                     f"(bench: over max_transition: {wa[0]:.4f} ns at {wa[1]})")
        if v < cap * (1 - 1e-9):
            wp = past_pt
            if wp is None or not math.isfinite(wp[0]):
                self.bad("max_capacitance", w, v, f"a bench measurement at {past[1]:g} pF",
                         "(no output edge)")
            elif wp[0] <= tmax:
                self.bad("max_capacitance", w, v, f"the largest load whose transition is at most "
                         f"{tmax:g} ns", f"(bench: not the largest: {past[1]:g} pF still gives "
                         f"{wp[0]:.4f} ns at {wp[1]})")

    # ------------------------------------------------------------ leakage
    def _leakage(self, g, w):
        """Each leakage_power group against the bench where every state it selects is
        simulated: one of each kind (SR.leak_kinds) and the states of the file's largest and
        smallest group; cell_leakage_power against the mean over every state of the file's own
        groups (each state's is its group's value)."""
        fl = self.fl
        states = SR.leak_states(fl)
        groups = []                 # (group, states it selects, value W or None)
        for lg in g.all("leakage_power"):
            when = lg.get("when")
            sel = []
            for st in states:
                e = self._env(dict(st.inputs), st.stored)
                try:
                    if when is None or eval_function(when, e):
                        sel.append(st)
                except (KeyError, ValueError, IndexError) as ex:
                    self.bad("leakage_power when", w, when, f"a condition on {sorted(e)}", str(ex))
                    sel = None
                    break
            if sel is None:
                continue
            a = lg.attr("value")
            groups.append((lg, sel, float(a.values[0]) * self.punit if a is not None else None))
        valued = [x for x in groups if x[1] and x[2] is not None]
        sample = list(SR.leak_kinds(fl))
        for pick in (max, min):
            if valued:
                sample += pick(valued, key=lambda x: x[2])[1]
        sample = list(dict.fromkeys(sample))
        meas = {}
        for st in sample:
            p, half, q = self.bench.leak(self.c.name, st)
            meas[st] = p
            where = f"{w} state {_env_text(dict(st.inputs))} {self.var[0]}={st.stored}"
            r = self._level(q)
            if r != eval_function(fl.function, {fl.state: st.stored, fl.state + "N": 1 - st.stored}):
                self.bad("leakage_power", where, "", f"Q {q:.4g} V",
                         "(the bench could not hold the state)")
            if not abs(p - half) <= LEAK_SETTLED * abs(p):
                self.bad("leakage_power", where, "", f"{p:.4g} W",
                         f"(the bench's run had not settled: {half:.4g} W half way)")
        seen: dict = {}
        for lg, sel, value in groups:
            when = lg.get("when")
            for st in sel:
                seen[st] = seen.get(st, 0) + 1
            for a in lg.attrs:
                if a.name == "value":
                    if not sel:
                        self.bad("leakage_power when", w, when, "a state")
                    elif all(st in meas for st in sel):
                        self.close("leakage_power", f"{w} when {when}", value,
                                   _mean([meas[s] for s in sel]), abs_=self.t["leakage_abs"])
                elif a.name != "when":
                    self.bad("unchecked", f"{w} leakage_power {a.name}", a.values, "a rule")
        covered = all(seen.get(st, 0) == 1 for st in states)
        if not covered:
            self.bad("leakage_power when", w, f"{len(g.all('leakage_power'))} conditions",
                     "each state of the inputs and the stored bit exactly once")
        a = g.attr("cell_leakage_power")
        if a is None:
            self.bad("cell_leakage_power", w, None, "a value")
        elif covered and all(v is not None for _, _, v in groups):
            own = _mean([v for _, sel, v in groups for _ in sel])
            self.close("cell_leakage_power", w, float(a.values[0]) * self.punit, own,
                       abs_=self.t["leakage_abs"])

    def _level(self, volts):
        t = spec.load()["tolerances"]
        if volts >= t["function_vhigh"] * self.c.vdd:
            return 1
        if volts <= t["function_vlow"] * self.c.vdd:
            return 0
        return None


def toggle_slews(full: bool = True) -> list[float]:
    """The slews of an input's own toggle runs, where its internal power table is re-simulated:
    in a full walk two of the table's, as an arc's two points (arc_points), the figure slew
    (the capacitance is taken there) and the largest (the most short-circuit energy); in a spot
    walk the figure slew alone (7 ns a run against 17.5).  A toggle run's every edge settles
    SETTLE_CK, 38 ns a run over all five slews; the flop pins' toggle runs were half of the
    bench's simulated time at five.  seqcase.py writes every slew's entry from its own runs
    over the whole axis."""
    slews = libcheck.slews()
    if SR.figure()[0] not in slews:
        raise ValueError(f"figure slew {SR.figure()[0]} is not on the slew axis {slews}")
    return sorted({SR.figure()[0], slews[-1]} if full else {SR.figure()[0]})


def input_caps(fl: SR.Flop, pin: str, runs: list[Result], vdd: float,
               slews: list[float] | None = None) -> dict[str, float]:
    """An input's capacitance per edge (pF) at the figure slew by the charge its source
    delivers over the edge and its settling, the largest over `runs` (the project's definition:
    the clock's over the states where it keeps Q, where they agree to 0.1 %, the clock driving
    only its own inverter; a data pin's over the states where it decides the next state with
    the master open, where it reaches the most of the flop: 7 fF on EDFF010's D against 0.4 fF
    with E low)."""
    k = (slews or toggle_slews()).index(SR.figure()[0])
    rise = [r.charge[pin][2 * k] / vdd for r in runs]
    fall = [-r.charge[pin][2 * k + 1] / vdd for r in runs]
    return {"rise": indep.largest(rise), "fall": indep.largest(fall)}


def pin_runs(fl: SR.Flop, pin: str,
             slews: list[float] | None = None) -> list[tuple[dict, int, Run]]:
    """(state, stored bit, toggle run at `slews`, by default toggle_slews()) of the states an
    input's capacitance is measured in."""
    states = ([({**env, fl.clock: 0}, s) for env, s in SR.still_states(fl)] if pin == fl.clock
              else SR.deciding_states(fl, pin))       # an asynchronous pin's: async_states
    return [(st, s, SR.toggle_run(fl, pin, st, s, slews or toggle_slews()))
            for st, s in states]


def _still(r: Result) -> bool:
    """Q kept its level over a run: one logic level at both ends, and never past its 50 % level
    between; a measure that failed (NaN) or a level between the rails proves neither."""
    lv = r.level(r.q0)
    return (lv is not None and r.level(r.q1) == lv and math.isfinite(r.qmin)
            and math.isfinite(r.qmax) and not r.crossed)


def _key(env: dict) -> tuple:
    return tuple(sorted(env.items()))


def _offsets(v: float, full: bool = True) -> list[tuple[str, float, bool]]:
    """(label, offset ns, must pass) of a sense check of the file's value v (a spot walk: the
    margin either side only)."""
    out = [("value + margin", round(v + MARGIN, 6), True),
           ("value - margin", round(v - MARGIN, 6), False)]
    if v > 2 * MARGIN and full:
        out.append(("half the value", round(v / 2, 6), False))
    return out


def _env_text(env: dict) -> str:
    return " ".join(f"{k}={v}" for k, v in sorted(env.items()))


def _mean(xs: list[float]) -> float:
    return sum(xs) / len(xs) if xs else math.nan


def constraint_points(n1: int, n2: int) -> list[tuple[int, int]]:
    """The anti-diagonal corners of a constraint table: fast data with a slow clock, and slow
    data with a fast clock (a table with its axes swapped moves both)."""
    return [(0, n2 - 1), (n1 - 1, 0)]


def spot_points(axis: list[float]) -> list[tuple[int, int]]:
    """A spot walk's constraint entry: the one nearest the figure slew on both axes (the same
    slews), a third point beside a full walk's two."""
    k = min(range(len(axis)), key=lambda i: abs(axis[i] - SR.figure()[0]))
    return [(k, k)]


def arc_points(cell: str) -> list[tuple[float, float]]:
    """The two table points an arc is re-simulated at: the figure point and the table's far
    corner (largest slew and load)."""
    s, ld = SR.figure()
    return [(s, ld), (libcheck.slews()[-1], libcheck.loads(cell)[-1])]


def arc_energy(r: Result, load: float, vdd: float) -> float:
    """Internal energy (pJ) of a clock edge that switches Q: drawn from VPWR over the edge and
    its settling, less the load's C*V^2 when Q rose (that went into the load, and the STA tool
    adds the load's own switching energy)."""
    e = r.energy[0]
    return e - (load * vdd * vdd if r.edge == "rise" else 0.0)


def _walk(text, corner, bench, areas, ports, cells, full=True) -> list[Finding]:
    try:
        lib = libread.parse(text)
    except (ValueError, IndexError) as e:
        return [Finding("syntax", "file", str(e), "a readable Liberty file")]
    w = _FlopWalker(lib, indep.corner(corner), bench, areas, ports, full)
    # templates first: the tables name them
    w.scales = {libcheck.drive(c) for c in cells}
    for g in lib.groups:
        if g.kind in ("lu_table_template", "power_lut_template"):
            w._template(g)
    w.f = []        # the library-level rules are libcheck's; here only the flop cells
    names = [g.args[0] for g in lib.all("cell")]
    for c in cells:
        if c not in names:
            w.bad("cell", "library", names, f"a cell {c}")
            continue
        w.flop(libread.cell(lib, c))
    return w.f


def plan(text: str, corner: str, cells=None, bench: Bench | None = None,
         mode: str = "all", full: bool = True) -> tuple[dict, dict]:
    """(corner -> runs, corner -> leakage states) that check() of this file (a full walk or a
    spot walk) will ask for and `bench` has not simulated yet (_Recorder's mode: 'all', every
    trial; 'pass', those an offset that must pass needs and the first of the others; 'rest',
    those still undecided by the simulated ones)."""
    rec = _Recorder(bench, mode)
    _walk(text, corner, rec, {}, {}, cells or list(SR.FLOPS), full)
    return rec.runs, rec.states


@functools.lru_cache(maxsize=128)       # every probed copy's, for both planning rounds
def _entries(text: str, corner: str, cell: str, full: bool) -> dict:
    """Every sense entry of a walk: (kind, where) -> (value, [(label, must pass, trials)])."""
    rec = _Recorder(None, "entries")
    _walk(text, corner, rec, {}, {}, [cell], full)
    return rec.entries


def probe(text: str, base: str, corner: str, cell: str, bench: Bench | None = None,
          full: bool = True, first: bool = True) -> tuple[dict, tuple]:
    """(corner -> runs, (kind, where)) for a decided walk (check(decided=True)) of `text`, a
    damaged copy of `base`, to give a verdict at the sense entry (constraint or pulse width)
    the damage moved furthest, at the offset where a move that far shows: where the entry
    grew, the value - M (it must fail in one state, and passes in every one: all its trials);
    where it shrank, the value + M (it must pass in every state, and fails in one: its first
    trial, then, in a second round (first=False), the rest while the simulated ones in `bench`
    all pass).  The other entries' verdicts need runs the copy shares with `base`; an offset
    with a trial missing gets none (no finding).  A copy that moves no sense entry asks for
    nothing."""
    old, new = (_entries(t, corner, cell, full) for t in (base, text))
    moved = [(abs(v - old[k][0]), k) for k, (v, _) in new.items()
             if k in old and v != old[k][0]]
    if not moved:
        return {}, ()
    key = max(moved)[1]
    v, offsets = new[key]
    grew = v > old[key][0]
    trials = [t for lb, _, ts in offsets
              if lb == ("value - margin" if grew else "value + margin") for t in ts]
    if not grew:
        done = [bench is not None and bench.results.get((corner, a)) is not None
                and (corner, b) in bench.results for a, b, _ in trials]
        if first:
            trials = trials[:1]
        else:
            k = next((n for n, d in enumerate(done) if not d), len(trials))
            judged = [judge(bench.results[(corner, a)], bench.results[(corner, b)])[0]
                      for a, b, judge in trials[:k]]
            trials = trials[k:] if all(judged) else []
    rec = _Recorder(bench, "all")
    for a, b, _ in trials:
        rec.get(corner, a), rec.get(corner, b)
    return rec.runs, key


def check(text: str, corner: str, bench: Bench, areas: dict | None = None,
          ports: dict | None = None, cells=None, full: bool = True,
          decided: bool = False) -> list[Finding]:
    """Findings of every flop cell of the bench (FLOPS) in the Liberty `text` for `corner`
    (empty: all agree), by a full walk or a spot walk (_FlopWalker).  bench runs what the walk
    asks for and has not run yet.  The walk goes once with a recorder that answers from the
    bench's results: when it asked for nothing new, its findings are the check's; else the
    runs are simulated and the walk goes again.  decided: simulate nothing; a sense offset
    whose trials are not simulated gets no verdict (a damaged copy planned by probe(): its
    findings are real ones, not all of them)."""
    cells = cells or list(SR.FLOPS)
    if decided:
        return _walk(text, corner, _Recorder(bench, "decided"), areas, ports, cells, full)
    rec = _Recorder(bench, "rest")
    found = _walk(text, corner, rec, areas, ports, cells, full)
    if not rec.runs and not rec.states:
        return found
    bench.ensure(rec.runs, rec.states)
    return _walk(text, corner, bench, areas, ports, cells, full)

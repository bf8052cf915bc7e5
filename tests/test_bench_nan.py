"""The independent bench's gates with a measure that failed (NaN) or a Liberty figure that is no
number: each must give a finding, never a pass, and a largest-of reduction must not keep or drop
a NaN by where it stands in the list (max([nan, 1]) is nan, max([1, nan]) is 1).

No simulator runs here: the comparison and reader functions are fed results directly, through a
stand-in bench that answers every run with a Result made from the run itself.  Each NaN case has
its finite twin, which must pass.
"""
from __future__ import annotations

import math

import pytest
from bench import funccheck, indep, libcheck, libread, seqcheck, vmodel
from bench import seqruns as SR
from bench.seqbench import Result

from kisym import spec

NAN = math.nan
CORNERS = list(spec.corners())
TT = indep.corner(CORNERS[0])
FIG = SR.figure()


def _axis(xs) -> str:
    return ", ".join(f"{x:g}" for x in xs)


def _table(kind: str, template: str, value: float, rows: int, cols: int) -> str:
    row = '"' + ", ".join([f"{value:g}"] * cols) + '"'
    return f"{kind} ({template}) {{ values ({', '.join([row] * rows)}); }}"


def _lib(body: str) -> libread.Group:
    """A Liberty library in the bench's units (ns, pF, V, nW) around `body`, with the 2-D
    templates of the drive-1 load axis (t5, p5)."""
    slews, loads = libcheck.slews(), [float(x) for x in spec.load()["char"]["loads"]]
    axes = f'index_1 ("{_axis(slews)}"); index_2 ("{_axis(loads)}");'
    return libread.parse(f"""library (nan_test) {{
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  lu_table_template (t5) {{ variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance; {axes} }}
  power_lut_template (p5) {{ variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance; {axes} }}
  {body}
}}
""")


def _walker(lib, measured=None, areas=None):
    return libcheck._Walker(lib, TT, measured or {}, areas or {}, {}, {})


class _Bench:
    """A stand-in for seqbench.Bench: make(corner, run) -> Result; every run asked is noted."""

    def __init__(self, make):
        self.make, self.asked = make, []

    def get(self, corner, run):
        self.asked.append((corner, run))
        return self.make(corner, run)


def _result(run, vdd, q0, q1, qmin=None, qmax=None, delay=0.5, tr=0.5, energy=0.01, cap=0.002):
    """A Result for `run`: Q from q0 to q1 (V), every window drawing `energy` pJ, and each input's
    source delivering `cap` pF x vdd on its rising edges (the windows in pairs, rise then fall)."""
    n = len(run.windows)
    charge = [cap * vdd if j % 2 == 0 else -cap * vdd for j in range(n)]
    return Result(q0, q1, min(q0, q1) if qmin is None else qmin,
                  max(q0, q1) if qmax is None else qmax, delay, tr, tr, [energy] * n,
                  {p: list(charge) for p, _ in run.waves}, [q1] * len(run.samples), vdd)


def _flop_walker(cell: str, bench, areas=None, body: str = ""):
    lib = _lib(body)
    w = seqcheck._FlopWalker(lib, TT, bench, areas or {}, {})
    w.cell_name, w.fl = cell, SR.FLOPS[cell]
    w.scales = {libcheck.drive(cell)}
    for g in lib.groups:
        if g.kind in ("lu_table_template", "power_lut_template"):
            w._template(g)
    w.f = []
    return w, lib


def _kinds(found) -> list[str]:
    return [f.kind for f in found]


# ------------------------------------------------------------------ the helpers

@pytest.mark.parametrize("values", [[NAN, 1.0], [1.0, NAN], [None, 1.0], [1.0, None],
                                    [1.0, math.inf], []])
def test_largest_refuses_a_failed_measure(values):
    assert math.isnan(indep.largest(values))


def test_largest_and_exceeds_finite():
    assert indep.largest([1.0, 3.0, 2.0]) == 3.0
    assert not indep.exceeds(1.0, 1.0) and indep.exceeds(1.0 + 1e-12, 1.0)
    for v, lim in ((NAN, 1.0), (1.0, NAN), (None, 1.0), (1.0, None)):
        assert indep.exceeds(v, lim)


# ------------------------------------------------------------------ libcheck (logic cells)

def _measured(cin_rise, cin_fall) -> indep.Measured:
    m = indep.Measured(TT)
    m.points[FIG] = {"rise": indep.Edge("fall", 0.1, 0.1, 0.0, cin_rise, True),
                     "fall": indep.Edge("rise", 0.1, 0.1, 0.0, cin_fall, True)}
    return m


def _input_pin(cap="0.002", rise="0.002", fall="0.002") -> str:
    return (f'cell (INV010) {{ pin (A) {{ direction : input; capacitance : {cap}; '
            f'rise_capacitance : {rise}; fall_capacitance : {fall}; }} }}')


@pytest.mark.parametrize("cins", [(NAN, 0.002), (0.002, NAN)])
def test_libcheck_pin_capacitance_bench_nan(cins):
    """capacitance is held against the larger edge's measure: a NaN on either edge fails it."""
    lib = _lib(_input_pin())
    w = _walker(lib)
    w._input_pin(libread.cell(lib, "INV010").one("pin"), _measured(*cins), "tt INV010")
    assert "capacitance" in _kinds(w.f), [str(f) for f in w.f]


@pytest.mark.parametrize("rise,fall", [("nan", "0.002"), ("0.002", "nan")])
def test_libcheck_pin_capacitance_liberty_nan(rise, fall):
    """capacitance must be the larger of the file's rise_ and fall_capacitance: with one of
    them no number that is undecided, a finding."""
    lib = _lib(_input_pin(rise=rise, fall=fall))
    w = _walker(lib)
    w._input_pin(libread.cell(lib, "INV010").one("pin"), _measured(0.002, 0.002), "tt INV010")
    assert any("not the larger" in f.note for f in w.f), [str(f) for f in w.f]


def test_libcheck_pin_capacitance_finite_passes():
    lib = _lib(_input_pin())
    w = _walker(lib)
    w._input_pin(libread.cell(lib, "INV010").one("pin"), _measured(0.002, 0.00199), "tt INV010")
    assert w.f == [], [str(f) for f in w.f]


@pytest.mark.parametrize("area,caught", [("nan", True), ("1.5", False)])
def test_libcheck_area_nan(area, caught):
    lib = _lib(f"cell (TAPX) {{ area : {area}; dont_use : true; dont_touch : true; }}")
    w = _walker(lib, areas={"TAPX": 1.5})
    w.cell(libread.cell(lib, "TAPX"))
    assert ("area" in _kinds(w.f)) is caught, [str(f) for f in w.f]


# ------------------------------------------------------------------ seqruns.judge

@pytest.mark.parametrize("qmin,qmax,ok", [(NAN, 0.0, False), (0.0, NAN, False),
                                          (0.0, 0.01, True)])
def test_judge_q_stays_with_a_nan_extreme(qmin, qmax, ok):
    """A capture where Q must stay at its rail: it stayed only if both its extremes were
    measured near the rail (either one NaN: a fail, whichever it is)."""
    fl = SR.FLOPS["EDFF010"]
    cap = SR.Capture(0, (("D", 0), ("E", 0)), FIG[0], FIG[1])
    assert SR.expected(fl, cap) == cap.stored
    run = cap.run(fl)
    res = _result(run, TT.vdd, 0.0, 0.0, qmin=qmin, qmax=qmax, delay=NAN)
    assert SR.judge(fl, cap, res, None)[0] is ok


# ------------------------------------------------------------------ seqcheck (flops)

def _toggle_runs(fl, pin, vdd, nan_at: int | None):
    """The clock's toggle runs (their states), the one at index nan_at with no charge measure."""
    slews = seqcheck.toggle_slews()
    runs = []
    for k, (env, s) in enumerate(SR.still_states(fl)):
        run = SR.toggle_run(fl, pin, {**env, fl.clock: 0}, s, slews)
        r = _result(run, vdd, 0.0, 0.0)
        if k == nan_at:
            r.charge[pin] = [NAN] * len(r.charge[pin])
        runs.append(r)
    return runs, slews


@pytest.mark.parametrize("where", ["first", "last"])
def test_input_caps_nan_in_either_place(where):
    fl = SR.FLOPS["EDFF010"]
    n = len(SR.still_states(fl))
    runs, slews = _toggle_runs(fl, "CK", TT.vdd, 0 if where == "first" else n - 1)
    got = seqcheck.input_caps(fl, "CK", runs, TT.vdd, slews)
    assert math.isnan(got["rise"]) and math.isnan(got["fall"]), got


def test_input_caps_finite():
    fl = SR.FLOPS["EDFF010"]
    runs, slews = _toggle_runs(fl, "CK", TT.vdd, None)
    got = seqcheck.input_caps(fl, "CK", runs, TT.vdd, slews)
    assert got == pytest.approx({"rise": 0.002, "fall": 0.002})


@pytest.mark.parametrize("meas", [{"rise": NAN, "fall": 0.002}, {"rise": 0.002, "fall": NAN}])
def test_seqcheck_caps_bench_nan(meas):
    w, _ = _flop_walker("EDFF010", None)
    w._caps({"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002},
            meas, "tt EDFF010 pin CK")
    assert "capacitance" in _kinds(w.f), [str(f) for f in w.f]


@pytest.mark.parametrize("rise,fall", [(NAN, 0.002), (0.002, NAN)])
def test_seqcheck_caps_liberty_nan(rise, fall):
    w, _ = _flop_walker("EDFF010", None)
    w._caps({"capacitance": 0.002, "rise_capacitance": rise, "fall_capacitance": fall},
            {"rise": 0.002, "fall": 0.002}, "tt EDFF010 pin CK")
    assert any("not the larger" in f.note for f in w.f), [str(f) for f in w.f]


def test_seqcheck_caps_finite_passes():
    w, _ = _flop_walker("EDFF010", None)
    w._caps({"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.0019},
            {"rise": 0.002, "fall": 0.0019}, "tt EDFF010 pin CK")
    assert w.f == [], [str(f) for f in w.f]


@pytest.mark.parametrize("area,gds,caught", [("nan", True, True), ("nan", False, True),
                                             ("10", True, False), ("sites", False, False)])
def test_seqcheck_area_nan(area, gds, caught):
    """Against the GDS area, or (no layout) a whole number of sites: a NaN area is a finding,
    not a pass and not a crash."""
    site = spec.load()["frame"]["site"]
    if area == "sites":
        area = f"{10 * site['width'] * site['height']:.6f}"
    w, _ = _flop_walker("EDFF010", None, areas={"EDFF010": 10.0} if gds else None)
    w._area(area, "tt EDFF010")
    assert ("area" in _kinds(w.f)) is caught, [str(f) for f in w.f]


@pytest.mark.parametrize("q", [(NAN, NAN, NAN, NAN), (0.0, 0.0, NAN, 0.0), (0.0, 0.0, 0.0, NAN),
                               (1.65, 1.65, 1.65, 1.65), (0.0, 0.0, 0.0, 0.0)])
def test_clock_pin_q_still_nan(q):
    """The clock's own edges must leave Q still: a run whose Q was not measured (or sat between
    the rails) does not show that; a run with Q at its rail throughout does."""
    q0, q1, qmin, qmax = q
    fl = SR.FLOPS["EDFF010"]
    bench = _Bench(lambda cn, run: _result(run, TT.vdd, q0, q1, qmin=qmin, qmax=qmax))
    body = ('cell (EDFF010) { pin (CK) { direction : input; clock : true; capacitance : 0.002; '
            'rise_capacitance : 0.002; fall_capacitance : 0.002; } }')
    w, lib = _flop_walker("EDFF010", bench, body=body)
    w._clock_pin(libread.cell(lib, "EDFF010").one("pin", fl.clock), "tt EDFF010 pin CK")
    moved = [f for f in w.f if f.liberty == "Q still"]
    assert bool(moved) is (q[0] != 0.0 or any(math.isnan(x) for x in q)), [str(f) for f in w.f]


def _power_group(e: float) -> str:
    row = f'"{", ".join([f"{e:g}"] * len(libcheck.slews()))}"'
    idx = f'index_1 ("{_axis(libcheck.slews())}");'
    return (f"cell (EDFF010) {{ pin (CK) {{ internal_power () {{ "
            f"rise_power (s) {{ {idx} values ({row}); }} "
            f"fall_power (s) {{ {idx} values ({row}); }} }} }} }}")


@pytest.mark.parametrize("where", ["first", "last", None])
def test_pin_power_nan_in_either_place(where):
    """An input's own power is the largest over its states' runs: a run with no energy measure
    fails it wherever it stands."""
    fl = SR.FLOPS["EDFF010"]
    n = len(SR.still_states(fl))
    nan_at = {"first": 0, "last": n - 1, None: None}[where]
    runs, slews = _toggle_runs(fl, "CK", TT.vdd, None)
    if nan_at is not None:
        runs[nan_at].energy = [NAN] * len(runs[nan_at].energy)
    w, lib = _flop_walker("EDFF010", None, body=_power_group(0.01))
    p = libread.cell(lib, "EDFF010").one("pin").one("internal_power")
    w._pin_power(p, "tt EDFF010 pin CK", runs, slews)
    assert ("rise_power" in _kinds(w.f)) is (where is not None), [str(f) for f in w.f]


def _clear_bench(nan_at: int | None, field: str):
    """Every clear run: a stored 1 falls with delay, transition 0.5 ns and 0.01 pJ; the run
    from clear state nan_at has `field` not measured."""
    fl = SR.FLOPS["SDFFR010"]
    states = SR.clear_states(fl)

    def make(cn, run):
        r = _result(run, TT.vdd, TT.vdd, 0.0)
        if nan_at is not None and {p: wv.v0 for p, wv in run.waves} == states[nan_at]:
            if field == "energy":
                r.energy = [NAN] * len(r.energy)
            else:
                setattr(r, field, NAN)
        return r
    return _Bench(make)


def _clear_body(value: float) -> str:
    n1, n2 = len(libcheck.slews()), len(spec.load()["char"]["loads"])
    return ("cell (SDFFR010) { pin (Q) { "
            'timing () { related_pin : "RN"; timing_type : clear; '
            'timing_sense : positive_unate; '
            f'{_table("cell_fall", "t5", value, n1, n2)} '
            f'{_table("fall_transition", "t5", value, n1, n2)} }} '
            'internal_power () { related_pin : "RN"; '
            f'{_table("fall_power", "p5", 0.01, n1, n2)} }} }} }}')


@pytest.mark.parametrize("field,kind", [("delay", "cell_fall"), ("fall", "fall_transition"),
                                        ("energy", "fall_power")])
@pytest.mark.parametrize("where", ["first", "last", None])
def test_clear_arc_nan_in_either_place(field, kind, where):
    """The clear arc's delay, transition and power are the worst over the clear states: one
    state's measure missing fails the entry, first or last in the list."""
    n = len(SR.clear_states(SR.FLOPS["SDFFR010"]))
    bench = _clear_bench({"first": 0, "last": n - 1, None: None}[where], field)
    w, lib = _flop_walker("SDFFR010", bench, body=_clear_body(0.5))
    q = libread.cell(lib, "SDFFR010").one("pin")
    pts = seqcheck.arc_points("SDFFR010")
    w._clear_arc(q.one("timing"), "tt SDFFR010 pin Q", "RN", pts)
    w._clear_power(q.one("internal_power"), "tt SDFFR010 pin Q", "RN", pts)
    bad = [f for f in w.f if f.kind == kind]
    assert bool(bad) is (where is not None), [str(f) for f in w.f]
    assert [f for f in w.f if f.kind != kind] == [], [str(f) for f in w.f]


def _maxcap_bench(v: float, nan: tuple | None):
    """Switching runs: Q's transition 2.0 ns at load v, 3.0 ns beyond it (max_transition 2.5);
    nan: (corner, stored bit, 'at' | 'past') whose transition was not measured."""
    def make(cn, run):
        vdd = indep.corner(cn).vdd
        s = run.stored
        past = run.load > v * (1 + 1e-6)
        r = _result(run, vdd, s * vdd, (1 - s) * vdd, tr=3.0 if past else 2.0)
        if nan and (cn, s, "past" if past else "at") == nan:
            r.rise = r.fall = NAN
        return r
    return _Bench(make)


@pytest.mark.parametrize("nan", [(c, s, pt) for c in (CORNERS[0], CORNERS[-1]) for s in (0, 1)
                                 for pt in ("at", "past")] + [None])
def test_max_cap_nan_in_any_place(nan):
    """max_capacitance: the worst transition over both Q edges and every corner, at the file's
    load and past it; one of them not measured is a finding, wherever it stands."""
    v = 0.05
    w, _ = _flop_walker("EDFF010", _maxcap_bench(v, nan))
    w._max_cap(v, "tt EDFF010 pin Q")
    assert ("max_capacitance" in _kinds(w.f)) is (nan is not None), [str(f) for f in w.f]


def test_max_cap_liberty_nan():
    """A max_capacitance that is no number is a finding, and no run is built on it."""
    bench = _maxcap_bench(0.05, None)
    w, _ = _flop_walker("EDFF010", bench)
    w._max_cap(NAN, "tt EDFF010 pin Q")
    assert "max_capacitance" in _kinds(w.f)
    assert bench.asked == []


def _no_nan_run(runs: dict) -> bool:
    def finite(run):
        ts = [run.tstop, run.load, run.edge[1]] + [t for _, wv in run.waves for t, _, _ in wv.edges]
        return all(math.isfinite(t) for t in ts)
    return all(finite(r) for rs in runs.values() for r in rs)


@pytest.mark.parametrize("v,caught", [(NAN, True), (0.2, False)])
def test_sense_liberty_nan(v, caught):
    """A constraint entry that is no number is a finding; no stimulus is built from it (ngspice
    reads a `nann` time as a vector name and simulates on)."""
    rec = seqcheck._Recorder(None, "all")
    w, _ = _flop_walker("EDFF010", rec)
    w._sense("rise_constraint", "tt EDFF010 pin D setup_rising", "D", "setup", "rise", v,
             0.05, 1.0)
    assert any(f.expected == "a number" for f in w.f) is caught
    assert _no_nan_run(rec.runs) and bool(rec.runs) is not caught


@pytest.mark.parametrize("v,caught", [(NAN, True), (0.2, False)])
def test_mpw_liberty_nan(v, caught):
    rec = seqcheck._Recorder(None, "all")
    w, _ = _flop_walker("EDFF010", rec)
    w._mpw("CK", "min_pulse_width_high", v, "tt EDFF010 pin CK")
    assert any(f.expected == "a number" for f in w.f) is caught
    assert _no_nan_run(rec.runs) and bool(rec.runs) is not caught


# ------------------------------------------------------------------ funccheck

@pytest.mark.parametrize("which", ["spice rise", "spice fall", "model rise", "model fall", None])
def test_edge_identity_nan(which):
    """The edge-order gate with one of its four delays no number is a finding, not a pass."""
    d = {"spice rise": 0.30, "spice fall": 0.20, "model rise": 0.31, "model fall": 0.19}
    if which:
        d[which] = NAN
    m = indep.Measured(TT)
    m.points[FIG] = {"fall": indep.Edge("rise", d["spice rise"], 0.1, 0.0, 0.002, True),
                     "rise": indep.Edge("fall", d["spice fall"], 0.1, 0.0, 0.002, True)}
    model = vmodel.ModelResult(edges={"fall": ("rise", d["model rise"]),
                                      "rise": ("fall", d["model fall"])})
    assert bool(funccheck.edge_identity(m, model)) is (which is not None)


# ---- ngspice's own error lines in the benches' batch runs -----------------------------------

# the stderr lines good bench runs wrote (every .err of a whole suite run, numbers aside)
ROUTINE_STDERR = ("Error: measure  tf_0  trig(TRIG) : out of interval\n"
                  "Error: measure  dl_8  trig(TARG) : out of interval\n"
                  "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                  "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n\n")


def test_stderr_errors_routine_lines_pass():
    assert indep.stderr_errors(ROUTINE_STDERR) == []


@pytest.mark.parametrize("line", ["Error: no such device or model name v9",
                                  "Warning: can't open file models.lib",
                                  "Error: unknown subckt: xcell",
                                  "Error: measure  tf_0  trig(TRIG) : no such vector v(q)"])
def test_stderr_errors_failure_lines(line):
    assert indep.stderr_errors(ROUTINE_STDERR + line + "\n") == [line]


def test_run_decks_fails_on_an_error_ngspice_runs_past(tmp_path):
    """An alter of a source the deck lacks: ngspice says so, exits 0 and measures on; the run
    fails.  Its twin, the same deck altering its own source, runs and reads its measure."""
    def deck(src: str, d: str) -> indep.Deck:
        return indep.Deck(["* alter twin", "v1 a 0 pwl(0 0 1n 1)", "r1 a 0 1k", ".tran 10p 2n",
                           ".meas tran va find v(a) at=1.5n", ".control",
                           f"alter @{src}[pwl] = [ 0 0 1n 2 ]", "run", ".endc"],
                          tmp_path / d, "t")
    assert indep.run_decks([deck("v1", "ok")])[0]["va"] == pytest.approx(2.0)
    with pytest.raises(RuntimeError, match="no such device or model name v9"):
        indep.run_decks([deck("v9", "bad")])

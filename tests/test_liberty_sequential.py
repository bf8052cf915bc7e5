"""The flop's Liberty against the independent sequential bench (issue 8, item 5; R8.5, R8.9).

The bench (tests/bench/seqbench.py, seqruns.py) shares no code with the characterizer: plain
`ngspice -b` decks, one flop alone per transient in a `.control` block, its own Liberty reader
(libread) and walker (seqcheck), its own statement of the flop (seqruns.FLOPS).  It checks the
committed Liberty of every corner on the cell's Magic extraction with R and C; until the
characterized flop is in the committed views, the hand Liberty of tests/cases/liberty (written
from this bench by tests/bench/seqcase.py) on the hand CDL (session.flop_source).

Each damaged copy below must be caught, each by its own test; the intact file passes; each gate
has twins just past its limit (caught) and just inside it (passes), moved by fixed amounts.
"""
from __future__ import annotations

import pytest
from bench import indep, libcheck, libread, seqcheck, session
from bench import mutate as MU
from bench import seqruns as SR

from kisym import spec

pytestmark = pytest.mark.sequential

CELL = "EDFF010"
CORNERS = list(spec.corners())
FL = SR.FLOPS[CELL]
M = seqcheck.MARGIN
CHECKS = [(p, t, e) for p in FL.checks for t in ("setup_rising", "hold_rising")
          for e in ("rise_constraint", "fall_constraint")]
# the sense gate's twins stand on every kind of constraint entry (setup/hold, rise/fall) of the
# first checked pin: the other pins' entries pass through the same gate
TWIN_CHECKS = [c for c in CHECKS if c[0] == FL.checks[0]]
# fixed moves of a constraint or pulse-width entry: past the sense gate (2 M: the far side's
# check flips) and inside it (M / 3: both checks hold)
PAST, INSIDE = 2 * M, M / 3
MOVES = (PAST, INSIDE, -PAST, -INSIDE)
MPW = ("min_pulse_width_high", "min_pulse_width_low")


def _halved(text, pin, ttype, kind):
    return MU.halve_constraint(text, CELL, pin, ttype, kind)


def _twin_point():
    """The constraint entry the gate twins move: slow data, fast clock (the table's largest
    setups, where a move cannot cross zero into another kind of check)."""
    n = len(spec.load()["char"]["constraint_slews"])
    return seqcheck.constraint_points(n, n)[1]


def _one_entry(text, pin, ttype, kind, delta):
    a, b = _twin_point()
    return MU.map_constraint(text, CELL, pin, ttype, kind,
                             lambda i, j, v: v + delta if (i, j) == (a, b) else v)


def _mpw_moved(text, n, delta):
    return MU.set_pin_attr(text, CELL, FL.clock, n, MU.pin_attr(text, CELL, FL.clock, n) + delta)


def _planned(texts) -> list[tuple[str, str]]:
    """(corner, text) of every file the tests below check that needs runs of its own: the
    intact files and the damaged copies that move a constraint or a pulse width (the others
    are judged on the intact file's runs).  Planned together, so that the runs of all of them
    go into a few decks side by side."""
    first = CORNERS[0]
    t = texts[first]
    out = [(c, texts[c]) for c in CORNERS]
    out += [(first, _halved(t, *k)) for k in CHECKS]
    out += [(first, MU.swap_setup_hold(t, CELL, p)) for p in FL.checks]
    out += [(first, MU.swap_constraint_edges(t, CELL, p, tt)) for p in FL.checks
            for tt in ("setup_rising", "hold_rising")]
    out += [(first, _one_entry(t, *k, d)) for k in TWIN_CHECKS for d in MOVES]
    out += [(first, _mpw_moved(t, n, d)) for n in MPW for d in MOVES]
    return out


@pytest.fixture(scope="module")
def src(gds_dir, tmp_path_factory):
    s = session.flop_source(gds_dir, CELL, tmp_path_factory.mktemp("liberty_seq"))
    runs, states = {}, {}
    for c, text in _planned(s["texts"]):
        r, st = seqcheck.plan(text, c)
        for k, v in r.items():
            runs.setdefault(k, []).extend(v)
        for k, v in st.items():
            states.setdefault(k, []).extend(v)
    s["bench"].ensure(runs, states)
    print(f"{CELL}: {s['mode']} Liberty {[str(p) for p in s['path'].values()]} on "
          f"{s['netlist']}: {s['bench'].runs_done} runs in {s['bench'].decks_run} decks")
    return s


def _check(src, corner, text=None):
    return seqcheck.check(src["texts"][corner] if text is None else text, corner, src["bench"],
                          src["areas"], src["ports"])


_INTACT: dict = {}


def _intact(src, corner):
    if corner not in _INTACT:
        _INTACT[corner] = {(f.kind, f.where) for f in _check(src, corner)}
    return _INTACT[corner]


def _new(src, corner, bad):
    """The findings a damaged copy adds to the intact file's."""
    before = _intact(src, corner)
    return [f for f in _check(src, corner, bad) if (f.kind, f.where) not in before]


# ------------------------------------------------------------------ the intact file

@pytest.mark.parametrize("corner", CORNERS)
def test_intact_passes(src, corner):
    """Every entry of the flop's cell group agrees with the bench (the twin of every damaged
    copy below)."""
    f = _check(src, corner)
    for x in f:
        print(x)
    assert f == []


@pytest.mark.parametrize("corner", CORNERS)
def test_resim_ckq(src, corner):
    """CK->Q at the figure point and the far corner of the table, rise and fall, delay and
    transition, within resim_rel / resim_abs; the output edge from the waveform."""
    t = libcheck.tol()
    text = src["texts"][corner]
    lib = libread.parse(text)
    timing = libread.cell(lib, CELL).one("pin", FL.output).one("timing")
    bad = []
    for pt in seqcheck.arc_points():
        for s in (0, 1):
            r = src["bench"].get(corner, SR.switching(FL, s, pt[0], pt[1],
                                                      settle=seqcheck.energy_settle(pt[1])).run(FL))
            e = r.edge
            assert e in ("rise", "fall"), (pt, s, r)
            for kind, val in ((f"cell_{e}", r.delay), (f"{e}_transition", getattr(r, e))):
                lib_v = libread.table(timing.one(kind), lib).at(*pt)
                print(f"{corner} CK slew {pt[0]} ns, {pt[1]} pF, Q {e}: {kind} bench "
                      f"{val * 1e3:.2f} ps, Liberty {lib_v * 1e3:.2f} ps "
                      f"({(lib_v / val - 1) * 100:+.2f} %)")
                if not indep.within(val, lib_v, t["rel"], t["abs"]):
                    bad.append((pt, kind, val, lib_v))
    assert bad == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin,ttype,kind", CHECKS)
def test_constraint_sense(src, corner, pin, ttype, kind):
    """At two points of each constraint table: a data edge at the entry + M passes the
    criterion in every state where the edge decides the capture; at the entry - M and at half
    of it (entry > 2 M) it fails in at least one.  Prints how each run was judged."""
    text = src["texts"][corner]
    check = seqcheck.CHECK_TYPES[ttype]
    edge = kind.split("_")[0]
    vals = MU.constraint_values(text, CELL, pin, ttype, kind)
    cs = [float(x) for x in spec.load()["char"]["constraint_slews"]]
    for a, b in seqcheck.constraint_points(len(cs), len(cs)):
        v = vals[a][b]
        for label, x, must in seqcheck._offsets(v):
            got = []
            for s, o in SR.constraint_cases(FL, pin, check, edge):
                cap = SR.constraint_capture(FL, pin, check, edge, s, o, x, cs[a], cs[b])
                r = src["bench"].get(corner, cap.run(FL))
                ref = src["bench"].get(corner, SR.reference(FL, cap).run(FL))
                got.append(SR.judge(FL, cap, r, ref))
            print(f"{corner} {pin} {ttype} {kind} ({cs[a]}, {cs[b]}) ns = {v * 1e3:.1f} ps, "
                  f"{label} {x * 1e3:.1f} ps: " + "; ".join(("pass " if ok else "FAIL ") + y
                                                             for ok, y in got))
    found = [f for f in _check(src, corner) if f.kind.startswith(kind)
             and f"pin {pin} {ttype}" in f.where]
    assert found == [], [str(f) for f in found]


@pytest.mark.parametrize("corner", CORNERS)
def test_min_pulse_width(src, corner):
    """A clock pulse of the file's min_pulse_width + M captures (both Q edges), one of half of
    it, and one of the width - M, does not."""
    found = [f for f in _check(src, corner) if f.kind.startswith("min_pulse_width")]
    for n in ("min_pulse_width_high", "min_pulse_width_low"):
        print(f"{corner} {n} {MU.pin_attr(src['texts'][corner], CELL, FL.clock, n) * 1e3:.1f} ps")
    assert found == [], [str(f) for f in found]


@pytest.mark.parametrize("corner", CORNERS)
def test_next_state(src, corner):
    """Every data level and stored bit: the bench's flop after a clock rise and a fall is what
    the file's ff group (clocked_on, next_state) and Q's function say."""
    found = [f for f in _check(src, corner)
             if f.kind in ("ff", "next_state", "clocked_on", "function")]
    assert found == [], [str(f) for f in found]


# ------------------------------------------------------------------ damaged copies

def _caught(src, corner, bad, kinds, where=""):
    assert bad != src["texts"][corner], "the damage changed nothing"
    found = _new(src, corner, bad)
    hits = [f for f in found if f.kind in kinds and where in f.where]
    print(f"{corner}: caught as {sorted({(f.kind, f.where) for f in found})}")
    assert hits, [str(f) for f in found]


# The damaged copies that move constraints (and their twins below) stand at the first corner:
# each new value costs simulations, and the rule they meet is the one every corner's intact
# file passes (test_constraint_sense).

@pytest.mark.parametrize("pin,ttype,kind", CHECKS)
def test_constraint_table_halved(src, pin, ttype, kind):
    """Each constraint table halved is caught at its own table."""
    corner = CORNERS[0]
    _caught(src, corner, _halved(src["texts"][corner], pin, ttype, kind), {kind},
            f"pin {pin} {ttype}")


@pytest.mark.parametrize("pin", FL.checks)
def test_setup_hold_swapped(src, pin):
    corner = CORNERS[0]
    bad = MU.swap_setup_hold(src["texts"][corner], CELL, pin)
    _caught(src, corner, bad, set(seqcheck.CONSTRAINT_TABLES), f"pin {pin}")


@pytest.mark.parametrize("pin", FL.checks)
@pytest.mark.parametrize("ttype", ["setup_rising", "hold_rising"])
def test_constraint_rise_fall_swapped(src, pin, ttype):
    corner = CORNERS[0]
    bad = MU.swap_constraint_edges(src["texts"][corner], CELL, pin, ttype)
    _caught(src, corner, bad, set(seqcheck.CONSTRAINT_TABLES), f"pin {pin} {ttype}")


@pytest.mark.parametrize("corner", CORNERS)
def test_clock_capacitance_min_for_max(src, corner):
    bad = MU.capacitance_min_for_max(src["texts"][corner], CELL, FL.clock)
    _caught(src, corner, bad, {"capacitance"}, f"pin {FL.clock}")


# next_state functions a hand might write by mistake: the enable inverted, the enable ignored,
# the recirculation dropped
WRONG_NEXT = ["(D&!E)|(IQ&E)", "D", "D&E"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("fn", WRONG_NEXT)
def test_wrong_next_state(src, corner, fn):
    bad = MU.set_next_state(src["texts"][corner], CELL, fn)
    _caught(src, corner, bad, {"next_state"})


@pytest.mark.parametrize("corner", CORNERS)
def test_wrong_clocked_on(src, corner):
    """The falling edge named where the rising one captures."""
    bad = MU.set_clocked_on(src["texts"][corner], CELL, f"!{FL.clock}")
    _caught(src, corner, bad, {"clocked_on", "next_state"})


@pytest.mark.parametrize("corner", CORNERS)
def test_ckq_rise_fall_swapped(src, corner):
    bad = MU.swap_edges(src["texts"][corner], CELL)
    _caught(src, corner, bad, set(seqcheck.ARC_TABLES))


# ------------------------------------------------------------------ twins of each gate

@pytest.mark.parametrize("pin,ttype,kind", TWIN_CHECKS)
@pytest.mark.parametrize("side", [+1, -1])
def test_constraint_gate_twins(src, pin, ttype, kind, side):
    """One checked entry of each kind of table moved by 2 M (past: the far side's check flips)
    is caught; moved by M / 3 (inside) it passes."""
    corner = CORNERS[0]
    cs = [float(x) for x in spec.load()["char"]["constraint_slews"]]
    a, b = _twin_point()
    for delta, caught in ((side * PAST, True), (side * INSIDE, False)):
        bad = _one_entry(src["texts"][corner], pin, ttype, kind, delta)
        where = f"pin {pin} {ttype} ({cs[a]} ns, {cs[b]} ns)"
        hits = [f for f in _new(src, corner, bad) if f.kind == kind and where in f.where]
        print(f"{corner} {pin} {ttype} {kind} {where} moved {delta * 1e3:+.1f} ps: "
              f"{[str(h) for h in hits] or 'passes'}")
        assert bool(hits) is caught


@pytest.mark.parametrize("n", MPW)
@pytest.mark.parametrize("side", [+1, -1])
def test_min_pulse_width_twins(src, n, side):
    corner = CORNERS[0]
    text = src["texts"][corner]
    v = MU.pin_attr(text, CELL, FL.clock, n)
    for delta, caught in ((side * PAST, True), (side * INSIDE, False)):
        hits = [f for f in _new(src, corner, _mpw_moved(text, n, delta)) if f.kind == n]
        print(f"{corner} {n} {v * 1e3:.1f} ps moved {delta * 1e3:+.1f} ps: "
              f"{[str(h) for h in hits] or 'passes'}")
        assert bool(hits) is caught


def _bench_arc(src, corner, pt, edge):
    for s in (0, 1):
        r = src["bench"].get(corner, SR.switching(FL, s, pt[0], pt[1],
                                                  settle=seqcheck.energy_settle(pt[1])).run(FL))
        if r.edge == edge:
            return r
    raise AssertionError(f"no Q {edge} at {pt}")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", list(seqcheck.ARC_TABLES) + ["rise_power", "fall_power"])
@pytest.mark.parametrize("side", [+1, -1])
def test_arc_gate_twins(src, corner, kind, side):
    """A CK->Q entry at the figure point set 10 % past its limit from the bench's figure
    (resim_rel / resim_abs; energy_abs for power) is caught, 10 % inside it passes."""
    t = libcheck.tol()
    pt = seqcheck.arc_points()[0]
    edge = "rise" if kind in ("cell_rise", "rise_transition", "rise_power") else "fall"
    r = _bench_arc(src, corner, pt, edge)
    vdd = indep.corner(corner).vdd
    m = {"cell_rise": r.delay, "cell_fall": r.delay, "rise_transition": r.rise,
         "fall_transition": r.fall}.get(kind)
    if m is None:
        m = seqcheck.arc_energy(r, pt[1], vdd)
        limit = max(t["rel"] * abs(m), t["energy_abs"])
    else:
        limit = max(t["rel"] * abs(m), t["abs"])
    i, j = libcheck.slews().index(pt[0]), libcheck.loads(CELL).index(pt[1])
    text = src["texts"][corner]
    for frac, caught in ((1.1, True), (0.9, False)):
        value = m + side * frac * limit
        bad = MU.set_entry(text, CELL, kind, i, j, value)
        hits = [f for f in _new(src, corner, bad) if f.kind == kind
                and f"({pt[0]} ns, {pt[1]} pF)" in f.where]
        assert bool(hits) is caught, (kind, m, value, [str(h) for h in hits])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", FL.inputs)
@pytest.mark.parametrize("name", ["rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("side", [+1, -1])
def test_capacitance_twins(src, corner, pin, name, side):
    """An input's rise_ / fall_capacitance set 10 % past resim_rel from the bench's figure is
    caught, 10 % inside it passes."""
    t = libcheck.tol()
    runs = [src["bench"].get(corner, r) for _, _, r in seqcheck.pin_runs(FL, pin)]
    m = seqcheck.input_caps(FL, pin, runs, indep.corner(corner).vdd)[name.split("_")[0]]
    text = src["texts"][corner]
    for frac, caught in ((1.1, True), (0.9, False)):
        value = m * (1 + side * frac * t["rel"])
        bad = MU.set_pin_attr(text, CELL, pin, name, value)
        hits = [f for f in _new(src, corner, bad) if f.kind == name and f"pin {pin}" in f.where]
        print(f"{corner} {pin} {name}: bench {m * 1e3:.4f} fF, set {value * 1e3:.4f} fF: "
              f"{'caught' if hits else 'passes'}")
        assert bool(hits) is caught, (pin, name, m, value, [str(h) for h in hits])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", FL.inputs)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_pin_power_scaled(src, corner, pin, factor):
    """An input's own internal power scaled x2 or x0.5 is caught."""
    bad = MU.map_pin_power(src["texts"][corner], CELL, pin, "rise_power",
                           lambda i, j, v: v * factor)
    bad = MU.map_pin_power(bad, CELL, pin, "fall_power", lambda i, j, v: v * factor)
    _caught(src, corner, bad, {"rise_power", "fall_power"}, f"pin {pin}")


def _bench_pin_energies(src, corner, pin, kind):
    """The bench's figure for every entry of the pin's first internal_power table `kind`, as
    the check reports it when each entry is far off (the walker's own selection of states)."""
    text = src["texts"][corner]
    n = len(libcheck.slews())
    bad = text
    for i in range(n):
        bad = MU.set_pin_power_entry(bad, CELL, pin, 0, kind, i, 1.0)       # 1 pJ: far off
    found = [f for f in _new(src, corner, bad) if f.kind == kind and f"pin {pin} (" in f.where]
    got = {}
    for f in found:
        s = float(f.where.split("(")[-1].split(" ns")[0])
        got.setdefault(libcheck.slews().index(s), f.expected)
    assert sorted(got) == list(range(n)), found
    return [got[i] for i in range(n)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", FL.inputs)
@pytest.mark.parametrize("kind", ["rise_power", "fall_power"])
@pytest.mark.parametrize("side", [+1, -1])
def test_pin_power_twins(src, corner, pin, kind, side):
    """An input's own energy entry set 10 % past its limit from the bench's figure is caught,
    10 % inside it passes: at the figure slew (resim_rel governs, or the floor where the entry
    is that small) and at the entry nearest zero (the seq_energy_abs floor governs)."""
    t = libcheck.tol()
    floor = float(spec.load()["tolerances"]["seq_energy_abs"])
    bench = _bench_pin_energies(src, corner, pin, kind)
    text = src["texts"][corner]
    fig = libcheck.slews().index(SR.figure()[0])
    small = min(range(len(bench)), key=lambda i: abs(bench[i]))
    for i in sorted({fig, small}):
        limit = max(t["rel"] * abs(bench[i]), floor)
        for frac, caught in ((1.1, True), (0.9, False)):
            value = bench[i] + side * frac * limit
            bad = MU.set_pin_power_entry(text, CELL, pin, 0, kind, i, value)
            s = libcheck.slews()[i]
            hits = [f for f in _new(src, corner, bad) if f.kind == kind
                    and f"pin {pin} ({s} ns)" in f.where]
            print(f"{corner} {pin} {kind} ({s} ns): bench {bench[i] * 1e3:.3f} fJ, set "
                  f"{value * 1e3:.3f} fJ: {'caught' if hits else 'passes'}")
            assert bool(hits) is caught, (pin, kind, s, bench[i], value)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_leakage_scaled(src, corner, factor):
    bad = MU.map_leakage(src["texts"][corner], CELL, lambda k, v: v * factor if k == 0 else v)
    _caught(src, corner, bad, {"leakage_power"})


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", [+1, -1])
def test_leakage_twins(src, corner, side):
    """The first leakage state's value set 10 % past its limit from the bench's figure is
    caught, 10 % inside it passes (the bench's figure read from the check of a far-off copy):
    resim_rel, or the floor tolerances.leakage_abs where that is larger (ff_n40C_3v60)."""
    t = libcheck.tol()
    text = src["texts"][corner]
    far = MU.map_leakage(text, CELL, lambda k, v: v * 100 if k == 0 else v)
    hit = [f for f in _new(src, corner, far) if f.kind == "leakage_power"]
    assert len(hit) == 1, [str(f) for f in hit]
    bench = hit[0].expected                                   # W
    punit = libcheck.unit(libread.parse(text).get("leakage_power_unit"), "W")
    limit = max(t["rel"] * abs(bench), t["leakage_abs"])
    print(f"{corner}: limit {limit:.3g} W ({'floor' if limit == t['leakage_abs'] else 'resim_rel'})")
    for frac, caught in ((1.1, True), (0.9, False)):
        value = (bench + side * frac * limit) / punit
        found = [f for f in _new(src, corner, MU.map_leakage(text, CELL, lambda k, v: value
                                                             if k == 0 else v))
                 if f.kind == "leakage_power"]
        print(f"{corner} {hit[0].where}: bench {bench:.4g} W, set {value * punit:.4g} W: "
              f"{'caught' if found else 'passes'}")
        assert bool(found) is caught


@pytest.mark.parametrize("corner", CORNERS)
def test_next_state_written_another_way(src, corner):
    """The same function written otherwise (terms swapped, through the complement) passes."""
    text = src["texts"][corner]
    for fn in ("(E&D)|(!E&IQ)", "!((!D&E)|(!E&IQN))"):
        found = [f for f in _new(src, corner, MU.set_next_state(text, CELL, fn))]
        assert found == [], (fn, [str(f) for f in found])

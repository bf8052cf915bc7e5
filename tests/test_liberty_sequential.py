"""The flops' Liberty against the independent sequential bench (issue 8, item 5; issue 9, item
3; R8.5, R8.9).

The bench (tests/bench/seqbench.py, seqruns.py) shares no code with the characterizer: plain
`ngspice -b` decks, one flop alone per transient in a `.control` block, its own Liberty reader
(libread) and walker (seqcheck), its own statement of each flop (seqruns.FLOPS: EDFF010,
SDFFR010).  It checks the committed Liberty of every corner on the cell's Magic extraction with
R and C; until the characterized flop is in the committed views, the hand Liberty of
tests/cases/liberty (written from this bench by tests/bench/seqcase.py) on the netlist it was
measured on (session.flop_source).

Every test runs for every flop the bench knows, where its entry type applies (a clear, recovery
and removal: SDFFR010).  Each damaged copy below must be caught, each by its own test; the
intact file passes; each gate has twins just past its limit (caught) and just inside it
(passes), moved by fixed amounts, on the first flop whose entries go through it (a later flop's
entries of that kind pass through the same gate).

What the file costs, and how it keeps within CI's budget (the whole suite in 20 minutes on two
cores; this file about 200 CPU-s at most for both flops and every corner): 180 CPU-s, 100 s
on two cores, against 628 CPU-s and 356 s before, measured back to back on the shared machine
(about 6 of its 8 cores busy):
- a full walk at one corner per flop, a spot walk at the others (seqcheck._FlopWalker).  The
  full corner is the spec's first, tt (FULL_CORNER: there the gates' twins hold; at ss the
  characterizer's D hold rise sits 20 ps from this bench's boundary).  A full walk holds every
  entry type against the bench as seqcheck's docstring states: each constraint table at its two
  anti-diagonal points with the file's value + M, - M and half of it, the pins' own energies at
  two slews, next_state at every data level.  A spot walk keeps what R8.5 asks at every corner
  (CK->Q and RN->Q, delay, transition and energy, at the figure point and the table's far
  corner), the pulse widths (figure-point entries: + M, - M and half), each constraint table
  at one entry (the one nearest the figure slew: + M and - M), the capacitances and the pins'
  own energies at the figure slew, the ff group against the bench's statement of the flop at
  every level and against runs where the data load each bit, and leakage as below.
- leakage: every walk simulates one state of each kind (each stored bit, the clear held) and
  the states of the file's largest and smallest entries (seqcheck._leakage), not all 16
  (EDFF010) or 48 (SDFFR010); cell_leakage_power is held to the mean of the file's own entries.
- runs: each simulated once, for every file the tests check, planned in two rounds (_plan):
  the intact files and the twins inside the gates with every trial an offset that must pass
  needs and the first of one that must fail, then the trials still undecided.  A damaged copy
  that is only to be caught is probed (seqcheck.probe: the trials of the one offset where the
  entry it moves furthest shows) and judged by a decided walk (seqcheck.check(decided=True):
  no verdict where a trial is missing, no run asked for), as is every twin past a gate (on the
  intact file's runs).  Both flops' decks run side by side; the kit's models are its continuous
  ones only (seqbench.continuous_models: a deck loads in 0.2 s, not 6), a run's `reset` comes
  only where its stored bit changes, next_state's runs (read for levels) step at 50 ps.
- damaged copies that move a constraint or a pulse width, and every gate's twins, stand at the
  full corner (a leakage limit that governs by its floor at another corner has its twins
  there too); a copy of the full corner's constraint tables at each spot corner; every other
  damaged copy at one corner, the one where the damage is largest against its gate, or, where
  its size is the same at every corner, at a spot walk's corner (the weaker walk: a full walk
  checks everything a spot walk does).
What is lost against a full walk at every corner: at the two spot corners a constraint entry
is checked at one point of its table, not two, and not at half its value; a pin energy at one
slew of two; next_state's runs cover the data that load each bit, not every data level (every
level is still compared with the bench's statement of the flop); at every corner a leakage
entry of a state outside the sample (at least 43 of SDFFR010's 48, 12 of EDFF010's 16) is not
compared with a simulation: a factor 2 there is caught only where it makes the entry the
file's largest or smallest (test_leakage_extremes_scaled), and cell_leakage_power only
against the file's own entries (test_cell_leakage_scaled); a damaged copy whose size does not
depend on the corner is shown caught at one corner, a damaged constraint copy only where its
probe looks (the entry it moves furthest).
"""
from __future__ import annotations

import pytest
from bench import indep, libcheck, libread, seqbench, seqcheck, session
from bench import mutate as MU
from bench import seqruns as SR

from kisym import spec

pytestmark = pytest.mark.sequential

FLOPS = list(SR.FLOPS)
CORNERS = list(spec.corners())
M = seqcheck.MARGIN
# fixed moves of a constraint or pulse-width entry: past the sense gate (2 M: the far side's
# check flips) and inside it (M / 3: both checks hold)
PAST, INSIDE = 2 * M, M / 3
CLEARING = [c for c in FLOPS if SR.FLOPS[c].clear]


def _checks(cell) -> list[tuple[str, str, str]]:
    """(pin, timing_type, table) of every constraint table the flop's Liberty must give."""
    fl = SR.FLOPS[cell]
    return [(p, t, k) for p in fl.checks + fl.recrem
            for t, (_, tables) in seqcheck.timing_types(fl, p).items() for k in tables]


def _first_of_kind(items) -> list:
    """(flop, item, ...) for the first flop (FLOPS order) of each gate kind: a gate's twins
    stand on one entry of each kind; the other flops' entries of that kind pass through the
    same gate (SDFFR010's setup/hold and clock pulses through EDFF010's twins; its recovery,
    removal and RN pulse are its own)."""
    seen, out = set(), []
    for x in items:
        if x[1] not in seen:
            seen.add(x[1])
            out.append(x)
    return [x[0] for x in out]


def _gate_kind(cell, pin, ttype, kind):
    """A constraint entry's gate kind: its timing_type and table, and whether the edge is a
    data pin's or an asynchronous pin's release."""
    return (ttype, kind, pin in SR.FLOPS[cell].asyncs)


CHECKS = [(c,) + k for c in FLOPS for k in _checks(c)]
# the sense gate's twins: every kind of constraint entry (setup/hold, recovery/removal,
# rise/fall) of the first checked pin of the first flop that has it
TWIN_CHECKS = _first_of_kind(((c,) + k, _gate_kind(c, *k)) for c in FLOPS for k in _checks(c))
SETUPHOLD = [(c, p) for c in FLOPS for p in SR.FLOPS[c].checks]
RECREM = [(c, p) for c in FLOPS for p in SR.FLOPS[c].recrem]
PULSES = [(c, p, f"min_pulse_width_{k}") for c in FLOPS for p, k in SR.FLOPS[c].pulses]
# the pulse-width gate's twins: each pulse of a clock, each of an asynchronous pin, on the first
# flop that has it
PULSE_TWINS = _first_of_kind(((c, p, n), (p == SR.FLOPS[c].clock, n)) for c, p, n in PULSES)
INPUTS = [(c, p) for c in FLOPS for p in SR.FLOPS[c].inputs]
CLEAR_ARCS = [(c, p) for c in CLEARING for p in SR.FLOPS[c].asyncs]


def _kinds_new(items) -> list:
    """(params, flop, kind) -> the params of each flop whose gate kind no flop before it (FLOPS
    order) has: a later flop's entries of a kind already twinned pass through the same gate."""
    earlier: set = set()
    out, mine, last = [], set(), None
    for params, flop, kind in items:
        if flop != last:
            earlier |= mine
            mine, last = set(), flop
        mine.add(kind)
        if kind not in earlier:
            out.append(params)
    return out


def _role(flop, pin) -> str:
    fl = SR.FLOPS[flop]
    return "clock" if pin == fl.clock else "asynchronous" if pin in fl.asyncs else "data"


# the twins of an input's capacitance and own energy: every input of a flop whose kind (clock,
# data, asynchronous) no earlier flop has; of a clock arc's entries and of leakage: the first
# flop's
INPUT_TWINS = _kinds_new(((c, p), c, _role(c, p)) for c, p in INPUTS)
FIRST = FLOPS[:1]

# next_state functions a hand might write by mistake.  EDFF010: the enable inverted, the
# enable ignored, the recirculation dropped; SDFFR010: D and SI exchanged, the scan ignored,
# the functional data ignored.
WRONG_NEXT = {"EDFF010": ["(D&!E)|(IQ&E)", "D", "D&E"],
              "SDFFR010": ["(SI&!SE)|(D&SE)", "D", "SI"]}
# the same function written otherwise (terms swapped, through the complement)
SAME_NEXT = {"EDFF010": ["(E&D)|(!E&IQ)", "!((!D&E)|(!E&IQN))"],
             "SDFFR010": ["(SE&SI)|(!SE&D)", "!((!D&!SE)|(!SI&SE))"]}
# the clear's sense inverted is caught; the same clear written otherwise passes
WRONG_CLEAR = {"SDFFR010": "RN"}
SAME_CLEAR = {"SDFFR010": "(RN)'"}


def _halved(text, cell, pin, ttype, kind):
    return MU.halve_constraint(text, cell, pin, ttype, kind)


# The corner of each flop's full walk: the spec's first (typical).  Its gate twins need the
# intact entries near the bench's boundaries (within 2 M / 3 of them): at ss the
# characterizer's D hold rise sits 20 ps from this bench's on the flattest entry
# (seqcheck.MARGIN's note), and a twin moved M / 3 the wrong way from it fails.  Halving a
# table moves its checked entries 65 ps at least there (issue 9's views: the smallest table's
# largest entry at tt is 131 ps), past the sense gate's margin.
FULL_CORNER = CORNERS[0]


def _spot(src) -> str:
    """The first corner of a spot walk: where a damaged copy whose size does not depend on the
    corner is judged (a full walk checks everything a spot walk does, and more)."""
    return next(c for c in CORNERS if c != src["full"])


def _twin_point():
    """The constraint entry the gate twins move: slow data, fast clock (the table's largest
    setups, where a move cannot cross zero into another kind of check)."""
    n = len(spec.load()["char"]["constraint_slews"])
    return seqcheck.constraint_points(n, n)[1]


def _one_entry(text, cell, pin, ttype, kind, delta):
    a, b = _twin_point()
    return MU.map_constraint(text, cell, pin, ttype, kind,
                             lambda i, j, v: v + delta if (i, j) == (a, b) else v)


def _mpw_moved(text, cell, pin, n, delta):
    return MU.set_pin_attr(text, cell, pin, n, MU.pin_attr(text, cell, pin, n) + delta)


def _once(src, key, make):
    """A damaged copy made once a session (planned in two rounds, then checked)."""
    copies = src.setdefault("copies", {})
    if key not in copies:
        copies[key] = make()
    return copies[key]


def _probed(cell, src) -> list[str]:
    """The damaged copies that move constraint entries and are only to be caught, all at the
    full corner: each table halved, setup and hold (recovery and removal) swapped, a table's
    rise and fall swapped.  Each is judged by a decided walk on the runs seqcheck.probe() plans
    for it: the entry it moves furthest, at the one offset where that shows."""
    return _once(src, "probed", lambda: _make_probed(cell, src))


def _make_probed(cell, src) -> list[str]:
    fl = SR.FLOPS[cell]
    t = src["texts"][src["full"]]
    out = [_halved(t, cell, *k) for k in _checks(cell)]
    out += [MU.swap_setup_hold(t, cell, p) for p in fl.checks]
    out += [MU.swap_recovery_removal(t, cell, p) for p in fl.recrem]
    out += [MU.swap_constraint_edges(t, cell, p, tt) for p in fl.checks
            for tt in ("setup_rising", "hold_rising")]
    return out


def _from_full(src, corner) -> str:
    """`corner`'s file with every constraint table of the flop replaced by the full corner's
    (a corner's tables written from another corner): the damage a spot walk is there for."""
    cell = src["cell"]
    return _once(src, ("from_full", corner), lambda: MU.copy_constraints(
        src["texts"][corner], src["texts"][src["full"]], cell, _checks(cell)))


def _twin_copies(cell, src) -> list[str]:
    """The sense and pulse-width gates' twins inside the gate, at the full corner: each must
    pass by a whole walk (every trial planned).  A twin past the gate is caught by a decided
    walk on the intact file's runs (its value - M is the intact value + M, its value + M the
    intact - M)."""
    t = src["texts"][src["full"]]

    def make():
        out = [_one_entry(t, cell, *k[1:], d) for k in TWIN_CHECKS if k[0] == cell
               for d in (INSIDE, -INSIDE)]
        return out + [_mpw_moved(t, cell, p, n, d) for c, p, n in PULSE_TWINS if c == cell
                      for d in (INSIDE, -INSIDE)]
    return _once(src, "twins", make)


def _plan(cell, src, bench, first: bool) -> tuple[dict, dict]:
    """(corner -> runs, corner -> leakage states) of every file the tests below check, in two
    rounds.  The first: the intact file of each corner (its walk: full or spot) and the twins
    inside the gates with every trial of an offset that must pass and the first of one that
    must fail (most are decided there), each probed copy (_probed at the full corner, _from_full
    at each spot corner) with its probe's first runs (every other damaged copy is judged on the
    intact file's runs); the second: the trials still undecided."""
    full = src["full"]
    runs: dict = {}
    states: dict = {}

    def add(r, st=None):
        for x, v in r.items():
            runs.setdefault(x, []).extend(v)
        for x, v in (st or {}).items():
            states.setdefault(x, []).extend(v)
    mode = "pass" if first else "rest"
    for c in CORNERS:
        add(*seqcheck.plan(src["texts"][c], c, [cell], bench, mode, c == full))
    for t in _twin_copies(cell, src):
        add(*seqcheck.plan(t, full, [cell], bench, mode, True))
    for t in _probed(cell, src):
        add(seqcheck.probe(t, src["texts"][full], full, cell, bench, True, first)[0])
    for c in CORNERS:
        if c != full:
            add(seqcheck.probe(_from_full(src, c), src["texts"][c], c, cell, bench, False,
                               first)[0])
    return runs, states


_SRC: dict = {}


@pytest.fixture(scope="module")
def sources(gds_dir, tmp_path_factory):
    """cell -> the flop's source (session.flop_source) with its full corner and every planned
    run simulated (_plan): every flop's at the first use, their decks side by side."""
    def get(cell):
        if not _SRC:
            srcs = {c: session.flop_source(gds_dir, c, tmp_path_factory.mktemp(f"liberty_seq_{c}"))
                    for c in FLOPS}
            for c, s in srcs.items():
                s["cell"], s["full"] = c, FULL_CORNER
            for first in (True, False):
                seqbench.ensure_all([(s["bench"],) + _plan(c, s, s["bench"], first)
                                     for c, s in srcs.items()])
            for c, s in srcs.items():
                print(f"{c}: {s['mode']} Liberty {[str(p) for p in s['path'].values()]} on "
                      f"{s['netlist']}: full walk at {s['full']}; {s['bench'].runs_done} runs "
                      f"in {s['bench'].decks_run} decks")
            _SRC.update(srcs)
        return _SRC[cell]
    yield get
    for c, s in _SRC.items():
        # a run asked for after the planned rounds costs a deck of its own
        print(f"\n{c}: {s['bench'].runs_done} runs in {s['bench'].decks_run} decks in all")


def _full(src, corner) -> bool:
    return corner == src["full"]


def _check(src, corner, text=None, decided=False):
    return seqcheck.check(src["texts"][corner] if text is None else text, corner, src["bench"],
                          src["areas"], src["ports"], [src["cell"]], _full(src, corner), decided)


_INTACT: dict = {}


def _intact(src, corner) -> list:
    """The intact file's findings (walked once a flop and corner)."""
    key = (src["cell"], corner)
    if key not in _INTACT:
        _INTACT[key] = _check(src, corner)
    return _INTACT[key]


def _new(src, corner, bad, decided=False):
    """The findings a damaged copy adds to the intact file's (decided: those of a decided walk,
    seqcheck.check)."""
    before = {(f.kind, f.where) for f in _intact(src, corner)}
    return [f for f in _check(src, corner, bad, decided) if (f.kind, f.where) not in before]


def _largest(values: dict) -> str:
    """The corner whose value is largest (values: corner -> size of a damage against its
    gate)."""
    return max(CORNERS, key=lambda c: values[c])


# ------------------------------------------------------------------ the intact file

# Entries the bench does not pass yet, each a row of GAPS.md.  A gap is one finding, named by
# its flop, corner, entry and the sense check that fails; every other finding of the same flop
# and corner still gates in the tests below.  The finding itself is asserted absent by
# test_gap_entry, which carries the strict xfail quoting the row: a fixed entry turns the run
# red until its row and this line go.
GAPS = {
    ("SDFFR010", "ss_100C_3v00", "min_pulse_width_low", "pin RN", "value + margin"):
        pytest.mark.xfail(reason="GAPS: SDFFR010 RN min_pulse_width_low at ss_100C_3v00 against the independent bench", strict=True),  # noqa: E501
}


def _is_gap(flop, corner, f) -> bool:
    return any((flop, corner, f.kind) == g[:3] and f.where.endswith(g[3])
               and str(f.expected).startswith(f"a {g[4]} edge") for g in GAPS)


def _gating(flop, corner, findings) -> list:
    """The findings less the one each GAPS entry names."""
    return [f for f in findings if not _is_gap(flop, corner, f)]


@pytest.mark.parametrize("gap", [pytest.param(g, marks=mark, id="-".join(g[:2]))
                                 for g, mark in GAPS.items()])
def test_gap_entry(sources, gap):
    """The one sense check a GAPS row names passes on the bench (an expected failure, strict,
    while the row stands)."""
    flop, corner = gap[:2]
    found = [f for f in _intact(sources(flop), corner) if _is_gap(flop, corner, f)]
    assert found == [], [str(f) for f in found]


def test_gap_names_one_finding():
    """A gap entry matches only its own finding: the same entry of another pin, corner or sense
    check, and the clock's pulse widths, still gate."""
    Finding = libcheck.Finding
    g = next(iter(GAPS))
    flop, corner, kind, where, label = g
    hit = Finding(kind, f"{corner} {flop} {where}", 0.7, f"a {label} edge (746.3 ps) that passes")
    assert _is_gap(flop, corner, hit)
    others = [Finding(kind, f"{corner} {flop} pin CK", 0.7, hit.expected),
              Finding("min_pulse_width_high", hit.where, 0.7, hit.expected),
              Finding(kind, hit.where, 0.7, "a value - margin edge (696.3 ps) that fails"),
              Finding("recovery_rising", hit.where, 0.7, hit.expected)]
    assert not any(_is_gap(flop, corner, f) for f in others)
    assert not _is_gap(flop, "tt_025C_3v30", hit) and not _is_gap("EDFF010", corner, hit)
    assert _gating(flop, corner, [hit, *others]) == others


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("flop", FLOPS)
def test_intact_passes(sources, flop, corner):
    """Every entry of the flop's cell group agrees with the bench, by the corner's walk (the
    twin of every damaged copy below); a GAPS entry's one finding is test_gap_entry's."""
    src = sources(flop)
    f = _gating(flop, corner, _intact(src, corner))
    print(f"{flop} {corner}: {'full' if _full(src, corner) else 'spot'} walk")
    for x in f:
        print(x)
    assert f == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("flop", FLOPS)
def test_resim_ckq(sources, flop, corner):
    """CK->Q at the figure point and the far corner of the table, rise and fall, delay and
    transition, within resim_rel / resim_abs; the output edge from the waveform."""
    src, fl = sources(flop), SR.FLOPS[flop]
    t = libcheck.tol()
    text = src["texts"][corner]
    lib = libread.parse(text)
    timing = [g for g in libread.cell(lib, flop).one("pin", fl.output).all("timing")
              if g.get("related_pin") == fl.clock][0]
    bad = []
    for pt in seqcheck.arc_points(flop):
        for s in (0, 1):
            r = src["bench"].get(corner, SR.switching(fl, s, pt[0], pt[1],
                                                      settle=seqcheck.energy_settle(pt[1])).run(fl))
            e = r.edge
            assert e in ("rise", "fall"), (pt, s, r)
            for kind, val in ((f"cell_{e}", r.delay), (f"{e}_transition", getattr(r, e))):
                lib_v = libread.table(timing.one(kind), lib).at(*pt)
                print(f"{flop} {corner} CK slew {pt[0]} ns, {pt[1]} pF, Q {e}: {kind} bench "
                      f"{val * 1e3:.2f} ps, Liberty {lib_v * 1e3:.2f} ps "
                      f"({(lib_v / val - 1) * 100:+.2f} %)")
                if not indep.within(val, lib_v, t["rel"], t["abs"]):
                    bad.append((pt, kind, val, lib_v))
    assert bad == []


def _clear_figures(src, corner, pin, pt) -> dict:
    """The bench's clear arc at a table point, the worst over the clear states (the largest):
    delay, transition (ns), energy (pJ)."""
    fl = SR.FLOPS[src["cell"]]
    rs = [src["bench"].get(corner, SR.clear_run(fl, pin, st, pt[0], pt[1]))
          for st in SR.clear_states(fl)]
    assert all(r.edge == "fall" for r in rs), [r.edge for r in rs]
    vdd = indep.corner(corner).vdd
    return {"cell_fall": max(r.delay for r in rs), "fall_transition": max(r.fall for r in rs),
            "fall_power": max(seqcheck.arc_energy(r, pt[1], vdd) for r in rs),
            "spread": (min(r.delay for r in rs), max(r.delay for r in rs))}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("flop,pin", CLEAR_ARCS)
def test_resim_clear(sources, flop, pin, corner):
    """The clear arc (RN->Q fall) at the figure point and the far corner of the table, delay
    and transition within resim_rel / resim_abs of the bench's worst clear state."""
    src, fl = sources(flop), SR.FLOPS[flop]
    t = libcheck.tol()
    lib = libread.parse(src["texts"][corner])
    timing = [g for g in libread.cell(lib, flop).one("pin", fl.output).all("timing")
              if g.get("related_pin") == pin][0]
    bad = []
    for pt in seqcheck.arc_points(flop):
        b = _clear_figures(src, corner, pin, pt)
        for kind in ("cell_fall", "fall_transition"):
            lib_v = libread.table(timing.one(kind), lib).at(*pt)
            print(f"{flop} {corner} {pin} slew {pt[0]} ns, {pt[1]} pF: {kind} bench "
                  f"{b[kind] * 1e3:.2f} ps (delay over the clear states "
                  f"{b['spread'][0] * 1e3:.1f}-{b['spread'][1] * 1e3:.1f} ps), Liberty "
                  f"{lib_v * 1e3:.2f} ps ({(lib_v / b[kind] - 1) * 100:+.2f} %)")
            if not indep.within(b[kind], lib_v, t["rel"], t["abs"]):
                bad.append((pt, kind, b[kind], lib_v))
    assert bad == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("flop,pin,ttype,kind", CHECKS)
def test_constraint_sense(sources, flop, pin, ttype, kind, corner):
    """At the points of each constraint table the corner's walk checks (a full walk: the two
    anti-diagonal corners; a spot walk: the entry nearest the figure slew): an edge at the
    entry + M passes the criterion in every state where the edge decides the capture; at the
    entry - M (and, in a full walk, at half of it where the entry > 2 M) it fails in at least
    one.  Prints how each run was judged (the states after the first that fails were not run:
    the verdict needs none of them)."""
    src, fl = sources(flop), SR.FLOPS[flop]
    full = _full(src, corner)
    text = src["texts"][corner]
    check = seqcheck.CHECK_TYPES[ttype]
    edge = kind.split("_")[0]
    vals = MU.constraint_values(text, flop, pin, ttype, kind)
    cs = [float(x) for x in spec.load()["char"]["constraint_slews"]]
    pts = seqcheck.constraint_points(len(cs), len(cs)) if full else seqcheck.spot_points(cs)
    for a, b in pts:
        v = vals[a][b]
        for label, x, must in seqcheck._offsets(v, full):
            got = []
            for s, o in SR.constraint_cases(fl, pin, check, edge):
                cap = SR.constraint_capture(fl, pin, check, edge, s, o, x, cs[a], cs[b])
                runs = [(corner, cap.run(fl)), (corner, SR.reference(fl, cap).run(fl))]
                if not all(k in src["bench"].results for k in runs):
                    break
                got.append(SR.judge(fl, cap, *(src["bench"].results[k] for k in runs)))
            print(f"{flop} {corner} {pin} {ttype} {kind} ({cs[a]}, {cs[b]}) ns = "
                  f"{v * 1e3:.1f} ps, {label} {x * 1e3:.1f} ps: "
                  + "; ".join(("pass " if ok else "FAIL ") + y for ok, y in got))
    found = [f for f in _intact(src, corner) if f.kind.startswith(kind)
             and f"pin {pin} {ttype}" in f.where]
    assert found == [], [str(f) for f in found]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("flop", FLOPS)
def test_min_pulse_width(sources, flop, corner):
    """A clock pulse of the file's min_pulse_width + M captures (both Q edges), one of half of
    it, and one of the width - M, does not; a clear pulse of RN's min_pulse_width_low + M clears
    a stored 1 from every clear state, one of the width - M (and half) does not from one."""
    src, fl = sources(flop), SR.FLOPS[flop]
    found = [f for f in _gating(flop, corner, _intact(src, corner))
             if f.kind.startswith("min_pulse_width")]
    for p, k in fl.pulses:
        n = f"min_pulse_width_{k}"
        print(f"{flop} {corner} {p} {n} {MU.pin_attr(src['texts'][corner], flop, p, n) * 1e3:.1f}"
              " ps")
    assert found == [], [str(f) for f in found]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("flop", FLOPS)
def test_next_state(sources, flop, corner):
    """Every data level (and level of the clear's pin) and stored bit: the file's ff group
    (clocked_on, next_state, clear) and Q's function against the bench's statement of the flop;
    and the bench's flop after a clock rise and a fall is what they say (a full walk: at every
    level; a spot walk: where the data load each bit)."""
    found = [f for f in _intact(sources(flop), corner)
             if f.kind in ("ff", "next_state", "clocked_on", "clear", "function")]
    assert found == [], [str(f) for f in found]


# ------------------------------------------------------------------ damaged copies

def _caught(src, corner, bad, kinds, where=""):
    assert bad != src["texts"][corner], "the damage changed nothing"
    # a decided walk: every finding from simulated runs, none asked for here (a damaged copy
    # that moves a sense entry was planned by seqcheck.probe)
    found = _new(src, corner, bad, decided=True)
    hits = [f for f in found if f.kind in kinds and where in f.where]
    print(f"{src['cell']} {corner} ({'full' if _full(src, corner) else 'spot'} walk): caught as "
          f"{sorted({(f.kind, f.where) for f in found})}")
    assert hits, [str(f) for f in found]


# The damaged copies that move constraints (and their twins below) stand at the full corner:
# each new value costs simulations, and the rule they meet is the one the full corner's intact
# file passes (test_constraint_sense).

@pytest.mark.parametrize("flop,pin,ttype,kind", CHECKS)
def test_constraint_table_halved(sources, flop, pin, ttype, kind):
    """Each constraint table halved (recovery and removal too) is caught at its own table, at
    the full corner (FULL_CORNER)."""
    src = sources(flop)
    corner = src["full"]
    _caught(src, corner, _halved(src["texts"][corner], flop, pin, ttype, kind), {kind},
            f"pin {pin} {ttype}")


@pytest.mark.parametrize("flop,pin", SETUPHOLD)
def test_setup_hold_swapped(sources, flop, pin):
    src = sources(flop)
    corner = src["full"]
    bad = MU.swap_setup_hold(src["texts"][corner], flop, pin)
    _caught(src, corner, bad, set(seqcheck.CONSTRAINT_TABLES), f"pin {pin}")


@pytest.mark.parametrize("flop,pin", RECREM)
def test_recovery_removal_swapped(sources, flop, pin):
    src = sources(flop)
    corner = src["full"]
    bad = MU.swap_recovery_removal(src["texts"][corner], flop, pin)
    _caught(src, corner, bad, set(seqcheck.CONSTRAINT_TABLES), f"pin {pin}")


@pytest.mark.parametrize("ttype", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("flop,pin", SETUPHOLD)
def test_constraint_rise_fall_swapped(sources, flop, pin, ttype):
    src = sources(flop)
    corner = src["full"]
    bad = MU.swap_constraint_edges(src["texts"][corner], flop, pin, ttype)
    _caught(src, corner, bad, set(seqcheck.CONSTRAINT_TABLES), f"pin {pin} {ttype}")


@pytest.mark.parametrize("flop", FLOPS)
def test_decided_walk_needs_the_runs(sources, flop):
    """The decided walks the damaged copies are judged by give no verdict they lack the runs
    for: the first halved table, walked on the intact file's runs alone (its probe's hidden),
    adds no finding; on every run, it is caught at its table."""
    import types
    src = sources(flop)
    corner = src["full"]
    k = _checks(flop)[0]
    bad = _halved(src["texts"][corner], flop, *k)
    mine = {(c, r) for c, rs in seqcheck.plan(src["texts"][corner], corner, [flop], None,
                                              "all", True)[0].items() for r in rs}
    bench = src["bench"]
    hidden = types.SimpleNamespace(results={x: v for x, v in bench.results.items() if x in mine},
                                   leaks=bench.leaks)
    assert len(hidden.results) < len(bench.results)
    before = {(f.kind, f.where) for f in _intact(src, corner)}
    blind = [f for f in seqcheck._walk(bad, corner, seqcheck._Recorder(hidden, "decided"),
                                       src["areas"], src["ports"], [flop], True)
             if (f.kind, f.where) not in before]
    seen = [f for f in _new(src, corner, bad, decided=True) if f.kind == k[2]
            and f"pin {k[0]} {k[1]}" in f.where]
    print(f"{flop} {corner} {k}: without its probe's runs {[str(f) for f in blind]}; with "
          f"them {[str(f) for f in seen]}")
    assert blind == [] and seen


@pytest.mark.parametrize("flop", FLOPS)
def test_spot_constraints_from_full_corner(sources, flop):
    """At each spot corner, the file with the full corner's constraint tables (a corner's
    tables written from another) is caught by the spot walk's one entry a table."""
    src = sources(flop)
    for corner in CORNERS:
        if corner != src["full"]:
            _caught(src, corner, _from_full(src, corner), set(seqcheck.CONSTRAINT_TABLES))


@pytest.mark.parametrize("flop", FLOPS)
def test_clock_capacitance_min_for_max(sources, flop):
    """At the corner where the clock's rise and fall capacitances differ most."""
    src, fl = sources(flop), SR.FLOPS[flop]

    def gap(c):
        r, f = (MU.pin_attr(src["texts"][c], flop, fl.clock, n)
                for n in ("rise_capacitance", "fall_capacitance"))
        return abs(r - f) / max(r, f)
    corner = _largest({c: gap(c) for c in CORNERS})
    bad = MU.capacitance_min_for_max(src["texts"][corner], flop, fl.clock)
    _caught(src, corner, bad, {"capacitance"}, f"pin {fl.clock}")


@pytest.mark.parametrize("flop,fn", [(c, f) for c in FLOPS for f in WRONG_NEXT[c]])
def test_wrong_next_state(sources, flop, fn):
    src = sources(flop)
    corner = _spot(src)
    _caught(src, corner, MU.set_next_state(src["texts"][corner], flop, fn), {"next_state"})


@pytest.mark.parametrize("flop", FLOPS)
def test_wrong_clocked_on(sources, flop):
    """The falling edge named where the rising one captures."""
    src, fl = sources(flop), SR.FLOPS[flop]
    corner = _spot(src)
    bad = MU.set_clocked_on(src["texts"][corner], flop, f"!{fl.clock}")
    _caught(src, corner, bad, {"clocked_on", "next_state"})


def _arc_table(text, cell, related, kind, pt) -> float:
    lib = libread.parse(text)
    fl = SR.FLOPS[cell]
    t = [g for g in libread.cell(lib, cell).one("pin", fl.output).all("timing")
         if g.get("related_pin") == related][0]
    return libread.table(t.one(kind), lib).at(*pt)


@pytest.mark.parametrize("flop", FLOPS)
def test_ckq_rise_fall_swapped(sources, flop):
    """At the corner where CK->Q's rise and fall differ most (delay or transition, at the arc's
    two points)."""
    src, fl = sources(flop), SR.FLOPS[flop]

    def gap(c):
        out = []
        for pt in seqcheck.arc_points(flop):
            for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
                r, f = (_arc_table(src["texts"][c], flop, fl.clock, k, pt) for k in (a, b))
                out.append(abs(r - f) / max(r, f))
        return max(out)
    corner = _largest({c: gap(c) for c in CORNERS})
    _caught(src, corner, MU.swap_edges(src["texts"][corner], flop), set(seqcheck.ARC_TABLES))


@pytest.mark.parametrize("flop,pin", CLEAR_ARCS)
def test_clear_delay_halved(sources, flop, pin):
    """The clear arc's cell_fall table halved is caught at that arc."""
    src = sources(flop)
    corner = _spot(src)
    bad = MU.scale_table(src["texts"][corner], flop, "cell_fall", 0.5, related=pin)
    _caught(src, corner, bad, {"cell_fall"}, f"timing {pin}")


@pytest.mark.parametrize("flop", CLEARING)
def test_clear_sense_inverted(sources, flop):
    """clear : "RN" where RN=0 clears: caught by the clear's own check."""
    src = sources(flop)
    corner = _spot(src)
    _caught(src, corner, MU.set_clear(src["texts"][corner], flop, WRONG_CLEAR[flop]), {"clear"})


@pytest.mark.parametrize("flop", CLEARING)
def test_clear_written_another_way(sources, flop):
    """The twin of the clear's check: the same clear written otherwise passes."""
    src = sources(flop)
    corner = _spot(src)
    found = _new(src, corner, MU.set_clear(src["texts"][corner], flop, SAME_CLEAR[flop]))
    assert found == [], [str(f) for f in found]


# ------------------------------------------------------------------ twins of each gate
# Every gate's twins stand at the full corner (a leakage floor that governs at another corner
# has its twins there too: test_leakage_twins).

@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("flop,pin,ttype,kind", TWIN_CHECKS)
def test_constraint_gate_twins(sources, flop, pin, ttype, kind, side):
    """One checked entry of each kind of table (setup/hold, recovery/removal) moved by 2 M
    (past: the far side's check flips) is caught; moved by M / 3 (inside) it passes."""
    src = sources(flop)
    corner = src["full"]
    cs = [float(x) for x in spec.load()["char"]["constraint_slews"]]
    a, b = _twin_point()
    for delta, caught in ((side * PAST, True), (side * INSIDE, False)):
        bad = _one_entry(src["texts"][corner], flop, pin, ttype, kind, delta)
        where = f"pin {pin} {ttype} ({cs[a]} ns, {cs[b]} ns)"
        # caught: a decided walk (on the intact file's runs); passes: a whole walk
        hits = [f for f in _new(src, corner, bad, decided=caught)
                if f.kind == kind and where in f.where]
        print(f"{flop} {corner} {pin} {ttype} {kind} {where} moved {delta * 1e3:+.1f} ps: "
              f"{[str(h) for h in hits] or 'passes'}")
        assert bool(hits) is caught


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("flop,pin,n", PULSE_TWINS)
def test_min_pulse_width_twins(sources, flop, pin, n, side):
    src = sources(flop)
    corner = src["full"]
    text = src["texts"][corner]
    v = MU.pin_attr(text, flop, pin, n)
    for delta, caught in ((side * PAST, True), (side * INSIDE, False)):
        hits = [f for f in _new(src, corner, _mpw_moved(text, flop, pin, n, delta), caught)
                if f.kind == n and f"pin {pin}" in f.where]
        print(f"{flop} {corner} {pin} {n} {v * 1e3:.1f} ps moved {delta * 1e3:+.1f} ps: "
              f"{[str(h) for h in hits] or 'passes'}")
        assert bool(hits) is caught


def _bench_arc(src, corner, pt, edge):
    fl = SR.FLOPS[src["cell"]]
    for s in (0, 1):
        r = src["bench"].get(corner, SR.switching(fl, s, pt[0], pt[1],
                                                  settle=seqcheck.energy_settle(pt[1])).run(fl))
        if r.edge == edge:
            return r
    raise AssertionError(f"no Q {edge} at {pt}")


def _entry_twins(src, corner, kind, m, limit, pt, related, where):
    """An arc entry at `pt` set 10 % past `limit` from the bench's figure `m` (either side) is
    caught, 10 % inside it passes."""
    cell = src["cell"]
    i, j = libcheck.slews().index(pt[0]), libcheck.loads(cell).index(pt[1])
    text = src["texts"][corner]
    for side in (+1, -1):
        for frac, caught in ((1.1, True), (0.9, False)):
            value = m + side * frac * limit
            bad = MU.set_entry(text, cell, kind, i, j, value, related)
            hits = [f for f in _new(src, corner, bad) if f.kind == kind
                    and f"({pt[0]} ns, {pt[1]} pF)" in f.where and where in f.where]
            assert bool(hits) is caught, (kind, m, value, [str(h) for h in hits])


@pytest.mark.parametrize("kind", list(seqcheck.ARC_TABLES) + ["rise_power", "fall_power"])
@pytest.mark.parametrize("flop", FIRST)
def test_arc_gate_twins(sources, flop, kind):
    """A CK->Q entry at the figure point set 10 % past its limit from the bench's figure
    (resim_rel / resim_abs; energy_abs for power) is caught, 10 % inside it passes (both
    sides)."""
    src, fl = sources(flop), SR.FLOPS[flop]
    corner = src["full"]
    t = libcheck.tol()
    pt = seqcheck.arc_points(flop)[0]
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
    print(f"{flop} {corner} {kind}: bench {m * 1e3:.3f}, limit {limit * 1e3:.3f} "
          f"({'floor' if limit > t['rel'] * abs(m) else 'resim_rel'})")
    _entry_twins(src, corner, kind, m, limit, pt, fl.clock, f"{fl.clock} (")


@pytest.mark.parametrize("kind", ["cell_fall", "fall_transition", "fall_power"])
@pytest.mark.parametrize("flop,pin", CLEAR_ARCS)
def test_clear_arc_gate_twins(sources, flop, pin, kind):
    """A clear-arc entry (RN->Q) at the figure point set 10 % past its limit from the bench's
    worst clear state is caught, 10 % inside it passes (both sides)."""
    src = sources(flop)
    corner = src["full"]
    t = libcheck.tol()
    pt = seqcheck.arc_points(flop)[0]
    m = _clear_figures(src, corner, pin, pt)[kind]
    limit = max(t["rel"] * abs(m), t["energy_abs"] if kind == "fall_power" else t["abs"])
    _entry_twins(src, corner, kind, m, limit, pt, pin, f"{pin} (")


@pytest.mark.parametrize("name", ["rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("flop,pin", INPUT_TWINS)
def test_capacitance_twins(sources, flop, pin, name):
    """An input's rise_ / fall_capacitance set 10 % past resim_rel from the bench's figure is
    caught, 10 % inside it passes (both sides)."""
    src, fl = sources(flop), SR.FLOPS[flop]
    corner = src["full"]
    t = libcheck.tol()
    runs = [src["bench"].get(corner, r) for _, _, r in seqcheck.pin_runs(fl, pin)]
    m = seqcheck.input_caps(fl, pin, runs, indep.corner(corner).vdd)[name.split("_")[0]]
    text = src["texts"][corner]
    for side in (+1, -1):
        for frac, caught in ((1.1, True), (0.9, False)):
            value = m * (1 + side * frac * t["rel"])
            bad = MU.set_pin_attr(text, flop, pin, name, value)
            hits = [f for f in _new(src, corner, bad)
                    if f.kind == name and f"pin {pin}" in f.where]
            print(f"{flop} {corner} {pin} {name}: bench {m * 1e3:.4f} fF, set "
                  f"{value * 1e3:.4f} fF: {'caught' if hits else 'passes'}")
            assert bool(hits) is caught, (pin, name, m, value, [str(h) for h in hits])


def _own_energy(text, cell, pin, slews) -> float:
    """The largest size (pJ) of an input's own energy entries at `slews`."""
    lib = libread.parse(text)
    p = [g for g in libread.cell(lib, cell).all("pin") if g.args[0] == pin][0]
    idx = [libcheck.slews().index(s) for s in slews]
    return max(abs(libread.table(g.one(k), lib).values[0][i]) for g in p.all("internal_power")
               for k in ("rise_power", "fall_power") for i in idx)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("flop,pin", INPUTS)
def test_pin_power_scaled(sources, flop, pin, factor):
    """An input's own internal power scaled x2 or x0.5 is caught, at the corner where its
    largest re-simulated entry is largest (the floor seq_energy_abs weighs least)."""
    src = sources(flop)
    corner = _largest({c: _own_energy(src["texts"][c], flop, pin,
                                      seqcheck.toggle_slews(_full(src, c))) for c in CORNERS})
    bad = MU.map_pin_power(src["texts"][corner], flop, pin, "rise_power",
                           lambda i, j, v: v * factor)
    bad = MU.map_pin_power(bad, flop, pin, "fall_power", lambda i, j, v: v * factor)
    _caught(src, corner, bad, {"rise_power", "fall_power"}, f"pin {pin}")


def _bench_pin_energies(src, corner, pin, kind) -> dict[int, float]:
    """The bench's figure for each re-simulated entry (seqcheck.toggle_slews: index -> pJ) of
    the pin's first internal_power table `kind`, as the check reports it when each entry is far
    off (the walker's own selection of states)."""
    cell = src["cell"]
    text = src["texts"][corner]
    idx = [libcheck.slews().index(s) for s in seqcheck.toggle_slews(_full(src, corner))]
    bad = text
    for i in range(len(libcheck.slews())):
        bad = MU.set_pin_power_entry(bad, cell, pin, 0, kind, i, 1.0)       # 1 pJ: far off
    found = [f for f in _new(src, corner, bad) if f.kind == kind and f"pin {pin} (" in f.where]
    got = {}
    for f in found:
        s = float(f.where.split("(")[-1].split(" ns")[0])
        got.setdefault(libcheck.slews().index(s), f.expected)
    assert sorted(got) == idx, found
    return got


@pytest.mark.parametrize("kind", ["rise_power", "fall_power"])
@pytest.mark.parametrize("flop,pin", INPUT_TWINS)
def test_pin_power_twins(sources, flop, pin, kind):
    """An input's own energy entry set 10 % past its limit from the bench's figure is caught,
    10 % inside it passes (both sides): at the figure slew (resim_rel governs, or the floor
    where the entry is that small) and at the re-simulated entry nearest zero (the
    seq_energy_abs floor governs where it is that small)."""
    src = sources(flop)
    corner = src["full"]
    t = libcheck.tol()
    floor = float(spec.load()["tolerances"]["seq_energy_abs"])
    bench = _bench_pin_energies(src, corner, pin, kind)
    text = src["texts"][corner]
    fig = libcheck.slews().index(SR.figure()[0])
    small = min(bench, key=lambda i: abs(bench[i]))
    for i in sorted({fig, small}):
        limit = max(t["rel"] * abs(bench[i]), floor)
        for side in (+1, -1):
            for frac, caught in ((1.1, True), (0.9, False)):
                value = bench[i] + side * frac * limit
                bad = MU.set_pin_power_entry(text, flop, pin, 0, kind, i, value)
                s = libcheck.slews()[i]
                hits = [f for f in _new(src, corner, bad) if f.kind == kind
                        and f"pin {pin} ({s} ns)" in f.where]
                print(f"{flop} {corner} {pin} {kind} ({s} ns): bench {bench[i] * 1e3:.3f} fJ, "
                      f"set {value * 1e3:.3f} fJ: {'caught' if hits else 'passes'}")
                assert bool(hits) is caught, (pin, kind, s, bench[i], value)


def _leak_values(text, cell) -> list[float]:
    return [float(g.get("value")) for g in libread.cell(libread.parse(text), cell)
            .all("leakage_power")]


def _leak_corner(src) -> str:
    """Where a leakage entry scaled moves furthest past its floor: the largest entries."""
    return _largest({c: max(_leak_values(src["texts"][c], src["cell"])) for c in CORNERS})


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("flop", FLOPS)
def test_leakage_scaled(sources, flop, factor):
    """The first state's leakage (every input low: a state of each walk's sample,
    SR.leak_kinds) scaled x2 or x0.5 is caught."""
    src, fl = sources(flop), SR.FLOPS[flop]
    corner = _leak_corner(src)
    first = libread.cell(libread.parse(src["texts"][corner]), flop).all("leakage_power")[0]
    low = {p: 0 for p in fl.inputs}
    assert SR.State(tuple(low.items()), 0) in SR.leak_kinds(fl)
    assert libcheck.eval_function(first.get("when"), {**low, fl.output: 0, fl.state: 0,
                                                      fl.state + "N": 1}) == 1, first.get("when")
    bad = MU.map_leakage(src["texts"][corner], flop, lambda k, v: v * factor if k == 0 else v)
    _caught(src, corner, bad, {"leakage_power"})


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("flop", FLOPS)
def test_cell_leakage_scaled(sources, flop, factor):
    """cell_leakage_power scaled x2 or x0.5 is caught (held to the mean of the file's own
    entries)."""
    src = sources(flop)
    corner = _leak_corner(src)
    text = src["texts"][corner]
    v = float(libread.cell(libread.parse(text), flop).get("cell_leakage_power"))
    bad = MU.set_cell_attr(text, flop, "cell_leakage_power", v * factor)
    _caught(src, corner, bad, {"cell_leakage_power"})


@pytest.mark.parametrize("flop", FLOPS)
def test_leakage_extremes_scaled(sources, flop):
    """The file's largest leakage entry doubled, and its smallest halved, are each caught: a
    walk simulates the states of the file's largest and smallest entries (seqcheck._leakage),
    so an entry made too large or too small by a factor 2 is caught there."""
    src = sources(flop)
    corner = _leak_corner(src)
    vals = _leak_values(src["texts"][corner], flop)
    for pick, factor in ((max, 2.0), (min, 0.5)):
        k = vals.index(pick(vals))
        bad = MU.map_leakage(src["texts"][corner], flop, lambda i, v: v * factor if i == k else v)
        _caught(src, corner, bad, {"leakage_power"})


def _leak_twins(src, corner):
    """The first leakage state's value set 10 % past its limit from the bench's figure is
    caught, 10 % inside it passes, both sides (the bench's figure read from the check of a
    far-off copy); returns which limit governed."""
    flop = src["cell"]
    t = libcheck.tol()
    text = src["texts"][corner]
    far = MU.map_leakage(text, flop, lambda k, v: v * 100 if k == 0 else v)
    hit = [f for f in _new(src, corner, far) if f.kind == "leakage_power"]
    assert len(hit) == 1, [str(f) for f in hit]
    bench = hit[0].expected                                   # W
    punit = libcheck.unit(libread.parse(text).get("leakage_power_unit"), "W")
    limit = max(t["rel"] * abs(bench), t["leakage_abs"])
    branch = "floor" if limit == t["leakage_abs"] else "resim_rel"
    print(f"{flop} {corner}: limit {limit:.3g} W ({branch})")
    for side in (+1, -1):
        for frac, caught in ((1.1, True), (0.9, False)):
            value = (bench + side * frac * limit) / punit
            found = [f for f in _new(src, corner, MU.map_leakage(text, flop, lambda k, v: value
                                                                 if k == 0 else v))
                     if f.kind == "leakage_power"]
            print(f"{flop} {corner} {hit[0].where}: bench {bench:.4g} W, set "
                  f"{value * punit:.4g} W: {'caught' if found else 'passes'}")
            assert bool(found) is caught
    return branch


@pytest.mark.parametrize("flop", FIRST)
def test_leakage_twins(sources, flop):
    """The leakage gate's twins (_leak_twins) at the full corner, and at each corner where the
    other limit governs (the floor tolerances.leakage_abs or resim_rel): each branch of the
    limit has its twins."""
    src = sources(flop)
    t = libcheck.tol()
    branches = {_leak_twins(src, src["full"])}
    for c in CORNERS:
        if c == src["full"]:
            continue
        far = MU.map_leakage(src["texts"][c], flop, lambda k, v: v * 100 if k == 0 else v)
        bench = [f for f in _new(src, c, far) if f.kind == "leakage_power"][0].expected
        branch = "floor" if t["leakage_abs"] >= t["rel"] * abs(bench) else "resim_rel"
        if branch not in branches:
            branches.add(_leak_twins(src, c))
    print(f"{flop}: the leakage limit's branches with twins: {sorted(branches)}")


@pytest.mark.parametrize("flop", FLOPS)
def test_next_state_written_another_way(sources, flop):
    """The same function written otherwise (terms swapped, through the complement) passes."""
    src = sources(flop)
    corner = _spot(src)
    text = src["texts"][corner]
    for fn in SAME_NEXT[flop]:
        found = [f for f in _new(src, corner, MU.set_next_state(text, flop, fn))]
        assert found == [], (fn, [str(f) for f in found])

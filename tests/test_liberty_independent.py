"""R8.5 (one arc re-simulates within 5 % or 2 ps) and R8.9 (every Liberty entry type against
an independent simulation, tight enough to catch a factor of 2, a swapped edge or sense, and
min for max).

The bench (tests/bench/indep.py) shares no code with the characterizer: its own decks, run
by `ngspice -b`, its own `meas` lines, its own Liberty reader.  It simulates each logic cell's
Magic extraction with R and C (the netlist the views come from) at every table point of every
spec corner (the cell's own load axis: the spec's loads times the drive its name states), each
point and input edge as its own transient, the cell with its own supply:
- delay and transition per output edge, and the output edge that follows each input edge
  (the timing sense);
- input capacitance per input edge by the charge the input source delivers;
- internal energy per output edge from the charge drawn from VPWR;
- leakage per input state from the DC operating point;
- the output transition at the largest slew and the claimed max_capacitance, and 2 % past it
  (libcheck.MAXCAP_STEP), at every corner.
tests/bench/libcheck.py then holds every attribute and group of the committed Liberty files
against it (conditions against spec.yaml, area against the built GDS, function and clock-cell
marking against the bench's own list of cells); an entry it has no rule for is itself a
finding.  Each mutation below is a damaged copy that must be caught, on every cell the bench
knows.
"""
from __future__ import annotations

import functools

import pytest
from bench import indep, libcheck, libread, session
from bench import mutate as MU

from kisym import spec

CELLS = list(libcheck.CELLS)
CORNERS = list(spec.corners())
# The max_capacitance gate's twins stand on one cell: the largest drive, whose limit lies in the
# widest segment of its load axis (the characterizer reads it off a linear interpolation there).
MAXCAP_TWIN = max(CELLS, key=libcheck.drive)
# The twins' fixed moves of max_capacitance, as fractions of it: past the transition limit
# (+1 %: about 20 ps of transition at ss, more than the committed figure's distance to it),
# inside both limits (-1 %), past the "largest load" limit (-4 %: then 2 % more load still
# keeps the transition inside).
MAXCAP_MOVES = {"past_over": 1.01, "inside": 0.99, "past_not_largest": 0.96}


def _fig_point(cell):
    """The table point the spec's figure point stands for on `cell`'s own axis: the figure
    slew and the axis load nearest the figure load."""
    s, ld = libcheck.figure()
    return s, min(libcheck.loads(cell), key=lambda x: abs(x - ld))


def _other(cell):
    """The second point re-simulated for R8.5: one step in from the table's far corner."""
    return libcheck.slews()[-2], libcheck.loads(cell)[-2]


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("liberty_indep")


@pytest.fixture(scope="module")
def meas(gds_dir, root):
    """cell -> corner -> the bench's measurement (shared with test_function in one session)."""
    return session.measured_cells(gds_dir, [(c, libcheck.CELLS[c]["inputs"][0],
                                             libcheck.CELLS[c]["outputs"][0]) for c in CELLS], root)


def _max_caps(text: str) -> dict[str, float]:
    """cell -> its output's max_capacitance (pF) as the bench's own reader finds it."""
    lib = libread.parse(text)
    cu = libcheck.cap_unit(lib) / 1e-12
    out = {}
    for c in CELLS:
        y = [p for p in libread.cell(lib, c).all("pin") if p.get("direction") == "output"][0]
        out[c] = y.num("max_capacitance") * cu
    return out


@pytest.fixture(scope="module")
def limits(gds_dir, root):
    """The bench at the limit points of each cell's committed max_capacitance (both corners'
    files), and of MAXCAP_TWIN's moved by MAXCAP_MOVES: one deck per corner."""
    caps: dict[str, set] = {c: set() for c in CELLS}
    for corner in CORNERS:
        for c, v in _max_caps(_text(corner)).items():
            caps[c].add(v)
            if c == MAXCAP_TWIN:
                # as the damaged copy prints it, so the bench simulates the load it reads
                caps[c] |= {float(MU.fmt(v * f)) for f in MAXCAP_MOVES.values()}
    return session.limits(gds_dir, {c: sorted(v) for c, v in caps.items()}, root)


@pytest.fixture(scope="module")
def ctx(gds_dir, root, meas, limits):
    areas, ports = {}, {}
    for gds in sorted(gds_dir.glob("*.gds")):        # every cell the generator built
        c = gds.stem
        areas[c] = libcheck.gds_area(gds, c)
        ports[c] = session.extracted(gds_dir, c, root).ports
    return {"areas": areas, "ports": ports, "limits": limits}


def _text(corner: str) -> str:
    p = session.lib_path(corner)
    assert p.is_file(), f"{p} is missing"
    return p.read_text()


def _check(text, corner, meas, ctx):
    return libcheck.check(text, indep.corner(corner), {c: m[corner] for c, m in meas.items()},
                          ctx["areas"], ctx["ports"], ctx["limits"])


_INTACT: dict = {}


def _intact(corner, meas, ctx):
    """The committed file's own findings (none when it passes), computed once per corner."""
    if corner not in _INTACT:
        _INTACT[corner] = {(f.kind, f.where) for f in _check(_text(corner), corner, meas, ctx)}
    return _INTACT[corner]


@functools.lru_cache(maxsize=4)
def _parsed(text):
    """The bench's reading of a Liberty text, read-only: the entry lookups below read the same
    committed file thousands of times, and one reading of it takes tens of ms."""
    return libread.parse(text)


def _lib_entry(text, cell, kind, point):
    lib = _parsed(text)
    y = [p for p in libread.cell(lib, cell).all("pin") if p.get("direction") == "output"][0]
    holder = y.one("internal_power") if kind.endswith("power") else y.one("timing")
    return libread.table(holder.one(kind), lib).at(*point)


def _where(cell, point):
    return f"{cell} pin Y", f"({point[0]} ns, {point[1]} pF)"


def _hits(found, cell, kind, point):
    w, p = _where(cell, point)
    return [f for f in found if f.kind == kind and w in f.where and p in f.where]


# ------------------------------------------------------------------ R8.5: one arc

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("mcell", CELLS)
def test_resim_one_arc(meas, corner, mcell):
    """Rise and fall, delay and transition, at the figure point and one more table point."""
    t = libcheck.tol()
    text = _text(corner)
    bad = []
    for point in (_fig_point(mcell), _other(mcell)):
        for oe in ("rise", "fall"):
            e = meas[mcell][corner].by_output(*point, oe)
            for kind, val in ((f"cell_{oe}", e.delay), (f"{oe}_transition", e.transition)):
                lib_v = _lib_entry(text, mcell, kind, point)
                print(f"{mcell} {corner} {point[0]} ns {point[1]} pF {kind}: bench "
                      f"{val * 1e3:.2f} ps, Liberty {lib_v * 1e3:.2f} ps "
                      f"({(lib_v / val - 1) * 100:+.2f} %)")
                if not indep.within(val, lib_v, t["rel"], t["abs"]):
                    bad.append((point, kind, val, lib_v))
    assert bad == []


def _twin_points(m, cell):
    """The figure point, and the point whose delay is smallest (where the 2 ps floor may
    govern instead of the 5 %)."""
    table = [(s, ld) for s in libcheck.slews() for ld in libcheck.loads(cell)]
    small = min(((p, oe) for p in table for oe in ("rise", "fall")),
                key=lambda x: abs(m.by_output(*x[0], x[1]).delay))
    return [(_fig_point(cell), "rise"), (_fig_point(cell), "fall"), small]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("mcell", CELLS)
def test_resim_gate_twins(meas, ctx, corner, side, mcell):
    """A Liberty delay just past the re-simulation limit (5.5 % off where 5 % governs, 2.2 ps
    where 2 ps does) must be caught; one just inside (4.5 %, 1.8 ps) must pass."""
    t = libcheck.tol()
    text = _text(corner)
    slews, loads = libcheck.slews(), libcheck.loads(mcell)
    for point, oe in _twin_points(meas[mcell][corner], mcell):
        m = meas[mcell][corner].by_output(*point, oe).delay
        limit = max(t["rel"] * abs(m), t["abs"])
        i, j = slews.index(point[0]), loads.index(point[1])
        kind = f"cell_{oe}"
        for frac, caught in ((1.1, True), (0.9, False)):
            value = m + side * frac * limit
            bad = MU.set_entry(text, mcell, kind, i, j, value)
            hits = _hits(_check(bad, corner, meas, ctx), mcell, kind, point)
            assert bool(hits) is caught, (point, kind, m, value, hits)


@pytest.mark.parametrize("scale", [0.25, 4.0])
@pytest.mark.parametrize("frac,ok", [(1.1, False), (0.9, True), (-1.1, False), (-0.9, True)])
def test_resim_gate_function(scale, frac, ok):
    """The gate itself, on both of its limits: for a delay a quarter of resim_abs/resim_rel
    the absolute floor governs, for four times that the relative limit does; 10 % past the
    governing limit fails, 10 % inside passes, on each side."""
    t = libcheck.tol()
    m = scale * t["abs"] / t["rel"]
    limit = max(t["rel"] * m, t["abs"])
    assert (limit == t["abs"]) is (scale < 1)
    assert indep.within(m, m + frac * limit, t["rel"], t["abs"]) is ok


# ------------------------------------------------------------------ R8.9: every entry

@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_every_entry(meas, ctx, corner):
    for c in CELLS:
        m = meas[c][corner]
        fig = libcheck.figure()
        print(f"{c} {corner} bench at {fig[0]} ns / {fig[1]} pF: " + ", ".join(
            f"{oe} delay {m.by_output(*fig, oe).delay * 1e3:.2f} ps transition "
            f"{m.by_output(*fig, oe).transition * 1e3:.2f} ps energy "
            f"{m.by_output(*fig, oe).energy * 1e3:.3f} fJ" for oe in ("rise", "fall")))
        print(f"{c} {corner} input capacitance rise {m.points[fig]['rise'].cin * 1e3:.4f} fF, "
              f"fall {m.points[fig]['fall'].cin * 1e3:.4f} fF; leakage " +
              ", ".join(f"{k} {v * 1e9:.4g} nW" for k, v in m.leakage.items()))
        v = _max_caps(_text(corner))[c]
        at = [max(ctx["limits"][c][cn].by_output(*p, oe).transition for oe in ("rise", "fall"))
              for cn in CORNERS for p in libcheck.limit_points(v)]
        print(f"{c} max_capacitance {v} pF: worst transition at it / {libcheck.MAXCAP_STEP:.0%} "
              f"past it, per corner {CORNERS}: " + ", ".join(f"{x:.4f}" for x in at) + " ns")
    f = _check(_text(corner), corner, meas, ctx)
    for x in f:
        print(x)
    assert f == []


def _other_axis(cell):
    """Another drive's load axis (pF): the drive-1 one, or drive 2's for a drive-1 cell."""
    base = [float(x) for x in spec.load()["char"]["loads"]]
    return [2 * x for x in base] if libcheck.drive(cell) == 1 else base


def _axis(cell):
    """The cell's own load axis in the file's units (pF)."""
    return libcheck.loads(cell)


def _mutations():
    """(name, damage(text, cell, bench measurement of the cell at the corner) -> text, entry
    types to catch), each applied to every cell the bench knows."""
    out = []
    for kind in libcheck.TIMING_TABLES + libcheck.POWER_TABLES:
        out.append((f"{kind}_x2", lambda t, c, m, k=kind: MU.scale_table(t, c, k, 2.0), {kind}))
    out += [
        ("rise_fall_swapped", lambda t, c, m: MU.swap_edges(t, c),
         {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}),
        ("sense_flipped", lambda t, c, m: MU.flip_sense(t, c), {"timing_sense"}),
        ("capacitance_min_for_max", lambda t, c, m: MU.capacitance_min_for_max(t, c),
         {"capacitance"}),
        ("transition_min_for_max", lambda t, c, m: MU.transition_min_for_max(t, c),
         {"rise_transition"}),
        ("max_transition_min", lambda t, c, m: MU.max_transition_min(t, c),
         {"max_transition", "default_max_transition"}),
        ("cell_rise_halved_at_figure", lambda t, c, m: _halve_fig(t, c, "cell_rise"),
         {"cell_rise"}),
        ("cell_fall_halved_at_figure", lambda t, c, m: _halve_fig(t, c, "cell_fall"),
         {"cell_fall"}),
        ("internal_power_x2", lambda t, c, m: MU.scale_power(t, c, 2.0),
         {"rise_power", "fall_power"}),
        ("leakage_x2", lambda t, c, m: MU.scale_leakage(t, c, 2.0),
         {"leakage_power", "cell_leakage_power"}),
        # the clock-buffer marking taken off a clock buffer, or put on a cell that is none
        ("is_clock_cell_flipped", lambda t, c, m: MU.drop_attr(t, c, "is_clock_cell")
         if libcheck.CELLS[c]["clock"] else MU.add_entry(t, c, "is_clock_cell : true;"),
         {"is_clock_cell"}),
        # a table at another drive's load axis (a CLKBUF040 table on the 010 axis, say)
        ("index_2_other_drive", lambda t, c, m: MU.set_index(t, c, "cell_rise", "index_2",
                                                             _other_axis(c)),
         {"cell_rise index"}),
        # the template a cell's tables name moved to another drive's axis (a reader that
        # takes the template's axes), and moved to no drive's axis at all (3x)
        ("template_other_drive", lambda t, c, m: MU.set_template_index(
            t, MU.table_template(t, c, "cell_rise"), "index_2", _other_axis(c)),
         {"cell_rise template"}),
        ("template_off_axis", lambda t, c, m: MU.set_template_index(
            t, MU.table_template(t, c, "cell_rise"), "index_2", [3 * x for x in _axis(c)]),
         {"template index_2", "cell_rise template"}),
        ("function_inverted", lambda t, c, m: MU.set_function(t, c, f"!({_function(t, c)})"),
         {"function"}),
        ("max_capacitance_x2", lambda t, c, m: MU.scale_max_capacitance(t, c, 2.0),
         {"max_capacitance"}),
        # the walk itself: an entry type with no rule, and a built cell left out
        ("unknown_entry", lambda t, c, m: MU.add_entry(t, c, "drive_strength : 2;"), {"unchecked"}),
    ]
    # one small energy entry damaged alone: in each table the smallest in magnitude whose
    # damage the bench resolves (a table scaled as a whole is caught by its large entries)
    for kind in libcheck.POWER_TABLES:
        for name, factor in (("x2", 2.0), ("x0.5", 0.5), ("x-1", -1.0)):
            out.append((f"smallest_{kind}_{name}",
                        lambda t, c, m, k=kind, f=factor: _damage_smallest_energy(t, c, m, k, f),
                        {kind}))
    return out


def _leakage_entries(text, cell, m):
    """(when, Liberty W, bench W) of every leakage_power of the cell, and ('cell', ...) of its
    cell_leakage_power against the bench's mean."""
    lib = _parsed(text)
    c = libread.cell(lib, cell)
    pu = libcheck.unit(lib.get("leakage_power_unit", "1nW"), "W")
    out = [(g.get("when").replace(" ", ""), float(g.get("value")) * pu,
            m.leakage[g.get("when").replace(" ", "")]) for g in c.all("leakage_power")]
    out.append(("cell", float(c.get("cell_leakage_power")) * pu,
                sum(m.leakage.values()) / len(m.leakage)))
    return out


def _leakage_resolved(text, cell, m):
    """The entry types whose doubling the bench resolves: the change exceeds the check's limit
    (resim_rel, or the floor tolerances.leakage_abs where that is larger) by more than the
    intact entry's own distance from the bench.  A cell with no such entry at a corner
    (every figure under the floor) has nothing there to catch; the library has none."""
    t = libcheck.tol()
    kinds = set()
    for when, v, bench in _leakage_entries(text, cell, m):
        if abs(v) > max(t["rel"] * abs(bench), t["leakage_abs"]) + abs(v - bench):
            kinds.add("cell_leakage_power" if when == "cell" else "leakage_power")
    assert kinds, f"{cell}: every leakage figure is under the floor {t['leakage_abs']:g} W"
    return kinds


def _function(text, cell):
    lib = libread.parse(text)
    return [p for p in libread.cell(lib, cell).all("pin")
            if p.get("direction") == "output"][0].get("function")


def _energy_entries(text, cell, m):
    """(kind, i, j, Liberty entry pJ, bench pJ) of every rise_power / fall_power entry."""
    out = []
    for kind in libcheck.POWER_TABLES:
        for i, s in enumerate(libcheck.slews()):
            for j, ld in enumerate(libcheck.loads(cell)):
                out.append((kind, i, j, _lib_entry(text, cell, kind, (s, ld)),
                            m.by_output(s, ld, kind.split("_")[0]).energy))
    return out


def _resolved(v, bench, damaged):
    """A damaged entry the bench can tell from the intact one: the change exceeds the check's
    limit by more than the intact entry's own distance from the bench."""
    t = libcheck.tol()
    return abs(damaged - v) > max(t["rel"] * abs(bench), t["energy_abs"]) + abs(v - bench)


def _damage_smallest_energy(text, cell, m, kind, factor):
    _, i, j, v, _ = min((e for e in _energy_entries(text, cell, m)
                         if e[0] == kind and _resolved(e[3], e[4], e[3] * factor)),
                        key=lambda e: abs(e[3]))
    print(f"  {kind}[{i}][{j}] = {v * 1e3:.4f} fJ scaled x{factor:g}")
    return MU.set_entry(text, cell, kind, i, j, v * factor)


def _halve_fig(text, cell, kind):
    s, ld = _fig_point(cell)
    return MU.halve_entry(text, cell, kind, libcheck.slews().index(s),
                          libcheck.loads(cell).index(ld))


MUTATIONS = _mutations()


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name,damage,kinds", MUTATIONS, ids=[m[0] for m in MUTATIONS])
@pytest.mark.parametrize("mcell", CELLS)
def test_mutation_caught(meas, ctx, corner, name, damage, kinds, mcell):
    text = _text(corner)
    bad = damage(text, mcell, meas[mcell][corner])
    assert bad != text, f"{name} changed nothing in the file"
    if name == "leakage_x2":
        kinds = _leakage_resolved(text, mcell, meas[mcell][corner])
    # only what the damage added counts: a finding the intact file has already is no catch
    before = _intact(corner, meas, ctx)
    found = {f.kind for f in _check(bad, corner, meas, ctx) if (f.kind, f.where) not in before}
    print(f"{corner} {mcell} {name}: caught as {sorted(found)}")
    assert kinds <= found, (name, sorted(found))


@pytest.mark.parametrize("mcell", CELLS)
def test_function_is_the_benchs_own(meas, ctx, mcell):
    """The function is held against the bench's own statement of the cell, not only against
    the levels it measured: a Liberty function inverted, with the bench's measured levels
    inverted alike (a cell drawn wrong and characterized as drawn), is caught; the function
    written another way that means the same ("!!" before it) passes."""
    import dataclasses
    corner = CORNERS[0]
    text = _text(corner)
    fn = _function(text, mcell)
    flipped = {k: v for k, v in zip(meas[mcell][corner].dc, reversed(meas[mcell][corner].dc.values()))}
    wrong = {**meas, mcell: {**meas[mcell], corner: dataclasses.replace(meas[mcell][corner],
                                                                          dc=flipped)}}
    found = [f for f in _check(MU.set_function(text, mcell, f"!({fn})"), corner, wrong, ctx)
             if f.kind == "function" and f"{mcell} pin Y" in f.where]
    assert found and all("bench's function" in f.note for f in found), found
    same = [f for f in _check(MU.set_function(text, mcell, f"!!({fn})"), corner, meas, ctx)
            if f.kind == "function"]
    assert same == [], same


@pytest.mark.parametrize("corner", CORNERS)
def test_tap_cell_missing_caught(meas, ctx, corner):
    """A built cell left out of the file (the walk's own completeness)."""
    text = _text(corner)
    before = _intact(corner, meas, ctx)
    found = {f.kind for f in _check(MU.drop_cell(text, "TAP"), corner, meas, ctx)
             if (f.kind, f.where) not in before}
    assert "cell" in found, sorted(found)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("mcell", CELLS)
def test_every_delay_entry_halved(meas, ctx, corner, mcell):
    """Each single entry of cell_rise and cell_fall halved in turn must be caught, wherever
    half the entry exceeds the re-simulation tolerance (below that, by the spec's own limit,
    the halved entry is not wrong)."""
    t = libcheck.tol()
    text = _text(corner)
    slews, loads = libcheck.slews(), libcheck.loads(mcell)
    missed, tried = [], 0
    for kind in ("cell_rise", "cell_fall"):
        oe = kind.split("_")[1]
        for i, s in enumerate(slews):
            for j, ld in enumerate(loads):
                m = meas[mcell][corner].by_output(s, ld, oe).delay
                v = _lib_entry(text, mcell, kind, (s, ld))
                if abs(v) / 2 <= max(t["rel"] * abs(m), t["abs"]) + abs(v - m):
                    continue
                tried += 1
                hits = _hits(_check(MU.halve_entry(text, mcell, kind, i, j), corner, meas, ctx),
                             mcell, kind, (s, ld))
                if not hits:
                    missed.append((kind, s, ld, v))
    print(f"{mcell} {corner}: {tried} single entries halved, {len(missed)} missed")
    assert tried >= len(slews) * len(loads) and missed == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("mcell", CELLS)
def test_every_energy_entry_damaged(meas, ctx, corner, mcell):
    """Each single rise_power / fall_power entry scaled x2, x0.5 and x-1 in turn must be caught
    wherever the bench resolves the change (energies near zero included: there the floor
    tolerances.energy_abs, the bench's resolution, governs, not 5 % of the entry)."""
    text = _text(corner)
    slews, loads = libcheck.slews(), libcheck.loads(mcell)
    missed, tried, unresolved = [], 0, []
    for kind, i, j, v, bench in _energy_entries(text, mcell, meas[mcell][corner]):
        for factor in (2.0, 0.5, -1.0):
            if not _resolved(v, bench, v * factor):
                unresolved.append((kind, i, j, v, factor))
                continue
            tried += 1
            hits = _hits(_check(MU.set_entry(text, mcell, kind, i, j, v * factor), corner, meas,
                                ctx), mcell, kind, (slews[i], loads[j]))
            if not hits:
                missed.append((kind, slews[i], loads[j], v, factor))
    small = [(k, i, j, f"{v * 1e3:.4f} fJ", f) for k, i, j, v, f in unresolved]
    print(f"{mcell} {corner}: {tried} single energy entries damaged, {len(missed)} missed; "
          f"below the bench's resolution: {small}")
    assert tried >= 3 * len(slews) * len(loads) and missed == []


# an energy entry this far from the bench's figure: past and inside the 0.03 fJ floor by a sixth
ENERGY_PAST, ENERGY_INSIDE = 0.035e-3, 0.025e-3        # pJ


@pytest.mark.parametrize("side", [+1, -1])
def test_energy_floor_twins(meas, ctx, side):
    """The energy entry nearest zero (over the cells and corners: the floor governs only
    there) set just past the floor from the bench's figure is caught, one just inside is not."""
    t = libcheck.tol()
    cell, corner, (kind, i, j, v, bench) = min(
        ((c, cn, e) for c in CELLS for cn in CORNERS
         for e in _energy_entries(_text(cn), c, meas[c][cn])),
        key=lambda x: abs(x[2][4]))
    assert t["rel"] * abs(bench) < ENERGY_INSIDE       # where the floor, not the 5 %, governs
    point = (libcheck.slews()[i], libcheck.loads(cell)[j])
    text = _text(corner)
    for delta, caught in ((ENERGY_PAST, True), (ENERGY_INSIDE, False)):
        bad = MU.set_entry(text, cell, kind, i, j, bench + side * delta)
        hits = _hits(_check(bad, corner, meas, ctx), cell, kind, point)
        print(f"{cell} {corner} {kind} {point}: bench {bench * 1e3:.4f} fJ, entry set "
              f"{(bench + side * delta) * 1e3:.4f} fJ: {'caught' if hits else 'passed'}")
        assert bool(hits) is caught, (cell, kind, point, bench, delta, hits)


# ------------------------------------------------------------------ max_capacitance gate

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("move", MAXCAP_MOVES)
def test_max_capacitance_twins(meas, ctx, corner, move):
    """MAXCAP_TWIN's max_capacitance moved by a fixed fraction: 1 % up takes its transition at
    the largest slew past max_transition at the worst corner (caught as over); 4 % down leaves
    the transition inside even 2 % past it (caught as not the largest); 1 % down is inside
    both limits (passes).  Each reading is the bench's own simulation at the moved load."""
    cell, f = MAXCAP_TWIN, MAXCAP_MOVES[move]
    text = _text(corner)
    v = _max_caps(text)[cell]
    bad = MU.set_max_capacitance(text, cell, v * f)
    found = [x for x in _check(bad, corner, meas, ctx)
             if x.kind == "max_capacitance" and f"{cell} pin Y" in x.where]
    print(f"{corner} {cell} max_capacitance {v} -> {v * f:.6g} pF: {[str(x) for x in found]}")
    if move == "inside":
        assert found == []
        return
    note = {"past_over": "over max_transition", "past_not_largest": "not the largest"}[move]
    assert [x for x in found if note in x.note], found
    assert not [x for x in found if "no bench measurement" in x.note], found


def test_max_capacitance_cap_twins(meas, ctx):
    """The cap itself (limits.max_capacitance x the name's drive): max_capacitance 1 fF past
    it is caught as past the cap; at the cap it is not (whatever the transition there says,
    which the rule above judges)."""
    cell, corner = MAXCAP_TWIN, CORNERS[0]
    cap = float(spec.load()["limits"]["max_capacitance"]) * libcheck.drive(cell)
    text = _text(corner)
    for dc, caught in ((0.001, True), (0.0, False)):
        found = [x for x in _check(MU.set_max_capacitance(text, cell, cap + dc), corner, meas, ctx)
                 if x.kind == "max_capacitance" and f"{cell} pin Y" in x.where
                 and "limits.max_capacitance x" in x.note]
        print(f"{cell} max_capacitance {cap + dc:g} pF (cap {cap:g}): {[str(x) for x in found]}")
        assert bool(found) is caught, found


# ------------------------------------------------------------------ leakage gate

@pytest.mark.parametrize("gate", ["floor", "rel"])
@pytest.mark.parametrize("side", [+1, -1])
def test_leakage_gate_twins(meas, ctx, gate, side):
    """A leakage_power entry set 10 % past its limit from the bench's figure is caught, 10 %
    inside passes: where the floor tolerances.leakage_abs governs (the smallest figure over
    the cells and corners) and where resim_rel does (the largest)."""
    t = libcheck.tol()
    pick = min if gate == "floor" else max
    cell, corner, (when, _, bench) = pick(
        ((c, cn, e) for c in CELLS for cn in CORNERS
         for e in _leakage_entries(_text(cn), c, meas[c][cn]) if e[0] != "cell"),
        key=lambda x: abs(x[2][2]))
    limit = max(t["rel"] * abs(bench), t["leakage_abs"])
    assert (limit == t["leakage_abs"]) is (gate == "floor")
    text = _text(corner)
    lib = _parsed(text)
    pu = libcheck.unit(lib.get("leakage_power_unit", "1nW"), "W")
    whens = [g.get("when").replace(" ", "") for g in libread.cell(lib, cell).all("leakage_power")]
    k = whens.index(when)
    for frac, caught in ((1.1, True), (0.9, False)):
        value = bench + side * frac * limit
        bad = MU.map_leakage(text, cell, lambda i, v: value / pu if i == k else v)
        hits = [f for f in _check(bad, corner, meas, ctx)
                if f.kind == "leakage_power" and f"{cell}" in f.where and f"when {when}" in f.where]
        print(f"{cell} {corner} leakage when {when}: bench {bench:.4g} W, set {value:.4g} W "
              f"(limit {limit:.3g} W): {'caught' if hits else 'passes'}")
        assert bool(hits) is caught, (cell, corner, when, bench, value, hits)

"""Flops in the characterizer and the Liberty (issues 8 and 9): the ff group, clock pins, CK->Q,
setup/hold tables, pulse widths, pin power and leakage per stored state, written and read back,
compared committed vs fresh, read by OpenSTA, and the criterion the Liberty header states; a
flop with a clear (SDFFR010): the clear arc, recovery/removal, the clear's pulse width and
power, and the clock's power under a held clear (the section at the end).

The tests that simulate are the flops' Liberty arcs (CI stage 2, `sequential`).  The flops are
the width map's cells whose description states a STATE; until a flop's description is in the
map, EDFF010 is characterized from its source CDL with its logic from
tests/cases/char/EDFF_logic.sym, and that characterization stands for the committed file too
(no committed flop Liberty exists yet to compare with; the twins still show the comparison
catches every kind of entry).  Each gate has a twin just past its limit and one just inside."""
from __future__ import annotations

import copy
import itertools
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from kisym import ROOT, char, liberty, seq, spec, symbolic
from kisym.logic import ASYNC_TYPES, CHECKS, async_state

S = spec.load()
CH = S["char"]
CORNERS = list(S["corners"])
LIBNAME = S["library"]
REL = float(S["tolerances"]["liberty_rel"])
ABS = float(S["tolerances"]["liberty_abs"])
CASES = ROOT / "tests" / "cases" / "char"
STUB = CASES / "EDFF_logic.sym"


def stub_logic(text: str | None = None, name: str = "EDFF010", path: Path = STUB):
    t = STUB.read_text() if text is None else text
    return symbolic.logic(symbolic.parse_text(t, path), name)


def committed_lib(corner: str) -> Path:
    return ROOT / "views" / "lib" / f"{LIBNAME}__{corner}.lib"


def flops_of(lib: dict) -> dict:
    """The library with its flops only."""
    return {**lib, "cells": {cn: c for cn, c in lib["cells"].items() if c.get("ff") is not None}}


# ------------------------------------------------------------------ a flop library written in the test

def _tab(i1, i2, vals):
    return liberty.Table(list(i1), list(i2), [list(r) for r in vals])


def hand_library() -> liberty.Library:
    """A small library with one flop, every kind of flop entry in it."""
    slews, loads, cs = [0.05, 0.5], [0.001, 0.05], [0.05, 0.3, 1.0]
    lib = liberty.Library("hand", "tt", 1.0, 25.0, 3.3, slews, loads, 0.5, 0.1, 0.9, 2.5,
                          comment="hand", constraint_slews=cs)
    c = liberty.Cell("FLOP010", 10.0, [("VPWR", "primary_power"), ("VGND", "primary_ground")],
                     leakage=[("!D&!CK&!Q", 0.01), ("D&CK&Q", 0.03)], cell_leakage_power=0.02,
                     ff=liberty.FF("IQ", "IQN", "CK", "D"))
    ck = liberty.Pin("CK", "input", capacitance=0.0025, rise_capacitance=0.0024,
                     fall_capacitance=0.0025, clock=True, min_pulse_width_high=0.15,
                     min_pulse_width_low=0.2)
    for when, base in (("!D&!Q", 0.03), ("D&Q", 0.04)):
        ck.internal_power.append(liberty.Power(None, when=when, tables={
            "rise_power": _tab(slews, [], [[base, base + 0.01]]),
            "fall_power": _tab(slews, [], [[base + 0.02, base + 0.03]])}))
    d = liberty.Pin("D", "input", capacitance=0.007, rise_capacitance=0.007, fall_capacitance=0.0069)
    d.internal_power.append(liberty.Power(None, tables={
        "rise_power": _tab(slews, [], [[-0.014, 0.04]]), "fall_power": _tab(slews, [], [[0.04, 0.09]])}))
    for kind, v in (("setup_rising", 0.1), ("hold_rising", -0.05)):
        d.timing.append(liberty.Timing("CK", None, kind, tables={
            "rise_constraint": _tab(cs, cs, [[v, v + 0.01, v + 0.02], [v + 0.03, v + 0.04, v + 0.05],
                                             [v + 0.06, v + 0.07, v + 0.08]]),
            "fall_constraint": _tab(cs, cs, [[v + 0.2, v + 0.21, v + 0.22], [v + 0.23, v + 0.24, v + 0.25],
                                             [v + 0.26, v + 0.27, v + 0.28]])}))
    q = liberty.Pin("Q", "output", function="IQ", max_capacitance=0.05, max_transition=2.5)
    q.timing.append(liberty.Timing("CK", "non_unate", "rising_edge", tables={
        k: _tab(slews, loads, [[0.3, 0.6], [0.4, 0.7]]) for k in liberty.TIMING_TABLES}))
    q.internal_power.append(liberty.Power("CK", tables={
        k: _tab(slews, loads, [[0.1, 0.11], [0.12, 0.13]]) for k in liberty.POWER_TABLES}))
    c.pins = [d, ck, q]
    lib.cells.append(c)
    return lib


def test_flop_liberty_round_trip():
    """Every flop entry written is read back as written, and the bytes are the same twice."""
    lib = hand_library()
    text = liberty.dumps(lib)
    assert text == liberty.dumps(hand_library())
    got = liberty.loads(text)
    c = got["cells"]["FLOP010"]
    assert c["ff"] == {"variables": ["IQ", "IQN"], "clocked_on": "CK", "next_state": "D"}
    ck, d, q = c["pins"]["CK"], c["pins"]["D"], c["pins"]["Q"]
    assert ck["clock"] == "true" and "clock" not in d
    assert (ck["min_pulse_width_high"], ck["min_pulse_width_low"]) == (0.15, 0.2)
    assert [p["when"] for p in ck["internal_power"]] == ["!D&!Q", "D&Q"]
    assert all("related_pin" not in p for p in ck["internal_power"] + d["internal_power"])
    rp = ck["internal_power"][1]["fall_power"]
    assert rp["index_1"] == [0.05, 0.5] and rp["index_2"] == [] and rp["values"] == [[0.06, 0.07]]
    assert rp["template"] == "pwr_in_2" and got["templates"]["pwr_in_2"] == {"index_1": [0.05, 0.5]}
    setup, hold = d["timing"]
    assert (setup["timing_type"], hold["timing_type"]) == ("setup_rising", "hold_rising")
    assert "timing_sense" not in setup and setup["related_pin"] == "CK"
    rc = setup["rise_constraint"]
    assert rc["template"] == "cons_3x3" and rc["index_1"] == rc["index_2"] == [0.05, 0.3, 1.0]
    assert rc["values"][1][2] == pytest.approx(0.15) and hold["fall_constraint"]["values"][0][0] == 0.15
    assert q["timing"][0]["timing_type"] == "rising_edge" and q["timing"][0]["timing_sense"] == "non_unate"
    assert [x["when"] for x in c["leakage"]] == ["!D&!CK&!Q", "D&CK&Q"]
    assert re.search(r'lu_table_template \("cons_3x3"\) \{\s*variable_1 : "constrained_pin_transition";'
                     r'\s*variable_2 : "related_pin_transition";', text)
    assert liberty.compare(got, liberty.loads(text), REL, ABS) == []


@pytest.mark.parametrize("damage,needle", [
    ("constraint axis", "rise_constraint: index_1 (0.05, 0.3, 2)"),
    ("1-D power of two rows", "rise_power: values are rows of [2, 2] numbers"),
    ("1-D power with loads", "rise_power: index_2 (0.001, 0.05) is not"),
])
def test_flop_liberty_axes_refused(damage, needle):
    """A constraint table off the constraint slews, an input pin's power table of two rows or
    with a load axis: the writer refuses, naming cell, pin, group and table."""
    lib = hand_library()
    d, ck = lib.cells[0].pins[0], lib.cells[0].pins[1]
    if damage == "constraint axis":
        d.timing[0].tables["rise_constraint"].index_1[2] = 2.0
    elif damage == "1-D power of two rows":
        ck.internal_power[0].tables["rise_power"].values = [[0.1, 0.2], [0.1, 0.2]]
    else:
        ck.internal_power[0].tables["rise_power"].index_2 = [0.001, 0.05]
    with pytest.raises(ValueError, match="^cell FLOP010 pin (D|CK) .*" + re.escape(needle)):
        liberty.dumps(lib)


# One figure moved just past / just inside the tolerance: fixed amounts.
PAST_PS, INSIDE_PS = 0.6e-3, 0.4e-3          # ns, about liberty_abs = 0.5 ps
PAST_REL, INSIDE_REL = 0.011, 0.009          # about liberty_rel = 1 %


def _constraint(lib: dict, cell: str, pick: str):
    """(table, i, j) of a constraint entry: the largest ('large') or the one nearest zero."""
    entries = [(t[k], i, j) for p in lib["cells"][cell]["pins"].values() for t in p["timing"]
               for k in liberty.CONSTRAINT_TABLES if k in t
               for i, r in enumerate(t[k]["values"]) for j, _ in enumerate(r)]
    key = (lambda e: -abs(e[0]["values"][e[1]][e[2]])) if pick == "large" else \
        (lambda e: abs(e[0]["values"][e[1]][e[2]]))
    return min(entries, key=key)


def compare_twin(ref: dict, cell: str, change: str) -> list[str]:
    """A copy of `ref` with one flop entry changed, compared with `ref`."""
    lib = copy.deepcopy(ref)
    c = lib["cells"][cell]
    ck = next(p for p in c["pins"].values() if p.get("clock") == "true")
    kind, _, amount = change.partition(" ")
    if kind in ("abs", "rel", "halved"):
        tab, i, j = _constraint(lib, cell, "small" if kind == "abs" else "large")
        v = tab["values"][i][j]
        if kind == "abs":
            # an entry small enough that 0.5 ps is more than 1 % of it, set in both copies
            small = ABS / REL / 2
            rtab, _, _ = _constraint(ref, cell, "small")
            rtab["values"][i][j] = small
            tab["values"][i][j] = small + {"+past": PAST_PS, "-past": -PAST_PS,
                                          "+inside": INSIDE_PS, "-inside": -INSIDE_PS}[amount]
        elif kind == "rel":
            f = {"+past": PAST_REL, "-past": -PAST_REL, "+inside": INSIDE_REL, "-inside": -INSIDE_REL}[amount]
            assert abs(f * v) > ABS            # the relative tolerance is the one that binds
            tab["values"][i][j] = v * (1 + f)
        else:
            tab["values"][i][j] = v / 2
    elif kind == "mpw":
        # a pulse width of 0.15 ns and more: 1 % of it is more than 0.5 ps, the relative
        # tolerance binds
        assert ck["min_pulse_width_low"] * INSIDE_REL > ABS
        ck["min_pulse_width_low"] *= 1 + {"+past": PAST_REL, "+inside": INSIDE_REL}[amount]
    elif kind == "next_state":
        c["ff"]["next_state"] = "(D&E)|(IQ&E)"
    elif kind == "clock":
        del ck["clock"]
    elif kind == "when":
        ck["internal_power"][0]["when"] += "&X"
    elif kind == "ck_power":
        t = ck["internal_power"][0]["rise_power"]
        t["values"][0][0] *= 1 + PAST_REL
    elif kind == "setup_hold":
        d = next(p for p in c["pins"].values() if any(t.get("timing_type", "").startswith("setup")
                                                      for t in p["timing"]))
        for t in d["timing"]:
            t["timing_type"] = {"setup_rising": "hold_rising", "hold_rising": "setup_rising"}.get(
                t["timing_type"], t["timing_type"])
    elif kind == "rise_fall":
        d = next(p for p in c["pins"].values() if any("rise_constraint" in t for t in p["timing"]))
        t = next(t for t in d["timing"] if "rise_constraint" in t)
        t["rise_constraint"], t["fall_constraint"] = t["fall_constraint"], t["rise_constraint"]
    elif kind == "leakage_when":
        c["leakage"][0]["when"] = c["leakage"][0]["when"].replace("!", "", 1)
    return liberty.compare(lib, ref, REL, ABS)


TWINS = [("abs +past", True), ("abs -past", True), ("abs +inside", False), ("abs -inside", False),
         ("rel +past", True), ("rel -past", True), ("rel +inside", False), ("rel -inside", False),
         ("mpw +past", True), ("mpw +inside", False), ("halved", True), ("next_state", True),
         ("clock", True), ("when", True), ("ck_power", True), ("setup_hold", True),
         ("rise_fall", True), ("leakage_when", True)]


@pytest.mark.parametrize("change,fails", TWINS)
def test_compare_flop_twins_by_hand(change, fails):
    ref = liberty.loads(liberty.dumps(hand_library()))
    ref["cells"]["FLOP010"]["ff"]["next_state"] = "(D&E)|(IQ&!E)"
    assert bool(compare_twin(ref, "FLOP010", change)) is fails


# ------------------------------------------------------------------ what the Logic says

SDFFR_LOGIC = """\
INPUT D
INPUT SI
INPUT SE
INPUT RN
CLOCK CK rising
STATE IQ = (D&!SE)|(SI&SE)
CLEAR !RN
OUTPUT Q = IQ
ARC CK Q rising_edge
ARC RN Q clear
SETUPHOLD D CK
SETUPHOLD SI CK
SETUPHOLD SE CK
RECREM RN CK
PULSE CK HIGH LOW
"""


def logic_stub(logic_lines: str, name: str):
    """A stub description (one PMOS, one NMOS, a PIN per signal) around `logic_lines`."""
    pins = [ln.split()[1] for ln in logic_lines.splitlines()
            if ln.split() and ln.split()[0] in ("INPUT", "OUTPUT", "CLOCK")]
    head = [ln for ln in STUB.read_text().splitlines()
            if not ln.startswith(("PIN", "INPUT", "OUTPUT", "CLOCK", "STATE", "ARC", "SETUPHOLD",
                                  "PULSE", "@END", "#"))]
    text = "\n".join(head + [f"PIN {p} 1.50C,3.50C 1.50C,6.50C" for p in pins]) + "\n" + \
        logic_lines + "@END\n"
    return stub_logic(text.replace("@BEGIN EDFF", f"@BEGIN {name[:-3]}"), name)


def test_flop_states_come_from_next_state():
    """The side states of every check, the preamble's levels and the Q-still states follow the
    Logic's next_state: EDFF (D: E=1; E: D on either side of the stored bit, the passing E
    edge moving Q where it can) and an SDFFR (D: SE=0, SI: SE=1, SE: D and SI apart, RN off),
    and the same with every pin renamed."""
    f = seq.FlopLogic(stub_logic())
    assert f.pre == {0: {"D": 0, "E": 1}, 1: {"D": 1, "E": 1}}
    assert [(dict(c.env), c.q0, c.expect) for c in f.check_cases("D", "setup", 0, 1)] == [({"E": 1}, 0, 1)]
    assert [(dict(c.env), c.q0, c.expect) for c in f.check_cases("D", "hold", 0, 1)] == [({"E": 1}, 1, 0)]
    assert [(dict(c.env), c.q0) for c in f.check_cases("E", "setup", 0, 1)] == [({"D": 0}, 1), ({"D": 1}, 0)]
    # E falling before the clock keeps the bit: no case moves Q, both keep it
    still = f.check_cases("E", "setup", 1, 0)
    assert [c.toggles for c in still] == [False, False] and [c.expect for c in still] == [1, 0]
    assert len(f.still_states()) == 6 and f.when({"D": 1, "E": 0, "IQ": 1}) == "D&!E&Q"
    r = seq.FlopLogic(logic_stub(SDFFR_LOGIC, "SDFFR010"))
    assert r.sync == ["D", "SI", "SE"] and r.asyncs == ["RN"] and r.idle == {"RN": 1}
    assert {dict(c.env)["SE"] for c in r.check_cases("D", "setup", 0, 1)} == {0}
    assert {dict(c.env)["SE"] for c in r.check_cases("SI", "setup", 0, 1)} == {1}
    assert all(dict(c.env)["D"] != dict(c.env)["SI"] for c in r.check_cases("SE", "hold", 1, 0))
    assert all(dict(c.env)["RN"] == 1 for c in r.check_cases("D", "hold", 1, 0))
    # renamed: D->X, E->W, CK->C, Q->Z, IQ->S: the same cases under the new names
    ren = (STUB.read_text().replace("PIN D ", "PIN X ").replace("PIN E ", "PIN W ")
           .replace("PIN CK ", "PIN C ").replace("PIN Q ", "PIN Z ").replace("INPUT D", "INPUT X")
           .replace("INPUT E", "INPUT W").replace("CLOCK CK", "CLOCK C")
           .replace("STATE IQ = (D&E)|(IQ&!E)", "STATE S = (X&W)|(S&!W)")
           .replace("OUTPUT Q = IQ", "OUTPUT Z = S").replace("ARC CK Q", "ARC C Z")
           .replace("SETUPHOLD D CK", "SETUPHOLD X C").replace("SETUPHOLD E CK", "SETUPHOLD W C")
           .replace("PULSE CK", "PULSE C"))
    g = seq.FlopLogic(stub_logic(ren))
    assert [(dict(c.env), c.q0) for c in g.check_cases("W", "setup", 0, 1)] == [({"X": 0}, 1), ({"X": 1}, 0)]
    assert g.when({"X": 1, "W": 0, "S": 1}) == "X&!W&Z"


# ------------------------------------------------------------------ the criterion and the search

VDD, TH = 3.3, 0.5
PUSH, GLITCH = float(CH["constraint_pushout"]), float(CH["constraint_glitch"])


def ramp_wave(t_cross: float, rising: bool, ramp: float = 0.1e-9, tend: float = 3e-9):
    """Q as a linear ramp crossing vdd/2 at t_cross."""
    t = [i * 1e-12 for i in range(int(tend / 1e-12) + 1)]
    a = t_cross - ramp / 2
    v = [min(1.0, max(0.0, (x - a) / ramp)) * VDD for x in t]
    return t, (v if rising else [VDD - x for x in v])


@pytest.mark.parametrize("late_ps,passes", [(-1, True), (1, False)])
def test_criterion_pushout_twins(late_ps, passes):
    """Q crossing 1 ps inside / past (1 + constraint_pushout) x its settled CK->Q."""
    tc, d_ref = 1e-9, 0.4e-9
    for rising in (True, False):
        t, v = ramp_wave(tc + (1 + PUSH) * d_ref + late_ps * 1e-12, rising)
        assert seq.passes_criterion(t, v, tc, d_ref, int(rising), True, VDD, TH, PUSH, GLITCH) is passes


@pytest.mark.parametrize("mv,passes", [(-1, True), (1, False)])
def test_criterion_glitch_twins(mv, passes):
    """A Q that must stay still, moved 1 mV inside / past constraint_glitch * vdd."""
    tc = 1e-9
    t = [i * 1e-12 for i in range(3001)]
    for level in (0, 1):
        bump = GLITCH * VDD + mv * 1e-3
        v = [(level * VDD + (bump if level == 0 else -bump) * (1.5e-9 <= x <= 1.6e-9)) for x in t]
        assert seq.passes_criterion(t, v, tc, 0.4e-9, level, False, VDD, TH, PUSH, GLITCH) is passes


def test_criterion_wrong_or_returning_value_fails():
    """A Q that never moves, or moves in time and comes back, fails; the same edge passes."""
    tc, d_ref = 1e-9, 0.4e-9
    t, v = ramp_wave(tc + d_ref, True)
    assert seq.passes_criterion(t, v, tc, d_ref, 1, True, VDD, TH, PUSH, GLITCH)
    assert not seq.passes_criterion(t, [0.0] * len(t), tc, d_ref, 1, True, VDD, TH, PUSH, GLITCH)
    back = [x if tt < 2e-9 else 0.0 for tt, x in zip(t, v)]
    assert not seq.passes_criterion(t, back, tc, d_ref, 1, True, VDD, TH, PUSH, GLITCH)
    assert not seq.passes_criterion(t, v, tc, d_ref, 0, True, VDD, TH, PUSH, GLITCH)


@pytest.mark.parametrize("shape", ["step", "smooth"])
def test_search_finds_the_boundary_within_its_steps(shape):
    """From any seed the search ends at the passing end, at most constraint_resolution above the
    boundary, in at most 1 + 2 x constraint_steps trials, whether the trial tells only pass or
    fail ('step': +inf or -1) or how far it is from the limit ('smooth': a log push-out, as
    kisym.seq.criterion_margin gives it); with no boundary in reach, it says so."""
    steps, res = int(CH["constraint_steps"]), float(CH["constraint_resolution"]) * 1e-9
    for boundary in (-0.31e-9, 0.0, 0.0123e-9, 0.9e-9):
        for seed in (-1e-9, 0.0, boundary, boundary + 3e-12, 2e-9):
            calls = []

            def trial(x):
                calls.append(x)
                if shape == "step":
                    return -1.0 if x >= boundary else math.inf
                # delay / settled - 1 = pushout * exp((boundary - x) / 15 ps), captured down
                # to 40 ps inside the boundary
                return (boundary - x) / 15e-12 if x > boundary - 40e-12 else math.inf
            got = seq.search(trial, seed, seq.NEXT_BRACKET, steps, res)
            assert boundary <= got <= boundary + res, (boundary, seed, got)
            assert len(calls) <= 1 + 2 * steps
    with pytest.raises(char.CharError, match="no boundary within 3 steps"):
        seq.search(lambda x: -1.0 if x >= 1e-6 else math.inf, 0.0, 1e-11, 3, res, what="far")
    # a lower limit the boundary lies below: the limit itself passes and is returned
    assert seq.search(lambda x: -1.0 if x >= -1e-9 else 1.0, 0.5e-9, 1e-10, steps, res,
                      lo_limit=0.2e-9) == 0.2e-9


def test_search_interpolates():
    """With a margin that says how far a trial is from the limit, an entry seeded 10 ps off
    takes at most 5 trials (pure bisection from there takes 7)."""
    res = float(CH["constraint_resolution"]) * 1e-9
    for off in (-10e-12, 10e-12):
        calls = []

        def trial(x):
            calls.append(x)
            return (0.1e-9 - x) / 15e-12
        assert 0.1e-9 <= seq.search(trial, 0.1e-9 + off, 4e-12, 12, res) <= 0.1e-9 + res
        assert len(calls) <= 5, calls


# ------------------------------------------------------------------ rest and settling gates

@pytest.mark.parametrize("frac,rest", [(0.9, True), (1.1, False)])
def test_at_rest_twins(frac, rest):
    """A supply current within I_REST over the REST_SPAN before the point is at rest, one 10 %
    past it for two time steps anywhere in that span is not (the shortest event a step's mean
    sees whole); a larger current before the span does not count; a current ringing from step
    to step (the trapezoidal rule's) is judged by its mean, 10 % inside / past I_REST."""
    t = [k * 1e-12 for k in range(2001)]
    x = t[-1]
    for where in (x, x - 0.5 * seq.REST_SPAN, x - 0.99 * seq.REST_SPAN):
        for sign in (1, -1):
            i = [sign * seq.I_REST * (frac if -1.6e-12 < tk - where < 0.6e-12 else 0.1) for tk in t]
            assert seq.at_rest(t, i, x) is rest, (where, sign)
    i = [1e-3 if tk < x - 1.01 * seq.REST_SPAN else 0.0 for tk in t]
    assert seq.at_rest(t, i, x)
    for sign in (1, -1):
        ring = [sign * seq.I_REST * frac + (-1) ** k * 10 * seq.I_REST for k in range(len(t))]
        assert seq.at_rest(t, ring, x) is rest, sign


@pytest.mark.parametrize("frac,settled", [(0.9, True), (1.1, False)])
def test_leak_settled_twins(frac, settled):
    """A hold and one half as long reading 10 % inside / past LEAK_SETTLED apart, either way."""
    full = 2e-12
    for sign in (1, -1):
        half = full * (1 + sign * frac * seq.LEAK_SETTLED)
        assert seq.leak_settled(half, full) is settled


# ------------------------------------------------------------------ the flops, characterized

@dataclass
class FlopViews:
    committed: dict[str, Path]     # corner -> Liberty holding the flops as committed
    fresh: dict[str, Path]         # ... as characterized in this session
    cells: list[str]
    logic: dict
    source: str                    # "views" or "source CDL"


@pytest.fixture(scope="session")
def flops(request, tmp_path_factory) -> FlopViews:
    defs = char.cell_defs()
    cells = [c for c, d in defs.items() if d.kind == "seq"]
    if cells:
        fresh = request.getfixturevalue("fresh")
        return FlopViews({c: committed_lib(c) for c in CORNERS}, dict(fresh.libs), cells,
                         {c: defs[c] for c in cells}, "views")
    # no flop in the width map yet: EDFF010 from its source CDL (see the module docstring)
    out = tmp_path_factory.mktemp("flops")
    lg = stub_logic()
    job = char.Job(lg.name, str((ROOT / "views" / "cdl" / f"{lg.name}.cdl").resolve()), lg.name, lg)
    res = char.run_corners(CORNERS, [job], out / "run")
    caps = char.max_capacitances(res, {lg.name: lg})
    libs = {}
    for r in res:
        c = r.cells[0]
        print(f"\n{lg.name} {r.corner}: {c.seconds:.1f} s, {c.runs} runs (models {r.load_seconds:.1f} s)")
        lib = char.to_liberty(r.corner, r.cells, {lg.name: 28 * float(S["frame"]["site"]["width"])},
                              "source CDL (EDFF010 before its layout)", caps, {lg.name: lg})
        libs[r.corner] = liberty.write(lib, out / f"{LIBNAME}__{r.corner}.lib")
    return FlopViews(libs, libs, [lg.name], {lg.name: lg}, "source CDL")


@pytest.mark.sequential
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_flop_liberty_matches_fresh(flops, corner):
    bad = liberty.compare(flops_of(liberty.read(flops.committed[corner])),
                          flops_of(liberty.read(flops.fresh[corner])), REL, ABS)
    assert set(flops_of(liberty.read(flops.committed[corner]))["cells"]) == set(flops.cells)
    assert bad == [], "\n".join(bad[:40])


@pytest.mark.sequential
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("change,fails", TWINS)
def test_compare_flop_twins(flops, corner, change, fails):
    """Each kind of flop entry of the fresh Liberty moved just past (inside) its tolerance, or
    damaged: the comparison that passes the committed file fails (passes) the copy."""
    ref = liberty.read(flops.fresh[corner])
    for cell in flops.cells:
        assert bool(compare_twin(ref, cell, change)) is fails, (cell, change)


def criterion_diffs(comment: str) -> list[str]:
    """The constraint criterion the Liberty header states, against spec.yaml's values."""
    want = {r"CK->Q is at most ([\d.]+) % over its settled value": 100 * float(CH["constraint_pushout"]),
            r"Q moves at most ([\d.]+) % of vdd": 100 * float(CH["constraint_glitch"]),
            r"searched to ([\d.]+) ps": 1000 * float(CH["constraint_resolution"]),
            r"at most (\d+) bracket doublings and as many halvings": int(CH["constraint_steps"]),
            r"at the figure load ([\d.]+) pF": float(CH["figure_load"])}
    bad = []
    for pat, v in want.items():
        m = re.search(pat, comment or "")
        if not m or abs(float(m.group(1)) - v) > 1e-9:
            bad.append(f"{pat}: {m and m.group(1)} vs spec {v}")
    return bad


@pytest.mark.sequential
@pytest.mark.parametrize("corner", CORNERS)
def test_flop_header_states_the_criterion(flops, corner):
    """The header states the criterion with the spec's pushout, glitch, resolution, step count
    and load; the constraint template's axes are the spec's constraint slews; a header with
    the pushout at 11 % or the steps at 13 is caught."""
    lib = liberty.read(flops.committed[corner])
    assert criterion_diffs(lib["attrs"]["comment"]) == []
    cslews = [float(x) for x in CH["constraint_slews"]]
    n = len(cslews)
    assert lib["templates"][f"cons_{n}x{n}"] == {"index_1": cslews, "index_2": cslews}
    for pat, new in ((r"(CK->Q is at most )[\d.]+", r"\g<1>11"), (r"(at most )\d+( bracket)", r"\g<1>13\2")):
        assert criterion_diffs(re.sub(pat, new, lib["attrs"]["comment"]))


def logic_diffs(lib: dict, cell: str, lg) -> list[str]:
    """What the Liberty says of a flop against what its description says: the ff group, the
    clock pin, a setup and a hold check with rise and fall tables of at least 3 x 3 per
    SETUPHOLD pin, a recovery and a removal check with the release edge's table alone per
    RECREM pin, the pulse widths, the edge arc (every table) and the clear or preset arc (the
    forced edge's delay and transition only), each arc's internal power, every data pin's own
    power (one group, no `when`), leakage per state (one stored bit where a clear or preset
    holds) and the clock's power groups (seq.FlopLogic.clock_groups)."""
    bad = []
    c = lib["cells"].get(cell)
    if c is None:
        return [f"{cell}: not in the Liberty"]
    ff = c.get("ff") or {}
    want = {"variables": [lg.seq.state, lg.seq.state_n], "clocked_on": lg.seq.clocked_on,
            "next_state": lg.seq.next_state}
    for k in ("clear", "preset"):
        if getattr(lg.seq, k):
            want[k] = getattr(lg.seq, k)
    if ff != want:
        bad.append(f"{cell} ff {ff} vs description {want}")
    pins = c["pins"]
    if [p for p, x in pins.items() if x.get("clock") == "true"] != [lg.clock]:
        bad.append(f"{cell}: clock pins {[p for p, x in pins.items() if x.get('clock') == 'true']}")
    for pin, level in lg.pulses:
        if not isinstance(pins.get(pin, {}).get(f"min_pulse_width_{level}"), float):
            bad.append(f"{cell}/{pin}: no min_pulse_width_{level}")
    n = len(CH["constraint_slews"])
    f = seq.FlopLogic(lg)
    for pin, rel, check in lg.checks:
        want_tabs = [tab for tab, _, _ in f.check_edges(pin, check)]
        for k in CHECKS[check]:
            t = [x for x in pins.get(pin, {}).get("timing", []) if x.get("timing_type") == f"{k}_{lg.edge}"]
            if len(t) != 1 or t[0].get("related_pin") != rel:
                bad.append(f"{cell}/{pin}: {len(t)} {k}_{lg.edge} checks against {rel}")
                continue
            have = [tab for tab in liberty.CONSTRAINT_TABLES if tab in t[0]]
            if have != want_tabs:
                bad.append(f"{cell}/{pin} {k}: tables {have}, not {want_tabs}")
            for tab in want_tabs:
                v = t[0].get(tab, {}).get("values", [])
                if n < 3 or [len(r) for r in v] != [n] * n:
                    bad.append(f"{cell}/{pin} {k} {tab}: {[len(r) for r in v]}, not {n} x {n} >= 3 x 3")
    for rel, out, ttype, sense in lg.timing:
        t = [x for x in pins.get(out, {}).get("timing", []) if x.get("related_pin") == rel]
        if [(x.get("timing_type"), x.get("timing_sense")) for x in t] != [(ttype, sense)]:
            bad.append(f"{cell}/{out}: arcs from {rel} {[(x.get('timing_type'), x.get('timing_sense')) for x in t]}")
            continue
        edges = ("rise", "fall")
        if ttype in ASYNC_TYPES:
            edges = ("rise",) if f.q_level(f.forces[rel]) else ("fall",)
        want = [k for k in liberty.TIMING_TABLES if k.split("_")[0] in edges or k.split("_")[1] in edges]
        have = [k for k in liberty.TIMING_TABLES if k in t[0]]
        if have != want:
            bad.append(f"{cell}/{out} {ttype} from {rel}: tables {have}, not {want}")
        pw = [x for x in pins.get(out, {}).get("internal_power", []) if x.get("related_pin") == rel]
        want_pw = [f"{e}_power" for e in edges]
        if len(pw) != 1 or [k for k in liberty.POWER_TABLES if k in pw[0]] != want_pw:
            bad.append(f"{cell}/{out}: internal power from {rel} {pw and [k for k in liberty.POWER_TABLES if k in pw[0]]}, "
                       f"not {want_pw}")
    for p in lg.data_inputs:
        pw = pins.get(p, {}).get("internal_power", [])
        if [(x.get("when"), [k for k in liberty.POWER_TABLES if k in x]) for x in pw] != \
                [(None, list(liberty.POWER_TABLES))]:
            bad.append(f"{cell}/{p}: own power {[(x.get('when'), list(x)) for x in pw]}")
    states = sum(1 if async_state(lg, {**dict(zip(lg.inputs, bits)), lg.seq.state: 0}) is not None else 2
                 for bits in itertools.product((0, 1), repeat=len(lg.inputs)))
    if len(c["leakage"]) != states or len({x["when"] for x in c["leakage"]}) != states:
        bad.append(f"{cell}: {len(c['leakage'])} leakage states, not {states}")
    whens = [x.get("when") for x in pins.get(lg.clock, {}).get("internal_power", [])]
    if whens != [w for w, _ in f.clock_groups()]:
        bad.append(f"{cell}/{lg.clock}: internal power when {whens}")
    return bad


@pytest.mark.sequential
@pytest.mark.parametrize("corner", CORNERS)
def test_flop_liberty_says_what_the_description_says(flops, corner):
    lib = liberty.read(flops.committed[corner])
    for cell in flops.cells:
        assert logic_diffs(lib, cell, flops.logic[cell]) == [], cell


@pytest.mark.sequential
def test_flop_liberty_logic_twins(flops):
    """A wrong next_state, a hold check dropped, a pulse width dropped, a leakage state dropped,
    the clock's power of one state dropped: each is found."""
    lib = liberty.read(flops.committed[CORNERS[0]])
    for cell in flops.cells:
        lg = flops.logic[cell]
        for damage in ("next_state", "hold", "mpw", "leakage", "ck_power"):
            t = copy.deepcopy(lib)
            c = t["cells"][cell]
            if damage == "next_state":
                c["ff"]["next_state"] = c["ff"]["next_state"].replace("!", "", 1)
            elif damage == "hold":
                p = c["pins"][lg.checks[0][0]]
                p["timing"] = [x for x in p["timing"] if not x["timing_type"].startswith("hold")]
            elif damage == "mpw":
                del c["pins"][lg.clock][f"min_pulse_width_{lg.pulses[0][1]}"]
            elif damage == "leakage":
                c["leakage"].pop()
            else:
                c["pins"][lg.clock]["internal_power"].pop()
            assert logic_diffs(t, cell, lg), (cell, damage)


# ------------------------------------------------------------------ OpenSTA

def sta(script: str, run_dir: Path) -> str:
    (run_dir / "t.tcl").write_text(script + "\nputs KISYM_STA_DONE\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(run_dir / "t.tcl")], cwd=run_dir,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "KISYM_STA_DONE" in out, out
    assert not re.search(r"^\s*(Error|Warning)\b", out, re.M), out
    return out


def flop_checks(lib_path: Path, cell: str, lg, run_dir: Path) -> dict[str, float]:
    """OpenSTA on a one-flop netlist, data and clock at the first constraint slew: the
    library setup and hold time of the first SETUPHOLD pin, and the clock's required pulse
    widths, as it reports them (4 digits)."""
    pin = next(p for p, _, k in lg.checks if k == "SETUPHOLD")
    ports = [p for p in lg.inputs] + [o for o, _ in lg.outputs]
    (run_dir / "net.v").write_text(
        f"module top ({', '.join(p.lower() for p in ports)});\n"
        f"  input {', '.join(p.lower() for p in lg.inputs)};\n"
        f"  output {', '.join(o.lower() for o, _ in lg.outputs)};\n"
        f"  {cell} u ({', '.join(f'.{p}({p.lower()})' for p in ports)});\nendmodule\n")
    slew = float(CH["constraint_slews"][0])
    out = sta(f"read_liberty {{{lib_path}}}\nread_verilog net.v\nlink_design top\n"
              f"create_clock -name clk -period 10 [get_ports {lg.clock.lower()}]\n"
              f"set_clock_transition {slew} [get_clocks clk]\n"
              f"set_input_delay 2 -clock clk [get_ports {pin.lower()}]\n"
              f"set_input_transition {slew} [all_inputs]\n"
              f"report_checks -path_delay max -to u/{pin} -digits 4\n"
              f"report_checks -path_delay min -to u/{pin} -digits 4\n"
              f"report_check_types -min_pulse_width -verbose -digits 4\n", run_dir)
    got = {}
    for what, pat in (("setup", r"(-?[\d.]+)\s+[-\d.]+\s+library setup time"),
                      ("hold", r"(-?[\d.]+)\s+[-\d.]+\s+library hold time"),
                      ("high", r"([\d.]+)\s+required pulse width \(high\)"),
                      ("low", r"([\d.]+)\s+required pulse width \(low\)")):
        m = re.search(pat, out)
        if m:
            got[what] = float(m.group(1))
    return got


@pytest.mark.sequential
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_sees_the_flop_checks(flops, corner, tmp_path):
    """OpenSTA reads the flop's Liberty and checks setup and hold against its tables (the worse
    of the rise and fall constraint at the first slews; the report gives -setup) and the pulse
    widths; with the setup group removed from a copy it reports no setup time."""
    lib = liberty.read(flops.committed[corner])
    for cell in flops.cells:
        lg = flops.logic[cell]
        pin = next(p for p, _, k in lg.checks if k == "SETUPHOLD")
        got = flop_checks(flops.committed[corner], cell, lg, tmp_path)
        tim = {t["timing_type"]: t for t in lib["cells"][cell]["pins"][pin]["timing"]}
        setup = max(tim[f"setup_{lg.edge}"][k]["values"][0][0] for k in liberty.CONSTRAINT_TABLES)
        hold = max(tim[f"hold_{lg.edge}"][k]["values"][0][0] for k in liberty.CONSTRAINT_TABLES)
        ck = lib["cells"][cell]["pins"][lg.clock]
        assert got.get("setup") == pytest.approx(-setup, abs=6e-5), got
        assert got.get("hold") == pytest.approx(hold, abs=6e-5), got
        # OpenSTA reports the tighter of the two pulse checks
        levels = [lv for lv in ("high", "low") if lv in got]
        assert levels, got
        for level in levels:
            assert got[level] == pytest.approx(ck[f"min_pulse_width_{level}"], abs=6e-5), got
        # twin: no setup group, no setup check
        text = flops.committed[corner].read_text()
        cut = drop_group(text, f'timing_type : "setup_{lg.edge}";', text.index(f'cell ("{cell}")'))
        (tmp_path / "cut.lib").write_text(cut)
        assert "setup" not in flop_checks(tmp_path / "cut.lib", cell, lg, tmp_path)


def drop_group(text: str, inside: str, after: int = 0) -> str:
    """Liberty text without the first group after `after` that holds the line `inside` directly
    (each flop's own: the library holds several)."""
    k = text.index(inside, after)
    start = text.rindex("{", 0, k)
    start = text.rindex("\n", 0, start) + 1
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
        i += 1
    return text[:start] + text[i + 2:]


@pytest.mark.sequential
def test_halved_constraint_in_file_is_caught(flops, tmp_path):
    """A setup entry halved in a copy of the file: OpenSTA still reads it, the committed-vs-fresh
    comparison does not pass it."""
    corner = CORNERS[0]
    text = flops.committed[corner].read_text()
    m = re.search(r'timing_type : "setup_\w+";\s*rise_constraint \("\w+"\) \{.*?values \("(-?[0-9.]+)',
                  text, re.S)
    v = float(m.group(1))
    bad = tmp_path / "halved.lib"
    bad.write_text(text[:m.start(1)] + liberty.fmt(v / 2) + text[m.end(1):])
    sta(f"read_liberty {{{bad}}}", tmp_path)
    found = liberty.compare(flops_of(liberty.read(bad)), flops_of(liberty.read(flops.fresh[corner])),
                            REL, ABS)
    assert any("rise_constraint[0][0]" in b and "setup_" in b for b in found), found


# ------------------------------------------------------------------ a flop with a clear (SDFFR)
#
# SDFFR010 (issue 9): a scan mux and an active-low asynchronous clear.  Until its description is
# in the width map it is characterized from its source CDL with its logic from
# tests/cases/char/SDFFR_logic.sym, at tt alone (one corner's 2 minutes on one core); from then
# on the session's fresh views (every corner) stand for it.

CLEAR_STUB = CASES / "SDFFR_logic.sym"
TT = next(c for c, v in S["corners"].items() if v["process"] == "tt")
WINDOW = [float(x) for x in S["limits"]["clear_delay_window"]]


def clear_logic(text: str | None = None):
    t = CLEAR_STUB.read_text() if text is None else text
    return symbolic.logic(symbolic.parse_text(t, CLEAR_STUB), "SDFFR010")


def test_clear_flop_cases_from_the_logic():
    """What SDFFR's Logic makes of its checks: D decides only with SE=0, SI only with SE=1, SE
    only where D and SI differ, each with RN idle (1) and for both edges and kinds; RN's
    recovery and removal are of its release (rise) alone, in the data states that load a 1
    (the forced bit being 0), recovery capturing it and removal keeping the 0; the clear's
    states are the clock low with the data in each next-state class and the clock high; the
    clock's power groups are the eight Q-still states and one under a held clear."""
    f = seq.FlopLogic(clear_logic())
    assert (f.active, f.forces, f.idle) == ({"RN": 0}, {"RN": 0}, {"RN": 1})
    for kind in ("setup", "hold"):
        for p0, p1 in ((0, 1), (1, 0)):
            cases = {pin: f.check_cases(pin, kind, p0, p1) for pin in ("D", "SI", "SE")}
            assert all(dict(c.env)["RN"] == 1 for cs in cases.values() for c in cs)
            assert {dict(c.env)["SE"] for c in cases["D"]} == {0}
            assert {dict(c.env)["SE"] for c in cases["SI"]} == {1}
            assert cases["SE"] and all(dict(c.env)["D"] != dict(c.env)["SI"] for c in cases["SE"])
            # the captured value is the pin's new one (setup) or its old one (hold)
            for pin in ("D", "SI"):
                assert {c.expect for c in cases[pin]} == {p1 if kind == "setup" else p0}
    assert f.check_edges("RN", "RECREM") == [("rise_constraint", 0, 1)]
    loads_one = {(1, 0, 0), (1, 1, 0), (0, 1, 1), (1, 1, 1)}
    rec, rem = f.check_cases("RN", "recovery", 0, 1), f.check_cases("RN", "removal", 0, 1)
    for cases, expect in ((rec, 1), (rem, 0)):
        assert {(dict(c.env)["D"], dict(c.env)["SI"], dict(c.env)["SE"]) for c in cases} == loads_one
        assert all("RN" not in dict(c.env) and c.q0 == 0 and c.expect == expect for c in cases)
    assert [(f.ns(env, 1), env["RN"], ck) for env, ck in f.async_cases("RN")] == [(0, 1, 0), (1, 1, 0), (0, 1, 1)]
    assert len(f.every_async_case("RN")) == 16
    groups = f.clock_groups()
    assert [w for w, _ in groups][-1] == "!RN&!Q" and len(groups) == 9
    assert all(env["RN"] == 0 and q == 0 for env, q in groups[-1][1])
    assert all("&RN&" in w for w, _ in groups[:-1])


def test_preset_and_active_high_clear_from_the_logic():
    """The same machinery from other Logic: an active-low preset SN forces a 1 (its recovery
    cases load a 0, its power group under the held preset is "!SN&Q"); an active-high clear R
    is released by its fall (fall_constraint)."""
    pre = clear_logic(CLEAR_STUB.read_text().replace("RN", "SN").replace("CLEAR !SN", "PRESET !SN")
                      .replace("ARC SN Q clear", "ARC SN Q preset"))
    f = seq.FlopLogic(pre)
    assert (f.active, f.forces) == ({"SN": 0}, {"SN": 1})
    assert f.check_edges("SN", "RECREM") == [("rise_constraint", 0, 1)]
    assert {c.expect for c in f.check_cases("SN", "recovery", 0, 1)} == {0}
    assert f.clock_groups()[-1][0] == "!SN&Q"
    hi = clear_logic(CLEAR_STUB.read_text().replace("RN", "R").replace("CLEAR !R", "CLEAR R")
                     .replace("PULSE R LOW", "PULSE R HIGH"))
    g = seq.FlopLogic(hi)
    assert (g.active, g.idle) == ({"R": 1}, {"R": 0})
    assert g.check_edges("R", "RECREM") == [("fall_constraint", 1, 0)]
    assert g.clock_groups()[-1][0] == "R&!Q"


def result_diffs(lib: dict, r: char.CellResult, lg) -> list[str]:
    """Every figure of the characterization `r` of a flop against the Liberty read back
    (`lib`, liberty.read): each arc's tables (and no others) and its internal power, each
    constraint check's tables, the pulse widths, each input's capacitances and own power per
    `when`, the leakage per state, each table's axes; as the writer rounds them."""
    bad = []
    c = lib["cells"].get(r.cell)
    if c is None:
        return [f"{r.cell}: not in the Liberty"]
    pins = c["pins"]

    def tab(where, got, want, i1, i2):
        if got is None:
            bad.append(f"{where}: missing")
            return
        if got["index_1"] != [liberty.round_sig(x) for x in i1] or \
                got["index_2"] != [liberty.round_sig(x) for x in i2]:
            bad.append(f"{where}: axes {got['index_1']} x {got['index_2']}")
        if got["values"] != [[liberty.round_sig(x) for x in row] for row in want]:
            bad.append(f"{where}: {got['values']} vs {want}")

    for a in r.arcs:
        t = [x for x in pins[a.output]["timing"] if (x.get("related_pin"), x.get("timing_type")) ==
             (a.related, a.timing_type)]
        if len(t) != 1 or t[0].get("timing_sense") != a.sense:
            bad.append(f"{a.output} {a.timing_type} from {a.related}: {len(t)} groups, {t and t[0].get('timing_sense')}")
            continue
        if [k for k in liberty.TIMING_TABLES if k in t[0]] != [k for k in liberty.TIMING_TABLES if k in a.tables]:
            bad.append(f"{a.output} {a.timing_type} from {a.related}: tables {sorted(t[0])}")
        for k in (k for k in liberty.TIMING_TABLES if k in a.tables):
            tab(f"{a.output} {a.timing_type} {k}", t[0].get(k), a.tables[k], r.slews, r.loads)
        pw = [x for x in pins[a.output]["internal_power"] if x.get("related_pin") == a.related]
        for k in (k for k in liberty.POWER_TABLES if k in a.tables):
            tab(f"{a.output} power from {a.related} {k}", pw[0].get(k) if len(pw) == 1 else None,
                a.tables[k], r.slews, r.loads)
    for cr in r.constraints:
        t = [x for x in pins[cr.pin]["timing"] if (x.get("related_pin"), x.get("timing_type")) ==
             (cr.related, cr.timing_type)]
        if len(t) != 1 or [k for k in liberty.CONSTRAINT_TABLES if k in t[0]] != list(cr.tables):
            bad.append(f"{cr.pin} {cr.timing_type}: {len(t)} groups {t and sorted(t[0])}")
            continue
        for k, v in cr.tables.items():
            tab(f"{cr.pin} {cr.timing_type} {k}", t[0].get(k), v, r.constraint_slews, r.constraint_slews)
    for (p, level), v in r.pulses.items():
        if pins[p].get(f"min_pulse_width_{level}") != liberty.round_sig(v):
            bad.append(f"{p} min_pulse_width_{level}: {pins[p].get(f'min_pulse_width_{level}')} vs {v}")
    for p, (rc, fc) in r.caps.items():
        got = tuple(pins[p].get(k) for k in ("capacitance", "rise_capacitance", "fall_capacitance"))
        if got != tuple(liberty.round_sig(x) for x in (max(rc, fc), rc, fc)):
            bad.append(f"{p} capacitance {got} vs {(rc, fc)}")
    for p in lg.inputs:
        want = [(w.when, w.rise, w.fall) for w in r.pin_power if w.pin == p]
        got = pins[p]["internal_power"]
        if [g.get("when") for g in got] != [w for w, _, _ in want]:
            bad.append(f"{p} power groups {[g.get('when') for g in got]} vs {[w for w, _, _ in want]}")
            continue
        for g, (w, rise, fall) in zip(got, want):
            tab(f"{p} rise_power when {w}", g.get("rise_power"), [rise], r.slews, [])
            tab(f"{p} fall_power when {w}", g.get("fall_power"), [fall], r.slews, [])
    if [(x["when"], x["value"]) for x in c["leakage"]] != [(w, liberty.round_sig(v)) for w, v in r.leakage]:
        bad.append(f"leakage {c['leakage'][:3]}... vs {r.leakage[:3]}...")
    return bad


def hand_clear_result(lg) -> char.CellResult:
    """A made-up characterization of SDFFR010 with every entry a flop with a clear has, its
    figures all different (so that an entry read in another's place shows)."""
    slews, loads = [float(x) for x in CH["slews"]], [float(x) for x in CH["loads"]]
    cs = [float(x) for x in CH["constraint_slews"]]
    n = itertools.count(1)

    def grid(rows, cols, scale):
        return [[round(scale * next(n), 6) for _ in cols] for _ in rows]
    f = seq.FlopLogic(lg)
    r = char.CellResult(lg.name, TT, "", "", slews, loads, constraint_slews=cs)
    ck = char.ArcResult("CK", "Q", "non_unate", {}, timing_type="rising_edge")
    for k in liberty.TIMING_TABLES + liberty.POWER_TABLES:
        ck.tables[k] = grid(slews, loads, 0.001)
    clear = char.ArcResult("RN", "Q", "positive_unate", {}, timing_type="clear")
    for k in ("cell_fall", "fall_transition", "fall_power"):
        clear.tables[k] = grid(slews, loads, 0.001)
    r.arcs = [ck, clear]
    for pin, rel, check in lg.checks:
        for kind in CHECKS[check]:
            cr = char.ConstraintResult(pin, rel, f"{kind}_rising")
            for table, _, _ in f.check_edges(pin, check):
                cr.tables[table] = grid(cs, cs, -0.0007 if kind in ("hold", "removal") else 0.0009)
            r.constraints.append(cr)
    r.pulses = {(p, lv): 0.1 + 0.01 * next(n) for p, lv in lg.pulses}
    r.caps = {p: (0.001 * next(n), 0.001 * next(n)) for p in lg.inputs}
    r.pin_power = [char.PinPower("CK", w, [0.001 * next(n) for _ in slews], [0.001 * next(n) for _ in slews])
                   for w, _ in f.clock_groups()]
    r.pin_power += [char.PinPower(p, None, [0.001 * next(n) for _ in slews], [0.001 * next(n) for _ in slews])
                    for p in lg.data_inputs]
    r.leakage = []
    for bits in itertools.product((0, 1), repeat=len(lg.inputs)):
        env = dict(zip(lg.inputs, bits))
        for q in ((0,) if async_state(lg, {**env, "IQ": 0}) is not None else (0, 1)):
            r.leakage.append((f._leak_when(env, q), 0.001 * next(n)))
    return r


def clear_damages(lib: dict, cell: str, damage: str) -> dict:
    """A copy of `lib` with one entry of the flop with a clear damaged."""
    t = copy.deepcopy(lib)
    c = t["cells"][cell]
    q, rn = c["pins"]["Q"], c["pins"]["RN"]
    clear = next(x for x in q["timing"] if x.get("timing_type") == "clear")
    rec = {x["timing_type"]: x for x in rn["timing"]}
    if damage == "recovery_removal_swapped":
        rec["recovery_rising"]["timing_type"], rec["removal_rising"]["timing_type"] = "removal_rising", "recovery_rising"
    elif damage == "recovery_edge":
        rec["recovery_rising"]["fall_constraint"] = rec["recovery_rising"].pop("rise_constraint")
    elif damage == "removal_dropped":
        rn["timing"].remove(rec["removal_rising"])
    elif damage == "clear_halved":
        clear["cell_fall"]["values"][1][2] /= 2
    elif damage == "clear_sense":
        clear["timing_sense"] = "negative_unate"
    elif damage == "clear_edge":
        clear["cell_rise"] = clear.pop("cell_fall")
    elif damage == "clear_power_dropped":
        q["internal_power"] = [x for x in q["internal_power"] if x.get("related_pin") != "RN"]
    elif damage == "ff_clear":
        c["ff"]["clear"] = "RN"
    elif damage == "ff_next_state":
        c["ff"]["next_state"] = "(SI&!SE)|(D&SE)"
    elif damage == "rn_pulse_dropped":
        del rn["min_pulse_width_low"]
    elif damage == "rn_power_dropped":
        rn["internal_power"] = []
    elif damage == "rn_cap":
        rn["rise_capacitance"] *= 2
    elif damage == "ck_held_clear_dropped":
        c["pins"]["CK"]["internal_power"].pop()
    elif damage == "leak_forced":
        c["leakage"] = [x for x in c["leakage"] if "!RN" not in x["when"]] + \
            [{**x, "when": x["when"].replace("!Q", "Q")} for x in c["leakage"] if "!RN" in x["when"]]
    return t


CLEAR_DAMAGES = ["recovery_removal_swapped", "recovery_edge", "removal_dropped", "clear_halved",
                 "clear_sense", "clear_edge", "clear_power_dropped", "ff_clear", "ff_next_state",
                 "rn_pulse_dropped", "rn_power_dropped", "rn_cap", "ck_held_clear_dropped", "leak_forced"]


def clear_found(lib: dict, r: char.CellResult, lg) -> list[str]:
    return logic_diffs(lib, r.cell, lg) + result_diffs(lib, r, lg)


def test_clear_flop_liberty_round_trip_by_hand(tmp_path):
    """A made-up SDFFR010 characterization through char.to_liberty, the writer and the reader:
    every entry comes back as characterized (ff clear, the clear arc's fall tables and power,
    recovery and removal of RN's rise, RN's pulse width, capacitance and power, the clock's
    power under a held clear, leakage with the clear held), the text is the same twice, and
    each damaged copy is caught."""
    lg = clear_logic()
    r = hand_clear_result(lg)
    lib = char.to_liberty(TT, [r], {lg.name: 10.0}, "hand", {lg.name: 0.1}, {lg.name: lg})
    text = liberty.dumps(lib)
    assert text == liberty.dumps(char.to_liberty(TT, [hand_clear_result(lg)], {lg.name: 10.0}, "hand",
                                                 {lg.name: 0.1}, {lg.name: lg}))
    got = liberty.loads(text)
    assert got["cells"][lg.name]["ff"]["clear"] == "!RN"
    assert clear_found(got, r, lg) == []
    for damage in CLEAR_DAMAGES:
        assert clear_found(clear_damages(got, lg.name, damage), r, lg), damage


@dataclass
class ClearFlops:
    libs: dict[str, Path]                  # corner -> Liberty holding the flops
    results: dict[tuple[str, str], char.CellResult]   # (cell, corner) -> its characterization
    cells: list[str]
    logic: dict
    source: str                            # "views" or "source CDL"


@pytest.fixture(scope="session")
def clear_flops(request, tmp_path_factory) -> ClearFlops:
    defs = char.cell_defs()
    cells = [c for c, d in defs.items() if d.kind == "seq" and (d.seq.clear or d.seq.preset)]
    if cells:
        fresh = request.getfixturevalue("fresh")
        res = {(x.cell, r.corner): x for r in fresh.results for x in r.cells if x.cell in cells}
        return ClearFlops(dict(fresh.libs), res, cells, {c: defs[c] for c in cells}, "views")
    # no flop with a clear in the width map yet: SDFFR010 from its source CDL at tt (see above)
    out = tmp_path_factory.mktemp("clear_flops")
    lg = clear_logic()
    job = char.Job(lg.name, str((ROOT / "views" / "cdl" / f"{lg.name}.cdl").resolve()), lg.name, lg)
    (r,) = char.run_corners([TT], [job], out / "run")
    c = r.cells[0]
    print(f"\n{lg.name} {r.corner}: {c.seconds:.1f} s on one core, {c.runs} runs (models "
          f"{r.load_seconds:.1f} s); " + ", ".join(f"{k} {v:.1f} s" for k, v in c.phases.items()))
    lib = char.to_liberty(r.corner, r.cells, {lg.name: 38 * float(S["frame"]["site"]["width"])},
                          "source CDL (SDFFR010 before its layout)", char.max_capacitances([r], {lg.name: lg}),
                          {lg.name: lg})
    path = liberty.write(lib, out / f"{LIBNAME}__{r.corner}.lib")
    return ClearFlops({r.corner: path}, {(lg.name, r.corner): c}, [lg.name], {lg.name: lg}, "source CDL")


def clear_corners(cf: ClearFlops) -> list[str]:
    return [c for c in CORNERS if c in cf.libs]


@pytest.mark.sequential
def test_clear_flop_liberty(clear_flops):
    """Each flop with a clear, at each corner it was characterized at: its Liberty says what
    its description says (every entry type: ff clear, the clear arc, recovery and removal,
    the pulse widths, RN's and CK's power groups, leakage with the clear held), reads back
    as characterized, and its damaged copies are caught."""
    for corner in clear_corners(clear_flops):
        lib = liberty.read(clear_flops.libs[corner])
        for cell in clear_flops.cells:
            lg, r = clear_flops.logic[cell], clear_flops.results[cell, corner]
            assert clear_found(lib, r, lg) == [], (cell, corner)
            for damage in CLEAR_DAMAGES:
                assert clear_found(clear_damages(lib, cell, damage), r, lg), (cell, corner, damage)


def at_figure(table: dict) -> float:
    """A table's value at the figure point (slew and load on its axes)."""
    fs, fl = float(CH["figure_slew"]), float(CH["figure_load"])
    return table["values"][table["index_1"].index(fs)][table["index_2"].index(fl)]


def window_diffs(delay: float, window: list[float] = WINDOW) -> list[str]:
    """The clear's delay (ns) against the sanity window limits.clear_delay_window."""
    lo, hi = window
    return [] if lo <= delay <= hi else [f"clear delay {delay} ns outside [{lo}, {hi}]"]


def recrem_diffs(rec: list[list[float]], rem: list[list[float]]) -> list[str]:
    """Recovery and removal of one release edge, entry by entry: their sum is the window in
    which a release neither makes the capture nor is removed in time; it must be positive (a
    release cannot do both), which a swap of the two with a sign slip would break."""
    return [f"[{i}][{j}] recovery {a} + removal {b} <= 0" for i, (ra, rb) in enumerate(zip(rec, rem))
            for j, (a, b) in enumerate(zip(ra, rb)) if a + b <= 0]


def growth_diffs(rows: list[list[float]]) -> list[str]:
    """A delay or transition table whose rows do not grow with the load (a load axis read
    backwards, or the load not reaching the output measured)."""
    return [f"row {i}: {a} then {b}" for i, row in enumerate(rows) for a, b in zip(row, row[1:]) if b <= a]


@pytest.mark.parametrize("step_fs,ok", [(0, False), (-1, False), (1, True)])
def test_growth_twins(step_fs, ok):
    """One entry 1 fs below, equal to, 1 fs above the one before it."""
    rows = [[0.5, 0.6, 0.7], [0.55, 0.65, 0.65 + step_fs * 1e-6]]
    assert (growth_diffs(rows) == []) is ok


@pytest.mark.parametrize("off_ps,ok", [(1, False), (-1, True)])
def test_clear_window_twins(off_ps, ok):
    """A clear delay 1 ps past / inside either end of limits.clear_delay_window."""
    lo, hi = WINDOW
    assert (window_diffs(hi + off_ps * 1e-3) == []) is ok
    assert (window_diffs(lo - off_ps * 1e-3) == []) is ok


@pytest.mark.parametrize("sum_ps,ok", [(-1, False), (0, False), (1, True)])
def test_recrem_window_twins(sum_ps, ok):
    """Recovery and removal summing to 1 ps below, at and above zero at one entry."""
    rec = [[0.05, -0.04], [0.03, 0.02]]
    rem = [[0.01, 0.04 + sum_ps * 1e-3], [0.01, 0.01]]
    assert (recrem_diffs(rec, rem) == []) is ok


@pytest.mark.sequential
def test_clear_flop_figures_are_sane(clear_flops):
    """At tt: the clear's delay at the figure point lies in limits.clear_delay_window (SDFFR010's
    source CDL: 663 ps, the clock low: the kit's sdfrtp_1 645-750 ps); its delay and transition
    grow with the load at every slew; every recovery/removal pair leaves a positive window
    (the source CDL: recovery -0.11 to -0.01 ns, removal 0.08 to 0.15 ns: the release is decided
    after the clock edge, where the master's clocked feedback takes over the cleared bit)."""
    lib = liberty.read(clear_flops.libs[TT])
    for cell in clear_flops.cells:
        lg = clear_flops.logic[cell]
        pins = lib["cells"][cell]["pins"]
        for rel, out, ttype, _ in lg.timing:
            if ttype not in ASYNC_TYPES:
                continue
            t = next(x for x in pins[out]["timing"] if x.get("timing_type") == ttype)
            delay = next(k for k in ("cell_rise", "cell_fall") if k in t)
            assert window_diffs(at_figure(t[delay])) == [], (cell, rel)
            for k in (delay, delay.replace("cell_", "") + "_transition"):
                assert growth_diffs(t[k]["values"]) == [], (cell, k)
        for pin, rel, check in lg.checks:
            if check != "RECREM":
                continue
            g = {x["timing_type"]: x for x in pins[pin]["timing"]}
            for tab in liberty.CONSTRAINT_TABLES:
                if tab in g[f"recovery_{lg.edge}"]:
                    assert recrem_diffs(g[f"recovery_{lg.edge}"][tab]["values"],
                                        g[f"removal_{lg.edge}"][tab]["values"]) == [], (cell, pin)


_EVERY_STATE = """\
import json, pickle, sys
from pathlib import Path
sys.path.insert(0, sys.argv[1])
from kisym import char, seq
from kisym.logic import ASYNC_TYPES
job = pickle.loads(Path(sys.argv[2]).read_bytes())
b = char.Bench(sys.argv[3], [job], Path(sys.argv[4]))
f = seq.Flop(b, 0)
print(json.dumps({rel: f.async_point(rel, *b.fig, f.every_async_case(rel))
                  for rel, _, ttype, _ in job.logic.timing if ttype in ASYNC_TYPES}))
"""


def every_state(r: char.CellResult, lg, corner: str, run: Path) -> dict[str, dict[str, float]]:
    """The clear's (preset's) delay, transition and energy at the figure point, each the
    largest over every data state at both clock levels (seq.Flop.every_async_case), on the
    netlist the cell was characterized from, in a process of its own (libngspice holds one
    deck a process)."""
    import json
    import pickle
    import sys
    run.mkdir(parents=True, exist_ok=True)
    (run / "job.pkl").write_bytes(pickle.dumps(char.Job(r.cell, r.netlist, r.subckt, lg)))
    p = subprocess.run([sys.executable, "-c", _EVERY_STATE, str(ROOT), str(run / "job.pkl"), corner,
                        str(run / "bench")], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr[-3000:]
    return json.loads(p.stdout.strip().splitlines()[-1])


def covers_diffs(lib_arc: dict, every: dict[str, float]) -> list[str]:
    """The clear arc's figure-point entries against the largest over every state: delay and
    transition within liberty_abs (or liberty_rel), energy within liberty_rel, either way (the
    tables' states stand for all of them: not less, and not more, being some of them)."""
    bad = []
    for key, tab, is_time in (("delay", "cell_", True), ("trans", "_transition", True), ("energy", "_power", False)):
        k = next(x for x in lib_arc if x.startswith(tab) or x.endswith(tab))
        a, b = at_figure(lib_arc[k]), every[key]
        if abs(a - b) > max(REL * abs(b), ABS if is_time else 0.0):
            bad.append(f"{k} at the figure point {a} vs {b} over every state")
    return bad


@pytest.mark.parametrize("change,ok", [("delay -past", False), ("delay +past", False), ("delay -inside", True),
                                       ("energy -past", False), ("energy +inside", True)])
def test_covers_twins(change, ok):
    """The figure-point entries moved just past / inside the tolerance against every state's
    largest (a delay of 0.02 ns, where liberty_abs binds; an energy by liberty_rel)."""
    fs, fl = float(CH["figure_slew"]), float(CH["figure_load"])

    def t(v):
        return {"index_1": [fs], "index_2": [fl], "values": [[v]]}
    every = {"delay": 0.02, "trans": 0.3, "energy": 0.15}
    kind, amount = change.split()
    step = {"delay": {"past": PAST_PS, "inside": INSIDE_PS}, "energy": {"past": PAST_REL * 0.15,
                                                                       "inside": INSIDE_REL * 0.15}}
    d = (1 if amount[0] == "+" else -1) * step[kind][amount[1:]]
    arc = {"cell_fall": t(every["delay"] + (d if kind == "delay" else 0)), "fall_transition": t(0.3),
           "fall_power": t(every["energy"] + (d if kind == "energy" else 0))}
    assert (covers_diffs(arc, every) == []) is ok


@pytest.mark.sequential
def test_clear_tables_stand_for_every_state(clear_flops, tmp_path):
    """At tt, figure point: the clear's tables, taken over three states (seq.Flop.async_cases:
    the clock low with the data in each next-state class, the clock high), equal the largest
    over all sixteen (eight data states, both clock levels): no state the reduction drops is
    worse."""
    lib = liberty.read(clear_flops.libs[TT])
    for cell in clear_flops.cells:
        lg, r = clear_flops.logic[cell], clear_flops.results[cell, TT]
        every = every_state(r, lg, TT, tmp_path / cell)
        for rel, out, ttype, _ in lg.timing:
            if ttype in ASYNC_TYPES:
                arc = next(x for x in lib["cells"][cell]["pins"][out]["timing"]
                           if (x.get("related_pin"), x.get("timing_type")) == (rel, ttype))
                pw = next(x for x in lib["cells"][cell]["pins"][out]["internal_power"]
                          if x.get("related_pin") == rel)
                assert covers_diffs({**arc, **pw}, every[rel]) == [], (cell, rel)


def recrem_sta(lib_path: Path, cell: str, lg, pin: str, run_dir: Path) -> dict[str, float]:
    """OpenSTA on a one-flop netlist, `pin` released by an input port, every transition at the
    first constraint slew: the library recovery and removal times it reports (4 digits)."""
    ports = list(lg.inputs) + [o for o, _ in lg.outputs]
    (run_dir / "net.v").write_text(
        f"module top ({', '.join(p.lower() for p in ports)});\n"
        f"  input {', '.join(p.lower() for p in lg.inputs)};\n"
        f"  output {', '.join(o.lower() for o, _ in lg.outputs)};\n"
        f"  {cell} u ({', '.join(f'.{p}({p.lower()})' for p in ports)});\nendmodule\n")
    slew = float(CH["constraint_slews"][0])
    out = sta(f"read_liberty {{{lib_path}}}\nread_verilog net.v\nlink_design top\n"
              f"create_clock -name clk -period 10 [get_ports {lg.clock.lower()}]\n"
              f"set_clock_transition {slew} [get_clocks clk]\n"
              f"set_input_delay 2 -clock clk [get_ports {pin.lower()}]\n"
              f"set_input_transition {slew} [all_inputs]\n"
              f"report_checks -path_delay max -to u/{pin} -digits 4\n"
              f"report_checks -path_delay min -to u/{pin} -digits 4\n", run_dir)
    got = {}
    for what in ("recovery", "removal"):
        m = re.search(rf"(-?[\d.]+)\s+[-\d.]+\s+library {what} time", out)
        if m:
            got[what] = float(m.group(1))
    return got


@pytest.mark.sequential
def test_sta_sees_recovery_and_removal(clear_flops, tmp_path):
    """OpenSTA reads the recovery and removal of each RECREM pin as the Liberty's release-edge
    tables give them at the first slews (it reports -recovery, as it does -setup); with the
    recovery group removed from a copy it reports no recovery time."""
    corner = TT
    lib = liberty.read(clear_flops.libs[corner])
    for cell in clear_flops.cells:
        lg = clear_flops.logic[cell]
        for pin, _, check in lg.checks:
            if check != "RECREM":
                continue
            tim = {t["timing_type"]: t for t in lib["cells"][cell]["pins"][pin]["timing"]}
            (tab, _, _), = seq.FlopLogic(lg).check_edges(pin, check)
            got = recrem_sta(clear_flops.libs[corner], cell, lg, pin, tmp_path)
            assert got.get("recovery") == pytest.approx(-tim[f"recovery_{lg.edge}"][tab]["values"][0][0], abs=6e-5), got
            assert got.get("removal") == pytest.approx(tim[f"removal_{lg.edge}"][tab]["values"][0][0], abs=6e-5), got
            cut = drop_group(clear_flops.libs[corner].read_text(), f'timing_type : "recovery_{lg.edge}";')
            (tmp_path / "cut.lib").write_text(cut)
            assert "recovery" not in recrem_sta(tmp_path / "cut.lib", cell, lg, pin, tmp_path)


class _Ng:
    def __init__(self):
        self.lines = []

    def cmd(self, line):
        self.lines.append(line)


@pytest.mark.parametrize("extra,ok", [(0, True), (1, False)])
def test_pwl_line_twins(extra, ok):
    """A PWL whose `alter` is the longest ngspice takes whole (bench.Bench.MAX_LINE) is sent;
    one point more is refused before ngspice can cut it."""
    fake = type("B", (), {"vdd": 3.3, "_low": set(), "ng": _Ng(), "MAX_LINE": char.bench.Bench.MAX_LINE})()

    def pwl(n):
        return [x for k in range(n) for x in (1.23456e-8 + k * 1.11111e-10, 1.23456)]

    def length(n):
        return len("alter @vin_0_ck[pwl] = [ " + " ".join(f"{x:.6g}" for x in pwl(n)) + " ]")
    n = max(k for k in range(1, 200) if length(k) <= char.bench.Bench.MAX_LINE)
    if ok:
        char.bench.Bench.set_input(fake, 0, "CK", pwl(n + extra))
        assert len(fake.ng.lines[-1]) <= char.bench.Bench.MAX_LINE
    else:
        with pytest.raises(char.CharError, match="over the 1000"):
            char.bench.Bench.set_input(fake, 0, "CK", pwl(n + extra))


@pytest.mark.parametrize("mpw,ok", [(0.60, True), (0.65, False), (None, True)])
def test_preamble_outlasts_the_clock_pulse_width(mpw, ok):
    """The preamble's one clock pulse (seq.PRE_ACTIVE) stores the run's bit only when it outlasts
    the clock's min_pulse_width with seq.PRE_MARGIN to spare: 0.60 ns passes, 0.65 ns is
    refused (0.8 ns / 1.25 = 0.64 ns lies between)."""
    assert (seq.PRE_ACTIVE, seq.PRE_MARGIN) == (0.8e-9, 1.25)
    if ok:
        seq.preamble_check("X", "tt", mpw)
    else:
        with pytest.raises(char.CharError, match="preamble"):
            seq.preamble_check("X", "tt", mpw)

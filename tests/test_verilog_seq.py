"""A flop's Verilog model against its Liberty (R8.5, issue 8 item 4): its CK->Q paths and its
timing checks ($setuphold per data edge, $width per clock level, later $recrem) hold the
Liberty's figures at the figure point, at every corner, as the bench's own readers find them
(tests/bench/vread.py: the file run through a preprocessor under each corner's defines, the
specparams resolved, the Liberty read with libread and interpolated by the bench); and the
model, simulated in Icarus, times its output edges as the Liberty does and turns the stored bit
X for a data edge just inside a check's window, not for one just outside (seqchecks).

The committed views hold a flop once its layout is in the width map; until then, and besides,
the model is written from a hand Liberty of EDFF010 in the agreed shape (tests/cases/verilog,
one file per corner) and EDFF's logic lines on a stub description.  Each gate has twins: a
limit moved 0.6 ps fails and 0.4 ps passes (verilog_abs is 0.5 ps), rise and fall swapped,
setup and hold swapped, a check dropped, the wrong clock edge; in simulation, a model whose
checks do not run and one whose window is 3 ps short.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest
from bench import seqchecks, seqstim, vread

from kisym import ROOT, cells, liberty, spec, symbolic, verilog

pytestmark = pytest.mark.sequential

S = spec.load()
CORNERS = list(S["corners"])
VERILOG_ABS = float(S["tolerances"]["verilog_abs"])
CASES = ROOT / "tests" / "cases" / "verilog"
CELL = "EDFF010"


def stub_logic():
    return symbolic.logic(symbolic.parse_text((CASES / "edff_stub.sym").read_text(),
                                              CASES / "edff_stub.sym"), CELL)


def hand_libs() -> dict[str, Path]:
    return {c: CASES / f"edff010__{c}.lib" for c in CORNERS}


def hand_texts() -> dict[str, str]:
    return {c: p.read_text() for c, p in hand_libs().items()}


@pytest.fixture(scope="module")
def hand_model(tmp_path_factory) -> Path:
    lg = stub_logic()
    p = tmp_path_factory.mktemp("flop_model") / "edff010.v"
    verilog.write(hand_libs(), p, lambda n: lg if n == CELL else None)
    return p


def test_hand_case_covers_the_corners(tmp_path):
    """A hand Liberty for every spec corner, each read cleanly by OpenSTA."""
    for c, p in hand_libs().items():
        assert p.is_file(), f"{p}: no hand Liberty for corner {c}"
        tcl = tmp_path / "read.tcl"
        tcl.write_text(f"read_liberty {{{p}}}\nputs KISYM_READ_DONE\nexit\n")
        r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                           cwd=tmp_path, stdin=subprocess.DEVNULL)
        log = r.stdout + r.stderr
        assert r.returncode == 0 and "KISYM_READ_DONE" in r.stdout, log
        assert not re.search(r"^\s*(Error|Warning)\b", log, re.M), log


# ------------------------------------------------------------------ the text, read independently

def test_flop_model_holds_the_liberty(hand_model):
    """Every path and check of the hand model equals the hand Liberty at every corner."""
    text = hand_model.read_text()
    libs = hand_texts()
    for c in CORNERS:
        got = vread.checks(text, vread.defines_for(c, CORNERS))[CELL]
        want = vread.liberty_checks(libs[c])[CELL]
        for key in sorted(want):
            print(f"{c} {key}: Verilog {got.get(key)}, Liberty {want[key]}")
        # D and E, rising and falling data: four $setuphold; CK high and low: two $width
        assert sorted(k[0] for k in got) == ["$setuphold"] * 4 + ["$width"] * 2, sorted(got)
    assert vread.findings(text, libs, VERILOG_ABS) == []
    assert vread.check_findings(text, libs, VERILOG_ABS) == []


def test_committed_model_holds_the_liberty():
    """The committed views: every module's checks are its Liberty's (a cell with no
    constraints has no check), and every flop of the width map has its checks."""
    vtext = (ROOT / "views" / "verilog" / f"{spec.library()}.v").read_text()
    libs = {c: (ROOT / "views" / "lib" / f"{spec.library()}__{c}.lib").read_text() for c in CORNERS}
    assert vread.check_findings(vtext, libs, VERILOG_ABS) == []
    got = vread.checks(vtext, set())
    for n in cells.names():
        lg = cells.logic(n)
        if lg.kind == "seq":
            kinds = {k[:2] for k in got.get(n, {})}
            want = {("$setuphold" if kd == "SETUPHOLD" else "$recrem", p) for p, _, kd in lg.checks}
            want |= {("$width", p) for p, _ in lg.pulses}
            assert kinds == want, (n, kinds, want)


def _edit_specparam(text: str, corner: str, name: str, fn) -> str:
    """The model text with specparam `name` of `corner`'s branch set to fn(value)."""
    macro = verilog.corner_macro(corner)
    out, branch, n = [], None, 0
    for ln in text.splitlines(keepends=True):
        m = re.match(r"\s*`(ifdef|elsif)\s+(\w+)", ln)
        if m:
            branch = m.group(2)
        elif re.match(r"\s*`else", ln):
            branch = "else"
        elif re.match(r"\s*`endif", ln):
            branch = None
        here = branch == macro or (corner == CORNERS[0] and branch == "else")
        m = re.match(rf"(\s*specparam {name} = )([-0-9.eE+]+)(;.*)", ln, re.S)
        if m and here:
            ln = f"{m.group(1)}{fn(float(m.group(2))):.6f}{m.group(3)}"
            n += 1
        out.append(ln)
    assert n == 1, f"specparam {name} of {corner}: {n} lines"
    return "".join(out)


LIMITS = ["setup_D_rise", "hold_E_fall", "width_CK_high", "width_CK_low"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LIMITS)
@pytest.mark.parametrize("ps,caught", [(0.6, True), (-0.6, True), (0.4, False), (-0.4, False)])
def test_check_limit_twins(hand_model, corner, name, ps, caught):
    """One limit of one corner moved 0.6 ps either way is caught (and names that corner);
    0.4 ps is not."""
    bad = _edit_specparam(hand_model.read_text(), corner, name, lambda v: v + ps * 1e-3)
    found = vread.check_findings(bad, hand_texts(), VERILOG_ABS)
    assert bool(found) is caught, found
    assert all(x.startswith(corner) for x in found), found


def _swap(text: str, corner: str, a: str, b: str) -> str:
    va = vb = None

    def grab(name):
        def f(v):
            nonlocal va, vb
            if name == a:
                va = v
            else:
                vb = v
            return v
        return f
    _edit_specparam(text, corner, a, grab(a))
    _edit_specparam(text, corner, b, grab(b))
    return _edit_specparam(_edit_specparam(text, corner, a, lambda v: vb), corner, b,
                           lambda v: va)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("damage", ["rise/fall", "setup/hold", "dropped", "clock edge",
                                    "high/low", "path rise/fall"])
def test_check_damage_caught(hand_model, corner, damage):
    """Damaged copies the independent reading must catch: setup_D_rise and setup_D_fall
    swapped, setup and hold of D rising swapped, a $setuphold dropped, the checks on the
    falling clock edge, the CK high and low widths swapped, the CK->Q rise and fall swapped."""
    text = hand_model.read_text()
    libs = hand_texts()
    if damage == "rise/fall":
        bad = _swap(text, corner, "setup_D_rise", "setup_D_fall")
    elif damage == "setup/hold":
        bad = _swap(text, corner, "setup_D_rise", "hold_D_rise")
    elif damage == "high/low":
        bad = _swap(text, corner, "width_CK_high", "width_CK_low")
    elif damage == "dropped":
        bad = re.sub(r"\n\s*\$setuphold\([^;]*negedge E[^;]*;", "", text)
    elif damage == "clock edge":
        bad = text.replace("$setuphold(posedge CK", "$setuphold(negedge CK")
    else:
        bad = re.sub(r"\(CK => Q\) = \(([0-9.]+), ([0-9.]+)\)", r"(CK => Q) = (\2, \1)", text)
    assert bad != text
    found = vread.check_findings(bad, libs, VERILOG_ABS) + vread.findings(bad, libs, VERILOG_ABS)
    print("\n".join(found))
    assert found
    if damage in ("rise/fall", "setup/hold", "high/low"):
        assert all(x.startswith(corner) for x in found), found


def test_reader_on_cases():
    """The bench's check reader: specparams at module level and in a specify block, literal
    limits in the `timescale unit, $recrem's argument order, a limit with no specparam."""
    case = ("`timescale 100ps/1ps\nmodule M(); specparam s = 2, h = -1;\nspecify\n"
            "specparam w = 3;\n$setuphold(posedge CK &&& a, negedge D, s, h, n);\n"
            "$recrem(posedge RN, posedge CK, 4, 0.5, n);\n$width(negedge CK, w, 0, n);\n"
            "endspecify\nendmodule\n")
    got = vread.checks(case, set())["M"]
    want = {("$setuphold", "D", "fall"): (0.2, -0.1, "posedge CK"),
            ("$recrem", "RN", "rise"): (0.4, 0.05, "posedge CK"),
            ("$width", "CK", "low"): (0.3, None, None)}
    assert set(got) == set(want), got
    for k, w in want.items():
        assert got[k][2] == w[2] and all(
            (a is None and b is None) or abs(a - b) < 1e-12 for a, b in zip(got[k][:2], w[:2])), got
    with pytest.raises(ValueError, match="no specparam"):
        vread.checks(case.replace("s, h, n", "s, x, n"), set())


# ------------------------------------------------------------------ the writer refuses

def _without(text: str, pattern: str) -> str:
    new = re.sub(pattern, "", text, count=1, flags=re.S)
    assert new != text
    return new


@pytest.mark.parametrize("damage,msg", [
    ("hold", "no hold_rising group"),
    ("pulse", "no min_pulse_width_low"),
    ("logic", "states no flop"),
])
def test_writer_refuses(damage, msg):
    """A Liberty without a constraint group or a pulse width the description asks for, and a
    flop's Liberty for a cell whose description states no flop, are errors naming the cell."""
    lg = stub_logic()
    libs = hand_texts()
    c0 = CORNERS[0]
    if damage == "hold":
        libs[c0] = _without(libs[c0], r'timing \(\) \{\s*related_pin : "CK";\s*timing_type : '
                                      r'"hold_rising";.*?\n            \}\n')
    elif damage == "pulse":
        libs[c0] = _without(libs[c0], r"\s*min_pulse_width_low : [0-9.]+;")
    with pytest.raises(ValueError, match=msg) as e:
        verilog.text(libs, (lambda n: None) if damage == "logic" else
                     (lambda n: lg if n == CELL else None))
    assert CELL in str(e.value)


# ------------------------------------------------------------------ the model in Icarus

def _sim(vfile: Path, corner: str, run_dir: Path):
    fig = vread.liberty_checks(hand_libs()[corner].read_text())[CELL]
    return seqchecks.run(vfile, stub_logic(), fig, run_dir,
                         tuple(sorted(vread.defines_for(corner, CORNERS))))


@pytest.mark.parametrize("corner", CORNERS)
def test_flop_model_simulates_the_liberty(hand_model, tmp_path, corner):
    """Icarus with specify delays: a data edge MARGIN_PS inside each check's window (each side,
    each data edge, each pin; each clock pulse width) makes Q X, one MARGIN_PS outside does
    not; Q rises and falls the Liberty's cell_rise and cell_fall after the clock, to the ps."""
    res = _sim(hand_model, corner, tmp_path)
    assert len(res.cases) == 20
    assert seqchecks.findings(res) == []
    arc = vread.liberty_arcs(hand_libs()[corner].read_text())[CELL][("CK", "Q")]
    d = seqchecks.delays(res)["Q"]
    print(f"{corner}: model rise {d['rise'] * 1e3:.1f} ps fall {d['fall'] * 1e3:.1f} ps, "
          f"Liberty {arc.rise * 1e3:.1f} / {arc.fall * 1e3:.1f} ps")
    assert round(d["rise"] * 1e3) == round(arc.rise * 1e3)
    assert round(d["fall"] * 1e3) == round(arc.fall * 1e3)


@pytest.mark.parametrize("corner", CORNERS)
def test_flop_model_simulation_twins(hand_model, tmp_path, corner):
    """The simulated gate can fail: with the hand-run checks removed (Icarus runs no $setuphold)
    every inside case keeps its bit; with every setup and hold limit 3 ps smaller (each window's
    sides 3 ps further in, past MARGIN_PS) every setup-side and hold-side inside case keeps it."""
    text = hand_model.read_text()
    off = tmp_path / "off.v"
    off.write_text(re.sub(r"`ifdef __ICARUS__.*?`endif\n", "", text, flags=re.S))
    f = seqchecks.findings(_sim(off, corner, tmp_path / "off"))
    assert len(f) == 10 and all("inside" in x for x in f), f
    short = text
    for pin in ("D", "E"):
        for edge in ("rise", "fall"):
            for kind in ("setup", "hold"):
                short = _edit_specparam(short, corner, f"{kind}_{pin}_{edge}", lambda v: v - 0.003)
    p = tmp_path / "short.v"
    p.write_text(short)
    f = seqchecks.findings(_sim(p, corner, tmp_path / "short"))
    assert len(f) == 8 and all("inside" in x and "width" not in x for x in f), f


def test_flop_model_reads_in_yosys(hand_model, tmp_path):
    for extra in ([], ["-DUSE_POWER_PINS"]):
        p = subprocess.run(["yosys", "-q", "-p", f"read_verilog {' '.join(extra)} {hand_model}; "
                            f"hierarchy -check -top {CELL}; proc"], capture_output=True,
                           text=True, cwd=tmp_path, env={"PATH": __import__("os").environ["PATH"],
                                                         "TMPDIR": "/tmp"})
        assert p.returncode == 0, p.stdout + p.stderr


# ------------------------------------------------------------------ the stimulus, from the Logic

def test_stimulus_from_logic():
    """The function and check stimuli come from the Logic, not from pin names: EDFF's loads and
    holds, and those of a scan flop with an active-low clear written on a stub (SDFFR's logic)."""
    lg = stub_logic()
    assert seqstim.loads(lg, 1) == [{"D": 1, "E": 1}]
    assert seqstim.holds(lg) == [{"D": 0, "E": 0}, {"D": 1, "E": 0}]
    assert seqstim.arming(lg, "E") == ({"D": 1}, 0)
    seq = seqstim.function_steps(lg)
    assert seq.kind.count("hold") == 2 * seqstim.N_HOLD and len(seq.excursions) == 4
    assert [s["D"] for s, k in zip(seq.steps, seq.kind) if k == "hold"] == [1, 0, 1, 0, 0, 1, 0, 1]
    sd = symbolic.logic(symbolic.parse_text((CASES / "sdffr_stub.sym").read_text()), "SDFFR010")
    assert seqstim.async_idle(sd) == {"RN": 1}
    assert seqstim.holds(sd) == []
    assert {"D": 0, "SI": 1, "SE": 1} in seqstim.loads(sd, 1)
    assert seqstim.arming(sd, "SE") == ({"RN": 1, "D": 0, "SI": 1}, 0)
    assert seqstim.arming(sd, "RN")[0] == {"D": 0, "SI": 1, "SE": 1}
    steps = seqstim.function_steps(sd)
    assert all(s in steps.steps for v in (0, 1) for s in seqstim.loads(sd, v))
    # the select between two data inputs, and the clear, found from the Logic
    assert seqstim.select_pairs(lg) == [] and seq.asyncs == {}
    assert seqstim.select_pairs(sd) == [("SE", "D", "SI")]
    assert seqstim.async_cases(sd) == [("RN", 0, 0)]
    # D captured with SE low, SI shifted with SE high: each value where the other data input
    # differs, each an output edge
    bits = seqstim.stored_bits(sd, steps)
    for se in (0, 1):
        for v in (0, 1):
            assert any(x["SE"] == se and x["D"] != x["SI"] and bits[k] == v != bits[k - 1]
                       for k, x in enumerate(steps.steps) if k > 0), (se, v)
    # the clear asserted at each clock level with the bit at 1, released once before a
    # capturing edge (recovery) and once after an edge it held (removal)
    cases = {k: (a.phase, a.release) for k, a in steps.asyncs.items()}
    assert sorted(cases.values()) == [("active", "recovery"), ("inactive", "removal")]
    for k, (_, release) in cases.items():
        assert bits[k] == 1
        assert seqstim.stored_after(sd, {**steps.steps[k + 1], "RN": 1, "IQ": 0}) == 1
        assert bits[k + 1] == (1 if release == "recovery" else 0), (k, bits)


# ------------------------------------------------------------------ a second flop, from its Logic

def test_second_flop_from_logic(tmp_path):
    """SDFFR's logic on a stub (a scan mux and an active-low clear) with a hand Liberty at the
    first corner: the writer makes its model from the Logic alone (no EDFF in it), the
    independent reading finds every path and check the Liberty's ($recrem on the clear's
    release), and in Icarus every window holds, CK->Q and the clear's RN->Q are the
    Liberty's to the ps."""
    from bench import vmodel
    lg = symbolic.logic(symbolic.parse_text((CASES / "sdffr_stub.sym").read_text(),
                                            CASES / "sdffr_stub.sym"), "SDFFR010")
    c0 = CORNERS[0]
    lib = CASES / f"sdffr010__{c0}.lib"
    v = tmp_path / "sdffr010.v"
    verilog.write({c0: lib}, v, lambda n: lg)
    text, libs = v.read_text(), {c0: lib.read_text()}
    assert "$recrem(posedge RN, posedge CK" in text and "negedge RN" in text
    assert vread.findings(text, libs, VERILOG_ABS) == []
    assert vread.check_findings(text, libs, VERILOG_ABS) == []
    fig = vread.liberty_checks(libs[c0])["SDFFR010"]
    res = seqchecks.run(v, lg, fig, tmp_path / "checks")
    assert len(res.cases) == 2 * 2 * 2 * 3 + 2 * 2 + 2 * 2    # D SI SE, RN release, CK widths
    assert seqchecks.findings(res) == []
    arcs = vread.liberty_arcs(libs[c0])["SDFFR010"]
    d = seqchecks.delays(res)["Q"]
    assert round(d["rise"] * 1e3) == round(arcs[("CK", "Q")].rise * 1e3)
    assert round(d["fall"] * 1e3) == round(arcs[("CK", "Q")].fall * 1e3)
    # the clear: load 1, then RN low at 20 ns: Q falls the clear arc's cell_fall later
    wv = {"CK": [(0.0, 0), (10.0, 1), (15.0, 0)], "D": [(0.0, 1)], "SI": [(0.0, 0)],
          "SE": [(0.0, 0)], "RN": [(0.0, 1), (20.0, 0)]}
    run = vmodel.simulate_waves(v, "SDFFR010", list(wv), ["Q"], {"u": wv}, [18.0, 25.0], 30.0,
                                tmp_path / "clear")["u"]
    assert run.samples[("Q", 0)] == "1" and run.samples[("Q", 1)] == "0", run
    t_fall = [t for t, val in run.changes["Q"] if val == "0" and t >= 20.0]
    assert round((t_fall[0] - 20.0) * 1e3) == round(arcs[("RN", "Q")].fall * 1e3), run.changes


@pytest.mark.parametrize("ps,x", [(-2.0, True), (2.0, False)])
def test_clear_pulse_width_in_icarus(tmp_path, ps, x):
    """A clear pin's own pulse width (PULSE RN LOW, as SDFFR's description states it) is
    checked by the procedural checks in Icarus on its own edges, not the clock's: after a load of 1, an RN low
    pulse 2 ps shorter than min_pulse_width_low leaves the bit X, one 2 ps longer leaves it
    cleared (0).  The stub's logic lines and hand Liberty with the pulse added."""
    from bench import vmodel
    sym = (CASES / "sdffr_stub.sym").read_text().replace("PULSE CK HIGH LOW",
                                                         "PULSE CK HIGH LOW\nPULSE RN LOW")
    lg = symbolic.logic(symbolic.parse_text(sym, CASES / "sdffr_stub.sym"), "SDFFR010")
    assert ("RN", "low") in lg.pulses
    c0 = CORNERS[0]
    lib = tmp_path / "sdffr010.lib"
    width = 0.3
    lib.write_text((CASES / f"sdffr010__{c0}.lib").read_text().replace(
        "capacitance : 0.0034;\n            timing () {\n                related_pin : \"CK\";\n"
        "                timing_type : \"recovery_rising\";",
        f"capacitance : 0.0034;\n            min_pulse_width_low : {width};\n            timing () "
        "{\n                related_pin : \"CK\";\n                timing_type : \"recovery_rising\";"))
    assert f"min_pulse_width_low : {width};" in lib.read_text()
    v = tmp_path / "sdffr010.v"
    verilog.write({c0: lib}, v, lambda n: lg)
    assert vread.check_findings(v.read_text(), {c0: lib.read_text()}, VERILOG_ABS) == []
    pw = width + ps * 1e-3
    wv = {"CK": [(0.0, 0), (10.0, 1), (15.0, 0)], "D": [(0.0, 1)], "SI": [(0.0, 0)],
          "SE": [(0.0, 0)], "RN": [(0.0, 1), (20.0, 0), (20.0 + pw, 1)]}
    run = vmodel.simulate_waves(v, "SDFFR010", list(wv), ["Q"], {"u": wv}, [18.0, 25.0], 30.0,
                                tmp_path / "run")["u"]
    assert run.samples[("Q", 0)] == "1"
    assert run.samples[("Q", 1)] == ("x" if x else "0"), run


def test_writer_holds_the_ff_group_to_the_description():
    """Where the Liberty reader gives the ff group, it must state the description's flop (the
    same functions, however written): a Liberty of another flop is refused."""
    lg = stub_logic()
    trees = {c: liberty.loads(t) for c, t in hand_texts().items()}
    good = {"clocked_on": "CK", "next_state": "(E&D)|(!E&IQ)"}
    for t in trees.values():
        t["cells"][CELL]["ff"] = dict(good)
    verilog.dumps(trees, lambda n: lg)
    trees[CORNERS[-1]]["cells"][CELL]["ff"]["next_state"] = "D"
    with pytest.raises(ValueError, match=f"{CELL} \\[{CORNERS[-1]}\\].*next_state"):
        verilog.dumps(trees, lambda n: lg)
    trees[CORNERS[-1]]["cells"][CELL]["ff"] = dict(good, clear="!E")
    with pytest.raises(ValueError, match="clear"):
        verilog.dumps(trees, lambda n: lg)

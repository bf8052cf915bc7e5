"""Impossible inputs are refused with the file and line named and nothing written; a cell's logic
is read from its description; the command line explains itself (issue: hardening).

Each case damages a scratch copy of the cells folder (or of the whole project, for the command
line) and holds the message against the file and line the user must fix.  Each refusal has a
twin just inside its limit that builds."""
from __future__ import annotations

import re
import signal
import time

import pytest

import project
from kisym import cells as C
from kisym import lef, spec, symbolic

CELLS_DIR = symbolic.CELLS_DIR
MAP = "widths.map"


@pytest.fixture
def cdir(tmp_path, monkeypatch):
    """A copy of cells/ that kisym.cells reads instead of the checkout's."""
    d = tmp_path / "cells"
    d.mkdir()
    for f in CELLS_DIR.iterdir():
        d.joinpath(f.name).write_text(f.read_text())
    monkeypatch.setattr(C, "CELLS_DIR", d)
    monkeypatch.setattr(symbolic, "CELLS_DIR", d)
    return d


def map_line(d, cell: str) -> int:
    return next(n for n, ln in enumerate((d / MAP).read_text().splitlines(), 1)
                if ln.split() and ln.split()[0] == cell)


def refused(fn, path, line: int | None, *needles):
    with pytest.raises(symbolic.SymbolicError) as e:
        fn()
    msg = str(e.value)
    assert msg.startswith(f"{path}:"), msg
    if line is not None:
        assert msg.split(":")[1] == str(line), msg
    for n in needles:
        assert n in msg, msg
    return msg


# ------------------------------------------------------------------ widths.map

@pytest.mark.parametrize("width,needles", [
    ("-0.75", ("positive",)),
    ("0", ("positive",)),
    ("0.415", ("difftap.2", "0.42")),     # one grid step below the device minimum
    ("0.75x", ("bad width",)),
])
def test_map_width_below_minimum_is_refused(cdir, width, needles):
    project.edit(cdir / MAP, "WN=0.75", f"WN={width}")
    refused(lambda: C.build("INV010"), cdir / MAP, map_line(cdir, "INV010"), *needles)


def test_map_width_at_minimum_builds(cdir):
    project.edit(cdir / MAP, "WN=0.75", "WN=0.42")
    c = C.build("INV010")
    assert 0.42 in {round(r.y1 - r.y0, 3) for r in c.shapes.on("diff")}


@pytest.mark.parametrize("key,width,needles", [
    ("WP", "1.60", ("past its limit", "hvdifftap.17", "largest WP is 1.5", "fingers")),
    ("WP", "1.505", ("largest WP is 1.5",)),
    ("WP", "2.5", ("across the nwell edge", "largest WP is 1.5")),
    ("WN", "0.76", ("hvdifftap.18", "largest WN is 0.755", "fingers")),
])
def test_map_width_past_the_band_is_refused(cdir, key, width, needles):
    old = {"WP": "WP=1.50", "WN": "WN=0.75"}[key]
    project.edit(cdir / MAP, old, f"{key}={width}")
    refused(lambda: C.build("INV010"), cdir / MAP, map_line(cdir, "INV010"), *needles)


@pytest.mark.parametrize("key,width", [("WP", "1.50"), ("WN", "0.755")])
def test_map_width_at_the_band_limit_builds(cdir, key, width):
    old = {"WP": "WP=1.50", "WN": "WN=0.75"}[key]
    project.edit(cdir / MAP, old, f"{key}={width}")
    C.build("INV010")


def set_width(d, cell: str, key: str, width: str) -> None:
    """The map line of ``cell`` with ``key`` set to ``width`` (whatever it was)."""
    lines = (d / MAP).read_text().splitlines()
    n = map_line(d, cell) - 1
    new = re.sub(rf"\b{key}=[0-9.]+", f"{key}={width}", lines[n])
    assert new != lines[n], (cell, key)
    lines[n] = new
    (d / MAP).write_text("\n".join(lines) + "\n")


# A split gate's two poly contacts sit in the gap at fixed heights (no width moves them): the
# regions of its column stop licon.14 below them (NMOS) and licon.9 above them (PMOS).  Past
# that, the width is refused at its map line, with the largest one; one grid step inside builds.
SPLIT_LIMITS = [("WNT", "0.62", "licon.14", "0.615"), ("WNF", "0.62", "licon.14", "0.615"),
                ("WPT", "1.31", "licon.9", "1.305"), ("WPF", "1.31", "licon.9", "1.305")]


@pytest.mark.parametrize("key,width,rule,largest", SPLIT_LIMITS)
def test_map_width_onto_a_split_gate_contact_is_refused(cdir, key, width, rule, largest):
    set_width(cdir, "EDFF010", key, width)
    refused(lambda: C.build("EDFF010"), cdir / MAP, map_line(cdir, "EDFF010"), rule,
            f"largest {key} is {largest} um", "EDFF.sym:")


@pytest.mark.parametrize("key,width,rule,largest", SPLIT_LIMITS)
def test_map_width_at_a_split_gate_contact_builds(cdir, key, width, rule, largest):
    set_width(cdir, "EDFF010", key, largest)
    C.build("EDFF010")


def test_map_unknown_key_is_refused(cdir):
    project.edit(cdir / MAP, "WN=0.75", "WN=0.75 WQ=1.0")
    refused(lambda: C.build("INV010"), cdir / MAP, map_line(cdir, "INV010"), "WQ", "WN, WP")


def test_map_missing_description_is_refused(cdir):
    (cdir / MAP).write_text((cdir / MAP).read_text() + "INV020     INVX         WP=1.50 WN=0.75\n")
    refused(lambda: C.build("INV020"), cdir / MAP, map_line(cdir, "INV020"), "INVX.sym")


def test_map_key_twice_is_refused(cdir):
    project.edit(cdir / MAP, "WN=0.75", "WN=0.75 WN=0.60")
    refused(lambda: C.names(), cdir / MAP, map_line(cdir, "INV010"), "twice")


# ------------------------------------------------------------------ the description

SYM = "INV.sym"


def sym_line(d, text: str) -> int:
    return next(n for n, ln in enumerate((d / SYM).read_text().splitlines(), 1) if text in ln)


@pytest.mark.parametrize("old,new,needles", [
    ("PCONT 1.50,4.32", "PCONT 2.51,4.32", ("outside the BOUNDARY",)),
    ("LI 1.00,P_MIDDLE 1.00,11.00", "LI 1.00,P_MIDDLE 1.00,11.01", ("outside the BOUNDARY",)),
    ("LI 2.00,N_MIDDLE 2.00,P_MIDDLE", "LI 2.00,N_MIDDLE 1.00,P_MIDDLE", ("diagonal",)),
    ("PIN Y 2.00C", "PIN A 2.00C", ("pin A is already placed",)),
    ("ARC A Y negative_unate", "ARC A Y positive_unate", ("negative_unate",)),
    ("ARC A Y negative_unate", "", ("no ARC A Y",)),
    ("OUTPUT Y = !A", "OUTPUT Y = !B", ("B", "no INPUT")),
    ("OUTPUT Y = !A", "OUTPUT Y = !(A", ("unbalanced",)),
    ("INPUT A", "INPUT A\nINPUT B", ("B has no PIN",)),
    ("PIN Y 2.00C", "PIN Z 2.00C", ("PIN Z is neither",)),
])
def test_malformed_description_is_refused_at_its_line(cdir, old, new, needles):
    line = sym_line(cdir, old.split("\n")[0])
    project.edit(cdir / SYM, old, new)
    if "no ARC" in needles[0] or "no INPUT" in needles[-1] or "unbalanced" in needles[0]:
        line = sym_line(cdir, "OUTPUT Y")
    if "has no PIN" in needles[0]:
        line = sym_line(cdir, "INPUT B")
    refused(lambda: C.build("INV010"), cdir / SYM, line, *needles)


def test_objects_on_the_boundary_build(cdir):
    # the twin of the outside cases: a point on the BOUNDARY and on the row edge is inside
    project.edit(cdir / SYM, "LI 1.00,P_MIDDLE 1.00,11.00", "LI 1.00,P_MIDDLE 1.00,11.00")
    C.build("INV010")
    assert re.search(r"BOUNDARY 0\.50,0\.00 2\.50,11\.00", (cdir / SYM).read_text())


def test_transistors_without_logic_are_refused(cdir):
    text = (cdir / SYM).read_text()
    for stmt in ("INPUT A", "OUTPUT Y = !A", "ARC A Y negative_unate"):
        text = text.replace(stmt + "\n", "")
    (cdir / SYM).write_text(text)
    refused(lambda: C.build("INV010"), cdir / SYM, None, "states no logic")


def test_output_direction_comes_from_the_logic(cdir):
    # a PIN Z stated as an OUTPUT is an output in the LEF (it was an input by its name)
    for a, b in (("PIN Y ", "PIN Z "), ("OUTPUT Y = !A", "OUTPUT Z = !A"),
                 ("ARC A Y negative_unate", "ARC A Z negative_unate")):
        project.edit(cdir / SYM, a, b)
    c = C.build("INV010")
    assert c.pins["Z"].direction == "OUTPUT" and c.pins["A"].direction == "INPUT"
    text = lef.macro(c)
    assert re.search(r"PIN Z\n\s+DIRECTION OUTPUT", text), text


def test_logic_is_read_from_the_description():
    lg = C.logic("INV010")
    assert lg.inputs == ("A",) and lg.outputs == (("Y", "!A"),)
    assert lg.senses == (("A", "Y", "negative_unate"),)
    assert [p for p, _ in lg.pg_pins] == ["VPWR", "VGND", "VPB", "VNB"]
    assert C.logic("TAP").kind == "physical" and C.logic("TAP").inputs == ()


def test_a_drive_is_a_map_line_plus_its_cdl(cdir, monkeypatch, tmp_path):
    """A new drive needs no code: its logic comes from the description it shares, and a cell
    whose source CDL is missing is an error naming the file."""
    from kisym import char
    (cdir / MAP).write_text((cdir / MAP).read_text() + "INV005     INV          WP=0.84 WN=0.42\n")
    cdl_dir = tmp_path / "cdl"
    cdl_dir.mkdir()
    monkeypatch.setattr(C, "CDL_DIR", cdl_dir)
    assert char.cell_defs()["INV005"].senses == (("A", "Y", "negative_unate"),)
    assert "MACRO INV005" in lef.text()
    refused(lambda: C.cdl("INV005"), cdir / MAP, map_line(cdir, "INV005"), "INV005.cdl")
    with pytest.raises(symbolic.SymbolicError, match="INV005.cdl"):
        char.build_views(tmp_path / "v", None, tmp_path / "run", cells=["INV005"])
    (cdl_dir / "INV005.cdl").write_text("* stand-in\n")
    assert C.cdl("INV005") == cdl_dir / "INV005.cdl"


# ------------------------------------------------------------------ pins on both track grids

def test_pin_moves_to_the_next_free_vertical_track(cdir):
    """R/L/C choose among the vertical tracks beside the contact column; a move that would break
    m1.2 is refused and the other candidate taken (C), or the pin refused (L)."""
    c = C.build("INV010")
    y = next(r for r in c.pins["Y"].rects if r.y1 - r.y0 > 1.0)
    a = next(r for r in c.pins["A"].rects if r.y1 - r.y0 > 1.0)
    assert (y.x0 + y.x1) / 2 > (a.x0 + a.x1) / 2        # C: the right track, the left one is A's
    project.edit(cdir / SYM, "PIN Y 2.00C,3.50C 2.00C,7.50C", "PIN Y 2.00L,3.50C 2.00L,7.50C")
    refused(lambda: C.build("INV010"), cdir / SYM, sym_line(cdir, "PIN Y"), "cannot be placed")


# ------------------------------------------------------------------ the command line

@pytest.fixture(scope="module")
def proj(tmp_path_factory):
    return project.copy(tmp_path_factory.mktemp("proj"))


def no_traceback(r):
    assert "Traceback" not in r.stderr and "Traceback" not in r.stdout, r.stderr


def test_cli_bad_map_names_file_and_line(proj, tmp_path):
    m = proj / "cells" / MAP
    keep = m.read_text()
    try:
        project.edit(m, "WN=0.75", "WN=0.3")
        out = tmp_path / "gds"
        r = project.run(proj, "gds", "-o", out)
        no_traceback(r)
        assert r.returncode == 1 and f"{m}:" in r.stderr and "difftap.2" in r.stderr
        assert not out.exists()
        # the map's own syntax is fine: listing it works; the width is refused where it is used
        r = project.run(proj, "cells")
        no_traceback(r)
        assert r.returncode == 0 and "INV010" in r.stdout
    finally:
        m.write_text(keep)


def test_cli_gds_onto_a_file_is_refused(proj, tmp_path):
    f = tmp_path / "afile"
    f.write_text("x")
    r = project.run(proj, "gds", "-o", f)
    no_traceback(r)
    assert r.returncode == 2 and "not a folder" in r.stderr and f.read_text() == "x"


def test_cli_views_with_a_missing_gds_folder(proj, tmp_path):
    r = project.run(proj, "views", "-o", tmp_path / "v", "--gds", tmp_path / "nogds",
                    "--run", tmp_path / "run")
    no_traceback(r)
    assert r.returncode == 2 and "nogds" in r.stderr
    assert not (tmp_path / "v").exists()


def test_cli_version_and_help(proj):
    r = project.run(proj, "--version")
    assert r.returncode == 0 and re.fullmatch(r"kisym \d+\.\d+\.\d+\s*", r.stdout)
    for cmd in ("gds", "views", "block", "signoff", "platform", "lef"):
        h = project.run(proj, cmd, "--help").stdout
        lines = h.splitlines()
        opts = [k for k, ln in enumerate(lines) if re.match(r"^  -", ln)]
        assert len(opts) >= 2, h
        for k in opts:
            # help text on the option's line, or on the next, indented deeper
            same = re.match(r"^  -\S.*?\S\s{2,}\S", lines[k])
            nxt = k + 1 < len(lines) and re.match(r"^\s{6,}\S", lines[k + 1])
            assert same or nxt, f"{cmd}: option without help: {lines[k]!r}"


def test_cli_block_without_kit_is_one_nokit_line(proj, tmp_path):
    env = project.env(proj)
    env["PDK_ROOT"] = str(tmp_path / "nokit")
    import subprocess
    import sys
    (tmp_path / "g").mkdir()
    r = subprocess.run([sys.executable, "-m", "kisym", "block", "-o", tmp_path / "b", "--gds",
                        tmp_path / "g"], cwd=proj, env=env, capture_output=True, text=True)
    no_traceback(r)
    lines = [ln for ln in (r.stdout + r.stderr).splitlines() if ln.strip()]
    assert r.returncode == 3 and len(lines) == 1 and lines[0].startswith("nokit:"), lines


def test_cli_platform_writes_the_flow_files(proj, tmp_path):
    r = project.run(proj, "platform", "-o", tmp_path / "p")
    no_traceback(r)
    assert r.returncode == 0, r.stderr
    names = {p.name for p in (tmp_path / "p").iterdir()}
    assert {"kisym_tech.tlef", "tracks.tcl"} <= names
    assert {f"layer_rc_{c}.tcl" for c in spec.corners()} <= names
    tracks = (tmp_path / "p" / "tracks.tcl").read_text()
    assert "make_tracks met2 -x_offset 0.24 -x_pitch 0.48" in tracks


def _interrupt(proj, args, marker, sig, polls=600):
    """Start `kisym args`, wait (by a count of polls) until marker() is true, send sig."""
    p = project.popen(proj, *args)
    for _ in range(polls):
        if marker() or p.poll() is not None:
            break
        time.sleep(0.05)
    assert p.poll() is None, f"finished before the signal: {p.communicate()}"
    p.send_signal(sig)
    out, err = p.communicate(timeout=120)
    return p.returncode, out, err


@pytest.mark.parametrize("sig", [signal.SIGINT, signal.SIGTERM])
def test_cli_interrupt_is_a_message(proj, tmp_path, sig):
    run = tmp_path / "so"
    rc, out, err = _interrupt(proj, ("signoff", "INV010", "--run", run),
                              lambda: (run / "INV010").is_dir(), sig)
    assert "Traceback" not in err, err
    assert rc == 130 and "interrupted" in err


def test_signoff_goes_on_past_an_unrelated_bad_cell(proj, tmp_path):
    sym = proj / "cells" / "FILL.sym"
    keep = sym.read_text()
    try:
        sym.write_text(keep.replace("@END", ""))
        r = project.run(proj, "signoff", "INV010", "FILL", "--run", tmp_path / "so")
        no_traceback(r)
        rows = {ln.split()[0]: ln for ln in r.stdout.splitlines() if ln.split()}
        assert re.match(r"INV010\s+0\s+0\s+0\s+0\s*$", rows["INV010"]), r.stdout
        assert "missing @END" in rows["FILL"] and r.returncode == 1
        assert f"run folder (reports, GDS): {tmp_path / 'so'}" in r.stdout
    finally:
        sym.write_text(keep)


# ------------------------------------------------------------------ the sequential vocabulary

# EDFF's logic lines on a stub layout (the characterizer's stand-in until cells/EDFF.sym is drawn)
SEQ_STUB = project.ROOT / "tests" / "cases" / "char" / "EDFF_logic.sym"
RN = "PIN RN 1.50C,3.50C 1.50C,6.50C\nINPUT RN\n"       # an asynchronous clear pin, added


def seq_logic(tmp_path, edits):
    """The stub with `edits` [(old, new)] applied, written to a file and read as EDFF010."""
    text = SEQ_STUB.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "EDFF.sym"
    path.write_text(text)
    return path, text, lambda: symbolic.logic(symbolic.parse(path), "EDFF010")


def line_of(text: str, what: str, nth: int = 1) -> int:
    return [n for n, ln in enumerate(text.splitlines(), 1) if ln.startswith(what)][nth - 1]


@pytest.mark.parametrize("edits,at,needles", [
    # _seq: the clock, the state, clear/preset
    ([("STATE IQ = (D&E)|(IQ&!E)\n", "")], ("CLOCK CK",), ("belongs to a flop", "STATE")),
    ([("STATE IQ = (D&E)|(IQ&!E)\n", "STATE IQ = (D&E)|(IQ&!E)\nSTATE IP = D\n")], ("STATE IP",),
     ("one STATE a cell", "line 18")),
    ([("CLOCK CK rising", "INPUT CK")], ("STATE",), ("exactly one CLOCK",)),
    ([("CLOCK CK rising", "CLOCK CK both")], ("CLOCK",), ("rising or falling, not both",)),
    ([("STATE IQ = (D&E)|(IQ&!E)", "STATE D = (D&E)|(D&!E)")], ("STATE",), ("the state D is also a pin",)),
    ([("(D&E)|(IQ&!E)", "(D&E)|(IQ&!E")], ("STATE",), ("unbalanced",)),
    ([("(D&E)|(IQ&!E)", "(D&X)|(IQ&!E)")], ("STATE",), ("next_state uses X, which is no INPUT",)),
    ([("(D&E)|(IQ&!E)", "(D&E&CK)|(IQ&!E)")], ("STATE",), ("next_state uses the clock CK",)),
    ([("OUTPUT Q", "CLEAR !D\nCLEAR !E\nOUTPUT Q")], ("CLEAR", 2), ("one CLEAR a flop",)),
    ([("OUTPUT Q", "PRESET !(D\nOUTPUT Q")], ("PRESET",), ("unbalanced",)),
    ([("OUTPUT Q", "CLEAR !RN\nOUTPUT Q")], ("CLEAR",), ("RN, which is no data INPUT",)),
    ([("OUTPUT Q", "CLEAR !CK\nOUTPUT Q")], ("CLEAR",), ("CK, which is no data INPUT",)),
    # _checks: SETUPHOLD, RECREM, PULSE
    ([("SETUPHOLD D CK", "SETUPHOLD D CK\nSETUPHOLD D CK")], ("SETUPHOLD D", 2), ("already checked at line 21",)),
    ([("SETUPHOLD D CK", "SETUPHOLD D E")], ("SETUPHOLD D",), ("the clock is CK",)),
    ([("SETUPHOLD D CK", "SETUPHOLD CK CK")], ("SETUPHOLD CK",), ("CK, which is no data INPUT",)),
    ([("SETUPHOLD E CK", "RECREM E CK")], ("RECREM",), ("E is a synchronous input: its check is SETUPHOLD",)),
    ([("PIN Q", RN + "PIN Q"), ("OUTPUT Q", "CLEAR !RN\nOUTPUT Q"), ("ARC CK Q rising_edge", "ARC CK Q rising_edge\nARC RN Q clear"),
      ("SETUPHOLD E CK", "SETUPHOLD E CK\nSETUPHOLD RN CK")], ("SETUPHOLD RN",),
     ("RN is an asynchronous input: its check is RECREM",)),
    ([("SETUPHOLD E CK\n", "")], ("STATE",), ("data input E has no SETUPHOLD or RECREM line",)),
    ([("PULSE CK HIGH LOW", "PULSE X HIGH")], ("PULSE",), ("PULSE of X, which is no INPUT",)),
    ([("PULSE CK HIGH LOW", "PULSE CK HIGH MID")], ("PULSE",), ("a pulse is HIGH or LOW, not MID",)),
    ([("PULSE CK HIGH LOW", "PULSE CK HIGH HIGH")], ("PULSE",), ("PULSE CK HIGH is stated twice",)),
    # the sequential ARC rules
    ([("PIN Q", "PIN Y 2.00C,3.50C 2.00C,6.50C\nPIN Q"), ("OUTPUT Q = IQ", "OUTPUT Q = IQ\nOUTPUT Y = D"),
      ("ARC CK Q rising_edge", "ARC CK Q rising_edge\nARC CK Y rising_edge")], ("ARC CK Y",),
     ("Y is no function of a stored state",)),
    ([("ARC CK Q rising_edge", "ARC D Q rising_edge")], ("ARC D Q",), ("the clock is CK, its edge rising_edge",)),
    ([("ARC CK Q rising_edge", "ARC CK Q falling_edge")], ("ARC CK Q",), ("its edge rising_edge",)),
    ([("ARC CK Q rising_edge", "ARC CK Q rising_edge\nARC D Q clear")], ("ARC D Q",), ("no CLEAR function of D",)),
    ([("ARC CK Q rising_edge", "ARC CK Q sideways")], ("ARC CK Q",), ("timing sense sideways is not one of",)),
    ([("ARC CK Q rising_edge", "ARC CK Q rising_edge\nARC D Q positive_unate")], ("ARC D Q",),
     ("Q holds a state; its arcs are",)),
    ([("ARC CK Q rising_edge\n", "")], ("OUTPUT Q",), ("Q holds the state but no ARC CK Q rising_edge",)),
    ([("PIN Q", RN + "PIN Q"), ("OUTPUT Q", "CLEAR !RN\nOUTPUT Q"), ("SETUPHOLD E CK", "SETUPHOLD E CK\nRECREM RN CK")],
     ("OUTPUT Q",), ("Q is cleared by RN but no ARC RN Q clear",)),
    ([("OUTPUT Q = IQ", "OUTPUT Q = IP")], ("OUTPUT Q",), ("uses IP, which is no INPUT nor the state IQ",)),
])
def test_malformed_sequential_logic_is_refused_at_its_line(tmp_path, edits, at, needles):
    path, text, read = seq_logic(tmp_path, edits)
    refused(read, path, line_of(text, *at), *needles)


@pytest.mark.parametrize("edits,check", [
    ([], lambda lg: lg.seq.clocked_on == "CK" and lg.checks == (("D", "CK", "SETUPHOLD"), ("E", "CK", "SETUPHOLD"))),
    ([("CLOCK CK rising", "CLOCK CK falling"), ("ARC CK Q rising_edge", "ARC CK Q falling_edge")],
     lambda lg: lg.seq.clocked_on == "!CK" and lg.timing == (("CK", "Q", "falling_edge", "non_unate"),)),
    ([("PIN Q", RN + "PIN Q"), ("OUTPUT Q", "CLEAR !RN\nOUTPUT Q"),
      ("ARC CK Q rising_edge", "ARC CK Q rising_edge\nARC RN Q clear"), ("SETUPHOLD E CK", "SETUPHOLD E CK\nRECREM RN CK"),
      ("PULSE CK HIGH LOW", "PULSE CK HIGH LOW\nPULSE RN LOW")],
     lambda lg: lg.seq.clear == "!RN" and ("RN", "Q", "clear", "positive_unate") in lg.timing
     and ("RN", "CK", "RECREM") in lg.checks and ("RN", "low") in lg.pulses),
])
def test_sequential_logic_twins_build(tmp_path, edits, check):
    """Inside the rules: the stub as the issue states it, a falling-edge flop, a flop with an
    asynchronous clear, its RECREM and its pulse."""
    _, _, read = seq_logic(tmp_path, edits)
    assert check(read())


@pytest.mark.parametrize("nodev", ["TAP", "FILL"])
def test_signoff_lvs_column_of_a_cell_without_devices(gds_dir, tmp_path, nodev):
    """netgen compares no cell without devices, so the signoff's LVS column holds their ports
    against the stated order itself: the two supplies swapped in a copy of the CDL's .SUBCKT
    line is one mismatch; the committed CDL none."""
    from kisym import cells
    from kisym.cli import lvs_mismatches
    c = cells.build(nodev)
    keep = cells.cdl(nodev).read_text()
    line = f".SUBCKT {nodev} VGND VPWR"
    assert line in keep
    bad = tmp_path / f"{nodev}.cdl"
    bad.write_text(keep.replace(line, f".SUBCKT {nodev} VPWR VGND"))
    assert lvs_mismatches(c, gds_dir / f"{nodev}.gds", cells.cdl(nodev), tmp_path / "intact") == 0
    assert lvs_mismatches(c, gds_dir / f"{nodev}.gds", bad, tmp_path / "swapped") == 1

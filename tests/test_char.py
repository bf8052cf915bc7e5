"""Liberty and Verilog views (R5, R8.4, R8.5): the committed files read in OpenSTA, match a fresh
characterization of the extracted-with-parasitics cells within the spec's tolerances, and the
Verilog's specify delays are the Liberty's, each edge to the ps, as read by the bench's own
Verilog and Liberty readers (tests/bench/vread.py), not the writer's. Each gate has a twin just
past its limit."""
from __future__ import annotations

import copy
import os
import re
import subprocess
from pathlib import Path

import pytest
from bench import vread

from kisym import ROOT, char, kit, liberty, spec, verilog

S = spec.load()
CORNERS = list(S["corners"])
LIBNAME = S["library"]
REL = float(S["tolerances"]["liberty_rel"])
ABS = float(S["tolerances"]["liberty_abs"])
CASES = ROOT / "tests" / "cases" / "char"


def committed_lib(corner: str) -> Path:
    return ROOT / "views" / "lib" / f"{LIBNAME}__{corner}.lib"


COMMITTED_V = ROOT / "views" / "verilog" / f"{LIBNAME}.v"


# `fresh` (every corner characterized anew from the GDS built from source) is conftest's,
# shared with the flops' tests (tests/test_char_seq.py).


# ------------------------------------------------------------------ OpenSTA reads the files

def sta_read(libs: list[Path], run_dir: Path) -> tuple[int, list[str], str]:
    """Read Liberty files in OpenSTA; (exit code, error and warning lines, log text).
    A read counts only when the script reached its last line (the marker)."""
    tcl = run_dir / "read.tcl"
    tcl.write_text("".join(f"read_liberty {{{p}}}\n" for p in libs) + "puts KISYM_READ_DONE\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], cwd=run_dir, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    bad = [ln for ln in log.splitlines() if re.match(r"\s*(Error|Warning)\b", ln)]
    if "KISYM_READ_DONE" not in p.stdout:
        bad.append("script did not reach its end")
    return p.returncode, bad, log


def test_sta_reads_committed_liberty(tmp_path):
    rc, bad, log = sta_read([committed_lib(c) for c in CORNERS], tmp_path)
    assert rc == 0 and bad == [], log


@pytest.mark.parametrize("damage", ["drop_brace", "bad_number", "missing_table"])
def test_sta_rejects_damaged_liberty(tmp_path, damage):
    text = committed_lib(CORNERS[0]).read_text()
    if damage == "drop_brace":
        k = text.index("timing () {")
        text = text[:k] + text[k:].replace("}", "", 1)
    elif damage == "bad_number":
        text = re.sub(r"(cell_rise \(\"\w+\"\) \{\s*index_1 \(\")[0-9.]+", r"\1x0.05", text, count=1)
    else:
        text = re.sub(r"cell_rise \(\"\w+\"\) \{.*?\n\s*\}\n", "", text, count=1, flags=re.S)
    bad_lib = tmp_path / "damaged.lib"
    bad_lib.write_text(text)
    assert text != committed_lib(CORNERS[0]).read_text()
    rc, bad, log = sta_read([bad_lib], tmp_path)
    assert rc != 0 or bad, f"OpenSTA read a damaged Liberty ({damage}) cleanly:\n{log}"


# ------------------------------------------------------------------ what the header says

def _drive(cell: str) -> float:
    """The load-axis scale a cell's description states (the name's drive code / 10)."""
    from kisym import cells
    return cells.logic(cell).drive


def _same_axis(got: list[float], want: list[float]) -> bool:
    return len(got) == len(want) and all(abs(a - b) <= 1e-9 * max(1.0, abs(b))
                                         for a, b in zip(got, want))


def transition_at(tab: dict, load: float) -> list[float]:
    """A transition table read at one load (pF) in each of its slew rows: linear between the
    two index_2 points around it, extended from the last (first) segment beyond the table, as
    an STA tool reads it."""
    x, out = tab["index_2"], []
    k = 0
    while k < len(x) - 2 and load > x[k + 1]:
        k += 1
    for row in tab["values"]:
        out.append(row[k] + (row[k + 1] - row[k]) * (load - x[k]) / (x[k + 1] - x[k]))
    return out


TRANSITIONS = ("rise_transition", "fall_transition")


def header_diffs(lib: dict, corner: str) -> list[str]:
    """The committed header against spec.yaml: corner, thresholds, limits, table indices (each
    drive's own load axis: the spec's loads times the drive), and each output's max_capacitance:
    at most limits.max_capacitance times the drive, and no transition table of the output
    above limits.max_transition at that load, at any table slew."""
    c, ch, lim = S["corners"][corner], S["char"], S["limits"]
    want = {
        ("operating_conditions", "temperature"): float(c["temp"]),
        ("operating_conditions", "voltage"): float(c["vdd"]),
        ("attrs", "nom_temperature"): float(c["temp"]),
        ("attrs", "nom_voltage"): float(c["vdd"]),
        ("attrs", "default_max_transition"): float(lim["max_transition"]),
        ("attrs", "input_threshold_pct_rise"): 100 * float(ch["delay_threshold"]),
        ("attrs", "output_threshold_pct_fall"): 100 * float(ch["delay_threshold"]),
        ("attrs", "slew_lower_threshold_pct_rise"): 100 * float(ch["slew_lower"]),
        ("attrs", "slew_upper_threshold_pct_fall"): 100 * float(ch["slew_upper"]),
    }
    bad = []
    for (where, key), v in want.items():
        got = lib["operating_conditions"].get(corner, {}).get(key) if where == "operating_conditions" \
            else lib["attrs"].get(key)
        if got is None or abs(float(got) - v) > 1e-9 * max(1.0, abs(v)):
            bad.append(f"{where} {key}: {got} vs spec {v}")
    slews = [float(x) for x in ch["slews"]]

    def axis(scale: float) -> list[float]:
        return [float(x) * scale for x in ch["loads"]]
    cslews = [float(x) for x in ch["constraint_slews"]]
    logic = {cn: cell for cn, cell in lib["cells"].items()
             if any(p.get("direction") == "output" for p in cell["pins"].values())}
    scales = {_drive(cn) for cn in logic}
    for name, t in lib["templates"].items():
        i1, i2 = t.get("index_1", []), t.get("index_2", [])
        if _same_axis(i1, cslews) and _same_axis(i2, cslews):
            continue                                  # a constraint template
        if not _same_axis(i1, slews) or (i2 and not any(_same_axis(i2, axis(sc)) for sc in scales)):
            bad.append(f"template {name}: {t} vs spec slews and loads x a drive of {sorted(scales)}, "
                       f"or constraint slews {cslews}")
    if len(ch["slews"]) < 5 or len(ch["loads"]) < 5:
        bad.append("spec tables smaller than 5 x 5")
    tmax = float(lim["max_transition"])
    for cn, cell in logic.items():
        d = _drive(cn)
        for pn, pin in cell["pins"].items():
            arcs = pin.get("timing", []) + pin.get("internal_power", [])
            for arc in arcs:
                for kind, tab in arc.items():
                    if not isinstance(tab, dict) or "values" not in tab:
                        continue
                    tmpl = lib["templates"].get(tab.get("template"), {})
                    # constraints over the constraint slews on both axes; an input pin's own
                    # power over the slews alone; the rest over slews x the drive's loads
                    if kind in liberty.CONSTRAINT_TABLES:
                        want, say = (cslews, cslews), "spec constraint slews x constraint slews"
                    elif pin.get("direction") == "input" and "related_pin" not in arc:
                        want, say = (slews, []), "spec slews alone"
                    else:
                        want, say = (slews, axis(d)), f"spec slews x loads x {d:g}"
                    for what, t in (("table", tab), (f"template {tab.get('template')}", tmpl)):
                        if not (_same_axis(t.get("index_1", []), want[0])
                                and _same_axis(t.get("index_2", []), want[1])):
                            bad.append(f"{cn}/{pn} {kind} {what}: axes {t.get('index_1')} x "
                                       f"{t.get('index_2')}, not {say}")
            if pin.get("direction") != "output":
                continue
            mc = pin.get("max_capacitance")
            cap = float(lim["max_capacitance"]) * d
            if mc is None or mc > cap * (1 + 1e-9):
                bad.append(f"{cn}/{pn} max_capacitance {mc} vs spec {lim['max_capacitance']} x {d:g}")
                continue
            for arc in pin.get("timing", []):
                # a clear arc has its one edge only (fall_transition)
                for kind in (k for k in TRANSITIONS if k in arc):
                    worst = max(transition_at(arc[kind], mc))
                    if worst > tmax:
                        bad.append(f"{cn}/{pn} {kind} at max_capacitance {mc}: {worst:.4f} ns "
                                   f"over max_transition {tmax}")
    if "magic extraction with parasitics" not in str(lib["attrs"].get("comment")):
        bad.append(f"not characterized from the extracted netlist: {lib['attrs'].get('comment')}")
    return bad


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_header_matches_spec(corner):
    assert header_diffs(liberty.read(committed_lib(corner)), corner) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_header_twin(corner):
    lib = liberty.read(committed_lib(corner))
    other = [c for c in CORNERS if c != corner][0]
    wrong_v = copy.deepcopy(lib)
    wrong_v["operating_conditions"][corner]["voltage"] = float(S["corners"][other]["vdd"])
    assert header_diffs(wrong_v, corner)
    hand = copy.deepcopy(lib)
    hand["attrs"]["comment"] = hand["attrs"]["comment"].replace(
        "magic extraction with parasitics (rc)", "source CDL")
    assert header_diffs(hand, corner)


def _logic_cells(lib: dict) -> list[str]:
    return [cn for cn, c in lib["cells"].items()
            if any(p.get("direction") == "output" for p in c["pins"].values())]


def _out(lib: dict, cn: str) -> dict:
    return next(p for p in lib["cells"][cn]["pins"].values() if p.get("direction") == "output")


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_axes_twins(corner):
    """Each drive's tables on its own axis: a template moved to another drive's axis, a
    template on no drive's axis, one table of a cell moved to another drive's axis, and a
    table's slews moved, are each found; a template no table names but on a cell's axis is not
    a finding."""
    lib = liberty.read(committed_lib(corner))
    by_drive = {}
    for cn in _logic_cells(lib):
        by_drive.setdefault(_drive(cn), cn)
    assert len(by_drive) >= 2, by_drive              # the twins need two drives
    small, big = by_drive[min(by_drive)], by_drive[max(by_drive)]
    small_axis = _out(lib, small)["timing"][0]["cell_rise"]["index_2"]
    # a template of the big drive's axis re-stated on the small drive's
    t = copy.deepcopy(lib)
    name = _out(t, big)["timing"][0]["cell_rise"]["template"]
    t["templates"][name]["index_2"] = list(small_axis)
    found = header_diffs(t, corner)
    assert any(x.startswith(f"{big}/") and f"template {name}" in x for x in found), found
    # a template no table names, on a load axis no cell's drive gives (3x)
    t = copy.deepcopy(lib)
    t["templates"]["spare"] = {"index_1": list(lib["templates"][name]["index_1"]),
                               "index_2": [3 * x for x in small_axis]}
    assert any(x.startswith("template spare:") for x in header_diffs(t, corner))
    # one table of the big drive at the small drive's axis (a CLKBUF040 table on the 010 axis)
    t = copy.deepcopy(lib)
    _out(t, big)["timing"][0]["cell_rise"]["index_2"] = list(small_axis)
    assert any(x.startswith(f"{big}/") and "cell_rise table" in x for x in header_diffs(t, corner))
    # the slews of one power table moved
    t = copy.deepcopy(lib)
    tab = _out(t, small)["internal_power"][0]["rise_power"]
    tab["index_1"] = [x * 2 for x in tab["index_1"]]
    assert any(x.startswith(f"{small}/") and "rise_power table" in x for x in header_diffs(t, corner))
    # inside: an extra template, named by no table, on a drive's own axis
    t = copy.deepcopy(lib)
    t["templates"]["spare"] = copy.deepcopy(lib["templates"][name])
    assert header_diffs(t, corner) == []


# The max_capacitance twins move one figure by a fixed amount past / inside its limit.
CAP_STEP = 0.001           # pF (1 fF)
TRANSITION_STEP = 0.005    # ns (5 ps)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side,fails", [("past", True), ("inside", False)])
def test_max_capacitance_cap_twins(corner, side, fails):
    """Each output's max_capacitance at its cap (limits.max_capacitance x drive) plus 1 fF
    fails, minus 1 fF passes: with the transition tables halved, so that only the cap can bind
    (the committed cells reach max_transition first)."""
    lib = liberty.read(committed_lib(corner))
    tmax = float(S["limits"]["max_transition"])
    for cn in _logic_cells(lib):
        t = copy.deepcopy(lib)
        y = _out(t, cn)
        cap = float(S["limits"]["max_capacitance"]) * _drive(cn)
        y["max_capacitance"] = cap + (CAP_STEP if fails else -CAP_STEP)
        for arc in y["timing"]:
            for kind in (k for k in TRANSITIONS if k in arc):
                arc[kind]["values"] = [[v / 2 for v in r] for r in arc[kind]["values"]]
                assert max(transition_at(arc[kind], y["max_capacitance"])) < tmax - TRANSITION_STEP
        found = [x for x in header_diffs(t, corner) if x.startswith(f"{cn}/")]
        assert bool(found) is fails, (cn, found)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side,fails", [("past", True), ("inside", False)])
def test_max_capacitance_transition_twins(corner, side, fails):
    """Each output's worst transition table shifted by a constant so that, read at the output's
    max_capacitance, its worst slew row lands 5 ps past (fails) or 5 ps inside (passes)
    max_transition."""
    lib = liberty.read(committed_lib(corner))
    tmax = float(S["limits"]["max_transition"])
    for cn in _logic_cells(lib):
        t = copy.deepcopy(lib)
        y = _out(t, cn)
        mc = y["max_capacitance"]
        worst, i, kind = max((max(transition_at(a[k], mc)), i, k)
                             for i, a in enumerate(y["timing"]) for k in TRANSITIONS if k in a)
        arc = y["timing"][i]
        shift = tmax - worst + (TRANSITION_STEP if fails else -TRANSITION_STEP)
        arc[kind]["values"] = [[v + shift for v in r] for r in arc[kind]["values"]]
        got = max(transition_at(arc[kind], mc))
        assert abs(got - tmax - (TRANSITION_STEP if fails else -TRANSITION_STEP)) < 1e-9
        found = [x for x in header_diffs(t, corner) if x.startswith(f"{cn}/")]
        print(f"{corner} {cn} {kind} at {mc} pF: committed {worst:.4f} ns, twin {got:.4f} ns: "
              f"{found}")
        assert bool(found) is fails, (cn, found)


# ------------------------------------------------------------------ committed vs fresh

def without_flops(lib: dict) -> dict:
    """The library's cells but its flops (theirs are the sequential stage's:
    tests/test_char_seq.py)."""
    return {**lib, "cells": {cn: c for cn, c in lib["cells"].items() if c.get("ff") is None}}


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_matches_fresh(fresh, corner):
    bad = liberty.compare(without_flops(liberty.read(committed_lib(corner))),
                          without_flops(liberty.read(fresh.libs[corner])), REL, ABS)
    assert bad == [], "\n".join(bad[:40])


def _entry(lib: dict, pick: str):
    """(table, row, column) of the first arc's largest cell_rise entry ('large'), or of its
    delay/transition entry nearest zero ('small', where 0.5 ps is more than 1 %)."""
    cell = next(c for c in lib["cells"].values() if any(p["timing"] for p in c["pins"].values()))
    arc = next(p for p in cell["pins"].values() if p["timing"])["timing"][0]
    if pick == "large":
        vals = arc["cell_rise"]["values"]
        _, i, j = max((v, i, j) for i, r in enumerate(vals) for j, v in enumerate(r))
        return arc["cell_rise"], i, j
    _, kind, i, j = min((abs(v), k, i, j) for k in liberty.TIME_TABLES
                        for i, r in enumerate(arc[k]["values"]) for j, v in enumerate(r))
    return arc[kind], i, j


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("change,fails", [
    ("rel +1.1%", True), ("rel -1.1%", True), ("rel +0.9%", False), ("rel -0.9%", False),
    ("abs +0.6ps", True), ("abs -0.6ps", True), ("abs +0.4ps", False), ("abs -0.4ps", False),
    ("halved", True),
])
def test_compare_twins(fresh, corner, change, fails):
    """One figure moved just past (or just inside) the tolerance, on each side: the same
    comparison that passes the committed file must fail (pass) the copy."""
    ref = liberty.read(fresh.libs[corner])
    lib = copy.deepcopy(ref)
    kind, _, amount = change.partition(" ")
    tab, i, j = _entry(lib, "small" if kind == "abs" else "large")
    v = tab["values"][i][j]
    if kind == "rel":
        f = float(amount.strip("%")) / 100
        assert abs(f) * v > ABS              # the relative tolerance is the one that binds
        tab["values"][i][j] = v * (1 + f)
    elif kind == "abs":
        # A figure small enough that 0.5 ps is more than 1 % of it (the extracted cells have
        # none below 45 ps), set in both files; the copy then moves by the amount.
        small = ABS / REL / 2
        ref_tab, _, _ = _entry(ref, "small")
        ref_tab["values"][i][j] = small
        tab["values"][i][j] = small + float(amount.strip("ps")) * 1e-3
    else:
        tab["values"][i][j] = v / 2
    bad = liberty.compare(lib, ref, REL, ABS)
    assert bool(bad) == fails, bad


def test_halved_delay_in_file_fails(fresh, tmp_path):
    """A Liberty delay halved in a copy of the file (R8.7): OpenSTA still reads it, the
    committed-vs-fresh comparison does not pass it."""
    corner = CORNERS[0]
    text = committed_lib(corner).read_text()
    m = re.search(r"cell_fall \(\"\w+\"\) \{.*?values \(\"([0-9.]+)", text, re.S)
    v = float(m.group(1))
    bad_text = text[:m.start(1)] + liberty.fmt(v / 2) + text[m.end(1):]
    p = tmp_path / "halved.lib"
    p.write_text(bad_text)
    rc, errs, log = sta_read([p], tmp_path)
    assert rc == 0 and errs == [], log
    bad = liberty.compare(liberty.read(p), liberty.read(fresh.libs[corner]), REL, ABS)
    assert any("cell_fall[0][0]" in b for b in bad), bad


# ------------------------------------------------------------------ Verilog from the Liberty

def test_verilog_delays_are_liberty():
    libs = {c: committed_lib(c) for c in CORNERS}
    assert verilog.check(COMMITTED_V, libs) == []
    assert COMMITTED_V.read_text() == verilog.dumps({c: liberty.read(p) for c, p in libs.items()})


@pytest.mark.parametrize("corner", CORNERS)
def test_verilog_twin(tmp_path, corner):
    """A Verilog copy with one specify delay 1 ps off (in one corner's branch) fails."""
    libs = {c: committed_lib(c) for c in CORNERS}
    text = COMMITTED_V.read_text()
    spans = [m for m in re.finditer(r"\(\w+ => \w+\) = \(([0-9.]+), ", text)]
    # the default (first corner) branch is the last path line of a cell; the others precede it
    m = spans[-1] if corner == CORNERS[0] else spans[CORNERS.index(corner) - 1]
    v = float(m.group(1))
    p = tmp_path / "twin.v"
    p.write_text(text[:m.start(1)] + liberty.fmt(v + 0.001) + text[m.end(1):])
    assert verilog.check(p, libs) != []


# ---- the same, by code the writer does not share (tests/bench/vread.py): its own reading of
# the Verilog (preprocessor, delay lists, `timescale) and of the Liberty (libread, its own
# interpolation at the figure point).  verilog.check and verilog.specify_delays are the
# writer's own and would agree with a writer that put cell_fall where cell_rise belongs.

VERILOG_ABS = float(S["tolerances"]["verilog_abs"])


def _lib_texts() -> dict[str, str]:
    return {c: committed_lib(c).read_text() for c in CORNERS}


def test_verilog_edges_read_independently():
    """Each specify path's rise is the Liberty's cell_rise and its fall the cell_fall, for
    every cell and corner, within tolerances.verilog_abs."""
    text = COMMITTED_V.read_text()
    libs = _lib_texts()
    for c in CORNERS:
        got = vread.paths(text, vread.defines_for(c, CORNERS))
        for cell, arcs in vread.liberty_arcs(libs[c]).items():
            for key, arc in arcs.items():
                r, f = got.get(cell, {}).get(key, (float("nan"),) * 2)
                print(f"{c} {cell} {key}: Verilog rise {r * 1e3:.3f} fall {f * 1e3:.3f} ps, "
                      f"Liberty cell_rise {arc.rise * 1e3:.3f} cell_fall {arc.fall * 1e3:.3f} ps")
    assert sum(len(a) for c in CORNERS for a in vread.liberty_arcs(libs[c]).values()) > 0
    assert vread.findings(text, libs, VERILOG_ABS) == []


def _edit_paths(text: str, corner: str, fn) -> str:
    """The Verilog text with every specify path of `corner`'s branch given delays fn(rise,
    fall) -> (rise, fall) (the default branch for the spec's first corner)."""
    want = vread.defines_for(corner, CORNERS)
    out, branch = [], None
    for ln in text.splitlines(keepends=True):
        m = re.match(r"\s*`(ifdef|elsif)\s+(\w+)", ln)
        if m:
            branch = m.group(2)
        elif re.match(r"\s*`else", ln):
            branch = "else"
        elif re.match(r"\s*`endif|\s*module\b", ln):
            branch = None
        m = re.match(r"(\s*\(\w+ => \w+\) = \()([0-9.eE+-]+), ([0-9.eE+-]+)(\);.*)", ln, re.S)
        here = ({branch} == want) if want else branch in ("else", None)
        if m and here:
            r, f = fn(float(m.group(2)), float(m.group(3)))
            ln = f"{m.group(1)}{r:.6f}, {f:.6f}{m.group(4)}"
        out.append(ln)
    new = "".join(out)
    assert new != text, f"no specify path edited in the {corner} branch"
    return new


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("damage,caught", [
    ("swap", True),
    ("rise +0.6ps", True), ("rise -0.6ps", True), ("fall +0.6ps", True), ("fall -0.6ps", True),
    ("rise +0.4ps", False), ("rise -0.4ps", False), ("fall +0.4ps", False), ("fall -0.4ps", False),
])
def test_verilog_edges_independent_twins(corner, damage, caught):
    """One corner's branch with rise and fall swapped, or one edge moved just past (0.6 ps) or
    just inside (0.4 ps) the 0.5 ps limit: the independent reading catches (passes) it, and
    names that corner."""
    text = COMMITTED_V.read_text()
    if damage == "swap":
        bad = _edit_paths(text, corner, lambda r, f: (f, r))
    else:
        edge, ps = damage.split()
        d = float(ps.strip("ps")) * 1e-3
        bad = _edit_paths(text, corner, lambda r, f: (r + d, f) if edge == "rise" else (r, f + d))
    found = vread.findings(bad, _lib_texts(), VERILOG_ABS)
    assert bool(found) is caught, found
    assert all(x.startswith(corner) for x in found), found


def test_verilog_reader_twins():
    """The bench's reader on damaged copies and cases written for the test: a path dropped from one
    branch, a path with no Liberty arc, a module missing; the preprocessor's nesting, the
    delay-list forms, the `timescale unit."""
    libs = _lib_texts()
    text = COMMITTED_V.read_text()
    no_path = re.sub(r"\n\s*\(\w+ => \w+\) = \([^)]*\);[^\n]*(?=\n`endif)", "", text, count=1)
    assert no_path != text
    assert any("no specify path" in x for x in vread.findings(no_path, libs, VERILOG_ABS))
    extra = re.sub(r"(\n(\s*)\((\w+) => (\w+)\)( = \([^)]*\);)[^\n]*)(?=\n`endif)",
                   r"\1\n\2(\3 => VPWR)\5", text, count=1)
    assert extra != text
    assert any("no Liberty arc" in x for x in vread.findings(extra, libs, VERILOG_ABS))
    no_module = re.sub(r"module INV010\b.*?endmodule", "", text, count=1, flags=re.S)
    assert any("no module" in x for x in vread.findings(no_module, libs, VERILOG_ABS))
    case = ("`timescale 100ps/1ps\n`define X\n`ifdef X\n`ifndef Y\nmodule M(); specify\n"
            "(A => Y) = (1:2:3, 4);\n(B *> Y) = 5;\n(C -=> Y) = (1, 2, 3, 4, 5, 6);\n"
            "endspecify endmodule\n`else\nmodule N(); endmodule\n`endif\n`elsif Z\n"
            "module P(); endmodule\n`endif\n")
    got = vread.paths(case, set())
    assert set(got) == {"M"}
    assert got["M"] == {("A", "Y"): (0.2, 0.4), ("B", "Y"): (0.5, 0.5), ("C", "Y"): (0.1, 0.2)}, got
    assert set(vread.paths(case, {"Y"})) == {"N"}
    assert set(vread.paths(case.replace("`define X\n", ""), {"Z"})) == {"P"}


def test_bench_interpolation():
    """The bench's own lookup: the entries at table points, bilinear between them, linear past
    the edges (an STA tool's reading of a table)."""
    from bench import libread
    t = libread.Table([0.1, 0.3, 0.8], [0.01, 0.03], [[1.0, 2.0], [3.0, 6.0], [4.0, 9.0]], None)
    assert t.interp(0.3, 0.03) == 6.0 and t.interp(0.1, 0.01) == 1.0
    assert abs(t.interp(0.2, 0.02) - 3.0) < 1e-12          # mean of 1, 2, 3, 6
    assert abs(t.interp(1.3, 0.03) - 12.0) < 1e-12         # past index_1: the last segment on
    assert abs(t.interp(0.05, 0.0) - 0.25) < 1e-12         # before both: the first segments back


def _simulate(vfile: Path, run_dir: Path, defines: list[str]) -> list[tuple[int, int]]:
    """iverilog with specify delays: (time in ps, new Y) of INV010 for A 0->1 at 5 ns, back at 10 ns."""
    tb = run_dir / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb; reg a; wire y;\nINV010 u (.Y(y), .A(a));\n"
                  "initial begin a = 0; #5 a = 1; #5 a = 0; #5 $finish; end\n"
                  "always @(y) $display(\"T %0t %b\", $realtime, y);\nendmodule\n")
    vvp = run_dir / "tb.vvp"
    subprocess.run(["iverilog", "-gspecify", *[f"-D{d}" for d in defines], "-o", str(vvp),
                    str(vfile), str(tb)], check=True, cwd=run_dir)
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True,
                         cwd=run_dir).stdout
    return [(int(t), int(v)) for t, v in re.findall(r"^T (\d+) ([01])$", out, re.M)]


@pytest.mark.parametrize("corner", CORNERS)
def test_verilog_simulates_liberty_delays(tmp_path, corner):
    """Icarus applies the specify delays: Y falls at 5 ns + cell_fall and rises at 10 ns +
    cell_rise (the Liberty figures at the figure point, to the 1 ps time precision)."""
    k = CORNERS.index(corner)
    defines = sorted(vread.defines_for(corner, CORNERS))
    # the Liberty figures as the bench reads them, not the writer's lookup (specify_delays)
    arc = vread.liberty_arcs(committed_lib(corner).read_text())["INV010"][("A", "Y")]
    rise, fall = arc.rise, arc.fall
    ev = _simulate(COMMITTED_V, tmp_path, defines)
    want = [(round(5000 + fall * 1000), 0), (round(10000 + rise * 1000), 1)]
    assert ev[-2:] == want, (ev, want)
    # twin: the other corner's model does not give this corner's times
    other = [] if k != 0 else sorted(vread.defines_for(CORNERS[1], CORNERS))
    assert _simulate(COMMITTED_V, tmp_path, other)[-2:] != want


def test_verilog_reads_in_yosys(tmp_path):
    for extra in ([], ["-DUSE_POWER_PINS"]):
        p = subprocess.run(["yosys", "-q", "-p", f"read_verilog {' '.join(extra)} {COMMITTED_V}; "
                            "hierarchy -check -top INV010"], capture_output=True, text=True,
                           cwd=tmp_path, env={**os.environ, "TMPDIR": "/tmp"})
        assert p.returncode == 0, p.stdout + p.stderr


# ------------------------------------------------------------------ reader, functions, data

def test_reader_on_case_file():
    lib = liberty.read(CASES / "mini.lib")
    nand = lib["cells"]["NAND2X"]
    assert nand["area"] == 7.8144
    assert nand["pins"]["A"]["capacitance"] == 0.004
    y = nand["pins"]["Y"]
    assert y["function"] == "!(A&B)"
    assert [t["related_pin"] for t in y["timing"]] == ["A", "B"]
    assert y["timing"][0]["timing_sense"] == "negative_unate"
    assert y["timing"][1]["cell_fall"]["index_1"] == [0.1, 1.0]      # from the template
    assert y["timing"][1]["cell_fall"]["index_2"] == [0.01, 0.05]    # given in the table
    assert y["timing"][0]["cell_rise"]["values"] == [[0.1, 0.2], [0.3, 0.4]]
    assert [x["when"] for x in nand["leakage"]] == ["!A&!B", "A&B"]


def test_reader_rejects_broken_case(tmp_path):
    text = (CASES / "mini.lib").read_text()
    p = tmp_path / "broken.lib"
    p.write_text(text[: text.rindex("}")])
    with pytest.raises(ValueError):
        liberty.read(p)


def test_cell_data_is_consistent():
    """Each combinational arc's stated timing_sense is the one its function gives, and each
    function reads only the cell's inputs (and a flop's state); a wrong sense is caught (twin)."""
    for d in char.cell_defs().values():
        # a flop's output reads its stored state (the ff group's variable) besides the inputs
        known = set(d.inputs) | ({d.seq.state} if d.seq else set())
        for out, fn in d.outputs:
            assert liberty.function_vars(liberty.parse_function(fn)) <= known, d.name
        for inp, out, sense in d.senses:
            assert char.derived_sense(d, inp, out) == sense, (d.name, inp, out)
    nand = char.CellDef("NAND2T", inputs=("A", "B"), outputs=(("Y", "!(A&B)"),),
                        senses=(("A", "Y", "positive_unate"),))
    assert char.derived_sense(nand, "A", "Y") != "positive_unate"
    assert char.sensitizing_states(nand, "A", "Y") == [{"B": 1}]
    assert char.derived_sense(char.CellDef("X", inputs=("A", "B"), outputs=(("Y", "A^B"),)),
                              "A", "Y") == "non_unate"


def test_nokit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.NoKit, match="^nokit: "):
        char.build_views(tmp_path / "v", None, tmp_path / "run", widths={"INV010": 1.44, "TAP": 0.96})


def test_ngspice_wrapper(tmp_path):
    """libngspice through ctypes: a loaded deck answers op and tran; an error in a deck raises
    instead of leaving an empty result (twin)."""
    from kisym.signoff.ngspice import NgspiceError, Shared, run_batch
    ng = Shared.get(tmp_path)
    ng.source(CASES / "divider.sp")
    ng.cmd("op")
    assert abs(ng.vector("mid")[0] - 1.65) < 1e-9
    ng.destroy_all()
    ng.cmd("alter r2 = 3k")
    ng.cmd("tran 10p 20n")
    t, v = ng.vector("time"), ng.vector("mid")
    assert t[-1] >= 20e-9 and abs(v[-1] - 3.3 * 0.75) < 1e-3
    ng.destroy_all()
    with pytest.raises(NgspiceError):
        ng.source(CASES / "divider_broken.sp")
    # the batch runner keeps only the deck's .meas names
    deck = tmp_path / "m.sp"
    deck.write_text((CASES / "divider.sp").read_text().replace(
        ".end", ".tran 10p 10n\n.meas tran vmid find v(mid) at=9n\n.end"))
    r = run_batch(deck, tmp_path / "batch")
    assert r.returncode == 0 and set(r.meas) == {"vmid"} and abs(r.meas["vmid"] - 1.65) < 1e-3
    assert r.ran and r.errors == [], r.why

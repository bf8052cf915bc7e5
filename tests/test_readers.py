"""A check that cannot read its input fails (issue 14, item 4).

Each reader of a tool's report gets the intact report, which must count, and the report empty,
cut and garbled, each of which must fail with a message naming the file and what was missing:
Magic's DRC status file (through magic.drc), KLayout's report database (through kit_drc),
ngspice's measures (batch output and the shared library's `meas`), the TAP check's netlist, and
git's answers where the kit's hvl cells are looked for.  The tools themselves are not run here
(except libngspice on a three-element deck): each damaged report is written into tmp_path and
handed to the wrapper where the tool's output would be read.

Also the placement of DRC markers through a GDS array (issue 14, item 8): a marker in a cell
placed by an arrayed reference lands at every element of the array.
"""
from __future__ import annotations

import stat
from pathlib import Path

import gdstk
import pytest
from bench import tapcheck

from kisym import kit, rules
from kisym.signoff import klayout as K
from kisym.signoff import magic
from kisym.signoff import ngspice as NG


def _gds(path: Path, top: str = "TOP") -> Path:
    """A one-cell GDS with one met1 box (what the wrappers read besides the tool's report)."""
    lib = gdstk.Library("readers", unit=1e-6, precision=1e-9)
    c = lib.new_cell(top)
    c.add(gdstk.rectangle((0, 0), (2.88, 8.62), *rules.LAYERS["met1"]))
    lib.write_gds(str(path))
    return path


# ---- Magic: the status file its script writes -------------------------------------------------
# As magic.drc's script wrote it for INV010 alone, cut to its first two error boxes (fields
# split by tabs).
MAGIC_STATUS = "\n".join("\t".join(f) for f in [
    ("CELLS", "1"), ("BBOX", "0", "-48", "288", "862"), ("STYLE", "drc(full)"),
    ("ERR", "0.000", "1.720", "1.440", "4.070",
     "All nwells must contain metal-connected N+ taps (nwell.4)"),
    ("ERR", "0.185", "2.050", "0.470", "3.550", "P-diff distance to N-tap must be < 15.0um (LU.3)"),
    ("DONE",)]) + "\n"


def _magic_drc(tmp_path, monkeypatch, status: str | None, gds: Path | None = None):
    """magic.drc with Magic's run replaced by reading ``status`` (None: no status file)."""
    gds = gds or _gds(tmp_path / "TOP.gds")
    st = tmp_path / "drc.status"
    if status is not None:
        st.write_text(status)

    def run(script, work, name):
        work.mkdir(parents=True, exist_ok=True)
        return magic._parse_status(st), work / f"{name}.log", 0.0
    monkeypatch.setattr(magic, "_run_magic", run)
    return magic.drc(gds, "TOP", tmp_path / "run")


def test_magic_status_intact_counts(tmp_path, monkeypatch):
    r = _magic_drc(tmp_path, monkeypatch, MAGIC_STATUS)
    assert r.ran, r.why
    assert r.count == 2 and r.by_rule == {"nwell.4": 1, "LU.3": 1}, r
    assert r.boxes[0] == ("nwell.4", 0.0, 1.72, 1.44, 4.07)


_ERR0 = MAGIC_STATUS.splitlines()[3]
MAGIC_DAMAGED = {
    # name: (status text or None, words the reason must hold)
    "missing": (None, ["missing or empty"]),
    "empty": ("", ["missing or empty"]),
    # cut in the fourth field of the first error line ("ERR\t0.000\t1.720\t1.")
    "cut in an error line": (MAGIC_STATUS[:MAGIC_STATUS.index(_ERR0) + 18], ["line 4", "ERR with 3"]),
    "cut after a whole line": (MAGIC_STATUS[:MAGIC_STATUS.index("DONE")], ["no DONE"]),
    "error line without its rule": (MAGIC_STATUS.replace(_ERR0, _ERR0.rsplit("\t", 1)[0]),
                                    ["line 4", "ERR with 4"]),
    "error box not a number": (MAGIC_STATUS.replace("1.720", "1.7x0"),
                               ["line 4", "'1.7x0' is not a number"]),
    "cell count not a number": (MAGIC_STATUS.replace("CELLS\t1", "CELLS\tone"),
                                ["line 1", "CELLS"]),
    "box cut": (MAGIC_STATUS.replace("\t288\t862", "\t288"), ["line 2", "BBOX"]),
    "unknown line": (MAGIC_STATUS.replace("DONE", "DOEN"), ["line 6", "'DOEN'"]),
}


@pytest.mark.parametrize("damage", list(MAGIC_DAMAGED))
def test_magic_status_damaged_did_not_run(tmp_path, monkeypatch, damage):
    text, words = MAGIC_DAMAGED[damage]
    r = _magic_drc(tmp_path, monkeypatch, text)
    assert not r.ran and r.count is None, (damage, r)
    assert all(w in r.why for w in words) and str(tmp_path / "drc.status") in r.why, r.why
    assert "DID NOT RUN" in r.report.read_text()


@pytest.mark.parametrize("damage", ["empty", "cut", "garbled"])
def test_magic_unreadable_gds_did_not_run(tmp_path, monkeypatch, damage):
    """The GDS's own cell count is read with gdstk; a GDS it cannot read is no count of 0."""
    good = _gds(tmp_path / "good.gds").read_bytes()
    bad = {"empty": b"", "cut": good[:len(good) // 2],
           "garbled": good[:40] + bytes(range(256)) + good[40:]}[damage]
    gds = tmp_path / "TOP.gds"
    gds.write_bytes(bad)
    r = _magic_drc(tmp_path, monkeypatch, MAGIC_STATUS, gds=gds)
    assert not r.ran and r.count is None, r
    assert f"GDS {gds} could not be read" in r.why, r.why


# ---- KLayout: the report database -----------------------------------------------------------
def _lyrdb(top: str, items: list[tuple[str, str, str]], cats: list[str] | None = None) -> str:
    """A report database in the form KLayout writes (elements it writes and nothing read here
    left out); ``items``: (category, cell, marker value)."""
    cats = cats if cats is not None else [c for g in K.KIT_GROUP_SENTINELS.values() for c in g]
    cat = "".join(f"  <category>\n   <name>{c}</name>\n   <description>{c}</description>\n"
                  "   <categories>\n   </categories>\n  </category>\n" for c in cats + ["m1.2"])
    its = "".join(f"  <item>\n   <tags/>\n   <category>'{c}'</category>\n   <cell>{cell}</cell>\n"
                  "   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n"
                  f"   <values>\n    <value>{v}</value>\n   </values>\n  </item>\n"
                  for c, cell, v in items)
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
            " <description>SKY130 DRC runset</description>\n"
            f" <top-cell>{top}</top-cell>\n <tags>\n </tags>\n <categories>\n{cat} </categories>\n"
            f" <cells>\n  <cell>\n   <name>{top}</name>\n  </cell>\n </cells>\n"
            f" <items>\n{its} </items>\n</report-database>\n")


# one met1 spacing marker between two bars, as the kit's deck words it
M1_ITEM = ("m1.2", "M1", "edge-pair: (0,0.5;1,0.5)/(1,0.635;0,0.635)")


def _kit_drc(tmp_path, monkeypatch, report: str | None, gds: Path, top: str):
    """kit_drc with KLayout's run replaced by writing ``report`` where the deck writes its
    report (None: the deck writes none)."""
    def run(cmd, cwd, log):
        path = Path(next(a for a in cmd if a.startswith("report=")).split("=", 1)[1])
        if report is not None:
            path.write_text(report)
        log.write_text("")
        return 0, 0.0
    monkeypatch.setattr(K, "run_tool", run)
    return K.kit_drc(gds, top, tmp_path / "run")


def test_lyrdb_intact_counts(tmp_path, monkeypatch):
    lib = gdstk.Library("m1", unit=1e-6, precision=1e-9)
    m1 = lib.new_cell("M1")
    m1.add(gdstk.rectangle((0, 0), (1, 0.5), *rules.LAYERS["met1"]))
    lib.new_cell("TOP").add(gdstk.Reference(m1, (2, 3)))
    lib.write_gds(str(tmp_path / "TOP.gds"))
    r = _kit_drc(tmp_path, monkeypatch, _lyrdb("TOP", [M1_ITEM]), tmp_path / "TOP.gds", "TOP")
    assert r.ran, r.why
    assert r.count == 1 and r.by_rule == {"m1.2": 1}
    assert r.boxes == [("m1.2", 2.0, 3.5, 3.0, 3.635)], r.boxes


_INTACT = _lyrdb("TOP", [M1_ITEM])
LYRDB_DAMAGED = {
    "missing": (None, ["no report"]),
    "empty": ("", ["not whole XML"]),
    "cut": (_INTACT[:len(_INTACT) * 2 // 3], ["not whole XML"]),
    "cut before its items": (_INTACT[:_INTACT.index(" <items>")] + "</report-database>\n",
                             ["no <items> section"]),
    "item without coordinates": (_INTACT.replace("(0,0.5;1,0.5)/(1,0.635;0,0.635)", "(;)/(;)"),
                                 ["item 1", "no marker coordinates"]),
    "item without category": (_INTACT.replace("<category>'m1.2'</category>", ""),
                              ["item 1", "no category"]),
    "not a report": (_INTACT.replace("report-database>", "report>"), ["not <report-database>"]),
    "another top cell": (_lyrdb("OTHER", [M1_ITEM]), ["of cell 'OTHER'"]),
    "a group's categories missing": (_lyrdb("TOP", [M1_ITEM], cats=["dnwell.1", "hvntm.2"]),
                                     ["did not run", "li.1", "pad.2", "dnwell_OFFGRID"]),
}


@pytest.mark.parametrize("damage", list(LYRDB_DAMAGED))
def test_lyrdb_damaged_did_not_run(tmp_path, monkeypatch, damage):
    text, words = LYRDB_DAMAGED[damage]
    r = _kit_drc(tmp_path, monkeypatch, text, _gds(tmp_path / "TOP.gds"), "TOP")
    assert not r.ran and r.count is None, (damage, r)
    assert all(w in r.why for w in words), r.why
    assert str(tmp_path / "run" / "TOP.klayout_kit.lyrdb") in r.why, r.why


def test_lyrdb_unreadable_gds_did_not_run(tmp_path, monkeypatch):
    good = _gds(tmp_path / "good.gds").read_bytes()
    gds = tmp_path / "TOP.gds"
    gds.write_bytes(good[:len(good) // 2])
    r = _kit_drc(tmp_path, monkeypatch, _INTACT, gds, "TOP")
    assert not r.ran and r.count is None and f"GDS {gds} could not be read" in r.why, r.why


# ---- DRC markers through a GDS array (issue 14, item 8) ---------------------------------------
ARRAY = {"origin": (10.0, 20.0), "columns": 3, "rows": 2, "spacing": (3.0, 4.0)}


def test_marker_lands_at_every_array_element(tmp_path, monkeypatch):
    """A cell with one met1 spacing marker, placed once through a 3 x 2 array (a GDS AREF) away
    from the origin: the wrapper puts the marker at each of the six elements, origin plus column
    and row offsets.  (KLayout's deep mode reports such a marker once, in the arrayed cell: a run
    of the kit's deck on this layout, outside the suite, reported M1_ITEM and nothing else.)"""
    lib = gdstk.Library("arr", unit=1e-6, precision=1e-9)
    m1 = lib.new_cell("M1")
    m1.add(gdstk.rectangle((0, 0), (1, 0.5), *rules.LAYERS["met1"]),
           gdstk.rectangle((0, 0.635), (1, 1.135), *rules.LAYERS["met1"]))
    lib.new_cell("ARR").add(gdstk.Reference(m1, **ARRAY))
    lib.write_gds(str(tmp_path / "arr.gds"))
    r = _kit_drc(tmp_path, monkeypatch, _lyrdb("ARR", [M1_ITEM]), tmp_path / "arr.gds", "ARR")
    assert r.ran and r.count == 1, r.why
    (x0, y0), (dx, dy) = ARRAY["origin"], ARRAY["spacing"]
    # the wrapper gives boxes to 0.1 nm
    want = sorted(("m1.2", *(round(v, 4) for v in (x0 + i * dx, y0 + j * dy + 0.5,
                                                    x0 + i * dx + 1, y0 + j * dy + 0.635)))
                  for i in range(ARRAY["columns"]) for j in range(ARRAY["rows"]))
    assert sorted(r.boxes) == want, r.boxes


# ---- ngspice: measures ----------------------------------------------------------------------
DECK = """* two measures
v1 a 0 pulse(0 1 1n 0.1n 0.1n 2n 5n)
r1 a b 1k
c1 b 0 1p
.tran 10p 10n
.meas tran vmid find v(b) at=9n
.meas tran trise trig v(b) val=0.1 rise=1 targ v(b) val=0.3 rise=1
.end
"""
# the lines ngspice -b prints around its measures, as it printed them for DECK
NG_OUT = """
No. of Data Rows : 1032

  Measurements for Transient Analysis

vmid                =  3.777638e-01
trise               =  3.554231e-10 targ=  1.460623e-09 trig=  1.105200e-09

Total analysis time (seconds) = 0.00712259

Total elapsed time (seconds) = 0.011 
"""


def _batch(tmp_path, out: str | None, err: str = "", rc: int = 0) -> NG.BatchResult:
    deck = tmp_path / "m.sp"
    deck.write_text(DECK)
    o, e = tmp_path / "m.out", tmp_path / "m.err"
    if out is not None:
        o.write_text(out)
    e.write_text(err)
    return NG.read_batch(deck, o, e, rc)


def test_measures_intact(tmp_path):
    r = _batch(tmp_path, NG_OUT)
    assert r.ran, r.why
    assert r.meas == {"vmid": 3.777638e-01, "trise": 3.554231e-10}


NG_DAMAGED = {
    # name: (stdout, stderr, measures without a value, words of the reason)
    "no output": (None, "", ["trise", "vmid"], ["no value printed"]),
    "empty": ("", "", ["trise", "vmid"], ["no value printed"]),
    "cut after the first measure": (NG_OUT[:NG_OUT.index("trise")], "", ["trise"],
                                    ["measure trise: no value printed"]),
    "cut in a number": (NG_OUT[:NG_OUT.index("e-10") + 2], "", ["trise"],
                        ["measure trise: value '3.554231e-' is not a number"]),
    # a cut between two digits leaves a shorter number: the missing closing statistics tell
    "cut between digits": (NG_OUT[:NG_OUT.index("3.554231") + 5], "", [],
                           ["no 'Total elapsed time' line"]),
    "garbled number": (NG_OUT.replace("3.777638e-01", "3.77.638e-01"), "", ["vmid"],
                       ["measure vmid: value '3.77.638e-01' is not a number"]),
    "not a number": (NG_OUT.replace("3.777638e-01", "nan"), "", ["vmid"],
                     ["measure vmid: value 'nan' is not a number"]),
    "failed in ngspice": (NG_OUT.replace(NG_OUT.splitlines()[6] + "\n", ""),
                          "Error: measure  trise  trig(TRIG) : out of interval\n", ["trise"],
                          ["measure trise: no value printed (ngspice: out of interval)"]),
}


@pytest.mark.parametrize("damage", list(NG_DAMAGED))
def test_measures_damaged_fail(tmp_path, damage):
    out, err, failed, words = NG_DAMAGED[damage]
    r = _batch(tmp_path, out, err)
    assert not r.ran and sorted(r.failed) == failed, (damage, r)
    assert all(r.meas[n] is None for n in failed), r.meas
    assert all(w in r.why for w in words) and str(tmp_path / "m.out") in r.why, r.why


def test_measures_exit_code_fails(tmp_path):
    r = _batch(tmp_path, NG_OUT, rc=1)
    assert not r.ran and "ngspice exited 1" in r.why, r.why



@pytest.mark.parametrize("err,ok", [
    ("Warning: can't open file models.lib\n", False),
    ("Warning: no such vector v(c)\n", False),
    ("Note: unknown parameter tox, ignored\n", False),
    ("Warning: the step was reduced near a breakpoint\n", True),
    ("Note: Using KLU as Direct Linear Solver\n", True),
])
def test_batch_warning_that_reports_a_failure_fails(tmp_path, err, ok):
    """A stderr line is judged by what it says, not by its prefix: ngspice words some failures
    as a warning or a note."""
    r = _batch(tmp_path, NG_OUT, err)
    assert r.ran is ok, (err, r.errors)

def test_shared_meas_that_fails_raises(tmp_path):
    """In the shared library a measure that cannot be made prints "out of interval" and
    "... failed!" and no value; neither line said error, and the command passed."""
    ng = NG.Shared.get(tmp_path)
    deck = tmp_path / "m.sp"
    deck.write_text(DECK.replace(".meas", "*.meas"))
    ng.source(deck)
    ng.cmd("tran 10p 10n")
    assert any("3.777638e-01" in ln for ln in ng.cmd("meas tran vmid find v(b) at=9n"))
    for bad in ("meas tran tlate find v(b) at=20n",
                "meas tran tnever trig v(b) val=5 rise=1 targ v(b) val=6 rise=1"):
        with pytest.raises(NG.NgspiceError, match="out of interval"):
            ng.cmd(bad)
    with pytest.raises(NG.NgspiceError, match="no such command"):
        ng.cmd("measured tran x find v(b) at=9n")
    ng.destroy_all()


# ---- the TAP check's netlist ----------------------------------------------------------------
# TAP's extraction with parasitics as Magic writes it, with one continuation line added
TAP_RC = """* NGSPICE file created from TAP.ext - technology: sky130A

.subckt TAP VGND VPWR
C0 VPWR VGND
+ 0.56953f
.ends
"""


def _nets(tmp_path, text: str | None):
    p = tmp_path / "TAP_rc.spice"
    if text is not None:
        p.write_text(text)
    return tapcheck.netlist_nets(p, "TAP")


def test_tap_netlist_intact(tmp_path):
    assert _nets(tmp_path, TAP_RC) == ({"VGND", "VPWR"}, 0)


@pytest.mark.parametrize("extra", [
    "X0 VPWR VGND\n+ STRAY VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n",
    "R0 VPWR\n+ STRAY 12.3\n"])
def test_tap_netlist_continuation_read(tmp_path, extra):
    """A net that stands on a '+' continuation line is a net of the cell (it was dropped)."""
    nets, devices = _nets(tmp_path, TAP_RC.replace(".ends", extra + ".ends"))
    assert "STRAY" in nets and devices == (1 if extra.startswith("X") else 0), nets
    assert tapcheck.nothing_else(nets, devices)


TAP_DAMAGED = {
    "missing": (None, "no such netlist"),
    "empty": ("", "no .subckt TAP"),
    "cut before the subckt": (TAP_RC[:TAP_RC.index(".subckt")], "no .subckt TAP"),
    "cut before .ends": (TAP_RC[:TAP_RC.index(".ends")], "has no .ends"),
    "cut in a line": (TAP_RC.replace("+ 0.56953f\n", ""), "line 4: C element C0 has 3 of the 4"),
    "garbled line": (TAP_RC.replace("C0 VPWR", "%0 VPWR"), "line 4: '%0'"),
}


@pytest.mark.parametrize("damage", list(TAP_DAMAGED))
def test_tap_netlist_damaged_raises(tmp_path, damage):
    text, words = TAP_DAMAGED[damage]
    with pytest.raises(ValueError) as e:
        _nets(tmp_path, text)
    assert words in str(e.value) and str(tmp_path / "TAP_rc.spice") in str(e.value), e.value


# ---- git, where the kit's hvl cells are looked for ------------------------------------------
def _fake_git(tmp_path, monkeypatch, script: str | None) -> None:
    """`git` on PATH is ``script`` (None: no git at all); the project is a folder with no kit
    cells beside it, PDK_ROOT a place with no kit."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    if script is not None:
        g = bin_ / "git"
        g.write_text("#!/bin/sh\n" + script)
        g.chmod(g.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(bin_))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setattr(kit, "ROOT", tmp_path / "proj")


GIT_FAILS = {
    "fails": ("echo 'fatal: detected dubious ownership in repository' >&2; exit 128",
              ["failed (exit 128)", "dubious ownership"]),
    "prints nothing": ("exit 0", ["exited 0 and printed nothing"]),
    "names no folder": ("echo /no/such/repo.git", ["'/no/such/repo.git'", "not a folder"]),
    "cannot run": (None, ["could not run"]),
}


@pytest.mark.parametrize("damage", list(GIT_FAILS))
def test_git_error_is_nokit(tmp_path, monkeypatch, damage):
    script, words = GIT_FAILS[damage]
    _fake_git(tmp_path, monkeypatch, script)
    with pytest.raises(kit.NoKit) as e:
        kit.hvl_gds_dir()
    msg = str(e.value)
    assert msg.startswith("nokit: ") and "could not be looked at" in msg, msg
    assert all(w in msg for w in words) and str(tmp_path / kit.SHARED_HVL_GDS) in msg, msg


def test_not_a_git_checkout_is_no_place(tmp_path, monkeypatch):
    """A copy of the project outside git has no worktree or origin to look beside: the places
    before them are all there is (still nokit here: none holds the cells)."""
    _fake_git(tmp_path, monkeypatch,
              "echo 'fatal: not a git repository (or any of the parent directories): .git' >&2\n"
              "exit 128")
    assert kit.hvl_candidates() == [tmp_path / "nokit" / "sky130A" / kit.HVL_GDS,
                                    tmp_path / kit.SHARED_HVL_GDS]
    with pytest.raises(kit.NoKit) as e:
        kit.hvl_gds_dir()
    assert "could not be looked at" not in str(e.value), e.value


def test_git_not_asked_when_the_cells_are_found_first(tmp_path, monkeypatch):
    asked = tmp_path / "git_was_asked"
    _fake_git(tmp_path, monkeypatch, f"echo yes > {asked}\nexit 128")
    hvl = tmp_path / kit.SHARED_HVL_GDS
    hvl.mkdir(parents=True)
    gdstk.Library().write_gds(str(hvl / "x.gds"))
    assert kit.hvl_gds_dir() == hvl
    assert not asked.exists()

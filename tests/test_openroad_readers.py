"""The readers of the place-and-route and timing tools' output: results.txt of flow/sta.tcl
(kisym/signoff/openroad.py), the report text flow/sta.tcl reads (flow/sta_read.tcl), the router's
DRC checker (flow/drt_check.tcl's report and log) and the placed DEF's rows (kisym/block.py).
Each is fed the output of a run on the routed test block (tests/cases/openroad/) as it is, then
emptied, cut and garbled: a reader that cannot read its input must say that the check did not
run and what was missing, never give 0 or a pass.  No tool flow runs here; the Tcl readers run
under OpenSTA's own Tcl.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from kisym import ROOT, block, spec
from kisym.signoff import openroad

CASES = Path(__file__).parent / "cases" / "openroad"
RESULTS = CASES / "results.txt"                 # flow/sta.tcl on the routed block
REPORT = CASES / "sta.ss_100C_3v00.rpt"         # its report at one corner
SHORTS = CASES / "drt_check_shorts.rpt"         # the checker's report with the planted short
SHORTS_LOG = "kisym drt_check: markers 6\nkisym drt_check: type Short 6\n"


def _block_with(tmp_path, **fields) -> block.BlockResult:
    return block.BlockResult(True, "", tmp_path, [], {}, **fields)


def _rows(b: block.BlockResult, *prefixes: str) -> dict[str, tuple[str, bool]]:
    return {n: (text, met) for n, text, met in b.gates() if n.startswith(prefixes)}


# ---- results.txt ---------------------------------------------------------------------------

def _results(tmp_path, text: str | None, code: int = 0) -> openroad.StaResult:
    res = tmp_path / "results.txt"
    if text is not None:
        res.write_text(text)
    return openroad.sta_result(res, code, tmp_path / "sta.log")


def test_sta_results_intact(tmp_path):
    r = _results(tmp_path, RESULTS.read_text())
    assert r.ran, r.why
    assert list(r.corners) == ["tt_025C_3v30", "ss_100C_3v00", "ff_n40C_3v60"]
    for c, t in r.corners.items():
        missing = [k for k in openroad.CORNER_KEYS if getattr(t, k) is None]
        assert missing == [], (c, missing)
        assert t.setup_checked == t.hold_checked > 0 and t.setup_violations == 0
    assert r.clock_period == 10.0 and r.derate == {"late": 1.05, "early": 0.95}
    rows = _rows(_block_with(tmp_path, sta=r), "setup", "hold", "limits", "timing")
    assert rows and all(met for _, met in rows.values()), rows


def _line_of(text: str, key: str, corner: str) -> int:
    """1-based number of the 'key corner value' line."""
    return next(n for n, ln in enumerate(text.splitlines(), 1)
                if ln.split()[:2] == [key, corner])


def _damaged_results(how: str) -> tuple[str | None, str, tuple[str, str] | None]:
    """(text, what the reader must say, (key, corner) that must read None)."""
    text = RESULTS.read_text()
    lines = text.splitlines(keepends=True)
    c = "ss_100C_3v00"
    if how == "missing":
        return None, "did not write its results", None
    if how == "empty":
        return "", "no corner's results", None
    if how == "cut":
        # the file ends inside the first corner's lines
        n = _line_of(text, "hold_violations", "tt_025C_3v30")
        return ("".join(lines[:n]), "tt_025C_3v30 lacks recovery_slack",
                ("recovery_slack", "tt_025C_3v30"))
    if how == "cut_mid_line":
        n = _line_of(text, "setup_violations", c)
        return ("".join(lines[:n - 1]) + "setup_violations ",
                f"results.txt:{n}: not 'key corner value'", ("setup_violations", c))
    if how == "garbled_value":
        n = _line_of(text, "setup_violations", c)
        lines[n - 1] = f"setup_violations {c} O\n"
        return ("".join(lines), f"results.txt:{n}: setup_violations {c} 'O' is not a count",
                ("setup_violations", c))
    if how == "garbled_line":
        n = _line_of(text, "hold_slack", c)
        lines[n - 1] = f"hold_slack {c} = 0.84\n"
        return "".join(lines), f"results.txt:{n}: not 'key corner value'", ("hold_slack", c)
    if how == "unparsed":
        n = _line_of(text, "max_cap_violations", c)
        lines[n - 1] = f"max_cap_violations {c} unparsed\n"
        return ("".join(lines),
                f"results.txt:{n}: the STA script could not read max_cap_violations",
                ("max_cap_violations", c))
    if how == "twice":
        n = _line_of(text, "setup_slack", c)
        return "".join(lines) + lines[n - 1], "setup_slack ss_100C_3v00 given twice", None
    raise ValueError(how)


@pytest.mark.parametrize("how", ["missing", "empty", "cut", "cut_mid_line", "garbled_value",
                                 "garbled_line", "unparsed", "twice"])
def test_sta_results_damaged(tmp_path, how):
    text, says, none = _damaged_results(how)
    r = _results(tmp_path, text)
    assert not r.ran and says in r.why, r.why
    if none:
        key, c = none
        assert getattr(r.corners[c], key) is None
    # the block's timing gate fails at every corner and says why
    rows = _rows(_block_with(tmp_path, sta=r), "setup", "hold", "limits", "timing")
    assert [n for n in rows] == [f"timing {c}" for c in spec.load()["corners"]], rows
    assert all(not met and says in text for text, met in rows.values()), rows


def test_sta_results_exit(tmp_path):
    # the whole file written, the tool's exit code not 0
    r = _results(tmp_path, RESULTS.read_text(), code=1)
    assert not r.ran and "sta exit 1" in r.why, r.why


# ---- the Tcl readers of OpenSTA's report text ------------------------------------------------

def tcl_read(tmp_path, call: str, **texts: str) -> str:
    """``call`` of flow/sta_read.tcl under OpenSTA's Tcl, each text in a Tcl variable of its
    name; what it returned."""
    script = [f"source {ROOT / 'flow' / 'sta_read.tcl'}"]
    for name, text in texts.items():
        f = tmp_path / f"{name}.txt"
        f.write_text(text)
        script.append(f"set fh [open {f}]; set {name} [read $fh]; close $fh")
    script.append(f'puts "kisym: [{call}]"')
    tcl = tmp_path / "read.tcl"
    tcl.write_text("\n".join(script) + "\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    got = re.findall(r"^kisym: (.*)$", p.stdout, re.M)
    assert p.returncode == 0 and len(got) == 1, (p.stdout, p.stderr)
    return got[0]


def _section(start: str, end: str) -> str:
    """The report's text from the line starting ``start`` to the line containing ``end``."""
    text = REPORT.read_text()
    m = re.search(rf"^{re.escape(start)}.*?{re.escape(end)}[^\n]*\n", text, re.M | re.S)
    assert m, (start, end)
    return m.group(0)


ANNOTATION = _section("Found", "partially unannotated drivers.")
SKEW = _section("Clock clk", "setup skew")
LATENCY = _section("no derate:", "skew\n\nfall")
SLEW = _section("max slew", "(MET)")


def test_tcl_readers_intact(tmp_path):
    assert tcl_read(tmp_path, "unannotated_count $a {VPWR VGND}", a=ANNOTATION) == "0"
    assert tcl_read(tmp_path, "skew_value $s setup 1", s=SKEW) == "0.0902"
    assert tcl_read(tmp_path, "latency_values $l 1", l=LATENCY) == "0.9653 0.9945"
    assert tcl_read(tmp_path, "limit_count $w {}", w=SLEW) == "0"
    # no clock: nothing to measure, said as none
    assert tcl_read(tmp_path, "skew_value {} setup 0") == "none"
    assert tcl_read(tmp_path, "latency_values {} 0") == "none none"


def _violated(pin: str, slack: str) -> str:
    return f"{pin:<40}2.5000    2.6000   {slack} (VIOLATED)\n"


def test_tcl_limit_count(tmp_path):
    # violators listed: their number; a worst pin VIOLATED within OpenSTA's fuzzy zero that the
    # list leaves out: 1
    head = "max slew\n\nPin   Limit   Slew   Slack\n------\n"
    worst = head + _violated("u5/Y", "-0.1000")
    listed = head + _violated("u5/Y", "-0.1000") + _violated("u11/Y", "-0.0500")
    assert tcl_read(tmp_path, "limit_count $w $v", w=worst, v=listed) == "2"
    assert tcl_read(tmp_path, "limit_count $w {}", w=worst) == "1"


READER_CALLS = {
    "annotation": ("unannotated_count $t {VPWR VGND}", ANNOTATION),
    "skew": ("skew_value $t setup 1", SKEW),
    "latency": ("latency_values $t 1", LATENCY),
    "limits": ("limit_count $t {}", SLEW),
}


def _damaged_text(what: str, how: str) -> str:
    text = READER_CALLS[what][1]
    lines = text.splitlines(keepends=True)
    if how == "empty":
        return ""
    if how == "cut":
        # the reports end before the line each reader takes its figure from
        key = {"annotation": "Found 0 partially", "skew": "setup skew", "latency": "latency\n",
               "limits": "(MET)"}[what]
        return "".join(ln for ln in lines[:next(i for i, ln in enumerate(lines) if key in ln)])
    # garbled: a name less than the count says, a letter in a figure, a figure fewer, another
    # verdict word
    return {"annotation": text.replace(" VPWR\n", ""),
            "skew": text.replace("0.0902 setup skew", "0.09O2 setup skew"),
            "latency": re.sub(r"^ 0\.9653  0\.9945 latency$", " 0.9653 latency", text,
                              flags=re.M),
            "limits": text.replace("(MET)", "(OK)")}[what]


@pytest.mark.parametrize("how", ["empty", "cut", "garbled"])
@pytest.mark.parametrize("what", READER_CALLS)
def test_tcl_readers_damaged(tmp_path, what, how):
    call, text = READER_CALLS[what]
    bad = _damaged_text(what, how)
    assert bad != text
    got = tcl_read(tmp_path, call, t=bad).split()
    assert got and set(got) == {"unparsed"}, got


def test_tcl_limit_count_disagrees(tmp_path):
    # a violator listed while the worst pin says MET: the two reports disagree
    listed = "max slew\n\nPin   Limit   Slew   Slack\n------\n" + _violated("u5/Y", "-0.1000")
    assert tcl_read(tmp_path, "limit_count $w $v", w=SLEW, v=listed) == "unparsed"


# ---- the router's DRC checker ---------------------------------------------------------------

def _drt(tmp_path, report: str | None, log: str | None, code: int = 0) -> openroad.DrtCheck:
    rpt, lg = tmp_path / "drt_check.rpt", tmp_path / "drt_check.log"
    if report is not None:
        rpt.write_text(report)
    if log is not None:
        lg.write_text("[INFO DRT-0177] GCELLGRID Y 0 DO 15 STEP 7200 ;\n" + log)
    return openroad.drt_result(rpt, lg, code)


def test_drt_check_intact(tmp_path):
    r = _drt(tmp_path, SHORTS.read_text(), SHORTS_LOG)
    assert r.ran and r.violations == 6 and r.by_type == {"Short": 6}, r.why
    clean = _drt(tmp_path, "", "kisym drt_check: markers 0\n")
    assert clean.ran and clean.violations == 0, clean.why


def _damaged_drt(how: str) -> tuple[str | None, str | None, int, str]:
    """(report, log, exit code, what the reader must say)."""
    rpt = SHORTS.read_text()
    lines = rpt.splitlines(keepends=True)
    if how == "no_log":
        return "", None, 0, "did not finish"
    if how == "empty_log":
        return "", "", 0, "did not finish"
    if how == "no_report":
        return None, "kisym drt_check: markers 0\n", 0, "no report"
    if how == "empty_report":
        return ("", SHORTS_LOG, 0,
                "the report lists no marker, the checker's markers are {'Short': 6}")
    if how == "cut_record":
        return "".join(lines[:-3]), SHORTS_LOG, 0, "the report lists {'Short': 5}"
    if how == "cut_mid_record":
        return ("".join(lines[:-1]), SHORTS_LOG, 0,
                "drt_check.rpt:16: the record of 'Short' has 0 bbox")
    if how == "reworded":
        return rpt.replace("violation type:", "violation kind:"), SHORTS_LOG, 0, \
            "drt_check.rpt:1: not a line of a violation record"
    if how == "cut_log":
        return rpt, "kisym drt_check: markers 6\n", 0, "the log's marker types add up to 0"
    if how == "error":
        return "", "[ERROR ODB-0001] read_db failed\n", 0, "error lines"
    if how == "exit":
        return "", "kisym drt_check: markers 0\n", 1, "openroad exit 1"
    raise ValueError(how)


@pytest.mark.parametrize("how", ["no_log", "empty_log", "no_report", "empty_report", "cut_record",
                                 "cut_mid_record", "reworded", "cut_log", "error", "exit"])
def test_drt_check_damaged(tmp_path, how):
    report, log, code, says = _damaged_drt(how)
    r = _drt(tmp_path, report, log, code)
    assert not r.ran and r.violations is None and says in r.why, r.why
    assert not _rows(_block_with(tmp_path, drt_check=r), "DRT")["DRT violations"][1]


# ---- the placed DEF's rows ------------------------------------------------------------------

# Two rows of four 0.48 um sites: the first covered by two cells, the second by one (two sites
# uncovered).
LEF = "".join(f"MACRO {m}\n  CLASS CORE ;\n  SIZE 0.960 BY 4.070 ;\nEND {m}\n"
              for m in ("INV", "FILL"))
DEF = """VERSION 5.8 ;
DESIGN t ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 10000 ) ;
ROW ROW_0 site 0 4070 N DO 4 BY 1 STEP 480 0 ;
ROW ROW_1 site 0 8140 FS DO 4 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - a INV + PLACED ( 0 4070 ) N ;
    - b FILL + SOURCE DIST + PLACED ( 960 4070 ) N ;
    - c INV + PLACED ( 0 8140 ) FS ;
END COMPONENTS
END DESIGN
"""


def _coverage(tmp_path, text: str) -> tuple[int | None, str]:
    (tmp_path / "t.lef").write_text(LEF)
    (tmp_path / "t.def").write_text(text)
    return block.row_coverage(tmp_path / "t.def", tmp_path / "t.lef")


def test_rows_intact(tmp_path):
    assert _coverage(tmp_path, DEF) == (2, "")


@pytest.mark.parametrize("how, says", [
    ("empty", "no UNITS DISTANCE MICRONS"),
    ("cut", "no ROW statement"),                    # the file ends before the rows
    ("cut_components", "no COMPONENTS section"),    # ... before the components end
    ("garbled", "t.def:6: a ROW statement not read"),
    ("missing", "No such file"),
])
def test_rows_damaged(tmp_path, how, says):
    text = {"empty": "", "cut": DEF[:DEF.index("ROW ")],
            "cut_components": DEF[:DEF.index("    - c")],
            "garbled": DEF.replace("FS DO 4 BY 1", "FS DO 1 BY 4"),
            "missing": DEF}[how]
    if how == "missing":
        (tmp_path / "t.lef").write_text(LEF)
        n, why = block.row_coverage(tmp_path / "absent.def", tmp_path / "t.lef")
    else:
        n, why = _coverage(tmp_path, text)
    assert n is None and says in why, why
    b = _block_with(tmp_path, uncovered_sites=n, rows_why=why)
    text, met = _rows(b, "uncovered")["uncovered row sites"]
    assert not met and says in text, text


# ---- block.tcl's own small files (drt_count.txt, rcx_pairs.log, unpowered.log) -------------

# name: (fields, kinds, split, intact text, {damage: text})
SIDE = {
    "drt_count.txt": (1, (int,), -1, "0\n",
                      {"empty line": "\n", "garbled": "O\n", "extra field": "0 7\n"}),
    "rcx_pairs.log": (2, (str, str), 1, "tt_025C_3v30 /pdk/rules.openrcx.sky130A.nom.calibre\n",
                      {"cut": "tt_025C_3v30\n", "empty line": "tt_025C_3v30 /r.calibre\n\n"}),
    "unpowered.log": (2, (str, int), -1, "filled 12\nrouting 0\n",
                      {"cut": "filled 12\nrouting\n", "garbled": "filled 1x2\n",
                       "extra field": "filled 12 3\n"}),
}


@pytest.mark.parametrize("name,damage", [(n, d) for n in sorted(SIDE) for d in
                                         ["intact", *sorted(SIDE[n][4])]])
def test_flow_side_files(tmp_path, name, damage):
    """A line of the flow's own files that does not read is a problem naming the file and line
    (the flow then did not run), never a crash or a silently dropped row."""
    n, convs, split, text, bad = SIDE[name]
    f = tmp_path / name
    f.write_text(text if damage == "intact" else bad[damage])
    probs: list[str] = []
    rows = openroad._side_file(f, n, convs, probs, split=split)
    if damage == "intact":
        assert probs == [] and len(rows) == text.count("\n")
    else:
        assert probs and all(f"{f}:" in p for p in probs), probs

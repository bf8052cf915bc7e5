"""Magic (batch) on a GDS: full-style DRC, and extraction for LVS or for simulation with parasitics.

Every run writes a status file from inside Magic (cells read, top cell box, DRC style, one line
per error box, DONE); the Python side trusts only that file, so a cell that failed to load, a
wrong DRC style or a script that stopped half way reads as "did not run", never as 0 errors.

Ports of an extracted netlist: Magic writes the top ``.subckt`` with the GDS pin labels (text on
xx/5 over a pin shape on xx/16) in the order it numbered them while reading the GDS, i.e. the
order the labels stand in the file, not the schematic's.  Benches must take the order from
``ExtractResult.ports`` (the ``.subckt`` line), never assume the CDL's.
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk

from kisym import kit
from kisym.netlist import instance_count, subckt_ports
from kisym.signoff import DrcResult, ExtractResult, run_tool, tcl_quote

MAGICRC = "libs.tech/magic/sky130A.magicrc"
DRC_STYLE = "drc(full)"
MODES = ("lvs", "c", "rc")

# Run inside the catch of every script: read the GDS, prove the top cell is there and not empty.
_LOAD = """\
gds read {gds}
set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
status CELLS [llength $cells]
if {{[lsearch -exact $cells {top}] < 0}} {{ status NOCELL; error "cell {top} not in the GDS" }}
load {top}
{flatten}select top cell
expand
status BBOX {{*}}[box values]
"""

# Magic's flatten writes a new cell.  Deleting the original and renaming the copy back crashes
# Magic 8.3 in the DRC that follows (segfault), and a rename onto a deleted or renamed name
# fails ("already exists"), so the copy keeps its suffix and the netlist is renamed afterwards.
# Subcell labels come through as <inst>.<label> nets, not ports; ports are the top's labels.
FLAT = "__kflat"
_FLATTEN = """flatten {top}__kflat
load {top}__kflat
"""

_SCRIPT = """\
crashbackups stop
set st [open {status} w]
proc status {{args}} {{ global st; puts $st [join $args "\\t"]; flush $st }}
{pre}if {{[catch {{
{load}{body}status DONE
}} msg]}} {{ status TCLERROR [string map {{"\\n" " "}} $msg] }}
close $st
quit -noprompt
"""

_DRC_BODY = """\
status STYLE [drc list style]
drc check
drc catchup
set oscale [cif scale out]
foreach {why rects} [drc listall why] {
    foreach r $rects {
        set c {}
        foreach v $r { lappend c [format "%.3f" [expr {$oscale * $v}]] }
        status ERR {*}$c $why
    }
}
"""

_EXTRACT_BODY = {
    "lvs": """\
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice -o {out}
""",
    "c": """\
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {out}
""",
    # extresist needs the .sim/.nodes files of ext2sim (with labels) beside the .ext files.
    "rc": """\
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out}
""",
}


def _run_magic(script: str, work: Path, name: str) -> tuple[dict, Path, float]:
    """Run one Magic script in ``work`` (Magic writes .ext files to its cwd); returns the parsed
    status file, the log path and the run time."""
    rcfile = kit.path(MAGICRC)
    work.mkdir(parents=True, exist_ok=True)
    status = work / f"{name}.status"
    status.unlink(missing_ok=True)
    tcl = work / f"{name}.tcl"
    tcl.write_text(script.replace("{status}", tcl_quote(status)))
    log = work / f"{name}.log"
    _, secs = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)],
                       work, log)
    return _parse_status(status), log, secs


# What each status line carries after its key: a count, a box, a name; ERR: four box corners and
# the rule's message (Magic's own text, which may hold anything but a tab).
_INT = re.compile(r"^-?\d+$")
_NUM = re.compile(r"^-?\d+(\.\d+)?$")


def _status_line(f: list[str]) -> str:
    """What is wrong with one status line split on tabs, or '' when it is whole."""
    key, vals = f[0], f[1:]
    if key == "ERR":
        if len(vals) < 5:
            return f"ERR with {len(vals)} of its 5 fields (4 box corners and the rule)"
        bad = [v for v in vals[:4] if not _NUM.match(v)]
        if bad:
            return f"ERR box corner {bad[0]!r} is not a number"
        if not "\t".join(vals[4:]).strip():
            return "ERR without the rule's message"
        return ""
    if key == "CELLS":
        return "" if len(vals) == 1 and _INT.match(vals[0]) else f"CELLS {vals} is not one count"
    if key == "BBOX":
        return ("" if len(vals) == 4 and all(_INT.match(v) for v in vals)
                else f"BBOX {vals} is not four integers")
    if key == "STYLE":
        return "" if len(vals) == 1 and vals[0] else f"STYLE {vals} is not one name"
    if key in ("DONE", "NOCELL", "TCLERROR"):
        return ""
    return f"unknown key {key!r}"


def _parse_status(status: Path) -> dict:
    """The status file Magic wrote.  A line that is not whole (cut, garbled, a field missing or
    not a number) is listed under "garbled" as "<file> line <n>: <what>", never dropped: an
    error box read as no box would count fewer errors."""
    st = {"file": status, "lines": [], "errors": [], "garbled": []}
    if not status.is_file():
        return st
    for n, line in enumerate(status.read_text(errors="replace").splitlines(), 1):
        f = line.split("\t")
        st["lines"].append(f)
        what = _status_line(f)
        if what:
            st["garbled"].append(f"{status} line {n}: {what}")
        elif f[0] == "ERR":
            st["errors"].append(("\t".join(f[5:]), *map(float, f[1:5])))
        else:
            st[f[0]] = f[1:]
    return st


def _gds_cells(gds: Path) -> dict:
    """Cell name -> raw cell of a GDS, read independently of Magic (no geometry parsing).
    Raises ValueError naming the file when gdstk cannot read it."""
    try:
        return gdstk.read_rawcells(str(gds))
    except Exception as e:  # gdstk raises bare RuntimeError/OSError on a cut or garbled GDS
        raise ValueError(f"GDS {gds} could not be read: {e}") from e


def _load_failure(st: dict, top: str, gds: Path) -> str:
    """Why the cell was not (fully) loaded and checked, or '' when it was."""
    if not gds.is_file():
        return f"GDS {gds} does not exist"
    if not st["lines"]:
        return f"magic wrote no status (file {st['file']} missing or empty)"
    if "NOCELL" in st:
        return f"cell {top} not in {gds}"
    if "TCLERROR" in st:
        return "magic script error: " + " ".join(st["TCLERROR"])
    if st["garbled"]:
        return "magic status file not whole: " + "; ".join(st["garbled"])
    try:
        ncells = len(_gds_cells(gds))
    except ValueError as e:
        return str(e)
    if "CELLS" not in st or int(st["CELLS"][0]) < max(1, ncells):
        return f"magic read {st.get('CELLS', ['no'])[0]} cells of the {ncells} in {gds}"
    bb = [int(v) for v in st.get("BBOX", [])]
    # An empty cell (a failed read that Magic replaced by a new cell) has the box 0 0 1 1.
    if len(bb) != 4 or (bb[2] - bb[0]) * (bb[3] - bb[1]) <= 1:
        return f"cell {top} loaded empty (box {bb})"
    if "DONE" not in st:
        return f"magic stopped before the end of its script (no DONE in {st['file']})"
    return ""


def _rule(why: str) -> str:
    """The rule name Magic puts in parentheses at the end of its message, e.g. 'met1.2'."""
    m = re.search(r"\(([^()]+)\)\s*$", why)
    return m.group(1) if m else why


def drc(gds: Path, top: str, run_dir: Path, flatten: bool = True) -> DrcResult:
    """Magic full-style DRC (euclidean) of cell ``top`` in ``gds``.

    ``flatten`` checks a flattened copy, so every box is in top-cell coordinates and errors
    inside subcells are counted once per placement.  ``count`` is the number of error boxes
    Magic lists (one error area may list as several boxes)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    work = run_dir / f"drc_{top}"
    report = run_dir / f"{top}.magic_drc.txt"
    try:
        kit.root()
    except kit.NoKit as e:
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(f"Magic DRC of {top}: {e}\n")
        return DrcResult("magic", None, {}, report, False, why=str(e))
    pre = f"drc euclidean on\ndrc style {DRC_STYLE}\ndrc on\n"
    load = _LOAD.format(gds=tcl_quote(gds), top=top,
                        flatten=_FLATTEN.format(top=top) if flatten else "")
    script = _SCRIPT.format(status="{status}", pre=pre, load=load, body=_DRC_BODY)
    st, log, secs = _run_magic(script, work, "drc")
    why = _load_failure(st, top, gds)
    style = (st.get("STYLE") or ["?"])[0]
    if not why and style != DRC_STYLE:
        why = f"DRC style was {style}, not {DRC_STYLE}"
    by_rule: dict[str, int] = {}
    for e in st["errors"]:
        by_rule[_rule(e[0])] = by_rule.get(_rule(e[0]), 0) + 1
    count = None if why else len(st["errors"])
    lines = [f"Magic DRC, style {style}, euclidean, {'flattened' if flatten else 'hierarchical'}",
             f"GDS {gds}, top cell {top}", f"log {log}"]
    if why:
        lines.append(f"DID NOT RUN: {why}")
    else:
        lines.append(f"cells read {st['CELLS'][0]}; error boxes {count}")
        msgs = {_rule(e[0]): e[0] for e in st["errors"]}
        for r, n in sorted(by_rule.items()):
            lines.append(f"  {r:<14} {n:5d}  {msgs[r]}")
        for w, *xy in st["errors"]:
            lines.append(f"{_rule(w):<14} " + " ".join(f"{v:9.3f}" for v in xy))
    report.write_text("\n".join(lines) + "\n")
    return DrcResult("magic", count, by_rule, report, not why, why=why,
                     boxes=[(_rule(w), *xy) for w, *xy in st["errors"]], seconds=secs)


def extract(gds: Path, top: str, run_dir: Path, mode: str = "lvs",
            flatten: bool = False) -> ExtractResult:
    """Extract cell ``top`` of ``gds`` into ``run_dir/<top>_<mode>.spice``.

    mode 'lvs': devices only (the netlist Netgen compares); 'c': plus every capacitance
    (cthresh 0); 'rc': plus resistor networks from extresist (tolerance 10) and capacitances.
    Devices come out as X instances of sky130_fd_pr__{n,p}fet_g5v0d10v5 with w/l in um (the kit's
    models set scale=1u), simulable with the kit's combined library.  ``flatten`` extracts a
    flattened copy (one .subckt named ``top``; for the routed block: subcell nets keep names as
    ``<instance>.<label>``); otherwise each subcell gets its own .subckt and the substrate of
    the top is the node VSUBS."""
    if mode not in MODES:
        raise ValueError(f"mode {mode!r} not in {MODES}")
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    out = run_dir / f"{top}_{mode}.spice"
    work = run_dir / f"ext_{top}_{mode}"
    try:
        kit.root()
    except kit.NoKit as e:
        return ExtractResult(out, mode, [], 0, False, why=str(e))
    out.unlink(missing_ok=True)
    for old in work.glob("*"):             # stale .ext/.res.ext would be read back by extresist
        if old.is_file():
            old.unlink()
    load = _LOAD.format(gds=tcl_quote(gds), top=top,
                        flatten=_FLATTEN.format(top=top) if flatten else "")
    body = _EXTRACT_BODY[mode].format(out=tcl_quote(out))
    script = _SCRIPT.format(status="{status}", pre="", load=load, body=body)
    st, log, secs = _run_magic(script, work, f"extract_{mode}")
    why = _load_failure(st, top, gds)
    ports, n = [], 0
    if flatten and out.is_file():
        out.write_text(re.sub(rf"\b{re.escape(top + FLAT)}\b", top, out.read_text()))
    if not why:
        if not out.is_file():
            why = f"magic wrote no netlist {out}"
        else:
            try:
                ports, n = subckt_ports(out, top), instance_count(out, top)
            except ValueError as e:
                why = str(e)
    return ExtractResult(out, mode, ports, n, not why, why=why, log=log, seconds=secs)

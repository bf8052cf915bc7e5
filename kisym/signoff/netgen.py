"""Netgen LVS of a Magic ``ext2spice lvs`` netlist against a CDL written as source (or a
Verilog block netlist read over the cells' CDL), with the kit's setup file.

Netgen exits 0 whatever the outcome and a W/L mismatch still ends in "Circuits match uniquely",
so the verdict is read from the report: a match needs the report, its "Circuits match uniquely"
with netgen's property line after it, and none of the failure phrases anywhere in it.  Counts
come from the JSON report's entry for the top cell pair.  A report or JSON that is missing,
empty, cut short or not in netgen's words, and a non-zero exit, are "did not run" (read()).

netgen binds a top cell's ports by name; cell_lvs adds the check of a library cell's port
order, which a SPICE deck binds by position.
"""
from __future__ import annotations

import json
import re
from collections.abc import Callable, Iterable, Sequence
from pathlib import Path

from kisym import kit, spec
from kisym.netlist import subckt_ports
from kisym.signoff import LvsResult, run_tool, tcl_quote

SETUP = "libs.tech/netgen/sky130A_setup.tcl"
MATCH = "Circuits match uniquely"
FAILURES = ("Property errors were found", "Netlists do not match", "failed pin matching")


VERILOG = (".v", ".sv")


# After the kit's own lines: netgen keeps the last tolerance set on a device class, so the spec's
# value is the one in force, and a changed spec value shows in the match/mismatch of a W change.
_TOLERANCE = """
# kisym: W/L property tolerance of its own devices, from spec.yaml tolerances.lvs_property_rel
foreach dev {{{devices}}} {{
    foreach c {{1 2}} {{
        if {{[lsearch [cells list -all -circuit$c] $dev] >= 0}} {{
            property "-circuit$c $dev" tolerance {{w {tol}}} {{l {tol}}}
        }}
    }}
}}
"""


def _setup(kit_setup: Path, run_dir: Path, cell: str) -> Path:
    """The kit's setup file followed by the spec's property tolerance for the 5 V FETs.

    The kit's text is copied, not sourced: netgen runs a setup file one command at a time and
    goes on past a failing one, which a ``source`` line would not do."""
    s = spec.load()
    tol = float(s["tolerances"]["lvs_property_rel"])
    devices = " ".join(s["process"][k] for k in ("nfet", "pfet"))
    out = run_dir / f"{cell}.setup.tcl"
    out.write_text(kit_setup.read_text().rstrip("\n") + "\n"
                   + _TOLERANCE.format(devices=devices, tol=repr(tol)))
    return out


def _script(layout: Path, lcell: str, schematic: list[Path], scell: str, setup: Path,
            report: Path) -> str:
    # readnet, not file names on the lvs line: netgen guesses a file's type from its name and
    # first line and refuses a .cdl that starts with .subckt.  All schematic files go into one
    # netlist, SPICE first, so a Verilog block finds its cells' subcircuits already defined.
    order = sorted(schematic, key=lambda p: p.suffix.lower() in VERILOG)
    kind = ["verilog" if p.suffix.lower() in VERILOG else "spice" for p in order]
    lines = [f"set h1 [readnet spice {tcl_quote(layout)}]",
             f"set h2 [readnet {kind[0]} {tcl_quote(order[0])}]"]
    lines += [f"readnet {k} {tcl_quote(p)} $h2" for k, p in zip(kind[1:], order[1:])]
    lines.append(f'lvs "$h1 {lcell}" "$h2 {scell}" {tcl_quote(setup)} {tcl_quote(report)} -json')
    return "\n".join(lines) + "\n"


class Unread(ValueError):
    """A netgen report or JSON that cannot be read whole; the message says what is missing."""


# What netgen's lvs writes after "Final result: " (its verify command, or the pin and subcell
# matching of its lvs procedure).  A first line that is none of these is not a verdict.
VERDICTS = (MATCH + ".", "Netlists do not match.", "Circuits match uniquely with port errors.",
            "Top level cell failed pin matching.", "Subcell(s) failed matching.")
SYMMETRIES = re.compile(r"Circuits match with \d+ symmetr(y|ies)\.$")
# netgen's verify after a unique match: "." alone when no property differs, else this line
NO_PROPERTY_ERRORS = "."
PROPERTY_ERRORS = "Property errors were found."


def final_result(text: str) -> str:
    """The report's "Final result" paragraph, from its last "Final result: " on.  Unread when
    the report is empty, has no final result, or its first line is none of netgen's verdicts; a
    unique match must be followed by netgen's property line ("." or PROPERTY_ERRORS)."""
    if not text.strip():
        raise Unread("the report is empty")
    at = text.rfind("Final result:")
    if at < 0:
        raise Unread('the report has no "Final result" (cut short?)')
    final = text[at:].strip()
    lines = [ln.strip() for ln in final[len("Final result:"):].strip().splitlines()]
    first = lines[0] if lines else ""
    if "Not checked" in first:
        return final
    if first not in VERDICTS and not SYMMETRIES.match(first):
        raise Unread(f'the "Final result" is none of netgen\'s verdicts: {first!r}')
    if first == MATCH + "." and (len(lines) < 2
                                 or lines[1] not in (NO_PROPERTY_ERRORS, PROPERTY_ERRORS)):
        raise Unread(f'"{MATCH}." is not followed by netgen\'s property line '
                     f'("{NO_PROPERTY_ERRORS}" or "{PROPERTY_ERRORS}")')
    return final


def top_entry(text: str, lcell: str, scell: str) -> dict:
    """The JSON report's entry for the top cell pair.  Unread when the file is empty, is not
    JSON (a cut file is not), is not netgen's list of entries, or has no entry for the pair."""
    if not text.strip():
        raise Unread("the JSON report is empty")
    try:
        js = json.loads(text)
    except json.JSONDecodeError as e:
        raise Unread(f"the JSON report is not JSON ({e})") from None
    if not isinstance(js, list):
        raise Unread(f"the JSON report is a {type(js).__name__}, not netgen's list of entries")
    for e in js:
        if isinstance(e, dict) and e.get("name") == [lcell, scell]:
            return e
    raise Unread(f"the JSON report has no entry for {lcell} vs {scell}")


def _pair(entry: dict, key: str, what: str) -> list:
    """entry[key], two sides; Unread when it is missing or not a pair."""
    if key not in entry:
        raise Unread(f'the JSON entry has no "{key}" ({what})')
    v = entry[key]
    if not (isinstance(v, list) and len(v) == 2):
        raise Unread(f'the JSON entry\'s "{key}" is not a pair ({what}): {v!r}')
    return v


def counts(entry: dict, final: str) -> tuple[int, tuple[int, int], tuple[int, int], int]:
    """(device delta, device counts, net counts, property errors) of the top pair's JSON entry.
    "devices" (per side: [class, count] pairs) and "nets" (per side: a count) must be there and
    well formed.  netgen writes "properties" only when a property differs, so its absence reads
    as none only when the report's final result says so too (``final``, from final_result)."""
    per = []
    for side in _pair(entry, "devices", "device counts per class"):
        if not (isinstance(side, list) and all(
                isinstance(d, list) and len(d) == 2 and isinstance(d[0], str)
                and isinstance(d[1], int) for d in side)):
            raise Unread(f'the JSON entry\'s "devices" side is not [class, count] pairs: {side!r}')
        per.append(dict(side))
    nets = _pair(entry, "nets", "net counts")
    if not all(isinstance(n, int) for n in nets):
        raise Unread(f'the JSON entry\'s "nets" are not counts: {nets!r}')
    classes = set(per[0]) | set(per[1])
    ddelta = sum(abs(per[0].get(c, 0) - per[1].get(c, 0)) for c in classes)
    devs = (sum(per[0].values()), sum(per[1].values()))
    said = PROPERTY_ERRORS in final
    if "properties" in entry:
        props = entry["properties"]
        if not isinstance(props, list):
            raise Unread(f'the JSON entry\'s "properties" is not a list: {props!r}')
        if not props and said:
            raise Unread(f'the report says "{PROPERTY_ERRORS}" but the JSON lists none')
        return ddelta, devs, (nets[0], nets[1]), len(props)
    if said:
        raise Unread(f'the report says "{PROPERTY_ERRORS}" but the JSON entry has no "properties"')
    return ddelta, devs, (nets[0], nets[1]), 0


def _pin_errors(report_text: str) -> int:
    """Rows of netgen's pin tables where a pin found no partner ('(no matching pin)' on one
    side, '(no pin, node is ...)' on the other) or was matched to another name ('**Mismatch**')."""
    marks = ("(no matching pin)", "(no pin,", "**Mismatch**")
    n = sum(1 for ln in report_text.splitlines() if any(m in ln for m in marks))
    if n == 0 and "failed pin matching" in report_text:
        n = 1
    return n


def lvs(layout_netlist: Path, layout_cell: str, schematic: list[Path] | Path, schematic_cell: str,
        run_dir: Path, extra_verilog: Path | None = None) -> LvsResult:
    """Compare ``layout_cell`` of the extracted netlist with ``schematic_cell`` of the schematic:
    one or more SPICE/CDL files, and Verilog netlists (``.v`` in ``schematic``, or
    ``extra_verilog``) read into the same netlist after them.  Writes
    ``run_dir/<layout_cell>.lvs.txt`` (+ .json, and a netgen log).

    A cell with no devices (TAP) is not compared by netgen ("has no elements and/or nodes.
    Not checked."): that is reported as not run, never as a match."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{layout_cell}.lvs.txt"
    jsn = report.with_suffix(".json")
    for old in (report, jsn):              # a stale report from an earlier run must not pass
        old.unlink(missing_ok=True)
    sch = [Path(schematic)] if isinstance(schematic, (str, Path)) else [Path(s) for s in schematic]
    sch = [s.resolve() for s in sch]
    layout_netlist = Path(layout_netlist).resolve()

    def failed(why: str, secs: float = 0.0) -> LvsResult:
        if not report.is_file():
            report.write_text(f"LVS of {layout_cell} not run: {why}\n")
        return LvsResult(False, None, None, None, None, report, why, ran=False, why=why,
                         seconds=secs)

    try:
        setup = kit.path(SETUP)
        kit.root()
    except kit.NoKit as e:
        return failed(str(e))
    missing = [p for p in [layout_netlist, *sch, *([Path(extra_verilog)] if extra_verilog else [])]
               if not p.is_file()]
    if missing:
        return failed("missing input " + ", ".join(map(str, missing)))
    tcl = run_dir / f"{layout_cell}.lvs.tcl"
    if extra_verilog is not None:
        sch.append(Path(extra_verilog).resolve())
    setup = _setup(setup, run_dir, layout_cell)
    tcl.write_text(_script(layout_netlist, layout_cell, sch, schematic_cell, setup, report))
    log = run_dir / f"{layout_cell}.netgen.log"
    code, secs = run_tool(["netgen", "-batch", "source", str(tcl)], run_dir, log)
    if code != 0:
        return failed(f"netgen exited with code {code} (see {log})", secs)
    if not report.is_file():
        return failed(f"netgen wrote no report (see {log})", secs)
    return read(report, jsn, layout_cell, schematic_cell, secs)


def read(report: Path, jsn: Path, lcell: str, scell: str, seconds: float = 0.0) -> LvsResult:
    """The result of one netgen run from its report and JSON report.  A file that is missing,
    empty, cut short or not in netgen's words is "did not run" (ran False, counts None) with a
    why that names the file and what was missing, never a zero; so is a cell netgen did not
    compare ("Not checked": a cell with no devices)."""
    def unread(why: str) -> LvsResult:
        return LvsResult(False, None, None, None, None, report, why, ran=False, why=why,
                         seconds=seconds)
    texts = {}
    for f in (report, jsn):
        if not Path(f).is_file():
            return unread(f"no netgen report {f}")
        texts[f] = Path(f).read_text(errors="replace")
    try:
        final = final_result(texts[report])
    except Unread as e:
        return unread(f"{report}: {e}")
    if "Not checked" in final:
        return unread(f"netgen did not compare: {final}")
    try:
        ddelta, devs, nets, props = counts(top_entry(texts[jsn], lcell, scell), final)
    except Unread as e:
        return unread(f"{jsn}: {e}")
    text = texts[report]
    match = final.startswith(f"Final result: {MATCH}.") and not any(f in text for f in FAILURES)
    return LvsResult(match, ddelta, abs(nets[0] - nets[1]), props, _pin_errors(text),
                     report, final, ran=True, devices=devs, nets=nets, seconds=seconds)


# ---------------------------------------------------------------- a library cell's ports

def port_differences(stated: Sequence[str], orders: dict[str, Callable[[], list[str]]],
                     sets: dict[str, Callable[[], Iterable[str]]]) -> list[str]:
    """One line per view whose ports differ from ``stated``: each of ``orders`` (a subcircuit
    line, read by the callable) must list them in that order, each of ``sets`` (a Verilog module,
    a LEF macro) must hold the same names.  A view that cannot be read is a difference."""
    out = []
    for what, reader in {**orders, **sets}.items():
        try:
            got = list(reader())
        except (OSError, ValueError, KeyError) as e:
            out.append(f"{what}: not read ({e})")
            continue
        if what in orders and got != list(stated):
            out.append(f"{what}: {' '.join(got)} (stated order: {' '.join(stated)})")
        elif what in sets and set(got) != set(stated):
            extra, lost = sorted(set(got) - set(stated)), sorted(set(stated) - set(got))
            out.append(f"{what}: " + "; ".join(
                s for s in (extra and "not stated " + " ".join(extra),
                            lost and "missing " + " ".join(lost)) if s))
    return out


def cell_ports(cell: str, schematic: Path, layout_netlist: Path) -> list[str]:
    """Differences between library cell ``cell``'s stated port order (kisym.logic.port_order of
    its description) and the .SUBCKT lines of its CDL and of its extraction, and the pin sets of
    its Verilog module and its LEF macro (the committed views)."""
    from kisym import cells, lef, verilog
    return port_differences(
        cells.logic(cell).ports,
        {f"CDL .SUBCKT line ({schematic})": lambda: subckt_ports(schematic, cell),
         f"extraction .SUBCKT line ({Path(layout_netlist)})":
             lambda: subckt_ports(layout_netlist, cell)},
        {f"Verilog module ({verilog.VERILOG_FILE})":
             lambda: verilog.module_ports(verilog.VERILOG_FILE, cell),
         f"LEF macro ({lef.LEF_FILE})": lambda: lef.read_pins(lef.LEF_FILE)[cell]})


def cell_lvs(layout_netlist: Path, cell: str, run_dir: Path,
             schematic: Path | None = None) -> LvsResult:
    """The LVS step of a library cell (`kisym signoff` and the per-cell sign-off): netgen
    against its CDL (``schematic`` for a copy), then its ports.  netgen binds a top cell's ports
    by name, so two ports swapped in a .SUBCKT line still match; a SPICE deck binds them by
    position.  Each view of cell_ports that differs is one port error, and the result is no
    match.  The differences are in ``run_dir/<cell>.ports.txt`` and the verdict text."""
    from kisym import cells
    run_dir = Path(run_dir).resolve()
    sch = Path(schematic) if schematic is not None else cells.cdl(cell)
    res = lvs(layout_netlist, cell, sch, cell, run_dir)
    diffs = cell_ports(cell, sch, Path(layout_netlist))
    stated = " ".join(cells.logic(cell).ports)
    (run_dir / f"{cell}.ports.txt").write_text(
        f"ports of {cell}, stated order (its description): {stated}\n"
        + "".join(f"differs: {d}\n" for d in diffs) + f"{len(diffs)} view(s) differ\n")
    res.port_errors = len(diffs)
    if diffs:
        res.match = False
        res.verdict_text += "\nPort order: " + "\n".join(diffs)
    return res

"""OpenROAD and OpenSTA runs of the flow scripts in flow/: counts, slacks and report paths.

The scripts read every value from a config.tcl that the caller writes (``write_config``); this
module only runs them and reads back what they wrote.  Nothing here judges a figure.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from kisym import ROOT

FLOW_DIR = ROOT / "flow"
BLOCK_TCL = FLOW_DIR / "block.tcl"
STA_TCL = FLOW_DIR / "sta.tcl"
DRT_CHECK_TCL = FLOW_DIR / "drt_check.tcl"


def run_tool(cmd: list[str], cwd: Path, log: Path, env: dict | None = None) -> tuple[int, float]:
    """Run a batch tool with no stdin and its output in ``log``; (exit code, seconds)."""
    full = dict(os.environ, TMPDIR="/tmp", OMP_NUM_THREADS="1", **(env or {}))
    t0 = time.monotonic()
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdin=subprocess.DEVNULL, stdout=f,
                           stderr=subprocess.STDOUT, env=full)
    return p.returncode, time.monotonic() - t0


def tcl_word(v) -> str:
    """A Tcl word for a config value: lists become Tcl lists, everything else is braced."""
    if isinstance(v, (list, tuple)):
        return "[list " + " ".join(tcl_word(x) for x in v) + "]"
    s = str(v)
    if any(c in s for c in "{}\\\n"):
        raise ValueError(f"unsupported character in Tcl config value: {s!r}")
    return "{" + s + "}"


def write_config(path: Path, cfg: dict) -> Path:
    """config.tcl: one `set cfg(key) value` line per entry."""
    lines = ["# written by kisym; read by flow/*.tcl"]
    lines += [f"set cfg({k}) {tcl_word(v)}" for k, v in cfg.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def _steps(path: Path) -> dict[str, float]:
    """steps.log ('name epoch_ms' lines) -> seconds spent in each step."""
    out: dict[str, float] = {}
    if not path.is_file():
        return out
    prev = None
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) != 2:
            continue
        name, ms = parts[0], int(parts[1])
        if prev is not None:
            out[name] = (ms - prev) / 1000.0
        prev = ms
    return out


@dataclass
class FlowResult:
    ran: bool
    why: str
    exit_code: int | None
    drt_violations: int | None         # detailed_route_num_drvs after the last iteration
    drt_report: Path
    def_file: Path
    odb: Path
    netlist: Path                      # with power pins, taps removed (LVS)
    sta_netlist: Path                  # without power pins (STA)
    spef: dict[str, Path]              # corner -> SPEF
    rc_pairs: dict[str, str]           # corner -> RC rules file, as extract_parasitics got it
    log: Path
    steps: dict[str, float] = field(default_factory=dict)
    seconds: float = 0.0
    errors: list[str] = field(default_factory=list)   # [ERROR ...] lines of the log
    # stage -> instance supply pins on no net ('filled': after filler_placement, before
    # global_connect; 'routing' and 'written': after it, before routing / the netlists)
    unpowered: dict[str, int] = field(default_factory=dict)


def flow(config: Path, run_dir: Path, top: str, corners: list[str], threads: int = 2,
         script: Path = BLOCK_TCL) -> FlowResult:
    """Run flow/block.tcl with config.tcl; outputs land in run_dir (cfg(out) must be run_dir)."""
    run_dir = Path(run_dir)
    log = run_dir / "openroad.log"
    for stale in ("steps.log", "rcx_pairs.log", "drt_count.txt", "unpowered.log"):
        (run_dir / stale).unlink(missing_ok=True)
    code, secs = run_tool(["openroad", "-no_init", "-exit", "-threads", str(threads),
                           str(script)], run_dir, log, env={"KISYM_CONFIG": str(config)})
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [ln for ln in text.splitlines() if ln.startswith("[ERROR") or ln.startswith("Error")]
    probs: list[str] = []
    cnt = _side_file(run_dir / "drt_count.txt", 1, (int,), probs)
    drvs = cnt[0][0] if len(cnt) == 1 else None
    if len(cnt) > 1:
        probs.append(f"{run_dir / 'drt_count.txt'}: {len(cnt)} lines, one count expected")
    pairs = {c: f for c, f in _side_file(run_dir / "rcx_pairs.log", 2, (str, str), probs,
                                           split=1)}
    unpowered = {s: n for s, n in _side_file(run_dir / "unpowered.log", 2, (str, int), probs)}
    spef = {c: run_dir / f"{top}.{c}.spef" for c in corners}
    ran = code == 0 and drvs is not None and all(p.is_file() for p in spef.values()) and not probs
    why = "" if ran else "; ".join([f"openroad exit {code}: see {log}", *probs])
    return FlowResult(ran=ran, why=why,
                      exit_code=code, drt_violations=drvs, drt_report=run_dir / "drt.rpt",
                      def_file=run_dir / f"{top}.def", odb=run_dir / f"{top}.odb", netlist=run_dir / f"{top}.v",
                      sta_netlist=run_dir / f"{top}.sta.v", spef=spef, rc_pairs=pairs,
                      log=log, steps=_steps(run_dir / "steps.log"), seconds=secs,
                      errors=errors, unpowered=unpowered)


def _side_file(path: Path, n: int, convs: tuple, probs: list[str],
               split: int = -1) -> list[tuple]:
    """The lines of one of block.tcl's own small files, each ``n`` fields of the given kinds
    (``split``: at most this many splits, the last field keeps its spaces).  A missing file is
    no lines (the caller judges what it lacks); a line that does not read is a problem naming
    the file and line, and no row."""
    rows = []
    if not path.is_file():
        return rows
    for k, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        f = line.split(None, split)
        try:
            if len(f) != n:
                raise ValueError(f"{len(f)} fields, {n} expected")
            rows.append(tuple(conv(x.strip()) for conv, x in zip(convs, f)))
        except ValueError as e:
            probs.append(f"{path}:{k}: does not read ({e}): {line!r}")
    return rows


@dataclass
class CornerTiming:
    corner: str
    setup_slack: float | None          # ns, worst over the clocks' path groups (late)
    hold_slack: float | None           # ns (early)
    max_slew_violations: int | None
    max_cap_violations: int | None
    unannotated: int | None            # signal drivers the corner's SPEF left without parasitics
    report: Path
    # setup and hold endpoint by endpoint, a query apart from the worst slack: the endpoints of
    # the clocks' path groups and those with negative slack
    setup_checked: int | None = None
    setup_violations: int | None = None
    hold_checked: int | None = None
    hold_violations: int | None = None
    # clock tree: report_clock_skew's worst pair of the setup and the hold checks (derated), and
    # the earliest and latest clock arrival at the sequential cells' clock pins (no derate); None
    # with no clock
    skew_setup: float | None = None
    skew_hold: float | None = None
    latency_min: float | None = None
    latency_max: float | None = None
    # recovery and removal of the asynchronous pins (OpenSTA's asynchronous path group): the
    # worst slack (None: no such check), the pins checked and the pins with negative slack
    recovery_slack: float | None = None
    removal_slack: float | None = None
    recovery_checked: int | None = None
    removal_checked: int | None = None
    recovery_violations: int | None = None
    removal_violations: int | None = None

    @property
    def latency_spread(self) -> float | None:
        """Latest less earliest clock arrival over the clock pins, no derate (ns)."""
        if self.latency_min is None or self.latency_max is None:
            return None
        return self.latency_max - self.latency_min


@dataclass
class StaResult:
    ran: bool
    why: str
    corners: dict[str, CornerTiming]
    derate: dict[str, float]           # 'late'/'early' as given to set_timing_derate
    clock_period: float | None         # as the STA read it from the SDC
    log: Path
    seconds: float = 0.0


def _slack(s: str) -> float | None:
    """a slack in ns (OpenSTA's +/-1e30: no path, None)"""
    v = float(s)
    if math.isnan(v):
        raise ValueError(s)
    return None if abs(v) >= 1e29 else v


def _count(s: str) -> int:
    """a count"""
    v = int(s)
    if v < 0:
        raise ValueError(s)
    return v


def _figure(s: str) -> float | None:
    """a number or 'none'"""
    if s == "none":
        return None
    v = float(s)
    if not math.isfinite(v):
        raise ValueError(s)
    return v


# The lines flow/sta.tcl writes to results.txt ('key corner value'), and how each value reads.
ALL_KEYS = {"clock_period": _figure, "late": float, "early": float}
CORNER_KEYS = {
    **{f"{k}_{f}": conv for k in ("setup", "hold", "recovery", "removal")
       for f, conv in (("slack", _slack), ("checked", _count), ("violations", _count))},
    "unannotated": _count, "max_slew_violations": _count, "max_cap_violations": _count,
    "skew_setup": _figure, "skew_hold": _figure, "latency_min": _figure, "latency_max": _figure,
}
# flow/sta.tcl's value for a figure its tool's report did not give as the script expects
UNPARSED = "unparsed"


def read_results(path: Path) -> tuple[dict[tuple[str, str], float | int | None], list[str]]:
    """results.txt -> ({(key, corner): value}, problems).  A problem is a line that is not
    'key corner value' with a known key and a value of its kind, a key given twice, a value
    the script marked unparsed, and a corner or run-wide key missing: each names the file and
    line or what is missing.  Problems mean the results cannot be used."""
    path = Path(path)
    if not path.is_file():
        return {}, [f"no {path}: the STA script did not write its results"]
    vals: dict[tuple[str, str], float | int | None] = {}
    probs = []
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}:{n}"
        parts = line.split()
        if len(parts) != 3:
            probs.append(f"{where}: not 'key corner value': {line!r}")
            continue
        key, corner, v = parts
        conv = (ALL_KEYS if corner == "all" else CORNER_KEYS).get(key)
        if conv is None:
            probs.append(f"{where}: unknown key {key!r} for {corner!r}")
        elif (key, corner) in vals:
            probs.append(f"{where}: {key} {corner} given twice")
        elif v == UNPARSED:
            vals[(key, corner)] = None
            probs.append(f"{where}: the STA script could not read {key} at {corner} from "
                         "OpenSTA's report")
        else:
            try:
                vals[(key, corner)] = conv(v)
            except ValueError:
                vals[(key, corner)] = None
                probs.append(f"{where}: {key} {corner} {v!r} is not {conv.__doc__}")
    missing = [k for k in ALL_KEYS if (k, "all") not in vals]
    if missing:
        probs.append(f"{path}: no {', '.join(missing)}")
    corners = result_corners(vals)
    if not corners:
        probs.append(f"{path}: no corner's results")
    for c in corners:
        missing = [k for k in CORNER_KEYS if (k, c) not in vals]
        if missing:
            probs.append(f"{path}: {c} lacks {', '.join(missing)}")
    return vals, probs


def result_corners(vals: dict) -> list[str]:
    """The corners results.txt names, in its order."""
    return list(dict.fromkeys(c for (_, c) in vals if c != "all"))


def _brief(probs: list[str], n: int = 4) -> str:
    return "; ".join(probs[:n]) + (f"; and {len(probs) - n} more" if len(probs) > n else "")


def sta_result(res: Path, code: int | None, log: Path, seconds: float = 0.0) -> StaResult:
    """What a run of flow/sta.tcl left in results.txt: not run when the tool failed or any line
    of the file is unusable or missing (counts stay None, never 0)."""
    vals, probs = read_results(res)
    if code != 0:
        probs.insert(0, f"sta exit {code}")
    corners = {c: CornerTiming(corner=c, report=Path(res).parent / f"sta.{c}.rpt",
                               **{k: vals.get((k, c)) for k in CORNER_KEYS})
               for c in result_corners(vals)}
    derate = {k: vals[(k, "all")] for k in ("late", "early") if vals.get((k, "all")) is not None}
    ran = not probs
    return StaResult(ran=ran, why="" if ran else f"{_brief(probs)} (see {log})",
                     corners=corners, derate=derate,
                     clock_period=vals.get(("clock_period", "all")), log=log, seconds=seconds)


def sta(config: Path, run_dir: Path, script: Path = STA_TCL) -> StaResult:
    """Run flow/sta.tcl; it writes results.txt ('key corner value' lines) and one report per
    corner into run_dir."""
    run_dir = Path(run_dir)
    log = run_dir / "sta.log"
    res = run_dir / "results.txt"
    res.unlink(missing_ok=True)
    code, secs = run_tool(["sta", "-no_init", "-exit", str(script)], run_dir, log,
                          env={"KISYM_CONFIG": str(config)})
    return sta_result(res, code, log, secs)


@dataclass
class DrtCheck:
    ran: bool
    why: str
    violations: int | None             # markers of the router's DRC checker
    by_type: dict[str, int]
    report: Path
    log: Path
    seconds: float = 0.0


# flow/drt_check.tcl's log lines after the checker returned: its marker count, then one line a
# marker type
DRT_MARKERS = re.compile(r"^kisym drt_check: markers (\d+)$", re.M)
DRT_TYPE = re.compile(r"^kisym drt_check: type (.+) (\d+)$", re.M)
# a record of the checker's report: a 'violation type:' line, then its tab-indented lines (srcs,
# bbox), the bbox once
DRT_RECORD_HEAD = re.compile(r"^violation type: (.+?)\s*$")
DRT_BBOX = re.compile(r"^\tbbox = \(.*\) - \(.*\) on Layer \S+$")


def read_drt_report(report: Path) -> tuple[dict[str, int], list[str]]:
    """The checker's report -> (markers by type, problems): a line that is neither a record's
    head nor one of its tab-indented lines, or a record without its one bbox line, is a
    problem naming the file and line."""
    types: dict[str, int] = {}
    probs: list[str] = []
    head, bboxes = None, 0

    def close(n: int) -> None:
        if head is not None and bboxes != 1:
            probs.append(f"{report}:{head[1]}: the record of {head[0]!r} has {bboxes} bbox "
                         f"lines, not 1 (ends at line {n})")
    lines = Path(report).read_text(errors="replace").splitlines()
    for n, line in enumerate(lines, 1):
        m = DRT_RECORD_HEAD.match(line)
        if m:
            close(n - 1)
            head, bboxes = (m.group(1), n), 0
            types[m.group(1)] = types.get(m.group(1), 0) + 1
        elif head is not None and line.startswith("\t"):
            bboxes += bool(DRT_BBOX.match(line))
        else:
            probs.append(f"{report}:{n}: not a line of a violation record: {line!r}")
    close(len(lines))
    return types, probs


def drt_result(report: Path, log: Path, code: int | None, seconds: float = 0.0) -> DrtCheck:
    """What a run of flow/drt_check.tcl left: the checker's markers as its log counts them, held
    against its report.  The checker writes an empty report when it finds nothing, so a clean
    run is told from one that stopped by the log's count lines, and a report that does not list
    the same markers by type (cut, or its wording changed) makes the result not run."""
    report, log = Path(report), Path(log)
    text = log.read_text(errors="replace") if log.is_file() else ""
    probs = []
    if code != 0:
        probs.append(f"openroad exit {code}")
    errors = [ln for ln in text.splitlines() if ln.startswith(("[ERROR", "Error"))]
    if errors:
        probs.append(f"the log has {len(errors)} error lines, the first {errors[0]!r}")
    counts = DRT_MARKERS.findall(text)
    logged = {m.group(1): int(m.group(2)) for m in DRT_TYPE.finditer(text)}
    if len(counts) != 1:
        probs.append(f"{len(counts)} 'kisym drt_check: markers N' lines in the log, not 1: the "
                     "checker did not finish")
    elif sum(logged.values()) != int(counts[0]):
        probs.append(f"the log's marker types add up to {sum(logged.values())}, its count is "
                     f"{counts[0]}")
    types: dict[str, int] = {}
    if not report.is_file():
        probs.append(f"no report {report}")
    else:
        types, bad = read_drt_report(report)
        probs += bad
        if counts and not bad and types != logged:
            probs.append(f"the report lists {types or 'no marker'}, the checker's markers are "
                         f"{logged or 'none'}: the report is cut or reads differently")
    ok = not probs
    return DrtCheck(ran=ok, why="" if ok else f"{_brief(probs)} (see {log})",
                    violations=int(counts[0]) if ok else None, by_type=types if ok else {},
                    report=report, log=log, seconds=seconds)


def drt_check(odb: Path, run_dir: Path, script: Path = DRT_CHECK_TCL) -> DrtCheck:
    """drt::check_drc on a routed database."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / "drt_check.rpt"
    log = run_dir / "drt_check.log"
    report.unlink(missing_ok=True)
    cfg = write_config(run_dir / "drt_check.tcl", {"odb": Path(odb).resolve(),
                                                   "report": report.resolve()})
    code, secs = run_tool(["openroad", "-no_init", "-exit", str(script)], run_dir, log,
                          env={"KISYM_CONFIG": str(cfg.resolve())})
    return drt_result(report, log, code, secs)

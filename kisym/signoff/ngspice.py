"""ngspice, two ways: libngspice through ctypes (load a deck once, alter, run many times) and
plain ``ngspice -b`` batch runs.

The shared library keeps one circuit database per process, so a ``Shared`` session is a
per-process singleton: run one process per corner to simulate corners in parallel.
Nothing here prints; errors raise ``NgspiceError`` with the lines ngspice wrote.
"""
from __future__ import annotations

import ctypes
import ctypes.util
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

LIBNAMES = ("libngspice.so.0", "libngspice.so")

# ngspice writes these on stderr for harmless things (the solver it uses).  A line is an error
# when it carries one of _ERROR's words, whatever its prefix: ngspice words some failures as a
# warning ("Warning: can't open ...", "no such vector"), and the characterization and the
# benches print no stderr line at all on a good run (EDFF010 at ff and INV010 at ss, every
# command's stderr read).
_BENIGN = (
    re.compile(r"^\s*$"),
    re.compile(r"^Using SPARSE", re.I),
    re.compile(r"^Using KLU", re.I),
)
_ERROR = re.compile(r"(^|\s)(error|fatal|cannot|can't|unknown|not found|too small|no such)", re.I)
# A measurement that ngspice could not make: it says so on its own lines ("out of interval" on
# stderr, "meas ... failed!" on stdout), whatever prefix they carry, and prints no value.
_MEAS_FAILED = re.compile(r"out of interval|\bmeas(ure)?\b.*\bfailed\b", re.I)
# One measurement's result line, `name = value`; the value is checked apart (a garbled one is
# a failed measurement, never a dropped line).
_MEAS_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)")


# The kit's models want the HSPICE compatibility mode; one thread per run (shared machine).
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class NgspiceError(RuntimeError):
    def __init__(self, what: str, lines: list[str]):
        tail = "\n".join(lines[-30:])
        super().__init__(f"ngspice: {what}\n{tail}")
        self.lines = lines


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)


def _load_library() -> ctypes.CDLL:
    last = None
    for name in (os.environ.get("KISYM_LIBNGSPICE"), *LIBNAMES, ctypes.util.find_library("ngspice")):
        if not name:
            continue
        try:
            return ctypes.CDLL(name)
        except OSError as e:
            last = e
    raise NgspiceError(f"libngspice not found ({last})", [])


class Shared:
    """The process's libngspice session.

    Typical use: ``s = Shared.get(); s.source(deck); s.cmd("alter cl 10f");
    s.cmd("tran 10p 5n"); t = s.vector("time"); ...; s.cmd("destroy all")``.
    """

    _instance: "Shared | None" = None

    @classmethod
    def get(cls, run_dir: str | Path | None = None) -> "Shared":
        if cls._instance is None:
            cls._instance = cls(run_dir)
        return cls._instance

    def __init__(self, run_dir: str | Path | None = None):
        self.lib = _load_library()
        self.out: list[str] = []      # stdout lines since the last command
        self.err: list[str] = []      # stderr lines since the last command
        self.exited: int | None = None
        self.loaded = False
        # Keep the callbacks referenced: ngspice calls them long after ngSpice_Init returns.
        self._cb_char = _SendChar(self._on_char)
        self._cb_stat = _SendStat(lambda *_: 0)
        self._cb_exit = _ControlledExit(self._on_exit)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        # ngspice reads .spiceinit from the working folder before $HOME: give it ours there, so
        # that a user's ~/.spiceinit cannot change the results. (ngSpice_nospiceinit crashes
        # this build when called before ngSpice_Init.)
        init_dir = Path(run_dir or os.environ.get("TMPDIR", "/tmp")) / f"ngspice-init-{os.getpid()}"
        init_dir.mkdir(parents=True, exist_ok=True)
        (init_dir / ".spiceinit").write_text(SPICEINIT)
        here = os.getcwd()
        os.chdir(init_dir)
        try:
            rc = self.lib.ngSpice_Init(self._cb_char, self._cb_stat, self._cb_exit,
                                       None, None, None, None)
        finally:
            os.chdir(here)
            shutil.rmtree(init_dir, ignore_errors=True)
        if rc != 0:
            raise NgspiceError(f"ngSpice_Init returned {rc}", self.err)
        self.cmd("set num_threads=1")

    def _on_char(self, text: bytes, ident: int, user) -> int:
        s = text.decode(errors="replace")
        if s.startswith("stderr "):
            self.err.append(s[7:])
        elif s.startswith("stdout "):
            self.out.append(s[7:])
        else:
            self.out.append(s)
        return 0

    def _on_exit(self, status: int, unload: bool, quit_: bool, ident: int, user) -> int:
        self.exited = status
        return status

    def cmd(self, command: str, check: bool = True) -> list[str]:
        """Run one ngspice command; return its stdout lines. Raise on an error line."""
        self.out, self.err = [], []
        rc = self.lib.ngSpice_Command(command.encode())
        if self.exited is not None:
            raise NgspiceError(f"ngspice exited ({self.exited}) on {command!r}", self.err)
        bad = [ln for ln in self.err if not any(p.search(ln) for p in _BENIGN) and _ERROR.search(ln)]
        bad += [ln for ln in self.err + self.out if _MEAS_FAILED.search(ln)]
        if check and (rc != 0 or bad):
            raise NgspiceError(f"{command!r} failed (rc={rc})", self.err + self.out)
        w = command.split()
        if check and len(w) > 2 and w[0].lower() in ("meas", "measure"):
            got = measured(self.out, {w[2].lower()})
            if got.failed:
                raise NgspiceError(f"{command!r}: {got.failed[w[2].lower()]}", self.err + self.out)
        return list(self.out)

    def source(self, deck: str | Path) -> None:
        """Load a deck (models and all); its analyses are not run. A deck loaded before is
        removed first (each holds its own copy of the models)."""
        if self.loaded:
            self.cmd("destroy all", check=False)
            self.cmd("remcirc", check=False)
        self.cmd(f"source {Path(deck).resolve()}")
        self.loaded = True

    def vector(self, name: str) -> list[float]:
        """A real vector of the current plot, copied out of ngspice."""
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p:
            raise NgspiceError(f"no vector {name!r} in plot {self.cur_plot()}", self.err)
        v = p.contents
        if not v.v_realdata:
            raise NgspiceError(f"vector {name!r} is not real", self.err)
        return v.v_realdata[: v.v_length]

    def cur_plot(self) -> str:
        r = self.lib.ngSpice_CurPlot()
        return r.decode() if r else ""

    def destroy_all(self) -> None:
        """Drop every result plot; without it plots pile up across many runs."""
        self.cmd("destroy all")


@dataclass
class Measures:
    """The values of named measurements: each name has a number, or None and the reason in
    ``failed`` (ngspice could not make it, printed no value, or printed one that is no number)."""
    values: dict[str, float | None]
    failed: dict[str, str]


def measured(lines: list[str], names: set[str], why_not: dict[str, str] | None = None) -> Measures:
    """The `name = value` lines of ``names`` (lower case) among ngspice's output ``lines``.
    A name with no such line, or whose value is not a finite number, is failed; ``why_not``
    holds what ngspice said about a name it could not measure."""
    values: dict[str, float | None] = {n: None for n in names}
    failed: dict[str, str] = {}
    for ln in lines:
        m = _MEAS_LINE.match(ln)
        if not m or m.group(1).lower() not in names:
            continue
        name, text = m.group(1).lower(), m.group(2)
        try:
            v = float(text)
        except ValueError:
            v = math.nan
        if math.isfinite(v) and re.fullmatch(r"[-+0-9.eE]+", text):
            values[name] = v
            failed.pop(name, None)
        else:
            values[name] = None
            failed[name] = f"measure {name}: value {text!r} is not a number (line {ln.strip()!r})"
    for n in sorted(names):
        if values[n] is None and n not in failed:
            said = (why_not or {}).get(n)
            failed[n] = f"measure {n}: no value printed" + (f" (ngspice: {said})" if said else "")
    return Measures(values, failed)


@dataclass
class BatchResult:
    returncode: int
    stdout: Path
    stderr: Path
    meas: dict[str, float | None] = field(default_factory=dict)
    errors: list[str] = field(default_factory=list)
    failed: dict[str, str] = field(default_factory=dict)    # measure name -> why it has no value

    @property
    def ran(self) -> bool:
        """ngspice ended well, wrote no error line and every measurement of the deck has its
        value."""
        return self.returncode == 0 and not self.failed and not self.errors

    @property
    def why(self) -> str:
        out = [f"ngspice exited {self.returncode} (see {self.stderr})"] if self.returncode else []
        if self.errors:
            out.append(f"in {self.stderr}: " + "; ".join(self.errors[:4]))
        if self.failed:
            out.append(f"in {self.stdout}: " + "; ".join(w for _, w in sorted(self.failed.items())))
        return "; ".join(out)


def deck_measures(deck_text: str) -> set[str]:
    """The names (lower case) of a deck's measurements: `.meas`/`.measure` lines, and
    `meas`/`measure` commands inside its .control section."""
    names, control = set(), False
    for ln in deck_text.splitlines():
        w = ln.split()
        if not w:
            continue
        key = w[0].lower()
        if key == ".control":
            control = True
        elif key == ".endc":
            control = False
        elif len(w) > 2 and (key in (".meas", ".measure") or
                             (control and key in ("meas", "measure"))):
            names.add(w[2].lower())
    return names


_CLOSING = re.compile(r"^Total elapsed time")
_MEAS_ERROR = re.compile(r"measure\s+(\S+)\s.*?:\s*(.*)$", re.I)


def run_batch(deck: str | Path, run_dir: str | Path, name: str | None = None) -> BatchResult:
    """``ngspice -b deck`` in run_dir; stdout and stderr kept apart (a `.meas` line can be split
    when both go to one file). ``meas`` holds every measurement the deck names: its value, or
    None with the reason in ``failed`` (ngspice could not make it, or its value line is missing
    or garbled); ``ran`` is False then, and ``why`` names the file and the measure."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = Path(deck).resolve()
    stem = name or deck.stem
    out, err = run_dir / f"{stem}.out", run_dir / f"{stem}.err"
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1", TMPDIR=os.environ.get("TMPDIR", "/tmp"))
    with open(out, "w") as fo, open(err, "w") as fe:
        rc = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, stdout=fo, stderr=fe,
                            stdin=subprocess.DEVNULL, env=env).returncode
    return read_batch(deck, out, err, rc)


def read_batch(deck: Path, out: Path, err: Path, returncode: int) -> BatchResult:
    """A batch run's result from its deck, stdout and stderr files (see run_batch).  Only the
    deck's own measure names are read: ngspice's statistics also print `name = number` lines."""
    err_lines = err.read_text(errors="replace").splitlines() if err.is_file() else []
    out_lines = out.read_text(errors="replace").splitlines() if out.is_file() else []
    why_not = {}
    for ln in err_lines:
        m = _MEAS_ERROR.search(ln)
        if m:
            why_not[m.group(1).lower()] = m.group(2).strip()
    got = measured(out_lines, deck_measures(Path(deck).read_text(errors="replace")), why_not)
    # a measure of the deck that ngspice could not make is reported once, in `failed` (with
    # ngspice's words); any other error line stands in `errors`
    def failed_measure(ln: str) -> bool:
        m = _MEAS_ERROR.search(ln)
        return bool(m) and m.group(1).lower() in got.failed
    errors = [ln for ln in err_lines if _ERROR.search(ln) and not failed_measure(ln)
              and not any(p.search(ln) for p in _BENIGN)]
    # ngspice -b ends its stdout with its run statistics: without them the output was cut, and
    # a number cut between two digits still reads as a (shorter) number
    if not any(_CLOSING.match(ln) for ln in out_lines):
        errors.append(f"{out}: no '{_CLOSING.pattern[1:]}' line: ngspice's output ends early")
    return BatchResult(returncode, out, err, got.values, errors, got.failed)

"""The Verilog model's behaviour, found by simulating it with Icarus Verilog (vvp), not by
reading its text: static output levels for each input level, and for each input edge the
output edge and the delay the specify block gives (`-gspecify`; without it Icarus ignores
specify paths).
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

HOLD_NS = 10.0      # each input level lasts this long: far longer than any cell delay


@dataclass
class ModelResult:
    dc: dict = field(default_factory=dict)      # '!A' / 'A' -> '0' / '1' / 'x' / 'z'
    edges: dict = field(default_factory=dict)   # input edge 'rise'/'fall' -> (out_edge, ns)
    log: str = ""


_TB = """`timescale 1ns/1fs
module kisym_function_tb;
  reg {inp};
  wire {out};
  {cell} dut (.{inp}({inp}), .{out}({out}));
  initial begin
    {inp} = 1'b0; #{h};
    $display("DC0 %b", {out});
    {inp} = 1'b1; #{h};
    $display("DC1 %b", {out});
    {inp} = 1'b0; #{h};
    $display("DC2 %b", {out});
    $finish;
  end
  always @({out}) $display("OUT %b %.6f", {out}, $realtime);
endmodule
"""


def simulate(vfile: Path, cell: str, inp: str, out: str, run_dir: Path,
             defines: tuple[str, ...] = ()) -> ModelResult:
    """Drive `inp` 0 -> 1 -> 0 (HOLD_NS each) into the model of `cell`; watch `out`."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    tag = "_".join([cell] + [d.lower() for d in defines]) or cell
    tb = run_dir / f"tb_{tag}.v"
    tb.write_text(_TB.format(cell=cell, inp=inp, out=out, h=f"{HOLD_NS:g}"))
    vvp = run_dir / f"tb_{tag}.vvp"
    cmd = ["iverilog", "-g2012", "-gspecify", "-o", str(vvp)] + \
          [f"-D{d}" for d in defines] + [str(tb), str(Path(vfile).resolve())]
    p = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise RuntimeError(f"iverilog failed on {vfile}: {p.stderr[-1500:]}")
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, cwd=run_dir)
    if p.returncode != 0:
        raise RuntimeError(f"vvp failed: {p.stderr[-1500:]}")
    r = ModelResult(log=p.stdout)
    changes = []
    for line in p.stdout.splitlines():
        m = re.match(r"DC([012]) (\S)", line)
        if m:
            r.dc.setdefault(f"!{inp}" if m.group(1) in "02" else inp, m.group(2))
            if m.group(1) == "2" and m.group(2) != r.dc[f"!{inp}"]:
                r.dc[f"!{inp}"] = "unstable"
        m = re.match(r"OUT (\S) ([0-9.]+)", line)
        if m:
            changes.append((float(m.group(2)), m.group(1)))
    for edge, t0 in (("rise", HOLD_NS), ("fall", 2 * HOLD_NS)):
        after = [(t, v) for t, v in changes if t0 <= t < t0 + HOLD_NS]
        if not after:
            r.edges[edge] = ("none", float("nan"))
            continue
        t, v = after[-1]
        r.edges[edge] = ({"1": "rise", "0": "fall"}.get(v, v), t - t0)
    return r


def corner_defines(corner: str, corners: list[str]) -> tuple[str, ...]:
    """The model's corner switch (stated in its header): the spec's first corner is the
    default, another is selected with `define KISYM_<CORNER>."""
    return () if corner == corners[0] else (f"KISYM_{corner.upper()}",)


# ---------------------------------------------------------------- flops: waveforms in, events out

@dataclass
class Run:
    """One instance of a model simulation: its outputs at the sample times ('0' / '1' / 'x' /
    'z'), and every change of each output as (ns, new value)."""
    samples: dict = field(default_factory=dict)     # (output, sample index) -> value
    changes: dict = field(default_factory=dict)     # output -> [(ns, value)]


def _ns(t: float) -> str:
    return f"{t:.6f}"


def simulate_waves(vfile: Path, cell: str, inputs: list[str], outputs: list[str],
                   instances: dict[str, dict[str, list[tuple[float, int]]]],
                   samples: list[float], t_end: float, run_dir: Path,
                   defines: tuple[str, ...] = (), tag: str = "waves") -> dict[str, Run]:
    """Drive each instance of `cell` with its own waveforms (instance -> pin -> [(ns, 0/1)],
    the first entry at 0 ns is the initial value) in one Icarus run with specify delays; read
    every output at each sample time (ns) and every output change.  The testbench's time
    precision is 1 ps, the model's own."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    L = ["`timescale 1ns/1ps", "module kisym_seq_tb;"]
    for name, waves in instances.items():
        missing = [p for p in inputs if p not in waves]
        if missing:
            raise KeyError(f"{name}: no waveform for {missing}")
        L += [f"  reg {name}_{p};" for p in inputs] + [f"  wire {name}_{p};" for p in outputs]
        conns = ", ".join(f".{p}({name}_{p})" for p in inputs + outputs)
        L.append(f"  {cell} {name} ({conns});")
        for p in inputs:
            w = sorted(waves[p])
            if not w or w[0][0] != 0:
                raise ValueError(f"{name}.{p}: a waveform starts at 0 ns")
            body = [f"{name}_{p} = 1'b{w[0][1]};"]
            t = 0.0
            for tk, v in w[1:]:
                body.append(f"#({_ns(tk - t)}) {name}_{p} = 1'b{v};")
                t = tk
            L.append(f"  initial begin {' '.join(body)} end")
        for p in outputs:
            L.append(f"  always @({name}_{p}) $display(\"CHG {name} {p} %b %.6f\", {name}_{p}, "
                     "$realtime);")
    body, t = [], 0.0
    for k, ts in enumerate(samples):
        body.append(f"#({_ns(ts - t)});")
        t = ts
        for name in instances:
            for p in outputs:
                body.append(f"$display(\"SMP {name} {p} {k} %b\", {name}_{p});")
    body.append(f"#({_ns(t_end - t)}); $finish;")
    L += ["  initial begin", *("    " + b for b in body), "  end", "endmodule", ""]
    dtag = "_".join([tag] + [d.lower() for d in defines])
    tb = run_dir / f"tb_{dtag}.v"
    tb.write_text("\n".join(L))
    vvp = run_dir / f"tb_{dtag}.vvp"
    cmd = ["iverilog", "-g2012", "-gspecify", "-o", str(vvp)] + \
          [f"-D{d}" for d in defines] + [str(tb), str(Path(vfile).resolve())]
    p = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise RuntimeError(f"iverilog failed on {vfile}: {p.stderr[-1500:]}")
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, cwd=run_dir)
    if p.returncode != 0:
        raise RuntimeError(f"vvp failed: {p.stderr[-1500:]}")
    runs = {name: Run() for name in instances}
    for line in p.stdout.splitlines():
        w = line.split()
        if w[:1] == ["SMP"] and w[1] in runs:
            runs[w[1]].samples[(w[2], int(w[3]))] = w[4]
        elif w[:1] == ["CHG"] and w[1] in runs:
            runs[w[1]].changes.setdefault(w[2], []).append((float(w[4]), w[3]))
    return runs

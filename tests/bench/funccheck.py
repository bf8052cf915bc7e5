"""ngspice on the extracted cell against the Verilog model: the gate of the function test."""
from __future__ import annotations

import re
from pathlib import Path

from kisym import spec

from . import indep, vmodel


def level(volts: float, vdd: float) -> str:
    """'1' at or above function_vhigh * vdd, '0' at or below function_vlow * vdd, else 'x'."""
    t = spec.load()["tolerances"]
    if volts >= t["function_vhigh"] * vdd:
        return "1"
    if volts <= t["function_vlow"] * vdd:
        return "0"
    return "x"


def delay_ok(spice_ns: float, model_ns: float) -> bool:
    """The spice delay lies within function_delay_rel of the model's specify delay."""
    rel = spec.load()["tolerances"]["function_delay_rel"]
    return model_ns > 0 and abs(spice_ns - model_ns) <= rel * model_ns


def findings(m: indep.Measured, model: vmodel.ModelResult, inp: str = "A") -> list[str]:
    """Disagreements between the simulated cell (at the figure point) and the model."""
    ch = spec.load()["char"]
    fig = (float(ch["figure_slew"]), float(ch["figure_load"]))
    v = m.corner.vdd
    out = []
    for state in (f"!{inp}", inp):
        lv = level(m.dc[state], v)
        if lv == "x":
            out.append(f"{state}: spice output {m.dc[state]:.4g} V is no logic level")
        if lv != model.dc.get(state):
            out.append(f"{state}: spice {lv} ({m.dc[state]:.4g} V), model {model.dc.get(state)}")
    for edge in ("rise", "fall"):
        e = m.points[fig][edge]
        oe, d = model.edges.get(edge, ("none", float("nan")))
        if e.out_edge == "none" or e.out_edge != oe:
            out.append(f"input {edge}: spice output {e.out_edge}, model {oe}")
        elif not delay_ok(e.delay, d):
            out.append(f"input {edge}: spice delay {e.delay * 1e3:.1f} ps, model {d * 1e3:.1f} ps")
    return out


def wrong_model(src: Path, dst: Path, cell: str, out: str, expr: str) -> Path:
    """A copy of the model file with `assign out = expr;` in `cell` (e.g. Y = A)."""
    text = Path(src).read_text()
    m = re.search(rf"module\s+{cell}\b.*?endmodule", text, re.S)
    body = re.sub(rf"assign\s+{out}\s*=\s*[^;]+;", f"assign {out} = {expr};", m.group(0))
    if body == m.group(0):
        raise ValueError(f"{src}: no `assign {out} = ...` in module {cell}")
    Path(dst).write_text(text[:m.start()] + body + text[m.end():])
    return Path(dst)


def scaled_model(src: Path, dst: Path, cell: str, delays: dict) -> Path:
    """A copy of the model file whose specify delays of `cell` are replaced, in every corner
    branch, by delays = {'rise': ns, 'fall': ns} (output edges)."""
    text = Path(src).read_text()
    m = re.search(rf"module\s+{cell}\b.*?endmodule", text, re.S)
    pat = re.compile(r"(\(\s*\w+\s*[-+]?=>\s*\w+\s*\)\s*=\s*\()\s*[-0-9.eE+]+\s*,\s*[-0-9.eE+]+\s*\)")
    body, n = pat.subn(lambda g: f"{g.group(1)}{delays['rise']:.6f}, {delays['fall']:.6f})",
                       m.group(0))
    if n == 0:
        raise ValueError(f"{src}: no specify path in module {cell}")
    Path(dst).write_text(text[:m.start()] + body + text[m.end():])
    return Path(dst)


def cut_output(src: Path, dst: Path, out: str) -> Path:
    """A copy of an extracted netlist whose device terminals on net `out` (and its extresist
    sub-nodes out.tN / out.nN) are moved to a new net: the output node cut from the devices."""
    lines = []
    n = 0
    for ln in Path(src).read_text().splitlines():
        w = ln.split()
        if w and w[0][0] in "xXmM":
            new = []
            for k, t in enumerate(w):
                base = t.split(".")[0]
                if 0 < k and "=" not in t and base == out and k < len(w) - 1:
                    new.append(f"{out}_cut{n}")
                    n += 1
                else:
                    new.append(t)
            ln = " ".join(new)
        lines.append(ln)
    if n == 0:
        raise ValueError(f"{src}: no device terminal on {out}")
    Path(dst).write_text("\n".join(lines) + "\n")
    return Path(dst)

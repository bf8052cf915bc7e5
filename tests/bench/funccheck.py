"""ngspice on the extracted cell against the Verilog model: the gate of the function test."""
from __future__ import annotations

import math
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
    return out + edge_identity(m, model)


def edge_identity(m: indep.Measured, model: vmodel.ModelResult) -> list[str]:
    """The model's rise and fall are the right way round: where the spice output rises later
    than it falls, the model's rise delay is the larger too, and the other way.

    function_delay_rel alone cannot tell the edges apart where a cell's rise and fall differ by
    less than it (INV010: 16 % at tt, 12.5 % at ss), so a model with rise and fall swapped
    passes it.  The order is judged where the spice edges differ by more than the Liberty may
    stray from the bench on both together (resim_rel / resim_abs on each): closer than that, a
    Liberty within its tolerance may order them either way, and swapping them moves each edge
    by no more than those two tolerances together."""
    ch = spec.load()["char"]
    t = spec.load()["tolerances"]
    fig = (float(ch["figure_slew"]), float(ch["figure_load"]))
    spice = {e.out_edge: e.delay for e in m.points[fig].values()}
    mdl = {oe: d for oe, d in model.edges.values()}
    if not {"rise", "fall"} <= set(spice) & set(mdl):
        return []           # an edge missing is the other findings' (output none / wrong edge)
    delays = [spice["rise"], spice["fall"], mdl["rise"], mdl["fall"]]
    if not all(math.isfinite(d) for d in delays):
        # NaN reads every comparison below as False: the order would pass undecided
        return [f"edge order undecided: spice rise, fall {spice['rise']}, {spice['fall']} ns; "
                f"model rise, fall {mdl['rise']}, {mdl['fall']} ns (a delay is no number)"]
    gap = spice["rise"] - spice["fall"]
    resolved = sum(max(float(t["resim_rel"]) * abs(spice[oe]), float(t["resim_abs"]))
                   for oe in ("rise", "fall"))
    if abs(gap) > resolved and gap * (mdl["rise"] - mdl["fall"]) <= 0:
        return [f"edges swapped: spice rise {spice['rise'] * 1e3:.1f} ps, fall "
                f"{spice['fall'] * 1e3:.1f} ps; model rise {mdl['rise'] * 1e3:.1f} ps, fall "
                f"{mdl['fall'] * 1e3:.1f} ps"]
    return []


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


def shift_supply(src: Path, dst: Path, shifts: dict[str, float]) -> Path:
    """A copy of an extracted netlist whose devices see each rail of `shifts` (rail -> volts)
    moved by its amount: every drain/source terminal on the rail (or an extresist sub-node of
    it, rail.tN) is moved to a new net held that far from it by a source inside the cell.  The
    ports, wells and wiring stay; the network those devices form now pulls the output to the
    shifted level (VPWR lowered: the static 1; VGND raised: the static 0)."""
    lines, sources, n = [], [], 0
    for ln in Path(src).read_text().splitlines():
        w = ln.split()
        if w and w[0][0] in "xXmM" and len(w) > 4:
            for k in (1, 3):                          # drain, source (2 gate, 4 body)
                rail = w[k].split(".")[0]
                if rail in shifts:
                    new = f"{w[k]}_shift{n}"
                    sources.append(f"Vshift{n} {new} {w[k]} DC {shifts[rail]:.9g}")
                    w[k] = new
                    n += 1
            ln = " ".join(w)
        lines.append(ln)
    seen = {x.split()[2].split(".")[0] for x in sources}
    if seen != set(shifts):
        raise ValueError(f"{src}: no drain or source on {sorted(set(shifts) - seen)}")
    end = next(k for k, ln in enumerate(lines) if ln.strip().lower().startswith(".ends"))
    Path(dst).write_text("\n".join(lines[:end] + sources + lines[end:]) + "\n")
    return Path(dst)


def rename_subckt(path: Path, name: str) -> str:
    """Give the (one) subcircuit of a netlist file a new name in place, so that several damaged
    copies of a cell can share one bench deck; returns the name."""
    lines = Path(path).read_text().splitlines()
    hits = [k for k, ln in enumerate(lines) if ln.lower().split()[:1] == [".subckt"]]
    if len(hits) != 1:
        raise ValueError(f"{path}: {len(hits)} subcircuits")
    w = lines[hits[0]].split()
    lines[hits[0]] = " ".join([w[0], name] + w[2:])
    Path(path).write_text("\n".join(lines) + "\n")
    return name


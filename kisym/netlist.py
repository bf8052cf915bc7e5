"""Reading SPICE netlists (source CDL, Magic extractions): subcircuit names, ports, bodies."""
from __future__ import annotations

from pathlib import Path


def logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        ln = raw.rstrip()
        if not ln.strip() or ln.lstrip().startswith("*"):
            continue
        if ln.lstrip().startswith("+") and out:
            out[-1] += " " + ln.lstrip()[1:].strip()
        else:
            out.append(ln.strip())
    return out


def _lines(netlist: str | Path) -> list[list[str]]:
    return [ln.split() for ln in logical_lines(Path(netlist).read_text())]


def subckt_names(netlist: str | Path) -> list[str]:
    return [w[1] for w in _lines(netlist) if w[0].lower() == ".subckt" and len(w) > 1]


def subckt_ports(netlist: str | Path, name: str) -> list[str]:
    """Port names of .subckt ``name`` (case-insensitive), in the file's order.  Benches follow
    this order: Magic writes ports in the order the pin labels stand in the GDS."""
    for w in _lines(netlist):
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == name.lower():
            return [p for p in w[2:] if "=" not in p]
    raise ValueError(f"{netlist}: no .subckt {name}")


def instance_count(netlist: str | Path, name: str) -> int:
    """Number of X instances (devices, as Magic writes them) inside .subckt ``name``."""
    n, inside = 0, False
    for w in _lines(netlist):
        if w[0].lower() == ".subckt" and len(w) > 1:
            inside = w[1].lower() == name.lower()
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "xX":
            n += 1
    return n


def subckt_blocks(netlist: str | Path) -> str:
    """The .subckt ... .ends blocks of a netlist (and its .option/.param lines): top-level
    elements and .end of an extraction file must not land in a bench."""
    keep, depth = [], 0
    for ln in logical_lines(Path(netlist).read_text()):
        w0 = ln.split()[0].lower()
        if w0 == ".subckt":
            depth += 1
        if depth > 0 or w0 in (".option", ".options", ".param", ".global"):
            keep.append(ln)
        if w0 == ".ends":
            depth -= 1
    return "\n".join(keep) + "\n"

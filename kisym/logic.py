"""A cell's logic as its symbolic description states it: signal pins, their directions, the
output functions (Liberty syntax) and the timing sense of each arc.

The description is the one place these facts live; the characterizer, the Liberty, Verilog and
LEF writers, the function tests and the block read them from here.  The boolean function parser
is shared by all of them, so a function string means one thing everywhere.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

SENSES = ("positive_unate", "negative_unate", "non_unate")
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


# ---------------------------------------------------------------- boolean functions

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def parse_function(text: str):
    """Liberty function string -> tree: ('var', name) | ('const', 0/1) | ('not', t) |
    ('and', a, b) | ('or', a, b) | ('xor', a, b).

    Operators: ! and postfix ' (not), & * and juxtaposition (and), | + (or), ^ (xor);
    precedence not > xor > and > or, as in Liberty."""
    toks = []
    for m in _TOKEN.finditer(text):
        name, const, op = m.groups()
        if name:
            toks.append(("name", name))
        elif const:
            toks.append(("const", int(const)))
        elif op and not op.isspace():
            toks.append(("op", op))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def take():
        nonlocal pos
        if pos >= len(toks):
            raise ValueError(f"function {text!r} ends too early")
        pos += 1
        return toks[pos - 1]

    def expr():
        node = term()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            node = ("or", node, term())
        return node

    def term():
        node = xterm()
        while True:
            k, v = peek()
            if (k, v) in (("op", "&"), ("op", "*")):
                take()
                node = ("and", node, xterm())
            elif k in ("name", "const") or (k, v) in (("op", "!"), ("op", "(")):
                node = ("and", node, xterm())     # juxtaposition means and
            else:
                return node

    def xterm():
        node = factor()
        while peek() == ("op", "^"):
            take()
            node = ("xor", node, factor())
        return node

    def factor():
        k, v = take() if pos < len(toks) else (None, None)
        if (k, v) == ("op", "!"):
            node = ("not", factor())
        elif (k, v) == ("op", "("):
            node = expr()
            if pos >= len(toks) or take() != ("op", ")"):
                raise ValueError(f"unbalanced parentheses in {text!r}")
        elif k == "name":
            node = ("var", v)
        elif k == "const":
            node = ("const", v)
        else:
            raise ValueError(f"bad function {text!r} at token {pos}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    tree = expr()
    if pos != len(toks):
        raise ValueError(f"trailing text in function {text!r}")
    return tree


def eval_function(tree, env: dict[str, int]) -> int:
    op = tree[0]
    if op == "var":
        return int(env[tree[1]])
    if op == "const":
        return tree[1]
    if op == "not":
        return 1 - eval_function(tree[1], env)
    a, b = eval_function(tree[1], env), eval_function(tree[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


def function_vars(tree) -> set[str]:
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(function_vars(t) for t in tree[1:]))


# ---------------------------------------------------------------- a cell's logic

def port_order(inputs, supplies, outputs) -> tuple[str, ...]:
    """The one order of a cell's ports, as its subcircuit (.SUBCKT line of the CDL and of the
    extraction) lists them: the inputs in alphabetical order, then the supply and body pins in
    alphabetical order (VGND VNB VPB VPWR), then the outputs in alphabetical order, as the kit's
    standard cells order theirs.  A SPICE deck binds a subcircuit's ports by position, so every
    netlist of a cell must list them so."""
    return (*sorted(inputs), *sorted(supplies), *sorted(outputs))


# Sequential arcs (ARC lines whose third word is a Liberty timing_type) and the sense each has.
EDGE_TYPES = ("rising_edge", "falling_edge")
ASYNC_TYPES = ("clear", "preset")
TIMING_TYPES = EDGE_TYPES + ASYNC_TYPES
# Constraint checks against the clock's active edge (Liberty timing_type prefixes; Verilog
# $setuphold and $recrem)
CHECKS = {"SETUPHOLD": ("setup", "hold"), "RECREM": ("recovery", "removal")}


@dataclass(frozen=True)
class Seq:
    """A flop's storage, as the Liberty ff group states it: ff (STATE, STATE N) { clocked_on;
    next_state; clear; preset }.  Functions are Liberty strings over the inputs and the state."""
    state: str                          # IQ
    next_state: str                     # e.g. (D&E)|(IQ&!E)
    clocked_on: str                     # CK, or !CK for a falling edge
    clear: str | None = None            # e.g. !RN: the state is 0 while it is true
    preset: str | None = None

    @property
    def state_n(self) -> str:
        return self.state + "N"


@dataclass(frozen=True)
class Logic:
    """What a cell does.  kind: 'comb' (timing arcs from outputs and senses), 'seq' (a flop: an
    ff group, edge and asynchronous arcs, constraint checks) or 'physical' (no signal pin: TAP,
    FILL; Liberty gets area and pg_pins only)."""
    name: str
    kind: str = "comb"
    inputs: tuple[str, ...] = ()
    outputs: tuple[tuple[str, str], ...] = ()           # (pin, Liberty function)
    senses: tuple[tuple[str, str, str], ...] = ()       # (input, output, timing_sense)
    pg_pins: tuple[tuple[str, str], ...] = ()           # (pin, Liberty pg_type)
    footprint: str | None = None
    max_capacitance: float | None = None                # pF; None: spec limits.max_capacitance
    drive: float = 1.0          # the name's drive code /10 (010 -> 1, 040 -> 4): load axis scale
    clock_cell: bool = False    # a clock buffer: Liberty is_clock_cell, CTS's buffer list
    # sequential cells only
    seq: Seq | None = None
    clock: str | None = None                            # the clock pin (also in inputs)
    edge: str | None = None                             # rising | falling
    timing: tuple[tuple[str, str, str, str], ...] = ()  # (related, output, timing_type, sense)
    checks: tuple[tuple[str, str, str], ...] = ()       # (pin, clock, SETUPHOLD | RECREM)
    pulses: tuple[tuple[str, str], ...] = ()            # (pin, high | low): min_pulse_width

    @property
    def data_inputs(self) -> tuple[str, ...]:
        """Inputs other than the clock."""
        return tuple(p for p in self.inputs if p != self.clock)

    @property
    def ports(self) -> tuple[str, ...]:
        """The cell's ports in its subcircuit's order (port_order)."""
        return port_order(self.inputs, [p for p, _ in self.pg_pins], [o for o, _ in self.outputs])

    def function(self, out: str) -> str:
        return dict(self.outputs)[out]

    def direction(self, pin: str) -> str:
        """LEF direction of a signal pin."""
        if pin in self.inputs:
            return "INPUT"
        if pin in dict(self.outputs):
            return "OUTPUT"
        raise KeyError(f"{self.name}: {pin} is not a signal pin")


def sensitizing_states(lg: Logic, inp: str, out: str) -> list[dict[str, int]]:
    """Side-input states under which `inp` toggles `out` (each as {pin: 0/1}, inp excluded)."""
    tree = parse_function(lg.function(out))
    others = [p for p in lg.inputs if p != inp]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        if eval_function(tree, {**env, inp: 0}) != eval_function(tree, {**env, inp: 1}):
            states.append(env)
    return states


def derived_sense(lg: Logic, inp: str, out: str) -> str | None:
    """The sense the function gives the arc inp -> out; None when out does not depend on inp."""
    tree = parse_function(lg.function(out))
    dirs = {eval_function(tree, {**env, inp: 1}) for env in sensitizing_states(lg, inp, out)}
    if not dirs:
        return None
    return {frozenset({1}): "positive_unate", frozenset({0}): "negative_unate"}.get(
        frozenset(dirs), "non_unate")


def next_state(lg: Logic, env: dict[str, int]) -> int:
    """The flop's state after its active clock edge, from the inputs and the present state
    (env holds both, the state under lg.seq.state); the asynchronous clear and preset are not
    looked at here (see async_state)."""
    return eval_function(parse_function(lg.seq.next_state), env)


def async_state(lg: Logic, env: dict[str, int]) -> int | None:
    """0 while the clear holds, 1 while the preset holds, else None (the clock decides)."""
    if lg.seq.clear and eval_function(parse_function(lg.seq.clear), env):
        return 0
    if lg.seq.preset and eval_function(parse_function(lg.seq.preset), env):
        return 1
    return None


def async_sense(kind: str, function: str, pin: str) -> str:
    """Timing sense of an asynchronous arc (kind clear or preset) from `pin` to the output:
    an active-low clear (!RN) is positive_unate (RN falls, Q falls), an active-low preset
    negative_unate (SN falls, Q rises)."""
    on_when_low = eval_function(parse_function(function), {pin: 0}) == 1
    return "positive_unate" if on_when_low == (kind == "clear") else "negative_unate"

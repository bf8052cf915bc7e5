"""Verilog models of the kisym cells, written from the Liberty files.

Each cell is a behavioural module (continuous assign from the Liberty `function`) with a
`specify` block. Its path delays are the Liberty cell_rise / cell_fall of the arc, looked up
(bilinear, as STA does) at the spec's figure point: input transition char.figure_slew, output
load char.figure_load. The first corner of spec.yaml is the default; defining
KISYM_<CORNER> (e.g. `+define+KISYM_SS_100C_3V00`) selects another corner's delays.
Power pins appear as ports under `USE_POWER_PINS`, as supply nets otherwise (the kit's style).
Cells with no logic (TAP) are empty modules with their power pins.

A flop (a description whose Logic is kind 'seq') is written from its Logic, not from its name:
the stored bit (the Liberty ff group's state) takes next_state on the clock's active edge, the
asynchronous clear/preset set it while they hold, and a timing-check violation toggles a
notifier that makes it X.  Its clock-to-output paths are the Liberty's edge arcs at the figure
point, as above; its timing checks ($setuphold for SETUPHOLD pins, $recrem for RECREM pins,
$width for PULSE lines) hold the Liberty's setup/hold (recovery/removal) rise_constraint and
fall_constraint (posedge and negedge data) at data and clock transition char.figure_slew, and
its min_pulse_width_high/low, as specparams per corner.  Each check is armed only where its
pin decides the next state (e.g. D's only while E=1).  Icarus Verilog reads timing checks but
does not run them, so under `__ICARUS__` the module runs the same checks in its own code on the
same specparams.
"""
from __future__ import annotations

import bisect
from pathlib import Path

from kisym import ROOT, files, liberty, logic, spec
from kisym.logic import Logic

VERILOG_FILE = ROOT / "views" / "verilog" / f"{spec.library()}.v"


def corner_macro(corner: str) -> str:
    return "KISYM_" + corner.upper()


def lookup(table: dict, x: float, y: float) -> float:
    """Bilinear interpolation in a Liberty table (index_1: x, index_2: y), extrapolating
    linearly from the edge segments."""
    def seg(ix, v):
        k = min(max(bisect.bisect_right(ix, v) - 1, 0), len(ix) - 2)
        return k, (v - ix[k]) / (ix[k + 1] - ix[k])
    i1, i2, vals = table["index_1"], table["index_2"], table["values"]
    i, fx = seg(i1, x)
    j, fy = seg(i2, y)
    v00, v01, v10, v11 = vals[i][j], vals[i][j + 1], vals[i + 1][j], vals[i + 1][j + 1]
    return (v00 * (1 - fx) * (1 - fy) + v01 * (1 - fx) * fy + v10 * fx * (1 - fy) + v11 * fx * fy)


def _vexpr(tree) -> str:
    op = tree[0]
    if op == "var":
        return tree[1]
    if op == "const":
        return f"1'b{tree[1]}"
    if op == "not":
        return f"~{_vexpr(tree[1])}"
    sym = {"and": "&", "or": "|", "xor": "^"}[op]
    return f"({_vexpr(tree[1])} {sym} {_vexpr(tree[2])})"


# Plain `=>` paths: Yosys reading without -specify rejects the polarity forms (-=>, +=>);
# the sense is written as a comment instead.  A flop's clock-to-output path is a plain path
# from the clock too (the edge is the always block's): Icarus gives a change of Q the delay
# of the path whose input changed last.

# the Liberty timing_types that are delay arcs (a specify path); the others are checks
DELAY_TYPES = ("combinational",) + logic.TIMING_TYPES
# a check's Liberty timing_type prefixes: (first limit, second limit) of its Verilog check
CHECK_TYPES = {"SETUPHOLD": ("setup", "hold"), "RECREM": ("recovery", "removal")}
VERILOG_CHECK = {"SETUPHOLD": "$setuphold", "RECREM": "$recrem"}
EDGE = {"rising": "posedge", "falling": "negedge"}
DATA_EDGE = {"rise_constraint": ("rise", "posedge"), "fall_constraint": ("fall", "negedge")}


def _path(rel: str, out: str, sense: str, rise: float, fall: float) -> str:
    return f"        ({rel} => {out}) = ({liberty.fmt(rise)}, {liberty.fmt(fall)});  // {sense}"


def figure_point() -> tuple[float, float]:
    ch = spec.load()["char"]
    return float(ch["figure_slew"]), float(ch["figure_load"])


def specify_delays(lib: dict, cell: str) -> list[tuple[str, str, str, float, float]]:
    """(related_pin, output, timing_sense, rise, fall) of each delay arc of `cell`, in ns at
    the figure point: what the Verilog specify block holds.  A flop's constraint groups
    (setup/hold, recovery/removal) are no paths; an arc with one edge only (a clear: cell_fall)
    gives that delay to both."""
    fs, fl = figure_point()
    out = []
    for pname, pin in lib["cells"][cell]["pins"].items():
        for t in pin.get("timing", []):
            kind = t.get("timing_type", "combinational")
            if kind not in DELAY_TYPES:
                continue
            have = {k: liberty.round_sig(lookup(t[k], fs, fl)) for k in ("cell_rise", "cell_fall")
                    if k in t}
            if not have:
                raise ValueError(f"{cell}/{pname}: {kind} arc from {t['related_pin']} has no "
                                 "cell_rise or cell_fall")
            rise = have.get("cell_rise", have.get("cell_fall"))
            fall = have.get("cell_fall", rise)
            sense = t.get("timing_sense", "")
            sense = sense if kind == "combinational" else f"{kind} {sense}".strip()
            out.append((t["related_pin"], pname, sense, rise, fall))
    return out


def spec_name(kind: str, pin: str, which: str) -> str:
    """The specparam of one limit: setup_D_rise, hold_E_fall, recovery_RN_rise, width_CK_high."""
    return f"{kind}_{pin}_{which}"


def specify_checks(lib: dict, cell: str, lg: Logic) -> list[tuple]:
    """The timing checks of flop `cell`, in ns: (check, pin, data edge 'rise'|'fall', first
    limit, second limit) for each SETUPHOLD / RECREM pin of the Logic and each data edge the
    Liberty gives (rise_constraint: posedge data), the constraints looked up at data and clock
    transition char.figure_slew; ('$width', clock, 'high'|'low', min_pulse_width, None) for
    each PULSE line.  Raises ValueError naming what the Liberty lacks."""
    fs = figure_point()[0]
    pins = lib["cells"][cell]["pins"]
    suffix = "_" + lg.edge
    out = []
    for pin, clock, kind in lg.checks:
        first, second = CHECK_TYPES[kind]
        groups = {t.get("timing_type"): t for t in pins.get(pin, {}).get("timing", [])
                  if t.get("related_pin") == clock}
        lim = {}
        for which in (first, second):
            t = groups.get(which + suffix)
            if t is None:
                raise ValueError(f"{cell}/{pin}: the Liberty has no {which}{suffix} group "
                                 f"related to {clock} ({kind} {pin} {clock} in the description)")
            for table, (edge, _) in DATA_EDGE.items():
                if table in t:
                    lim.setdefault(edge, {})[which] = liberty.round_sig(lookup(t[table], fs, fs))
        for edge in ("rise", "fall"):
            if edge in lim:
                if set(lim[edge]) != {first, second}:
                    raise ValueError(f"{cell}/{pin}: {edge} data has "
                                     f"{' and '.join(sorted(lim[edge]))} only")
                out.append((VERILOG_CHECK[kind], pin, edge, lim[edge][first], lim[edge][second]))
    for pin, level in lg.pulses:
        attr = f"min_pulse_width_{level}"
        v = pins.get(pin, {}).get(attr)
        if not isinstance(v, float):
            raise ValueError(f"{cell}/{pin}: the Liberty has no {attr} (PULSE {pin} "
                             f"{level.upper()} in the description)")
        out.append(("$width", pin, level, liberty.round_sig(v), None))
    return out


def _specparams(checks: list[tuple]) -> list[tuple[str, float]]:
    out = []
    for chk, pin, which, a, b in checks:
        if chk == "$width":
            out.append((spec_name("width", pin, which), a))
        else:
            first, second = CHECK_TYPES[next(k for k, v in VERILOG_CHECK.items() if v == chk)]
            out += [(spec_name(first, pin, which), a), (spec_name(second, pin, which), b)]
    return out


# ---------------------------------------------------------------- a flop's logic in Verilog

def _subst(tree, env: dict):
    """`tree` with the variables of env replaced by constants, folded."""
    op = tree[0]
    if op == "var":
        return ("const", env[tree[1]]) if tree[1] in env else tree
    if op == "const":
        return tree
    if op == "not":
        a = _subst(tree[1], env)
        if a[0] == "not":
            return a[1]
        return ("const", 1 - a[1]) if a[0] == "const" else ("not", a)
    a, b = _subst(tree[1], env), _subst(tree[2], env)
    for x, y in ((a, b), (b, a)):
        if x[0] == "const":
            if op == "and":
                return y if x[1] else ("const", 0)
            if op == "or":
                return ("const", 1) if x[1] else y
            if op == "xor":
                if y[0] == "const":
                    return ("const", x[1] ^ y[1])
                return ("not", y) if x[1] else y
    return (op, a, b)


def _state_after(lg: Logic):
    """The stored bit after an active clock edge as one function tree over the inputs and the
    state: the clear (0) and preset (1) first, next_state otherwise."""
    tree = logic.parse_function(lg.seq.next_state)
    if lg.seq.preset:
        p = logic.parse_function(lg.seq.preset)
        tree = ("or", ("and", p, ("const", 1)), ("and", ("not", p), tree))
    if lg.seq.clear:
        c = logic.parse_function(lg.seq.clear)
        tree = ("and", ("not", c), tree)
    return tree


def _sop(tree) -> str | None:
    """The shortest sum of products of a function tree (prime implicants, each minterm covered
    by the first implicant that covers most), in Verilog; None past 6 variables."""
    names = sorted(logic.function_vars(tree))
    n = len(names)
    if n > 6:
        return None
    ones = [m for m in range(2 ** n) if logic.eval_function(
        tree, {v: (m >> (n - 1 - k)) & 1 for k, v in enumerate(names)})]
    if not ones:
        return "1'b0"
    if len(ones) == 2 ** n:
        return "1'b1"
    # implicants as (value bits, care mask); merge pairs that differ in one cared bit
    full = 2 ** n - 1
    level = {(m, full) for m in ones}
    primes = set()
    while level:
        nxt, used = set(), set()
        for a in level:
            for b in level:
                if a[1] == b[1] and a < b and bin(a[0] ^ b[0]).count("1") == 1:
                    nxt.add((a[0] & b[0], a[1] & ~(a[0] ^ b[0])))
                    used |= {a, b}
        primes |= level - used
        level = nxt
    cover, left = [], set(ones)
    while left:
        best = max(sorted(primes), key=lambda pr: sum(1 for m in left if m & pr[1] == pr[0]))
        cover.append(best)
        left -= {m for m in left if m & best[1] == best[0]}
    terms = []
    for val, mask in cover:
        lits = [("" if (val >> (n - 1 - k)) & 1 else "~") + v
                for k, v in enumerate(names) if (mask >> (n - 1 - k)) & 1]
        terms.append(lits[0] if len(lits) == 1 else "(" + " & ".join(lits) + ")")
    return terms[0] if len(terms) == 1 else "(" + " | ".join(terms) + ")"


def _arm(lg: Logic, pin: str) -> str:
    """Verilog expression that is 1 where `pin` decides the stored bit after the clock edge
    (the state with pin 0 differs from the state with pin 1): where its check is armed.  The
    shorter of the folded difference and its sum of products."""
    t = _state_after(lg)
    d = _subst(("xor", _subst(t, {pin: 0}), _subst(t, {pin: 1})), {})
    forms = [_vexpr(d)] + [x for x in [_sop(d)] if x]
    return min(forms, key=len)


def _asserting_edges(fn: str) -> list[tuple[str, str]]:
    """(edge, pin) that make an asynchronous clear/preset function true: negedge RN for !RN."""
    tree = logic.parse_function(fn)
    out = []
    for v in sorted(logic.function_vars(tree)):
        on_at = [x for x in (0, 1) if logic.eval_function(_subst(tree, {v: x}), {
            w: 0 for w in logic.function_vars(tree) if w != v}) == 1]
        out.append(("negedge" if on_at == [0] else "posedge", v))
    return out


def _seq_body(lg: Logic, cell: str, outs: list[str], pins: dict, checks_by_corner: dict,
              corners: list[str]) -> list[str]:
    """The stored bit, its notifier, the outputs, the check arms and the specparams of a flop
    (the specify block is written by the caller); then, for Icarus, the checks in its own code."""
    sq = lg.seq
    st = sq.state
    if st in pins:
        raise ValueError(f"{cell}: the state {st} is also a pin name")
    clk_edge = EDGE[lg.edge]
    o = [f"    // {st}: the stored bit (Liberty ff {st}); a timing violation toggles notifier,",
         "    // which makes it X",
         f"    reg {st};", "    reg notifier;"]
    sens = [f"{clk_edge} {lg.clock}"]
    for fn in (sq.clear, sq.preset):
        if fn:
            sens += [f"{e} {p}" for e, p in _asserting_edges(fn)]
    nxt = _vexpr(logic.parse_function(sq.next_state))
    o.append(f"    always @({' or '.join(sens)})")
    if sq.clear or sq.preset:
        first = True
        for fn, val in ((sq.clear, "1'b0"), (sq.preset, "1'b1")):
            if fn:
                o.append(f"        {'if' if first else 'else if'} ({_vexpr(logic.parse_function(fn))}) "
                         f"{st} <= {val};")
                first = False
        o.append(f"        else {st} <= {nxt};")
    else:
        o.append(f"        {st} <= {nxt};")
    o.append(f"    always @(notifier) {st} <= 1'bx;")
    for p in outs:
        fn = pins[p].get("function")
        if not fn:
            raise ValueError(f"{cell}/{p}: an output with no function")
        tree = logic.parse_function(fn)
        bad = logic.function_vars(tree) - set(lg.inputs) - {st}
        if bad:
            raise ValueError(f"{cell}/{p}: function {fn!r} reads {', '.join(sorted(bad))}, "
                             f"which is neither an input nor the state {st}")
        o.append(f"    assign {p} = {_vexpr(tree)};")
    checked = [p for p, _, _ in lg.checks]
    if checked:
        o.append("    // each check armed only where its pin decides the stored bit")
    for p in checked:
        o.append(f"    wire arm_{p} = {_arm(lg, p)};")
    o += _corner_branches(
        [(c, [f"    specparam {n} = {liberty.fmt(v)};" for n, v in _specparams(checks_by_corner[c])])
         for c in corners])
    return o


def _corner_branches(per_corner: list[tuple[str, list[str]]]) -> list[str]:
    """Lines per corner under `ifdef KISYM_<CORNER> / `elsif ... / `else (the first corner,
    the default) / `endif."""
    if len(per_corner) == 1:
        return per_corner[0][1]
    o = []
    for k, (c, lines) in enumerate(per_corner[1:]):
        o.append(f"`{'ifdef' if k == 0 else 'elsif'} {corner_macro(c)}")
        o += lines
    o.append("`else")
    o += per_corner[0][1]
    o.append("`endif")
    return o


def _seq_checks(lg: Logic, checks: list[tuple]) -> list[str]:
    """The specify block's timing checks, limits by specparam name."""
    clk = f"{EDGE[lg.edge]} {lg.clock}"
    o = []
    for chk, pin, which, _, _ in checks:
        if chk == "$width":
            edge = "posedge" if which == "high" else "negedge"
            o.append(f"        $width({edge} {pin}, {spec_name('width', pin, which)}, 0, notifier);")
            continue
        kind = next(k for k, v in VERILOG_CHECK.items() if v == chk)
        first, second = CHECK_TYPES[kind]
        data = f"{DATA_EDGE[which + '_constraint'][1]} {pin}"
        a, b = spec_name(first, pin, which), spec_name(second, pin, which)
        if kind == "SETUPHOLD":
            o.append(f"        $setuphold({clk} &&& arm_{pin}, {data}, {a}, {b}, notifier);")
        else:
            o.append(f"        $recrem({data}, {clk} &&& arm_{pin}, {a}, {b}, notifier);")
    return o


def _icarus_checks(lg: Logic, checks: list[tuple]) -> list[str]:
    """The timing checks in the module's own code, for Icarus (which does not run them).  The
    violation window of a check is (t_clock - first, t_clock + second) around an active clock
    edge at which the check was armed, as the standard defines $setuphold and $recrem with a
    conditioned clock event (negative limits included); a data edge inside it toggles notifier.
    The arm is read at the clock edge, before the capture: a data edge after the clock is judged
    against the last armed clock edge of its check.  The toggle waits for #0 so that it lands
    after the clock edge's own capture and the X wins."""
    clk, ce = lg.clock, ("rise" if lg.edge == "rising" else "fall")
    times = {f"t_{clk}_rise", f"t_{clk}_fall"}
    at_clock, at_data, armed = [], {}, []
    at_pulse = {"rise": [], "fall": []}
    for chk, pin, which, _, _ in checks:
        if chk == "$width":
            # a high pulse ends at the fall: its width is checked there
            end = "fall" if which == "high" else "rise"
            start = "rise" if which == "high" else "fall"
            cond = f"$realtime - t_{pin}_{start} < {spec_name('width', pin, which)}"
            if pin == clk:
                at_pulse[end].append(cond)
            else:
                # another pin's pulse (a clear's): its own blocks time both of its edges
                times |= {f"t_{pin}_{start}", f"t_{pin}_{end}"}
                at_data.setdefault((pin, start), [])
                at_data.setdefault((pin, end), []).append(cond)
            continue
        kind = next(k for k, v in VERILOG_CHECK.items() if v == chk)
        first, second = CHECK_TYPES[kind]
        a, b = spec_name(first, pin, which), spec_name(second, pin, which)
        t_d, t_c = f"t_{pin}_{which}", f"t_{clk}_for_{pin}"
        times |= {t_d, t_c}
        if pin not in armed:
            armed.append(pin)
        at_clock.append(f"arm_{pin} && $realtime - {t_d} < {a} && $realtime - {t_d} > -{b}")
        at_data.setdefault((pin, which), []).append(
            f"$realtime - {t_c} < {b} && $realtime - {t_c} > -{a}")
    o = ["`ifdef __ICARUS__",
         "    // Icarus reads the timing checks above but does not run them: the same checks on",
         "    // the same specparams, as procedural code",
         "    real " + ", ".join(sorted(times)) + ";",
         "    initial begin"]
    o += [f"        {t} = -1.0e9;" for t in sorted(times)]
    o += ["    end",
          "    task violation;",
          "        #0 notifier = (notifier === 1'b1) ? 1'b0 : 1'b1;",
          "    endtask"]

    def block(edge_kw, pin, which, conds, extra=()):
        blk = [f"    always @({edge_kw} {pin}) begin : at_{pin}_{which}",
               "        reg bad;",
               "        bad = 1'b0;"]
        blk += [f"        if ({c}) bad = 1'b1;" for c in conds]
        blk += list(extra)
        blk += [f"        t_{pin}_{which} = $realtime;",
                "        if (bad) violation;",
                "    end"]
        return blk

    for e in ("rise", "fall"):
        conds = list(at_pulse[e]) + (at_clock if e == ce else [])
        extra = [f"        t_{clk}_for_{p} = (arm_{p} === 1'b1) ? $realtime : -1.0e9;" for p in armed] \
            if e == ce else []
        o += block("posedge" if e == "rise" else "negedge", clk, e, conds, extra)
    for (pin, which), conds in sorted(at_data.items()):
        o += block("posedge" if which == "rise" else "negedge", pin, which, conds)
    o.append("`endif")
    return o


def _same_fn(a: str, b: str) -> bool:
    ta, tb = logic.parse_function(a), logic.parse_function(b)
    names = sorted(logic.function_vars(ta) | logic.function_vars(tb))
    return all(logic.eval_function(ta, dict(zip(names, bits))) ==
               logic.eval_function(tb, dict(zip(names, bits)))
               for bits in __import__("itertools").product((0, 1), repeat=len(names)))


def _same_ff(ff: dict | None, lg: Logic, where: str) -> None:
    """The Liberty's ff group, where its reader gives one, states the description's flop: the
    model is written from the Logic, and a Liberty of another flop would time it wrongly."""
    if not ff:
        return
    sq = lg.seq
    for k, mine in (("clocked_on", sq.clocked_on), ("next_state", sq.next_state),
                    ("clear", sq.clear), ("preset", sq.preset)):
        theirs = ff.get(k)
        if (theirs is None) != (mine is None) or (mine is not None and not _same_fn(mine, theirs)):
            raise ValueError(f"{where}: the Liberty's ff {k} {theirs!r} is not the description's "
                             f"{mine!r}")


def _header(cname: str, sig: list[str], pg: list[str], cell: dict, pins: dict,
            outs: list[str], ins: list[str]) -> list[str]:
    o = ["`celldefine"]
    if sig:
        o.append(f"module {cname} ({', '.join(sig)}")
        o.append("`ifdef USE_POWER_PINS")
        o.append(f"    , {', '.join(pg)}")
        o.append("`endif")
        o.append(");")
    else:
        o.append(f"module {cname} (")
        o.append("`ifdef USE_POWER_PINS")
        o.append(f"    {', '.join(pg)}")
        o.append("`endif")
        o.append(");")
    for p in outs:
        o.append(f"    output wire {p};")
    for p in ins:
        o.append(f"    input wire {p};")
    o.append("`ifdef USE_POWER_PINS")
    for p in pg:
        o.append(f"    inout wire {p};")
    o.append("`else")
    for p in pg:
        kind = cell["pg_pins"][p].get("pg_type", "")
        o.append(f"    {'supply1' if kind in ('primary_power', 'nwell') else 'supply0'} {p};")
    o.append("`endif")
    return o


def _default_logic(name: str) -> Logic | None:
    from kisym import cells
    return cells.logic(name) if name in cells.names() else None


def dumps(libs: dict[str, dict], logic_of=None) -> str:
    """libs: corner -> liberty.read() tree, in spec order (the first is the default).
    logic_of(cell) -> kisym.logic.Logic or None (default: the description's, for a cell of the
    width map): a cell whose Logic is a flop is written from it."""
    logic_of = logic_of or _default_logic
    corners = list(libs)
    base = libs[corners[0]]
    fs, fl = figure_point()
    o = ["// kisym cell models, written by kisym.verilog from the Liberty files.",
         f"// Specify delays: Liberty cell_rise/cell_fall at input transition {liberty.fmt(fs)} ns and",
         f"// output load {liberty.fmt(fl)} pF. Default corner {corners[0]}; "
         + ", ".join(f"`define {corner_macro(c)} for {c}" for c in corners[1:]) + ".",
         "`timescale 1ns / 1ps", "`default_nettype none", ""]
    if any((lg := logic_of(n)) is not None and lg.kind == "seq" for n in base["cells"]):
        o[3:3] = [f"// Flops: timing-check limits are the Liberty's constraints at data and clock "
                  f"transition {liberty.fmt(fs)} ns",
                  "// and its min_pulse_width; a violation makes the stored bit X (Icarus: the "
                  "checks as procedural code, `__ICARUS__)."]
    for cname, cell in base["cells"].items():
        pins = cell["pins"]
        outs = [p for p, d in pins.items() if d.get("direction") == "output"]
        ins = [p for p, d in pins.items() if d.get("direction") == "input"]
        pg = list(cell["pg_pins"])
        lg = logic_of(cname)
        seq = lg is not None and lg.kind == "seq"
        edge_arcs = [t for d in pins.values() for t in d.get("timing", [])
                     if t.get("timing_type", "combinational") != "combinational"]
        if edge_arcs and not seq:
            raise ValueError(f"{cname}: the Liberty has {edge_arcs[0].get('timing_type')} arcs "
                             "but the cell's description states no flop (STATE, CLOCK)")
        o += _header(cname, outs + ins, pg, cell, pins, outs, ins)
        if seq:
            for c in corners:
                _same_ff(libs[c]["cells"][cname].get("ff"), lg, f"{cname} [{c}]")
            checks = {c: specify_checks(libs[c], cname, lg) for c in corners}
            o += _seq_body(lg, cname, outs, pins, checks, corners)
        else:
            for p in outs:
                fn = pins[p].get("function")
                if fn:
                    o.append(f"    assign {p} = {_vexpr(liberty.parse_function(fn))};")
        arcs = specify_delays(base, cname)
        if arcs:
            o.append("    specify")
            o += _corner_branches([(c, [_path(*a) for a in specify_delays(libs[c], cname)])
                                   for c in corners])
            if seq:
                o += _seq_checks(lg, checks[corners[0]])
            o.append("    endspecify")
        if seq:
            o += _icarus_checks(lg, checks[corners[0]])
        o.append("endmodule")
        o.append("`endcelldefine")
        o.append("")
    o.append("`default_nettype wire")
    return "\n".join(o) + "\n"


def _tree(corner: str, lib) -> dict:
    if isinstance(lib, dict):
        return lib
    if isinstance(lib, Path):
        return liberty.read(lib)
    if isinstance(lib, str):
        if not lib.lstrip().startswith(("library", "/*", "//")):
            raise ValueError(f"corner {corner}: {lib[:60]!r} is not Liberty text (give a file as a Path)")
        return liberty.loads(lib)
    raise TypeError(f"corner {corner}: a Liberty is a liberty.read() tree, Liberty text (str) or a "
                    f"file (Path), not {type(lib).__name__}")


def text(libs: dict[str, dict | str | Path], logic_of=None) -> str:
    """The Verilog text from each corner's Liberty (corner -> liberty.read() tree, Liberty text,
    or a Liberty file as a Path), corners in spec order (the first is the default); logic_of as
    for dumps()."""
    order = [c for c in spec.corners() if c in libs] + [c for c in libs if c not in spec.corners()]
    trees = {c: _tree(c, libs[c]) for c in order}
    return dumps(trees) if logic_of is None else dumps(trees, logic_of)


def write(libs: dict[str, dict | str | Path], path: str | Path, logic_of=None) -> Path:
    """Write text(libs) to path atomically (kisym.files)."""
    return files.write_text(path, text(libs, logic_of))


def module_ports(path: str | Path, module: str) -> list[str]:
    """The ports of ``module`` as its header lists them (those under `ifdef USE_POWER_PINS
    included), from a Verilog file written by dumps().  A file without the module, or whose
    header does not close, is an error naming the file and line."""
    import re
    lines = Path(path).read_text().splitlines()
    start = next((i for i, ln in enumerate(lines)
                  if re.match(rf"\s*module\s+{re.escape(module)}\s*\(", ln)), None)
    if start is None:
        raise ValueError(f"{path}: no module {module}")
    ports: list[str] = []
    for i in range(start, len(lines)):
        s = lines[i].strip()
        if s.startswith("`"):
            continue
        head, closed = (s.split(");", 1)[0], True) if ");" in s else (s, False)
        if i == start:
            head = head.split("(", 1)[1]
        ports += [w for w in re.split(r"[\s,]+", head) if w]
        if closed:
            return ports
    raise ValueError(f"{path}:{start + 1}: the header of module {module} does not close")


def read_specify(path: str | Path) -> dict[str, dict[str, list[tuple[str, str, float, float]]]]:
    """{corner macro or 'default': {cell: [(related, output, rise, fall)]}} from a Verilog file
    written by dumps()."""
    import re
    out: dict[str, dict] = {}
    cell, branch = None, "default"
    for ln in Path(path).read_text().splitlines():
        s = ln.strip()
        m = re.match(r"module\s+(\w+)", s)
        if m:
            cell, branch = m.group(1), "default"
            continue
        m = re.match(r"`(?:ifdef|elsif)\s+(KISYM_\w+)", s)
        if m:
            branch = m.group(1)
            continue
        if s in ("`else", "`endif", "endspecify"):
            branch = "default"
            continue
        m = re.match(r"\((\w+)\s*[-+]?=>\s*(\w+)\)\s*=\s*\(([-0-9.eE+]+),\s*([-0-9.eE+]+)\)\s*;", s)
        if m and cell:
            out.setdefault(branch, {}).setdefault(cell, []).append(
                (m.group(1), m.group(2), float(m.group(3)), float(m.group(4))))
    return out


def check(vpath: str | Path, lib_paths: dict[str, Path]) -> list[str]:
    """Differences between the specify delays of a Verilog file and its Liberty files (corner ->
    path): the default branch against the first spec corner, each KISYM_<CORNER> branch
    against its corner. Empty when every delay equals the Liberty's."""
    order = [c for c in spec.corners() if c in lib_paths]
    got = read_specify(vpath)
    bad = []
    for k, c in enumerate(order):
        branch = "default" if k == 0 else corner_macro(c)
        lib = liberty.read(lib_paths[c])
        have = got.get(branch, {})
        for cell in lib["cells"]:
            want = sorted((rel, out, r, f) for rel, out, _, r, f in specify_delays(lib, cell))
            seen = sorted(have.get(cell, []))
            if want != seen:
                bad.append(f"{cell} [{branch}]: Verilog {seen} vs Liberty {want}")
        for cell in set(have) - set(lib["cells"]):
            bad.append(f"{cell} [{branch}]: in the Verilog, not in the Liberty")
    return bad

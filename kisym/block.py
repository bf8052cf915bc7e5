"""The routed test block (R8.4): every row cell of the library placed and routed by OpenROAD,
the DEF merged with the cells' GDS, and the merged GDS signed off (Magic DRC, the kit's KLayout
deck, the supplementary deck, Magic + Netgen LVS) and timed with OpenSTA at every spec corner.

The design is written from the cells' logic (kisym.logic.Logic), never from their names:
- chains from input pins to output pins in which every combinational cell appears; every other
  input of a cell is tied to the chain signal;
- a register of spec block.register flops (the library's flops that are no scan flops take
  turns), each clocked from the SDC's clock port through OpenROAD's clock tree (CTS with the
  library's clock cells): a flop's data inputs that its next state follows (positive unate in
  next_state: EDFF's D) take the previous flop's state output, the first flop's come from reg_d;
  its other inputs (enables, selects, asynchronous clear/preset) come from pins
  reg_<pin><group>, shared by spec block.enable_groups groups along the chain; the last state
  output of each group goes to reg_q<group>;
- a scan chain of spec block.scan_chain scan flops (see scan_roles: a select in next_state
  between two data inputs), clocked by the same tree: the scan input (taken while the select
  is 1) from the previous flop's state output, the first from scan_in, the last state output
  to scan_out; the data input from a combinational cell (the library's take turns) on the
  previous flop's state output, the first flop's on the last one's (a ring: every data input is
  a flop-to-flop path with setup and hold to time); the select, the asynchronous clear/preset
  and any other input from pins scan_<pin><group>, shared by spec block.scan_groups groups.
The well-tap cell (LEF CLASS CORE WELLTAP) ends every row and stands every tap_distance;
OpenROAD's filler_placement puts the spacer cells (CLASS CORE SPACER) into every gap left after
detailed placement.  Everything is built in a run folder; nothing here goes into git.
"""
from __future__ import annotations

import itertools
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from kisym import ROOT, kit, spec
from kisym import platform as plat
from kisym.logic import eval_function, function_vars, parse_function
from kisym.signoff import openroad

TOP = "kisym_block"
# Block size: a few dozen cells so that the whole flow runs in a few minutes on 2 cores.
CHAINS = 16          # default chains; run() takes spec block.fanout (one chain per fan-out load)
DEPTH = 6
REGISTER = 12        # default flops; run() takes spec block.register
GROUPS = 4           # default control-pin groups; run() takes spec block.enable_groups
SCAN = 16            # default scan flops; run() takes spec block.scan_chain
SCAN_GROUPS = 2      # default scan control-pin groups; run() takes spec block.scan_groups
THREADS = 2
# Power straps tie the rows' met1 rails into one VPWR and one VGND net (LVS sees one net each).
STRAP = {"layer": "met4", "width": 1.6, "pitch": 20.0, "offset": 2.0}
PIN_LAYERS = {"hor": "met3", "ver": "met2"}
REG_IN, REG_OUT = "reg_d", "reg_q"
SCAN_IN, SCAN_OUT, SCAN_PREFIX = "scan_in", "scan_out", "scan_"


@dataclass(frozen=True)
class ScanRoles:
    """A scan flop's pins, from its next_state: the select, the input the next state equals
    while the select is 1 (the scan input) and the one it equals while the select is 0 (the
    data input)."""
    select: str
    scan_in: str
    data_in: str


@dataclass
class CellInfo:
    name: str
    inputs: list[str]               # signal inputs other than the clock
    outputs: list[str]
    clocks: list[str]
    drive: float = 1.0
    clock_cell: bool = False
    # flops only (Logic kind 'seq'): see register_roles
    chain: list[str] = field(default_factory=list)
    control: list[str] = field(default_factory=list)
    state_out: str | None = None
    asyncs: list[str] = field(default_factory=list)    # pins of the clear and preset functions
    scan: ScanRoles | None = None                      # a scan flop (see scan_roles)

    @property
    def logic(self) -> bool:
        return bool(self.outputs) and bool(self.inputs or self.clocks)

    @property
    def flop(self) -> bool:
        return bool(self.clocks) and self.state_out is not None

    @property
    def scan_control(self) -> list[str]:
        """A scan flop's inputs that come from block pins: all but its scan and data inputs."""
        if self.scan is None:
            return []
        return [p for p in self.inputs if p not in (self.scan.scan_in, self.scan.data_in)]


def register_roles(lg) -> tuple[list[str], list[str], str | None]:
    """(chain, control, state output) of a flop, from its next_state and outputs: the data inputs
    the next state follows positively whatever the others and the state hold (EDFF's D, a scan
    flop's D and SI) take the previous flop's state in the register; every other data input
    (an enable or select, on which the next state is not unate, or an asynchronous pin absent
    from next_state) comes from a block pin.  The state output is the one whose function is the
    state itself."""
    tree = parse_function(lg.seq.next_state)
    names = sorted(function_vars(tree))
    chain = []
    for p in lg.data_inputs:
        if p not in names:
            continue
        others = [v for v in names if v != p]
        moves = set()
        for bits in itertools.product((0, 1), repeat=len(others)):
            env = dict(zip(others, bits))
            moves.add(eval_function(tree, {**env, p: 1}) - eval_function(tree, {**env, p: 0}))
        if 1 in moves and -1 not in moves:
            chain.append(p)
    control = [p for p in lg.data_inputs if p not in chain]
    state = [o for o, f in lg.outputs if parse_function(f) == ("var", lg.seq.state)]
    return chain, control, (state[0] if state else None)


def scan_roles(lg) -> ScanRoles | None:
    """A flop's scan roles, or None when it is no scan flop: a data input S of next_state such
    that the next state equals one data input A whenever S is 1 and another, B, whenever S is 0,
    whatever the other inputs and the state hold (a 2:1 mux: S is not unate, A and B are
    positive unate).  A is the scan input, B the data input.  EDFF's E selects between D and the
    state, which is no input: EDFF is no scan flop."""
    tree = parse_function(lg.seq.next_state)
    names = sorted(function_vars(tree))
    data = [p for p in lg.data_inputs if p in names]

    def follows(s: str, v: int) -> str | None:
        others = [n for n in names if n != s]
        envs = [{**dict(zip(others, bits)), s: v}
                for bits in itertools.product((0, 1), repeat=len(others))]
        for a in data:
            if a != s and all(eval_function(tree, e) == e[a] for e in envs):
                return a
        return None

    for s in data:
        a, b = follows(s, 1), follows(s, 0)
        if a is not None and b is not None and a != b:
            return ScanRoles(s, a, b)
    return None


def async_pins(lg) -> list[str]:
    """The pins of a flop's asynchronous clear and preset functions, in input order."""
    funcs = [f for f in (lg.seq.clear, lg.seq.preset) if f]
    names = set().union(*(function_vars(parse_function(f)) for f in funcs)) if funcs else set()
    return [p for p in lg.data_inputs if p in names]


def cell_info(lg) -> CellInfo:
    """A cell's signal pins (and a flop's register and scan roles) from its Logic."""
    outs = [o for o, _ in lg.outputs]
    if lg.kind == "seq":
        chain, control, q = register_roles(lg)
        return CellInfo(lg.name, list(lg.data_inputs), outs, [lg.clock], lg.drive,
                        lg.clock_cell, chain=chain, control=control, state_out=q,
                        asyncs=async_pins(lg), scan=scan_roles(lg))
    return CellInfo(lg.name, list(lg.inputs), outs, [], lg.drive, lg.clock_cell)


def logic_cells(names: list[str] | None = None) -> dict[str, CellInfo]:
    """Cell name -> signal pins, as each cell's symbolic description states them."""
    from kisym import cells as C
    return {n: cell_info(C.logic(n)) for n in names or C.names()}


def clock_buffers(cells: list[CellInfo]) -> list[CellInfo]:
    """The library's clock buffers (Logic clock_cell, one input, one output): CTS's buffer
    list, weakest first."""
    return sorted((c for c in cells if c.logic and c.clock_cell and not c.clocks
                   and len(c.inputs) == 1 and len(c.outputs) == 1),
                  key=lambda c: (c.drive, c.name))


FAN_IN = "fan_in"


def fanout_driver(cells: list[CellInfo]) -> CellInfo | None:
    """The strongest clock buffer: it drives the head of every chain (a clock-like net of many
    loads spread over the block)."""
    clk = [c for c in cells if c.logic and c.clock_cell and len(c.inputs) == 1]
    return max(clk, key=lambda c: (c.drive, c.name)) if clk else None


def _comb(cells: list[CellInfo]) -> list[CellInfo]:
    return [c for c in cells if c.logic and not c.clocks]


def _flops(cells: list[CellInfo]) -> list[CellInfo]:
    """The register's flops: every flop that is no scan flop."""
    return [c for c in cells if c.flop and c.scan is None]


def _scan_flops(cells: list[CellInfo]) -> list[CellInfo]:
    return [c for c in cells if c.flop and c.scan is not None]


def register_ports(cells: list[CellInfo], register: int = REGISTER, groups: int = GROUPS
                   ) -> tuple[list[str], list[str]]:
    """(inputs, outputs) of the register: reg_d, one reg_<pin><k> per control pin and group,
    and reg_q<k> per group."""
    flops = _flops(cells)
    if not flops or register < 1:
        return [], []
    groups = max(1, min(groups, register))
    control = sorted({p for c in flops for p in c.control})
    ins = [REG_IN] + [f"reg_{p}{k}" for p in control for k in range(groups)]
    return ins, [f"{REG_OUT}{k}" for k in range(groups)]


def scan_ports(cells: list[CellInfo], scan: int = SCAN, scan_groups: int = SCAN_GROUPS
               ) -> tuple[list[str], list[str]]:
    """(inputs, outputs) of the scan chain: scan_in, one scan_<pin><k> per control pin (select,
    clear, preset) and group; scan_out."""
    flops = _scan_flops(cells)
    if not flops or scan < 1 or not _comb(cells):
        return [], []
    groups = max(1, min(scan_groups, scan))
    control = sorted({p for c in flops for p in c.scan_control})
    ins = [SCAN_IN] + [f"{SCAN_PREFIX}{p}{k}" for p in control for k in range(groups)]
    return ins, [SCAN_OUT]


def input_ports(cells: list[CellInfo], chains: int = CHAINS, register: int = REGISTER,
                groups: int = GROUPS, scan: int = SCAN, scan_groups: int = SCAN_GROUPS
                ) -> list[str]:
    """The block's data inputs (not the clock): the chains' first, then the register's, then
    the scan chain's."""
    chain_ins = [FAN_IN] if fanout_driver(cells) else [f"in{k}" for k in range(chains)]
    return (chain_ins + register_ports(cells, register, groups)[0]
            + scan_ports(cells, scan, scan_groups)[0])


def output_ports(cells: list[CellInfo], chains: int = CHAINS, register: int = REGISTER,
                 groups: int = GROUPS, scan: int = SCAN, scan_groups: int = SCAN_GROUPS
                 ) -> list[str]:
    return ([f"out{k}" for k in range(chains)] + register_ports(cells, register, groups)[1]
            + scan_ports(cells, scan, scan_groups)[1])


def async_count(cells: list[CellInfo], register: int = REGISTER, scan: int = SCAN) -> int:
    """Asynchronous (clear/preset) pins of the design's flops: each is to carry a recovery and a
    removal check in the STA."""
    reg, sc = _flops(cells), _scan_flops(cells) if scan_ports(cells, scan)[0] else []
    return sum(len(flops[i % len(flops)].asyncs)
               for flops, count in ((reg, register), (sc, scan)) if flops
               for i in range(max(count, 0)))


def block_verilog(cells: list[CellInfo], clock_port: str, chains: int = CHAINS,
                  depth: int = DEPTH, top: str = TOP, register: int = REGISTER,
                  groups: int = GROUPS, scan: int = SCAN, scan_groups: int = SCAN_GROUPS) -> str:
    """Chains -> cell -> ... -> out<k>; the combinational cells take turns along the chains
    (drives mix) and each chain is at least as long as their list, so every cell appears in
    every chain.  With a clock buffer in the library, its strongest drive takes fan_in to the
    head of every chain; otherwise each chain starts at its own port in<k>.  With flops in the
    library, the register and the scan chain (see the module's doc) clocked from clock_port."""
    comb = _comb(cells)
    if not comb:
        raise ValueError("no combinational logic cell in the library")
    flops = _flops(cells)
    scanners = _scan_flops(cells) if scan > 0 else []
    for c in flops:
        if not c.chain:
            raise ValueError(f"{c.name}: its next state follows none of its data inputs "
                             f"({', '.join(c.inputs)}) whatever the others hold: it cannot "
                             "stand in the block's shift register")
    fan = fanout_driver(comb)
    ins = input_ports(cells, chains, register, groups, scan, scan_groups)
    outs = output_ports(cells, chains, register, groups, scan, scan_groups)
    ports = ins + outs
    if flops or scanners:
        ports.insert(0, clock_port)
    depth = max(depth, len(comb))
    lines = [f"module {top} ({', '.join(ports)});"]
    if flops or scanners:
        lines.append(f"  input {clock_port};")
    lines += [f"  input {p};" for p in ins]
    lines += [f"  output {p};" for p in outs]
    body, n = [], 0
    if fan:
        lines.append("  wire fanout;")
        body.append(f"  {fan.name} ufan (.{fan.inputs[0]}({FAN_IN}), .{fan.outputs[0]}(fanout));")
    for k in range(chains):
        prev = "fanout" if fan else f"in{k}"
        for d in range(depth):
            cell = comb[(k + d) % len(comb)]
            out = f"out{k}" if d == depth - 1 else f"n{k}_{d}"
            if d < depth - 1:
                lines.append(f"  wire {out};")
            conns = [f".{p}({prev})" for p in cell.inputs]
            conns.append(f".{cell.outputs[0]}({out})")
            body.append(f"  {cell.name} u{n} ({', '.join(conns)});")
            n += 1
            prev = out
    if flops and register > 0:
        groups = max(1, min(groups, register))
        prev = REG_IN
        for i in range(register):
            cell = flops[i % len(flops)]
            g = i * groups // register
            last_of_group = (i + 1) * groups // register != g or i == register - 1
            q = f"{REG_OUT}{g}" if last_of_group else f"q{i}"
            if not last_of_group:
                lines.append(f"  wire {q};")
            conns = [f".{p}({prev})" for p in cell.chain]
            conns += [f".{p}(reg_{p}{g})" for p in cell.control]
            conns += [f".{p}({clock_port})" for p in cell.clocks]
            conns.append(f".{cell.state_out}({q})")
            # Further outputs (a flop's QN, say) are left open.
            body.append(f"  {cell.name} r{i} ({', '.join(conns)});")
            prev = q
    if scanners:
        lines_s, body_s = scan_chain_verilog(scanners, comb, clock_port, scan, scan_groups)
        lines += lines_s
        body += body_s
    return "\n".join(lines + body + ["endmodule", ""])


def scan_chain_verilog(flops: list[CellInfo], comb: list[CellInfo], clock_port: str,
                       scan: int, scan_groups: int) -> tuple[list[str], list[str]]:
    """(wire lines, instance lines) of the scan chain: flops s<i> (the scan flops take turns),
    state outputs sq<i> (the last one scan_out), each scan input on the previous state output
    (the first on scan_in), each data input sd<i> from cell sl<i> (the combinational cells take
    turns, every input on the previous state output, the first flop's on the last one's)."""
    groups = max(1, min(scan_groups, scan))
    q = [SCAN_OUT if i == scan - 1 else f"sq{i}" for i in range(scan)]
    lines = [f"  wire {n};" for n in q[:-1]] + [f"  wire sd{i};" for i in range(scan)]
    body = []
    for i in range(scan):
        cell, logic = flops[i % len(flops)], comb[i % len(comb)]
        g = i * groups // scan
        conns = [f".{p}({q[i - 1]})" for p in logic.inputs]      # q[-1]: the ring closes
        conns.append(f".{logic.outputs[0]}(sd{i})")
        body.append(f"  {logic.name} sl{i} ({', '.join(conns)});")
        conns = [f".{cell.scan.scan_in}({SCAN_IN if i == 0 else q[i - 1]})",
                 f".{cell.scan.data_in}(sd{i})"]
        conns += [f".{p}({SCAN_PREFIX}{p}{g})" for p in cell.scan_control]
        conns += [f".{p}({clock_port})" for p in cell.clocks]
        conns.append(f".{cell.state_out}({q[i]})")
        body.append(f"  {cell.name} s{i} ({', '.join(conns)});")
    return lines, body


def sdc_text(s: dict, has_clock_port: bool, inputs: list[str], outputs: list[str]) -> str:
    """The block's SDC, every value from spec.yaml's sdc section."""
    c = s["sdc"]
    clk = c["clock_port"]
    src = f" [get_ports {clk}]" if has_clock_port else ""
    return "\n".join([
        f"create_clock -name {clk} -period {c['clock_period']}{src}",
        f"set_clock_transition {c['clock_transition']} [get_clocks {clk}]",
        f"set_input_delay {c['input_delay']} -clock {clk} [get_ports {{{' '.join(inputs)}}}]",
        f"set_output_delay {c['output_delay']} -clock {clk} [get_ports {{{' '.join(outputs)}}}]",
        f"set_load {c['load']} [get_ports {{{' '.join(outputs)}}}]",
        f"set_driving_cell -lib_cell {c['driving_cell']} -pin {c['driving_pin']} "
        f"[get_ports {{{' '.join(inputs)}}}]",
        "",
    ])


# ---- rows without holes -------------------------------------------------------------------
# A gap between cells breaks the nwell (the cells' pdiff relies on the neighbour's nwell for its
# 0.33 um enclosure), so every site of every row must be covered by a cell or a filler.
# OpenROAD's filler_placement puts the library's one-site spacer into every gap; these readers
# count what it left.

@dataclass
class RowInst:
    name: str
    master: str
    x: int                 # site index from the row start
    w: int                 # width in sites
    fixed: bool
    orient: str


@dataclass
class Row:
    name: str
    x0: int                # dbu
    y: int                 # dbu
    orient: str
    sites: int
    step: int              # dbu
    insts: list[RowInst] = field(default_factory=list)


def lef_widths(lef_text: str) -> dict[str, float]:
    """Macro -> width in um from a LEF's SIZE statements."""
    return {m.group(1): float(m.group(2)) for m in re.finditer(
        r"^MACRO\s+(\S+)\s*\n(?:(?!^END\s).*\n)*?\s*SIZE\s+([0-9.]+)\s+BY", lef_text, re.M)}


ROW_STATEMENT = re.compile(r"^ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)"
                           r"\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;")


def def_rows(def_text: str, widths_um: dict[str, float], source: str = "DEF") -> list[Row]:
    """Rows of a placed DEF with the instances standing in each (site units).  A DEF without
    its units, its COMPONENTS section or any ROW, or with a ROW statement of another form, is a
    ValueError naming ``source`` (and the line)."""
    units = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", def_text)
    if not units:
        raise ValueError(f"{source}: no UNITS DISTANCE MICRONS statement")
    dbu = int(units.group(1))
    rows = []
    for n, line in enumerate(def_text.splitlines(), 1):
        if not re.match(r"\s*ROW\b", line):
            continue
        m = ROW_STATEMENT.match(line.strip())
        if not m:
            raise ValueError(f"{source}:{n}: a ROW statement not read as "
                             f"'ROW name site x y orient DO n BY 1 STEP step 0 ;': {line!r}")
        rows.append(Row(m.group(1), int(m.group(2)), int(m.group(3)), m.group(4),
                        int(m.group(5)), int(m.group(6))))
    if not rows:
        raise ValueError(f"{source}: no ROW statement")
    by_y = {r.y: r for r in rows}
    comp = re.search(r"^COMPONENTS.*?^END COMPONENTS", def_text, re.M | re.S)
    if not comp:
        raise ValueError(f"{source}: no COMPONENTS section")
    for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)\s+.*?\+\s+(PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+"
                         r"(-?\d+)\s*\)\s+(\S+)", comp.group(0), re.M):
        name, master, status, x, y, orient = m.groups()
        row = by_y.get(int(y))
        if row is None or master not in widths_um:
            continue
        w = round(widths_um[master] * dbu / row.step)
        row.insts.append(RowInst(name, master, (int(x) - row.x0) // row.step, w,
                                 status == "FIXED", orient))
    for r in rows:
        r.insts.sort(key=lambda i: i.x)
    return rows


def uncovered_sites(rows: list[Row]) -> int:
    """Sites of the rows that no instance covers (an overlap does not hide a gap)."""
    n = 0
    for r in rows:
        used = set()
        for i in r.insts:
            used.update(range(max(i.x, 0), min(i.x + i.w, r.sites)))
        n += r.sites - len(used)
    return n


def row_coverage(def_file: Path, lef_file: Path) -> tuple[int | None, str]:
    """(uncovered row sites, '') of a placed DEF with the library LEF's macro widths, or (None,
    what could not be read)."""
    try:
        rows = def_rows(Path(def_file).read_text(), lef_widths(Path(lef_file).read_text()),
                        source=str(def_file))
    except (OSError, ValueError) as e:
        return None, str(e)
    return uncovered_sites(rows), ""


@dataclass
class Views:
    lef: Path
    libs: dict[str, Path]          # spec corner -> Liberty
    cdl: list[Path]


def views_in(folder: Path, s: dict | None = None) -> Views:
    """The views `kisym views -o folder` wrote (the CDLs, written as source, stay in the
    project's views/)."""
    s = s or spec.load()
    lib, folder = s["library"], Path(folder).resolve()
    return Views(lef=folder / "lef" / f"{lib}.lef",
                 libs={c: folder / "lib" / f"{lib}__{c}.lib" for c in s["corners"]},
                 cdl=sorted((ROOT / "views/cdl").glob("*.cdl")))


def default_views(s: dict | None = None) -> Views:
    return views_in(ROOT / "views", s)


@dataclass
class MergeResult:
    gds: Path
    ran: bool
    why: str
    log: Path
    empty_cells: list[str] = field(default_factory=list)
    seconds: float = 0.0


# Run by the klayout binary (pya): DEF through the LEF/DEF reader with the generated layer map,
# LEF macro contents dropped and replaced by the cells' GDS, top tree copied to a clean layout.
MERGE_SCRIPT = r'''
import pya, sys
tech = pya.Technology()
tech.load(lyt)
opts = tech.load_layout_options
ly = pya.Layout()
ly.read(in_def, opts)
top = ly.cell(design)
for c in ly.each_cell():
    if c.cell_index() != top.cell_index() and not c.name.startswith("VIA_"):
        c.clear()
for f in in_gds.split():
    ly.read(f)
out = pya.Layout()
out.dbu = ly.dbu
t = out.create_cell(design)
t.copy_tree(ly.cell(design))
empty = [c.name for c in out.each_cell() if c.is_empty()]
orphans = [c.name for c in out.each_cell() if c.name != design and c.parent_cells() == 0]
out.write(out_gds)
with open(out_gds + ".merge.txt", "w") as f:
    f.write("empty %s\n" % " ".join(empty))
    f.write("orphans %s\n" % " ".join(orphans))
'''


def merge_gds(def_file: Path, gds_files: list[Path], platform: plat.Platform, top: str,
              out_gds: Path) -> MergeResult:
    run = out_gds.parent
    script = run / "merge_gds.py"
    script.write_text(MERGE_SCRIPT)
    log = run / "merge.log"
    cmd = ["klayout", "-b", "-r", str(script), "-rd", f"lyt={platform.lyt}",
           "-rd", f"in_def={def_file}", "-rd", f"design={top}",
           "-rd", f"in_gds={' '.join(str(g) for g in gds_files)}", "-rd", f"out_gds={out_gds}"]
    out_gds.unlink(missing_ok=True)
    code, secs = openroad.run_tool(cmd, run, log)
    summary = Path(str(out_gds) + ".merge.txt")
    empty: list[str] = []
    if summary.is_file():
        for line in summary.read_text().splitlines():
            if line.startswith("empty"):
                empty = line.split()[1:]
    ok = code == 0 and out_gds.is_file() and summary.is_file() and not empty
    why = "" if ok else (f"cells without GDS: {' '.join(empty)}" if empty
                         else f"klayout exit {code}: see {log}")
    return MergeResult(gds=out_gds, ran=ok, why=why, log=log, empty_cells=empty, seconds=secs)


@dataclass
class BlockResult:
    ran: bool
    why: str
    run_dir: Path
    cells: list[str]                                   # logic cells placed by the design
    instances: dict[str, int]                          # master -> count in the routed DEF
    flow: openroad.FlowResult | None = None
    drt_check: openroad.DrtCheck | None = None
    merge: MergeResult | None = None
    drc: dict = field(default_factory=dict)            # 'magic'/'kit'/'supp' -> DrcResult
    extract: object | None = None
    lvs: object | None = None
    sta: openroad.StaResult | None = None
    sdc: Path | None = None
    views: Views | None = None
    uncovered_sites: int | None = None                 # row sites no cell or filler covers
    rows_why: str = ""                                 # why the rows could not be read
    seconds: dict[str, float] = field(default_factory=dict)   # step -> wall seconds
    library: list[str] = field(default_factory=list)   # every macro of the library LEF
    clocked: bool = False                              # the design has a clock (flops)
    async_pins: int = 0                                # flops' clear/preset pins in the design

    DECKS = ("magic", "kit", "supp")

    def _unpowered(self) -> dict[str, int | None]:
        u = self.flow.unpowered if self.flow else {}
        return {k: u.get(k) for k in ("routing", "written")}

    def untimed(self) -> dict[str, list[str]]:
        """corner -> the design's logic cells that corner's Liberty lacks."""
        out = {}
        for corner, lib in (self.views.libs.items() if self.views else ()):
            have = set(liberty_cells(Path(lib).read_text())) if Path(lib).is_file() else set()
            miss = [c for c in self.cells if c not in have]
            if miss:
                out[corner] = miss
        return out

    def gates(self) -> list[tuple[str, str, bool]]:
        """(figure, measured text, met) for every gate, limits from spec.yaml; a figure that
        was never measured is not met."""
        lim = spec.load()["limits"]
        out: list[tuple[str, str, bool]] = []
        missing = [m for m in self.library if m not in self.instances]
        cells = ", ".join(f"{m} {n}" for m, n in sorted(self.instances.items()))
        out.append(("cells by master", f"{cells or '-'}"
                    + (f"; not placed: {' '.join(missing)}" if missing else ""),
                    bool(self.instances) and not missing))
        # a placed logic cell without a Liberty cell at some corner is a black box to the STA:
        # its paths would go untimed
        untimed = self.untimed()
        out.append(("Liberty cells", "every placed logic cell at every corner" + (
            "; missing: " + "; ".join(f"{c} {' '.join(m)}" for c, m in untimed.items())
            if untimed else ""), bool(self.cells) and self.views is not None and not untimed))
        u = self.uncovered_sites
        out.append(("uncovered row sites", f"{u}{f' ({self.rows_why})' if self.rows_why else ''}"
                    " (limit 0)", u == 0))
        up = self._unpowered()
        out.append(("supply pins on no net", f"{up['routing']} before routing, {up['written']} "
                    "at the netlists (limit 0)", all(v == 0 for v in up.values())))
        f = self.flow.drt_violations if self.flow else None
        c = self.drt_check.violations if self.drt_check else None
        lim_drt = lim["drt_violations"]
        out.append(("DRT violations", f"router {f}, checker {c} (limit {lim_drt})",
                    all(v is not None and v <= lim_drt for v in (f, c))))
        for deck in self.DECKS:
            d = self.drc.get(deck)
            n = d.count if d is not None and d.ran else None
            why = f" ({d.why})" if d is not None and not d.ran and d.why else ""
            out.append((f"DRC {deck}", f"{n}{why} (limit {lim['drc_errors']})",
                        n is not None and n <= lim["drc_errors"]))
        r = self.lvs
        mm = r.mismatches if r is not None else None
        verdict = "-" if r is None else ("match" if r.ran and r.match else "no match")
        out.append(("LVS", f"{verdict}, {mm} mismatches (limit {lim['lvs_mismatches']})",
                    r is not None and r.ran and r.match and mm is not None
                    and mm <= lim["lvs_mismatches"]))
        s = spec.load()
        setup, hold = s["block"]["setup_corners"], s["block"]["hold_corners"]
        for corner in s["corners"]:
            tm = self.sta.corners.get(corner) if self.sta is not None and self.sta.ran else None
            if tm is None:
                why = ("not run" if self.sta is None else
                       f"STA did not run: {self.sta.why}" if not self.sta.ran else "not in results")
                out.append((f"timing {corner}", f"no timing ({why})", False))
                continue
            # setup where spec block.setup_corners says, hold where block.hold_corners says; at
            # every corner the worst slack must agree with the count of violating endpoints
            other, unread = [], False
            for kind, corners in (("setup", setup), ("hold", hold)):
                v, n, bad = (getattr(tm, f"{kind}_{f}") for f in ("slack", "checked", "violations"))
                odd = endpoint_disagreement(v, n, bad)
                text = (f"slack {_ns(v)}, {bad} of {n} endpoints violate"
                        + (f" ({odd})" if odd else ""))
                if corner in corners:
                    out.append((f"{kind} {corner}", f"{text} (limit {lim['timing_violations']})",
                                not odd and v >= 0 and bad <= lim["timing_violations"]))
                else:
                    other.append(f"{kind} {text}")
                    unread = unread or bool(odd)
            met = (tm.unannotated == 0 and tm.max_slew_violations == 0
                   and tm.max_cap_violations == 0 and not unread)
            out.append((f"limits {corner}",
                        f"slew/cap violators {tm.max_slew_violations}/{tm.max_cap_violations};"
                        f" drivers without SPEF {tm.unannotated}"
                        + (f" (not signed off here: {'; '.join(other)})" if other else ""), met))
            if self.clocked:
                # recorded for the closing note; limits.leaf_skew is the macro's (R7.1), not the
                # block's, so the gate is only that the clock tree was timed
                spread = tm.latency_spread
                out.append((f"clock {corner}",
                            f"skew setup {_ns(tm.skew_setup)}, hold {_ns(tm.skew_hold)} (derated);"
                            f" arrival spread {_ns(spread)} (no derate)",
                            None not in (tm.skew_setup, tm.skew_hold, spread)))
            if self.async_pins:
                # every clear/preset pin carries the check, and no pin's slack is negative
                for kind in ("recovery", "removal"):
                    if corner not in s["block"][f"{kind}_corners"]:
                        continue
                    v, n, bad = (getattr(tm, f"{kind}_{f}")
                                 for f in ("slack", "checked", "violations"))
                    out.append((f"{kind} {corner}",
                                f"slack {_ns(v)}, {n} of {self.async_pins} clear/preset pins "
                                f"checked, violators {bad} (limit {lim['timing_violations']})",
                                v is not None and n == self.async_pins and bad is not None
                                and bad <= lim["timing_violations"]))
        return out

    @property
    def ok(self) -> bool:
        """Every gate met (and the whole flow ran)."""
        return self.ran and all(met for _, _, met in self.gates())

    def summary(self) -> str:
        """One line per figure, then the time per step."""
        head = f"block {TOP}: {'ok' if self.ok else 'FAILED'}"
        if self.why:
            head += f" ({self.why})"
        lines = [head]
        lines += [f"  {'ok  ' if met else 'FAIL'} {name}: {text}"
                  for name, text, met in self.gates()]
        steps = ", ".join(f"{k} {v:.2f}" for k, v in self.seconds.items())
        lines.append(f"  time (s): {steps}")
        lines.append(f"  run folder: {self.run_dir}")
        return "\n".join(lines)


def _ns(v: float | None) -> str:
    return "None" if v is None else f"{v:.4f} ns"


def endpoint_disagreement(worst: float | None, checked: int | None, violators: int | None) -> str:
    """Why a corner's setup or hold figures cannot be taken as read ('' when they can): a count
    missing, no endpoint checked, more violators than endpoints, no worst slack, or a worst
    slack that the violator count contradicts (negative with no violator, a violator with a
    worst slack that is not negative).  The worst slack and the count come from two queries of
    the STA script, so that one wrong query shows."""
    if checked is None or violators is None:
        return f"endpoint count missing ({checked} checked, {violators} violators)"
    if checked == 0:
        return "no endpoint checked"
    if violators > checked:
        return f"{violators} violators of {checked} endpoints"
    if worst is None:
        return f"no worst slack over {checked} endpoints"
    if (worst < 0) != (violators > 0):
        return f"worst slack {worst:.4f} ns disagrees with {violators} violators"
    return ""


def def_instances(def_file: Path) -> dict[str, int]:
    """Master -> instance count in the DEF's COMPONENTS section."""
    text = Path(def_file).read_text()
    m = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    out: dict[str, int] = {}
    for c in re.finditer(r"^\s*-\s+\S+\s+(\S+)", m.group(1) if m else "", re.M):
        out[c.group(1)] = out.get(c.group(1), 0) + 1
    return out


def liberty_cells(lib_text: str) -> list[str]:
    """The cell groups of a Liberty file, by name."""
    return re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', lib_text, re.M)


def lef_classes(lef_text: str) -> dict[str, str]:
    """Macro -> its CLASS ('CORE', 'CORE WELLTAP', 'CORE SPACER', ...)."""
    return {m.group(1): " ".join(m.group(2).split()) for m in re.finditer(
        r"^MACRO\s+(\S+)\s*\n\s*CLASS\s+([^;]+);", lef_text, re.M)}


# OpenROAD's CTS (26Q2) asks its resizer for the longest wire a data buffer drives well before it
# builds a tree, and the resizer never takes a Liberty is_clock_cell buffer (nor, by default, a
# cell whose name says clock buffer) as a data buffer.  kisym's only buffers are its clock cells,
# so the place-and-route run reads its Liberty with is_clock_cell dropped and a clock-buffer name
# pattern that no cell matches; the tree is still built from the clock cells alone (cfg cts_buffers,
# from the cells' Logic), and sign-off STA reads the Liberty files unchanged.
CLOCK_CELL_ATTR = re.compile(r"^[ \t]*is_clock_cell[ \t]*:[ \t]*true[ \t]*;[ \t]*\n", re.M)
NO_CELL = "<no cell>"


def pnr_liberty(src: Path, dst: Path) -> Path:
    """The Liberty the place-and-route run reads: ``src`` without its is_clock_cell lines."""
    dst.write_text(CLOCK_CELL_ATTR.sub("", Path(src).read_text()))
    return dst


def flow_config(s: dict, p: plat.Platform, views: Views, run: Path, verilog: Path, sdc: Path,
                tap: str, fillers: list[str], corners: list[str],
                cts: list[CellInfo] = ()) -> dict:
    """The flow's config.tcl values.  cts: the clock buffers the clock tree is built from
    (weakest first; the strongest is the root buffer); none, no clock tree."""
    b = s["block"]
    first = corners[0]
    # the platform's own files: the block routes with what `kisym platform` gives a user
    rc_tcl = p.rc_tcl_files[first]
    tracks_tcl = p.tracks_tcl
    return {
        "out": run, "top": TOP, "threads": THREADS, "seed": b["seed"],
        "tech_lef": p.tech_lef, "cell_lef": views.lef,
        "lib": pnr_liberty(views.libs[first], Path(run) / f"pnr_{Path(views.libs[first]).name}"),
        "verilog": verilog, "sdc": sdc, "rc_tcl": rc_tcl, "tracks_tcl": tracks_tcl,
        "site": p.site, "utilization": b["utilization"], "core_space": b["core_space"],
        "tap": tap, "tap_distance": b["tap_distance"], "remove_cells": [tap, *fillers],
        "pin_hor": PIN_LAYERS["hor"], "pin_ver": PIN_LAYERS["ver"],
        "rail_width": s["frame"]["rail_width"], "strap_layer": STRAP["layer"],
        "strap_width": STRAP["width"], "strap_pitch": STRAP["pitch"],
        "strap_offset": STRAP["offset"], "routing_layers": b["routing_layers"],
        "rc_pairs": [x for c in corners for x in (c, p.rc_files[c])],
        "fillers": fillers,
        "cts": int(bool(cts)), "cts_buffers": [c.name for c in cts],
        "cts_root": cts[-1].name if cts else "", "no_cell": NO_CELL,
    }


def sta_config(s: dict, views: Views, run: Path, flow: openroad.FlowResult, sdc: Path,
               corners: list[str]) -> dict:
    cfg = {"out": run, "top": TOP, "corners": corners, "verilog": flow.sta_netlist,
           "sdc": sdc, "derate_late": s["derate"]["late"], "derate_early": s["derate"]["early"],
           "supplies": ["VPWR", "VGND"]}
    for c in corners:
        cfg[f"lib,{c}"] = views.libs[c]
        cfg[f"spef,{c}"] = flow.spef[c]
    return cfg


class _Steps(dict):
    """step -> wall seconds; each new entry is reported through log(step, seconds)."""

    def __init__(self, log=None):
        super().__init__()
        self.log = log

    def __setitem__(self, k, v):
        super().__setitem__(k, v)
        if self.log and not k.startswith("openroad."):
            self.log(k, v)


def run(out_dir: Path, gds_dir: Path, views: Views | None = None,
        signoff: bool = True, log=None) -> BlockResult:
    """Build, route, merge, sign off and time the block in out_dir.  gds_dir holds
    <CELL>.gds for every cell (``kisym gds -o DIR``).  log(step, seconds), when given, hears
    of each step as it ends."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    s = spec.load()
    corners = list(s["corners"])
    secs: dict[str, float] = _Steps(log)
    views = views or default_views(s)
    missing = [str(f) for f in [views.lef, *views.libs.values()] if not Path(f).is_file()]
    if missing:
        return BlockResult(False, f"missing views: {' '.join(missing)}", out_dir, [], {})
    t0 = time.monotonic()
    try:
        p = plat.build(out_dir / "platform", [views.lef])
    except kit.NoKit as e:
        return BlockResult(False, str(e), out_dir, [], {})
    secs["platform"] = time.monotonic() - t0

    classes = lef_classes(views.lef.read_text())
    taps = [m for m, c in classes.items() if c == "CORE WELLTAP"]
    if not taps:
        return BlockResult(False, "no CORE WELLTAP cell in the library LEF", out_dir, [], {})
    tap = taps[0]
    fillers = [m for m, c in classes.items() if c == "CORE SPACER"]
    if not fillers:
        return BlockResult(False, "no CORE SPACER cell in the library LEF", out_dir, [], {})
    cells = logic_cells()
    logic = [c for c in cells.values() if c.logic and classes.get(c.name) == "CORE"]
    clk = s["sdc"]["clock_port"]
    verilog = out_dir / f"{TOP}_in.v"
    b = s["block"]
    shape = {"chains": int(b["fanout"]), "register": int(b["register"]),
             "groups": int(b["enable_groups"]), "scan": int(b["scan_chain"]),
             "scan_groups": int(b["scan_groups"])}
    verilog.write_text(block_verilog(logic, clk, **shape))
    has_clock = any(c.clocks for c in logic)
    sdc = out_dir / f"{TOP}.sdc"
    sdc.write_text(sdc_text(s, has_clock, input_ports(logic, **shape),
                            output_ports(logic, **shape)))
    res = BlockResult(False, "", out_dir, [c.name for c in logic], {}, sdc=sdc, views=views,
                      seconds=secs, library=sorted(classes), clocked=has_clock,
                      async_pins=async_count(logic, shape["register"], shape["scan"]))

    cfg = openroad.write_config(out_dir / "config.tcl",
                                flow_config(s, p, views, out_dir, verilog, sdc, tap, fillers,
                                            corners, clock_buffers(logic) if has_clock else []))
    res.flow = openroad.flow(cfg, out_dir, TOP, corners, threads=THREADS)
    secs.update({f"openroad.{k}": v for k, v in res.flow.steps.items()})
    secs["openroad"] = res.flow.seconds
    if not res.flow.ran:
        res.why = res.flow.why
        return res
    res.instances = def_instances(res.flow.def_file)
    res.drt_check = openroad.drt_check(res.flow.odb, out_dir / "drt_check")
    secs["drt_check"] = res.drt_check.seconds
    res.uncovered_sites, res.rows_why = row_coverage(res.flow.def_file, views.lef)

    t0 = time.monotonic()
    res.sta = restat(res, sdc, out_dir / "sta")
    secs["sta"] = time.monotonic() - t0

    gds_dir = Path(gds_dir).resolve()
    masters = sorted(res.instances)
    gds_files = [gds_dir / f"{m}.gds" for m in masters]
    absent = [str(g) for g in gds_files if not g.is_file()]
    if absent:
        res.why = f"cell GDS missing: {' '.join(absent)}"
        return res
    res.merge = merge_gds(res.flow.def_file, gds_files, p, TOP, out_dir / f"{TOP}.gds")
    secs["merge"] = res.merge.seconds
    if not res.merge.ran:
        res.why = res.merge.why
        return res
    if signoff:
        _signoff(res, views)
    res.ran = res.flow.ran and res.drt_check.ran and res.sta.ran and res.merge.ran and (
        not signoff or (res.lvs is not None and res.lvs.ran
                        and all(d.ran for d in res.drc.values())))
    if not res.ran:
        res.why = "; ".join(x.why for x in [res.drt_check, res.sta, res.extract, res.lvs,
                                            *res.drc.values()]
                            if x is not None and not x.ran) or "did not run"
    return res


def restat(res: BlockResult, sdc: Path, run_dir: Path) -> openroad.StaResult:
    """OpenSTA at every spec corner on the routed block, with the given SDC (the block's own,
    or a twin's)."""
    s = spec.load()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    cfg = openroad.write_config(run_dir / "sta_config.tcl",
                                sta_config(s, res.views, run_dir, res.flow, Path(sdc).resolve(),
                                           list(s["corners"])))
    return openroad.sta(cfg, run_dir)


def _deck(module: str, fn: str):
    """A sign-off function by name; None when that module or function is not there yet."""
    import importlib
    try:
        return getattr(importlib.import_module(f"kisym.signoff.{module}"), fn)
    except (ImportError, AttributeError):
        return None


def _signoff(res: BlockResult, views: Views) -> None:
    from kisym.signoff import DrcResult
    gds = res.merge.gds
    secs = res.seconds
    for key, module, fn in (("magic", "magic", "drc"), ("kit", "klayout", "kit_drc"),
                            ("supp", "klayout", "supp_drc")):
        d = res.run_dir / f"drc_{key}"
        d.mkdir(exist_ok=True)
        f = _deck(module, fn)
        t0 = time.monotonic()
        if f is None:
            res.drc[key] = DrcResult(key, None, {}, d, False,
                                     why=f"kisym.signoff.{module}.{fn} is not available")
        else:
            res.drc[key] = f(gds, TOP, d)
        secs[f"drc_{key}"] = time.monotonic() - t0
    from kisym.signoff import magic, netgen
    d = res.run_dir / "lvs"
    d.mkdir(exist_ok=True)
    t0 = time.monotonic()
    res.extract = magic.extract(gds, TOP, d, mode="lvs")
    secs["extract"] = time.monotonic() - t0
    t0 = time.monotonic()
    res.lvs = netgen.lvs(res.extract.netlist, TOP, [*views.cdl, res.flow.netlist], TOP, d)
    secs["lvs"] = time.monotonic() - t0

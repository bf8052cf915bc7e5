"""Writes the hand Liberty of a flop (tests/cases/liberty/<CELL>__<corner>.lib) from this bench's
own measurements, in the shape the characterizer writes (BRIEF: the agreed Liberty shape), so
that the sequential checks can be built and proven before the characterized file exists: the
intact file must pass them and each damaged copy fail.

It measures the built cell's Magic extraction with R and C (the source CDL where the width map
does not build the cell yet).  Not run by the tests (about 15 minutes for two corners on two
cores).  Usage, from the worktree:
    PYTHONPATH=. python3 -m tests.bench.seqcase [CELL] [corner ...]
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

from kisym import ROOT, spec

from . import indep, libcheck, seqcheck
from .libcheck import eval_function
from . import seqruns as SR
from . import seqsearch as SS
from .seqbench import Bench, Cell, store_node

CASES = ROOT / "tests" / "cases" / "liberty"
CDL = ROOT / "views" / "cdl"
STEPS = 10          # bisection steps over 1.6 ns: 1.6 ps
# a hand file's area before there is a layout: the flop's goal (issues 8 and 9)
SITES = {"EDFF010": 30, "SDFFR010": 38}


def cell_for(name: str, netlist: Path) -> Cell:
    fl = SR.FLOPS[name]
    store, inv = store_node(netlist, name, fl.output)
    return Cell(netlist, name, fl.inputs, fl.output, store, inv)


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def _row(xs) -> str:
    return '"' + ", ".join(_fmt(x) for x in xs) + '"'


def _table(ind, kind, tmpl, i1, i2, rows) -> list[str]:
    out = [f"{ind}{kind} (\"{tmpl}\") {{", f"{ind}    index_1 ({_row(i1)});"]
    if i2 is not None:
        out.append(f"{ind}    index_2 ({_row(i2)});")
    sep = ", \\\n" + ind + "            "
    out.append(f"{ind}    values ({sep.join(_row(r) for r in rows)});")
    return out + [f"{ind}}}"]


def measure(bench: Bench, corners: list[str], name: str) -> dict:
    fl = SR.FLOPS[name]
    slews, loads = libcheck.slews(), libcheck.loads(name)
    cs = [float(x) for x in spec.load()["char"]["constraint_slews"]]
    out = {c: {} for c in corners}
    # CK->Q over clock slew x load, both Q edges
    arc = {(c, s, ld, q): SR.switching(fl, q, s, ld, settle=seqcheck.energy_settle(ld)).run(fl)
           for c in corners for s in slews for ld in loads for q in (0, 1)}
    # the clock's edges with Q still, and each data pin's own edges, in the states the checks
    # measure them in (seqcheck.pin_runs)
    clk = {(c, i): r for c in corners
           for i, (_, _, r) in enumerate(seqcheck.pin_runs(fl, fl.clock, slews))}
    pins = {(c, p, i): r for c in corners for p in fl.data + fl.asyncs
            for i, (_, _, r) in enumerate(seqcheck.pin_runs(fl, p, slews))}
    # the clear arc over the asynchronous pin's slew x load, from every clear state
    clr = {(c, p, s, ld, i): SR.clear_run(fl, p, st, s, ld) for c in corners for p in fl.asyncs
           for s in slews for ld in loads for i, st in enumerate(SR.clear_states(fl))}
    states = SR.leak_states(fl)
    bench.ensure({c: [r for k, r in list(arc.items()) + list(clk.items()) + list(pins.items())
                      + list(clr.items()) if k[0] == c] for c in corners},
                 {c: states for c in corners})
    fig = slews.index(SR.figure()[0])
    for c in corners:
        v = indep.corner(c).vdd
        o = out[c]
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                     "rise_power", "fall_power"):
            o[kind] = [[None] * len(loads) for _ in slews]
        for i, s in enumerate(slews):
            for j, ld in enumerate(loads):
                for q in (0, 1):
                    r = bench.get(c, arc[(c, s, ld, q)])
                    e = r.edge
                    o[f"cell_{e}"][i][j] = r.delay
                    o[f"{e}_transition"][i][j] = getattr(r, e)
                    o[f"{e}_power"][i][j] = seqcheck.arc_energy(r, ld, v)
        runs = [bench.get(c, clk[(c, i)]) for i in range(len(SR.still_states(fl)))]
        caps = seqcheck.input_caps(fl, fl.clock, runs, v, slews)
        # one power group per state that keeps Q with the asynchronous pins idle, its `when`
        # over the data inputs, those pins and Q; one per asynchronous pin held at its clearing
        # level, over that pin and Q (the data do not reach Q there), the largest of its states
        groups: dict[str, list] = {}
        for (env, s), r in zip(SR.still_states(fl), runs):
            q = eval_function(fl.function, {fl.state: s, fl.state + "N": 1 - s})
            held = [p for p in fl.asyncs if env[p] != dict(fl.idle)[p]]
            names = held or list(fl.data + fl.asyncs)
            when = "&".join(("" if env[x] else "!") + x for x in names)
            groups.setdefault(f"{when}&{'' if q else '!'}{fl.output}", []).append(r)
        o[fl.clock] = {"rise": caps["rise"], "fall": caps["fall"], "groups": [
            (when, [max(r.energy[2 * k] for r in rs) for k in range(len(slews))],
             [max(r.energy[2 * k + 1] for r in rs) for k in range(len(slews))])
            for when, rs in groups.items()]}
        for p in fl.asyncs:
            # the worst over the clear states: the largest
            for kind in ("cell_fall", "fall_transition", "fall_power"):
                o[(p, kind)] = [[None] * len(loads) for _ in slews]
            for i, s in enumerate(slews):
                for j, ld in enumerate(loads):
                    rs = [bench.get(c, clr[(c, p, s, ld, k)])
                          for k in range(len(SR.clear_states(fl)))]
                    if any(r.edge != "fall" for r in rs):
                        raise RuntimeError(f"{c}: {p} at ({s}, {ld}) did not clear Q")
                    o[(p, "cell_fall")][i][j] = max(r.delay for r in rs)
                    o[(p, "fall_transition")][i][j] = max(r.fall for r in rs)
                    o[(p, "fall_power")][i][j] = max(seqcheck.arc_energy(r, ld, v) for r in rs)
        for p in fl.data + fl.asyncs:
            runs = [bench.get(c, pins[(c, p, i)]) for i in range(len(SR.deciding_states(fl, p)))]
            caps = seqcheck.input_caps(fl, p, runs, v, slews)
            # no `when`: the largest case, entry by entry
            o[p] = {"rise": caps["rise"], "fall": caps["fall"], "groups": [
                (None, [max(r.energy[2 * k] for r in runs) for k in range(len(slews))],
                 [max(r.energy[2 * k + 1] for r in runs) for k in range(len(slews))])]}
        o["leak"] = {}
        for st in states:
            w, _, q = bench.leak(c, st)
            if abs(q - st.stored * v) > 0.1 * v:
                raise RuntimeError(f"{c}: leakage state {st} not held (Q {q:.4g} V)")
            o["leak"][st] = w
        # max_capacitance: the largest load with every transition within max_transition
        o["max_transition_at_cap"] = max(max(o["rise_transition"][-1][-1],
                                             o["fall_transition"][-1][-1]), 0.0)
    # constraints and pulse widths, by bisection
    searches, keys = [], []
    for c in corners:
        for p in fl.checks + fl.recrem:
            for typ, (chk, tables) in seqcheck.timing_types(fl, p).items():
                for e in (k.split("_")[0] for k in tables):
                    for a, sd in enumerate(cs):
                        for b, sc in enumerate(cs):
                            searches.append(SS.constraint_search(fl, c, p, chk, e, sd, sc,
                                                                 -0.6, 1.0))
                            keys.append((c, p, typ, e, a, b))
        for p, k in fl.pulses:
            searches.append(SS.pulse_search(fl, c, p, k, 0.02, 0.6))
            keys.append((c, "mpw", p, k))
    found = SS.bisect(bench, fl, searches, STEPS)
    for key, x in zip(keys, found):
        c = key[0]
        if key[1] == "mpw":
            out[c][("mpw", key[2], key[3])] = x
        else:
            _, p, typ, e, a, b = key
            t = out[c].setdefault((p, typ, e), [[None] * len(cs) for _ in cs])
            t[a][b] = x
    return out


# The netlist a hand file was measured on, as its header names it (session.flop_source checks
# it against the netlist it simulates): the built cell's extraction, or the source CDL before
# there is a layout.
SOURCES = {"extraction": "Magic extraction with R and C", "cdl": "source CDL"}


def source_of(text: str) -> str:
    """'extraction' or 'cdl': what the hand file's header says it was measured on."""
    for k, v in SOURCES.items():
        if f"on the {v} of" in text:
            return k
    raise ValueError("the hand Liberty names no netlist it was measured on")


def write(name: str, corner: str, m: dict, source: str = "extraction",
          area: float | None = None) -> str:
    """The hand Liberty text of `name` at `corner` from measure()'s figures."""
    fl = SR.FLOPS[name]
    c = indep.corner(corner)
    ch = spec.load()["char"]
    slews, loads = libcheck.slews(), libcheck.loads(name)
    cs = [float(x) for x in ch["constraint_slews"]]
    n1, n2, nc = len(slews), len(loads), len(cs)
    site = spec.load()["frame"]["site"]
    lim = spec.load()["limits"]
    L = [f'library ("{spec.library()}__{corner}") {{',
         f'    comment : "kisym {corner}: written from the independent bench (tests/bench/'
         f'seqcase.py) on the {SOURCES[source]} of {name}, to build the sequential checks before the '
         f'characterized file exists; constraint criterion: a data edge (a clock pulse) passes '
         f'when Q ends at the value the flop should capture and its CK->Q is at most '
         f'{float(ch["constraint_pushout"]):.0%} over its settled value, or, where that value '
         f'leaves Q still, Q moves at most {float(ch["constraint_glitch"]):.0%} of vdd";',
         '    technology ("cmos");', '    delay_model : "table_lookup";',
         '    time_unit : "1ns";', '    voltage_unit : "1V";', '    current_unit : "1mA";',
         '    pulling_resistance_unit : "1kohm";', '    leakage_power_unit : "1nW";',
         '    capacitive_load_unit (1, "pf");', '    revision : 1;', '    nom_process : 1;',
         f'    nom_temperature : {c.temp:g};', f'    nom_voltage : {c.vdd:g};',
         f'    operating_conditions ("{corner}") {{', '        process : 1;',
         f'        temperature : {c.temp:g};', f'        voltage : {c.vdd:g};',
         '        tree_type : "balanced_tree";', '    }',
         f'    default_operating_conditions : "{corner}";',
         f'    voltage_map (VPWR, {c.vdd:g});', '    voltage_map (VGND, 0);',
         f'    voltage_map (VPB, {c.vdd:g});', '    voltage_map (VNB, 0);']
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall"):
        L.append(f"    {k} : {100 * ch['delay_threshold']:g};")
    for k in ("lower", "upper"):
        for e in ("rise", "fall"):
            L.append(f"    slew_{k}_threshold_pct_{e} : {100 * ch['slew_' + k]:g};")
    L += ['    slew_derate_from_library : 1;',
          f'    default_max_transition : {lim["max_transition"]:g};',
          '    default_cell_leakage_power : 0;', '    default_fanout_load : 1;',
          '    default_input_pin_cap : 0;', '    default_inout_pin_cap : 0;',
          '    default_output_pin_cap : 0;', '    default_leakage_power_density : 0;']
    dt, pt, ct, it = f"del_{n1}x{n2}", f"pwr_{n1}x{n2}", f"cons_{nc}x{nc}", f"pwr_in_{n1}"
    L += [f'    lu_table_template ("{dt}") {{', '        variable_1 : "input_net_transition";',
          '        variable_2 : "total_output_net_capacitance";',
          f'        index_1 ({_row(slews)});', f'        index_2 ({_row(loads)});', '    }',
          f'    power_lut_template ("{pt}") {{', '        variable_1 : "input_transition_time";',
          '        variable_2 : "total_output_net_capacitance";',
          f'        index_1 ({_row(slews)});', f'        index_2 ({_row(loads)});', '    }',
          f'    lu_table_template ("{ct}") {{',
          '        variable_1 : "constrained_pin_transition";',
          '        variable_2 : "related_pin_transition";',
          f'        index_1 ({_row(cs)});', f'        index_2 ({_row(cs)});', '    }',
          f'    power_lut_template ("{it}") {{', '        variable_1 : "input_transition_time";',
          f'        index_1 ({_row(slews)});', '    }']
    leak = m["leak"]
    sites = SITES[name] * site["width"] * site["height"]
    L += [f'    cell ("{name}") {{',
          f'        area : {_fmt(area if area is not None else sites)};',
          f'        cell_footprint : "{fl.footprint}";',
          f'        cell_leakage_power : {_fmt(sum(leak.values()) / len(leak) / 1e-9)};']
    for st, w in leak.items():
        cond = "&".join(("" if lv else "!") + p for p, lv in st.inputs)
        cond += "&" + ("" if st.stored else "!") + fl.state
        L += ['        leakage_power () {', f'            when : "{cond}";',
              f'            value : {_fmt(w / 1e-9)};', '        }']
    for pg, typ in libcheck.PG_TYPES.items():
        L += [f'        pg_pin ("{pg}") {{', f'            pg_type : "{typ}";',
              f'            voltage_name : "{pg}";']
        if pg in ("VPB", "VNB"):
            L.append('            physical_connection : "device_layer";')
        L.append('        }')
    L += [f'        ff ("{fl.state}", "{fl.state}N") {{',
          f'            clocked_on : "{fl.clock}";', f'            next_state : "{fl.next_state}";']
    if fl.clear:
        L.append(f'            clear : "{fl.clear}";')
    L += ['        }']
    ind = " " * 16
    for p in fl.inputs:
        d = m[p]
        L += [f'        pin ("{p}") {{', '            direction : "input";']
        if p == fl.clock:
            L.append('            clock : true;')
        L += ['            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
              f'            capacitance : {_fmt(max(d["rise"], d["fall"]))};',
              f'            rise_capacitance : {_fmt(d["rise"])};',
              f'            fall_capacitance : {_fmt(d["fall"])};']
        for q, k in fl.pulses:
            if q == p:
                L.append(f'            min_pulse_width_{k} : {_fmt(m[("mpw", p, k)])};')
        for when, rise, fall in d["groups"]:
            L.append('            internal_power () {')
            if when is not None:
                L.append(f'                when : "{when}";')
            L += _table(ind, "rise_power", it, slews, None, [rise])
            L += _table(ind, "fall_power", it, slews, None, [fall])
            L.append('            }')
        for typ, (_, tables) in seqcheck.timing_types(fl, p).items():
            L += ['            timing () {', f'                related_pin : "{fl.clock}";',
                  f'                timing_type : "{typ}";']
            for k in tables:
                L += _table(ind, k, ct, cs, cs, m[(p, typ, k.split("_")[0])])
            L.append('            }')
        L.append('        }')
    cap = float(lim["max_capacitance"]) * libcheck.drive(name)
    if m["max_transition_at_cap"] > lim["max_transition"]:
        raise ValueError(f"{name} {corner}: transition over max_transition at {cap} pF")
    L += [f'        pin ("{fl.output}") {{', '            direction : "output";',
          '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
          f'            max_capacitance : {_fmt(cap)};',
          f'            max_transition : {lim["max_transition"]:g};',
          f'            function : "{fl.function}";',
          '            power_down_function : "(!VPWR + VGND)";',
          '            internal_power () {', f'                related_pin : "{fl.clock}";']
    L += _table(ind, "rise_power", pt, slews, loads, m["rise_power"])
    L += _table(ind, "fall_power", pt, slews, loads, m["fall_power"])
    L += ['            }']
    for p in fl.asyncs:
        L += ['            internal_power () {', f'                related_pin : "{p}";']
        L += _table(ind, "fall_power", pt, slews, loads, m[(p, "fall_power")])
        L += ['            }']
    L += ['            timing () {', f'                related_pin : "{fl.clock}";',
          '                timing_sense : "non_unate";', '                timing_type : "rising_edge";']
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L += _table(ind, kind, dt, slews, loads, m[kind])
    L += ['            }']
    for p in fl.asyncs:
        L += ['            timing () {', f'                related_pin : "{p}";',
              '                timing_sense : "positive_unate";',
              '                timing_type : "clear";']
        for kind in ("cell_fall", "fall_transition"):
            L += _table(ind, kind, dt, slews, loads, m[(p, kind)])
        L += ['            }']
    L += ['        }', '    }', '}', '']
    return "\n".join(L)


def netlist(name: str, run_root: Path) -> tuple[Path, str, float | None]:
    """The cell's Magic extraction with R and C when the width map builds it, else its hand
    CDL: (netlist, source, area of the built cell um^2 or None)."""
    import subprocess
    from kisym import cells as C
    if name not in C.read_map():
        return CDL / f"{name}.cdl", "cdl", None
    gds = run_root / "gds"
    subprocess.run([sys.executable, "-m", "kisym", "gds", "-o", str(gds), name], check=True)
    from kisym.signoff import magic
    r = magic.extract(gds / f"{name}.gds", name, run_root / "extract", mode="rc")
    if not r.ran:
        raise RuntimeError(f"extraction of {name} did not run: {r.why}")
    return r.netlist, "extraction", libcheck.gds_area(gds / f"{name}.gds", name)


def main(argv: list[str]) -> None:
    name = argv[0] if argv and argv[0] in SR.FLOPS else "EDFF010"
    corners = [a for a in argv if a not in SR.FLOPS] or list(spec.corners())
    root = Path(os.environ.get("SEQCASE_RUN", "/tmp/kisym_seqcase")) / name
    net, source, area = netlist(name, root)
    cell = cell_for(name, net)
    bench = Bench(cell, root / "bench", chunk=250)
    m = measure(bench, corners, name)
    CASES.mkdir(parents=True, exist_ok=True)
    for c in corners:
        (CASES / f"{name}__{c}.lib").write_text(write(name, c, m[c], source, area))
        print(f"wrote {CASES / f'{name}__{c}.lib'} ({SOURCES[source]})")
    print(f"{bench.runs_done} runs in {bench.decks_run} decks")


if __name__ == "__main__":
    main(sys.argv[1:])

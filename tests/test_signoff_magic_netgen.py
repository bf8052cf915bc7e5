"""The Magic and Netgen wrappers on structures drawn here with gdstk (one 5 V nfet with its p-tap,
two met1 bars, a two-cell block), each gate beside a copy just past it that must fail."""
from __future__ import annotations

import json
import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

from kisym import kit, netlist, rules, spec
from kisym.signoff import magic, netgen

CASES = Path(__file__).parent / "cases" / "signoff"
LIM = spec.load()["limits"]
GRID = spec.load()["frame"]["grid"]
STEP = 0.005        # one manufacturing grid step, um: the twins' fixed move
L = rules.LAYERS


def _rect(cell, layer, x0, y0, x1, y1):
    ly, dt = L[layer]
    cell.add(gdstk.rectangle((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4)),
                             layer=ly, datatype=dt))


def _pin(cell, net, x0, y0, x1, y1):
    """A met1 port: shape, pin shape (68/16) and text (68/5), as the cells draw them."""
    _rect(cell, "met1", x0, y0, x1, y1)
    _rect(cell, "met1_pin", x0, y0, x1, y1)
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=L["met1_label"][0],
                         texttype=L["met1_label"][1]))


def nfet_cell(name="NFET", w=0.75, contacts=("S", "D", "G")) -> gdstk.Cell:
    """nfet_g5v0d10v5, L = 0.5, source | gate | drain along x, gate contact above the channel, a
    p-tap (VNB) on the left; every node brought up to a met1 pin.  ``contacts`` lists the
    nodes whose licon is drawn (leave one out to cut the only contact of a node)."""
    c = gdstk.Cell(name)
    yc, gy = w / 2, w + rules.RULES["licon.14"]          # channel centre, gate licon bottom
    lic = rules.RULES["licon.1"]
    _rect(c, "diff", 0, 0, 1.075, w)
    _rect(c, "poly", 0.29, -rules.RULES["poly.8"], 0.79, gy + lic + 0.08)
    for x0, net in ((0.06, "S"), (0.845, "D")):
        if net in contacts:
            _rect(c, "licon", x0, yc - lic / 2, x0 + lic, yc + lic / 2)
        _rect(c, "li1", x0, yc - 0.165, x0 + lic, yc + 0.165)
        _rect(c, "mcon", x0, yc - lic / 2, x0 + lic, yc + lic / 2)
        _pin(c, net, x0 - 0.03, yc - 0.185, x0 + 0.2, yc + 0.185)
    if "G" in contacts:
        _rect(c, "licon", 0.455, gy, 0.625, gy + lic)
    _rect(c, "npc", 0.355, gy - 0.1, 0.725, gy + lic + 0.1)
    _rect(c, "li1", 0.375, gy, 0.705, gy + lic)
    _rect(c, "mcon", 0.455, gy, 0.625, gy + lic)
    _pin(c, "G", 0.425, gy - 0.1, 0.655, gy + 0.27)
    # p-tap 0.42 from the n+diff (hvdifftap.15b 0.37), implants meeting between them
    _rect(c, "tap", -0.83, yc - 0.215, -0.42, yc + 0.215)
    _rect(c, "psdm", -0.955, yc - 0.34, -0.21, yc + 0.34)
    _rect(c, "nsdm", -0.21, -0.125, 1.2, w + 0.125)
    _rect(c, "licon", -0.71, yc - lic / 2, -0.54, yc + lic / 2)
    _rect(c, "li1", -0.71, yc - 0.165, -0.54, yc + 0.165)
    _rect(c, "mcon", -0.71, yc - lic / 2, -0.54, yc + lic / 2)
    _pin(c, "VNB", -0.74, yc - 0.185, -0.51, yc + 0.185)
    _rect(c, "hvntm", -0.185, -0.185, 1.26, w + 0.185)
    _rect(c, "hvi", -1.01, -0.4, 1.5, gy + 0.45)
    c.add(gdstk.Label("VNB", (0.54, -0.3), layer=L["pwell_label"][0], texttype=L["pwell_label"][1]))
    _rect(c, "pwell_pin", 0.5, -0.35, 0.58, -0.25)
    return c


def met1_bars(space: float) -> gdstk.Cell:
    """Two minimum-width met1 bars ``space`` apart."""
    c = gdstk.Cell("M1SPACE")
    wd = rules.RULES["m1.1"]
    _rect(c, "met1", 0, 0, wd, 1.0)
    _rect(c, "met1", wd + space, 0, 2 * wd + space, 1.0)
    return c


def pair_block() -> tuple[gdstk.Cell, gdstk.Cell]:
    """Top PAIR: two NFET placements, gates strapped on met1 to the top pin GG."""
    nf = nfet_cell()
    top = gdstk.Cell("PAIR")
    top.add(gdstk.Reference(nf, (0, 0)), gdstk.Reference(nf, (4, 0)))
    gy = 0.75 + rules.RULES["licon.14"]
    _rect(top, "met1", 0.425, gy - 0.1, 4.655, gy + 0.27)
    _pin(top, "GG", 2.0, gy - 0.1, 2.3, gy + 0.27)
    return top, nf


def write_gds(path: Path, *cells: gdstk.Cell) -> Path:
    lib = gdstk.Library("kisym_test", unit=1e-6, precision=1e-9)
    lib.add(*cells)
    lib.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def work(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("signoff")


@pytest.fixture(scope="module")
def nfet_gds(work) -> Path:
    return write_gds(work / "NFET.gds", nfet_cell())


@pytest.fixture(scope="module")
def nfet_lvs(work, nfet_gds):
    return magic.extract(nfet_gds, "NFET", work / "clean", "lvs")


# ---------------------------------------------------------------- Magic DRC

def test_drc_clean_structure(work, nfet_gds):
    r = magic.drc(nfet_gds, "NFET", work / "drc_clean")
    assert r.ran, r.why
    assert r.count <= LIM["drc_errors"], r.report.read_text()
    assert "drc(full)" in r.report.read_text()


def test_drc_met1_space_at_rule_passes(work):
    g = write_gds(work / "m1_ok.gds", met1_bars(rules.RULES["m1.2"]))
    r = magic.drc(g, "M1SPACE", work / "m1_ok")
    assert r.ran, r.why
    assert r.count <= LIM["drc_errors"], r.report.read_text()


def test_drc_met1_space_one_grid_below_rule_fails(work):
    space = round(rules.RULES["m1.2"] - GRID, 4)
    g = write_gds(work / "m1_bad.gds", met1_bars(space))
    r = magic.drc(g, "M1SPACE", work / "m1_bad")
    assert r.ran, r.why
    assert r.count > LIM["drc_errors"]
    assert r.by_rule.get("met1.2", 0) >= 1, r.by_rule
    # Magic marks the offending edges: slivers on the bars at the two sides of the gap
    wd = rules.RULES["m1.1"]
    edges = {round(x, 3) for b in r.boxes if b[0] == "met1.2" for x in (b[1], b[3])}
    assert {round(wd, 3), round(wd + space, 3)} <= edges, r.boxes


def test_drc_missing_cell_is_not_a_silent_zero(work, nfet_gds):
    r = magic.drc(nfet_gds, "NOSUCHCELL", work / "drc_missing")
    assert not r.ran and r.count is None
    assert "NOSUCHCELL" in r.why and "DID NOT RUN" in r.report.read_text()


def test_drc_hierarchical_block_flattened(work):
    top, nf = pair_block()
    g = write_gds(work / "PAIR.gds", top, nf)
    r = magic.drc(g, "PAIR", work / "drc_pair")
    assert r.ran, r.why
    assert r.count <= LIM["drc_errors"], r.report.read_text()


def test_drc_nokit(work, nfet_gds, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    r = magic.drc(nfet_gds, "NFET", work / "drc_nokit")
    assert not r.ran and r.count is None and r.why.startswith("nokit")
    assert str(tmp_path / "nokit") in r.why and "nokit" in r.report.read_text()


# ---------------------------------------------------------------- extraction

def test_extract_ports_follow_gds_label_order(work):
    cell = nfet_cell()
    labels = [lb for lb in cell.labels if (lb.layer, lb.texttype) == L["met1_label"]]
    assert [lb.text for lb in labels] == ["S", "D", "G", "VNB"]
    e = magic.extract(write_gds(work / "fwd.gds", cell), "NFET", work / "fwd", "lvs")
    cell.remove(*labels)
    cell.add(*reversed(labels))
    e2 = magic.extract(write_gds(work / "rev.gds", cell), "NFET", work / "rev", "lvs")
    assert e.ran and e2.ran, (e.why, e2.why)
    assert e.ports == ["S", "D", "G", "VNB"]
    assert e2.ports == ["VNB", "G", "D", "S"]
    assert e.devices == 1


def _tt() -> dict:
    """The spec's typical corner (process tt)."""
    return next(c for c in spec.load()["corners"].values() if c["process"] == "tt")


def _rc_bench(work: Path, nets: dict[str, magic.ExtractResult]) -> dict[str, float]:
    """ngspice .op: each extracted NFET pulls its drain down through a 100 k load; returns
    V(drain) per case, with the gate at vdd ('on') or 0 ('off')."""
    corner = _tt()
    vdd = corner["vdd"]
    lines = ["* extracted RC nfet pulling down a resistor load",
             f".lib {kit.path('libs.tech/combined/sky130.lib.spice')} {corner['process']}",
             ".option num_threads=1", f".temp {corner['temp']}", f"VDD vdd 0 {vdd}"]
    for name, ex in nets.items():
        sub = f"NFET_{name}"
        text = re.sub(r"\bNFET\b", sub, Path(ex.netlist).read_text())
        (work / f"{sub}.spice").write_text(text)
        lines.append(f".include {work / (sub + '.spice')}")
        for gate in ("on", "off"):
            node = {"S": "0", "VNB": "0", "D": f"d_{name}_{gate}",
                    "G": "vdd" if gate == "on" else "0"}
            lines.append(f"X{name}_{gate} " + " ".join(node[p] for p in ex.ports) + f" {sub}")
            lines.append(f"R{name}_{gate} vdd d_{name}_{gate} 100k")
    probes = [f"v(d_{n}_{g})" for n in nets for g in ("on", "off")]
    lines += [".control", "op", "print " + " ".join(probes), ".endc", ".end"]
    (work / "bench.sp").write_text("\n".join(lines) + "\n")
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    out = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=work, capture_output=True, text=True,
                         env=dict(os.environ, HOME=str(work), TMPDIR="/tmp",
                                  OMP_NUM_THREADS="1")).stdout
    got = {m.group(1): float(m.group(2))
           for m in re.finditer(r"v\((d_\w+)\)\s*=\s*([-+0-9.eE]+)", out)}
    assert len(got) == len(probes), out[-2000:]
    return got


def test_extract_rc_simulates_and_catches_a_cut_contact(work):
    good = magic.extract(write_gds(work / "rc_good.gds", nfet_cell()), "NFET", work / "rc", "rc")
    cut = magic.extract(write_gds(work / "rc_cut.gds", nfet_cell(contacts=("S", "G"))), "NFET",
                        work / "rc_cut", "rc")
    assert good.ran and cut.ran, (good.why, cut.why)
    text = Path(good.netlist).read_text()
    assert re.search(r"^R\d+ ", text, re.M) and re.search(r"^C\d+ ", text, re.M)
    assert re.search(r"^X\S* .*sky130_fd_pr__nfet_g5v0d10v5 .*w=0\.75 l=0\.5", text, re.M)
    assert good.ports == ["S", "D", "G", "VNB"]
    v = _rc_bench(work / "rc", {"good": good, "cut": cut})
    t = spec.load()["tolerances"]
    vdd = _tt()["vdd"]
    assert v["d_good_on"] <= t["function_vlow"] * vdd, v
    assert v["d_good_off"] >= t["function_vhigh"] * vdd, v
    # the drain's only licon removed: the drain no longer pulls down
    assert v["d_cut_on"] > t["function_vlow"] * vdd, v


def test_extract_c_mode_and_flattened_block(work):
    top, nf = pair_block()
    g = write_gds(work / "PAIRx.gds", top, nf)
    c = magic.extract(g, "PAIR", work / "pair_c", "c", flatten=True)
    assert c.ran, c.why
    text = Path(c.netlist).read_text()
    assert c.ports == ["GG"] and c.devices == 2
    assert "__kflat" not in text and re.search(r"^C\d+ ", text, re.M)
    assert not re.search(r"^R\d+ ", text, re.M)


def test_extract_nokit(work, nfet_gds, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    out = work / "ext_nokit"
    for mode in magic.MODES:
        e = magic.extract(nfet_gds, "NFET", out, mode)
        assert not e.ran and e.why.startswith("nokit"), (mode, e.why)
        assert str(tmp_path / "nokit") in e.why
        assert e.ports == [] and e.devices == 0 and not Path(e.netlist).exists()


def test_extract_missing_gds(work):
    e = magic.extract(work / "absent.gds", "NFET", work / "absent", "lvs")
    assert not e.ran and "does not exist" in e.why


# ---------------------------------------------------------------- Netgen LVS

def test_lvs_clean_matches(work, nfet_lvs):
    assert nfet_lvs.ran, nfet_lvs.why
    r = netgen.lvs(nfet_lvs, "NFET", CASES / "NFET.cdl", "NFET", work / "lvs_clean")
    assert r.ran and r.match, r.verdict_text
    assert r.mismatches <= LIM["lvs_mismatches"]
    assert r.devices == (1, 1)


def test_lvs_only_contact_of_a_node_removed_fails(work):
    for node in ("D", "G"):
        kept = tuple(n for n in ("S", "D", "G") if n != node)
        g = write_gds(work / f"cut_{node}.gds", nfet_cell(contacts=kept))
        e = magic.extract(g, "NFET", work / f"cut_{node}", "lvs")
        assert e.ran, e.why
        r = netgen.lvs(e, "NFET", CASES / "NFET.cdl", "NFET", work / f"cut_{node}")
        assert not r.match and r.mismatches > LIM["lvs_mismatches"], (node, r)


def _lvs_at_width(work: Path, w: float):
    w = round(w, 3)
    g = write_gds(work / f"w{w}.gds", nfet_cell(w=w))
    e = magic.extract(g, "NFET", work / f"w{w}", "lvs")
    assert e.ran, e.why
    # the twin must really differ from the CDL's W=0.75, or a pass would prove nothing
    assert re.search(rf"\bw={w:g}\b", Path(e.netlist).read_text()), Path(e.netlist).read_text()
    return netgen.lvs(e, "NFET", CASES / "NFET.cdl", "NFET", work / f"w{w}")


# The limit is spec tolerances.lvs_property_rel (1 %, as the kit's netgen setup states), which
# kisym hands netgen itself.  W = 0.75 against the CDL: one grid step is 0.67 % (inside), two
# are 1.33 % (past).  Fixed steps, so the twins do not follow the spec value they guard.
@pytest.mark.parametrize("w", [0.75 - 2 * STEP, 0.75 + 2 * STEP])
def test_lvs_width_just_off_fails(work, w):
    r = _lvs_at_width(work, w)
    assert not r.match and r.property_errors >= 1, r.verdict_text
    assert r.mismatches > LIM["lvs_mismatches"]


@pytest.mark.parametrize("w", [0.75 - STEP, 0.75 + STEP])
def test_lvs_width_inside_tolerance_matches(work, w):
    r = _lvs_at_width(work, w)
    assert r.ran and r.match and r.property_errors == 0, r.verdict_text
    assert r.mismatches <= LIM["lvs_mismatches"]


def test_lvs_device_missing_fails(work, nfet_lvs):
    r = netgen.lvs(nfet_lvs, "NFET", CASES / "NFET_extra.cdl", "NFET", work / "lvs_extra")
    assert not r.match and r.device_delta == 1, r
    assert r.mismatches > LIM["lvs_mismatches"]


def test_lvs_block_verilog_over_cell_cdl(work):
    top, nf = pair_block()
    g = write_gds(work / "PAIRh.gds", top, nf)
    e = magic.extract(g, "PAIR", work / "pair_lvs", "lvs")
    assert e.ran, e.why
    ok = netgen.lvs(e, "PAIR", [CASES / "NFET.cdl"], "PAIR", work / "pair_ok",
                    extra_verilog=CASES / "PAIR.v")
    assert ok.match and ok.mismatches <= LIM["lvs_mismatches"], ok.verdict_text
    # the Verilog may also stand in the schematic list (read after the CDL whatever its place)
    bad = netgen.lvs(e, "PAIR", [CASES / "PAIR_bad.v", CASES / "NFET.cdl"], "PAIR",
                     work / "pair_bad")
    assert not bad.match and bad.mismatches > LIM["lvs_mismatches"], bad.verdict_text


def test_lvs_stale_report_and_missing_input(work, nfet_lvs):
    d = work / "lvs_stale"
    ok = netgen.lvs(nfet_lvs, "NFET", CASES / "NFET.cdl", "NFET", d)
    assert ok.match
    r = netgen.lvs(nfet_lvs, "NFET", work / "absent.cdl", "NFET", d)
    assert not r.ran and not r.match and r.mismatches is None
    assert "missing input" in r.report.read_text()


def test_lvs_cell_without_devices_is_not_a_match(work):
    """netgen does not compare a cell with no devices: that must not read as a pass."""
    c = gdstk.Cell("EMPTYTAP")
    _rect(c, "met1", 0, 0, 0.96, 0.48)
    _pin(c, "VGND", 0.2, 0.1, 0.6, 0.38)
    e = magic.extract(write_gds(work / "notap.gds", c), "EMPTYTAP", work / "notap", "lvs")
    assert e.ran and e.devices == 0, e.why
    cdl = work / "notap" / "EMPTYTAP.cdl"
    cdl.write_text(".SUBCKT EMPTYTAP VGND\n.ENDS EMPTYTAP\n")
    r = netgen.lvs(e, "EMPTYTAP", cdl, "EMPTYTAP", work / "notap")
    assert not r.match and r.mismatches is None and "Not checked" in r.why


def test_lvs_nokit(work, nfet_lvs, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    r = netgen.lvs(nfet_lvs, "NFET", CASES / "NFET.cdl", "NFET", work / "lvs_nokit")
    assert not r.ran and not r.match and r.why.startswith("nokit")
    assert str(tmp_path / "nokit") in r.why and "nokit" in r.report.read_text()


# ---------------------------------------------------------------- Netgen LVS on library cells

# One combinational and one sequential cell, each from the session's GDS, extracted once here.
# (Not named `cell`: conftest parametrizes that name over every cell of the library.)
REAL = ("INV010", "SDFFR010")
CDL = Path(__file__).resolve().parent.parent / "views" / "cdl"


@pytest.fixture(scope="module")
def real_ext(gds_dir, work) -> dict[str, magic.ExtractResult]:
    out = {c: magic.extract(gds_dir / f"{c}.gds", c, work / f"real_{c}", "lvs") for c in REAL}
    for e in out.values():
        assert e.ran, e.why
    return out


def _device_lines(lines: list[str], cell: str) -> list[int]:
    """Indices of the device (X) lines inside .subckt ``cell``."""
    out, inside = [], False
    for i, ln in enumerate(lines):
        w = ln.split()
        if w[0].lower() == ".subckt":
            inside = w[1].lower() == cell.lower()
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "xX":
            out.append(i)
    return out


def _param(line: str, prop: str) -> re.Match:
    m = re.search(rf"(?i)(?<=\s){prop}=([0-9.eE+-]+)", line)
    assert m, f"no {prop}= on {line!r}"
    return m


def _merge_key(line: str) -> tuple:
    """What netgen merges parallel FETs on (the kit's setup: parallel, l critical): the model,
    gate, bulk, the drain/source pair and L."""
    w = line.split()
    return w[5], w[2], w[4], frozenset((w[1], w[3])), float(_param(line, "l").group(1))


def _moved(src: Path, dst: Path, cell: str, prop: str, rel: float) -> str:
    """A copy of netlist ``src`` with the first device of ``cell`` that has no parallel partner
    (so netgen compares its own W and L) given ``prop`` (w or l) times 1 + rel; returns the line
    as it was."""
    lines = netlist.logical_lines(src.read_text())
    devs = _device_lines(lines, cell)
    keys = [_merge_key(lines[i]) for i in devs]
    k = next(i for i, key in zip(devs, keys) if keys.count(key) == 1)
    m = _param(lines[k], prop)
    old = float(m.group(1))
    new = f"{old * (1 + rel):.6g}"
    assert float(new) / old - 1 == pytest.approx(rel, abs=1e-5)
    was = lines[k]
    lines[k] = was[:m.start(1)] + new + was[m.end(1):]
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines) + "\n")
    return was


# The limit is spec tolerances.lvs_property_rel, which kisym hands netgen (netgen.py); the
# twins move one device's W or L by 1.1 and 0.9 times it, so they follow the value they guard.
# L moves only up: 0.5 um is the 5 V FETs' minimum.
REL = spec.load()["tolerances"]["lvs_property_rel"]
# id: (property, relative move, matches)
MOVES = {f"{p}{r:+.2%}": (p, r, abs(r) < REL)
         for p, r in (("w", 1.1 * REL), ("w", -1.1 * REL), ("w", 0.9 * REL), ("w", -0.9 * REL),
                      ("l", 1.1 * REL), ("l", 0.9 * REL))}


@pytest.mark.parametrize("move", MOVES)
@pytest.mark.parametrize("side", ["schematic", "layout"])
@pytest.mark.parametrize("rcell", REAL)
def test_lvs_property_twins_on_a_cell(real_ext, tmp_path, rcell, side, move):
    """One device's W or L moved on one side: the schematic side is a copy of the CDL, the layout
    side a copy of the extracted netlist with the device's w=/l= edited (the extraction is
    edited, not the GDS)."""
    prop, rel, matches = MOVES[move]
    ext, cdl = Path(real_ext[rcell].netlist), CDL / f"{rcell}.cdl"
    if side == "schematic":
        cdl = tmp_path / f"{rcell}.cdl"
        was = _moved(CDL / f"{rcell}.cdl", cdl, rcell, prop, rel)
    else:
        ext = tmp_path / ext.name
        was = _moved(Path(real_ext[rcell].netlist), ext, rcell, prop, rel)
    r = netgen.cell_lvs(ext, rcell, tmp_path / "lvs", cdl)
    assert r.ran, r.why
    if matches:
        assert r.match and r.property_errors == 0, (was, r.verdict_text)
        assert r.mismatches <= LIM["lvs_mismatches"]
    else:
        assert not r.match and r.property_errors >= 1, (was, r.verdict_text)
        assert r.mismatches > LIM["lvs_mismatches"]


# ---------------------------------------------------------------- port order (netgen.cell_lvs)

# Two ports exchanged in a .SUBCKT line: netgen binds the top cell's ports by name and still
# finds "Circuits match uniquely"; a SPICE deck binds them by position.
SWAPS = {"INV010": ("A", "Y"), "SDFFR010": ("D", "SI")}


def _swapped_subckt(src: Path, dst: Path, cell: str, a: str, b: str) -> Path:
    """A copy of netlist ``src`` whose .subckt line of ``cell`` lists ``a`` and ``b`` in each
    other's place (a == b: the same rewrite, nothing exchanged)."""
    text = src.read_text()
    m = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    ports = m.group(1).split()
    assert a in ports and b in ports, ports
    new = [b if p == a else a if p == b else p for p in ports]
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text[:m.start(1)] + " ".join(new) + text[m.end(1):])
    return dst


@pytest.mark.parametrize("swap", [True, False], ids=["swapped", "intact"])
@pytest.mark.parametrize("side", ["schematic", "layout"])
@pytest.mark.parametrize("rcell", REAL)
def test_lvs_port_order(real_ext, tmp_path, rcell, side, swap):
    """Two ports swapped in the .SUBCKT line of a copy of the CDL (or of the extraction) fail the
    LVS step alone, netgen's own verdict still a unique match; the twin, the same copy with
    nothing swapped, passes."""
    a, b = SWAPS[rcell] if swap else (SWAPS[rcell][0],) * 2
    ext, cdl = Path(real_ext[rcell].netlist), CDL / f"{rcell}.cdl"
    if side == "schematic":
        cdl = _swapped_subckt(cdl, tmp_path / f"{rcell}.cdl", rcell, a, b)
    else:
        ext = _swapped_subckt(ext, tmp_path / ext.name, rcell, a, b)
    r = netgen.cell_lvs(ext, rcell, tmp_path / "lvs", cdl)
    assert r.ran, r.why
    assert r.verdict_text.startswith("Final result: Circuits match uniquely.\n.")
    assert r.device_delta == r.net_delta == r.property_errors == r.pin_errors == 0
    if swap:
        assert not r.match and r.port_errors == 1, r.verdict_text
        assert r.mismatches > LIM["lvs_mismatches"]
        view = "CDL" if side == "schematic" else "extraction"
        assert f"differs: {view} .SUBCKT" in (tmp_path / "lvs" / f"{rcell}.ports.txt").read_text()
    else:
        assert r.match and r.port_errors == 0, r.verdict_text
        assert r.mismatches <= LIM["lvs_mismatches"]


def test_port_differences_reads_every_view():
    """Orders compare in order, sets as sets; a view that cannot be read is a difference, never
    a pass."""
    stated = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

    def unread():
        raise OSError("no such file")
    assert netgen.port_differences(stated, {"cdl": lambda: list(stated)},
                                   {"lef": lambda: reversed(stated)}) == []
    d = netgen.port_differences(stated, {"cdl": lambda: stated[::-1], "ext": unread},
                                {"lef": lambda: stated[:-1], "v": lambda: [*stated, "Z"],
                                 "gone": lambda: {}["A"]})
    assert [x.split(":")[0] for x in d] == ["cdl", "ext", "lef", "v", "gone"], d
    assert "not read" in d[1] and "missing Y" in d[2] and "not stated Z" in d[3]
    assert "not read" in d[4]


def test_verilog_module_ports_read_whole(tmp_path):
    """The module header's ports, those under USE_POWER_PINS included; a missing module or a
    header that does not close is an error, not an empty set."""
    v = tmp_path / "m.v"
    v.write_text("module INV010 (Y, A\n`ifdef USE_POWER_PINS\n    , VPWR, VGND, VPB, VNB\n"
                 "`endif\n);\n    output wire Y;\nendmodule\n")
    from kisym import verilog
    assert verilog.module_ports(v, "INV010") == ["Y", "A", "VPWR", "VGND", "VPB", "VNB"]
    with pytest.raises(ValueError, match="no module TAP"):
        verilog.module_ports(v, "TAP")
    v.write_text("module INV010 (Y, A\n`ifdef USE_POWER_PINS\n    , VPWR, VGND\n")
    with pytest.raises(ValueError, match=r"m\.v:1: the header of module INV010 does not close"):
        verilog.module_ports(v, "INV010")


# ---------------------------------------------------------------- reading netgen's reports

@pytest.fixture(scope="module")
def netgen_pairs(real_ext, work) -> dict[str, tuple[str, str]]:
    """(report, JSON report) texts of two real netgen runs on INV010: the intact cell ('match'),
    and a CDL copy with one W off by 1.1x the tolerance ('property')."""
    cdl = work / "pairs" / "INV010.cdl"
    _moved(CDL / "INV010.cdl", cdl, "INV010", "w", 1.1 * REL)
    out = {}
    for name, sch in (("match", CDL / "INV010.cdl"), ("property", cdl)):
        r = netgen.lvs(real_ext["INV010"], "INV010", sch, "INV010", work / "pairs" / name)
        assert r.ran, r.why
        out[name] = (r.report.read_text(), r.report.with_suffix(".json").read_text())
    return out


def _entry_edit(fn):
    """A garbling of the JSON's INV010 entry by ``fn`` (which edits the entry in place)."""
    def edit(rep, js):
        data = json.loads(js)
        fn(next(e for e in data if e.get("name") == ["INV010", "INV010"]))
        return rep, json.dumps(data)
    return edit


def _verdict_cut(rep, js, keep):
    at = rep.rfind("Final result: ")
    return rep[:at + len(keep)], js


# name: (pair, garbling of (report, JSON), what the why must say)
GARBLED = {
    "report empty": ("match", lambda r, j: ("", j), "the report is empty"),
    "report cut before its final result": ("match", lambda r, j: (r[:r.rfind("Final")], j),
                                           'no "Final result"'),
    "report cut inside the verdict": (
        "match", lambda r, j: _verdict_cut(r, j, "Final result: Circuits match uniq"),
        "none of netgen's verdicts"),
    "report cut after the verdict": (
        "match", lambda r, j: _verdict_cut(r, j, "Final result: Circuits match uniquely.\n"),
        "property line"),
    "report verdict reworded": (
        "match", lambda r, j: (r.replace("Circuits match uniquely.", "Circuits matched."), j),
        "none of netgen's verdicts"),
    "JSON empty": ("match", lambda r, j: (r, ""), "the JSON report is empty"),
    "JSON cut": ("match", lambda r, j: (r, j[:len(j) // 2]), "not JSON"),
    "JSON not a list": ("match", lambda r, j: (r, '{"name": "INV010"}'), "not netgen's list"),
    "JSON without the top pair": (
        "match", _entry_edit(lambda e: e.update(name=["INV010", "OTHER"])), "no entry for INV010"),
    "JSON without devices": ("match", _entry_edit(lambda e: e.pop("devices")), 'no "devices"'),
    "JSON without nets": ("match", _entry_edit(lambda e: e.pop("nets")), 'no "nets"'),
    "JSON devices garbled": (
        "match", _entry_edit(lambda e: e["devices"][0][0].__setitem__(1, "one")),
        "not [class, count] pairs"),
    "JSON nets garbled": ("match", _entry_edit(lambda e: e.update(nets=["6", 6])), "not counts"),
    "JSON without properties": ("property", _entry_edit(lambda e: e.pop("properties")),
                                'has no "properties"'),
    "JSON properties emptied": ("property", _entry_edit(lambda e: e.update(properties=[])),
                                "the JSON lists none"),
}


def _write_pair(d: Path, rep: str | None, js: str | None) -> tuple[Path, Path]:
    d.mkdir(parents=True, exist_ok=True)
    paths = (d / "INV010.lvs.txt", d / "INV010.lvs.json")
    for p, text in zip(paths, (rep, js)):
        if text is not None:
            p.write_text(text)
    return paths


@pytest.mark.parametrize("case", GARBLED)
def test_netgen_report_garbled_is_not_run(netgen_pairs, tmp_path, case):
    pair, garble, why = GARBLED[case]
    r = netgen.read(*_write_pair(tmp_path, *garble(*netgen_pairs[pair])), "INV010", "INV010")
    assert not r.ran and not r.match and r.mismatches is None, r
    assert None is r.device_delta is r.net_delta is r.property_errors is r.pin_errors
    assert why in r.why, r.why


@pytest.mark.parametrize("gone", ["report", "JSON"])
def test_netgen_report_missing_is_not_run(netgen_pairs, tmp_path, gone):
    rep, js = netgen_pairs["match"]
    paths = _write_pair(tmp_path, None if gone == "report" else rep, None if gone == "JSON" else js)
    r = netgen.read(*paths, "INV010", "INV010")
    assert not r.ran and r.mismatches is None and "no netgen report" in r.why, r.why


def test_netgen_report_intact_pairs_read(netgen_pairs, tmp_path):
    """The twins of the garbled copies: the same two reports, read whole."""
    ok = netgen.read(*_write_pair(tmp_path / "m", *netgen_pairs["match"]), "INV010", "INV010")
    assert ok.ran and ok.match and ok.mismatches == 0 and ok.devices == (2, 2), ok
    bad = netgen.read(*_write_pair(tmp_path / "p", *netgen_pairs["property"]), "INV010", "INV010")
    assert bad.ran and not bad.match and bad.property_errors == 1, bad
    assert bad.mismatches > LIM["lvs_mismatches"]


@pytest.mark.parametrize("code", [139, 0])
def test_netgen_exit_code_is_read(netgen_pairs, real_ext, tmp_path, monkeypatch, code):
    """A netgen that writes an intact report pair and then exits non-zero (139: a crash) did not
    run; the same stand-in exiting 0 is read as the match it wrote."""
    rep, js = _write_pair(tmp_path / "pair", *netgen_pairs["match"])
    stub = tmp_path / "bin" / "netgen"
    stub.parent.mkdir()
    # called as `netgen -batch source <run_dir>/INV010.lvs.tcl`; the reports sit beside it
    stub.write_text(f'#!/bin/sh\nt="${{3%.tcl}}"\ncp {rep} "$t.txt"\ncp {js} "$t.json"\n'
                    f"exit {code}\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub.parent}{os.pathsep}{os.environ['PATH']}")
    r = netgen.lvs(real_ext["INV010"], "INV010", CDL / "INV010.cdl", "INV010", tmp_path / "run")
    if code:
        assert not r.ran and r.mismatches is None and f"exited with code {code}" in r.why, r.why
    else:
        assert r.ran and r.match and r.mismatches == 0, r

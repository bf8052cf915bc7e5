"""R8.8: what the flow actually used equals spec.yaml.

Read back from the block run (the one test_block builds): the SDC file written, the derates the
STA script applied (as it logged them), the corner -> RC rules pairs extract_parasitics was
given (as the flow logged them), the corner -> Liberty pairs the STA read, the block settings in
the flow's config, and the limits the tests compare against.  Each comparison has a twin: a
copy with one wrong value must be caught by the same function.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import test_block
from kisym import spec

# spec.yaml parsed here, apart from kisym.spec's cached dict the flow was given: every value in
# use is compared with the file itself, not with the object that produced it
S = __import__("yaml").safe_load(spec.SPEC_FILE.read_text())


@pytest.fixture(scope="module")
def blk(gds_dir, tmp_path_factory):
    return test_block.routed_block(gds_dir, tmp_path_factory)


def _close(a, b) -> bool:
    return a is not None and abs(float(a) - float(b)) <= 1e-9 * max(1.0, abs(float(b)))


# ---- SDC -----------------------------------------------------------------------------------

def read_sdc(text: str) -> dict:
    """The SDC values kisym writes, read back from the file."""
    def num(pat):
        m = re.search(pat, text, re.M)
        return float(m.group(1)) if m else None
    clk = re.search(r"^create_clock\s+-name\s+(\S+)", text, re.M)
    drv = re.search(r"^set_driving_cell\s+-lib_cell\s+(\S+)\s+-pin\s+(\S+)", text, re.M)
    return {
        "clock_port": clk.group(1) if clk else None,
        "clock_period": num(r"^create_clock\b.*-period\s+([0-9.eE+-]+)"),
        "clock_transition": num(r"^set_clock_transition\s+([0-9.eE+-]+)"),
        "input_delay": num(r"^set_input_delay\s+([0-9.eE+-]+)"),
        "output_delay": num(r"^set_output_delay\s+([0-9.eE+-]+)"),
        "load": num(r"^set_load\s+([0-9.eE+-]+)"),
        "driving_cell": drv.group(1) if drv else None,
        "driving_pin": drv.group(2) if drv else None,
    }


def sdc_mismatches(text: str, s: dict = S) -> list[str]:
    got = read_sdc(text)
    out = []
    for k, want in s["sdc"].items():
        v = got.get(k)
        ok = _close(v, want) if isinstance(want, (int, float)) else v == want
        if not ok:
            out.append(f"sdc {k}: flow {v}, spec {want}")
    return out


def test_sdc_matches_spec(blk):
    assert blk.sdc is not None and blk.sdc.is_file(), blk.why
    assert sdc_mismatches(blk.sdc.read_text()) == []


def test_sdc_twin(blk):
    text = blk.sdc.read_text()
    period = S["sdc"]["clock_period"]
    bad = re.sub(r"-period\s+\S+", f"-period {period * 1.01}", text)
    assert sdc_mismatches(bad)
    bad = re.sub(r"^set_load\s+\S+", f"set_load {S['sdc']['load'] * 2}", text, flags=re.M)
    assert sdc_mismatches(bad)


# ---- derates -----------------------------------------------------------------------------

def derate_mismatches(used: dict, s: dict = S) -> list[str]:
    return [f"derate {k}: STA {used.get(k)}, spec {v}" for k, v in s["derate"].items()
            if not _close(used.get(k), v)]


def test_derates_match_spec(blk):
    assert blk.sta is not None and blk.sta.ran, blk.why
    assert derate_mismatches(blk.sta.derate) == []


def test_derates_twin(blk):
    d = blk.sta.derate
    assert derate_mismatches({"late": d["early"], "early": d["late"]})


# ---- corners: RC rules and Liberty ---------------------------------------------------------

def rc_mismatches(pairs: dict[str, str], s: dict = S) -> list[str]:
    out = []
    for corner, c in s["corners"].items():
        used = pairs.get(corner)
        if used is None or Path(used).name != c["rc_file"]:
            out.append(f"{corner}: extract_parasitics got {used}, spec {c['rc_file']}")
    extra = set(pairs) - set(s["corners"])
    out += [f"{c}: not a spec corner" for c in sorted(extra)]
    return out


def test_rc_pairs_match_spec(blk):
    assert blk.flow is not None and blk.flow.ran, blk.why
    assert rc_mismatches(blk.flow.rc_pairs) == []


def test_rc_pairs_twin(blk):
    p = blk.flow.rc_pairs
    a, b = list(S["corners"])[:2]
    assert rc_mismatches({**p, a: p[b], b: p[a]})


def lib_mismatches(libs: dict[str, Path], s: dict = S) -> list[str]:
    """Each corner's Liberty, as the STA read it, states that corner's temperature and supply."""
    out = []
    for corner, c in s["corners"].items():
        f = libs.get(corner)
        if f is None or not Path(f).is_file():
            out.append(f"{corner}: no Liberty")
            continue
        text = Path(f).read_text()
        t = re.search(r"nom_temperature\s*:\s*([-0-9.eE+]+)", text)
        v = re.search(r"nom_voltage\s*:\s*([-0-9.eE+]+)", text)
        if not t or not _close(t.group(1), c["temp"]):
            out.append(f"{corner}: {Path(f).name} nom_temperature {t and t.group(1)}, spec {c['temp']}")
        if not v or not _close(v.group(1), c["vdd"]):
            out.append(f"{corner}: {Path(f).name} nom_voltage {v and v.group(1)}, spec {c['vdd']}")
    return out


def _sta_libs(blk) -> dict[str, Path]:
    cfg = (blk.run_dir / "sta" / "sta_config.tcl").read_text()
    return {m.group(1): Path(m.group(2)) for m in
            re.finditer(r"^set cfg\(lib,(\S+)\)\s+\{([^}]*)\}", cfg, re.M)}


def test_sta_libs_match_corners(blk):
    assert blk.sta is not None, blk.why
    libs = _sta_libs(blk)
    assert set(libs) == set(S["corners"])
    assert lib_mismatches(libs) == []


def test_sta_libs_twin(blk):
    libs = _sta_libs(blk)
    a, b = list(S["corners"])[:2]
    assert lib_mismatches({**libs, a: libs[b], b: libs[a]})


# ---- which corner each check signs off at (spec block.<check>_corners) ----------------------

CHECKS = ("setup", "hold", "recovery", "removal")


def check_corners_in_use(gates) -> dict[str, list[str]]:
    """check -> the corners the block's verdict judged it at, read from its gate rows
    ('setup <corner>', 'hold <corner>', 'recovery <corner>', 'removal <corner>')."""
    out: dict[str, list[str]] = {k: [] for k in CHECKS}
    for name, _, _ in gates:
        kind, _, corner = name.partition(" ")
        if kind in out:
            out[kind].append(corner)
    return out


def check_corner_mismatches(used: dict[str, list[str]], s: dict = S) -> list[str]:
    """The corners in use are the spec's; setup is signed off at the slow corner (process ss,
    RC max) among others, hold only at fast ones (process ff, RC min: R2.4's ff_n40C_3v60)."""
    b, corners = s["block"], s["corners"]
    out = []
    for k in CHECKS:
        want = b[f"{k}_corners"]
        if sorted(used.get(k, [])) != sorted(want):
            out.append(f"{k} judged at {sorted(used.get(k, []))}, spec block.{k}_corners "
                       f"{sorted(want)}")
        out += [f"block.{k}_corners: {c} is no spec corner" for c in want if c not in corners]
    if not any(corners.get(c, {}).get("process") == "ss" and corners[c].get("rc") == "max"
               for c in b["setup_corners"]):
        out.append("no setup corner is the slow one (process ss, RC max)")
    fast = [c for c in b["hold_corners"]
            if not (corners.get(c, {}).get("process") == "ff" and corners[c].get("rc") == "min")]
    if not b["hold_corners"] or fast:
        out.append(f"hold corners {b['hold_corners']}: each must be fast (process ff, RC min)")
    return out


def test_check_corners_match_spec(blk):
    used = check_corners_in_use(blk.gates())
    assert all(used[k] for k in CHECKS), used
    assert check_corner_mismatches(used) == []


def test_check_corners_twin(blk):
    import copy
    used = check_corners_in_use(blk.gates())
    # a verdict that judged hold at a setup corner too, or setup nowhere slow
    assert check_corner_mismatches({**used, "hold": used["hold"] + used["setup"][:1]})
    assert check_corner_mismatches({**used, "setup": used["hold"]})
    # recovery or removal judged at one corner fewer than spec block.<check>_corners
    assert check_corner_mismatches({**used, "recovery": used["recovery"][1:]})
    assert check_corner_mismatches({**used, "removal": used["removal"][:-1]})
    # a spec whose hold corner is a slow one, or names no corner of the spec
    for bad in (S["block"]["setup_corners"][-1:], ["ff_n40C_3v30"]):
        s = copy.deepcopy(S)
        s["block"]["hold_corners"] = bad
        assert check_corner_mismatches({**used, "hold": bad}, s), bad


# ---- limits the STA checks against (in the Liberty) and the tests compare against ---------

def liberty_limit_mismatches(text: str, s: dict = S) -> list[str]:
    """default_max_transition is the spec's; every output's max_capacitance is at most the
    spec's limits.max_capacitance times its cell's drive (the name's code: 010 -> 1, 040 -> 4),
    so the STA never allows a load past what the spec grants that drive."""
    lim = s["limits"]
    out = []
    m = re.search(r"default_max_transition\s*:\s*([0-9.eE+-]+)", text)
    if not m or not _close(m.group(1), lim["max_transition"]):
        out.append(f"default_max_transition {m and m.group(1)}, spec {lim['max_transition']}")
    caps = output_max_caps(text)
    if not caps:
        out.append("no output max_capacitance in the Liberty")
    for (cell, pin), v in caps.items():
        d = re.search(r"(\d{3})$", cell)
        cap = float(lim["max_capacitance"]) * int(d.group(1)) / 10 if d else None
        if cap is None or v > cap * (1 + 1e-9):
            out.append(f"{cell}/{pin} max_capacitance {v}, spec {lim['max_capacitance']} x drive "
                       f"= {cap}")
    return out


def output_max_caps(text: str) -> dict[tuple[str, str], float]:
    """(cell, output pin) -> max_capacitance, read from the Liberty text."""
    out = {}
    for cm in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)(?=\n    cell\s*\(|\Z)",
                          text, re.S):
        for pm in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*direction\s*:\s*\"?output"
                              r"\"?\s*;(.*?)(?=\bpin\s*\(|\Z)", cm.group(2), re.S):
            v = re.search(r"max_capacitance\s*:\s*([0-9.eE+-]+)", pm.group(2))
            out[(cm.group(1), pm.group(1))] = float(v.group(1)) if v else float("inf")
    return out


def test_liberty_limits_match_spec(blk):
    for corner, f in _sta_libs(blk).items():
        text = Path(f).read_text()
        assert len(output_max_caps(text)) >= 4, corner        # INV010 and the three CLKBUFs
        assert liberty_limit_mismatches(text) == [], corner


def test_liberty_limits_twin(blk):
    f = next(iter(_sta_libs(blk).values()))
    text = Path(f).read_text()
    bad = re.sub(r"(default_max_transition\s*:\s*)([0-9.eE+-]+)",
                 lambda m: f"{m.group(1)}{float(m.group(2)) * 2}", text)
    assert liberty_limit_mismatches(bad)


# max_capacitance moved to the spec's limit x drive, plus (past) or minus (inside) 1 fF
CAP_STEP = 0.001


@pytest.mark.parametrize("side,fails", [("past", True), ("inside", False)])
def test_liberty_max_capacitance_twin(blk, side, fails):
    """Each output's max_capacitance set in turn 1 fF past (inside) the spec's limit times its
    drive: the same comparison fails (passes) the copy, naming that cell."""
    f = next(iter(_sta_libs(blk).values()))
    text = Path(f).read_text()
    caps = output_max_caps(text)
    assert caps
    for (cell, pin) in caps:
        cap = S["limits"]["max_capacitance"] * int(cell[-3:]) / 10
        new = cap + (CAP_STEP if fails else -CAP_STEP)
        bad = re.sub(rf'(cell \("{cell}"\).*?pin \("{pin}"\).*?max_capacitance\s*:\s*)[0-9.eE+-]+',
                     lambda m: f"{m.group(1)}{new:.6g}", text, count=1, flags=re.S)
        assert output_max_caps(bad)[(cell, pin)] == pytest.approx(new), cell
        found = liberty_limit_mismatches(bad)
        assert bool([x for x in found if x.startswith(f"{cell}/{pin} ")]) is fails, (cell, found)


def spec_file() -> dict:
    """spec.yaml parsed anew: not the cached dict the code under test shares (kisym.spec.load),
    so a value the flow or the tests hold is compared with the file, not with itself."""
    import yaml
    return yaml.safe_load(spec.SPEC_FILE.read_text())


def limits_in_use(blk) -> dict:
    """The limits the block's gates were judged against, as its summary printed them, and the
    limits the test modules compare with."""
    text = blk.summary()
    used = {}
    for key, pat in (("drt_violations", r"DRT violations: .*\(limit (\S+)\)"),
                     ("drc_errors", r"DRC \w+: .*\(limit (\S+)\)"),
                     ("lvs_mismatches", r"LVS: .*\(limit (\S+)\)"),
                     ("timing_violations",
                      r"(?:setup|hold|recovery|removal) \S+: .*\(limit (\S+)\)")):
        vals = {float(v) for v in re.findall(pat, text)}
        used[f"block {key}"] = vals.pop() if len(vals) == 1 else sorted(vals)
    for k, v in test_block.LIMITS.items():
        used[f"test_block {k}"] = v
    import test_signoff_cells
    used["test_signoff_cells drc_errors"] = test_signoff_cells.LIM["drc_errors"]
    used["test_signoff_cells lvs_mismatches"] = test_signoff_cells.LIM["lvs_mismatches"]
    return used


def limit_mismatches(used: dict, s: dict | None = None) -> list[str]:
    """A limit in use against spec.yaml's; a list in use (several values read off the summary)
    is a mismatch unless the spec's limit is that list (a window such as clear_delay_window)."""
    lim = (s or spec_file())["limits"]
    out = []
    for k, v in used.items():
        want = lim[k.split()[-1]]
        if isinstance(want, list):
            if not (isinstance(v, list) and len(v) == len(want) and all(map(_close, v, want))):
                out.append(f"limit {k}: in use {v}, spec.yaml {want}")
        elif isinstance(v, list):
            out.append(f"limit {k}: {'several values' if v else 'no value'} in use {v}")
        elif not _close(v, want):
            out.append(f"limit {k}: in use {v}, spec.yaml {want}")
    return out


def test_test_limits_match_spec(blk):
    used = limits_in_use(blk)
    assert {"block drc_errors", "block lvs_mismatches", "block drt_violations",
            "block timing_violations"} <= set(used)
    assert limit_mismatches(used) == []


def test_test_limits_twin(blk):
    # a summary judged against lvs_mismatches 3 (the planted fault) is caught, and so is a test
    # module holding its own copy of a limit
    bad = blk.summary().replace(f"(limit {S['limits']['lvs_mismatches']})", "(limit 3)")

    class Fake:
        def summary(self):
            return bad
    assert limit_mismatches(limits_in_use(Fake()))
    assert limit_mismatches({**limits_in_use(blk), "test_block drc_errors": 1})
    # a window in use that is not the spec's window
    win = S["limits"]["clear_delay_window"]
    assert limit_mismatches({**limits_in_use(blk), "test_block clear_delay_window": [win[0], win[1] * 2]})


# ---- the tolerances and limits of R8 -------------------------------------------------------
# The numbers R8 states, written here and not read from spec.yaml: spec.yaml may be tighter,
# never looser.  (key, R8 value, which way is tighter)
R8 = [
    ("tolerances", "liberty_rel", 0.01, "le"),      # R8.5: committed vs fresh, 1 %
    ("tolerances", "liberty_abs", 0.0005, "le"),    # ... or 0.5 ps
    ("tolerances", "resim_rel", 0.05, "le"),        # R8.5: one arc re-simulated, 5 %
    ("tolerances", "resim_abs", 0.002, "le"),       # ... or 2 ps
    ("limits", "drc_errors", 0, "eq"),              # R8.1
    ("limits", "lvs_mismatches", 0, "eq"),          # R8.2
    ("limits", "drt_violations", 0, "eq"),          # R8.4
    ("limits", "xor_identical_cells", 0, "eq"),     # R8.6
    ("tolerances", "function_vlow", 0.1, "le"),     # R8.3: a logic 0 at most 10 % of vdd
    ("tolerances", "function_vhigh", 0.9, "ge"),    # ... a logic 1 at least 90 %
    ("tolerances", "tap_ohms", 1000, "le"),         # TAP: well/substrate to rail, at most 1 kohm
]


def r8_findings(s: dict) -> list[str]:
    out = []
    for sect, key, want, way in R8:
        v = s.get(sect, {}).get(key)
        ok = v is not None and {"le": v <= want, "ge": v >= want, "eq": v == want}[way]
        if not ok:
            out.append(f"{sect}.{key} = {v}: looser than R8's {want}")
    return out


def test_spec_holds_the_r8_numbers():
    assert r8_findings(spec_file()) == []
    assert r8_findings(spec.load()) == []  # and what the code loaded is the file


@pytest.mark.parametrize("sect,key,want,way", R8, ids=[k for _, k, _, _ in R8])
def test_r8_twins(sect, key, want, way):
    """Each loosened by a fixed step fails; each at R8's own number passes."""
    import copy
    step = {"le": 1, "ge": -1, "eq": 1}[way] * (0.001 if isinstance(want, float) and want < 1
                                                else 1)
    past = copy.deepcopy(spec_file())
    past[sect][key] = want + step
    assert r8_findings(past)
    at = copy.deepcopy(spec_file())
    at[sect][key] = want
    assert r8_findings(at) == []


# ---- the platform the flow read ------------------------------------------------------------

def tech_lef_mismatches(text: str, s: dict = S) -> list[str]:
    site = s["frame"]["site"]
    out = []
    m = re.search(rf"^SITE\s+{re.escape(site['name'])}\s*\n(.*?)^END", text, re.M | re.S)
    size = m and re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(1))
    if not size or not (_close(size.group(1), site["width"]) and _close(size.group(2), site["height"])):
        out.append(f"site {site['name']}: {size and size.groups()}, spec {site['width']} x {site['height']}")
    m1 = re.search(r"^LAYER\s+met1\s*\n(.*?)^END", text, re.M | re.S)
    pitch = m1 and re.search(r"PITCH\s+([0-9.]+)", m1.group(1))
    off = m1 and re.search(r"OFFSET\s+([0-9.]+)", m1.group(1))
    if not pitch or not _close(pitch.group(1), s["frame"]["met1_pitch"]):
        out.append(f"met1 pitch {pitch and pitch.group(1)}, spec {s['frame']['met1_pitch']}")
    if not off or not _close(off.group(1), s["frame"]["met1_offset"]):
        out.append(f"met1 offset {off and off.group(1)}, spec {s['frame']['met1_offset']}")
    return out


def _tech_lef(blk) -> Path:
    return Path(read_config((blk.run_dir / "config.tcl").read_text())["tech_lef"])


def test_tech_lef_matches_spec(blk):
    assert tech_lef_mismatches(_tech_lef(blk).read_text()) == []


def test_tech_lef_twin(blk):
    text = _tech_lef(blk).read_text()
    bad = re.sub(r"(LAYER met1\s*\n(?:.*\n)*?\s*PITCH\s+)[0-9.]+", r"\g<1>0.34", text, count=1)
    assert bad != text
    assert tech_lef_mismatches(bad)


# ---- block settings the flow was given -------------------------------------------------------

def read_config(text: str) -> dict[str, str]:
    return {m.group(1): m.group(2) for m in
            re.finditer(r"^set cfg\((\w+)\)\s+\{([^}]*)\}", text, re.M)}


def block_mismatches(cfg: dict[str, str], s: dict = S) -> list[str]:
    out = []
    for k in ("utilization", "core_space", "tap_distance", "routing_layers", "seed"):
        want = s["block"][k]
        v = cfg.get(k)
        ok = _close(v, want) if isinstance(want, (int, float)) else v == str(want)
        if not ok:
            out.append(f"block {k}: flow {v}, spec {want}")
    if not _close(cfg.get("rail_width"), s["frame"]["rail_width"]):
        out.append(f"rail_width: flow {cfg.get('rail_width')}, spec {s['frame']['rail_width']}")
    if cfg.get("site") != s["frame"]["site"]["name"]:
        out.append(f"site: flow {cfg.get('site')}, spec {s['frame']['site']['name']}")
    return out


def test_block_settings_match_spec(blk):
    cfg = read_config((blk.run_dir / "config.tcl").read_text())
    assert block_mismatches(cfg) == []


def test_block_settings_twin(blk):
    cfg = read_config((blk.run_dir / "config.tcl").read_text())
    assert block_mismatches({**cfg, "tap_distance": str(S["block"]["tap_distance"] * 2)})

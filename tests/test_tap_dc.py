"""TAP has no logic, so it gets a stated DC test instead of a function test (R8.3).

Stated test: the TAP cell, built from source and extracted by Magic with R and C, must
1. tie its nwell to VPWR and the p-substrate to VGND: a copy with a probe label on the nwell
   (NW) and one on the substrate (PSUB) still extracts with exactly two ports, one of
   {NW, VPWR} and one of {PSUB, VGND} (a probe on a tied node merges into the rail's port);
2. connect nothing else: its extraction with parasitics holds no device and no net but
   VPWR and VGND;
3. reach each tap diffusion from its rail through at most spec tolerances.tap_ohms: the
   contact chain rail -> mcon -> li1 -> licon -> tap, summed from the layout with the kit's
   own Magic extraction values (worst resistance variant), an upper bound of the true value
   (Magic's extresist gives no network for a net without devices).
The twins: the n-tap contacts removed (and the p-tap contacts removed) must fail parts 1
and 3; a floating li1 island must fail part 2; the resistance gate fails just above the limit.
"""
from __future__ import annotations

import math

import pytest
from bench import tapcheck
from damage import remove_tap_contacts

from kisym import spec

CELL = "TAP"


def _limit() -> float:
    return float(spec.load()["tolerances"]["tap_ohms"])


def test_tap_dc(gds_dir, tmp_path):
    f = tapcheck.findings(gds_dir / f"{CELL}.gds", CELL, tmp_path, _limit())
    paths = tapcheck.rail_to_tap(gds_dir / f"{CELL}.gds", CELL)
    print("\n".join(f"{p.kind} -> {p.rail}: {p.ohms:.1f} ohm ({p.n_licon} licon, "
                    f"{p.n_mcon} mcon, li1 {p.li_length:.2f} x {p.li_width:.2f} um), "
                    f"limit {_limit():g} ohm" for p in paths))
    assert f == {"ties": [], "nothing_else": [], "resistance": []}


@pytest.mark.parametrize("kind", ["nwell", "pwell"])
def test_tap_contacts_removed_fail(gds_dir, tmp_path, kind):
    bad = tmp_path / f"{CELL}_no_{kind}_contacts.gds"
    assert remove_tap_contacts(gds_dir / f"{CELL}.gds", bad, CELL, kind) > 0
    f = tapcheck.findings(bad, CELL, tmp_path / "run", _limit())
    assert f["ties"], f
    assert f["resistance"], f


def test_tap_stray_net_fails(gds_dir, tmp_path):
    bad = tapcheck.add_stray_net(gds_dir / f"{CELL}.gds", tmp_path / f"{CELL}_stray.gds", CELL)
    f = tapcheck.findings(bad, CELL, tmp_path / "run", _limit())
    assert f["nothing_else"], f


@pytest.mark.parametrize("factor,ok", [(0.99, True), (1.01, False), (math.inf, False)])
def test_tap_resistance_gate_twins(factor, ok):
    assert tapcheck.resistance_ok(_limit() * factor, _limit()) is ok

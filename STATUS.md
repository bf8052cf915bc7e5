# i8-char status (characterization engineer)

**Module split done** (d5db8ce): `kisym/bench.py` (the loaded ngspice deck: sources, loads, alter,
tran, vectors, static currents; results dataclasses), `kisym/comb.py` (combinational arcs, moved
unchanged: INV010/CLKBUF010 results equal to the bit), `kisym/seq.py` (flops),
`kisym/char.py` (orchestration: jobs, workers per corner and deck, max_capacitance, Liberty and
views; `char.Bench` keeps `cell()`/`figure()` for the sizing scripts).

**Liberty writer/reader for flops done**: `kisym/liberty.py` has `FF` (ff group), `Pin.clock`,
`min_pulse_width_high/low`, `Power(related_pin=None, when=...)` with 1-D tables (`pwr_in_N`
template over the slews), `Timing(timing_sense=None, timing_type='setup_rising'|'hold_rising'|...)`
with `rise_constraint`/`fall_constraint` over `cons_NxN` (`constrained_pin_transition` x
`related_pin_transition`, spec `char.constraint_slews`). `liberty.read()` returns
`cells[c]['ff'] = {'variables': [IQ, IQN], 'clocked_on', 'next_state', ...}`, pins' `clock`,
`min_pulse_width_*`, timing groups with `rise_constraint`/`fall_constraint` tables, internal_power
groups with `when` (1-D tables: `index_2 == []`, one row). `liberty.compare()` covers all of it.
Sample EDFF010 Liberty from the hand CDL (stub logic tests/cases/char/EDFF_logic.sym, tt, area
from a nominal 28 sites; not committed): `/tmp/charx/sample/kisym_EDFF010__tt_025C_3v30.lib`.
OpenSTA reads it and reports the library setup/hold time and the CK pulse-width check.

**ff corner added**: `ff_n40C_3v60 {process ff, -40 C, 3.60 V, rc min, rules.openrcx.sky130A.min.calibre}`
in spec.yaml (the combined lib has `.lib ff`), `limits.rise_fall_mismatch: 0.03`; views/lib has
`kisym__ff_n40C_3v60.lib` (INV010, CLKBUF010/020/040 from the extracted layout; tt and ss files
unchanged but for the header's criterion), views/verilog has the ff branch. Two-corner
assumptions fixed: tests/test_views_atomic.py (workers run `char.PARALLEL` = 2 at a time: the
interrupt tests wait for the first wave; the failing-worker test breaks the spec's last corner),
tests/test_signoff_magic_netgen.py (the spec's tt corner by process), README. Left to their
owners: sizing/clkbuf.py `CORNER = "tt_025C_3v30"` (sizing), docstrings in
tests/test_liberty_independent.py and tests/test_function.py ("both corners", "tt and ss").
Samples from the CDL at all three corners (not committed): /tmp/charx/sample/.

**Tests green** (this worktree): tests/test_char_seq.py + tests/test_inputs.py 171 passed (stage-2
flop tests on EDFF010 from its hand CDL while no flop is in the width map: the fixture switches to
the committed views and the session's `fresh` build once EDFF is mapped), tests/test_char.py 99
passed (three corners), tests/test_views_atomic.py and the changed test_signoff_magic_netgen
tests pass. EDFF010 characterization per corner on the hand CDL, two workers side by side on
the shared machine: tt 58 s, ss 58 s, ff 56 s (about 670 runs each: CK->Q 50 at 5 ps, searches
about 560 at 10 ps); INV010 + 3 CLKBUFs extracted: about 105 s per corner of which 40 s model
loads (one deck per cell). Known elsewhere: tests/test_liberty_independent.py fails at ff on
leakage (the independent bench's `.option klu` resolves the supply current at 1e-13 A only to
about 15 %: KLU and Sparse give 9.81e-14 vs 1.141e-13 A for INV010 A=0 at ff -40 C); kisym/verilog.py
(specify_delays) assumes every timing group has cell_rise, so `kisym views` fails on a flop until
the Verilog helper's flop model lands.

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

# i8-indep: independent sequential bench (issue 8, item 5)

Built (branch i8-indep, merged with main up to 6d3ee82):
- tests/bench/seqbench.py: plain `ngspice -b` decks; one flop alone per `tran` in a `.control`
  block (alter sources and load), each run from the operating point with the store node held by
  `.ic` at its bit; 10 ps step cap; leakage per state: a 1000 s Gear transient from the state
  held (settledness checked half way); per-session cache; decks split 4 ways, 2 at a time
- tests/bench/seqruns.py: the flop as the bench knows it (FLOPS), run recipes, the criterion
  (spec char.constraint_pushout / constraint_glitch)
- tests/bench/seqcheck.py: walker of a flop cell group (every entry; "unchecked" otherwise);
  MARGIN 25 ps for constraints and pulse widths (sharpness measured, see the comment)
- tests/bench/seqsearch.py + seqcase.py: own bisection; tests/cases/liberty/EDFF010__<corner>.lib
  written from the built cell's extraction (tt, ss, ff; the resized EDFF010 of main 6d3ee82)
- tests/test_liberty_sequential.py (@sequential, 221 tests at 3 corners, 124 s on 2 cores)
- libcheck: defers flop cells to seqcheck, knows the constraint and 1-D power templates, names
  a missing cell in its finding
- spec.yaml: tolerances.seq_energy_abs (1 fJ floor of a flop's pin energies)

Mode: session.flop_source uses the committed Liberty on the extraction as soon as every
corner's committed file has EDFF010; until then the hand files (rewrite them with
`PYTHONPATH=. python3 -m tests.bench.seqcase` whenever EDFF010's layout changes: ~30 min).

The characterizer's own output (main 6d3ee82, `kisym views` on the same extraction) fails:
min_pulse_width_high at every corner (kisym/seq.py pulse_trial tries q0=0 only: the Q-fall
capture needs 369/534/265 ps against 272/390/201), leakage at ff (LEAK_TSTOP 1 s has not
settled: 13 of 16 states 7-47 % off the 1000 s value), E's own power (data_toggle takes the
first deciding state, not the largest; E fall at ss 11 % above the bench in that same state),
CK rise power at ss 0.05 ns (+5.1 %).

# i8-indep: independent sequential bench (issue 8, item 5)

Built (branch i8-indep):
- tests/bench/seqbench.py: plain `ngspice -b` decks; one flop alone per `tran` in a `.control`
  block (alter sources and load; each run starts from the operating point with the store node
  held by `.ic` at its bit), 10 ps step cap; leakage as one DC point per state at the end of a
  deck (.nodeset on the store node, found from the netlist through the extraction's resistors);
  per-session cache; decks split 4 ways, 2 at a time
- tests/bench/seqruns.py: the flop as the bench knows it (FLOPS), run recipes, the criterion
  (spec char.constraint_pushout / constraint_glitch)
- tests/bench/seqcheck.py: walker of a flop cell group (every entry; "unchecked" otherwise);
  MARGIN 15 ps for constraints and pulse widths (measured sharpness, see the comment)
- tests/bench/seqsearch.py + seqcase.py: own bisection; writes tests/cases/liberty/EDFF010__*.lib
  from the built cell's extraction (the CDL before the layout)
- tests/test_liberty_sequential.py (@sequential): intact passes, CK->Q resim, constraint sense,
  mpw, next_state; damaged copies (halved, setup/hold swap, rise/fall swap, CK cap min-for-max,
  wrong next_state, clocked_on, CK->Q swap, pin power and leakage scaled), twins of each gate
- libcheck defers flop cells to seqcheck and knows the constraint and 1-D power templates
- spec.yaml: the char helper's char.constraint_* block copied verbatim (same lines, clean merge)

Mode: session.flop_source uses the committed Liberty on the extraction as soon as every corner's
committed file has EDFF010; until then the hand files (an ff one is needed once spec has ff:
`PYTHONPATH=. python3 -m tests.bench.seqcase ff_n40C_3v60`).

Cross-check of the char helper's sample (/tmp/charx/sample, hand CDL, tt): constraints, CK->Q
delays/transitions, caps, leakage, ff all pass; caught: min_pulse_width_high 152 ps (the Q-fall
capture needs 224 ps; 152 is the Q-rise case's), clock/E/D own power about 10 % low in the
E=0/Q=1 states, CK->Q rise_power at small loads 5-12 % high and not monotonic in load.

# i8-indep: independent sequential bench (issue 8, item 5)

Done (branch i8-indep):
- tests/bench/seqbench.py: plain `ngspice -b` decks; one flop alone per `tran` in a `.control`
  block (alter sources and load), 10 ps step cap; leakage as one DC point per state (.nodeset on
  the store node found from the netlist); per-session cache; decks split 4 ways, 2 at a time
- tests/bench/seqruns.py: the flop as the bench knows it (FLOPS), run recipes, the criterion
- tests/bench/seqcheck.py: walker of a flop cell group (every entry; "unchecked" otherwise);
  MARGIN 15 ps for constraints and pulse widths
- tests/bench/seqsearch.py + seqcase.py: own bisection; writes tests/cases/liberty/EDFF010__*.lib
- tests/test_liberty_sequential.py (@sequential): intact passes, CK->Q resim, constraint sense,
  mpw, next_state; damaged copies (halved, setup/hold swap, rise/fall swap, CK cap min-for-max,
  wrong next_state, clocked_on, CK->Q swap, power/leakage scaled), twins of each gate
- libcheck defers flop cells to seqcheck and knows the constraint and 1-D power templates
- spec.yaml: char.constraint_slews [0.05, 0.3, 1.0], char.constraint_pushout 0.10 (same
  names the char brief gives; take the char helper's values at merge)

Waiting for: the characterized EDFF010 Liberty (char) and cells/EDFF.sym (layout) in main;
then session.flop_source switches to the committed file on the extraction by itself.
Open: D/E capacitance (largest over states) and own power (mean over the states a `when`
selects) and CK->Q arc power (whole CK edge, less C*V^2) must match the characterizer's
definitions.

# i8-indep: independent sequential bench (issue 8, item 5)

- [x] tests/bench/seqbench.py: plain `ngspice -b` decks, one flop alone per `tran` in a
      `.control` block (alter sources/load), leakage as a DC point per state (.nodeset on the
      store node found from the netlist)
- [x] tests/bench/seqruns.py: the flops the bench knows, run recipes, the constraint criterion
- [x] tests/bench/seqcheck.py: the walker of a flop cell group (every entry, "unchecked" else)
- [x] tests/bench/seqsearch.py: own bisection (hand Liberty, margin study)
- [ ] tests/cases/liberty/EDFF010__<corner>.lib from tests/bench/seqcase.py (running)
- [ ] tests/test_liberty_sequential.py, mutators, twins
- [ ] switch to the committed Liberty + extraction when EDFF lands in main

# i8-layout status (EDFF010)

All cell tests green. cells/EDFF.sym builds EDFF010 at 28 sites (13.44 um; 29.9 with the TAP
share at 14 um), 28 transistors, three diffusion chains (two half-column breaks), six split
gates, no met2; map line `EDFF010 EDFF WPC=1.00 WNC=0.50 WPQ=1.50 WNQ=0.75 WPT=0.75 WNT=0.50
WPA=1.00 WPF=0.42 WNF=0.42`; hand CDL unchanged. Magic full DRC, the kit's KLayout deck and
drc/kisym_hv.drc at 0 between taps and in the abutment array; Netgen matches uniquely (28
devices, 20 nets); LEF regenerated, pins on shapes, antenna figures match Magic; XOR finds no
equal kit cell. test_signoff_cells, test_cells, test_lef, test_antenna, test_vocabulary,
test_inputs: 291 passed; test_xor: 16 passed (run from a copy beside /work/shared, since
../shared/kit is not beside a worktree under /work/wt). R7.3: tests/damage.py
edff_feedback_cut writes the copy with BB's recirculation to the mux cut; LVS catches it, a slot
short of a cut still matches. Vocabulary: half-column diffusion break (DCONT||DCONT), split
gates (two PCONTs a column, PCONT|PCONT, npc merged), widths onto a split gate's contact refused
at the map line.

---

# i8-verilog status (verification: the flop's Verilog model and its function test)

- [x] kisym/verilog.py writes a flop (Logic kind 'seq') from its Logic: stored bit, notifier,
      clear/preset; CK->Q paths, $setuphold/$recrem/$width limits as specparams per corner from
      the Liberty at the figure point; checks armed where the pin decides the state; the same
      checks by hand under `__ICARUS__` (Icarus 13 parses timing checks but does not run them);
      the Liberty's ff group (when the reader gives it) must equal the description's.
      kisym/liberty.py untouched: its reader already keeps constraint tables and pin attributes.
- [x] hand Liberty cases: tests/cases/verilog/edff010__<corner>.lib (tt/ss/ff), sdffr010 (tt),
      stubs edff_stub.sym / sdffr_stub.sym.
- [x] tests/bench: vread (checks, specparams, Liberty constraints), seqstim (stimulus from the
      Logic), seqchecks (model in Icarus: windows, delays), seqfunc (spice vs model).
- [x] tests/test_verilog_seq.py (stage 2): 59 tests, ~3 s.  test_committed_model_holds_the_liberty
      is red until the committed views carry EDFF010 (char's Liberty, lead's regeneration).
- [x] tests/test_function_seq.py (stage 1): extracted EDFF010 (R+C) vs the committed model at every
      corner; R7.3 on damage.edff_feedback_cut extracted: fails the hold check (held 1 and held 0)
      at tt/ss/ff; delay twins.  ~30 s.  Red until views carry EDFF010 (model module missing).
      Checked against a scratch model with the extracted CK->Q: 12 passed.
- Hold check: a plain hold does not catch the cut (the floating mux/master keep the bit as charge
  for ms: 10 ms at tt, 1 ms at ss lose it; ff -40 C not in 3 s); excursions (the inputs load the
  other value between edges and return in time) catch it at every corner within ns.
- ngspice-45 trapezoidal stalls ("timestep too small") at enable edges of EDFF (hand CDL, even
  intact) under some step limits; the function deck uses method=gear.
- Extracted EDFF010 CK->Q at 0.1 ns/10 fF: tt 638/647 ps, ss 901/924, ff 473/474 (rise/fall);
  the hand CDL without parasitics gives 368/389 at tt.

---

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

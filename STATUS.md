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
      checks by hand under `__ICARUS__` (Icarus parses timing checks but does not run them).
      No change to kisym/liberty.py was needed: its reader already keeps constraint tables and
      pin attributes (min_pulse_width_*).
- [x] hand Liberty of EDFF010 (tests/cases/verilog/edff010__<corner>.lib, tt/ss/ff) + stub sym.
- [x] tests/bench: vread reads checks/specparams and the Liberty's constraints; seqstim (stimulus
      from the Logic), seqchecks (model in Icarus: windows, delays), seqfunc (spice vs model).
- [x] tests/test_verilog_seq.py (stage 2, `sequential`): 57 tests, ~2 s.
- [ ] tests/test_function_seq.py: function after extraction at every corner; R7.3 feedback cut.
      Developed on the hand CDL (intact passes, cut fails the hold check at tt/ss/ff).
- waiting for: cells/EDFF.sym (layout), char's Liberty with EDFF (views), GDS damage.

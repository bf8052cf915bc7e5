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

# i8-sizing status

- [x] kit hvl cells found from a git worktree (kisym/kit.py `_main_checkout`, test_xor updated)
- [x] spec.yaml: ff_n40C_3v60, limits.rise_fall_mismatch 0.03, char.constraint_pushout 0.10,
      limits.edff_sites 30
- [x] sizing/flopbench.py: libngspice flop bench, many flops per deck; dfxtp_1 at tt reproduces
      the notes (562.6/660.6 ps, 176.8 fJ, 3.05 fF, setup 141/190, hold -75/-60 ps)
- [x] sizing/EDFF_cdl.md: pre-layout sweep on the hand CDL
- [x] sizing/edff.py on the extracted layout, 182 candidates (EDFF.md, EDFF.png): chosen
      WPC=0.90 WNC=0.70 WPQ=1.50 WNQ=0.75; map, CDL, LEF updated; EDFF cell tests green
- [x] sizing/EDFF_vs_kit.md (extracted, every corner) with the goals
- [x] tests/test_goals.py: sites (met, 29.9), slower CK->Q (met, 608 vs 661 ps), CK energy
      (missed: 233.0 vs 176.8 fJ, GAPS row), balance at every corner (met, worst 1.1 %); twins;
      each broken in a scratch copy goes red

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

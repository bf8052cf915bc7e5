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

# i8-block status (routed block, register, CTS)

- Block: a register of spec block.register (12) flops, roles from next_state (chain pins /
  control pins), reg_d -> chain -> reg_q<k>, controls reg_<PIN><k> shared by block.enable_groups (4).
- CTS: clock_tree_synthesis -buf_list <CLOCKCELL cells> -root_buf <strongest> -dont_use_dummy_load,
  repair_clock_nets, set_propagated_clock, detailed_placement.  Workaround: OpenROAD 26Q2 CTS needs a
  resizer data buffer; the P&R run reads the Liberty without is_clock_cell and sets a clock-buffer
  name pattern matching no cell.  Sign-off STA reads the Liberty unchanged.
- spec.yaml: ff_n40C_3v60 corner (same line as the char helper's), block.register, enable_groups,
  setup_corners [tt, ss], hold_corners [ff].
- STA: setup gated at setup corners, hold at hold corners, slew/cap/SPEF at all; skew (derated, setup
  and hold) and arrival spread (no derate) recorded per corner.
- On the real EDFF010 layout (main, merged) with a stand-in EDFF010 Liberty cell (scratch): block ok,
  0 route violations, DRC 0/0/0, LVS match, setup tt +4.02 ns / ss +3.23 ns, hold ff +0.23 ns,
  CTS 3x CLKBUF040 (root + 2 leaves, 5/7 flops), skew setup 55/77/38 ps (tt/ss/ff, derated), arrival
  spread 21/29/15 ps (no derate); flow 91 s (extraction 43 s, CTS 17 s); tests/test_block.py +
  test_spec_consistency.py 106 passed in 157 s.
- Hold repair: none needed (hand-CDL estimate at ff: CK->Q ~0.28 ns, hold ~ -0.04 ns).
- Waiting: EDFF010's Liberty at tt/ss/ff (char helper) in main, then rerun on the committed views.

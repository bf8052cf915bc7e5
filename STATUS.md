# i8-layout status (EDFF010)

DRC clean, LVS clean: cells/EDFF.sym builds EDFF010 at 28 sites (13.44 um), 28 transistors, map
line `EDFF010 EDFF WPC WNC WPQ WNQ WPT WNT WPA WPF WNF` in cells/widths.map. Magic full DRC, the
kit's KLayout deck and drc/kisym_hv.drc: 0 errors between taps; Netgen: circuits match uniquely
against the hand CDL (unchanged). views/lef/kisym.lef regenerated. The EDFF cases of
test_signoff_cells, test_cells, test_lef, test_xor, test_antenna, test_vocabulary pass
(test_twin_inner_node_cut_is_caught now counts as inner nodes the CDL nets that join a gate to a
source/drain, as damage.inner_nets does). Still to do: the abutment array and the whole files,
the vocabulary tests, the feedback-cut helper. Vocabulary: contact columns with no gate between
stand at least DCONT||DCONT (0.59 um) apart (a break written half a column wide), two PCONTs of
one column (a split gate) stand PCONT|PCONT (0.50 um) apart with their npc merged.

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

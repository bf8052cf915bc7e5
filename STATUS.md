# STATUS (i8-block)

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
- Developed on stand-in EDFF010 views (scratch, /tmp/blk/views, stub Logic): route 0 violations, STA
  met at all corners (hold ff +0.23 ns), CTS 3x CLKBUF040.  DRC/LVS wait for the real EDFF010 GDS.
- Waiting: real EDFF010 (cells/EDFF.sym, GDS) and its Liberty at tt/ss/ff in main.

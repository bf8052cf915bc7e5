# i8-sizing status

- [x] kit hvl cells found from a git worktree (kisym/kit.py `_main_checkout`, test_xor updated)
- [x] spec.yaml: ff_n40C_3v60 corner, limits.rise_fall_mismatch 0.03, char.constraint_pushout 0.10
- [x] sizing/flopbench.py: libngspice flop bench, many flops per deck (CK->Q, setup/hold
      searches in lockstep, CK cap, CK energy with Q still). dfxtp_1 at tt reproduces the
      notes (562.6/660.6 ps, 176.8 fJ, 3.05 fF, setup 141/190, hold -75/-60 ps).
- [ ] sizing/kit_dff.py -> sizing/EDFF_vs_kit.md (hand CDL first, then extracted layout)
- [ ] sizing/edff.py sweep (pre-layout on the CDL; then extracted) -> EDFF.md, EDFF.png
- [ ] goals in tests/test_goals.py, GAPS rows if missed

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

# i8-layout status (EDFF010)

Buildable: cells/EDFF.sym parses and builds (`kisym gds -o DIR EDFF010`), 28 sites (13.44 um), 28
transistors, map line `EDFF010 EDFF ...` in cells/widths.map. Sign-off (DRC/LVS) not yet run on
it; views/lef not yet regenerated. Vocabulary: contact columns with no gate between them stand at
least DCONT||DCONT (0.59 um) apart (a diffusion break written half a column wide), and two
PCONTs in one column (a split gate) stand PCONT|PCONT (0.50 um) apart with their npc merged.

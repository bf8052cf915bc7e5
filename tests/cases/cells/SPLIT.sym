# SPLIT: a test structure for the vocabulary, not a library cell.  A transmission-gate 2:1 mux:
# EN = !E on its own diffusion, a diffusion break written half a column wide (2.00 | 2.50: the
# rows stand DCONT||DCONT apart), then two transmission gates sharing Y whose P and N gates are
# on two nets (split gates: two PCONTs in one column, PCONT|PCONT apart, their npc merged).  E
# and EN cross between the two columns on met1 tracks above (8.5, 9.5) and below (1.5, 2.5) the
# gap, reached by li1 over the transistors.  Y is a pass-gate node (no restoring stage): the
# structure is signed off for DRC and LVS only.
@BEGIN SPLIT
BOUNDARY 0.50,0.00 5.00,11.00
MOSGRID P 9.60 TOP WP
MOSGRID N 1.45 BOTTOM WN
RAIL VGND 0.00
RAIL VPWR 11.00
NWELL 0.50,4.65 5.00,11.00
PSELECT 0.50,4.65 5.00,11.00
NSELECT 0.50,0.00 5.00,4.65
HVNTM 0.50,1.446 5.00,3.488
# EN = !E
PDCONT 1.00,P_BOTTOM 1.00,P_TOP
NDCONT 1.00,N_BOTTOM 1.00,N_TOP
LI 1.00,N_MIDDLE 1.00,P_MIDDLE
PMOS 1.50,P_MIDDLE
NMOS 1.50,N_MIDDLE
POLY 1.50,N_TOP 1.50,P_BOTTOM
PCONT 1.50,4.32
PDCONT 2.00,P_BOTTOM 2.00,P_TOP
NDCONT 2.00,N_BOTTOM 2.00,N_TOP
LI 2.00,P_MIDDLE 2.00,11.00
LI 2.00,0.00 2.00,N_MIDDLE
# break; A -> Y (P gate EN, N gate E), B -> Y (P gate E, N gate EN)
PDCONT 2.50,P_BOTTOM 2.50,P_TOP
NDCONT 2.50,N_BOTTOM 2.50,N_TOP
LI 2.50,N_MIDDLE 2.50,P_MIDDLE
PMOS 3.00,P_MIDDLE
NMOS 3.00,N_MIDDLE
POLY 3.00,P_BOTTOM 3.00,5.20
POLY 3.00,N_TOP 3.00,3.85
PCONT 3.00,3.85
PCONT 3.00,5.20
PDCONT 3.50,P_BOTTOM 3.50,P_TOP
NDCONT 3.50,N_BOTTOM 3.50,N_TOP
LI 3.50,N_MIDDLE 3.50,P_MIDDLE
PMOS 4.00,P_MIDDLE
NMOS 4.00,N_MIDDLE
POLY 4.00,P_BOTTOM 4.00,5.20
POLY 4.00,N_TOP 4.00,3.85
PCONT 4.00,3.85
PCONT 4.00,5.20
PDCONT 4.50,P_BOTTOM 4.50,P_TOP
NDCONT 4.50,N_BOTTOM 4.50,N_TOP
LI 4.50,N_MIDDLE 4.50,P_MIDDLE
# E: its gate up to 8.5 (P gate 4.00) and down to 1.5 (N gate 3.00)
LI 1.50,1.50 1.50,8.50
MCON 1.50,8.50
MCON 1.50,1.50
M1W 1.50,8.50 4.00,8.50
LI 4.00,5.20 4.00,8.50
MCON 4.00,8.50
M1W 1.50,1.50 3.00,1.50
LI 3.00,3.85 3.00,1.50
MCON 3.00,1.50
# EN: its row on 9.5 (P gate 3.00) and on 2.5 (N gate 4.00)
MCON 1.00,9.50
M1W 1.00,9.50 3.00,9.50
LI 3.00,5.20 3.00,9.50
MCON 3.00,9.50
MCON 1.00,2.50
M1W 1.00,2.50 4.00,2.50
LI 4.00,3.85 4.00,2.50
MCON 4.00,2.50
# pins
MCON 1.50,4.32
MCON 2.50,4.50
MCON 3.50,5.50
MCON 4.50,4.50
PIN E 1.50C,3.50C 1.50C,6.50C
PIN A 2.50C,3.50C 2.50C,6.50C
PIN Y 3.50C,3.50C 3.50C,7.50C
PIN B 4.50C,3.50C 4.50C,6.50C
INPUT A
INPUT B
INPUT E
OUTPUT Y = (A&E)|(B&!E)
ARC A Y positive_unate
ARC B Y positive_unate
ARC E Y non_unate
@END

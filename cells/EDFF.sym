# EDFF: positive-edge master-slave flop with a 2:1 enable mux before the master (E=1 loads D,
# E=0 recirculates the stored bit BB).  Hand schematic: views/cdl/EDFF010.cdl.
# Three diffusion chains along the row, each P gate over its N gate (the fewest chains the
# circuit allows: six nets end a chain, EN CKN CKP D M Q):
#   1. EN | E | VDD | B | BB | EN/E(MF) | M          enable inverter, slave inverter, mux leg BB->M
#   2. D | E/EN(MD) | M | CKP/CKN(TM) | A | CKN/CKP AB | VDD | BB CKP/CKN | B | CKN/CKP(TS) | AB
#      | A | VDD | B | Q                              mux leg D->M, master, slave, output inverter
#   3. CKP | CKN | VDD | CK | CKN                     clock inverters
# A split gate (P and N gates on two nets) has two poly contacts in the gap, one over the other
# (PCONT|PCONT); the upper one's li1 runs up over the PMOS to a met1 track in the P band (8.5,
# 9.5), the lower one's down over the NMOS to a track in the N band (1.5, 2.5).  So the two
# nets every split gate carries (E/EN in chain 1 and the mux, CKN/CKP in chain 2) run on those
# four tracks, and the nets between stages (BB, B, A, AB) on the middle tracks 4.5 to 7.5,
# above and below the short pin stripes.  No met2.  Poly contacts: a whole gate's in the gap at
# 4.32, a split gate's lower one (N gate) at 3.85 and upper one (P gate) at 5.20.
# Regions, one key each (a column's shared row takes the region of each neighbour):
#   PC/NC clock inverters; PQ/NQ output inverter; PT/NT mux and transmission gates (PT also the
#   EN and BB inverters' PMOS, NT the AB inverter's NMOS); PA the AB inverter's PMOS; PF/NF the
#   feedback stacks (NF also the EN and BB inverters' NMOS).
# x: cell-grid units (contact columns on integers, gates on halves; a break stands half a
# column wide and takes the DCONT||DCONT pitch); y: met1-track units (11 per row).
@BEGIN EDFF
BOUNDARY 0.50,0.00 16.50,11.00
MOSGRID PT 9.60 TOP WPT
MOSGRID NT 1.45 BOTTOM WNT
MOSGRID PA 9.60 TOP WPA
MOSGRID PF 9.60 TOP WPF
MOSGRID NF 1.45 BOTTOM WNF
MOSGRID PQ 9.60 TOP WPQ
MOSGRID NQ 1.45 BOTTOM WNQ
MOSGRID PC 9.60 TOP WPC
MOSGRID NC 1.45 BOTTOM WNC
RAIL VGND 0.00
RAIL VPWR 11.00
NWELL 0.50,4.65 16.50,11.00
PSELECT 0.50,4.65 16.50,11.00
NSELECT 0.50,0.00 16.50,4.65
HVNTM 0.50,1.446 16.50,3.488
#
# ---- chain 1: EN = !E (gate 1.50), BB = !B (gate 2.50), mux leg BB -> M (gate 3.50: P E, N EN)
PDCONT 1.00,PT_BOTTOM 1.00,PT_TOP
NDCONT 1.00,NF_BOTTOM 1.00,NF_TOP
LI 1.00,NF_MIDDLE 1.00,PT_MIDDLE
PMOS 1.50,PT_MIDDLE
NMOS 1.50,NF_MIDDLE
POLY 1.50,NF_TOP 1.50,PT_BOTTOM
PCONT 1.50,4.32
PDCONT 2.00,PT_BOTTOM 2.00,PT_TOP
NDCONT 2.00,NF_BOTTOM 2.00,NF_TOP
LI 2.00,PT_MIDDLE 2.00,11.00
LI 2.00,0.00 2.00,NF_MIDDLE
PMOS 2.50,PT_MIDDLE
NMOS 2.50,NF_MIDDLE
POLY 2.50,NF_TOP 2.50,PT_BOTTOM
PCONT 2.50,4.32
PDCONT 3.00,PT_BOTTOM 3.00,PT_TOP
NDCONT 3.00,NF_BOTTOM 3.00,NF_TOP
NDCONT 3.00,NT_BOTTOM 3.00,NT_TOP
LI 3.00,NT_MIDDLE 3.00,PT_MIDDLE
PMOS 3.50,PT_MIDDLE
NMOS 3.50,NT_MIDDLE
POLY 3.50,PT_BOTTOM 3.50,5.20
POLY 3.50,NT_TOP 3.50,3.85
PCONT 3.50,3.85
PCONT 3.50,5.20
PDCONT 4.00,PT_BOTTOM 4.00,PT_TOP
NDCONT 4.00,NT_BOTTOM 4.00,NT_TOP
LI 4.00,NT_MIDDLE 4.00,PT_MIDDLE
#
# ---- chain 2: mux leg D -> M (gate 5.00: P EN, N E), master TG M -> A (6.00: P CKP, N CKN),
# master feedback A <- AB (7.00: P CKN, N CKP; 8.00: AB), slave feedback B <- BB (9.00: BB;
# 10.00: P CKP, N CKN), slave TG AB -> B (11.00: P CKN, N CKP), AB = !A (12.00), Q = !B (13.00)
PDCONT 4.50,PT_BOTTOM 4.50,PT_TOP
NDCONT 4.50,NT_BOTTOM 4.50,NT_TOP
LI 4.50,NT_MIDDLE 4.50,PT_MIDDLE
PMOS 5.00,PT_MIDDLE
NMOS 5.00,NT_MIDDLE
POLY 5.00,PT_BOTTOM 5.00,5.20
POLY 5.00,NT_TOP 5.00,3.85
PCONT 5.00,3.85
PCONT 5.00,5.20
PDCONT 5.50,PT_BOTTOM 5.50,PT_TOP
NDCONT 5.50,NT_BOTTOM 5.50,NT_TOP
LI 5.50,NT_MIDDLE 5.50,PT_MIDDLE
PMOS 6.00,PT_MIDDLE
NMOS 6.00,NT_MIDDLE
POLY 6.00,PT_BOTTOM 6.00,5.20
POLY 6.00,NT_TOP 6.00,3.85
PCONT 6.00,3.85
PCONT 6.00,5.20
PDCONT 6.50,PT_BOTTOM 6.50,PT_TOP
PDCONT 6.50,PF_BOTTOM 6.50,PF_TOP
NDCONT 6.50,NT_BOTTOM 6.50,NT_TOP
NDCONT 6.50,NF_BOTTOM 6.50,NF_TOP
LI 6.50,NT_MIDDLE 6.50,PT_MIDDLE
PMOS 7.00,PF_MIDDLE
NMOS 7.00,NF_MIDDLE
POLY 7.00,PF_BOTTOM 7.00,5.20
POLY 7.00,NF_TOP 7.00,3.85
PCONT 7.00,3.85
PCONT 7.00,5.20
PMOS 8.00,PF_MIDDLE
NMOS 8.00,NF_MIDDLE
POLY 8.00,NF_TOP 8.00,PF_BOTTOM
PCONT 8.00,4.32
PDCONT 8.50,PF_BOTTOM 8.50,PF_TOP
NDCONT 8.50,NF_BOTTOM 8.50,NF_TOP
LI 8.50,PF_MIDDLE 8.50,11.00
LI 8.50,0.00 8.50,NF_MIDDLE
PMOS 9.00,PF_MIDDLE
NMOS 9.00,NF_MIDDLE
POLY 9.00,NF_TOP 9.00,PF_BOTTOM
PCONT 9.00,4.32
PMOS 10.00,PF_MIDDLE
NMOS 10.00,NF_MIDDLE
POLY 10.00,PF_BOTTOM 10.00,5.20
POLY 10.00,NF_TOP 10.00,3.85
PCONT 10.00,3.85
PCONT 10.00,5.20
PDCONT 10.50,PF_BOTTOM 10.50,PF_TOP
PDCONT 10.50,PT_BOTTOM 10.50,PT_TOP
NDCONT 10.50,NF_BOTTOM 10.50,NF_TOP
NDCONT 10.50,NT_BOTTOM 10.50,NT_TOP
LI 10.50,NT_MIDDLE 10.50,PT_MIDDLE
PMOS 11.00,PT_MIDDLE
NMOS 11.00,NT_MIDDLE
POLY 11.00,PT_BOTTOM 11.00,5.20
POLY 11.00,NT_TOP 11.00,3.85
PCONT 11.00,3.85
PCONT 11.00,5.20
PDCONT 11.50,PT_BOTTOM 11.50,PT_TOP
PDCONT 11.50,PA_BOTTOM 11.50,PA_TOP
NDCONT 11.50,NT_BOTTOM 11.50,NT_TOP
LI 11.50,NT_MIDDLE 11.50,PA_MIDDLE
PMOS 12.00,PA_MIDDLE
NMOS 12.00,NT_MIDDLE
POLY 12.00,NT_TOP 12.00,PA_BOTTOM
PCONT 12.00,4.32
PDCONT 12.50,PA_BOTTOM 12.50,PA_TOP
PDCONT 12.50,PQ_BOTTOM 12.50,PQ_TOP
NDCONT 12.50,NT_BOTTOM 12.50,NT_TOP
NDCONT 12.50,NQ_BOTTOM 12.50,NQ_TOP
LI 12.50,PA_MIDDLE 12.50,11.00
LI 12.50,0.00 12.50,NT_MIDDLE
PMOS 13.00,PQ_MIDDLE
NMOS 13.00,NQ_MIDDLE
POLY 13.00,NQ_TOP 13.00,PQ_BOTTOM
PCONT 13.00,4.32
PDCONT 13.50,PQ_BOTTOM 13.50,PQ_TOP
NDCONT 13.50,NQ_BOTTOM 13.50,NQ_TOP
LI 13.50,NQ_MIDDLE 13.50,PQ_MIDDLE
#
# ---- chain 3: CKP = !CKN (gate 14.50), CKN = !CK (gate 15.50)
PDCONT 14.00,PC_BOTTOM 14.00,PC_TOP
NDCONT 14.00,NC_BOTTOM 14.00,NC_TOP
LI 14.00,NC_MIDDLE 14.00,PC_MIDDLE
PMOS 14.50,PC_MIDDLE
NMOS 14.50,NC_MIDDLE
POLY 14.50,NC_TOP 14.50,PC_BOTTOM
PCONT 14.50,4.32
PDCONT 15.00,PC_BOTTOM 15.00,PC_TOP
NDCONT 15.00,NC_BOTTOM 15.00,NC_TOP
LI 15.00,PC_MIDDLE 15.00,11.00
LI 15.00,0.00 15.00,NC_MIDDLE
PMOS 15.50,PC_MIDDLE
NMOS 15.50,NC_MIDDLE
POLY 15.50,NC_TOP 15.50,PC_BOTTOM
PCONT 15.50,4.32
PDCONT 16.00,PC_BOTTOM 16.00,PC_TOP
NDCONT 16.00,NC_BOTTOM 16.00,NC_TOP
LI 16.00,NC_MIDDLE 16.00,PC_MIDDLE
#
# ---- E and EN (tracks 8.5/9.5 above, 1.5/2.5 below, left of the clocks)
# E: the pin's gate (1.50) up to track 8.5 (mux P gate 3.50) and down to 1.5 (mux N gate 5.00)
LI 1.50,1.50 1.50,8.50
MCON 1.50,8.50
MCON 1.50,1.50
M1W 1.50,8.50 3.50,8.50
LI 3.50,5.20 3.50,8.50
MCON 3.50,8.50
M1W 1.50,1.50 5.00,1.50
LI 5.00,3.85 5.00,1.50
MCON 5.00,1.50
# EN: its row (1.00) on track 9.5 to the mux P gate 5.00, on 2.5 to the mux N gate 3.50
MCON 1.00,9.50
M1W 1.00,9.50 5.00,9.50
LI 5.00,5.20 5.00,9.50
MCON 5.00,9.50
MCON 1.00,2.50
M1W 1.00,2.50 3.50,2.50
LI 3.50,3.85 3.50,2.50
MCON 3.50,2.50
# M: the mux output's two rows, over D's row on track 8.5
MCON 4.00,8.50
MCON 5.50,8.50
M1W 4.00,8.50 5.50,8.50
#
# ---- CKN and CKP (tracks 8.5/9.5 above, 1.5/2.5 below, right of the mux)
# CKP: its row (14.00) on 8.5 to the P gates 6.00, 10.00 and on 2.5 to the N gates 7.00, 11.00
MCON 14.00,8.50
M1W 6.00,8.50 14.00,8.50
LI 6.00,5.20 6.00,8.50
MCON 6.00,8.50
LI 10.00,5.20 10.00,8.50
MCON 10.00,8.50
MCON 14.00,2.50
M1W 7.00,2.50 14.00,2.50
LI 7.00,3.85 7.00,2.50
MCON 7.00,2.50
LI 11.00,3.85 11.00,2.50
MCON 11.00,2.50
# CKN: its row (16.00) on 9.5 to the P gates 7.00, 11.00 and the CKP inverter (14.50), on 1.5
# to the N gates 6.00, 10.00
MCON 16.00,9.50
M1W 7.00,9.50 16.00,9.50
LI 7.00,5.20 7.00,9.50
MCON 7.00,9.50
LI 11.00,5.20 11.00,9.50
MCON 11.00,9.50
LI 14.50,4.32 14.50,9.50
MCON 14.50,9.50
MCON 16.00,1.50
M1W 6.00,1.50 16.00,1.50
LI 6.00,3.85 6.00,1.50
MCON 6.00,1.50
LI 10.00,3.85 10.00,1.50
MCON 10.00,1.50
#
# ---- nets between stages, middle tracks
# AB (track 4.5): its row 11.50 to the master feedback gate 8.00
MCON 11.50,4.50
LI 8.00,4.32 8.00,4.50
MCON 8.00,4.50
M1W 8.00,4.50 11.50,4.50
# A (5.5): its row 6.50 to the AB inverter 12.00
MCON 6.50,5.50
LI 12.00,4.32 12.00,5.50
MCON 12.00,5.50
M1W 6.50,5.50 12.00,5.50
# BB (6.5): its row 3.00 to the slave feedback gate 9.00
MCON 3.00,6.50
LI 9.00,4.32 9.00,6.50
MCON 9.00,6.50
M1W 3.00,6.50 9.00,6.50
# B (7.5): the BB inverter 2.50, its row 10.50, the output inverter 13.00
LI 2.50,4.32 2.50,7.50
MCON 2.50,7.50
MCON 10.50,7.50
LI 13.00,4.32 13.00,7.50
MCON 13.00,7.50
M1W 2.50,7.50 13.00,7.50
#
# ---- pins
MCON 1.50,4.32
MCON 4.50,4.50
MCON 13.50,5.50
MCON 15.50,4.32
PIN E 1.50C,3.50C 1.50C,6.50C
PIN D 4.50C,3.50C 4.50C,5.50C
PIN Q 13.50C,3.50C 13.50C,7.50C
PIN CK 15.50C,3.50C 15.50C,6.50C
# logic, stated once: Liberty, Verilog, LEF directions, function tests and the block read it
INPUT D
INPUT E
CLOCK CK rising
STATE IQ = (D&E)|(IQ&!E)
OUTPUT Q = IQ
ARC CK Q rising_edge
SETUPHOLD D CK
SETUPHOLD E CK
PULSE CK HIGH LOW
@END

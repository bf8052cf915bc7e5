# EDFF010's logic lines as the issue states them, on a stub layout (one PMOS, one NMOS, a PIN per signal):
# the characterizer's EDFF010 until cells/EDFF.sym is drawn (tests/test_char_seq.py).
@BEGIN EDFF
BOUNDARY 0.50,0.00 2.50,11.00
MOSGRID P 9.60 TOP WP
MOSGRID N 1.45 BOTTOM WN
RAIL VGND 0.00
RAIL VPWR 11.00
PMOS 1.50,P_MIDDLE
NMOS 1.50,N_MIDDLE
PIN D 1.50C,3.50C 1.50C,6.50C
PIN E 1.50C,3.50C 1.50C,6.50C
PIN CK 1.50C,3.50C 1.50C,6.50C
PIN Q 1.50C,3.50C 1.50C,6.50C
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

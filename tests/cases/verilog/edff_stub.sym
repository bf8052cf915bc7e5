# EDFF's logic lines as the description states them (cells/EDFF.sym), on a stub layout: the
# Verilog tests write a flop's model from a hand Liberty before the cell is in the width map.
@BEGIN EDFF
BOUNDARY 0.50,0.00 2.50,11.00
NMOS 1.50,1.00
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

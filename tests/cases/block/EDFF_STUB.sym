# A flop's logic lines for the block's register rule (kisym.block.register_roles): EDFF's, on a
# stub of one device.  D is followed positively by the next state (the chain pin), E is not
# (an enable, from a block pin).
@BEGIN EDFF_STUB
BOUNDARY 0.50,0.00 2.50,11.00
NMOS 1.50,1.45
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

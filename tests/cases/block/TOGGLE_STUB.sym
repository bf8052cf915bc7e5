# A toggle flop on a stub of one device: its next state follows T neither way for every state
# (T ^ IQ), so it has no chain pin and cannot stand in the block's register.
@BEGIN TOGGLE_STUB
BOUNDARY 0.50,0.00 2.50,11.00
NMOS 1.50,1.45
PIN T 1.50C,3.50C 1.50C,6.50C
PIN CK 1.50C,3.50C 1.50C,6.50C
PIN Q 1.50C,3.50C 1.50C,6.50C
INPUT T
CLOCK CK rising
STATE IQ = T^IQ
OUTPUT Q = IQ
ARC CK Q rising_edge
SETUPHOLD T CK
@END

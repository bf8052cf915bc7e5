# A mux-scan flop with an active-low clear, on a stub of one device: D and SI are followed
# positively (chain pins), SE selects (not unate: a block pin), RN is the asynchronous clear
# (absent from next_state: a block pin); QN is not the state.
@BEGIN SCAN_STUB
BOUNDARY 0.50,0.00 2.50,11.00
NMOS 1.50,1.45
PIN D 1.50C,3.50C 1.50C,6.50C
PIN SE 1.50C,3.50C 1.50C,6.50C
PIN SI 1.50C,3.50C 1.50C,6.50C
PIN RN 1.50C,3.50C 1.50C,6.50C
PIN CK 1.50C,3.50C 1.50C,6.50C
PIN QN 1.50C,3.50C 1.50C,6.50C
PIN Q 1.50C,3.50C 1.50C,6.50C
INPUT D
INPUT SE
INPUT SI
INPUT RN
CLOCK CK rising
STATE IQ = (SE&SI)|(!SE&D)
CLEAR !RN
OUTPUT QN = !IQ
OUTPUT Q = IQ
ARC CK Q rising_edge
ARC CK QN rising_edge
ARC RN Q clear
ARC RN QN clear
SETUPHOLD D CK
SETUPHOLD SE CK
SETUPHOLD SI CK
RECREM RN CK
PULSE CK HIGH LOW
@END

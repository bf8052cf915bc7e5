# SDFFR's logic lines (a scan flop with an active-low clear) on a stub layout: the Verilog
# writer and the flop stimulus are written from the Logic, and this case holds them to it for a
# second flop before SDFFR's description exists.
@BEGIN SDFFR
BOUNDARY 0.50,0.00 2.50,11.00
NMOS 1.50,1.00
PIN D 1.50C,3.50C 1.50C,6.50C
PIN SI 1.50C,3.50C 1.50C,6.50C
PIN SE 1.50C,3.50C 1.50C,6.50C
PIN RN 1.50C,3.50C 1.50C,6.50C
PIN CK 1.50C,3.50C 1.50C,6.50C
PIN Q 1.50C,3.50C 1.50C,6.50C
INPUT D
INPUT SI
INPUT SE
INPUT RN
CLOCK CK rising
STATE IQ = (D&!SE)|(SI&SE)
CLEAR !RN
OUTPUT Q = IQ
ARC CK Q rising_edge
ARC RN Q clear
SETUPHOLD D CK
SETUPHOLD SI CK
SETUPHOLD SE CK
RECREM RN CK
PULSE CK HIGH LOW
@END

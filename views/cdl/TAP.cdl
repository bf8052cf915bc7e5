* TAP: n-tap to VPWR and p-tap to VGND, no devices. Written by hand.
.SUBCKT TAP VGND VPWR
.ENDS TAP

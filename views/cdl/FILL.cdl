* FILL: one site of rails, well and selects, no device. Written by hand.
.SUBCKT FILL VGND VPWR
.ENDS FILL

* TAP: n-tap to VPWR and p-tap to VGND, no devices. Written as source, not derived from a layout.
.SUBCKT TAP VGND VPWR
.ENDS TAP

* FILL: one site of rails, well and selects, no device. Written as source, not derived from a layout.
.SUBCKT FILL VGND VPWR
.ENDS FILL

# FILL: one site of well, implant and rails, no device, so that a placement gap of any width
# keeps the nwell and the selects of its neighbours continuous.  Its hvntm is widened past the
# cell edges to hvntm.1 (0.70), so it is wide enough even between two taps.
@BEGIN FILL
BOUNDARY 0.50,0.00 1.00,11.00
RAIL VGND 0.00
RAIL VPWR 11.00
NWELL 0.50,4.65 1.00,11.00
PSELECT 0.50,4.65 1.00,11.00
NSELECT 0.50,0.00 1.00,4.65
HVNTM 0.50,1.446 1.00,3.473
@END

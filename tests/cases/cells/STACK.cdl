* STACK: test structure (tests/cases/cells/STACK.sym). Written as source, not derived from the layout.
.SUBCKT STACK A B VGND VNB VPB VPWR Z
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XP2 Y B n1 VPB sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XN1 n2 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XN2 Y B n2 VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XP3 Z Y VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XN3 Z Y VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
.ENDS STACK

* CLKBUF040: clock buffer, quadruple drive (040), stage 2 in four fingers. Written as source, not derived from the layout.
* Sized by sizing/clkbuf.py (sizing/CLKBUF.md). Ports in kit order: inputs, power, ground,
* body, outputs. X: stage 1 output, stage 2 input.
.SUBCKT CLKBUF040 A VGND VNB VPB VPWR Y
XMP1_0 X A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.25 L=0.5
XMN1_0 X A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMP2_0 Y X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5
XMN2_0 Y X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.45 L=0.5
XMP2_1 Y X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5
XMN2_1 Y X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.45 L=0.5
XMP2_2 Y X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5
XMN2_2 Y X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.45 L=0.5
XMP2_3 Y X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5
XMN2_3 Y X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.45 L=0.5
.ENDS CLKBUF040

* CLKBUF020: clock buffer, double drive (020), stage 2 in two fingers. Written as source, not derived from the layout.
* Sized by sizing/clkbuf.py (sizing/CLKBUF.md). Ports in kit order: inputs, power, ground,
* body, outputs. X: stage 1 output, stage 2 input.
.SUBCKT CLKBUF020 A VGND VNB VPB VPWR Y
XMP1_0 X A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5
XMN1_0 X A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMP2_0 Y X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5
XMN2_0 Y X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMP2_1 Y X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5
XMN2_1 Y X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
.ENDS CLKBUF020

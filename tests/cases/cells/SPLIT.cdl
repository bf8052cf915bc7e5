* SPLIT: test structure (tests/cases/cells/SPLIT.sym). Written as source, not derived from the layout.
.SUBCKT SPLIT A B E VGND VNB VPB VPWR Y
XPE EN E VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XNE EN E VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XPA Y EN A VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XNA Y E A VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XPB Y E B VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XNB Y EN B VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
.ENDS SPLIT

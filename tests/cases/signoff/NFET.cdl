* NFET: one 5 V nfet with its p-tap, the signoff wrappers' test structure. Written as source, not derived from a layout.
.SUBCKT NFET D G S VNB
XM D G S VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
.ENDS NFET

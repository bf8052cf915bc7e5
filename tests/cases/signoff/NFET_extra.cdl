* NFET with a second device the layout lacks (LVS must fail: a device missing in the layout).
.SUBCKT NFET D G S VNB
XM D G S VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XM2 D S S VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
.ENDS NFET

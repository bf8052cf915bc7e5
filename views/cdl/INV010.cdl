* INV010: inverter, standard drive (010). Written as source, not derived from the layout.
* Ports in kit order: inputs, power, ground, body, outputs.
.SUBCKT INV010 A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
.ENDS INV010

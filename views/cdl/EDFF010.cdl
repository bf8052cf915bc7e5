* EDFF010: positive-edge D flop with a recirculating enable, standard drive (010). Written by
* hand, not derived from the layout.  E=1 loads D, E=0 recirculates the stored bit.
* Ports in kit order: inputs, power, ground, body, outputs.
* Nodes: CKN = !CK, CKP = !CKN (clock inverters); EN = !E; M: the enable mux's output (D when
* E=1, BB when E=0); A: master storage (transparent while CK=0), AB = !A; B: slave storage
* (transparent while CK=1), BB = !B = the stored bit (the recirculation source); Q = !B.
.SUBCKT EDFF010 CK D E VGND VNB VPB VPWR Q
* clock inverters (widths from sizing/edff.py, sizing/EDFF.md)
XMP_CKN CKN CK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.9 L=0.5
XMN_CKN CKN CK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.5
XMP_CKP CKP CKN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.9 L=0.5
XMN_CKP CKP CKN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.5
* enable inverter
XMP_EN EN E VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_EN EN E VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
* enable mux: D when E=1, the stored bit BB when E=0
XMP_MD M EN D VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_MD M E D VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMP_MF M E BB VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_MF M EN BB VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
* master: transmission gate (open while CK=0), inverter, clocked feedback (on while CK=1)
XMP_TM A CKP M VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_TM A CKN M VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMP_AB AB A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMN_AB AB A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMP_FA1 FAP AB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMP_FA2 A CKN FAP VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMN_FA2 A CKP FAN VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMN_FA1 FAN AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
* slave: transmission gate (open while CK=1), inverter, clocked feedback (on while CK=0)
XMP_TS B CKN AB VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_TS B CKP AB VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMP_BB BB B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_BB BB B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMP_FB1 FBP BB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMP_FB2 B CKP FBP VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMN_FB2 B CKN FBN VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMN_FB1 FBN BB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
* output inverter
XMP_Q Q B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5
XMN_Q Q B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
.ENDS EDFF010

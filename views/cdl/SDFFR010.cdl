* SDFFR010: positive-edge mux-scan D flop with an active-low asynchronous clear, standard drive
* (010). Written as source, not derived from the layout.  SE=0 loads D, SE=1 loads SI; RN=0 clears
* Q at once, whatever CK does.
* Ports in kit order: inputs, power, ground, body, outputs.
* Nodes: CKN = !CK, CKP = !CKN (clock inverters); SEN = !SE; M: the scan mux's output (D when
* SE=0, SI when SE=1); A: master storage (transparent while CK=0), AB = !(A & RN) (the clear
* forces AB high, the master's feedback then holds A low while CK=1); B: slave storage
* (transparent while CK=1), its clocked feedback a NAND of BB and RN (the clear forces B high
* while CK=0; while CK=1 the slave gate passes AB, high too); BB = !B; Q = !B.
.SUBCKT SDFFR010 CK D RN SE SI VGND VNB VPB VPWR Q
* Widths (sizing/SDFFR.md): clock and output inverters balanced on the extraction; the
* feedback stacks' and the clear NAND's RN PMOS at 0.75 um (the clear with CK low pulls B up
* through two series PMOS: 0.42 um gave RN->Q 1009 ps at tt, 0.75 um 708 ps), WNQ 0.60 to
* rebalance CK->Q against the heavier slave node.
* clock inverters
XMP_CKN CKN CK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.9 L=0.5
XMN_CKN CKN CK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP_CKP CKP CKN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.9 L=0.5
XMN_CKP CKP CKN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
* scan-enable inverter
XMP_SEN SEN SE VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_SEN SEN SE VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
* scan mux: D when SE=0, SI when SE=1
XMP_MD M SE D VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_MD M SEN D VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMP_MS M SEN SI VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_MS M SE SI VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
* master: transmission gate (open while CK=0), NAND of A and RN, clocked feedback (on while CK=1)
XMP_TM A CKP M VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_TM A CKN M VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMP_AB AB A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XMP_ABR AB RN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_AB AB A ABN VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMN_ABR ABN RN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP_FA1 FAP AB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMP_FA2 A CKN FAP VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_FA2 A CKP FAN VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMN_FA1 FAN AB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
* slave: transmission gate (open while CK=1), inverter, clocked NAND feedback (on while CK=0)
XMP_TS B CKN AB VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_TS B CKP AB VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5
XMP_BB BB B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_BB BB B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMP_FB1 FBP BB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMP_FBR FBP RN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMP_FB2 B CKP FBP VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN_FB2 B CKN FBN VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMN_FB1 FBN BB FBR VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMN_FBR FBR RN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
* output inverter
XMP_Q Q B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5
XMN_Q Q B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=0.5
.ENDS SDFFR010

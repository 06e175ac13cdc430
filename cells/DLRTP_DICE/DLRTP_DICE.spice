* DLRTP_DICE
.subckt DLRTP_DICE D GATE RESET_B VGND VNB VPB VPWR Q

* G1: X1 holds Q
* write enable: EN high while GATE is high and RESET_B is high
XEPA1 ENB1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XEPB1 ENB1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XENA1 ENB1 GATE ES1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XENB1 ES1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XBP1 EN1 ENB1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XBN1 EN1 ENB1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* feedback cut: CUT high while GATE is high or RESET_B is low
XRP1 RST1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XRN1 RST1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XKPA1 KS1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XKPB1 CUTB1 RST1 KS1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XKNA1 CUTB1 GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XKNB1 CUTB1 RST1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XUP1 CUT1 CUTB1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XUN1 CUT1 CUTB1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* data buffer
XIP1 DN1 D VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XIN1 DN1 D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XDP1 DD1 DN1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDN1 DD1 DN1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* write gate
XTN1 X1 EN1 DD1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTP1 X1 ENB1 DD1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
* storage: pfet gated by X4, nfet by X2, each cut while CUT is high
XSP1 SP1 X4 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCP1 X1 CUT1 SP1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCN1 X1 CUTB1 SN1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XSN1 SN1 X2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* reset to 0, unopposed because the write gate is shut and the feedback cut
XRS1 X1 RST1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* G2: X2 holds the complement of Q
* write enable: EN high while GATE is high and RESET_B is high
XEPA2 ENB2 GATE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XEPB2 ENB2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XENA2 ENB2 GATE ES2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XENB2 ES2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XBP2 EN2 ENB2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XBN2 EN2 ENB2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* feedback cut: CUT high while GATE is high or RESET_B is low
XRP2 RST2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XRN2 RST2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XKPA2 KS2 GATE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XKPB2 CUTB2 RST2 KS2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XKNA2 CUTB2 GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XKNB2 CUTB2 RST2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XUP2 CUT2 CUTB2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XUN2 CUT2 CUTB2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* data inverter
XDP2 DD2 D VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDN2 DD2 D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* write gate
XTN2 X2 EN2 DD2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTP2 X2 ENB2 DD2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
* storage: pfet gated by X1, nfet by X3, each cut while CUT is high
XSP2 SP2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCP2 X2 CUT2 SP2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCN2 X2 CUTB2 SN2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XSN2 SN2 X3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* reset to 1, unopposed because the write gate is shut and the feedback cut
XRS2 X2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
* output buffer
XQP Q X2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XQN Q X2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* G3: X3 holds Q
* write enable: EN high while GATE is high and RESET_B is high
XEPA3 ENB3 GATE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XEPB3 ENB3 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XENA3 ENB3 GATE ES3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XENB3 ES3 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XBP3 EN3 ENB3 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XBN3 EN3 ENB3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* feedback cut: CUT high while GATE is high or RESET_B is low
XRP3 RST3 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XRN3 RST3 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XKPA3 KS3 GATE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XKPB3 CUTB3 RST3 KS3 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XKNA3 CUTB3 GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XKNB3 CUTB3 RST3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XUP3 CUT3 CUTB3 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XUN3 CUT3 CUTB3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* data buffer
XIP3 DN3 D VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XIN3 DN3 D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XDP3 DD3 DN3 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDN3 DD3 DN3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* write gate
XTN3 X3 EN3 DD3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTP3 X3 ENB3 DD3 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
* storage: pfet gated by X2, nfet by X4, each cut while CUT is high
XSP3 SP3 X2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCP3 X3 CUT3 SP3 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCN3 X3 CUTB3 SN3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XSN3 SN3 X4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* reset to 0, unopposed because the write gate is shut and the feedback cut
XRS3 X3 RST3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* G4: X4 holds the complement of Q
* write enable: EN high while GATE is high and RESET_B is high
XEPA4 ENB4 GATE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XEPB4 ENB4 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XENA4 ENB4 GATE ES4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XENB4 ES4 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XBP4 EN4 ENB4 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XBN4 EN4 ENB4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* feedback cut: CUT high while GATE is high or RESET_B is low
XRP4 RST4 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XRN4 RST4 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XKPA4 KS4 GATE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XKPB4 CUTB4 RST4 KS4 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XKNA4 CUTB4 GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XKNB4 CUTB4 RST4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XUP4 CUT4 CUTB4 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XUN4 CUT4 CUTB4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* data inverter
XDP4 DD4 D VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDN4 DD4 D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* write gate
XTN4 X4 EN4 DD4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTP4 X4 ENB4 DD4 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
* storage: pfet gated by X3, nfet by X1, each cut while CUT is high
XSP4 SP4 X3 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCP4 X4 CUT4 SP4 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCN4 X4 CUTB4 SN4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XSN4 SN4 X1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* reset to 1, unopposed because the write gate is shut and the feedback cut
XRS4 X4 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
.ends DLRTP_DICE

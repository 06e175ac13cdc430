* DLRTP_DICE
.subckt DLRTP_DICE D GATE RESET_B VGND VNB VPB VPWR Q

* G1: X1 holds D
* enable: EN high while GATE is high or RESET_B is low
XGP1 GB1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XGN1 GB1 GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XEPA1 EN1 GB1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XEPB1 EN1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XENA1 EN1 GB1 ES1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XENB1 ES1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XBP1 ENB1 EN1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XBN1 ENB1 EN1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* data: D and RESET_B, so a reset writes the reset level
XDPA1 DN1 D VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDPB1 DN1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDNA1 DN1 D DS1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XDNB1 DS1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XIP1 DD1 DN1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XIN1 DD1 DN1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* write gate
XTN1 X1 EN1 DD1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTP1 X1 ENB1 DD1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
* storage: pfet gated by X4, nfet by X2, each cut while EN is high
XSP1 SP1 X4 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCP1 X1 EN1 SP1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCN1 X1 ENB1 SN1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XSN1 SN1 X2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* G2: X2 holds the complement of D
* enable: EN high while GATE is high or RESET_B is low
XGP2 GB2 GATE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XGN2 GB2 GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XEPA2 EN2 GB2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XEPB2 EN2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XENA2 EN2 GB2 ES2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XENB2 ES2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XBP2 ENB2 EN2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XBN2 ENB2 EN2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* data: D nand RESET_B, so a reset writes the reset level
XDPA2 DD2 D VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDPB2 DD2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDNA2 DD2 D DS2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XDNB2 DS2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* write gate
XTN2 X2 EN2 DD2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTP2 X2 ENB2 DD2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
* storage: pfet gated by X1, nfet by X3, each cut while EN is high
XSP2 SP2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCP2 X2 EN2 SP2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCN2 X2 ENB2 SN2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XSN2 SN2 X3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* output buffer
XQP Q X2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XQN Q X2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* G3: X3 holds D
* enable: EN high while GATE is high or RESET_B is low
XGP3 GB3 GATE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XGN3 GB3 GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XEPA3 EN3 GB3 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XEPB3 EN3 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XENA3 EN3 GB3 ES3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XENB3 ES3 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XBP3 ENB3 EN3 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XBN3 ENB3 EN3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* data: D and RESET_B, so a reset writes the reset level
XDPA3 DN3 D VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDPB3 DN3 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDNA3 DN3 D DS3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XDNB3 DS3 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XIP3 DD3 DN3 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XIN3 DD3 DN3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* write gate
XTN3 X3 EN3 DD3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTP3 X3 ENB3 DD3 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
* storage: pfet gated by X2, nfet by X4, each cut while EN is high
XSP3 SP3 X2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCP3 X3 EN3 SP3 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCN3 X3 ENB3 SN3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XSN3 SN3 X4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* G4: X4 holds the complement of D
* enable: EN high while GATE is high or RESET_B is low
XGP4 GB4 GATE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XGN4 GB4 GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XEPA4 EN4 GB4 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XEPB4 EN4 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XENA4 EN4 GB4 ES4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XENB4 ES4 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XBP4 ENB4 EN4 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XBN4 ENB4 EN4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* data: D nand RESET_B, so a reset writes the reset level
XDPA4 DD4 D VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDPB4 DD4 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDNA4 DD4 D DS4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XDNB4 DS4 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* write gate
XTN4 X4 EN4 DD4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTP4 X4 ENB4 DD4 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
* storage: pfet gated by X3, nfet by X1, each cut while EN is high
XSP4 SP4 X3 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCP4 X4 EN4 SP4 VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCN4 X4 ENB4 SN4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XSN4 SN4 X1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
.ends DLRTP_DICE

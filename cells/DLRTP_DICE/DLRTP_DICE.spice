* DLRTP_DICE
.subckt DLRTP_DICE D GATE RESET_B VGND VNB VPB VPWR Q

* G1: X1 holds Q, a plain DICE node
XSP1 X1 X4 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
XSN1 X1 X2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35

* G2: X2 holds the complement of Q and is written
* enable, low while GATE and RESET_B are high
XEPG2 EB2 GATE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
XEPR2 EB2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
XENG2 EB2 GATE EN2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XENR2 EN2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* data inverter
XDP2 DD2 D VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
XDN2 DD2 D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* write gate
XTNG2 DD2 GATE TN2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XTNR2 TN2 RESET_B X2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XTP2 DD2 EB2 X2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
* storage pull-up gated by X1, cut while GATE is high
XSP2 SP2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
XCP2 X2 GATE SP2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
* storage pull-down gated by X3, cut while GATE is high or RESET_B low
XCNE2 X2 EB2 SNB2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XCNR2 SNB2 RESET_B SNA2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XSN2 SNA2 X3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* reset to 1, unopposed while the write gate is shut and the pull-down cut
XRS2 X2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
* output, its pfet in two fingers for the drive of INV_1
XQP Q X2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8 m=2
XQN Q X2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35

* G3: X3 holds Q, a plain DICE node
XSP3 X3 X2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
XSN3 X3 X4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35

* G4: X4 holds the complement of Q and is written
* enable, low while GATE and RESET_B are high
XEPG4 EB4 GATE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
XEPR4 EB4 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
XENG4 EB4 GATE EN4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XENR4 EN4 RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* data inverter
XDP4 DD4 D VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
XDN4 DD4 D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* write gate
XTNG4 DD4 GATE TN4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XTNR4 TN4 RESET_B X4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XTP4 DD4 EB4 X4 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
* storage pull-up gated by X3, cut while GATE is high
XSP4 SP4 X3 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
XCP4 X4 GATE SP4 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
* storage pull-down gated by X1, cut while GATE is high or RESET_B low
XCNE4 X4 EB4 SNB4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XCNR4 SNB4 RESET_B SNA4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XSN4 SNA4 X1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* reset to 1, unopposed while the write gate is shut and the pull-down cut
XRS4 X4 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8
.ends DLRTP_DICE

* DLRTP_DICE
* The cell ties its own wells (two taps a row), so the bodies are VGND and VPWR and there are no VNB and VPB ports.
.subckt DLRTP_DICE D GATE RESET_B VGND VPWR Q

* G1: X1 holds Q
* GATE and RESET_B inverted
XGP1 GB1 GATE VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8 m=2
XGN1 GB1 GATE VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=2
XRP1 RST1 RESET_B VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XRN1 RST1 RESET_B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=2
* data buffer
XIP1 DN1 D VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XIN1 DN1 D VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XDP1 DD1 DN1 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDN1 DD1 DN1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* write gate, open while GATE and RESET_B are high
XTNA1 DD1 GATE TN1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTNB1 TN1 RESET_B X1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTPA1 DD1 GB1 TP1 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XTPB1 TP1 RST1 X1 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
* storage: pfet gated by X4 and nfet by X2, both cut while GATE is high or RESET_B low
XSP1 SPA1 X4 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCPR1 SPB1 RST1 SPA1 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCPG1 X1 GATE SPB1 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCNG1 X1 GB1 SNB1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XCNR1 SNB1 RESET_B SNA1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XSN1 SNA1 X2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* reset to 0, unopposed because the write gate is shut and the feedback cut
XRS1 X1 RST1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* G2: X2 holds the complement of Q
* GATE and RESET_B inverted
XGP2 GB2 GATE VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8 m=2
XGN2 GB2 GATE VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=2
XRP2 RST2 RESET_B VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XRN2 RST2 RESET_B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* data inverter
XDP2 DD2 D VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDN2 DD2 D VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* write gate, open while GATE and RESET_B are high
XTNA2 DD2 GATE TN2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTNB2 TN2 RESET_B X2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTPA2 DD2 GB2 TP2 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XTPB2 TP2 RST2 X2 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
* storage: pfet gated by X1 and nfet by X3, both cut while GATE is high or RESET_B low
XSP2 SPA2 X1 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCPR2 SPB2 RST2 SPA2 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCPG2 X2 GATE SPB2 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCNG2 X2 GB2 SNB2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XCNR2 SNB2 RESET_B SNA2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XSN2 SNA2 X3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* reset to 1, unopposed because the write gate is shut and the feedback cut
XRS2 X2 RESET_B VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8 m=2
* output buffer
XQP Q X2 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XQN Q X2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* G3: X3 holds Q
* GATE and RESET_B inverted
XGP3 GB3 GATE VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8 m=2
XGN3 GB3 GATE VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=2
XRP3 RST3 RESET_B VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XRN3 RST3 RESET_B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=2
* data buffer
XIP3 DN3 D VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XIN3 DN3 D VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XDP3 DD3 DN3 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDN3 DD3 DN3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* write gate, open while GATE and RESET_B are high
XTNA3 DD3 GATE TN3 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTNB3 TN3 RESET_B X3 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTPA3 DD3 GB3 TP3 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XTPB3 TP3 RST3 X3 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
* storage: pfet gated by X2 and nfet by X4, both cut while GATE is high or RESET_B low
XSP3 SPA3 X2 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCPR3 SPB3 RST3 SPA3 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCPG3 X3 GATE SPB3 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCNG3 X3 GB3 SNB3 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XCNR3 SNB3 RESET_B SNA3 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XSN3 SNA3 X4 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* reset to 0, unopposed because the write gate is shut and the feedback cut
XRS3 X3 RST3 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* G4: X4 holds the complement of Q
* GATE and RESET_B inverted
XGP4 GB4 GATE VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8 m=2
XGN4 GB4 GATE VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XRP4 RST4 RESET_B VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XRN4 RST4 RESET_B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* data inverter
XDP4 DD4 D VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XDN4 DD4 D VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* write gate, open while GATE and RESET_B are high
XTNA4 DD4 GATE TN4 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTNB4 TN4 RESET_B X4 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XTPA4 DD4 GB4 TP4 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XTPB4 TP4 RST4 X4 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
* storage: pfet gated by X3 and nfet by X1, both cut while GATE is high or RESET_B low
XSP4 SPA4 X3 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCPR4 SPB4 RST4 SPA4 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCPG4 X4 GATE SPB4 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XCNG4 X4 GB4 SNB4 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XCNR4 SNB4 RESET_B SNA4 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XSN4 SNA4 X1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* reset to 1, unopposed because the write gate is shut and the feedback cut
XRS4 X4 RESET_B VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
.ends DLRTP_DICE

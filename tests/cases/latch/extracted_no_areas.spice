* DLRTP_DICE, extracted by Magic
.subckt DLRTP_DICE D GATE RESET_B VGND VPWR Q
X0 VPWR GATE gb1 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
Cw0 D GATE 2.0138e-15
.ends DLRTP_DICE

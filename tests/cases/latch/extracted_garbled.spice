* DLRTP_DICE, extracted by Magic
.subckt DLRTP_DICE D GATE RESET_B VGND VPWR Q
X0 VPWR GATE gb1 VPWR sky130_fd_pr__pfet_01v8_lvt ad=0.0882 pd=0.91 as=0.0882 ps=0.91 w=0.63 l=0.8
Cw0 D GATE 2.0138fF
.ends DLRTP_DICE

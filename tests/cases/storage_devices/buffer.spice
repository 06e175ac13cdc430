* a buffer of two inverters
.subckt BUF A VGND VNB VPB VPWR X
* first stage
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt   w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* second stage
XN2 X Y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLOAD X VGND sky130_fd_pr__cap_mim_m3_1 w=2 l=2
R1 X VGND 1meg
.ends BUF

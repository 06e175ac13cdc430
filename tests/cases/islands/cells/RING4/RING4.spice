* RING4
.subckt RING4 A VGND VNB VPB VPWR Y

* G1
XP1 X1 X4 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XN1 X1 X2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XC1 X1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* G2, with the output inverter
XP2 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XN2 X2 X3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XC2 X2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XYP Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XYN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* G3
XP3 X3 X2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
XN3 X3 X4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XC3 X3 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* G4
XP4 X4 X3 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8 m=2
XN4 X4 X1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XC4 X4 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
.ends RING4

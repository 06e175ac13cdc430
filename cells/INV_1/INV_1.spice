* INV_1
.subckt INV_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
.ends INV_1

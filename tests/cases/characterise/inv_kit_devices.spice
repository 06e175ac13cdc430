* Inverter with the devices of the kit's sky130_fd_sc_hd__inv_1, which leak a few fW at ss and 0.5 V
.subckt inv_kit_devices VGND VNB VPB VPWR A Y
Xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends inv_kit_devices

* Schematic inverter with the devices the trial chose, ports in the extracted order
.subckt inv_schematic VGND VNB VPB VPWR A Y
Xn Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8
.ends inv_schematic

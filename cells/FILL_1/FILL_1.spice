* FILL_1: rails and well only
.subckt FILL_1 VGND VNB VPB VPWR
.ends FILL_1

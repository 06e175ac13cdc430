* TAP: well and substrate ties only
.subckt TAP VGND VPWR
.ends TAP

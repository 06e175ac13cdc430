* a subckt with no transistors
.subckt DIVIDER A Y VGND
R1 A Y 10k
R2 Y VGND 10k
.ends DIVIDER

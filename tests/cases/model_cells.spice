* a top with a schematic resistor, a kit wrapper, a shorted dummy and a nested block
.subckt chip VIN VSS OUT
XA   VIN MID VSS sky130_fd_pr__res_high_po w=0.35 l=10 mult=1 m=1
XB   MID OUT VSS block
XM1  OUT VIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
.ends chip

.subckt block P N VSS
X7   P N VSS sky130_fd_pr__res_high_po_1p41 l=12.36
X9   VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=12.36
.ends block

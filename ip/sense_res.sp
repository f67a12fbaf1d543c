* ==============================================================================
* sense_res.sp -- 12.5 kOhm sense resistor from four matched units
* ==============================================================================

.subckt sense_res VSNS SNSRTN VSS

* The poly sits on the substrate, so every body is VSS, as it extracts.

* four 3.125 kOhm units, 1.41 um wide for matching and low head share
XR1 VSNS MID1 VSS sky130_fd_pr__res_high_po w=1.41 l=12.36 mult=1 m=1
XR2 MID1 MID2 VSS sky130_fd_pr__res_high_po w=1.41 l=12.36 mult=1 m=1
XR3 MID2 MID3 VSS sky130_fd_pr__res_high_po w=1.41 l=12.36 mult=1 m=1
XR4 MID3 SNSRTN VSS sky130_fd_pr__res_high_po w=1.41 l=12.36 mult=1 m=1

.ends sense_res

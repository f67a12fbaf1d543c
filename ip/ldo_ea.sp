* ==============================================================================
* ldo_ea.sp -- folded-cascode error amplifier
* ==============================================================================

.subckt ldo_ea VIN VSS VOUT REFSS VFB EAO IB_EA

* NMOS bias, self-biased cascode diode
* IB_EA is the cascode gate and NB the mirror gate. RN drops 0.45 V, which
* sets the Vds of every NMOS mirror device.
XRN   IB_EA NB  VSS  sky130_fd_pr__res_high_po w=0.35 l=44 mult=1 m=1 $ 45 kOhm, 0.45 V at 10 uA
XMN1C NB   IB_EA N1  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ unit cascode, 10 uA
XMN1  N1   NB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ unit mirror, 10 uA

* PMOS bias, self-biased cascode diode
* RP drops 0.14 V, the Vsd of the folding sources, to leave EAO room to
* reach VIN - 0.28 V at fs_hot. RX sets PB2 0.5 V below PB for the
* level shift in the left branch.
XMN2  PB2  NB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ unit mirror, 10 uA
XRP   PA   PB   VSS  sky130_fd_pr__res_high_po w=0.35 l=13 mult=1 m=1 $ 14 kOhm, 0.14 V at 10 uA
XRX   PB   PB2  VSS  sky130_fd_pr__res_high_po w=0.35 l=49 mult=1 m=1 $ 50 kOhm, 0.5 V at 10 uA
XMP1C PA   PB   P1   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=10 m=10 $ 10 uA, density of XMC1
XMP1  P1   PA   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=3 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=15 m=15 $ 10 uA, density of XMF1

* input pair, one tail
* Each source reaches the shared tail node T through its own resistor, so
* the tail's error is common mode and only the resistors' match adds
* offset. The resistors are narrow units in parallel: their width
* tolerance partly cancels the sheet corner, which holds Gm/Cc, and with
* it the crossover, within 0.5 to 1 MHz over the corners.
XMI1  F1   VFB   S1  VSS sky130_fd_pr__nfet_05v0_nvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=4 m=4 $ native, 30 uA, wide for gm and match
XMI2  F2   REFSS S2  VSS sky130_fd_pr__nfet_05v0_nvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=4 m=4 $ matched to XMI1
XRS1  S1   T     VSS sky130_fd_pr__res_high_po w=0.35 l=79 mult=8 m=8 $ 10 kOhm, Gm near 70 uS
XRS2  S2   T     VSS sky130_fd_pr__res_high_po w=0.35 l=79 mult=8 m=8 $ matched to XRS1
XMT1  T    NB    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=3 m=3 $ tail half, 30 uA
XMT2  T    NB    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=3 m=3 $ tail half, 30 uA

* folding sources and PMOS cascodes
XMF1  F1   PA   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=3 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=60 m=60 $ 40 uA, 3600 um2 for 0.2 mV of Vt sigma
XMF2  F2   PA   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=3 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=60 m=60 $ matched to XMF1
XMC1  D1X  PB   F1   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=10 m=10 $ 10 uA, wide for low Vdsat and high gm
XMC2  EAO  PB   F2   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=10 m=10 $ matched to XMC1

* left-branch level shift
* XMLS holds the drain of XMC1 near the middle of the EAO range, so both
* PMOS cascodes see similar Vsd and the systematic offset stays small
* over load, VIN and corners.
XMLS  D1   PB2  D1X  VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=10 m=10 $ 10 uA, density of XMC1

* NMOS cascode mirror load
XMNC1 D1   IB_EA M1  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ 10 uA, density of XMN1C
XMNC2 EAO  IB_EA M2  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ 10 uA, density of XMN1C
XMM1  M1   D1   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 mult=4 m=4 $ 10 uA, long for low gm, wide for Vdsat near 0.16 V hot
XMM2  M2   D1   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 mult=4 m=4 $ matched to XMM1

* Miller compensation
XCC   VOUT EAO  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=6 m=6 $ 12 pF, crossover near 0.72 MHz

.ends ldo_ea

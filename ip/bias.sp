* ==============================================================================
* bias.sp -- VREF-referenced current bias
* ==============================================================================

.subckt bias VIN VSS VREF IB_EA IB_BUF IB_CC IB_CL IB_ST IB_IL

* reference current, VREF less one native Vgs over RREF
XMN1  PB   VREF SRC  VSS sky130_fd_pr__nfet_05v0_nvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ wide, so Vgs stays near threshold and SRC near 0.75 V
XRREF SRC  VSS  VSS  sky130_fd_pr__res_high_po w=0.35 l=79 mult=1 m=1 $ 80 kOhm for 10 uA

* self-biased cascode diode
* RCAS drops 0.15 V, which sets the Vsd of every mirror device, so the
* outputs keep their ratio and comply to within about 0.3 V of VIN.
XMP1  X0   PA   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ wide, so Vsg stays low at ss_cold and 2.4 V
XMP1C PA   PB   X0   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ matched to XMP1
XRCAS PA   PB   VSS  sky130_fd_pr__res_high_po w=0.35 l=14 mult=1 m=1 $ 15 kOhm, 0.15 V at 10 uA

* outputs, 10 uA each, and 5 uA for the current limit
XMP2  X2   PA   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ unit mirror
XMP2C IB_EA PB  X2   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ unit cascode
XMP3  X3   PA   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ unit mirror
XMP3C IB_BUF PB X3   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ unit cascode
XMP4  X4   PA   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ unit mirror
XMP4C IB_CC PB  X4   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ unit cascode
XMP5  X5   PA   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ unit mirror
XMP5C IB_CL PB  X5   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ unit cascode
XMP6  X6   PA   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ unit mirror, the start-up block's copy
XMP6C IB_ST PB  X6   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ unit cascode
XMP7  X7   PA   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ half unit, the current limit's copy
XMP7C IB_IL PB  X7   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ half unit cascode

.ends bias

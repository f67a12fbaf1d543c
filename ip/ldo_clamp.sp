* ==============================================================================
* ldo_clamp.sp -- shunt clamp for VOUT overshoot on load release
* ==============================================================================

.subckt ldo_clamp VIN VSS VOUT VFB REFSS IB

* NMOS bias
XMB   IB   IB    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ unit diode, 10 uA
XMT   TAIL IB    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ tail, 20 uA
XMK   GATE IB    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ gate sink, 20 uA, twice one half of the tail

* PMOS cascode bias
* RPC drops 0.3 V, which sets the Vsd of every mirror device below.
XMBB  PC   IB    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ unit mirror, 10 uA
XRPC  PD   PC    VSS  sky130_fd_pr__res_high_po w=0.35 l=29 mult=1 m=1 $ 30 kOhm, 0.3 V at 10 uA
XMPB  PD   PD    VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ diode, half the density of XMP1

* sense node
* XCTOP couples VOUT to SNS nearly in full while XRISO holds SNS at VFB
* for DC, so a fast rise of VOUT reaches the pair 1.5 times larger than
* at VFB. XRISO also feeds a little of that edge into VFB, a small lead in
* the regulation loop that the loop bench measures.
XRISO VFB  SNS   VSS  sky130_fd_pr__res_high_po w=0.35 l=99 mult=1 m=1 $ 100 kOhm, no DC current from VFB
XCTOP VOUT SNS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mult=1 m=1 $ 3.2 pF, 0.32 us with XRISO

* input pair with a built-in offset
* The loop trips when each half carries 10 uA, so XROFF puts the trip
* point 28 mV above REFSS at VFB (VOUT near 1.842 V). The drop tracks over
* the corners because IB is VREF over a res_high_po resistor.
XM1   D1   SNS   S1   VSS sky130_fd_pr__nfet_05v0_nvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ native, 10 uA in weak inversion
XROFF S1   TAIL  VSS  sky130_fd_pr__res_high_po w=0.35 l=4.2 mult=2 m=2 $ 2.6 kOhm, 26 mV at 10 uA
XM2   D2   REFSS TAIL VSS sky130_fd_pr__nfet_05v0_nvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ matched to XM1

* wide-swing cascode mirror
XMP2  X2   D2    VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ load of XM2, holds D2 at the level of D1
XMP2C D2   PC    X2   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ matched to XMP1C
XMP1  X1   D1    VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ 10 uA, Vsg low enough for XM1 at 2.4 V
XMP1C D1   PC    X1   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ cascode, density of XMP1
XMPO  CS   D1    VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ two units of XMP1 against XMK
XMPC  GATE PC    CS   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ cascode, holds the ratio over the gate swing

* gate floor
* XMFL holds GATE at the gate voltage of XMFR, a copy of the shunt at 2 uA,
* less the follower's own step, so that the idle shunt carries 1 to 6 uA at
* every corner. A floor from a fixed drop has to suit ff_hot and then sits
* 0.45 V below the threshold at ss_hot, which delays the shunt on a release.
* The follower supplies what XMK draws beyond the mirror's current and turns
* off once the pair lifts GATE.
XMPF  FLR  PD    VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1 $ 2 uA, 0.4 of a unit of XMPB
XMFD  FLR  FLR   FLD  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ diode, matched to XMFL and on the same body bias
XMFR  FLD  FLD   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 mult=1 m=1 $ copy of XMSH, tracks its threshold
XMFL  VIN  FLR   GATE VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ follower, off once the pair drives GATE

* shunt
XRG   GATE SHG   VSS  sky130_fd_pr__res_high_po w=5.73 l=1 mult=1 m=1 $ gate link, the loop break of the clamp testbench
XMSH  VOUT SHG   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 mult=1 m=1 $ 13 mA at ss_hot with VOUT at 1.89 V, light gate

* Miller compensation
* Above the zero of XCC the gain from VOUT to GATE is 1 + Gm x XRZ, and the
* loop crosses over near that gain times gm/100 pF of the shunt, whose gm
* grows 20 times from 50 uA to 13 mA. XRZ gives a gain near 3.4 for the
* light currents, where the crossover needs it to stand clear of the zero.
* XMZ cuts the gain towards 1 once the shunt carries more than about 0.1 mA,
* so that the crossover at 5 and 13 mA stays below 45 MHz. The shunt's own
* current switches it: XMZS, a 1/100 copy of the shunt, pulls ZG to VSS
* against the 1 uA of XMZP above 0.1 mA, and below that ZG sits at VIN and
* holds XMZ off. With its gate on VSS, XMZ turned on at the gate voltage of
* its own threshold, which does not track the shunt's: with a fast PMOS at
* 85 C it stood at 25 kOhm beside XRZ with 54 uA in the shunt. XMZ is short
* and narrow, since its gate charge, which the swing of ZG drives into GATE
* and CZ, delays the shunt on a release. The well of XMZ sits on CZ to keep
* its capacitance off GATE.
XRZ   GATE CZ    VSS  sky130_fd_pr__res_high_po w=0.35 l=15 mult=1 m=1 $ 16 kOhm
XMZ   GATE ZG    CZ   CZ  sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1 $ W/L of 40 as the 40/1 it replaces, a quarter of its gate charge
XMZP  ZG   PD    VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 $ 1 uA, holds ZG at VIN below the switch point
XMZS  ZG   SHG   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1 $ 1/100 of the shunt, pulls ZG low above 0.1 mA
XCC   VOUT CZ    sky130_fd_pr__cap_mim_m3_1 w=37 l=37 mult=1 m=1 $ 2.7 pF, keeps the zero below crossover at 50 uA

.ends ldo_clamp

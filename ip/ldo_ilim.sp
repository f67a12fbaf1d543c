* ==============================================================================
* ldo_ilim.sp -- output current limit with overload flag
* ==============================================================================

.subckt ldo_ilim VIN VSS VOUT PG EAO REFSS VFB VSNS IB

* NMOS bias, 5 uA units
XMD   IB    IB    VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=8   W=5   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ IB diode, long for a flat mirror over VIN
XMSA  G     IB    VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=8   W=5   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ threshold current, 1:1
XMSB  D     IB    VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=8   W=5   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ matched to XMSA
XMSF  FL    IB    VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=8   W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  mult=1 m=1 $ about 0.5 uA, holds FL low until XMPC conducts
XMSE  FM    IB    VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=8   W=5   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ flag mirror input, 5 uA while the limit acts

* limit replica and threshold
* XMR sees the pass device's gate and drain, and XRS takes 53 to 58 mV from
* its Vsg at the trip, so it carries 1/557 to 1/583 of the pass current over
* the corners. XMB balances XMA when the drop on XRS, with the 5 uA of XMB,
* equals 5 uA on XRT, so XMR trips at 12.3 times the bias current, 67 uA at
* tt. The trip follows the bias, VREF over res_high_po, and spans 33.5 to
* 44.3 mA of output over the five corners.
XRS   VIN   S     VSS   sky130_fd_pr__res_high_po w=1.41 l=12.36 mult=4 m=4 $ four 3.1 kOhm units in parallel, the sense resistor's unit
XRT1  VIN   T1    VSS   sky130_fd_pr__res_high_po w=1.41 l=12.36 mult=1 m=1 $ units of XRS, 13.3 times XRS in all
XRT2  T1    T2    VSS   sky130_fd_pr__res_high_po w=1.41 l=12.36 mult=1 m=1 $ unit
XRT3  T2    T3    VSS   sky130_fd_pr__res_high_po w=1.41 l=12.36 mult=1 m=1 $ unit
XRT4  T3    T     VSS   sky130_fd_pr__res_high_po w=1.41 l=12.36 mult=3 m=3 $ three units in parallel, a third of a unit
XMR   VOUT  PG    S     S   sky130_fd_pr__pfet_g5v0d10v5 L=2   W=12  nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 m=1 $ one pass unit for its match, well on its source as the pass device's

* common-gate comparator
XMA   G     G     T     VIN sky130_fd_pr__pfet_g5v0d10v5 L=4   W=20  nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 mult=1 m=1 $ diode, 80 um2 for the threshold's offset
XMB   D     G     S     VIN sky130_fd_pr__pfet_g5v0d10v5 L=4   W=20  nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 mult=1 m=1 $ matched to XMA

* gate lift
XMP   LIFT  D     VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1   W=10  nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 mult=1 m=1 $ beats the buffer's 93 uA sink at ff_cold with D 1.7 V below VIN
XRL   LIFT  PG    VSS   sky130_fd_pr__res_high_po w=5.73 l=1 mult=1 m=1 $ lift link, the loop break of the limit-loop testbench
XCC   D     PG    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1 $ 1.8 pF across the lift, splits the poles of D and PG

* overload detect
* FL drives the soft-start switch as an analog gate, while the flag trips
* lower, near one NMOS threshold, so the flag is fully on wherever the
* switch conducts.
XMPC  FL    D     VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1   W=4   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  mult=1 m=1 $ turns on with D near VIN - 1 V, as XMP starts to lift PG
XMI1P FLB   G     VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=8   W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  mult=1 m=1 $ weak load, about 0.2 uA from the comparator's gate
XMI1N FLB   FL    VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=4   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  mult=1 m=1 $ trips near one threshold
XMI2P ON    FLB   VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1   W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  mult=1 m=1 $ small, drives two gates
XMI2N ON    FLB   VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  mult=1 m=1 $ as XMI2P

* soft start pulled down to VFB, amplifier held near the gate
* XRSW leaves REFSS above VFB by the ramp resistor's current, about 170 mV
* in a short and 5 to 16 mV at VOUT = 1.7 V, so the error amplifier does
* not lift PG against the limit. With REFSS pulled onto VFB, the amplifier's
* input pair at 0.17 V sat at mid-rail at ss_cold and lifted PG in an 11 us
* relaxation that blinked the flag. XMEC holds EAO from below at about one
* native threshold under PG, so the follower catches VOUT soon after a short
* ends. Left at its low rail, EAO had to rise 1.2 V through the Miller
* capacitor first, and VOUT overshot to 2.06 V at tt. EAO stays free to
* rise: a switch that tied it to PG held the amplifier off after a short at
* ff_cold, while the clamp's shunt took the limit current and VOUT rose to
* 3.46 V.
XMRS  REFSS FL    RSW   VSS sky130_fd_pr__nfet_g5v0d10v5 L=2   W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  mult=1 m=1 $ about 10 kOhm, small beside XRSW
XRSW  RSW   VFB   VSS   sky130_fd_pr__res_high_po w=0.35 l=99 mult=1 m=1 $ 100 kOhm, a sixth of the ramp resistor
XMEG  EG    ON    PG    VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  mult=1 m=1 $ passes PG to the gate of XMEC, no DC current
XMEZ  EG    FLB   VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  mult=1 m=1 $ holds XMEC off in regulation
XMEC  VIN   EG    EAO   VSS sky130_fd_pr__nfet_05v0_nvt    L=1   W=4   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  mult=1 m=1 $ native as the follower, sources the amplifier's 10 uA sink

* flag current into VSNS
XMEN  FD    ON    FM    VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=2   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  mult=1 m=1 $ switch, draws nothing when off
XMFU  FD    ON    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1   W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  mult=1 m=1 $ small, holds the mirror gate at VIN
XMFD  FD    FD    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=2   W=4   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  mult=1 m=1 $ mirror diode, 5 uA
XMFO  VSNS  FD    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=2   W=4   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  mult=12 m=12 $ 12 units, 52 uA at the lowest bias, under 0.2 nA off at 85 C

.ends ldo_ilim

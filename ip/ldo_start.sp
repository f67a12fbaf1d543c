* ==============================================================================
* ldo_start.sp -- bias-good detector and power-up holds
* ==============================================================================

.subckt ldo_start VIN VSS VREF IB_ST PG REFSS STARTUP

* ------------------------------------------------------------------------------
* Bias copy
* ------------------------------------------------------------------------------

XMD   IB_ST IB_ST VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=8   W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=10 m=10 $ diode, ten units of 1 uA
XMS1  HOLD  IB_ST VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=8   W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=1  m=1  $ 1 uA, discharges XCH
XMS2  DELAY IB_ST VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=16  W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=1  m=1  $ about 0.5 uA, discharges XCD
XMS3  TAIL  IB_ST VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=8   W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=2  m=2  $ 2 uA comparator tail

* ------------------------------------------------------------------------------
* VIN against VREF
* ------------------------------------------------------------------------------

* The bias core reaches 80 % of its current only at VIN = 1.9 to 2.05 V,
* so the copy alone cannot tell VIN. The pair compares 4/7 VIN with VREF and
* pulls SENSE down above VIN = 2.1 V, clear of the dropout region and
* below the lowest supply of 2.4 V.
XRD1  VIN   D1    VSS  sky130_fd_pr__res_high_po w=0.35 l=142 mult=1 m=1 $ seven matched units, 1 MOhm
XRD2  D1    D2    VSS  sky130_fd_pr__res_high_po w=0.35 l=142 mult=1 m=1
XRD3  D2    DIV   VSS  sky130_fd_pr__res_high_po w=0.35 l=142 mult=1 m=1
XRD4  DIV   D4    VSS  sky130_fd_pr__res_high_po w=0.35 l=142 mult=1 m=1
XRD5  D4    D5    VSS  sky130_fd_pr__res_high_po w=0.35 l=142 mult=1 m=1
XRD6  D5    D6    VSS  sky130_fd_pr__res_high_po w=0.35 l=142 mult=1 m=1
XRD7  D6    VSS   VSS  sky130_fd_pr__res_high_po w=0.35 l=142 mult=1 m=1
XMC1  CA    DIV   TAIL  VSS sky130_fd_pr__nfet_05v0_nvt    L=2   W=4    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  mult=1  m=1  $ native, inputs near 1.2 V fit at VIN = 2.1 V
XMC2  VIN   VREF  TAIL  VSS sky130_fd_pr__nfet_05v0_nvt    L=2   W=4    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  mult=1  m=1  $ matched to XMC1
XMCA  CA    CA    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1   W=8    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 mult=1  m=1  $ mirror diode, wide for a small Vsg at 2.4 V
XMCB  CN    CA    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=1   W=8    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 mult=1  m=1  $ matched to XMCA
XMCN  CN    CN    VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=4   W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=1  m=1  $ unit diode
XMCM  SENSE CN    VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=4   W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=4  m=4  $ 8 uA, 2.3 V across XRS1 and XRS2

* ------------------------------------------------------------------------------
* Bias and VIN present
* ------------------------------------------------------------------------------

* SENSE is pulled down only through the comparator, so GO stays low while
* VREF is absent, while the bias is starved and while VIN is below its
* threshold. Every node that only a few uA drive sits at 0 V once
* released, because gmin stepping starts from that state.
XRS1  VIN   RS    VSS  sky130_fd_pr__res_high_po w=0.35 l=142 mult=1 m=1 $ two units, 290 kOhm
XRS2  RS    SENSE VSS  sky130_fd_pr__res_high_po w=0.35 l=142 mult=1 m=1
XMP1  GO    SENSE VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  mult=1  m=1  $ strong, trips about one Vt below VIN
XMN1  GO    SENSE VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=4   W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  mult=1  m=1  $ weak

* ------------------------------------------------------------------------------
* Hold delay
* ------------------------------------------------------------------------------

* GOOD rises 0.8 to 1.5 us after GO, when a 1 us VIN ramp has ended. The
* error amplifier cannot lift its output as fast as VIN rises. XMK1 and
* XMK2 hold the two delay nodes at 0 V once released. Without them both
* nodes float at the operating point, and DC sweeps stall on them.
XMPR1 HOLD  GO    VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=1  m=1  $ reset while GO is low
XCH   HOLD  VIN   sky130_fd_pr__cap_mim_m3_1 w=19 l=19 mult=1 m=1 $ 0.73 pF, to VIN so that HOLD follows a fast ramp
XMK1  HOLD  GOOD  VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=4   W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  mult=1  m=1  $ weak, XMPR1 overrides it
XMP2  GOOD  HOLD  VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  mult=1  m=1
XMN2  GOOD  HOLD  VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=1  m=1
XMP3  GOODB GOOD  VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  mult=1  m=1
XMN3  GOODB GOOD  VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=1  m=1

* ------------------------------------------------------------------------------
* Holds
* ------------------------------------------------------------------------------

* REFSS is released one inverter after PG, so the soft start begins with
* the gate free.
XMPH  PG    GOOD  VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20   nf=1 ad=5.8    as=5.8    pd=40.58 ps=40.58 mult=1  m=1  $ beats the buffer's 80 uA sink and a 1 us ramp on the pass gate
XMNH  REFSS GOODB VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  mult=1  m=1  $ holds REFSS near 0 V against the ramp resistor

* ------------------------------------------------------------------------------
* Conveyor start
* ------------------------------------------------------------------------------

* STARTUP stays high 7 to 13 us after GOOD, until VOUT is near 1.8 V and
* the conveyor's sink has woken. Released earlier, the mirror gate is
* driven above its operating point and then falls only at the replica
* current. The skewed inverter trips one Vt below VIN, which makes the
* delay longest at ss_cold, where the conveyor wakes last.
XMPR2 DELAY GOOD  VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=1  m=1  $ reset while GOOD is low
XCD   DELAY VIN   sky130_fd_pr__cap_mim_m3_1 w=30 l=25 mult=3 m=3 $ 4.6 pF
XMK2  DELAY ENDB  VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=4   W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  mult=1  m=1  $ weak, XMPR2 overrides it
XMP4  ENDB  DELAY VIN   VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  mult=1  m=1  $ strong, as XMP1
XMN4  ENDB  DELAY VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 L=4   W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  mult=1  m=1  $ weak
XMP5  STARTUP ENDB VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  mult=1  m=1
XMN5  STARTUP ENDB VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  mult=1  m=1

.ends ldo_start

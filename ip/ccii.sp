* ==============================================================================
* ccii.sp -- class A current conveyor, Y on VOUT, Z sourcing
* ==============================================================================

.subckt ccii VIN VSS Y X Z IB STARTUP

* A native copy of the X diode would need a PMOS diode above 1.45 V, which
* VIN of 2.4 V cannot give, so the X branch is copied below the shared
* source instead. XMK carries half of the sink current, J is taken out at
* the PMOS mirror's input, and the mirror feeds both Z and the follower's
* drain. That feed couples the sink back on itself with a DC ratio of one
* half, well below the ratio of 1 at which the loop would latch. The
* follower's drain is held at VOUT by a folded PMOS whose gate comes from
* a matched diode on Y, so the follower and the X diode see the same Vds.

* ------------------------------------------------------------------------------
* Bias from IB
* ------------------------------------------------------------------------------

* J reference
XMB0  IB     IB     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 L=8  W=5   nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 mult=4  m=4  $ IB diode, long for a flat mirror over VIN
XMB1  PBIAS  IB     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 L=8  W=5   nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 mult=4  m=4  $ 1:1 copy of IB into the J diode
XMB2  PBIAS  PBIAS  VIN    VIN  sky130_fd_pr__pfet_g5v0d10v5 L=16 W=56  nf=1 ad=16.24 as=16.24 pd=112.6 ps=112.6 mult=4  m=4  $ same four units as each J source

* PMOS cascode gate
XMB3  PCAS   IB     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 L=8  W=5   nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 mult=1  m=1  $ 2.5 uA
XMB4  PCAS   PCAS   VIN    VIN  sky130_fd_pr__pfet_g5v0d10v5 L=10.5 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58  mult=1  m=1  $ narrow and long, PCAS low enough for the mirror's 0.3 V Vdsat

* NMOS cascode gate
XMB5  NCAS   PBIAS  VIN    VIN  sky130_fd_pr__pfet_g5v0d10v5 L=16 W=56  nf=1 ad=16.24 as=16.24 pd=112.6 ps=112.6 mult=1  m=1  $ one J unit, 2.5 uA
XMB6  NCAS   NCAS   NCASLOW VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1  m=1  $ weak diode, its Vgs tracks the sink cascodes
XRB1  NCASLOW VSS   VSS  sky130_fd_pr__res_high_po w=0.35 l=10 mult=1 m=1

* fold bias, 5 uA
XMB7  FOLDM  PBIAS  VIN    VIN  sky130_fd_pr__pfet_g5v0d10v5 L=16 W=56  nf=1 ad=16.24 as=16.24 pd=112.6 ps=112.6 mult=2  m=2  $ two J units, matched to the fold share of JD
XMB7C NBIAS  PCAS   FOLDM  VIN  sky130_fd_pr__pfet_g5v0d10v5 L=4  W=40  nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58 mult=2  m=2  $ same cascode as the J sources
XMB8  NBIAS  NBIAS  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 L=16 W=40  nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58 mult=2  m=2  $ long and wide, sets the fold current against JD

* ------------------------------------------------------------------------------
* J sources
* ------------------------------------------------------------------------------

* The cascodes hold the three J sources at one Vsd while VIN moves.
XMJX  JXMID  PBIAS  VIN    VIN  sky130_fd_pr__pfet_g5v0d10v5 L=16 W=56  nf=1 ad=16.24 as=16.24 pd=112.6 ps=112.6 mult=4  m=4  $ J into X, 0.2 V Vdsat to fit 0.6 V above VOUT
XMJXC X      PCAS   JXMID  VIN  sky130_fd_pr__pfet_g5v0d10v5 L=4  W=40  nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58 mult=4  m=4  $ L of 4, clear of the 2 um bin's impact ionization
XMJC  JCMID  PBIAS  VIN    VIN  sky130_fd_pr__pfet_g5v0d10v5 L=16 W=56  nf=1 ad=16.24 as=16.24 pd=112.6 ps=112.6 mult=4  m=4  $ J taken out at the mirror input
XMJCC COPY   PCAS   JCMID  VIN  sky130_fd_pr__pfet_g5v0d10v5 L=4  W=40  nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58 mult=4  m=4  $ as XMJXC
XMJD  JDMID  PBIAS  VIN    VIN  sky130_fd_pr__pfet_g5v0d10v5 L=16 W=56  nf=1 ad=16.24 as=16.24 pd=112.6 ps=112.6 mult=6  m=6  $ J plus the 5 uA fold current
XMJDC FOLLOW PCAS   JDMID  VIN  sky130_fd_pr__pfet_g5v0d10v5 L=4  W=40  nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58 mult=6  m=6  $ as XMJXC, scaled

* ------------------------------------------------------------------------------
* Follower and X diode
* ------------------------------------------------------------------------------

XMX   X      X      SHARED VSS  sky130_fd_pr__nfet_05v0_nvt  L=4  W=40  nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58 mult=1  m=1  $ X diode, 160 um2 for the X to Y offset
XMY   FOLLOW Y      SHARED VSS  sky130_fd_pr__nfet_05v0_nvt  L=4  W=40  nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58 mult=1  m=1  $ follower, matched to XMX

* ------------------------------------------------------------------------------
* Sink and its copy
* ------------------------------------------------------------------------------

* Degeneration lowers the loop gain at 20 mA and the sink's mismatch. The
* copy's error counts twice in the sense gain, so each resistor is two
* strings of two wide units in parallel, for 0.05 % mismatch.
XMS1  SINKMID CTRL  DEG1   VSS  sky130_fd_pr__nfet_g5v0d10v5 L=8  W=40  nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58 mult=4  m=4  $ sink unit, 1280 um2 for matching
XRS1A DEG1   DEG1A  VSS  sky130_fd_pr__res_high_po w=5.73 l=68.7 mult=1 m=1
XRS1B DEG1A  VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=68.7 mult=1 m=1
XRS1C DEG1   DEG1B  VSS  sky130_fd_pr__res_high_po w=5.73 l=68.7 mult=1 m=1
XRS1D DEG1B  VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=68.7 mult=1 m=1
XMSC1 SHARED NCAS   SINKMID VSS sky130_fd_pr__nfet_g5v0d10v5 L=2  W=20  nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=2  m=2  $ short cascode, keeps its pole clear of the loop
XMS2  SINKMID CTRL  DEG2   VSS  sky130_fd_pr__nfet_g5v0d10v5 L=8  W=40  nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58 mult=4  m=4  $ sink unit
XRS2A DEG2   DEG2A  VSS  sky130_fd_pr__res_high_po w=5.73 l=68.7 mult=1 m=1
XRS2B DEG2A  VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=68.7 mult=1 m=1
XRS2C DEG2   DEG2B  VSS  sky130_fd_pr__res_high_po w=5.73 l=68.7 mult=1 m=1
XRS2D DEG2B  VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=68.7 mult=1 m=1
XMSC2 SHARED NCAS   SINKMID VSS sky130_fd_pr__nfet_g5v0d10v5 L=2  W=20  nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=2  m=2  $ as XMSC1
XMK   COPYMID CTRL  DEGK   VSS  sky130_fd_pr__nfet_g5v0d10v5 L=8  W=40  nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58 mult=4  m=4  $ third unit, half of the sink current
XRSKA DEGK   DEGKA  VSS  sky130_fd_pr__res_high_po w=5.73 l=68.7 mult=1 m=1
XRSKB DEGKA  VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=68.7 mult=1 m=1
XRSKC DEGK   DEGKB  VSS  sky130_fd_pr__res_high_po w=5.73 l=68.7 mult=1 m=1
XRSKD DEGKB  VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=68.7 mult=1 m=1
XMKC  COPY   NCAS   COPYMID VSS sky130_fd_pr__nfet_g5v0d10v5 L=2  W=20  nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=2  m=2  $ as XMSC1, equal Vds under XMK

* ------------------------------------------------------------------------------
* Replica current mirror
* ------------------------------------------------------------------------------

XMPI  INMID  COPY   VIN    VIN  sky130_fd_pr__pfet_g5v0d10v5 L=16 W=25  nf=1 ad=7.25  as=7.25  pd=50.58 ps=50.58 mult=12 m=12 $ input, 0.3 V Vdsat at 40 uA halves gm/I against L = 8
XMPIC COPY   PCAS   INMID  VIN  sky130_fd_pr__pfet_g5v0d10v5 L=4  W=25  nf=1 ad=7.25  as=7.25  pd=50.58 ps=50.58 mult=48 m=48 $ wide and short, small Vsg under the mirror's Vdsat
XMPZ  ZMID   COPY   VIN    VIN  sky130_fd_pr__pfet_g5v0d10v5 L=16 W=25  nf=1 ad=7.25  as=7.25  pd=50.58 ps=50.58 mult=12 m=12 $ Z output, matched to XMPI
XMPZC Z      PCAS   ZMID   VIN  sky130_fd_pr__pfet_g5v0d10v5 L=4  W=25  nf=1 ad=7.25  as=7.25  pd=50.58 ps=50.58 mult=48 m=48 $ as XMPIC
XMPD  DMID   COPY   VIN    VIN  sky130_fd_pr__pfet_g5v0d10v5 L=16 W=25  nf=1 ad=7.25  as=7.25  pd=50.58 ps=50.58 mult=12 m=12 $ follower feed, matched to XMPI
XMPDC FOLLOW PCAS   DMID   VIN  sky130_fd_pr__pfet_g5v0d10v5 L=4  W=25  nf=1 ad=7.25  as=7.25  pd=50.58 ps=50.58 mult=48 m=48 $ as XMPIC

* ------------------------------------------------------------------------------
* Folded regulation
* ------------------------------------------------------------------------------

* XMFB draws its 2.5 uA from Y, so Y is not a bare gate. That load is
* 0.0125 % of full scale at VOUT. XMF and XMFB share one well at Y, which
* keeps their body effect equal. A well on FOLLOW stalled the DC solver.
XMFB  FOLD   FOLD   Y      Y    sky130_fd_pr__pfet_g5v0d10v5 L=2  W=20  nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1  m=1  $ half of XMF at half its current, wide for FOLD headroom
XMFS  FOLD   NBIAS  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 L=16 W=40  nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58 mult=1  m=1  $ 2.5 uA
XMF   CTRL   FOLD   FOLLOW Y    sky130_fd_pr__pfet_g5v0d10v5 L=2  W=40  nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58 mult=1  m=1  $ short and wide, gm at FOLLOW over small gate area
XME   CTRL   NBIAS  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 L=16 W=40  nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58 mult=2  m=2  $ 5 uA fold current, matched to XMB8

* start-up sink on the mirror gate
* COPY carries about 30 pF of mirror gates and comes up at VIN, where only
* the replica current pulls it down, 0.4 uA at 0.2 mA. XMST pulls it below
* its operating point while STARTUP is high, so the diode brings it back
* from below.
XMST  COPY   STARTUP VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 L=8  W=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1  m=1  $ 30 to 100 uA of mirror current while on, VSNS stays near its range

* dominant pole of the sink loop
* Five units, because the kit's MIM generator draws 30 by 30 um at most.
XCC   CTRL   VSS  sky130_fd_pr__cap_mim_m3_1 w=29 l=29 mult=5 m=5 $ 8.5 pF in all

.ends ccii

* ==============================================================================
* test_drv.sp -- pin pull-downs and interlocked mux gate drivers
* ==============================================================================

.subckt test_drv VOUT VSS TEST RSTN SENSE_ON GROUND_ON SNS_N SNS_P GND_N GND_P

* pin pull-downs
* They hold the mux in normal mode and the controller in reset while TEST or
* RSTN is left open. Each draws under 2 uA from its driver when asserted and
* nothing from VOUT.
XM1  TEST   VOUT      VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 L=20  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1  $ minimum width, long for a weak pull-down
XM2  RSTN   VOUT      VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 L=20  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1  $ as XM1

* sense switch gates
* Each switch's NAND waits for the other switch's NMOS gate to fall, so the
* two never conduct together, even when a reset swaps the controller's
* outputs in one step or both outputs come up high.
XM3  SNS_P  SENSE_ON  SNS_S VSS  sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ NAND stack, twice the inverter's NMOS
XM4  SNS_S  GND_OFF   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ as XM3
XM5  SNS_P  SENSE_ON  VOUT  VOUT sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ a light load on the controller's flop
XM6  SNS_P  GND_OFF   VOUT  VOUT sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ as XM5
XM7  SNS_N  SNS_P     VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ drives the 10 um switch gate, about 30 fF, in a few ns
XM8  SNS_N  SNS_P     VOUT  VOUT sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1  $ twice the NMOS
XM9  SNS_OFF SNS_N    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ senses the switch gate itself, small
XM10 SNS_OFF SNS_N    VOUT  VOUT sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ twice the NMOS

* ground switch gates
XM11 GND_P  GROUND_ON GND_S VSS  sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ as XM3
XM12 GND_S  SNS_OFF   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ as XM3
XM13 GND_P  GROUND_ON VOUT  VOUT sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ as XM5
XM14 GND_P  SNS_OFF   VOUT  VOUT sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ as XM5
XM15 GND_N  GND_P     VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ a smaller switch gate than XM7's
XM16 GND_N  GND_P     VOUT  VOUT sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1  $ twice the NMOS
XM17 GND_OFF GND_N    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1  $ as XM9
XM18 GND_OFF GND_N    VOUT  VOUT sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1  $ as XM10

.ends test_drv

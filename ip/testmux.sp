* ==============================================================================
* testmux.sp -- ATEST switches, VSNS in test mode, VSS otherwise
* ==============================================================================

.subckt testmux VOUT VSS VSNS ATEST SNS_N SNS_P GND_N GND_P

* sense path, closed in test mode
* The NMOS alone carries the 0 to 0.5 V sense voltage, and SNS_P drives
* nothing here. A PMOS half would conduct only above about 1.2 V, and its
* drain junction, with the well on VOUT, would shunt the current limit's
* flag into a shorted VOUT.
XM1 VSNS  SNS_N ATEST VSS  sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 mult=1 m=1  $ 1.34 kOhm at ss_cold (gate 1.746 V, 0.5 V both sides), under 2 kOhm

* ground path, closed in normal mode
XM3 ATEST GND_N VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  mult=1 m=1  $ the 1 kOhm pin load dominates the discharge
XM4 ATEST GND_P VSS   VOUT sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  mult=1 m=1  $ small, helps only with ATEST above 1.2 V

.ends testmux

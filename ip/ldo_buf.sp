* ==============================================================================
* ldo_buf.sp -- native source follower driving the pass gate
* ==============================================================================

.subckt ldo_buf VIN VSS EAO PG IB_BUF

* sink bias
XMN1  IB_BUF IB_BUF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1 $ unit diode, 10 uA
XMN2  PG   IB_BUF VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8 $ 80 uA, pulls PG down 0.5 V in 1 us

* follower
XMN3  VIN  EAO  PG   VSS sky130_fd_pr__nfet_05v0_nvt L=0.9 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=16 m=16 $ minimum L and wide, since body effect with PG near VIN - 0.8 V leaves 0.56 V of Vgs at fs_hot

.ends ldo_buf

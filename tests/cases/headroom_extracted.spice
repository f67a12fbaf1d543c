* extracted core for the headroom tests: one finger a device, drains and
* sources either way round, two fingers of the follower feed, and one
* degeneration node left unnamed as LVS leaves a symmetric net
.subckt sense_core VIN VSS VOUT PG ISNS VSNS SNSRTN IB STARTUP
X0 X PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X1 xconv_jxmid xconv_pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=28 l=16
X2 X xconv_pcas xconv_jxmid VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
X3 xconv_jcmid xconv_pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=28 l=16
X4 xconv_copy xconv_pcas xconv_jcmid VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
X5 VIN xconv_pbias xconv_jdmid VIN sky130_fd_pr__pfet_g5v0d10v5 w=28 l=16
X6 xconv_follow xconv_pcas xconv_jdmid VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
X7 xconv_inmid xconv_copy VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=8
X8 xconv_copy xconv_pcas xconv_inmid VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=8
X9 xconv_zmid xconv_copy VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=8
X10 ISNS xconv_pcas xconv_zmid VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=8
X11 xconv_dmid xconv_copy VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=8
X12 xconv_follow xconv_pcas xconv_dmid VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=8
X13 xconv_dmid xconv_pcas xconv_follow VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=8
X14 xconv_ctrl xconv_fold xconv_follow VOUT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2
X15 xconv_sinkmid xconv_ctrl xconv_deg1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8
X16 xconv_shared xconv_ncas xconv_sinkmid VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2
X17 net_7_1 xconv_ctrl xconv_sinkmid VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8
X18 xconv_copymid xconv_ctrl xconv_degk VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8
X19 xconv_copy xconv_ncas xconv_copymid VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2
X20 xconv_ctrl xconv_nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16
X21 xconv_fold xconv_nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16
X22 xconv_follow VOUT xconv_shared VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=4
X23 xconv_pbias IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
X24 xconv_pcas IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
X25 xconv_ncas xconv_pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=28 l=16
X26 xconv_foldm xconv_pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=28 l=16
X27 xconv_nbias xconv_pcas xconv_foldm VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
.ends

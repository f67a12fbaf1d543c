* ==============================================================================
* sense_core.sp -- replica, current conveyor and sense resistor
* ==============================================================================

.subckt sense_core VIN VSS VOUT PG ISNS VSNS SNSRTN IB STARTUP

XREP  VIN PG X                 sense_replica
XCONV VIN VSS VOUT X ISNS IB STARTUP ccii
XRES  VSNS SNSRTN VSS          sense_res

* estimated wire loads, removed once the core is drawn
XCX   X    VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1
XCZ   ISNS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1

.ends sense_core

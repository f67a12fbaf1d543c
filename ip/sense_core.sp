* ==============================================================================
* sense_core.sp -- replica, current conveyor and sense resistor
* ==============================================================================

.subckt sense_core VIN VSS VOUT PG ISNS VSNS SNSRTN IB STARTUP

XREP  VIN PG X                 sense_replica
XCONV VIN VSS VOUT X ISNS IB STARTUP ccii
XRES  VSNS SNSRTN VSS          sense_res

.ends sense_core

* empty cells of the top, for the command bench's own tests
.subckt bias VIN VSS VREF IB_EA IB_BUF IB_CC IB_CL IB_ST IB_IL
.ends bias
.subckt ldo_ss VIN VSS VREF REFSS
.ends ldo_ss
.subckt ldo_start VIN VSS VREF IB_ST PG REFSS STARTUP
.ends ldo_start
.subckt ldo_ea VIN VSS VOUT REFSS VFB EAO IB_EA
.ends ldo_ea
.subckt ldo_buf VIN VSS EAO PG IB_BUF
.ends ldo_buf
.subckt ldo_pass VIN PG VOUT
.ends ldo_pass
.subckt ldo_fb VOUT VFB VSS
.ends ldo_fb
.subckt ldo_cout VOUT VSS
.ends ldo_cout
.subckt ldo_clamp VIN VSS VOUT VFB REFSS IB
.ends ldo_clamp
.subckt ldo_ilim VIN VSS VOUT PG EAO REFSS VFB VSNS IB
.ends ldo_ilim
.subckt sense_core VIN VSS VOUT PG ISNS VSNS SNSRTN IB STARTUP
.ends sense_core
.subckt testmux VOUT VSS VSNS ATEST SNS_N SNS_P GND_N GND_P
.ends testmux
.subckt test_drv VOUT VSS TEST RSTN SENSE_ON GROUND_ON SNS_N SNS_P GND_N GND_P
.ends test_drv

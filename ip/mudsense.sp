* ==============================================================================
* mudsense.sp -- capless LDO with load-current sense, top level
* ==============================================================================

.subckt mudsense VIN VSS VOUT VREF VSNS SNSRTN TEST ATEST CLK RSTN

* bias and soft start
XBIAS  VIN VSS VREF IB_EA IB_BUF IB_CC IB_CL IB_ST IB_IL bias
XSS    VIN VSS VREF REFSS               ldo_ss
XSTART VIN VSS VREF IB_ST PG REFSS STARTUP ldo_start

* regulation loop
XEA    VIN VSS VOUT REFSS VFB EAO IB_EA ldo_ea
XBUF   VIN VSS EAO PG IB_BUF            ldo_buf
XPASS  VIN PG VOUT                      ldo_pass
XFB    VOUT VFB VSS                     ldo_fb
XCOUT  VOUT VSS                         ldo_cout
XCL    VIN VSS VOUT VFB REFSS IB_CL     ldo_clamp
XIL    VIN VSS VOUT PG EAO REFSS VFB VSNS IB_IL ldo_ilim

* load-current sense, ISNS joined to VSNS here
XCORE  VIN VSS VOUT PG VSNS VSNS SNSRTN IB_CC STARTUP sense_core

* test access, controller on VOUT
XCTL   VOUT VSS CLK RSTN TEST SENSE_ON GROUND_ON                   mudsense_ctl
XDRV   VOUT VSS TEST RSTN SENSE_ON GROUND_ON SNS_N SNS_P GND_N GND_P test_drv
XMUX   VOUT VSS VSNS ATEST SNS_N SNS_P GND_N GND_P                 testmux

.ends mudsense

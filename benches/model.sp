mudsense model testbench
* ==============================================================================
* model.sp -- circuit of the sense model testbench
* ==============================================================================
*
* model/bench.py adds the models, the cells and the control section, because
* it lists every poly resistor of the netlist for the noise check.

.include $ROOT/ip/sense_core.sp

* ------------------------------------------------------------------------------
* Sense chain
* ------------------------------------------------------------------------------
* The top without its controller, wired as in ip/mudsense.sp. The mux drivers
* take the controller's reset levels from the rails, so the mux is in normal
* mode. With the controller's cells in the netlist, the operating point of
* ngspice's .noise needed source stepping and read 4.2 mV of noise at ff_hot
* and 0.2 mA, which an AC injection at the dominant device contradicts.
.subckt sense_chain VIN VSS VOUT VREF VSNS SNSRTN TEST ATEST
XBIAS  VIN VSS VREF IB_EA IB_BUF IB_CC IB_CL IB_ST IB_IL bias
XSS    VIN VSS VREF REFSS               ldo_ss
XSTART VIN VSS VREF IB_ST PG REFSS STARTUP ldo_start
XEA    VIN VSS VOUT REFSS VFB EAO IB_EA ldo_ea
XBUF   VIN VSS EAO PG IB_BUF            ldo_buf
XPASS  VIN PG VOUT                      ldo_pass
XFB    VOUT VFB VSS                     ldo_fb
XCOUT  VOUT VSS                         ldo_cout
XCL    VIN VSS VOUT VFB REFSS IB_CL     ldo_clamp
XIL    VIN VSS VOUT PG EAO REFSS VFB VSNS IB_IL ldo_ilim
XCORE  VIN VSS VOUT PG VSNS VSNS SNSRTN IB_CC STARTUP sense_core
XDRV   VOUT VSS TEST VSS VSS VOUT SNS_N SNS_P GND_N GND_P test_drv
XMUX   VOUT VSS VSNS ATEST SNS_N SNS_P GND_N GND_P      testmux
.ends sense_chain

* supplies and reference
VIN    VIN    0      {vdd}
VREFS  REFS   0      1.2
RREF   REFS   VREF   1k

XDUT   VIN 0 VOUT VREF VSNS SNSRTN TEST ATEST sense_chain

* test select low, tester load on ATEST
RTEST  TEST   0      1k
RAT    ATEST  ATLOAD 1k
CAT    ATLOAD 0      50p

* ADC input and sense current meter
CSNS   VSNS   0      2p
VMETER SNSRTN 0      0

* load, ac 1 for the noise source
ILOAD  VOUT   LOAD   dc 0.2m ac 1
VLOAD  LOAD   0      0

mudsense model testbench
* ==============================================================================
* model.sp -- circuit of the sense model testbench
* ==============================================================================
*
* model/bench.py adds the models, the cells and the control section, because
* it lists every poly resistor of the netlist for the noise check.

.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/mudsense.sp

* supplies and reference
VIN    VIN    0      {vdd}
VREFS  REFS   0      1.2
RREF   REFS   VREF   1k

XDUT   VIN 0 VOUT VREF VSNS SNSRTN TEST ATEST CLK RSTN mudsense

* test select, clock and reset low, tester load on ATEST
RTEST  TEST   0      1k
RCLK   CLK    0      1k
RRSTN  RSTN   0      1k
RAT    ATEST  ATLOAD 1k
CAT    ATLOAD 0      50p

* ADC input and sense current meter
CSNS   VSNS   0      2p
VMETER SNSRTN 0      0

* load, ac 1 for the noise source
ILOAD  VOUT   LOAD   dc 0.2m ac 1
VLOAD  LOAD   0      0

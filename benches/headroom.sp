mudsense headroom testbench
* ==============================================================================
* headroom.sp -- circuit of the headroom testbench
* ==============================================================================
*
* mudsense/headroom.py adds the models, the cells and the control section,
* because the devices of an extracted core are found by their nets.

.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/mudsense.sp

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* At 2.4 V (ss_cold) VREF is scaled by 1.746/1.8, so the loop holds VOUT at
* its 3% low limit with 20 mA of load. At 3.6 V (ff_hot) the load is 0.2 mA.
.param low_supply = {vdd < 3 ? 1 : 0}
.param iload      = {low_supply ? 20m : 0.2m}
.param vref_value = {low_supply ? 1.2*1.746/1.8 : 1.2}

VIN    VIN    0      {vdd}
VREFS  REFS   0      {vref_value}
RREF   REFS   VREF   1k
ILOAD  VOUT   0      {iload}
CSNS   VSNS   0      2p
VRTN   SNSRTN 0      0
RTEST  TEST   0      1k
RCLK   CLK    0      1k
RRSTN  RSTN   0      1k

XDUT   VIN 0 VOUT VREF VSNS SNSRTN TEST ATEST CLK RSTN mudsense

mudsense_ctl check at tt
* ==============================================================================
* ctl_check.sp -- routed controller alone, reset and test-mode sequence
* ==============================================================================
* Outside signoff, after make ctl-netlist:
*   ngspice -b -D ngbehavior=hsa benches/ctl_check.sp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/ctl/mudsense_ctl.sp
.temp 27

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------
VOUT    VOUT    0       1.8

VCLKS   CLKS    0       PULSE(0 1.8 0 2n 2n 48n 100n)
RCLK    CLKS    CLK     50

* RSTN releases at 0.3 us, TEST is high from 1.5 to 3.5 us
VRSTS   RSTS    0       PWL(0 0 300n 0 302n 1.8)
RRST    RSTS    RSTN    1k
VTESTS  TESTS   0       PWL(0 0 1.5u 0 1.502u 1.8 3.5u 1.8 3.502u 0)
RTEST   TESTS   TEST    1k

CSENSE  SENSE_ON  0     20f
CGROUND GROUND_ON 0     20f

XCTL VOUT 0 CLK RSTN TEST SENSE_ON GROUND_ON mudsense_ctl

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 0.1n 5u

meas tran reset_sense  find v(sense_on)  at=0.25u
meas tran reset_ground find v(ground_on) at=0.25u
meas tran t_ground_off when v(ground_on)=0.9 fall=1
meas tran t_sense_on   when v(sense_on)=0.9  rise=1
meas tran t_sense_off  when v(sense_on)=0.9  fall=1
meas tran t_ground_on  when v(ground_on)=0.9 rise=1
let gap_enter_ns = (t_sense_on - t_ground_off) * 1e9
let gap_leave_ns = (t_ground_on - t_sense_off) * 1e9
echo "reset_sense_v = $&reset_sense"
echo "reset_ground_v = $&reset_ground"
echo "gap_enter_ns = $&gap_enter_ns"
echo "gap_leave_ns = $&gap_leave_ns"
.endc

.end

* ==============================================================================
* step.sp -- load steps to 20 mA from 2 and from 0.2 mA, 1 us edges
* ==============================================================================

.param vdd=3.3
.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/mudsense.sp

* ------------------------------------------------------------------------------
* Supplies, reference and load
* ------------------------------------------------------------------------------
VIN    vin    0      {vdd}
VREFS  vrefs  0      1.2
RREF   vrefs  vref   1k
CSNS   vsns   0      2p
VRTN   snsrtn 0      0
RTEST  test   0      1k
RCLK   clk    0      1k
RRSTN  rstn   0      1k
ILOAD  vout   0      pwl(0 2m 5u 2m 6u 20m 26u 20m)

XDUT   vin 0 vout vref vsns snsrtn test atest clk rstn mudsense

.control
set num_threads=1
save vout vsns
tran 5n 26u 0 10n
wrdata step_vout.txt v(vout)
wrdata step_vsns.txt v(vsns)

* levels before the step, at the bottom and at the end
let vpre  = 0
let vmin  = 0
let vfin  = 0
meas tran vpre find v(vout) at=4.99u
meas tran vmin min v(vout) from=5u to=26u
meas tran vfin avg v(vout) from=25u to=26u

* last exit from the 18 mV band, counted from the start of the edge
let vdev  = abs(v(vout) - vfin)
let tlast = 0
meas tran tlast when vdev=18m cross=last

let under  = 9999
let settle = 9999
if vpre > 0 & vmin > 0 & vfin > 0
  let under  = (vpre - vmin)*1000
  let settle = 0
  if tlast > 5u
    let settle = (tlast - 5u)*1e6
  end
end
echo "undershoot_mv = $&under"
echo "settle_us = $&settle"
echo "vout_final = $&vfin"

* sense voltage, last exit from 1 % of full scale around its final value
let sfin = -1
meas tran sfin avg v(vsns) from=25u to=26u
let sdev = abs(v(vsns) - sfin)
let slast = 0
meas tran slast when sdev=5m cross=last
let sense_settle = 9999
if sfin > 0
  let sense_settle = 0
  if slast > 5u
    let sense_settle = (slast - 5u)*1e6
  end
end
echo "sense_settle_us = $&sense_settle"

* from the lightest load, where the pass device starts in weak inversion
alter @ILOAD[pwl] = [ 0 0.2m 5u 0.2m 6u 20m 26u 20m ]
tran 5n 26u 0 10n
wrdata step_idle_vout.txt v(vout)
let ipre = 0
let imin = 0
meas tran ipre find v(vout) at=4.99u
meas tran imin min v(vout) from=5u to=26u
let idle_under = 9999
if ipre > 0 & imin > 0
  let idle_under = (ipre - imin)*1000
end
echo "idle_undershoot_mv = $&idle_under"
.endc
.end

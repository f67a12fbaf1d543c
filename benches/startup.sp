* ==============================================================================
* startup.sp -- VIN ramps from 0, fast, slow and with VREF late
* ==============================================================================

.param vdd=3.3
.param iload=20m
.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/mudsense.sp

* ------------------------------------------------------------------------------
* Supplies, reference and load
* ------------------------------------------------------------------------------
* Each run sets the ramp time and the VREF level before its 1 us rise at 30 us.
.param ramp=10u
.param vref_early=1.2
VIN    vin    0      pwl(0 0 {ramp} {vdd})
VREFS  vrefs  0      pwl(0 {vref_early} 30u {vref_early} 31u 1.2)
RREF   vrefs  vref   1k
CSNS   vsns   0      2p
VRTN   snsrtn 0      0
RTEST  test   0      1k
RCLK   clk    0      1k
RRSTN  rstn   0      1k

* The load is steered to VSS while VOUT is below ground, as the well diodes
* on VOUT would do. A bare current sink would drive the unpowered VOUT
* negative without bound, and the DC point at VIN = 0 would not exist.
ILOAD  sink   0      {iload}
DLOAD  vout   sink   dsteer
DSS    0      sink   dsteer
.model dsteer d(is=1e-14 n=1)

XDUT   vin 0 vout vref vsns snsrtn test atest clk rstn mudsense

.control
set num_threads=1
save vout vrtn#branch

* ------------------------------------------------------------------------------
* VIN ramp in 10 us
* ------------------------------------------------------------------------------
tran 20n 80u 0 50n

* last exit from the 3 % band, and the peak
let tout  = 0
let vpeak = 0
let vlast = 0
let above = abs(v(vout) - 1.8) - 0.054
meas tran tout  when above=0 cross=last
meas tran vpeak max v(vout) from=0 to=80u
meas tran vlast avg v(vout) from=75u to=80u

let settle = 9999
if abs(vlast - 1.8) < 0.054
  let settle = tout*1e6
end
let over = 0
if vpeak > 1.8
  let over = (vpeak - 1.8)/1.8*100
end
echo "settle_us = $&settle"
echo "overshoot_pct = $&over"

* ------------------------------------------------------------------------------
* VIN ramp in 1 us
* ------------------------------------------------------------------------------
alterparam ramp=1u
reset
tran 20n 80u 0 50n

let fast_tout  = -1
let fast_vpeak = 9999
let fast_vlast = 0
let fast_above = abs(v(vout) - 1.8) - 0.054
meas tran fast_tout  when fast_above=0 cross=last
meas tran fast_vpeak max v(vout) from=0 to=80u
meas tran fast_vlast avg v(vout) from=75u to=80u

let fast_settle = 9999
if fast_tout > 0 & abs(fast_vlast - 1.8) < 0.054
  let fast_settle = fast_tout*1e6
end
let fast_over = 9999
if fast_vpeak < 10
  let fast_over = 0
  if fast_vpeak > 1.8
    let fast_over = (fast_vpeak - 1.8)/1.8*100
  end
end
echo "fast_settle_us = $&fast_settle"
echo "fast_overshoot_pct = $&fast_over"

* ------------------------------------------------------------------------------
* VIN ramp in 100 us
* ------------------------------------------------------------------------------
* the slowest ramp, printed without a row
alterparam ramp=100u
reset
tran 20n 180u 0 50n

let slow_vpeak = 9999
meas tran slow_vpeak max v(vout) from=0 to=180u

let slow_over = 9999
if slow_vpeak < 10
  let slow_over = 0
  if slow_vpeak > 1.8
    let slow_over = (slow_vpeak - 1.8)/1.8*100
  end
end
echo "slow_overshoot_pct = $&slow_over"

* ------------------------------------------------------------------------------
* VIN ramp in 10 us, VREF rising from 30 to 31 us
* ------------------------------------------------------------------------------
alterparam ramp=10u
alterparam vref_early=0
reset
tran 20n 110u 0 50n

let late_tout  = -1
let late_vpeak = 9999
let late_vearly = 9999
let late_vlast = 0
let late_above = abs(v(vout) - 1.8) - 0.054
meas tran late_tout   when late_above=0 cross=last
meas tran late_vpeak  max v(vout) from=0 to=110u
meas tran late_vearly max v(vout) from=0 to=30u
meas tran late_vlast  avg v(vout) from=105u to=110u

let late_settle = 9999
if late_tout > 30u & abs(late_vlast - 1.8) < 0.054
  let late_settle = (late_tout - 30u)*1e6
end
let late_over = 9999
if late_vpeak < 10
  let late_over = 0
  if late_vpeak > 1.8
    let late_over = (late_vpeak - 1.8)/1.8*100
  end
end
echo "late_settle_us = $&late_settle"
echo "late_overshoot_pct = $&late_over"
echo "late_vout_before_vref = $&late_vearly"

* ------------------------------------------------------------------------------
* Sense current on the 10 us ramp
* ------------------------------------------------------------------------------
* The run is long enough for the slowest sense start at 0.2 mA. The last
* two 20 us windows must agree to 0.1 %, or the final value is not final.
alterparam vref_early=1.2
reset
tran 20n 300u 0 50n
wrdata startup_sense.txt v(vout) i(vrtn)

let sense_early = 0
let sense_final = 0
meas tran sense_early avg i(vrtn) from=260u to=280u
meas tran sense_final avg i(vrtn) from=280u to=300u

let sense_settle = 9999
if sense_final > 0 & abs(sense_early - sense_final) < 1e-3*sense_final
  let sense_tout = -1
  let sense_away = abs(i(vrtn) - sense_final) - 0.01*sense_final
  meas tran sense_tout when sense_away=0 cross=last
  if sense_tout > 0
    let sense_settle = sense_tout*1e6
  end
end
let sense_final_ua = sense_final*1e6
echo "sense_settle_us = $&sense_settle"
echo "sense_final_ua = $&sense_final_ua"
.endc
.end

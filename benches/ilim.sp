* ==============================================================================
* ilim.sp -- current limit and sense current in overload
* ==============================================================================

.param vdd=3.3
.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/mudsense.sp

* ------------------------------------------------------------------------------
* Supplies, reference, load and hold
* ------------------------------------------------------------------------------
VIN    vin    0      {vdd}
VREFS  vrefs  0      1.2
RREF   vrefs  vref   1k
CSNS   vsns   0      2p
VRTN   snsrtn 0      0
RTEST  test   0      1k
RCLK   clk    0      1k
RRSTN  rstn   0      1k
ILOAD  vout   0      22m
VHOLD  hold   0      pwl(0 0 20u 0 195u 1.75)
RHOLD  vout   hold   1G

XDUT   vin 0 vout vref vsns snsrtn test atest clk rstn mudsense

* A current sink above the limit has no operating point between 0 and
* 1.7 V, so the output is held by a source through 1 Ohm. The source holds
* 0 V for 20 us and then rises at 10 mV/us to 1.75 V, slow beside the limit
* loop's microsecond, so each hold is read on the ramp as it passes; this
* costs one transient where an operating point at each hold needed gmin
* stepping and often the 200 us transient fallback.
.control
set num_threads=1
save vout hold VHOLD#branch VRTN#branch

* failing figures, kept if a point does not solve
let vout_err = 999
let limit_min = -999
let limit_max = 999
let sense_min = -999

* 22 mA with no hold
op
let out_v = -1
let out_v = v(vout)
if out_v > 1 & out_v < 2.5
  let vout_err = abs(out_v - 1.8)/1.8*100
end
destroy

* output held through 1 Ohm
alter ILOAD dc = 0
alter RHOLD = 1
tran 0.2u 195u 0 0.2u
let iout_ma  = VHOLD#branch*1e3
let isense_ua = VRTN#branch*1e6
wrdata ilim_curve.txt v(vout) iout_ma isense_ua

* The limit row judges limit_ma at the holds of 0, 0.9 and 1.7 V, the
* overload row the sense current at 0, 0.4, 0.8, 1.2 and 1.7 V.
let low    = 1
let high   = 0
let least  = 1
let failed = 0
foreach volts 0 0.4 0.8 0.9 1.2 1.7
  let when = 19.9e-6 + $volts/1e4
  let held_i  = -1
  let sense_i = -1
  let out_v   = -1
  meas tran held_i  find VHOLD#branch at=$&when
  meas tran sense_i find VRTN#branch  at=$&when
  meas tran out_v   find v(vout)      at=$&when
  let held_v = $volts
  if out_v < held_v | out_v > held_v + 0.2 | held_i < 0 | sense_i < -1m
    let failed = 1
  end
  let held_ma  = held_i*1e3
  let sense_ua = sense_i*1e6
  echo "hold_{$volts}v: iout_ma = $&held_ma, isense_ua = $&sense_ua, vout = $&out_v"
  if $volts = 0 | $volts = 0.9 | $volts = 1.7
    let limit = -999
    if failed = 0
      let limit = held_ma
    end
    echo "limit_ma = $&limit"
    if held_i < low
      let low = held_i
    end
    if held_i > high
      let high = held_i
    end
  end
  if $volts = 0 | $volts = 0.4 | $volts = 0.8 | $volts = 1.2 | $volts = 1.7
    if sense_i < least
      let least = sense_i
    end
  end
end
if failed = 0
  let limit_min = low*1e3
  let limit_max = high*1e3
  let sense_min = least*1e6
end

echo "vout_22ma_err_pct = $&vout_err"
echo "limit_min_ma = $&limit_min"
echo "limit_max_ma = $&limit_max"
echo "overload_sense_ua = $&sense_min"
.endc
.end

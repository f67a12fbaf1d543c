* ==============================================================================
* release.sp -- load release from 20 mA to 2 and to 0.2 mA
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
ILOAD  vout   0      pwl(0 20m 5u 20m 6u 2m 26u 2m)

XDUT   vin 0 vout vref vsns snsrtn test atest clk rstn mudsense

.control
set num_threads=1
save vout vsns

* 20 mA to 2 mA
tran 5n 26u 0 10n
wrdata release_2ma.txt v(vout)
let peak1 = 0
let dip1  = 0
meas tran peak1 max v(vout) from=5u to=26u
meas tran dip1  min v(vout) from=5u to=26u
set peakfirst = "$&peak1"
set dipfirst  = "$&dip1"

* 20 mA to 0.2 mA
alter @ILOAD[pwl] = [ 0 20m 5u 20m 6u 0.2m 26u 0.2m ]
tran 5n 26u 0 10n
wrdata release_0p2ma.txt v(vout)
wrdata release_0p2ma_vsns.txt v(vsns)
let sfin = -1
meas tran sfin avg v(vsns) from=25u to=26u
let sdev = abs(v(vsns) - sfin)
let slast = 0
meas tran slast when sdev=5m cross=last
let peak2 = 0
let dip2  = 0
meas tran peak2 max v(vout) from=5u to=26u
meas tran dip2  min v(vout) from=5u to=26u

* worst of both edges, and the lowest point after them
let peak1  = $peakfirst
let dip1   = $dipfirst
let worst  = peak1
let lowest = dip1
if peak2 > peak1
  let worst = peak2
end
if dip2 < dip1
  let lowest = dip2
end
let peak = 999
let dip  = 999
if peak1 > 0 & peak2 > 0 & dip1 > 0 & dip2 > 0
  let peak = (worst - 1.8)/1.8*100
  let dip  = (1.8 - lowest)/1.8*100
end
echo "peak_pct = $&peak"

* sense voltage after the release to 0.2 mA, last exit from 1 % of full scale
let sense_settle = 9999
if sfin > 0
  let sense_settle = 0
  if slast > 5u
    let sense_settle = (slast - 5u)*1e6
  end
end
echo "sense_settle_us = $&sense_settle"
echo "dip_pct = $&dip"
.endc
.end

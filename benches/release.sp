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
save vout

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
echo "dip_pct = $&dip"
.endc
.end

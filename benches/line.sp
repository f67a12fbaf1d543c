* ==============================================================================
* line.sp -- VIN steps between 2.4 and 3.6 V, with 10 us and with 1 us edges
* ==============================================================================
* The steps span the whole VIN range at every corner, so the corner's vdd
* is not used. The 10 us edges are judged; the 1 us edges are printed for
* the datasheet.

.param vdd=3.3
.param iload=0.2m
.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/mudsense.sp

* ------------------------------------------------------------------------------
* Supplies, reference and load
* ------------------------------------------------------------------------------
* 10 us edges: up at 10 us, down at 60 us. 1 us edges: up at 110 us, down
* at 150 us. Each level is held 40 us or more, beyond the loop's settling.
VIN    vin    0      pwl(0 2.4 10u 2.4 20u 3.6 60u 3.6 70u 2.4
+                        110u 2.4 111u 3.6 150u 3.6 151u 2.4 190u 2.4)
VREFS  vrefs  0      1.2
RREF   vrefs  vref   1k
CSNS   vsns   0      2p
VRTN   snsrtn 0      0
RTEST  test   0      1k
RCLK   clk    0      1k
RRSTN  rstn   0      1k
ILOAD  vout   0      {iload}

XDUT   vin 0 vout vref vsns snsrtn test atest clk rstn mudsense

.control
set num_threads=1
save vout vin
tran 10n 190u 0 20n
wrdata line_vout.txt v(vout) v(vin)

* level before the first edge, and the extremes of each part
let vpre   = 0
let slmax  = 0
let slmin  = 0
let fsmax  = 0
let fsmin  = 0
meas tran vpre  avg v(vout) from=5u to=10u
meas tran slmax max v(vout) from=10u to=110u
meas tran slmin min v(vout) from=10u to=110u
meas tran fsmax max v(vout) from=110u to=190u
meas tran fsmin min v(vout) from=110u to=190u

* deviation from 1.8 V, in % of 1.8 V; 9999 when VOUT never came up
let dev  = 9999
let fpk  = 9999
let fund = 9999
if vpre > 1.7
  let dev  = (slmax - 1.8)/1.8*100
  if 1.8 - slmin > slmax - 1.8
    let dev = (1.8 - slmin)/1.8*100
  end
  let fpk  = (fsmax - 1.8)/1.8*100
  let fund = (1.8 - fsmin)*1000
end
echo "dev_pct = $&dev"
echo "fast_peak_pct = $&fpk"
echo "fast_under_mv = $&fund"
.endc
.end

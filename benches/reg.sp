* ==============================================================================
* reg.sp -- VOUT at DC loads from 0.2 to 20 mA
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
ILOAD  vout   0      0.2m

XDUT   vin 0 vout vref vsns snsrtn test atest clk rstn mudsense

.control
set num_threads=1
save vout

* one operating point at each listed load
* A sweep in steps of 0.2 mA took 100 points, each with gmin stepping, about
* 4 minutes a run with the extracted core. VOUT falls smoothly with the load,
* so its extremes lie at the listed ends.
let worst  = 0
let failed = 0
let vlight = 0
let vheavy = 0
foreach load 0.2m 0.5m 1m 2m 5m 10m 15m 20m
  alter ILOAD dc = $load
  op
  let out_v = v(vout)
  let error = abs(out_v - 1.8)/1.8*100
  if error > worst
    let worst = error
  end
  if out_v < 1 | out_v > 2.5
    let failed = 1
  end
  if $load = 0.2m
    let vlight = out_v
  end
  if $load = 20m
    let vheavy = out_v
  end
  destroy
end

* an implausible point prints a failing figure
if failed = 1
  let worst = 999
end
echo "vout_err_pct = $&worst"
echo "vout_light = $&vlight"
echo "vout_heavy = $&vheavy"
.endc
.end

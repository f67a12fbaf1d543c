* ==============================================================================
* linereg.sp -- VOUT change from VIN of 2.4 to 3.6 V at DC
* ==============================================================================
* Both VIN ends are solved at every corner, so the corner's vdd is not used.

.param vdd=3.3
.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/mudsense.sp

* ------------------------------------------------------------------------------
* Supplies, reference and load
* ------------------------------------------------------------------------------
VIN    vin    0      2.4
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

* one operating point at each load and VIN end
let worst  = 0
let failed = 0
foreach load 0.2m 20m
  alter ILOAD dc = $load
  alter VIN dc = 2.4
  op
  let vlow = v(vout)
  set vlowtext = "$&vlow"
  destroy
  alter VIN dc = 3.6
  op
  let vlow  = $vlowtext
  let vhigh = v(vout)
  let change = abs(vhigh - vlow)/1.8*100
  if $load = 20m
    echo "change_heavy_pct = $&change"
  else
    echo "change_light_pct = $&change"
  end
  if change > worst
    let worst = change
  end
  if vlow < 1.6 | vlow > 2 | vhigh < 1.6 | vhigh > 2
    let failed = 1
  end
  destroy
end

* an implausible point prints a failing figure
if failed = 1
  let worst = 999
end
echo "change_pct = $&worst"
.endc
.end

mudsense sense bench
* ==============================================================================
* sense.sp -- untrimmed sense current error over load
* ==============================================================================

.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/mudsense.sp

* supplies and reference
VIN    VIN    0      {vdd}
VREFS  REFS   0      1.2
RREF   REFS   VREF   1k

XDUT   VIN 0 VOUT VREF VSNS SNSRTN TEST ATEST CLK RSTN mudsense

* test select, clock and reset low, tester load on ATEST
RTEST  TEST   0      1k
RCLK   CLK    0      1k
RRSTN  RSTN   0      1k
RAT    ATEST  ATLOAD 1k
CAT    ATLOAD 0      50p

* ADC input and sense current meter
CSNS   VSNS   0      2p
VMETER SNSRTN 0      0

ILOAD  VOUT   LOAD   0.2m
VLOAD  LOAD   0      0

.control
set num_threads=1

* one operating point at each listed load
* A sweep in steps of 0.1 mA took 200 points, each with gmin stepping.
let worst = 0
let failed = 0
let first = 1
foreach load 0.2m 0.5m 1m 2m 5m 10m 15m 20m
  alter ILOAD dc = $load
  op
  let load_a = $load
  let load_i = i(vload)
  let sense_i = i(vmeter)
  let sense_v = v(vsns)
  let out_v = v(vout)
  if abs(load_i - load_a) > 1n | sense_i <= 0 | out_v < 1.7 | out_v > 1.9
    let failed = 1
  end
  let error = abs(500*sense_i - load_a)
  if error > worst
    let worst = error
  end
  if first = 1
    echo "$&load_a $&sense_v" > readings.txt
    echo "$&load_a $&sense_i" > currents.txt
    let first = 0
  else
    echo "$&load_a $&sense_v" >> readings.txt
    echo "$&load_a $&sense_i" >> currents.txt
  end
  destroy
end

* A missing or implausible reading prints a failing figure.
if failed = 1
  let worst = 1
end
let ierr_pct_fs = worst/20m*100
echo "ierr_pct_fs = $&ierr_pct_fs"
.endc

.end

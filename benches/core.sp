mudsense core bench
* ==============================================================================
* core.sp -- sense core alone against the pass device
* ==============================================================================

.include $ROOT/ip/ldo_pass.sp

* ------------------------------------------------------------------------------
* Supplies and conveyor bias
* ------------------------------------------------------------------------------
VIN    VIN    0      {vdd}
VOUT   VOUT   0      1.8
IB     VIN    IB     10u

* ------------------------------------------------------------------------------
* Pass device at a forced current
* ------------------------------------------------------------------------------
* The bench servo moves PG until the pass device's drain sits at VOUT with
* the forced current, so replica and pass device see one gate, source and
* drain. A gain of 1000 leaves the drain within 2 mV of VOUT.
XPASS  VIN PG DRAIN ldo_pass
IPASS  DRAIN  0      0.2m
VPGOFF PGOFF  0      {vdd/2}
EPG    PG     PGOFF  DRAIN VOUT 1000

XDUT   VIN 0 VOUT PG ISNS VSNS 0 IB 0 sense_core

* Z current meter and ADC input
VZ     ISNS   VSNS   0
CSNS   VSNS   0      2p

.control
set num_threads=1

let worst = 0
let failed = 0
foreach load 0.2m 0.5m 1m 2m 5m 10m 15m 20m
  alter IPASS dc = $load
  op
  let pass_a = $load
  let sense_a = i(vz)
  let drain_v = v(drain)
  if sense_a <= 0 | abs(drain_v - 1.8) > 10m
    let failed = 1
  end
  let error = abs(500*sense_a - pass_a)
  if error > worst
    let worst = error
  end
  let error_pct = error/20m*100
  echo "load $&pass_a error_pct_fs $&error_pct"
  destroy
end

* A dead output or a pass device off its drain voltage prints a failing figure.
if failed = 1
  let worst = 1
end
let ierr_pct_fs = worst/20m*100
echo "ierr_pct_fs = $&ierr_pct_fs"
.endc

.end

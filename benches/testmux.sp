mudsense testmux testbench
* ==============================================================================
* testmux.sp -- ATEST in test mode against VSNS, controller clocked
* ==============================================================================

.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/mudsense.sp

.param iload = 2m

* ------------------------------------------------------------------------------
* Supplies and loads
* ------------------------------------------------------------------------------
VIN     VIN     0       {vdd}
VREFS   VREFS   0       1.2
RREF    VREFS   VREF    1k
ILOAD   VOUT    0       {iload}
CSNS    VSNS    0       2p
VRTN    SNSRTN  0       0

* ------------------------------------------------------------------------------
* Controller inputs
* ------------------------------------------------------------------------------
* 10 MHz clock from a 50 Ohm source with 2 ns edges, running throughout
VCLKS   CLKS    0       PULSE(0 1.8 25n 2n 2n 48n 100n)
RCLK    CLKS    CLK     50

* TEST rises at 3 us and falls at 13 us, and rises again at 18 us. Reset is
* released at 1 us and asserted again at 19 us, in test mode. Every edge
* falls between two clock edges.
VRSTS   RSTS    0       PWL(0 0 1.03u 0 1.04u 1.8 19.03u 1.8 19.04u 0)
RRSTN   RSTS    RSTN    1k
VTESTS  TESTS   0       PWL(0 0 3.07u 0 3.08u 1.8 13.07u 1.8 13.08u 0 18.07u 0 18.08u 1.8)
RTEST   TESTS   TEST    1k

* tester load on ATEST
RPIN    ATEST   APIN    1k
CPIN    APIN    0       50p

XDUT VIN 0 VOUT VREF VSNS SNSRTN TEST ATEST CLK RSTN mudsense

* ------------------------------------------------------------------------------
* Accuracy
* ------------------------------------------------------------------------------
* The kit's cell netlists give their transistors no drain or source area, so
* a flop's latch node holds only about 2 fC. With the default trtol of 7 the
* truncation-error check let a 0.28 ns step at a falling clock edge flip the
* ground switch's flop at ff_hot, with its clock high and its inputs steady
* (a break of 1.5 cycles). trtol = 1 holds the step to its error estimate;
* the flop then keeps its state, and the run takes about 1.5 times as long.
.options trtol=1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Each load is held for a whole run. VSNS is read at the end of the first
* normal phase and 5 us after TEST falls, ATEST 10 us after TEST rises. The
* 50 pF pin load pulls VSNS down when the sense switch closes, and VSNS
* recovers through the sense resistor with a time constant of about 0.7 us.
* ATEST is read again 5 us after TEST falls and 2 us after the reset.
.control
set num_threads=1
save v(vsns) v(atest) v(vout) v(xdut.sns_n) v(xdut.sns_p) v(xdut.gnd_n) v(xdut.gnd_p)

let delta_worst = 0
let overlap_worst = 0
let reset_worst = 0
let ground_worst = 0
let break_worst = 0
let failed = 0

* measure lines go to measures.log to keep them apart from the figures
foreach milliamps 2 20
  alterparam iload = {$milliamps}m
  reset
  tran 10n 21u

  * a failed measure keeps these values, which are out of range
  let vsns_before = 1e3
  let atest_test = -1e3
  let vsns_after = 1e3
  let atest_normal = 1e3
  meas tran vsns_before  find v(vsns)  at=3u >> measures.log
  meas tran atest_test   find v(atest) at=13u >> measures.log
  meas tran vsns_after   find v(vsns)  at=18u >> measures.log
  meas tran atest_normal find v(atest) at=18u >> measures.log
  if abs(vsns_before) > 10 or abs(atest_test) > 10 or abs(vsns_after) > 10 or abs(atest_normal) > 10
    let failed = 1
  end

  let vsns_mv = vsns_before * 1000
  let atest_mv = atest_test * 1000
  let atest_normal_mv = atest_normal * 1000
  let atest_reset = 1e3
  meas tran atest_reset find v(atest) at=21u >> measures.log
  if abs(atest_reset) > 10
    let failed = 1
  end
  let ground_now = max(abs(atest_normal), abs(atest_reset)) * 1000
  if ground_now > ground_worst
    let ground_worst = ground_now
  end
  echo "vsns_{$milliamps}ma_mv = $&vsns_mv"
  echo "atest_{$milliamps}ma_mv = $&atest_mv"
  echo "atest_normal_{$milliamps}ma_mv = $&atest_normal_mv"

  let delta_now = max(abs(atest_test - vsns_before), abs(atest_test - vsns_after))
  if delta_now > delta_worst
    let delta_worst = delta_now
  end

  * gate drive of each switch, the larger of its NMOS and its PMOS, taken
  * from VSS and VOUT since the switched nodes sit between them
  let sense_drive = v(xdut.sns_n)
  let sense_p = v(vout) - v(xdut.sns_p)
  let sense_drive = (sense_drive + sense_p + abs(sense_drive - sense_p)) / 2
  let ground_drive = v(xdut.gnd_n)
  let ground_p = v(vout) - v(xdut.gnd_p)
  let ground_drive = (ground_drive + ground_p + abs(ground_drive - ground_p)) / 2
  let both = (sense_drive + ground_drive - abs(sense_drive - ground_drive)) / 2
  let overlap_now = vecmax(both)
  if overlap_now > overlap_worst
    let overlap_worst = overlap_now
  end

  * sense switch held open and ground switch closed while RSTN is low
  let reset_span = (time le 1u) + (time ge 19.5u)
  let reset_now = vecmax(sense_drive * reset_span) + vecmax((v(vout) - ground_drive) * reset_span)
  if reset_now > reset_worst
    let reset_worst = reset_now
  end

  * break between the modes, in clock cycles
  let ground_opens = -1
  let sense_closes = -1
  let sense_opens = -1
  let ground_closes = -1
  meas tran ground_opens  when v(xdut.gnd_n)=0.9 fall=1 from=3u >> measures.log
  meas tran sense_closes  when v(xdut.sns_n)=0.9 rise=1 from=3u >> measures.log
  meas tran sense_opens   when v(xdut.sns_n)=0.9 fall=1 from=13u >> measures.log
  meas tran ground_closes when v(xdut.gnd_n)=0.9 rise=1 from=13u >> measures.log
  let break_in = (sense_closes - ground_opens) / 100n
  let break_out = (ground_closes - sense_opens) / 100n
  echo "break_in_{$milliamps}ma_cycles = $&break_in"
  echo "break_out_{$milliamps}ma_cycles = $&break_out"
  let break_now = max(abs(break_in - 2), abs(break_out - 2))
  if break_now > break_worst
    let break_worst = break_now
  end
  if ground_opens < 0 or sense_closes < 0 or sense_opens < 0 or ground_closes < 0
    let failed = 1
  end
end

let delta_pct_fs = delta_worst / 0.5 * 100
if failed > 0
  let delta_pct_fs = 1e3
  let overlap_worst = 1e3
  let reset_worst = 1e3
  let ground_worst = 1e3
  let break_worst = 1e3
  echo "a measure failed, every figure forced to 1000"
end
echo "delta_pct_fs = $&delta_pct_fs"
echo "overlap_v = $&overlap_worst"
echo "reset_drive_v = $&reset_worst"
echo "atest_ground_mv = $&ground_worst"
echo "break_error_cycles = $&break_worst"
.endc

.end

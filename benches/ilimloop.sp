* ==============================================================================
* ilimloop.sp -- current-limit loop gain at the lift by Tian's injection
* ==============================================================================

.param vdd=3.3
.param hold=0
.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/mudsense.sp

* ------------------------------------------------------------------------------
* Supplies, reference, hold and load
* ------------------------------------------------------------------------------
VIN    vin    0      {vdd}
VREFS  vrefs  0      1.2
RREF   vrefs  vref   1k
CSNS   vsns   0      2p
VRTN   snsrtn 0      0
RTEST  test   0      1k
RCLK   clk    0      1k
RRSTN  rstn   0      1k
VHOLD  held   0      {hold}
RHOLD  vout   held   1
RLOAD  vout   0      1G

XDUT   vin 0 vout vref vsns snsrtn test atest clk rstn mudsense

* ------------------------------------------------------------------------------
* Probe across the lift link, LIFT on the driving side
* ------------------------------------------------------------------------------
* The cut lies between the lift's drain and PG, so the lift's Miller
* capacitor (D to PG) closes through the probe too. The path from D through
* FL, REFSS and the error amplifier to PG stays closed, but FL sits within a
* few mV of VIN wherever the lift conducts, which leaves it little gain.
VPROBE xdut.pg xdut.xil.lift dc 0 ac 0
IPROBE 0       xdut.xil.lift dc 0 ac 0

.control
set num_threads=1
save vout xdut.pg xdut.xil.lift VPROBE#branch VHOLD#branch @m.xdut.xbuf.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]

* failing figures, kept if a point does not solve
* Every vector here is made before the first analysis, so it sits in the
* constant plot and keeps its value across the knee search's points.
let pm      = -999
let ugf     = -1
let dcgain  = -999
let out_v   = -1
let out_ma  = -1
let share   = -1
let load    = -1
let limit17 = -1
let low     = 0
let high    = 0
let middle  = 0

* open the lift link so that the probe alone joins LIFT and PG
alter @r.xdut.xil.xrl.rbody[resistance] = 1e15
let link = @r.xdut.xil.xrl.rbody[resistance]

* knee search
* A hold of 1.8 V stands for the knee, which no held output can show, since
* a source on VOUT opens the error amplifier's loop. At the knee the lift
* and the buffer's follower share the buffer's sink, and the limit loop
* gains weight as the lift's share nears 1. At tt its gain stays below 0 dB
* at every frequency up to a share of 0.9, and with 0.1 % of the sink left
* in the follower the error amplifier's loop still takes 48 dB off the limit
* loop's DC gain. The knee is placed at that share by bisecting a load
* resistor between 1.7 and 1.9 V over the limit current at the 1.7 V hold.
let held_v = @vhold[dc]
let knee   = 0
if held_v > 1.75
  let knee = 1
end

if knee > 0
  alter VHOLD dc = 1.7
  op
  let limit17 = i(VHOLD)
  destroy
  alter RHOLD = 1G
  if limit17 > 25m
    let low  = 1.7/limit17
    let high = 1.9/limit17
    repeat 16
      let middle = (low + high)/2
      alter RLOAD = $&middle
      let share = -1
      op
      let share = -i(VPROBE)/@m.xdut.xbuf.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
      if share > 0.999
        let low = middle
      else
        let high = middle
      end
      destroy
    end
    let load = (low + high)/2
    alter RLOAD = $&load
  end
end

* operating point, the lift's current into PG being -i(VPROBE)
let share = -1
op
let out_v  = v(vout)
let out_ma = (i(VHOLD) + v(vout)/@rload[resistance])*1e3
let share  = -i(VPROBE)/@m.xdut.xbuf.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "vout_v = $&out_v"
echo "iout_ma = $&out_ma"
echo "lift_share = $&share"
if knee > 0
  echo "knee_load_ohm = $&load"
end

* voltage injection, then current injection
alter VPROBE acmag=1
alter IPROBE acmag=0
ac dec 40 10 10g
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 40 10 10g

* Tian's two ratios, each taken as returned over forward
let bv    = -ac1.v(xdut.xil.lift)/ac1.v(xdut.pg)
let ig    = -ac2.i(VPROBE)
let ai    = (1 + ac2.i(VPROBE))/ig
let tloop = (ai*bv - 1)/(ai + bv + 2)
let tdb   = db(tloop)
let tph   = cph(tloop)*180/pi
wrdata ilimloop_gain.txt tdb tph

* validity
* The link must read open, the output must carry more than 25 mA, and the
* loop's phase at 10 Hz must lie within 45 degrees of 0. At a hold the lift
* must carry at least 90 % of the buffer's sink, so the limit alone holds
* PG. At the knee its share must lie within 0.0005 of 0.999, with VOUT
* above 1.7 V.
let valid = 1
if link < 1e12 | out_ma < 25 | abs(tph[0]) > 45
  let valid = 0
end
if knee = 0 & share < 0.9
  let valid = 0
end
if knee > 0 & (abs(share - 0.999) > 0.0005 | out_v < 1.7)
  let valid = 0
end

* crossover and gain margin
* Every fall of the gain through 0 dB is read and the least margin kept.
* A fall of the phase through -180 degrees with the gain below 0 dB gives a
* gain margin, the least of them kept; with none the margin is not printed.
let freq    = real(frequency)
let count   = length(tdb)
let least   = 999
let cross   = 0
let gmargin = 999
let lowest  = 999
let k       = 0
while k < count - 1
  if tdb[k] > 0 & tph[k] < lowest
    let lowest = tph[k]
  end
  if tdb[k] > 0 & tdb[k+1] <= 0
    let part  = tdb[k]/(tdb[k] - tdb[k+1])
    let phase = tph[k] + part*(tph[k+1] - tph[k])
    if 180 + phase < least
      let least = 180 + phase
      let cross = freq[k]*(freq[k+1]/freq[k])^part
    end
  end
  if tph[k] > -180 & tph[k+1] <= -180 & tdb[k+1] < 0
    let part = (tph[k] + 180)/(tph[k] - tph[k+1])
    let gain = tdb[k] + part*(tdb[k+1] - tdb[k])
    if -gain < gmargin
      let gmargin = -gain
    end
  end
  let k = k + 1
end

* A loop whose gain never reaches 0 dB fails as well. At the holds and at
* the knee the limit sets the output current, so its loop must have gain.
* A phase that passes -180 degrees while the gain is still above 0 dB
* leaves the loop only conditionally stable, and the run fails, as does a
* margin over 180 degrees, which only a wrapped phase can give.
echo "phase_low_deg = $&lowest"
if lowest <= -180 | least > 180
  let valid = 0
end
if valid > 0 & cross > 0
  let pm  = least
  let ugf = cross/1e6
end
if valid > 0
  let dcgain = tdb[0]
end
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
if valid > 0 & gmargin < 999
  echo "gm_db = $&gmargin"
end
echo "dc_gain_db = $&dcgain"
.endc
.end

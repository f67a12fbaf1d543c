* ==============================================================================
* clamp.sp -- clamp loop gain at the shunt gate by Tian's injection
* ==============================================================================

.param vdd=3.3
.param push=5m
.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/mudsense.sp

* ------------------------------------------------------------------------------
* Supplies, reference, load and pushed current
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
IPUSH  0      vout   dc {push} ac 0

XDUT   vin 0 vout vref vsns snsrtn test atest clk rstn mudsense

* ------------------------------------------------------------------------------
* Probe across the shunt's gate link, GATE on the driving side
* ------------------------------------------------------------------------------
* Both loops of the clamp close through the shunt gate: the outer one through
* SNS and the pair, and the inner one through the Miller capacitor from VOUT
* to GATE. A cut at the pair's gate leaves the inner loop closed and reads a
* margin that the closed-loop output impedance does not bear out.
VPROBE xdut.xcl.shg xdut.xcl.gate dc 0 ac 0
IPROBE 0            xdut.xcl.gate dc 0 ac 0

.control
set num_threads=1
save vout xdut.xcl.gate xdut.xcl.shg VPROBE#branch @m.xdut.xcl.xmsh.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpass.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]

* failing figures, kept if an analysis does not run
let pm     = -999
let ugf    = -1
let gm     = -999
let dcgain = -999
let tpeak  = -999

* open the gate link so that the probe alone joins the two nodes
alter @r.xdut.xcl.xrg.rbody[resistance] = 1e15

* operating point
op
let ishunt = @m.xdut.xcl.xmsh.msky130_fd_pr__nfet_g5v0d10v5[id]
let ipass  = @m.xdut.xpass.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
let vclamp = v(vout)
let pushed = @ipush[dc]
let shunt  = ishunt*1e3
echo "shunt_ma = $&shunt"
echo "vout_clamped = $&vclamp"

* voltage injection, then current injection
alter VPROBE acmag=1
alter IPROBE acmag=0
ac dec 40 10 10g
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 40 10 10g

* Tian's two ratios, each taken as returned over forward
let bv    = -ac1.v(xdut.xcl.gate)/ac1.v(xdut.xcl.shg)
let ig    = -ac2.i(VPROBE)
let ai    = (1 + ac2.i(VPROBE))/ig
let tloop = (ai*bv - 1)/(ai + bv + 2)
let tdb   = db(tloop)
let tph   = cph(tloop)*180/pi
wrdata clamp_gain.txt tdb tph

* The gate must take no current at low frequency, else the link was not
* opened. A conducting shunt must carry the pushed current less the load and
* the circuit's own draw from VOUT, else the pass device still conducts. An
* idle shunt is a valid case too, as long as the pass device supplies VOUT
* and the regulation loop holds it within 1.5 % of 1.8 V.
let igate = abs(ac1.i(VPROBE)[0])
let opok  = 0
if igate < 1n
  let opok = 1
end
let conducting = 0
if op1.ishunt > op1.pushed - 0.25m & op1.ishunt > 10u
  let conducting = 1
end
let idle = 0
if op1.ishunt < 10u & op1.ipass > 10u & abs(op1.vclamp - 1.8) < 27m
  let idle = 1
end
let valid = 0
if opok > 0 & (conducting > 0 | idle > 0)
  let valid = 1
end
let tpeak = vecmax(tdb)
echo "peak_gain_db = $&tpeak"

* Crossover first, measured only where the gain reaches 0 dB. At light shunt
* currents the loop cut at the shunt gate holds a positive loop of its own
* (GATE through the Miller capacitors to VOUT and back through the pair),
* which lifts the phase by a full turn below crossover, so a positive phase
* there is taken one turn lower.
let fugf  = 0
let phugf = 0
if tpeak > 0
  meas ac fugf  when tdb=0 fall=1
  meas ac phugf find tph when tdb=0 fall=1
end
if phugf > 0
  let tph   = tph - 360
  let phugf = phugf - 360
end

* gain margin where that phase falls through -180
let f180 = 0
let t180 = 0
meas ac f180 when tph=-180 fall=1
meas ac t180 find tdb when tph=-180 fall=1

let dcgain = tdb[0]
if valid > 0 & fugf > 0
  let pm  = 180 + phugf
  let ugf = fugf/1e6
end
if valid > 0 & f180 > fugf
  let gm = -t180
end

* An idle shunt whose loop gain stays below 0 dB at every frequency closes
* no loop that can oscillate, so its margin is reported as 180 degrees.
if valid > 0 & idle > 0 & tpeak < 0
  let pm = 180
end
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "gm_db = $&gm"
echo "dc_gain_db = $&dcgain"

* closed-loop output impedance against the 100 pF line
alter IPROBE acmag=0
alter IPUSH acmag=1
ac dec 40 1meg 1g
let zline = abs(v(vout))*2*pi*frequency*100p
let zpeak = 0
meas ac zpeak max zline
let zout = 999
if ac2.valid > 0 & zpeak > 0
  let zout = zpeak
end
echo "zout_ratio = $&zout"
.endc
.end

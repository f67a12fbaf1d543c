* ==============================================================================
* short.sp -- output short applied and removed at 0.2 mA
* ==============================================================================

.param vdd=3.3
.param edge=10n
.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/mudsense.sp

* ------------------------------------------------------------------------------
* Supplies, reference, load and short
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

* The short is a conductance that follows VCTL up to 1 S, as a switch whose
* gate ramps over the edge. Held at 40 mA by the limit, VOUT leaves ground
* only in the last tenth of a removal edge.
VCTL   ctl    0      pwl(0 0 5u 0 {5u+edge} 1 {35u+edge} 1 {35u+2*edge} 0)
VSHORT vout   short  0
BSHORT short  0      i = v(short)*v(ctl)

XDUT   vin 0 vout vref vsns snsrtn test atest clk rstn mudsense

.control
set num_threads=1
save vout vsns VSHORT#branch VRTN#branch @m.xdut.xcl.xmsh.msky130_fd_pr__nfet_g5v0d10v5[id]

* failing figures, kept if the run does not solve
let over     = 999
let settle   = 999
let late_dev = 999
let iout_ma  = -999
let sense_ua = -999
let shunt_ma = 999

* ------------------------------------------------------------------------------
* Short for 30 us, then 80 us of recovery
* ------------------------------------------------------------------------------
* The removal is timed from the start of its edge.
let corners = @vctl[pwl]
let tremove = corners[6]
let tstop   = tremove + 80u
tran 50n $&tstop 0 50n

let iout   = i(VSHORT) + 0.2m
let isns   = i(VRTN)
let ishunt = @m.xdut.xcl.xmsh.msky130_fd_pr__nfet_g5v0d10v5[id]
let dev    = abs(v(vout) - 1.8)
let solved = vecmax(time) ge tstop - 1n

* current and flag during the short
* Only the last 20 us of the hold are taken, once the limit and the flag
* have settled, and the current is flat enough there for a plain mean.
let held  = (time ge tremove - 20u)*(time le tremove)
let ilast = mean(iout*held)/mean(held)
let least = vecmin(isns*held + 1 - held)
if solved
  let iout_ma  = ilast*1e3
  let sense_ua = least*1e6
end
echo "iout_short_ma = $&iout_ma"
echo "sense_short_ua = $&sense_ua"

* recovery
let after = time ge tremove
let late  = time ge tremove + 50u
let peak  = vecmax(v(vout)*after)
let tout  = vecmax(time*after*(dev gt 0.054))
let worst = vecmax(dev*late)
let smax  = vecmax(ishunt*after)
if solved
  let over = 0
  if peak > 1.8
    let over = (peak - 1.8)/1.8*100
  end
  let settle   = (tout - tremove)*1e6
  let late_dev = worst/1.8*100
  let shunt_ma = smax*1e3
end
echo "overshoot_pct = $&over"
echo "settle_us = $&settle"
echo "dev_50us_pct = $&late_dev"
echo "shunt_peak_ma = $&shunt_ma"

* ------------------------------------------------------------------------------
* Datasheet curve
* ------------------------------------------------------------------------------
* The waveform is resampled on the 50 ns step to keep the file small.
let vout_v  = v(vout)
let out_ma  = iout*1e3
let vsns_v  = v(vsns)
linearize vout_v out_ma vsns_v
set wr_singlescale
set wr_vecnames
wrdata short_curve.txt vout_v out_ma vsns_v
.endc
.end

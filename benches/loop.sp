* ==============================================================================
* loop.sp -- regulation loop gain at VFB by Tian's injection
* ==============================================================================

.param vdd=3.3
.param iload=20m
.include $ROOT/ip/sense_core.sp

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
ILOAD  vout   0      {iload}

* ------------------------------------------------------------------------------
* Regulator, wired as in mudsense
* ------------------------------------------------------------------------------
XBIAS  vin 0 vref ib_ea ib_buf ib_cc ib_cl ib_st ib_il bias
XSS    vin 0 vref refss                  ldo_ss
XSTART vin 0 vref ib_st pg refss startup ldo_start
XEA    vin 0 vout refss vfb_ea eao ib_ea ldo_ea
XBUF   vin 0 eao pg ib_buf               ldo_buf
XPASS  vin pg vout                       ldo_pass
XFB    vout vfb 0                        ldo_fb
XCOUT  vout 0                            ldo_cout
XCL    vin 0 vout vfb refss ib_cl       ldo_clamp
XIL    vin 0 vout pg eao refss vfb vsns ib_il ldo_ilim

XCORE  vin 0 vout pg vsns vsns snsrtn ib_cc startup sense_core
XCTL   vout 0 clk rstn test sense_on ground_on                    mudsense_ctl
XDRV   vout 0 test rstn sense_on ground_on sns_n sns_p gnd_n gnd_p test_drv
XMUX   vout 0 vsns atest sns_n sns_p gnd_n gnd_p                  testmux

* ------------------------------------------------------------------------------
* Probe between the divider and the amplifier input
* ------------------------------------------------------------------------------
VPROBE vfb_ea vfb    dc 0 ac 0
IPROBE 0      vfb    dc 0 ac 0

.control
set num_threads=1
save vfb vfb_ea VPROBE#branch

* voltage injection, then current injection
alter VPROBE acmag=1
alter IPROBE acmag=0
ac dec 40 10 1g
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 40 10 1g

* The amplifier input is taken as a pure load on the probe, which holds for
* a gate, so the two runs give the driver's gain and both impedances.
let vin1  = ac1.v(vfb_ea)
let vfb1  = ac1.v(vfb)
let iv1   = -ac1.i(VPROBE)
let v2    = ac2.v(vfb)
let iv2   = -ac2.i(VPROBE)
let zin   = v2/iv2
let gfwd  = (v2*iv1 + vfb1*(1-iv2))/(vin1*(1-iv2) + v2*iv1)
let zout  = (gfwd*vin1 - vfb1)/iv1
let tloop = -gfwd*zin/(zin+zout)
let tdb   = db(tloop)
let tph   = cph(tloop)*180/pi
wrdata loop_gain.txt tdb tph

* crossover, phase margin and gain margin
let fugf  = 0
let phugf = 0
let f180  = 0
let t180  = 0
meas ac fugf  when tdb=0 fall=1
meas ac phugf find tph when tdb=0 fall=1
meas ac f180  when tph=-180 fall=1
meas ac t180  find tdb when tph=-180 fall=1

let pm  = -999
let ugf = -1
let gm  = -999
if fugf > 0
  let pm  = 180 + phugf
  let ugf = fugf/1e6
end
if f180 > 0
  let gm = -t180
end
let dcgain = tdb[0]
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "gm_db = $&gm"
echo "dc_gain_db = $&dcgain"
.endc
.end

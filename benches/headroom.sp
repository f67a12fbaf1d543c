mudsense headroom testbench
* ==============================================================================
* headroom.sp -- Vds less Vdsat of the saturated devices
* ==============================================================================

.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/mudsense.sp

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* At 2.4 V (ss_cold) VREF is scaled by 1.746/1.8, so the loop holds VOUT at
* its 3% low limit with 20 mA of load. At 3.6 V (ff_hot) the load is 0.2 mA.
.param low_supply = {vdd < 3 ? 1 : 0}
.param iload      = {low_supply ? 20m : 0.2m}
.param vref_value = {low_supply ? 1.2*1.746/1.8 : 1.2}

VIN    VIN    0      {vdd}
VREFS  REFS   0      {vref_value}
RREF   REFS   VREF   1k
ILOAD  VOUT   0      {iload}
CSNS   VSNS   0      2p
VRTN   SNSRTN 0      0
RTEST  TEST   0      1k

XDUT   VIN 0 VOUT VREF VSNS SNSRTN TEST ATEST mudsense

.control
set num_threads=1
op

let vout_v = v(vout)
echo "vout_v = $&vout_v"

* devices that must stay saturated
let least = 1e6
let listed = 0
let found = 0
foreach device xea.xmi1.msky130_fd_pr__nfet_05v0_nvt xea.xmi2.msky130_fd_pr__nfet_05v0_nvt
+ xea.xmt1.msky130_fd_pr__nfet_g5v0d10v5 xea.xmt2.msky130_fd_pr__nfet_g5v0d10v5
+ xea.xmf1.msky130_fd_pr__pfet_g5v0d10v5 xea.xmf2.msky130_fd_pr__pfet_g5v0d10v5
+ xea.xmc1.msky130_fd_pr__pfet_g5v0d10v5 xea.xmc2.msky130_fd_pr__pfet_g5v0d10v5
+ xea.xmls.msky130_fd_pr__pfet_g5v0d10v5
+ xea.xmnc1.msky130_fd_pr__nfet_g5v0d10v5 xea.xmnc2.msky130_fd_pr__nfet_g5v0d10v5
+ xea.xmm1.msky130_fd_pr__nfet_g5v0d10v5 xea.xmm2.msky130_fd_pr__nfet_g5v0d10v5
+ xea.xmn1c.msky130_fd_pr__nfet_g5v0d10v5 xea.xmn1.msky130_fd_pr__nfet_g5v0d10v5
+ xea.xmn2.msky130_fd_pr__nfet_g5v0d10v5
+ xea.xmp1c.msky130_fd_pr__pfet_g5v0d10v5 xea.xmp1.msky130_fd_pr__pfet_g5v0d10v5
+ xbuf.xmn3.msky130_fd_pr__nfet_05v0_nvt xbuf.xmn2.msky130_fd_pr__nfet_g5v0d10v5
+ xpass.xm1.msky130_fd_pr__pfet_g5v0d10v5 xcore.xrep.xm1.msky130_fd_pr__pfet_g5v0d10v5
+ xcore.xconv.xmjx.msky130_fd_pr__pfet_g5v0d10v5 xcore.xconv.xmjxc.msky130_fd_pr__pfet_g5v0d10v5
+ xcore.xconv.xmjc.msky130_fd_pr__pfet_g5v0d10v5 xcore.xconv.xmjcc.msky130_fd_pr__pfet_g5v0d10v5
+ xcore.xconv.xmjd.msky130_fd_pr__pfet_g5v0d10v5 xcore.xconv.xmjdc.msky130_fd_pr__pfet_g5v0d10v5
+ xcore.xconv.xmpi.msky130_fd_pr__pfet_g5v0d10v5 xcore.xconv.xmpic.msky130_fd_pr__pfet_g5v0d10v5
+ xcore.xconv.xmpz.msky130_fd_pr__pfet_g5v0d10v5 xcore.xconv.xmpzc.msky130_fd_pr__pfet_g5v0d10v5
+ xcore.xconv.xmpd.msky130_fd_pr__pfet_g5v0d10v5 xcore.xconv.xmpdc.msky130_fd_pr__pfet_g5v0d10v5
+ xcore.xconv.xmf.msky130_fd_pr__pfet_g5v0d10v5
+ xcore.xconv.xms1.msky130_fd_pr__nfet_g5v0d10v5 xcore.xconv.xmsc1.msky130_fd_pr__nfet_g5v0d10v5
+ xcore.xconv.xms2.msky130_fd_pr__nfet_g5v0d10v5 xcore.xconv.xmsc2.msky130_fd_pr__nfet_g5v0d10v5
+ xcore.xconv.xmk.msky130_fd_pr__nfet_g5v0d10v5 xcore.xconv.xmkc.msky130_fd_pr__nfet_g5v0d10v5
+ xcore.xconv.xme.msky130_fd_pr__nfet_g5v0d10v5 xcore.xconv.xmfs.msky130_fd_pr__nfet_g5v0d10v5
+ xcore.xconv.xmy.msky130_fd_pr__nfet_05v0_nvt
+ xcore.xconv.xmb1.msky130_fd_pr__nfet_g5v0d10v5 xcore.xconv.xmb3.msky130_fd_pr__nfet_g5v0d10v5
+ xcore.xconv.xmb5.msky130_fd_pr__pfet_g5v0d10v5 xcore.xconv.xmb7.msky130_fd_pr__pfet_g5v0d10v5
+ xcore.xconv.xmb7c.msky130_fd_pr__pfet_g5v0d10v5
  let listed = listed + 1

  * An unknown device leaves the presets in place, since a failed let keeps
  * the old value, so each device is counted only once both reads succeed.
  let vds = 1e9
  let vdsat = 1e9
  let vds = @m.xdut.{$device}[vds]
  let vdsat = @m.xdut.{$device}[vdsat]
  if vds < 1e8 & vdsat < 1e8
    let found = found + 1
    let margin = 1000*(abs(vds) - abs(vdsat))
    set label = $device
    echo "margin_$label = $&margin"
    if margin < least
      let least = margin
    end
  else
    echo "missing device $device"
  end
end

* a device that could not be read prints a failing figure
if found < listed
  let least = -9999
end
echo "devices_listed = $&listed"
echo "devices_read = $&found"
echo "min_margin_mv = $&least"
.endc

.end

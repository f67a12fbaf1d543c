* ==============================================================================
* iq.sp -- quiescent current from a transient at 0.2 mA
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
save VIN#branch
tran 50n 100u 0 200n

* mean supply current over the last 20 us, less the load
let isupply = 0
meas tran isupply avg i(VIN) from=80u to=100u
let iq = 9999
if isupply < 0
  let iq = (-isupply - 0.2m)*1e6
end
echo "iq_ua = $&iq"
.endc
.end

mudsense psrr testbench
* ==============================================================================
* psrr.sp -- VIN to VOUT rejection at 0.2 and 20 mA
* ==============================================================================

.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/mudsense.sp

* ------------------------------------------------------------------------------
* Supplies, reference and load
* ------------------------------------------------------------------------------
VIN    vin    0      dc {vdd} ac 1
VREFS  vrefs  0      1.2
RREF   vrefs  vref   1k
CSNS   vsns   0      2p
VRTN   snsrtn 0      0
RTEST  test   0      1k
RCLK   clk    0      1k
RRSTN  rstn   0      1k
RAT    atest  atload 1k
CAT    atload 0      50p
ILOAD  vout   0      0.2m

XDUT   vin 0 vout vref vsns snsrtn test atest clk rstn mudsense

.control
set num_threads=1
save vout

* rejection in dB, positive where VOUT moves less than VIN; measure lines
* go to measures.log to keep them apart from the figures
ac dec 20 10 100meg
let rejection = -db(v(vout))
wrdata psrr_0p2ma.txt rejection
let at_1k = -1
let at_1meg = -1
meas ac at_1k   find rejection at=1k >> measures.log
meas ac at_1meg find rejection at=1meg >> measures.log
echo "psrr_1khz_0p2ma_db = $&at_1k"
set light_1k = "$&at_1k"
echo "psrr_1mhz_0p2ma_db = $&at_1meg"

alter ILOAD dc = 20m
ac dec 20 10 100meg
let rejection = -db(v(vout))
wrdata psrr_20ma.txt rejection
let at_1k = -1
let at_1meg = -1
meas ac at_1k   find rejection at=1k >> measures.log
meas ac at_1meg find rejection at=1meg >> measures.log
echo "psrr_1khz_20ma_db = $&at_1k"
echo "psrr_1mhz_20ma_db = $&at_1meg"
let worst_1k = min(at_1k, $light_1k)
echo "psrr_1khz_db = $&worst_1k"
.endc

.end

mudsense ccii bench
* ==============================================================================
* ccii.sp -- sense current response to the replica current
* ==============================================================================

.param iload=20m
.include $ROOT/ip/sense_core.sp

* supplies and conveyor bias
VIN    VIN    0      {vdd}
VOUT   VOUT   0      1.8
IB     VIN    IB     10u

* extra diode-connected unit that sets the DC gate voltage
XMSET  GSET GSET VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 m=1
ISET   GSET   0      {iload/500}

* The gate is driven by a buffer so that its 70 fF do not filter the stimulus.
EPG    GBUF   0      GSET 0 1
VAC    PG     GBUF   dc 0 ac 1m

* start-up sink held off
XDUT   VIN 0 VOUT PG ISNS VSNS 0 IB 0 sense_core

* Z current meter and ADC input
VZ     ISNS   VSNS   0
CSNS   VSNS   0      2p

.control
set num_threads=1
ac dec 40 1k 1G

let response = abs(i(vz))
let reference = response[0]
let peak = vecmax(response)
let peaking_db = 20*log10(peak/reference)

* A dead or reversed output prints a failing figure.
if reference <= 0
  let peaking_db = 99
end
echo "peaking_db = $&peaking_db"

* gain and bandwidth, which move with mismatch where the peaking stays at 0 dB
let iz_1khz_na = reference*1e9
let points = length(response)
let index = 0
while index < points - 1
  if response[index] < reference/sqrt(2)
    break
  end
  let index = index + 1
end
let bandwidth_khz = real(frequency[index])/1e3
echo "iz_1khz_na = $&iz_1khz_na"
echo "bandwidth_khz = $&bandwidth_khz"
.endc

.end

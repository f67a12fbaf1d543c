Sense current starts long after VOUT
====================================

On the 10 us VIN ramp with 0.2 mA of load, the sense current came within
1 % of its final value only 110.8 us after the ramp's start at ss_cold,
95.3 us at ss_hot and 92.6 us at tt (sense_settle_us of the startup
testbench, limit 50 us), while VOUT settled within 17.5 us. With 20 mA it
took 14.4 to 23.5 us.

Cause: COPY, the gate of the conveyor's three PMOS mirror halves (about
14,400 um2, 30 pF), comes up at VIN, and only the replica current pulls
it down, 0.4 uA at 0.2 mA.

Fix: XMST in ccii, one NMOS of W = 1 um and L = 8 um, pulls COPY below its
operating point while STARTUP from ldo_start is high, so that the mirror's
diode brings it back from below. The 10 us ramp now reads 30.6 to 42.5 us
at 0.2 mA.

Figures: `signoff sim` runs of the startup testbench on the schematic (transistor level)
during the design; the figures of the finished circuit are those of the
README's results table, from the signoff run `mudsense`.

Start-up sink released too early
================================

With STARTUP ending together with the holds, released at a fixed 5 us,
the sense current at 0.2 mA still took 110.5 us on the 10 us ramp at
ss_cold. With a start delay of
5.2 or 7.8 us at ss_cold, it read 48.5 and 45.0 us, against 34.9 us for
a delay of 10.4 us.

Cause: at 2.4 V the conveyor's sink stays off (CTRL near 0 V) until VOUT
is within about 5 % of 1.8 V, and X sits at VIN. When the sink wakes, the
J source drives COPY up to about 1.8 V, above its operating point of
1.31 V, from where it falls only at the replica current. From below, the
mirror's diode pulls COPY back with a current that is large until COPY is
close to its operating point.

Fix: the start delay of ldo_start keeps STARTUP high 7 to 13 us after
the holds release. Its inverter trips one Vt below VIN, which makes the
delay longest at ss_cold, where the conveyor wakes last.

Figures: ngspice runs of the startup testbench's circuit and its 10 us
ramp on the schematic (transistor level), in the corner set-up of
`signoff sim`, during the design; the release at the holds' time came from
timed sources in place of ldo_start in those runs only.

Overshoot on a slow VIN ramp
============================

With bias-good taken from the presence of the bias copy alone, a VIN ramp
of 100 us raised VOUT to 1.904 V (5.75 %) at ff_hot with 0.2 mA. The
circuit without any hold read 5.5 to 6.2 % on that ramp at the five
corners with 0.2 mA (slow_overshoot_pct), and 9.0 % on a 50 us ramp at
ff_hot.

Cause: the bias is present from VIN near 1.3 V, so the soft start ends
while VIN is still below 1.8 V. The loop then holds PG at 0 V in dropout
and VOUT follows VIN. Once VIN passes 1.8 V, the error amplifier needs
about 3.5 us to lift EAO, and VIN rises another 0.1 V meanwhile. The bias
core reaches 80 % of its current only at VIN of 1.90 to 2.04 V, so no
comparison between copies of the bias can tell VIN.

Fix: a comparator in ldo_start, 4/7 of VIN against VREF on a native pair,
lets GOOD rise only above VIN of 2.05 to 2.15 V over the corners. The
100 us ramp now peaks at 0.66 % at ff_hot, the worst corner
(slow_overshoot_pct of the startup testbench, printed without a row).

Figures: ngspice runs of the startup testbench's circuit with a 100 us
ramp on the schematic (transistor level), in the corner set-up of
`signoff sim`, during the design; then `signoff sim` runs of the startup
testbench; the figures of the finished circuit are those of the README's
results table, from the signoff run `mudsense`.

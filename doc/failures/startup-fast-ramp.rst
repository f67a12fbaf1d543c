Overshoot on a fast VIN ramp
============================

A VIN ramp from 0 to 3.6 V in 1 us raised VOUT to 2.154 V (19.7 %) at
ff_hot and to 2.148 V (19.3 %) at ff_cold with 0.2 mA of load, on the fast
run of the startup testbench (fast_overshoot_pct, limit 5 %). At tt the
peak was 2.6 %, and 3.4 % at ff_cold with 20 mA.

Cause: nothing held the pass gate. The soft start's reset lets REFSS rise
once VIN passes about 0.7 V, and the bias is up from VIN near 1.3 V, so
the loop starts while VIN still rises at 3.6 V/us. The error amplifier
cannot lift EAO at that rate through its 12 pF Miller capacitor, and the
buffer's 80 uA sink pulls PG low, which turns the pass device fully on.
Holding PG alone until the bias is up is not enough, because REFSS has
risen by then and the amplifier sits at its low rail.

Fix: ldo_start holds PG at VIN and REFSS at 0 V until the bias copy is
present, VIN is above 2.1 V and a further 0.8 to 1.5 us have passed.
REFSS is released after PG, so the soft start begins with the gate free.
The fast run now peaks at 0.15 % at ff_hot.

Figures: `signoff sim` runs of the startup testbench on the schematic (transistor level)
during the design; the figures of the finished circuit are those of the
README's results table, from the signoff run `mudsense`.

Operating point lost in the start-up block
==========================================

The first VIN comparator drove a node VINOK that was high above its
threshold and low below it. With it, the reg testbench at tt found no
operating point: gmin stepping and source stepping failed, and the sweep
read VOUT of 1.688 V at 3.3 V and 0.2 mA, with STARTUP left high and 57 uA
in the sense resistor. The step testbench read 1.777 V before its step.
Once that was fixed, the reg sweep at tt and 3.3 V still read 6.13 %,
because two of its points (7.8 and 10 mA) ended with the start delay node
at 2.29 V, STARTUP high and VOUT at 1.690 V.

Cause: gmin stepping begins with every node shunted to ground, which pulls
each node that only a few uA drive to 0 V. For VINOK that meant VIN low,
so the solver started with both holds on and had to switch the whole
regulator over as gmin fell. The two delay nodes, HOLD and DELAY, see only
a saturated sink of 1 or 0.5 uA and an off PMOS at the operating point,
so they float, and Newton's steps on them stalled both gmin and source
stepping at those two points.

Fix: the comparator pulls SENSE down through two mirrors instead, against
the same resistor as the bias-present check, so that every weakly driven
node sits at 0 V once released. Weak clamps, gated by the next stage,
hold HOLD and DELAY at 0 V after their delays. The reg testbench reads
the figures it read before the start-up block at the five corners; the
ss corners and every 2.4 V point still reach the operating point through
true gmin stepping rather than dynamic gmin stepping.

Figures: `signoff sim` runs of the reg and step testbenches on the schematic (transistor level),
and ngspice runs of the reg testbench's circuit at each corner and supply
during the design; the figures of the finished circuit are those of the
README's results table, from the signoff run `mudsense`.

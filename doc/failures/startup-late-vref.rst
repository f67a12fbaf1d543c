VOUT uncontrolled while VREF is absent
======================================

With VIN ramped in 10 us and VREF arriving 30 us later, VOUT rose to
2.60 V at ff_hot with 0.2 mA and to 1.96 V with 20 mA before VREF
arrived, and to 1.35 V at ss_hot with 0.2 mA, on the late run of the
startup testbench (late_overshoot_pct 44.4 % at ff_hot, limit 5 %). When
VREF arrived, VOUT overshot once more, by 21.7 % at ff_cold.

Cause: every bias current is made from VREF. Without it the buffer's sink
and the error amplifier are off, PG floats, and leakage at 85 C pulls it
low enough to turn the pass device on. When VREF arrives, the bias and the
loop start together with VIN already at 3.6 V, as on a fast VIN ramp.

Fix: the bias-good signal of ldo_start comes from a copy of the
VREF-referenced bias current, so PG is held at VIN and REFSS at 0 V
whenever VREF is absent. The late run now keeps VOUT at 0 V or below until
VREF arrives, peaks at 0.15 % at ff_hot and settles 10.6 to 16.7 us after
VREF's arrival.

Figures: `signoff sim` runs of the startup testbench on the schematic (transistor level)
during the design; the figures of the finished circuit are those of the
README's results table, from the signoff run `mudsense`.

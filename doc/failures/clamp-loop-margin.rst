Clamp loop margin at high shunt current
=======================================

While the clamp sinks a current pushed into VOUT, it closes a loop through
the shunt and the 100 pF. The clamp testbench, with 0.2 mA of load and 0.5,
5 or 13 mA pushed into VOUT, read a phase margin of 36.5 to 62.1 degrees
over the five corners, below 45 degrees at 11 of the 15 points (row
clamp_phase_margin). The worst point was ff_cold with 13 mA pushed: 36.5
degrees at a crossover of 56.8 MHz, where the closed-loop output impedance
peaked at 2.07 times that of 100 pF.

Cause: XRZ (13 kOhm) in series with the Miller capacitor set the gain from
VOUT to GATE above the zero to about 1 + Gm x XRZ, near 3.6 with the pair's
Gm, and made a pole with the shunt's gate capacitance near 110 MHz. At 13
mA the shunt's gm of 16.5 mS took the crossover to 57 MHz, where that pole
and the mirror at D1 cost about 50 degrees.

A first version of the testbench cut the loop at the pair's gate and read
48.8 to 54.6 degrees at ff_cold over the same currents. The Miller
capacitor closes a second loop around the shunt that does not pass through
the pair, and that cut left it closed. The testbench cuts the loop at the
shunt gate, through which both loops close.

Fix: XRZ is 8 kOhm and XCC 1.7 pF, which keeps the zero low enough for 0.3
mA of shunt current and the crossover below 52 MHz at 13 mA. The branch of
0.98 pF through 150 kOhm is removed and a gate floor is added, both for the
release (clamp-miller-release). The clamp testbench reads 51.2 to 70.6
degrees, and the closed-loop impedance peaks at most 1.61 times the line
(ff_cold, 13 mA).

Figures: `signoff sim` runs of the clamp testbench on the schematic (transistor level)
during the design; the figures of the finished circuit are those of the
README's results table, from the signoff run `mudsense`.

Release overshoot with a larger Miller capacitor
================================================

The first compensation of the clamp loop lowered XRZ to 6 kOhm and raised
XCC to 1.57 pF, with the branch of 0.98 pF through 150 kOhm kept. The clamp
testbench read 49.2 to 73.7 degrees, but the release testbench read 5.58 %
at ss_hot (row release_overshoot, limit 5 %), against 4.70 % before.

Cause: while the clamp is idle, XMK holds GATE near 0.1 V, and on a
release GATE must climb to the shunt's threshold, 0.7 to 1 V over the
corners, before the shunt conducts. The pair drives it with a current that
grows with the overshoot, into the Miller capacitors, so the larger XCC
delayed the shunt.
The slow branch added to that delay while it gave little margin above 0.3
mA of shunt current.

Fix: the slow branch is removed, and a gate floor holds GATE at 0.30 to
0.42 V while the clamp is idle, 0.3 V or more below the shunt's threshold.
XMFL, a follower from the drop of 0.45 V on XRF, supplies what XMK draws
beyond the mirror's current and turns off as soon as the pair lifts GATE.
With XCC at 1.7 pF and XRZ at 8 kOhm, the release testbench reads 2.93 to
4.60 % over the five corners, against 3.10 to 4.70 % before. The floor
costs 9 uA of quiescent current, and the 30-sample iq run at tt reads
325.8 to 366.2 uA.

Figures: `signoff sim` runs of the clamp, release and iq testbenches on the schematic (transistor level)
during the design; the figures of the finished circuit are those of the
README's results table, from the signoff run `mudsense`.

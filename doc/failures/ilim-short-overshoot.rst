Overshoot when a short ends
===========================

With the limit in place, removing a short into 0.2 mA first raised VOUT to
2.06 V at tt. A switch that then tied EAO to PG during the limit held the
error amplifier off after the short at ff_cold. The clamp's shunt took
the limit current, the limit never let go, and VOUT rose to 3.46 V.

Cause: during the short the error amplifier rests at its low rail. EAO had
to rise about 1.2 V through the Miller capacitor before the follower took
PG back from the limit, while the pass device still carried the limit
current into 100 pF. A hard tie of EAO to PG removes that delay but also
the amplifier's own control once the short ends.

Fix: the native device XMEC, its gate switched to PG only while the limit
acts, holds EAO from below at about one native threshold under PG. EAO
stays free to rise, so the follower catches VOUT soon after the short ends
and the amplifier keeps control.

Figures: hand-run decks of a short applied and removed with an ideal
switch at the five corners during the design, schematic with the sense
core extracted. The finished circuit's figures are those of the rows
short_recovery and short_recovery_settle.

Relaxation of the limit at ss_cold
==================================

With REFSS pulled right onto VFB during a short, the limit at ss_cold
relaxed with a period of about 11 us, and the flag blinked once a cycle.

Cause: with both inputs of the error amplifier near 0.17 V, its input pair
left its operating range and the output stayed at mid-rail. The amplifier
then lifted PG against the limit, VOUT fell, the limit let go, and the
cycle began again.

Fix: the 100 kOhm XRSW between the switch and VFB holds REFSS above VFB by
the ramp resistor's current, about 170 mV in a short and 5 to 16 mV at
VOUT = 1.7 V, so the amplifier sits at its low rail and never lifts PG
against the limit.

Figures: hand-run decks of a short at ss_cold during the design,
schematic with the sense core extracted.

Clamp loop at light push
========================

With 0.26 mA pushed into VOUT against the 0.2 mA load, the shunt sank 51 to
82 uA and the clamp loop kept only 31.0 to 37.9 degrees at the five
corners, against 45 for the row clamp_phase_margin, which now runs from 0.1
to 13 mA pushed.

Cause: while the shunt conducts, the loop has two integrators, the 100 pF
on VOUT and the Miller node at GATE, and the shunt's gm grows about 20
times from 50 uA to 13 mA. Above the Miller zero the gain from VOUT to GATE
is 1 + Gm x XRZ. The old 8 kOhm gave about 2.2, so at light current the
crossover fell close to the zero.

Attempts, each a ``signoff sim`` run of the clamp and release testbenches
on the schematic with the sense core extracted:

1. The Miller capacitor alone from 1.7 to 5.1 pF gave 52 to 62 degrees at
   0.26 mA, but the release overshoot at ss_hot rose to 6.31 %. During a
   release the pair acts as an integrator, so GATE rose from its floor three
   times slower.
2. A higher fixed floor on the idle shunt gate (XRF of 130 and 160 kOhm in
   place of 91 kOhm) brought the release back to 4.2 to 4.4 %, but the idle
   shunt carried 23 to 133 uA at ff_hot, since a fixed drop does not follow
   the shunt's threshold.
3. A boost current into GATE once the pair passed its balance reached only
   5.88 %, because the floor follower sourced about 7 uA at ss_hot.
4. A 100 uA switch into GATE set up a limit cycle near 35 MHz, with 90 mV
   of ripple on VOUT during the release. Any on-off path inside a loop that
   crosses over at tens of MHz oscillates.
5. XRZ of 27 kOhm with a bypass and 1.7 pF read 52 to 57 degrees at
   0.26 mA but 37.1 degrees at 0.5 mA at ff_cold. The gain of 5 put the
   crossover near the pole of XRZ with the shunt's gate capacitance, with
   the bypass still off.
6. The first design kept (XRZ of 16 kOhm, a 10 um bypass, 2.6 pF) met every
   point at the five corners, but the crossings run read 44.3 and 41.6
   degrees with 5 mA pushed at sf, -40 C, at 2.4 and 3.6 V, where the slow
   PMOS bypass conducted only 20 uS.

Fix: XRZ is 16 kOhm, and a PMOS XMZ (40/1 um, gate on VSS, well on CZ)
bypasses it once GATE passes its threshold, from a few mA of shunt current,
which cuts the gain towards 1 and holds the crossover at 13 mA below
45 MHz. The Miller capacitor is 2.7 pF. The gate floor follows a copy of
the shunt (XMFR) biased at 2 uA, so the idle shunt carries 1.7 to 5.9 uA at
every corner and the floor sits about 0.19 V nearer the threshold at
ss_hot, which wins back the release speed that the larger capacitor costs.
With 0.1 mA pushed the shunt stays idle and its loop gain peaks at -15.8 to
-29.2 dB, so the clamp testbench reports 180 degrees there and prints the
peak. The margin reads 52.7 to 83.8 degrees from 0.26 to 13 mA at the five
corners and 46.5 degrees or more at the 18 crossings, and the release
overshoot at ss_hot 4.72 % against 4.60 % before. XMZ's threshold does not
track the shunt's, so its width is a compromise between sf, -40 C at 5 mA
and fs or ss, 85 C at 50 uA, where the tightest margins lie.

With the reworked error amplifier merged in, the crossings run read 42.9
degrees at fs, 2.4 V, 85 C with 0.26 mA pushed. XMZ was on there at light
current, and its gate is now switched by the shunt's current (failure note
"Clamp margin at fs, 2.4 V and 85 C").

Figures: ``signoff sim`` runs of the clamp, release, iq and reg testbenches
at the five corners and the clamp testbench at the 18 crossings, on the
schematic with the sense core extracted, before the sign-off run; the
crossings run of the first design for attempt 6.

Clamp margin at fs, 2.4 V and 85 C
==================================

The crossings run of commit b4416d6 read the clamp loop at 42.9 degrees at
fs, 2.4 V, 85 C with 0.26 mA pushed into VOUT, against 45 for the row
clamp_phase_margin. The shunt sank 54 uA, and the loop crossed over at
3.29 MHz. Every other point of the 18 crossings and all 25 points of the
five corners met the row. The clamp alone read 46.5 degrees there while it
was designed, with the earlier error amplifier. The wider follower of the
amplifier's buffer came in with the same commit, and its effect on this
point was not separated.

First reading of the cause: the zero of XRZ (16 kOhm) and XCC (2.7 pF)
sits near 3.7 MHz, at the crossover itself, so it gives little phase there. A lower zero or more gain
above it helps this point, but the gain raises the crossover at -40 C with
fast devices and 0.5 mA, and a larger XCC slows the release.

Attempts, each a ``signoff sim`` run of the clamp testbench at the
crossing with 0.26 mA pushed, schematic with the sense core extracted:

1. XRZ of 20 kOhm: 44.9 degrees.
2. XCC of 3.2 pF: 46.0 degrees. With XRZ of 20 kOhm as well: 48.1
   degrees, but the release overshoot at ss_hot read 5.04 % against 5.
3. XRZ of 24 kOhm: 47.1 degrees, release at ss_hot 4.80 %. XRZ of 28 kOhm:
   48.2 degrees and 4.82 %, but 35.6 degrees at ff_cold and 36.1 degrees at
   sf, 3.6 V, -40 C, both with 0.5 mA pushed. XRZ of 24 kOhm with 3.2 pF
   read 50.3 degrees and 20 kOhm with 3.8 pF 52.0 degrees; their release and
   cold points were not run.

None of these was kept. Trimming XRZ and XCC trades this point against the
cold corners and the release, so the fix changed the clamp's design.

Cause: the operating point at the crossing showed why the zero sat so
high: XMZ, the PMOS
that bypasses XRZ at heavy currents with its gate on VSS, sat at its
threshold (0.80 V across it against 0.79 V) with 54 uA in the shunt, and
its channel of 25 kOhm stood beside XRZ, 9.8 kOhm in all. With XMZ's gate
tied to VIN by hand the same point read 53.2 degrees. XMZ turns on at the
gate voltage of a PMOS threshold, and the shunt reaches a given current at
an NMOS one; with a fast PMOS and a slow NMOS at 85 C the first comes
before the shunt leaves its light currents.

4. XMZ's gate on a fixed 0.1, 0.15 or 0.2 V, at W of 40 and 60 um: 47.8
   to 52.3 degrees at the crossing and a release of 4.65 to 4.77 % at
   ss_hot, but 30.7 to 38.9 degrees at sf, -40 C with 5 mA pushed, where
   XMZ is needed most. A fixed offset tracks neither threshold.
5. XMZ's gate switched by the shunt's current (below), at the earlier
   W/L of 40/1: 54.2 degrees at the crossing and 48.7 degrees or more over
   the five corners and 18 crossings at 0.1 to 13 mA, but the release read
   5.13 % at ss_hot and 5.02 % at ss, 3.6 V, 85 C. The falling gate of XMZ
   pulls its gate charge out of GATE and CZ just as the shunt turns on.

Fix (commit 5a0dc26): a copy of the shunt at 1/100 (XMZS) pulls XMZ's gate
ZG to VSS against 1 uA from the cascode bias (XMZP) once the shunt carries
more than about 0.1 mA; below that ZG sits at VIN and XMZ is off at every
corner. XMZ is now W/L of 20/0.5, the same ratio with a quarter of the gate
charge. ``signoff sim`` of the clamp testbench at the five corners and the
18 crossings, with 0.1, 0.26, 0.3, 0.35, 0.4, 0.5, 5 and 13 mA pushed,
read 47.6 degrees or more (least at ss, 85 C with low resistors and
0.26 mA), and 53.4 degrees at this crossing; the release testbench at the
same 23 corners read 4.85 % at most (ss_hot, 4.77 % before). The idle
supply current grows by the 1 uA of XMZP.

Figures: ``make crossings`` of commit b4416d6 for the miss, and
``signoff sim`` of the clamp and release testbenches with each trial,
schematic with the sense core extracted.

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

Cause: the zero of XRZ (16 kOhm) and XCC (2.7 pF) sits near 3.7 MHz, at the
crossover itself, so it gives little phase there. A lower zero or more gain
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

None was kept, and the point stands in signoff/pending. Trimming XRZ and
XCC trades this point against the cold corners and the release, so the fix
needs a change of the clamp's design rather than of its sizes, such as a
zero that tracks the shunt's current.

Figures: ``make crossings`` of commit b4416d6, and ``signoff sim`` of the
clamp and release testbenches with each trial, schematic with the sense
core extracted.

Limit loop at four crossings
============================

``make crossings`` on commit 1bdff5b, the first with the current limit's
testbenches, met 248 of its 252 runs. The four misses are all of the row
limit_phase_margin (ilimloop testbench):

- At ff, 2.4 V, 85 C, at sf, 2.4 V, 85 C and at ss, 2.4 V, 85 C with low
  resistors, the knee was not found: VOUT fell to 1.694 to 1.698 V before
  the lift carried 99.9 % of the buffer's sink, so the testbench's check of
  VOUT above 1.7 V failed. At 2.4 V and 85 C the pass device runs out of
  gate drive near 39 to 43 mA, so the knee of the limit and the dropout of
  the pass device meet.
- At sf, 2.4 V, 85 C the 1.7 V hold also failed its check: the lift carried
  89.3 % of the sink, so the error amplifier still held part of PG.
- At fs, 3.6 V, -40 C the knee was not found, and the three holds read
  margins of 427 degrees. The phase passes -180 degrees below crossover
  with the gain still high and wraps, so the loop is only conditionally
  stable there. The testbench now fails such a phase (commit bb1ab2d), so
  these holds will read as missed too.

Cause: the lift's pole pair near 15 to 20 kHz dips the phase to -171
degrees at ff_cold already (failure note "Sign-off over its wall time with
the current limit"), and a fast PMOS at -40 C takes it past -180 degrees.
The knee's definition by the lift's share does not hold where the pass
device reaches dropout first.

Not fixed yet. The fix must damp the lift's pole pair (it also decides the
operating-point convergence at ss_cold), and the knee at 2.4 V must be
defined where VOUT can still reach 1.7 V, for example at the share that the
dropout allows. The four crossings stay listed in signoff/pending.

Figures: ``make crossings`` of commit 1bdff5b (Crossings record), schematic
with the sense core extracted.

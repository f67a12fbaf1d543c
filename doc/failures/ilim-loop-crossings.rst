Limit loop at the crossings
===========================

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

``make crossings`` on commit 363fe19, after the conveyor's mirror and sink
were resized and with the stricter testbench, met 245 of its 252 runs. The
seven misses are all of limit_phase_margin: the three knees at 2.4 V and
85 C as above (VOUT 1.694 to 1.697 V, and at sf, 2.4 V, 85 C the 1.7 V hold
again), and the holds at 0, 0.9 and 1.7 V at -40 C and 3.6 V with sf, fs
and ss transistors and at ff, -40 C with high resistors, where the phase
passes -180 degrees with gain left (at fs the knee too). The same
testbench on commit 4a6d5cd, before the conveyor changed, missed the same
way at sf, 3.6 V, -40 C, at ss, 3.6 V, -40 C and at ff, -40 C with high
resistors (69.1, 71.4 and 69.3 degrees at the knee, as now), so these
misses come from the stricter reading of the limit loop, not from the
conveyor.

Not fixed yet. The fix must damp the lift's pole pair (it also decides the
operating-point convergence at ss_cold), and the knee at 2.4 V must be
defined where VOUT can still reach 1.7 V, for example at the share that the
dropout allows. The seven crossings stay listed in signoff/pending.

Figures: ``make crossings`` of commits 1bdff5b and 363fe19 (Crossings
record, now of the second), and ``signoff sim`` of the ilimloop testbench at
the three cold crossings on commit 4a6d5cd, schematic with the sense core
extracted.

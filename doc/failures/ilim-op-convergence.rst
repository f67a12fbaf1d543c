Sign-off over its wall time with the current limit
==================================================

``.ci/run`` on a clean clone of commit 68c6ae2, the first with the current
limit, its three testbenches and its mismatch row, passed both
configurations but took 1901 s on 8 cores, against 30 minutes, and its
runs summed to 226.3 CPU minutes against 240. The same run of commit
a618495, without the limit, took 1530 s and 175.7 CPU minutes with two
other simulations sharing the machine.

Two causes were found.

- The limit's own testbenches add about 39 CPU minutes: ilim 19.5 with
  its 90 mismatch samples, short 10.6 and ilimloop 8.7.
- ldo_ilim makes operating points at ss_cold fail every stepping method,
  so they fall back to the 200 us transient. Such a fallback came in 24 of
  the 65 headroom runs, 25 of the 95 sense runs and 8 of the 105 reg runs;
  the headroom testbench went from 5.5 to 12.8 CPU minutes. At ss_cold the
  headroom deck solved by true gmin stepping in 4 s without ldo_ilim, and
  needed the transient fallback (23 s) with it. With either the lift
  (XMP and its link) or the REFSS pull-down (XMRS, XRSW) taken out by hand,
  true gmin stepping solved it again. Nodesets on the limit's own nodes at
  their regulating values did not help. Newton starts from 0 V, where the
  PMOS lift and the flag's enable are fully on, so the limit starts in its
  acting state, and its two paths into the regulation loop (PG, and REFSS
  through the error amplifier) hold the stepping in that basin. With the
lift XMP narrowed by hand from W = 10 um to 2, 3 or 4 um, true gmin
stepping solved the same deck; at 6 um it did not. A lift that strong can
turn the pass device off while the testbench's ideal current sink pulls
VOUT below ground, which is the state that the stepping does not leave.
Two trials were run through ``signoff sim`` in scratch clones: XMP at L = 2
um, and XMP with one 3.1 kOhm res_high_po unit in its source. Both removed
the fallback from the headroom testbench at ss_cold and from the ilim
testbench at ss_cold, ss_hot and ff_cold, and kept the limit's DC rows and
the short rows at those corners (34.5 to 44.9 mA). Neither was kept. At
ff_cold the ilimloop testbench then printed margins of 411 to 416 degrees
at the three holds: below crossover the loop's phase passes -180 degrees
while its gain is still high, and the testbench reads the wrapped phase at
crossover without undoing the turn, so the loop is only conditionally
stable there. The knee's margin fell to 60.4 and 57.3 degrees. The lift's
strength sets the damping of the pole pair near 15 to 20 kHz that already
dips the phase to -171 degrees with XMP at 10/1, so the fix has to damp that
pair as well, and the ilimloop testbench has to fail a phase that passes
-180 degrees below crossover.

The short testbench now takes steps of up to 50 ns in place of 10 ns, with
its figures unchanged to four digits at tt, ss_hot and ff_cold (commit
1bdff5b); that saves about 6 CPU minutes. A limit whose acting state is not
the all-zero one (an NMOS-driven lift, or an enable held off by a DC path
at 0 V) is the next step, and the enable of the mudsense architecture,
Section 15, adds testbenches of its own to the same budget.

``.ci/run`` on a clean clone of commit 03635de, which runs the sense
mismatch row at four corners (60 more sense runs), took 1643 s on 8 cores
and 195.6 CPU minutes, with no run over 7.5 minutes, so the wall time is no
longer listed open. The convergence is not mended: the transient fallback
came in 36 of the 155 sense runs, 23 of the 65 headroom runs and 11 of the
105 reg runs. The same testbenches ran faster on the machine of that run
(sense 0.35 CPU minutes a run against 0.45, testmux 32.3 against 44.5 CPU
minutes), so the 157 s left against 30 minutes depend on the machine.

Figures: the CI runs of commits 68c6ae2, a618495 and 03635de
(``tools/sim_time.py`` on their run folders), and hand reruns of the
headroom deck at ss_cold from the first of those runs, schematic with the
sense core extracted. The machine of the run of commit 68c6ae2 also ran
the same testbenches slower than the machine of the run of commit e7c7dcc
did (102.9 CPU minutes then for the circuit without the limit).

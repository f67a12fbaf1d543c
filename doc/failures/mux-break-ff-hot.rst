Short break at ff_hot
=====================

In the CI run of a clean clone, the break on leaving test mode at ff_hot
and 20 mA read 1.498 cycles against two cycles within 0.1 (row mux_break).
The ground switch's NMOS gate crossed 0.9 V at 13.477 us, at a falling
clock edge, 150 ns after the sense switch's gate fell. The other nine
breaks of the five corners read 2.0002 to 2.001 cycles, and the largest
gate drive that both switches held at once stayed 0.045 V.

Cause: not found yet. The same deck, rerun by hand at ff_hot and 20 mA with
every node saved and the run ending at 15 us, read 2.0005 cycles, with
GROUND_ON rising at the clock's rising edge. Rerun with both loads as in CI
and three more nodes saved, it read 2.0003 cycles, and CI's own deck, with
only its folder changed, read 2.0003 cycles too. The controller's netlist
and the cells of these runs are the same as CI's, so the same deck gave two
results, and the row must be treated as flaky until that is explained. A glitch on the ground
switch's gate at the falling clock edge, or a time step of that run, has
not been told apart.

Fix: none yet. The row stands in signoff/pending with its figure.

Figures: `.ci/run` on a clean clone (signoff run `mudsense`, schematic with
the sense core extracted and the routed controller), and one hand rerun of
its testmux deck at ff_hot.

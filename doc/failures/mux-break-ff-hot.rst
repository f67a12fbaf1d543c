Short break at ff_hot
=====================

In the CI run of a clean clone, the break on leaving test mode at ff_hot
and 20 mA read 1.498 cycles against two cycles within 0.1 (row mux_break).
The ground switch's NMOS gate crossed 0.9 V at 13.477 us, at a falling
clock edge, 150 ns after the sense switch's gate fell. The other nine
breaks of the five corners read 2.0002 to 2.001 cycles, and the largest
gate drive that both switches held at once stayed 0.045 V.

The run is not flaky. Hand reruns of the same deck had read 2.0003 to
2.0005 cycles, but they ran without the ``.spiceinit`` that signoff writes
beside its decks, and so without ngspice's HSPICE compatibility mode
(``ngbehavior=hsa``). With that file in the run folder, the CI deck read
1.498 cycles in both of two hand reruns, and ``signoff sim`` at ff_hot read
it too.

Cause: a step of the simulator, not the circuit. With the controller's
internal nets written out, the ground switch's flop (a sky130_fd_sc_hd
dfstp_1) changed state at 13.4761 us, while its clock pin was still high,
its D input and SET_B were steady and VOUT moved by under 5 mV. Its master
latch flipped within one 0.28 ns time step, as the controller's clock root
fell. The kit's cell netlists give their transistors no drain or source
area, so a latch node holds only about 1 fF, some 2 fC at 1.8 V. The
transient's truncation-error check, with ngspice's default trtol of 7,
accepted the step into the latch's other stable state. Without the
compatibility mode the same deck read 2.0003 cycles; which of the mode's
effects moves the steps at that edge was not looked into.

Fix: the testmux testbench sets ``.options trtol=1``, which holds each step
to its error estimate. The same deck at ff_hot then takes steps of 10 to
20 ps at that edge, the flop keeps its state, and the break reads 2.0001
cycles at both loads. A charge tolerance of 0.1 fC (``chgtol=1e-16``)
also read 2.0001 cycles but took 24 minutes against 15. The run takes
about 1.5 times as long as before, so the testbench's time-out is 90
minutes.

Figures: the CI run of a clean clone (signoff run ``mudsense``, schematic
with the sense core extracted and the routed controller); hand reruns of
its testmux deck at ff_hot with signoff's ``.spiceinit``, with and without
it, and with each of the two tolerances; ``signoff sim`` of the testmux
testbench at ff_hot before and after the fix.

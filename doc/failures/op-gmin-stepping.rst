Operating points that always need gmin stepping
===============================================

Every operating point of the whole circuit needs ngspice's dynamic gmin
stepping: 934 Newton iterations at tt and 2629 at ss_cold for one point of
the sense testbench (20 mA, schematic with the sense core extracted), where
a direct solve would take a few tens. The sense and reg testbenches solve
eight points each, from scratch every time, so they carried about a third
of the sign-off's simulation time.

Cause: the high-gain loops of the circuit leave Newton's iteration nothing
to follow from ngspice's starting state. The conveyor alone shows it. With
its mirror gate CTRL forced by a source and swept, the current that the
loop returns into CTRL is +9.8 uA below 0.95 V and -4.9 uA above 1.08 V at
tt, and crosses zero once, near 1.02 V, within about 0.1 V. Outside that
window X and FOLLOW sit at a rail and the residual is flat, so a direct
solve of the conveyor alone had not converged after 1000 iterations, while
a nodeset on CTRL alone at 1.02 V converged in 78 and a nodeset at 0.8 or
1.5 V did not converge at all. There is one solution, so the loop is not
bistable, and no node lacks a DC path (a 1 MOhm to 1 TOhm resistor from
CTRL to VSS changed nothing). The error amplifier's folded mirror (D1, D1X),
the clamp's comparator (TAIL, X1) and the controller's clock and tie nets
behave alike: a nodeset of every node at its tt solution converged the
whole circuit at tt in under 50 iterations, and a nodeset of those eight
nets alone did too, while dropping any one of them brought gmin stepping
back.

The nodesets were not kept. Taken from the tt solution, they held at
ff_hot (37 iterations) but failed at ss_cold, ss_hot and ff_cold (888 to
2783 iterations, gmin stepping every time), and a mismatch sample moves
the solution further. A DC sweep does
not help either. ngspice runs the whole operating-point procedure at every
point of a ``.dc`` sweep in its HSPICE compatibility mode, which signoff's
``.spiceinit`` sets (``ngbehavior=hsa``). Without that mode a sweep of the
conveyor alone solved each further point from its neighbour, with it every
point needed gmin stepping. gminfactor of 3, 30 and 100 and spice3 gmin
stepping gave no fewer iterations, and source stepping failed and fell back
to a transient operating point that read VOUT at 1.69 V.

Fix: the cost of each iteration was cut instead, with no tolerance changed.
The whole-circuit testbenches simulate the sense core from its extraction
with the parallel fingers merged (``make core-netlist``, 42 transistors of
the core in place of 279), which takes 3.0 ms an iteration at tt against
5.5 ms. The merged netlist follows another gmin path: the sense testbench
at tt needed 12394 iterations against 7395, so it ran in about the same
time, while a transient gained the full factor (the step testbench at tt
took 24 s against 41 s, with every figure equal to five digits). The
sense core's own configuration keeps Magic's unmerged extraction.

Figures: hand runs of the sense testbench's deck at tt and ss_cold from
``signoff sim`` runs (schematic with the sense core extracted), with the
nodesets, options and sweeps named, under signoff's ``.spiceinit``; the
conveyor alone from its schematic with ideal sources at its ports (VIN
3.3 V, Y 1.8 V, 4 uA into X, 10 uA into IB); ``signoff sim`` of the step
testbench at tt with the merged and the unmerged core.

Mux switches closed together
============================

Two cases closed both mux switches. After a power-up with RSTN already
high, the flops could start with both switches closed and TEST high, a
state that the sequencer never left, and VSNS read 50 mV at 20 mA. A reset
in test mode swapped the controller's outputs in one step, and the ground
switch's gate rose 0.04 ns after the sense switch's fell through 0.9 V.

Cause: the sequencer broke only on a change of TEST, and the gate drivers
were plain inverters, so nothing below the controller kept the switches
apart.

Fix: the sequencer opens both switches when both are closed, and each
switch's gate driver is a NAND that waits for the other switch's NMOS gate
to fall. The logic testbench's reset test forces both switches closed, and
the testmux testbench ends test mode once by a reset.

Figures: an Icarus run of the sequencer from the forced state, and an
ngspice run of the routed controller with the gate drivers and the mux at
tt, 1.8 V, outside the sign-off.

Clocked testmux testbench too slow
==================================

With the controller clocked at 10 MHz in the testmux testbench, one run at tt
took 18 minutes, against about one minute before the controller was added.

Cause: the transient was given a 1 ns step, which ngspice also takes as the
largest step, so every run solved at least 62,000 time points on top of the
clock edges.

Fix: the step is back at 10 ns, with the clock's 2 ns edges set as
breakpoints by its source, and the phases were shortened: reset is released
at 1 us, TEST rises at 3 us and falls at 13 us, and the run ends at 18 us.
The break between the modes still reads 2.00 cycles.

Figures: `signoff sim` runs of the testmux testbench at tt on the schematic
with the sense core extracted, during the design.

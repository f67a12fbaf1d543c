Unsettled operating point at ss_hot
===================================

A sign-off run of the whole circuit with the reworked error amplifier and
clamp read the row vout at 10.9 % at ss_hot and 2.4 V, and the sense rows
at ss_hot failed with a sense voltage of 0.698 V at 15 mA and 0.582 V at
20 mA. The step testbench at the same corner settled VOUT at 1.7983 V with
20 mA, so the circuit itself regulated.

Cause: at ss_hot with 15 mA neither dynamic nor true gmin stepping nor
source stepping found the operating point, and ngspice fell back on a
transient from its starting state. Its default length of 10 us ended inside
the power-up holds: REFSS stood at 1.087 V on its soft-start ramp, STARTUP
was still high and VOUT read 1.604 V. ngspice reports such a run as
finished successfully. Which of the two changed blocks, or the merged core
netlist, moved the gmin path was not settled: each of them swapped back
alone let true gmin stepping converge there.

Fix: the configuration's ``.spiceinit`` runs that fallback for 200 us
(``optran 1 1 1 100n 200u 0``), longer than any start-up of the startup
testbench (50 us or less), and changes nothing while a stepping method
succeeds. The failing point then reads VOUT 1.79844 V against 1.79845 V
from true gmin stepping on a neighbouring netlist, and the reg and sense
testbenches at ss_hot read 0.096 % and 0.059 % FS.

Figures: the sign-off run of the working tree before the fix (schematic
with the sense core extracted); hand runs of its reg deck at ss_hot and
15 mA with signoff's ``.spiceinit``, alone and with the unmerged core or
the earlier clamp swapped in; ``signoff sim`` of the reg and sense
testbenches at ss_hot after the fix.

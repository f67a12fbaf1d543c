Bias-good released during the VIN ramp
======================================

The first bias-good signal fed the 10 uA bias copy into 435 kOhm and read
that node with an inverter on VIN. On the 1 us VIN ramp it released PG and
REFSS 0.2 to 0.4 us after the ramp's start, and VOUT still peaked at
2.154 V (19.6 %) at ff_hot with 0.2 mA. A second version, a 10 uA sink
of the copy against 290 kOhm from VIN with 3.6 pF on that node, moved
the release to 0.8 us and gave 2.195 V (21.9 %).

Cause: the bias is up from VIN near 1.3 V, and an inverter's threshold
follows VIN, so the detector fires while VIN still rises at 3.6 V/us.
With PG and REFSS released at fixed times instead, every release during
the 1 us ramp gave 16 to 22 % at ff_hot and ff_cold, 1.0 us gave 10 % at
ff_cold, and 1.5 us or later gave 0.03 to 0.15 %.

Fix: a current-starved delay. Once the bias is present, 1 uA of the copy
discharges 0.73 pF from VIN, and GOOD rises 0.8 to 1.5 us later.

Figures: ngspice runs of the startup testbench's circuit and its 1 us ramp
on the schematic (transistor level), in the corner set-up of `signoff sim`,
during the design; the fixed release times came from timed sources in place
of ldo_start in those runs only.

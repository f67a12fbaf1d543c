Sense noise read through the controller's cells
===============================================

With the controller's standard cells in the model testbench's netlist, the
VSNS noise at ff_hot and 0.2 mA read 4.2 mV rms, a dynamic range of 41.5 dB
against about 76 dB at the other corners.

Cause: the operating point of ngspice's .noise needed source stepping with
the cells in the netlist, and its adjoint solution credited 2 mV to the
flicker noise of one bias mirror device. An AC current injected at that
device's drain in the same circuit reached VSNS at 1.9 V/A, which predicts
about 5 million times less. Without the cells the same deck read 20 uV
rms, ran in 8 s instead of 3 minutes and found its operating point without
source stepping.

Fix: the model testbench simulates the sense chain, the top without its
controller, with the mux drivers held at the controller's reset levels from
the rails. The noise at ff_hot and 0.2 mA reads 20.0 uV rms (dr_db 76.1).

Figures: the model testbench's deck at ff_hot rerun by hand with and without
the cells, and `signoff sim` of the model testbench at ff_hot, all on the
schematic with the sense core extracted.

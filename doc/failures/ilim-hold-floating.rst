Regulation lost at 22 mA at 85 C
================================

One version of the EAO hold in ldo_ilim switched the drain of its native
device instead of its gate. The operating point at 22 mA of load, with
the limit off, then read VOUT 6.9 % off at ss_hot and 17.9 % at ff_hot.

Cause: with the drain switch open, the node between the switch and the
device was defined only by junction leakage, and the solver found an
operating point in which the hold pulled EAO down.

Fix: the gate of XMEC is switched instead (EG), and XMEZ pulls it to VSS
while the limit is off, so every node of the hold has a DC path.

Figures: ``signoff sim`` of the ilim testbench at ss_hot and ff_hot during
the design, schematic with the sense core extracted. The finished
circuit's figures are those of the row current_limit_22ma.

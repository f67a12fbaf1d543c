ATEST read too early
====================

With ATEST read 5 us after TEST rose, the test-mode reading at tt and 20 mA
was 1.07 mV below VSNS, 0.21 % FS against the 0.5 % FS row.

Cause: when the sense switch closes, the 50 pF tester load at 0 V pulls VSNS
down to about 0.27 V, and VSNS recovers through the 12.5 kOhm sense resistor
with a time constant of about 0.7 us. After 5 us about 1 mV is still
missing.

Fix: ATEST is read 10 us after TEST rises, as the design review asked,
and VSNS 5 us after TEST falls, where the opening switch disturbs it
little.

Figures: `signoff sim` runs of the testmux testbench at tt on the schematic
with the sense core extracted, during the design, with the waveform of VSNS
and ATEST written for this check.

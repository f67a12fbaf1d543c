Error amplifier ceiling at fs, 3.6 V and 85 C
=============================================

The crossings run found the headroom testbench at -67.6 mV at the fs
crossing with 3.6 V, 85 C and typical passives (fs_hot_3v6), with 0.2 mA of
load. The error amplifier's output cascode XMC2 sat at 31 mV of Vds against
a Vdsat of 99 mV, and VOUT read 1.8218 V (1.21 %, within the 3 % of the
vout row).

Cause: at fs the g5v0d10v5 PMOS is fast, and hot, so the pass device needs
only 0.83 V of Vsg at 0.2 mA. The native follower of ldo_buf adds 0.67 V, so
EAO must reach VIN less 0.153 V, above the folded cascode's ceiling of VIN
less about 0.24 V. The plan's review expected ff_hot to be the worst case of
this swing (finding DR6), but the fs PMOS threshold moves about twice as far.

Attempts, each a headroom run at fs_hot_3v6 on the schematic:

1. Follower twice as wide (80 um): -31.9 mV.
2. Follower four times as wide (160 um): +0.2 mV, met with no margin for
   mismatch, which moves this figure by up to 16 mV at ff_hot.
3. Follower four times as wide and the output cascodes XMC1, XMC2 and XMLS
   twice as wide: -14.7 mV.

None was kept. The case stands in signoff/pending with its best figure
until the buffer is reworked.

Figures: ``make crossings`` and ``signoff sim crossings/crossings.toml
headroom --corner fs_hot_3v6`` on the schematic (transistor level), before
the sense core was drawn. The rerun of ``make crossings`` with the sense core
simulated from its extracted layout reads -67.59 mV on the same device.

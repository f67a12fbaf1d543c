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

Fix: the follower was made four times as wide at the native device's least
length (16 units of 10/0.9 um in place of 4 of 10/1), which takes about
110 mV off its Vgs at the top of the PG range, and the headroom that this
frees at the bottom of EAO's range went to the amplifier's NMOS mirror. The
mirror's current is the small difference of the folding and input currents,
so its long narrow devices sat in strong inversion and one mismatch sample
at ff_hot kept only 1.19 mV. XMM1 and XMM2 are now twice as wide (4 units of
15/6 um) and RN sets their Vds to 0.45 V in place of 0.35 V. The Miller
capacitor, the input pair and the bias currents are unchanged, so the
crossover stays at 0.51 to 0.99 MHz.

With the fix, the least margin reads 45.7 mV at fs_hot_3v6 and 41.6 mV at
the worst crossing (ss_cold_rc_low), 47.8 to 62.1 mV at the five corners,
and 55.5 mV in the worst of 30 mismatch samples at ff_hot. VOUT moves 0.077 % at most from 2.4
to 3.6 V at the crossings, against 1.14 % before (``signoff sim`` of the
headroom and linereg testbenches at the five corners and the 18 crossings,
schematic with the sense core extracted, before the sign-off run). The case
is out of signoff/pending, and the rows headroom, headroom_mismatch and
line_regulation hold it.

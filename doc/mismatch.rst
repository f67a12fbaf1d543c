.. ==============================================================================
.. mismatch.rst -- the devices that set the worst mismatch samples
.. ==============================================================================

===============================
Worst mismatch samples by cause
===============================

The mismatch rows run 30 fixed-seed samples: the sense error at tt
(sense_mismatch) and at ss_cold and ff_hot (sense_mismatch_corners), and the
headroom at ss_cold and ff_hot (headroom_mismatch). This note names the
device that sets the worst sample of each. Figures come from the signoff
run ``mudsense`` on the schematic with the sense core simulated from its
extracted layout. The extracted core draws its mismatch per extracted
device, so its samples differ from the schematic's samples of the same seed.

The figures below come from the signoff run of commit 85e4d4a, whose
testbenches simulated the core from Magic's unmerged extraction. The
testbenches now merge the core's parallel fingers, and each merged device
takes one draw of the summed area, so the samples of the same seed differ
again: in the signoff run of commit e7c7dcc the worst sense sample is
sample 17, with 2.92 % FS at tt and 3.34 % FS at ss_cold, and the least
headroom is 21.7 mV in sample 23 at ss_cold. Commit 5a0dc26 added two
devices to the clamp, which moves the draws once more: in the signoff run
of commit a618495 the worst sense sample is sample 28, with 2.01 % FS at tt
and 2.29 % FS at ss_cold, and the least headroom is 21.9 mV in sample 14
at ss_cold. The current limit added its own devices in commit 2e1b452, and
in the signoff run of commit 68c6ae2 the worst sense sample is sample 30,
with 2.47 % FS at tt and 2.63 % FS at ss_cold, and the least headroom is
24.4 mV in sample 15 at ss_cold. The split by cause below was not run again
on those samples.

1. Sense error
==============

Sample 10 is the worst at all three corners: 2.404 % FS at tt, 2.790 % FS
at ss_cold and 2.188 % FS at ff_hot, each at 20 mA (limit 4 % FS). The next
worst, sample 16, reads 1.621, 1.881 and 1.513 % FS.

The error of a sample splits exactly into branch currents by Kirchhoff's
law at X, SHARED and COPY: the Z current is the replica current, plus the J
source at X less the J source at the mirror input, plus half the difference
of the follower and X diode currents, plus the sink copy less half the sink,
plus the Z mirror half less its input half, less the start-up sink. The split
below comes from ngspice operating points of sample 10's decks at each
listed load, with each device's current read from the extracted core's
devices, found by their drain, gate and source nets as the headroom
testbench finds them. The parts add up to the signoff figure within
0.001 % FS. These runs are not part of the sign-off.

.. list-table:: Sample 10 at 20 mA, in % FS
   :header-rows: 1

   * - Part
     - tt
     - ss_cold
     - ff_hot
   * - replica XREP.XM1 against the pass device (its current less the pass current / 500)
     - -1.873
     - -2.102
     - -1.713
   * - pass current less the load (VOUT's own loads: divider, clamp, conveyor fold)
     - +0.038
     - +0.034
     - +0.046
   * - J source at X less J source at the mirror input (XMJX against XMJC)
     - +0.087
     - +0.084
     - +0.089
   * - follower less X diode, half (XMY against XMX)
     - -0.320
     - -0.418
     - -0.294
   * - sink copy less half the sink (XMK against XMS1, XMS2)
     - -0.020
     - -0.028
     - -0.017
   * - Z mirror half less its input half (XMPZ against XMPI)
     - -0.315
     - -0.360
     - -0.300
   * - total
     - -2.404
     - -2.790
     - -2.188

The replica sets the worst sample at every corner: one unit of 12 by 2 um,
40 uA at 20 mA, against the pass device of 500 such units. The conveyor's
share is about a quarter, mostly the follower against the X diode and the
two PMOS mirror halves. The 1:500 ratio is the specification's, so the
replica's area is fixed by the pass unit's.

2. Headroom
===========

The least margin over the 30 samples is 1.19 mV at ff_hot in sample 16
(limit 0 mV), set by the error amplifier's NMOS mirror device XMM1, with
its partner XMM2 at 3.38 mV; the next sample, 19, reads 5.94 mV on the same
device. Without mismatch the least margin at ff_hot is 23.4 mV, on the
error amplifier's output cascode XMC2. At ss_cold the least is 28.2 mV in
sample 15, set by the conveyor's sink copy XMK, against 49.3 mV without
mismatch on the error amplifier's folding source XMF1.

The margin at ff_hot is thin. It sits in the error amplifier, the block
whose ceiling at 3.6 V and 85 C is recorded in the design note on the
error amplifier's ceiling at the fs crossing.

.. ==============================================================================
.. mismatch.rst -- the devices that set the worst mismatch samples
.. ==============================================================================

===============================
Worst mismatch samples by cause
===============================

The mismatch rows run 30 fixed-seed samples: the sense error at tt
(sense_mismatch) and at ss_cold, ss_hot, ff_cold and ff_hot
(sense_mismatch_corners), and the headroom at ss_cold and ff_hot
(headroom_mismatch). The sign-off simulates the sense core from its merged
extraction, where each merged device draws its mismatch once for its summed
area. ``make mismatch-unmerged`` runs the sense testbench at ff_cold on
Magic's unmerged extraction, where each finger draws its own. A seed
therefore gives other samples in the two netlists, and again after any
change to the count or order of the core's devices, so the spread by
device below is the figure to compare between revisions.

1. Spread of the sense gain by device
=====================================

The table gives one standard deviation of the sense error at 20 mA, split
by device. It comes from ngspice operating points of the core testbench on
the schematic of commit 03635de, with the bias current of the whole circuit at each corner
(8.4 to 11.6 uA). Each device's threshold was moved by 1 mV through a
source in its gate, each degeneration resistor by 0.1 %, and each part was
weighted by the kit's matching constant over the device's area. These runs
are not part of the sign-off.

.. list-table:: One standard deviation of the sense error at 20 mA, in % FS
   :header-rows: 1

   * - Part
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - replica XREP.XM1 against the pass device
     - 0.742
     - 0.834
     - 0.604
     - 0.887
     - 0.675
   * - PMOS mirror halves (XMPI, XMPZ, XMPD)
     - 0.229
     - 0.256
     - 0.210
     - 0.265
     - 0.213
   * - sink copy, sink units and their resistors (XMK, XMS1, XMS2, XRS1, XRS2, XRSK)
     - 0.209
     - 0.207
     - 0.188
     - 0.245
     - 0.212
   * - J sources, fold current and the rest of the conveyor
     - 0.133
     - 0.136
     - 0.114
     - 0.164
     - 0.133
   * - conveyor in all
     - 0.337
     - 0.356
     - 0.304
     - 0.396
     - 0.329
   * - total
     - 0.815
     - 0.907
     - 0.676
     - 0.971
     - 0.751

The replica sets most of the spread: one unit of 12 by 2 um, 40 uA at
20 mA, against the pass device of 500 such units. The 1:500 ratio is the
specification's, so the replica's area is fixed by the pass unit's. In the
conveyor the follower's drain is fed from the mirror, which closes a loop
with a DC ratio of one half, so the mirror's input half and the sink copy's
ratio count twice in the gain. The mirror halves therefore run at 0.31 V
Vdsat, a gm/I of 5.4 per volt at 40 uA (tt), and each degeneration
resistor is two strings of two units in parallel. The follower against
the X diode moves the replica's drain by their offset, which adds under
0.02 % FS.

2. Sense error in the runs
==========================

The table gives the worst-load error over the 30 samples at each corner,
from ``tools/sample_stats.py`` on each run's values. Both runs were made on
a clean clone of commit 03635de, the first in ``.ci/run``.

.. list-table:: Untrimmed sense error over 30 samples, in % FS (limit 4)
   :header-rows: 1

   * - Run
     - Corner
     - Mean
     - Standard deviation
     - Worst (sample)
   * - signoff run ``mudsense``, schematic with the core's merged extraction
     - tt
     - 0.760
     - 0.631
     - 2.725 (22)
   * - same
     - ss_cold
     - 0.849
     - 0.714
     - 3.054 (22)
   * - same
     - ss_hot
     - 0.663
     - 0.542
     - 2.342 (22)
   * - same
     - ff_cold
     - 0.894
     - 0.732
     - 3.193 (22)
   * - same
     - ff_hot
     - 0.710
     - 0.577
     - 2.524 (22)
   * - ``make mismatch-unmerged``, schematic with the core's unmerged extraction
     - ff_cold
     - 0.883
     - 0.600
     - 2.241 (1)

Sample 22 of the merged extraction is the worst at every corner. An
operating point of its deck at ff_cold and 20 mA, rerun by hand with the
device currents printed, splits its -3.19 % FS into -2.84 % FS from the
replica against the pass device, -0.25 % FS from the conveyor and
-0.11 % FS from the pass current beyond the load (VOUT's own loads and the
limit replica's share). The replica's part is 3.2 standard deviations of
its spread in section 1, and the conveyor's 0.6. The error grows with the
load, so it is a gain error, which the two-point trim removes.

3. Headroom
===========

In the signoff run ``mudsense`` above, the least margin over the 30
samples is 34.7 mV at ss_cold in sample 15 (limit 10 mV), on the error
amplifier's folding source XMF1, with the conveyor's mirror half XMPD at
37.3 mV. Without mismatch the least margin at ss_cold is 47.8 mV, also on
XMF1. At ff_hot the least is 44.7 mV in sample 10, on the mirror's input
cascode XMPIC, against 62.1 mV without mismatch on the error amplifier's
XMF2.

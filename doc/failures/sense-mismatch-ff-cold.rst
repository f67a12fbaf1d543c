Sense mismatch at ff_cold
=========================

The untrimmed sense error over the 30 fixed-seed mismatch samples was run
at tt (sense_mismatch) and at ss_cold and ff_hot (sense_mismatch_corners),
never at ff_cold or ss_hot. ``signoff sim`` of the sense testbench at
ff_cold with 30 samples on commit 4a6d5cd, with the sense core taken from
Magic's unmerged extraction, read 4.069 % FS in sample 22 (limit 4). Over
the 30 samples the worst-load error had a mean of 0.967 % FS and a
standard deviation of 0.889 % FS, and the next worst sample read 2.289 %
FS. The error of sample 22 grew with the load, so it was a gain error.

Cause: the spread of the sense gain at 20 mA was split by device in
ngspice operating points of the core testbench on the schematic, with the
bias current of the whole circuit at each corner. Each device's threshold
was moved by 1 mV through a source in its gate, each degeneration resistor
by 0.1 %, and each part was weighted by the kit's matching constant over
the device's area. These runs are not part of the sign-off. At ff_cold the
spread was 1.09 % FS (one standard deviation): 0.89 % FS from the replica
against the pass device, and 0.64 % FS from the conveyor, of which 0.52 %
FS came from the three PMOS mirror halves, 0.34 % FS from the sink copy
and its degeneration resistors, and 0.16 % FS from the J sources and the
fold current. The feed of the follower's drain closes a loop with a DC
ratio of one half, so the mirror's input half and the sink copy's ratio
count twice in the gain. The mirror ran at a gm/I of about 12 per volt
(L of 8 um, 0.15 V Vdsat), and each degeneration resistor was one unit of
0.1 % mismatch. The replica's area is fixed by the 1:500 ratio and the
pass unit.

Steps, each run on the core testbench at the five corners with the
headroom case of each (2.4 V, 20 mA and VOUT 3 % low; 3.6 V and 0.2 mA):

1. Mirror halves at a quarter of their W/L for the same area (12.5/16 um,
   24 fingers): the mirror's part fell to 0.23 % FS at ff_cold, but the
   halves sat 85 mV into triode at ss_cold with 20 mA.
2. The same with the PCAS diode XMB4 at L of 16, 12.5 or 11 um: at L of
   16 the input cascode XMPIC was 6 mV into triode at ff_hot with 0.2 mA
   and the J cascodes kept 4 mV at ss_hot; at 12.5 the halves kept 14 mV
   at ss_cold, and at 11 they were 15 mV into triode. Not kept.
3. Mirror cascodes at L of 4 um (twice the W/L), which frees about 45 mV
   under them, with XMB4 at L of 12: the halves and every cascode kept
   54 mV or more over the five corners, with the mirror's part at
   0.27 % FS at ff_cold. Kept.
4. Degeneration resistors at twice the value, with the NCAS diode's
   resistor longer: the sink's part fell to 0.24 % FS, but the sink units
   were 237 mV into triode at ss_cold and the fold PMOS XMF 98 mV at
   ss_hot, since the sink gate CTRL rises with the drop. Not kept.
5. Sink units at twice the area (mult 4) alone: the sink's part fell only
   to 0.32 % FS, since the wider units run at a higher gm/I. With each
   degeneration resistor as two strings of two units in parallel at the
   same value, it fell to 0.25 % FS at ff_cold, and the sink units gained
   60 mV of headroom at ss_cold. Kept.
6. On top of step 5, degeneration resistors at 1.25 times the value: the
   whole spread fell by only 0.007 % FS. Not kept.
7. Steps 3 and 5 passed the sign-off (commit 5c62b76), but the headroom
   testbench at the crossings read 17.4 mV at ss, 2.4 V, 85 C with low
   resistors (limit 25), on the cascodes into FOLLOW (XMPDC, XMJDC). The
   bias current is 30 % higher there than at ss_hot, so the long XMB4
   pulls PCAS down by about 0.1 V more. XMB4 at L of 10.5 um raises PCAS
   by 36 to 54 mV, and mirror cascodes of twice the width (48 fingers)
   give the halves back about 30 mV: the headroom testbench then read
   41.6 mV or more at the 18 crossings and 47.8 mV or more at the five
   corners, with the spread unchanged. Kept.

Fix: the mirror halves are 25/16 um in 12 fingers each (0.31 V Vdsat and a
gm/I of 5.4 per volt at 40 uA, tt), their cascodes 25/4 um in 48 fingers,
XMB4 4.5/10.5 um, the sink units four times 40/8 um each, and each
degeneration resistor four units of 5.73/68.7 um. The spread at 20 mA by
the same method is now 0.97 % FS at ff_cold, with 0.40 % FS from the
conveyor (0.27 mirror, 0.25 sink copy, 0.16 J sources and fold), and
0.68 to 0.91 % FS at the other corners. In the signoff run ``mudsense`` of
commit 03635de the worst sample reads 3.19 % FS (ff_cold, sample 22), of
which 2.84 % FS comes from the replica and 0.25 % FS from the conveyor, and
``make mismatch-unmerged`` on the same commit reads 2.24 % FS at worst.
The layout keeps its area: the
mirror rows hold 18 fingers of 25/16 um each, the upper row in the reverse
order of the lower, the cascode rows 72 fingers of 25/4 um, the sink rows
two groups of S1 S2 K K S2 S1, and the degeneration resistors twelve
units in the order A K B B K A between dummies.

``make mismatch-unmerged`` now runs the sense testbench at ff_cold with 30
samples on the unmerged extraction, outside CI; its result is recorded in
the design note on the worst mismatch samples. The row
sense_mismatch_corners runs at ss_cold, ss_hot, ff_cold and ff_hot, so the
sense error's mismatch run covers every corner with sense_mismatch at tt.

Dummy fingers counted by LVS
============================

The first LVS of the sense core counted 25 PMOS and 15 NMOS in the layout
against 20 and 13 in the schematic, with parallel devices merged, and found
a floating net on the replica's dummy gates.

Cause: the dummy fingers at the ends of the J source, mirror, replica and
bias rows had their source and drain on one net but their gates on the
row's gate bar, so LVS kept them as devices. The replica's dummy gates were
tied to a strap that reached no net.

Fix: each end dummy takes its gate from its own outer stripe in metal1, so
all its terminals are one net and LVS drops it.

Figures: ``signoff extract`` of the sense core during the drawing.

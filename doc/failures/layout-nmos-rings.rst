Shared guard rings between 5 V NMOS
===================================

Magic's full rules flagged 60 places where the tip implant of one 5 V NMOS
came within 0.7 um of its neighbour's (hvntm.2), and 20 where the device
diffusion of one row came too close to the tap of the next (diff/tap.3).

Cause: the NMOS were placed one ring pitch apart, so that neighbours shared
a ring. The P tap of the shared ring cuts the tip implant, and what is left
on either side is only 0.66 um apart. The follower row also shared its ring
line with the sink row, whose devices stand at other x positions.

Fix: every NMOS keeps its own ring, 1 um from the next, and the follower row
stands 2 um above the sink rows. The PMOS rows, which have no tip implant,
still share their rings.

Figures: Magic's full DRC of layout/sense_core.tcl during the drawing.

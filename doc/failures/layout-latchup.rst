Wide fingers out of reach of their taps
=======================================

Magic's full rules flagged 22 places in the first drawing of the J sources
as P diffusion more than 15 um from an N tap (LU.3).

Cause: the J sources were drawn as 56 um fingers inside one guard ring, so
the middle of each finger lay 28 um from the ring. The 40 um fingers of
the J cascodes and of the NMOS sinks had the same fault.

Fix: no finger is wider than 28 um (PMOS) or 20 um (NMOS). The J sources
are two rows of 28 um fingers and the 40 um devices two rows of 20 um
fingers, each row in its own ring, with the same total width and length.

Figures: Magic's full DRC of layout/sense_core.tcl during the drawing.

Generated devices drawn empty
=============================

The first writes of the sense core's GDS held only the script's own metal.
Every transistor from the kit's generator was an empty cell.

Cause: the drawing cell had been saved once, with uses of the generated
devices but not their definitions. Loading it again made empty cells of
those names, and the generator, whose cell names follow from the
parameters, reused them instead of drawing.

Fix: the script never saves its drawing cell. It flattens the drawing into
sense_core before it writes anything, and ``make layout`` starts from an
empty build/layout.

Figures: Magic runs of layout/sense_core.tcl during the drawing, read with
KLayout.

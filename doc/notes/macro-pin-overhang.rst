Pin wires past the macro's edge
===============================

The first LEF abstract of the macro had ``ORIGIN 0.500 0.250`` and a size 0.70 um wider and 0.25 um taller than the supply rings.

Cause
-----

Each strap is drawn as a wire whose ends run half its width past its end points, so that a wire always covers the via pads at its ends. The pin wires end on the macro's edge, so the 1 um met4 tab of ``vdd`` stood 0.5 um left of the vss ring, the trim wires 0.25 um below it and ``iin`` and ``iout`` 0.2 um right of it. Magic takes the cell's bounding box as the abstract's outline, so the pins no longer lay on the outline that a floor plan would abut.

Fix
---

Once the rings are placed, the script clips every strap to the rings' outer edge. The cell's bounding box is then the outer edge of the vss ring, the LEF abstract has its origin at 0, 0, and the ``lef`` check of ``signoff run signoff/prism_biquad_macro.toml`` passes its size item with the ring's size.

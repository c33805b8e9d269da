Supply pins in the LEF abstract
===============================

The first LEF abstract of the macro gave ``vdd`` as a met4 stub of 1.00 by 3.84 um at the left edge and ``vss`` as the left met3 side of its ring from y = 113.67 to 475.57 um only. A chip's power grid had nothing on either supply to strap to.

Cause
-----

With ``-hide``, Magic's ``lef write`` turns each port label into one rectangle. A text label on the drawing's label layer (for example 71/5) is a point, and Magic grows it to the largest rectangle of the label's metal around it. That rectangle stops at the first via, because Magic holds a via as a tile of its own type. The vdd tab therefore ended at its via3 on the vdd ring, and the vss label at the via2 of the core's tie and at the corner via3.

A label that lies on a pin shape (for example 71/16) takes that shape's rectangle instead, across any via under it. Magic writes each such label as one ``PORT`` of the pin, but it drops a pin shape that overlaps one already written for the same port. With four shapes that each spanned a whole side of a test ring, and so overlapped at the corners, only the top and bottom sides came out.

Fix
---

Each ring is now whole on met4, 2 um wide, with met3 under its left and right sides for the blocks' ties and via3 between the two along those sides. ``layout/prism_biquad.py`` draws a met4 pin shape on every side with a label at its centre. The top and bottom shapes span the ring's full width and the side shapes stop at them, so no two overlap. The vdd tab over the vss ring is gone.

In the picture that ``make layout-plot`` writes, the pin shapes are filled solid and show the rings as pins. Each pin is named once, at its label nearest the edge, and vdd and vss are named on the left side.

Signals leave through the rings below met4: ``iin``, ``iout`` and the reference pins on met2 through the sides, and the trim pins on met3 through the bottom.

Magic writes each supply as four ``PORT`` rectangles on met4.

.. list-table::
   :header-rows: 1

   * - pin
     - side
     - rectangle (um)
     - size (um)
   * - vdd
     - bottom
     - 3.000 3.000 298.260 5.000
     - 295.26 by 2.00
   * - vdd
     - top
     - 3.000 507.000 298.260 509.000
     - 295.26 by 2.00
   * - vdd
     - left
     - 3.000 5.000 5.000 507.000
     - 2.00 by 502.00
   * - vdd
     - right
     - 296.260 5.000 298.260 507.000
     - 2.00 by 502.00
   * - vss
     - bottom
     - 0.000 0.000 301.260 2.000
     - 301.26 by 2.00
   * - vss
     - top
     - 0.000 510.000 301.260 512.000
     - 301.26 by 2.00
   * - vss
     - left
     - 0.000 2.000 2.000 510.000
     - 2.00 by 508.00
   * - vss
     - right
     - 299.260 2.000 301.260 510.000
     - 2.00 by 508.00

The only met4 obstruction left in the abstract is the MIM array's own (x 36.13 to 282.13 um, y 251.00 to 504.50 um), which no ring crosses. The ``lef`` check of ``signoff run signoff/prism_biquad_macro.toml`` finds every piece of metal under a PIN or OBS.

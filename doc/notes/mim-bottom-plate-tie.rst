MIM bottom plate left open when the array narrowed
==================================================

When C1 went from five to four units, the capacitor array of the core went from 9 to 8 columns, and LVS of the core reported two dummy units whose bottom plate sat on a net of its own instead of vss.

Cause
-----

The array was centred over the transistor rows. The met3 column that ties the shared bottom plate to vss climbs outside the x1 and x2 columns, to the right of the rows, and the narrower array no longer reached over it, so the plate was left floating.

Fix
---

The array is still centred, but it is shifted right where it is narrower than the rows, so that its right edge always lies past the vss column. DRC and LVS of the core configuration pass with the 8 by 8 array.

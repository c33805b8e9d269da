Schematic copies in other model bins than their masters
=======================================================

After the bias masters were built from the drawn units (N_A gates of w 5, P_B gates of w 12), the schematics still listed N_A as w 10 devices, P_B as w 24 and the adder's diode and copies as w 5.66. A review by reading found that every run with one of these blocks as a schematic copied each master with a device in another model bin.

Cause
-----

The PDK bins the g5v0d10v5 models by width, and its model cards put the w 5 and w 10 nMOS gates, the w 12 and w 24 pMOS gates and the w 2.83 and w 5.66 pMOS gates in different bins. LVS merges parallel devices, so it compares only the total width and cannot see a schematic written with other gates than the layout.

Fix
---

N_A, P_B and the adder's diode and copies are written gate by gate in the schematic, as they are drawn (w 5, w 12 and w 2.83).

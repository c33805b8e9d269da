Ringing of the load current after a mode change
===============================================

With ngspice's default trapezoidal integration, the mode-change bench at tt read a settling time of 4.48 us after order4 fell, although the load current itself had settled earlier.

Cause
-----

After each edge, i(vload) alternated between two values some 50 nA apart on every 10 ns step and kept doing so to the end of the state. This is the trapezoidal rule's point-to-point ringing on a current that a step has disturbed, not a response of the circuit. It takes half of the 1 % band (about 107 nA), so the last exit from the band came late.

Fix
---

The bench runs with ``.option method=gear``. The ringing is gone, the settling time after the fall reads 3.83 us at tt, and the settling after the rise is unchanged at 12.3 us.

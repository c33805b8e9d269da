Start-up pull-up drew too much current
======================================

The start-up branch needs a weak always-on pull-up on the injector gate, and it must draw under 1 uA once the bias runs. A single pfet_g5v0d10v5 of w=0.42 l=20 with its gate at vss drew 1.59 uA at tt.

Cause
-----

20 um is the longest length that the PDK's model bins cover, so the device cannot be made weaker by length alone.

Fix
---

Three such devices are placed in series. On the schematic of the bias at that time, the branch drew 0.52 uA after start-up at tt, and the bias still started on the first ramp at tt, slow_cold and fast_hot for codes 0, 7 and 15. The row startup covers the start of the whole filter at every corner.

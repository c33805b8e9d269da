Integrated noise plot of the cascade's dc bench
===============================================

The first cascade dc bench selected the integrated noise with ``setplot noise2``, as ``benches/noise.sp`` does, and its run was voided by "no such plot named noise2".

Cause
-----

ngspice numbers its plots with one counter across every analysis, and this bench runs three operating points and a transient before its ``.noise``. The integrated plot was named ``noise4``. In ``benches/noise.sp`` the name matches only because of the analyses that run before it.

Fix
---

The bench reads ``onoise_total`` from the current plot right after ``.noise``, which is the integrated one, and prints each device's term to ``cascade_noise.txt`` for its post script.

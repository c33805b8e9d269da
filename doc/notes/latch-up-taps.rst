Latch-up errors with taps only in the rings
===========================================

The first transistor rows had their substrate and well taps only in the tap rings around each block. Magic's full rules reported 22 LU.3 and 15 LU.2 errors, because the middle of the long rows (N_A and P_B were about 245 um and 197 um long) lay more than 15 um from a tap. The PDK's KLayout deck does not check these rules.

Cause
-----

A row that ends on its rail has no tap of its own, and a ring tap reaches only the first and last 15 um of a row.

Fix
---

Each row has a tap strip under its source rail, joined to the ring, and the dummy-gate bar runs between the diffusion and the rail. Both DRC decks then report zero errors (``signoff run signoff/prism_biquad_core.toml``).

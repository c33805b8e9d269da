Top-plate wiring counted as capacitance
=======================================

A MIM unit whose top plate was contacted by a met4 sheet over its whole area extracted 72 fF from the top plate to vss as wiring, 4.5 % of the unit, and a full-sheet array gave 37 fF from x1 to x2.

Cause
-----

Magic counts met4 over met3 as wiring capacitance even where the MIM's top plate lies between them, so a large met4 sheet over the bottom plate adds a capacitance that the real structure mostly does not have.

Fix
---

Each unit's top plate is contacted along a 3 um met4 cross, which brought the extracted wiring of a unit from 72 fF to about 21 fF in a run of the array alone (``signoff extract`` of a scratch configuration and an ac run of the extracted array at tt). In the drawn core the leads leave the array's bottom edge on met5 and cross the C2 straps. In the first drawn core, with C1 of five units, the extraction of the whole core gave 200 fF from x1 to vss, 808 fF from x2 to vss (both with the transistor wiring) and 16 fF from x1 to x2 (``signoff run signoff/prism_biquad_core.toml``), against 7.9 pF and 47.5 pF of the units.

Switched-out capacitor units return at 125 C
============================================

The cascade's model bench stopped at fast_hot for fc2 codes 0 to 2, because C1's parasitic part came out negative (about -1.7 pF at code 0). The fit of section 2's core had a worst error of 79 % where it stays near 1 % at the other corners.

Cause
-----

A unit that is switched out has its bottom plate held only by its off nMOS switch. At 125 C the switch's leakage ties the plate to vss below a few kHz, so the unit is back in the array there. In the cascade model bench's block runs at fast_hot, code 0 (section 2 a schematic with the first counts of 4 to 11 and 60 to 171 units, section 1 extracted), C1 reads 15.4 pF at 100 Hz against 5.80 pF from 10 kHz up, and C2 239 pF against 87.1 pF. The core's fit form has one capacitance a state and no room for that step.

Fix
---

The model bench reads the C1 and C2 arrays and fits section 2's core from 10 kHz, above the step, where the arrays are flat to 0.1 %. At tt and slow_cold this moves e by less than 0.01 points. The step lies two decades below the second cutoff and far inside the loop's gain, so the cascade's 1 kHz gain and cutoff do not show it, but an array of another leakage could.

Bias unit current below target
==============================

The first trim ladder unit was sized from the square-law estimate of the beta multiplier (about 45 kohm at the default code). In simulation the unit current at tt came out at 3.05 uA instead of 5 uA.

Cause
-----

The four M2 devices sit with their sources at ``ref``, about 0.2 V above their body, so body effect raises their threshold. Mobility degradation at a Vov near 0.45 V lowers k' below the hand value. Both reduce the current for a given R.

Fix
---

The unit resistor length was set from a sweep of the bias block in simulation, not from the hand estimate. The ladder has since been reshaped as a conductance ladder and recentred, and its unit length sets the 5 uA unit current at the default code (design note "Ladder resistor unit").

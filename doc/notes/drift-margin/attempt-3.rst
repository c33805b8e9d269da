Drift margin, attempt 3: cascode on the X2 output copy
======================================================

An nMOS cascode (w 30, l 1) was placed in the adder between the adder diode's node and the int_lossless output copy, its gate held by one P_B gate into a diode of w 1 and l 12. On the schematic (``signoff sim signoff/prism_biquad.toml drift --schematic``, three corners) the worst f0_drift read -12.11 % at slow_cold, 125 C, 2.97 V, and trimmed_overshoot 5.77 %. Supply 189.8 uA and noise 13.56 nA at tt. This is the best drift of the three attempts.

A probe deck on the schematic at the picked codes read the output copy's vds - vdsat at 0.097 V at fast_hot, -40 C, 2.97 V, and the generator's pMOS out of saturation (-0.04 V) at slow_cold, 125 C, 2.97 V, against the 0.15 V of rows headroom and trimmed_headroom. Sizing the generator moves the miss from one end to the other, because the generator's strongly inverted diode and the cascode follow temperature in opposite ways. The route was dropped. A generator that tracks the copy's Vdsat over temperature would be needed to take it further.

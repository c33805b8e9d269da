Section 2's P_C bias line carried most of the cascade's noise
=============================================================

With P_C's gates on the filtered pcbias2 line, the cascade's output noise from 1 kHz to 10 MHz read 26.9 nA at tt and fc2 code 0 (the cascade_dc bench), against about 15 nA in the plan. After section 2's X2 output copy (15.2 nA), the largest terms were the four devices of the pcbias2 master chain, 6 to 10 nA each.

Cause
-----

The chain runs at 1.25 uA a branch on half-width gates, so its current noise is large for its current, and P_C's eight gates copy the master sixteen times into node C. Node C reaches ``iout`` through the ratio-4 adder with no integrator between, so above the second cutoff the chain's noise leaves four times over. The low-pass ahead of the chain filters pbias2's signal but not the chain's own noise.

Fix
---

Eight MIM units bypass pcbias2 to vdd, about 12.5 pF against the master's 1/gm, a pole near 0.5 MHz by hand. The same bench read 22.0 nA at tt with the bypass, and the chain's devices left the five largest terms. The bypass changes how P_C's gates couple into node C, which moved the cutoff ratio by up to +4.9 % at code 0, so the capacitor counts were picked again (design note "Capacitor counts of section 2").

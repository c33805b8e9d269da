Node C of the ratio-4 adder is not a single pole
================================================

The first cascade model, with the adder read as one pole as in the second-order model, put the cascade's -3 dB frequency 2.3 % low at fc2 code 3 and tt, while the fit of section 2's core stayed within 0.12 degrees near the cutoff.

Cause
-----

The adder's P_C drains sit on node C and couple into P_C's own bias line, so the conductance at C rises with frequency. In the cascade model bench's block runs at tt (section 2 a schematic, with the first counts of 4 to 11 and 60 to 171 units), the adder's diode voltage, and with it both copies, fell by 1.2 % from 1 kHz to 400 kHz with only 4.5 degrees of phase. A one-pole fit over 1 kHz to 10 MHz split that between a feedback ratio of 3.84, against 3.88 at low frequency, and a lag, which lowered Q at the low cutoffs. Put together numerically from the block responses as measured, section 2 gave 335.2 kHz against 335.1 kHz on the transistors, and with the one-pole adder 325.1 kHz.

The share copy added to the adder later works the other way. Its gate follows C through a low-pass, so the conductance at C falls above the low-pass corner (by 63 % of the diode's at tt), and the one-pole fit then took the feedback ratio from below the corner and put the cascade 37 % low.

Fix
---

The cascade model reads each copy's transconductance at low frequency and gives node C a rising series RC term and a falling low-passed term, both fitted to the adder's admittance (model/model_fit.py, node_admittance; section 2 at tt within 1.0 %, section 1 within 0.7 %). The second-order model keeps its one-pole adder.

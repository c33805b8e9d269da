Trim span short at the low-f0 end
=================================

The planned trim was a series ladder spanning 0.72 to 1.56 times the default R, with a 1:1 output adder. In the whole filter at tt it reached 1.28 times the default f0 at code 0 but only 0.78 times at code 15, against 0.70 needed.

Cause
-----

The state current X2 carries the fixed 10 uA sensor bias beside the bias-tracking P_C. At low codes X2 is mostly sensor current, so gm2 barely moves with R, and the rising ratio gm2/gm1 raises Q, which moves the -3 dB frequency up. Together they cut the sensitivity of f0 to R to about 0.5 at the low-current end (about 0.67 at the high end), against the 0.8 planned.

Fix
---

The output adder now runs at a ratio of 1:2. Its diode carries 5 uA, the feedback and output copies are two diode units each, and P_C is four pbias units (20 uA). X2 stays at 25 uA, but only 5 uA of it is sensor current. C2 was doubled to hold Q, because the ideal Q is sqrt(k_f t1/t2) with k_f = 2, and C1 and C2 were then trimmed in an ac run of the whole filter to 0.29 dB of peaking at tt. The loaded loop of that time had k_f t1/t2 near 0.43 at tt (C1 about 8.3 pF over gm1 of 79 uS, C2 about 48 pF over gm2 of 99 uS), against t1/t2 near 0.37 planned with k_f = 1. C1 and C2 have since been retuned to four and thirty MIM units (design note "Overshoot at the trimmed fast_hot cold end"). The ladder was reshaped as a conductance ladder (branches in parallel), whose relative steps grow toward the low-f0 end where the sensitivity is lowest.

The rows trim_span_up and trim_span_down hold the span at every corner, and the datasheet's row table gives their current figures.

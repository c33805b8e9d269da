Trim step, attempt 2: conductance ladder, adder 1:1
===================================================

The trim became a conductance ladder, G(0) = 1.45 and G(15) = 0.60 of the default conductance, with the adder at 1:1, and G(15) was then lowered to 0.40 to reach the span. The span was met, and the largest step between adjacent codes read 6.5 % at slow_cold to 7.0 % at fast_hot, always at codes 14 to 15, against 6 % (trim bench at the three corners, schematic). Steps that are uniform in G grow in f0 at the low-G end, because the sensitivity of f0 to R falls from about 0.88 at code 0 to about 0.54 at code 15.

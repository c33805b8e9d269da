Drift margin, attempt 1: longer nMOS state pairs
================================================

The nMOS diode and copies of int_lossy and int_lossless went from l 12 to l 16 at the same density (w scaled by 4/3), so that their output conductance at the copies' larger Vds falls, and C2 went from 30 to 32 units to hold Q against the added gate load. On the schematic (``signoff sim signoff/prism_biquad.toml drift --schematic``, three corners) the worst f0_drift read -14.50 % at slow_cold, 125 C, 2.97 V, against -13.88 % for the adopted circuit. f0 at tt fell to 948 kHz, so every corner picked a higher-f0 code, where the fixed share of X2 weighs more. Supply 186.2 uA and noise 13.66 nA at tt, trimmed_overshoot 6.89 %. An earlier run with the widths kept at l 16 put f0 at tt near 810 kHz and the drift at -18.6 %. The route was dropped.

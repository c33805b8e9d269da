Output range bench gave no value, then counted its figures twice
================================================================

The first full run of the iout_range row gave no value at any corner ("&v_diode_v: no such variable"), and the rerun then counted 11 values for 6 runs.

Cause
-----

The bench set v_diode_v with ``let`` after the operating point, and the ``dc`` sweep that followed made a new current plot in which that vector does not exist. Its ``.save`` line also left out the bias reference that the deck checks. In the rerun, the ``meas`` results carried the same names as the figures echoed later (v_high_v, i_zero_ua), so each run printed them twice, once in volts and amperes and once as echoed.

Fix
---

The deck saves the reference, keeps the diode voltage in a string variable set before the sweep, and gives its ``meas`` results names of their own (vhigh, izero). Each run now prints each figure once, and the row reads 6 values.

Overshoot at the trimmed fast_hot cold end
==========================================

The loop is tuned for Q near 0.707 at tt, and the project rows overshoot and trimmed_overshoot hold the step's overshoot to 6 % (a Butterworth pair gives 4.3 %). At the default code every corner meets the row. At the code picked at 27 C and 3.3 V the overshoot rises at the cold end of every corner and most at fast_hot, -40 C, 3.63 V, where it misses 6 %. The datasheet's row table gives the figure of the last full run, and the row stays open with three recorded attempts (``attempt-1.rst`` to ``attempt-3.rst`` beside this note).

Cause
-----

X2 carries the adder diode's 5 uA, which is half the fixed sensor bias, beside the bias-tracking P_C. Q follows sqrt(gm2/gm1), and the sensor's share of gm2 grows as the bias current falls. The trimmed bias current is lowest at fast_hot: the MIM capacitance is low there, so the trim lowers gm to reach 1 MHz, and at -40 C the mobility is high, so less current gives that gm. The same share also holds the drift inside its limit, because f0 moves with 1/R only through the bias-tracking part of X2. A share small enough to keep the overshoot under 6 % at fast_hot, -40 C moves f0_drift past 15 % at slow_cold, 125 C, 2.97 V (attempt 3).

The 5 uA adder diode also sets a lag at node C that does not track the bias. Shortening the adder mirror from l 6 to l 4 (attempt 2) cut the gate load on C, so that C2/C1 could fall to 7.5 with the trim codes centred, but it left the spread over the trimmed ends near 2.8 points. It stays in the design.

Attempts
--------

1. C2/C1 retuned alone, with the adder at l 6.
2. Adder mirror shortened to l 3 and l 4, C2/C1 retuned to hold Q at tt.
3. P_C raised from four to six and eight P_B units, so that the sensor's share of X2 falls.

Every attempt ran the trim, drift, step and ac benches at the three corners on the schematic (``signoff sim signoff/prism_biquad.toml trim drift step ac --schematic --samples 0`` on a copy of the project with the change applied). The design keeps attempt 2 at l 4, with C1 four and C2 thirty units and the ladder unit at l 135, so that tt picks the default code.

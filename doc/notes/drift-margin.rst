Drift margin
============

Row f0_drift holds f0 within 15 % over supply and temperature with the code picked at 27 C and 3.3 V. It is met, but at the hot, low-supply end it keeps less than 1 % of its 15 % (-14.22 % at slow_cold, 125 C, 2.97 V in the full run before the input mirror was widened, -14.25 % after). The design aimed at 13.5 %, so that the fourth-order cascade, extraction and mismatch leave room. Three routes were tried, and none reached the aim within the supply, headroom and overshoot limits, so the circuit keeps its mirrors and its share of the sensor's bias. The row stays met within 15 %, and the aim stands open in the pending list with the best figure below. The datasheet's row table gives the current figure of row f0_drift.

Runs
----

Every figure on this page comes from schematic runs of the whole filter, ``signoff sim signoff/prism_biquad.toml drift --schematic`` at the three corners, and ``noise``, ``dc --samples 0`` and ``ac`` at tt, in a copy of the tree with the attempt's change. The starting point is the adopted circuit, with the input mirror four times as wide. The offset sigma (30 samples) was not run for the attempts.

.. list-table::
   :header-rows: 1

   * - circuit
     - worst f0_drift
     - worst trimmed_overshoot
     - f0 at tt
     - supply at tt
     - noise at tt
     - result
   * - adopted circuit
     - -13.88 % (fast_hot, 125 C, 2.97 V), -13.75 % at slow_cold
     - 7.09 %
     - 1032.6 kHz
     - 186.2 uA
     - 13.79 nA
     - kept
   * - 1, nMOS state pairs l 16
     - -14.50 % (slow_cold)
     - 6.89 %
     - 948.0 kHz
     - 186.2 uA
     - 13.66 nA
     - worse
   * - 2, X2 at 30 uA
     - -13.89 % (fast_hot)
     - 10.39 %
     - 1163.5 kHz
     - 203.4 uA
     - 15.03 nA
     - no gain, supply above 200 uA
   * - 3, cascode on the X2 output copy
     - -12.11 % (slow_cold)
     - 5.77 %
     - 1012.2 kHz
     - 189.8 uA
     - 13.56 nA
     - headroom under 0.15 V

For the adopted circuit the schematic reads -13.75 % at slow_cold, 125 C, 2.97 V, where the full run with every block extracted reads -14.25 %, so only attempt 3 would reach 13.5 % once drawn.

Analysis
--------

At Q near 0.707 the -3 dB frequency goes with gm2/C2 to first order, so the drift follows the state current of X2 and the conductance at node C. X2 carries P_B plus half the sensor's fixed 10 uA, and the fixed part does not follow the bias (the budget's bias-share term, -4.7 % at tt, 125 C, 2.97 V). The supply-dependent term comes from the Vds of the copies into node C, whose conductance against the 5 uA adder diode moves the loop gain with vdd. The constant-gm bias itself moves its current by only about 1.5 % over the supply range.

Lengthening mirrors (attempt 1) raises the gate capacitance at the state nodes and lowers f0, which the trim then recovers at a code where the share weighs more, so the drift grows. A larger X2 (attempt 2) dilutes the share, but it costs three times the added current, raises Q at the low-bias codes and gives no drift gain at the fast corner. A cascode on the X2 output copy (attempt 3) removes most of the supply term and reaches 12.1 %, but a bias generator that holds both the copy and the cascode in saturation from -40 to 125 C at 2.97 V was not found. Its cascode gate follows a strongly inverted diode whose Vgs rises with temperature, while the cascode's own Vgs falls, so the copy's margin moves from 0.10 V cold to 0.43 V hot.

Each attempt has a record of its own ("Drift margin, attempt 1" to "attempt 3").

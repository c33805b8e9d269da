Trimmed overshoot, attempt 2: shorter adder mirror
==================================================

The adder diode and its copies were shortened at constant W/L, from l 6 to l 4 and l 3, so that their gate load on node C, where the 5 uA diode sets a lag that does not track the bias, falls with l squared. C2 was retuned to hold Q at tt. Schematic hand runs of the trim, drift, step and ac benches on a copy of the project, ladder unit at l 142:

.. list-table::
   :header-rows: 1

   * - adder l, C1, C2 units
     - overshoot at tt, default code
     - worst trimmed overshoot
     - f0_drift, worst
     - codes tt, slow_cold, fast_hot
   * - 5, 4, 31
     - 4.31 %
     - 7.09 % (fast_hot, -40 C, 3.63 V)
     - -14.15 %
     - 7, 1, 11
   * - 4, 4, 30
     - 4.03 %
     - 6.79 % (fast_hot, -40 C, 3.63 V)
     - -13.78 %
     - 7, 2, 11
   * - 3, 4, 29
     - 3.93 %
     - 7.17 % (fast_hot, -40 C, 3.63 V)
     - -14.19 %
     - 7, 2, 12

The shorter mirror let C2 fall for the same Q at tt, which recentred the trim codes, but the spread from tt to the worst trimmed end stayed near 2.8 points at l 5 and l 4 and grew to 3.2 points at l 3. The design keeps l 4 with C1 four and C2 thirty units. With every block extracted the worst trimmed end reads higher than on the schematic, as the datasheet's row table shows.

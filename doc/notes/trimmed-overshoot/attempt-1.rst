Trimmed overshoot, attempt 1: C2/C1 alone
=========================================

C1 was cut from five to four units and C2 set to 32 and 33 units, with the adder mirror at l 6 and the ladder unit at l 142, on the schematic (hand runs of the trim, drift, step and ac benches on a copy of the project).

.. list-table::
   :header-rows: 1

   * - C1, C2 units
     - overshoot at tt, default code
     - worst trimmed overshoot
     - f0_drift, worst
     - codes tt, slow_cold, fast_hot
   * - 4, 32
     - 4.78 %
     - 7.59 % (fast_hot, -40 C, 3.63 V)
     - -14.1 %
     - 6, 1, 11
   * - 4, 33
     - 4.20 %
     - 6.65 % (fast_hot, -40 C, 3.63 V)
     - -14.95 %
     - 6, 0, 10

A Butterworth tt left the trimmed fast_hot cold end 2.5 to 2.8 points higher, and C2 33 put slow_cold at the end code 0 with the drift 0.05 % inside its limit. The node-C lag was the next lever.

Trimmed overshoot, attempt 3: smaller sensor share in X2
========================================================

P_C was raised from four to six and to eight P_B units, so that X2 carries 35 or 45 uA at tt and the fixed 5 uA of the adder diode is a smaller share of it, with C2 raised to hold Q at tt. Schematic hand runs of the trim, drift, step, ac and dc benches on a copy of the project, adder at l 3, ladder unit at l 142:

.. list-table::
   :header-rows: 1

   * - P_C units, C1, C2 units
     - overshoot at tt, default code
     - worst trimmed overshoot
     - f0_drift, worst
     - supply at tt
   * - 6, 4, 34
     - 3.78 %
     - 6.16 % (fast_hot, -40 C, 3.63 V)
     - -15.81 % (slow_cold, 125 C, 2.97 V)
     - 203 uA
   * - 8, 4, 36
     - 4.63 %
     - 7.36 % (fast_hot, -40 C, 3.63 V)
     - -16.37 % (slow_cold, 125 C, 2.97 V)
     - 234 uA

A smaller sensor share brought the overshoot closer to 6 % only by moving f0 with 1/R more, so f0_drift, a binding row of the specification, missed 15 % before trimmed_overshoot met 6 %. P_C stays at four units.

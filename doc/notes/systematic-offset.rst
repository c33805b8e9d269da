Systematic output offset
========================

With no mismatch, the output DC current of the filter differs from the 10 uA sensor bias by an offset that rises with the supply. ``make offset`` prints it at each corner and supply end with every block extracted, in every CI run. The specification bounds only the sigma of the offset over mismatch, so no row sees this term, but you see it as a DC error that follows vdd.

Cause
-----

Every mirror in the filter is a simple two-transistor copy, and the copy's current follows its Vds through channel-length modulation. A diode's Vds is its own gate voltage. A copy's Vds is set by whatever diode holds its drain node, so two kinds of copy sit at a Vds that follows vdd while their diodes do not:

- nMOS copies and sinks whose drains are held by a pMOS diode: the sensor copy and the N_A sink at node A, the lossy integrator's copy of X1 and the loss-cancelling copy of X2 at node B, and the output copy of X2 at node C. Their Vds is vdd less a pMOS diode's Vsg.
- pMOS copies whose drains are held by an nMOS diode: the copies into the state diodes X1 and X2, the adder's output copy into the next stage's diode at ``iout``, and the bias block's mirror copy into the nbias master. Their Vsd is vdd less an nMOS diode's Vgs.

The pMOS sources P_B and the adder's feedback copy into node A sit at a pMOS diode's voltage, as their masters do, so they track and do not follow vdd.

The outer loop holds the lossy integrator's copy into B equal to P_B, so at DC the errors of the copies after node B (X2 into C, and P_C) cancel. What reaches the output is, to first order, the sum of the terms below, each the copy's fractional error times the current it carries.

.. list-table::
   :header-rows: 1

   * - term
     - copy and its diode or master
     - current
   * - nbias copy
     - bias pMOS copy into the nbias diode, against the pbias master
     - 4 x 5 uA, through N_A
   * - N_A sink
     - N_A at A, against the nbias master
     - 20 uA
   * - P_B source
     - P_B at B, against the pbias master
     - 20 uA, with the opposite sign
   * - sensor copy
     - input copy at A, against the sensor diode
     - 10 uA
   * - X1 copy
     - pMOS copy into X1, against the diode at A
     - 20 uA
   * - B copy
     - nMOS copy of X1 at B, against the X1 diode
     - 20 uA
   * - loss cancellation
     - pMOS copy into X2 and the cancelling copy at B, against the B and X2 diodes
     - the B diode current
   * - adder
     - output copy into ``iout``, against the feedback copy into A
     - 10 uA

Figures
-------

The terms come from ``benches/offset_terms.sp``, which reads the current and Vds of each copy and its diode at the operating point of the schematic, and the measured offset from the dc bench. ``make crossings`` runs both at the default code, at the three corners and both supply ends, and writes the offset and its terms into the page "Crossings of the corners". Its log also gives the Vds of each copy over that of its diode. The deck probes devices inside the core, so it runs on the schematic only. When the terms were first split, their sum landed within 45 nA of the measured offset at every point.

The Vds of each copy over that of its diode shows why they follow the supply. In that first split, at tt the copies that follow vdd sat 0.19 to 0.53 V above their diodes at 2.97 V and 0.84 to 1.19 V above at 3.63 V, while the P_B source stayed within 9 mV of its master at both ends. When hot, the constant-gm bias raises every Vov, so at fast_hot and 2.97 V a pMOS Vsg and an nMOS Vgs together can exceed the supply. The X1 copy and the nbias copy then sat 32 and 71 mV below their diodes, their terms changed sign, and the offset nearly cancelled. The sensor copy and the adder's output copy, 0.53 and 0.79 V above their diodes, still added.

In that split the loss cancellation term was the largest, because both of its copies follow vdd and its current is that of the B diode, and the nbias copy and the X1 copy came next. The circuit carries no fix, because the specification bounds only the offset's sigma. Cascodes on the copies that follow vdd are the usual remedy, at the cost of headroom.

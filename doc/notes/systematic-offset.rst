Systematic output offset
========================

With no mismatch, the output DC current of the filter is 747 nA above the 10 uA sensor bias at tt and 3.3 V, and it moves by about 1.0 to 1.6 uA for each volt of supply. The specification bounds only the sigma of the offset over mismatch, so no row sees this term, but you see it as a DC error that follows vdd.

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

The terms come from ``benches/offset_terms.sp``, which reads the current and Vds of each copy and its diode at the operating point of the schematic, and the measured offset from the dc bench. Both run in ``make crossings`` at the default code. The offset at tt and 3.3 V is the dc bench's from ``signoff sim signoff/prism_biquad.toml dc --corner tt --samples 0 --schematic``. The deck probes devices inside the core, so it runs on the schematic only. The sum of the terms lands within 45 nA of the measured offset at every point.

.. list-table::
   :header-rows: 1

   * - corner and supply
     - offset (nA)
     - nbias copy
     - N_A sink
     - P_B source
     - sensor copy
     - X1 copy
     - B copy
     - loss cancellation
     - adder
     - sum
   * - tt, 2.97 V
     - 361
     - 59
     - 15
     - -2
     - 45
     - 67
     - 23
     - 80
     - 65
     - 353
   * - tt, 3.63 V
     - 1117
     - 222
     - 46
     - -2
     - 83
     - 230
     - 62
     - 328
     - 147
     - 1115
   * - slow_cold, 2.97 V
     - 335
     - 67
     - 12
     - -6
     - 38
     - 69
     - 16
     - 84
     - 63
     - 344
   * - slow_cold, 3.63 V
     - 997
     - 208
     - 32
     - -6
     - 79
     - 208
     - 41
     - 298
     - 155
     - 1015
   * - fast_hot, 2.97 V
     - 65
     - -23
     - -18
     - 8
     - 52
     - -11
     - 4
     - -46
     - 57
     - 23
   * - fast_hot, 3.63 V
     - 1120
     - 175
     - 62
     - 8
     - 90
     - 207
     - 95
     - 315
     - 130
     - 1082

Every term is in nA. The Vds of each copy over that of its diode shows why they follow the supply. At tt the copies that follow vdd sit 0.19 to 0.53 V above their diodes at 2.97 V and 0.84 to 1.19 V above at 3.63 V, while the P_B source stays within 9 mV of its master at both ends. When hot, the constant-gm bias raises every Vov, so at fast_hot and 2.97 V a pMOS Vsg and an nMOS Vgs together exceed the supply. The X1 copy and the nbias copy then sit 32 and 71 mV below their diodes, their terms change sign, and the offset nearly cancels (65 nA). The sensor copy and the adder's output copy, 0.53 and 0.79 V above their diodes, still add.

The loss cancellation term is the largest, because both of its copies follow vdd and its current is that of the B diode. The nbias copy and the X1 copy come next. The figures are from the schematic. The circuit carries no fix, because the specification bounds only the offset's sigma. Cascodes on the copies that follow vdd are the usual remedy, at the cost of headroom.

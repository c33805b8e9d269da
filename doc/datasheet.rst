prism-biquad datasheet
======================

prism-biquad is a second-order, 1 MHz Butterworth current-mode low-pass filter for the current-output sensor channel of an automotive sensor-interface chip, in SKY130 on g5v0d10v5 devices. It takes a sensor current of 10 uA bias with up to 5 uA peak of signal at ``iin`` and delivers the filtered current at ``iout`` into the diode-connected nMOS input of the next stage. Two current-mirror integrators form the loop. The lossy one sets the damping, and the lossless one is the Type-II form of *Lossy and Lossless Current-mode Integrators using CMOS Current Mirrors* (section II.2), in which a positive-feedback nMOS copy of the state current cancels the mirror's loss. A 1:2 pMOS adder closes the negative current feedback and drives the output. A constant-gm bias on res_high_po makes every gm track 1/R, so f0 tracks 1/(RC), and a 4-bit conductance ladder trims R against the process.

Every block is drawn, and the whole filter is one macro with a LEF abstract. Every figure on this page that is marked "extracted layout" comes from runs in which the bias, the input buffer, the core and the adder are each simulated from their layouts, extracted by Magic with capacitance only, and joined by nets that carry an estimated 20 fF each. The macro's own configuration extracts the whole macro, wires between blocks included, and holds its peaking to the specification's limit.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``
     - supply
     - 2.97 to 3.63 V
   * - ``vss``
     - supply
     - ground, the only substrate tie
   * - ``iin``
     - current input
     - sensor current, 10 uA bias and up to 5 uA peak, into the input diode
   * - ``iout``
     - current output
     - filtered current into a diode-connected nMOS load
   * - ``trim3`` to ``trim0``
     - static CMOS inputs
     - trim code, 0 for the highest f0 and 15 for the lowest, default 0111
   * - ``iref_p``
     - current output
     - sources one P_B unit copy of the reference, about 5 uA at the default code, into a diode-connected nMOS such as one N_A unit, left open in second-order use
   * - ``iref_n``
     - current output
     - sinks one N_A unit copy of the reference, about 5 uA at the default code, from a diode-connected pMOS such as one P_B unit, left open in second-order use

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 2.97 to 3.63 V
   * - temperature
     - -40 to 125 C
   * - sensor source
     - 10 uA plus signal, in parallel with 200 kohm and 1 pF
   * - load
     - diode-connected g5v0d10v5 nMOS, w=30 l=5
   * - process corners judged
     - tt (3.3 V, 27 C); slow_cold (ss, res and cap high, 2.97 V, -40 C); fast_hot (ff, res and cap low, 3.63 V, 125 C), each also at the supply and temperature ends that a row names

You pick the trim code once, at 27 C and 3.3 V, as the code whose f0 is nearest 1 MHz, and hold it over supply and temperature.

Macro
-----

``layout/prism_biquad.py`` assembles the macro from the four drawn blocks, and Magic writes its LEF abstract (``make lef``). The size below is what the script prints when it writes the macro.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - size
     - 301.26 by 512.00 um (0.154 mm2)
   * - ``vdd``, ``vss``
     - each pin its whole ring of metal 4, 2 um wide, around the blocks (``vdd`` inside, ``vss`` outside), for the chip's power grid to strap to on any side
   * - ``iin``, ``iout``
     - metal 2, right edge
   * - ``trim0`` to ``trim3``
     - metal 3, bottom edge
   * - ``iref_p``, ``iref_n``
     - metal 2, left edge
   * - keep-out
     - the core's MIM array at the top of the macro carries its own leads on metal 4 and 5 and must not be routed over

The LEF marks ``vdd`` as power and ``vss`` as ground, and every other pin with its direction. Inside the macro, vss is the only substrate tie, so the macro's substrate must be at the same potential as ``vss``.

Figures over the corners
------------------------

The table below is written by ``make datasheet`` from the values of the last full run, ``signoff run signoff/prism_biquad.toml`` as started by ``make test``. Each cell is the worst value at that corner over the supply and temperature ends or mismatch samples that the row names. The limits are those of the specification, or the project's own for the trim ladder, the trimmed part, the step response, the loss residue and the model's core fit. Three rows are not met. The largest trim step (trim_step) and the overshoot at the trimmed fast_hot, -40 C ends (trimmed_overshoot) are out of reach after three recorded attempts each (design notes "Trim step above 6 %" and "Overshoot at the trimmed fast_hot cold end"), and the stretch noise row is above its 12 nA. Two met rows miss the design's own aims, which would leave room for the fourth-order cascade: f0_drift against 13.5 % (design note "Drift margin") and offset_sigma against 245 nA (design note "Offset sigma aim"). The column "Margin" gives each row's distance from its limit, from the same run.

.. begin generated row table

.. The table below is generated by doc/scripts/datasheet_table.py from build/signoff/prism_biquad/spec/values.csv, the run
   'signoff run signoff/prism_biquad.toml' (SIGNOFF OPEN, values written 2026-12-25 12:24 UTC).
   Do not edit it by hand, run 'make datasheet' instead.

The margin is the distance of the row's worst value from its nearest limit, taken over every corner,
supply and temperature end and sample of the row. It is given in percent of the band (max - min) for a
row with two limits, and in percent of the limit's magnitude for a row with one. A negative margin means
that the row fails, and a row that misses a required corner has no margin.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Margin
     - Bench
     - Source
   * - f0_trimmed
     - +/-4
     - 1.087 (27 C, 3.3 V)
     - 1.078 (27 C, 3.3 V)
     - -2.272 (27 C, 3.3 V)
     - %
     - 21.6 % (fast_hot)
     - trim
     - extracted layout
   * - f0_drift
     - +/-15
     - -13.17 (125 C, 2.97 V)
     - -14.25 (125 C, 2.97 V)
     - -13.72 (125 C, 2.97 V)
     - %
     - 2.5 % (slow_cold)
     - drift
     - extracted layout
   * - dc_gain
     - +/-0.8
     - -0.3273 (125 C, 2.97 V)
     - -0.3156 (125 C, 2.97 V)
     - -0.3591 (125 C, 2.97 V)
     - dB
     - 27.6 % (fast_hot)
     - ac
     - extracted layout
   * - dc_gain_mismatch
     - +/-0.8
     - -0.3984 (sample 16)
     - not required
     - not required
     - dB
     - 25.1 % (tt)
     - ac
     - extracted layout
   * - peaking
     - at most 1
     - 0.02903
     - 0.02456
     - 0.0377
     - dB
     - 96.2 % (fast_hot)
     - ac
     - extracted layout
   * - peaking_mismatch
     - at most 1
     - 0.03947 (sample 22)
     - not required
     - not required
     - dB
     - 96.1 % (tt)
     - ac
     - extracted layout
   * - offset_sigma
     - at most 300
     - 272.3 (sigma of 30 samples)
     - not required
     - not required
     - nA
     - 9.2 % (tt)
     - dc
     - extracted layout
   * - thd
     - at most -36
     - -42.36
     - -40.48
     - -42.86
     - dB
     - 12.4 % (slow_cold)
     - tran
     - extracted layout
   * - supply_current
     - at most 300
     - 186.2
     - not required
     - not required
     - uA
     - 37.9 % (tt)
     - dc
     - extracted layout
   * - function_typical
     - +/-0.8
     - -0.1603
     - not required
     - not required
     - dB
     - 40.0 % (tt)
     - tran
     - extracted layout
   * - function_corners
     - +/-0.8
     - -0.3267 (125 C, 2.97 V)
     - -0.3256 (125 C, 2.97 V)
     - -0.3536 (125 C, 2.97 V)
     - dB
     - 27.9 % (fast_hot)
     - tran
     - extracted layout
   * - stability
     - at most 3
     - 1.139
     - 1.277
     - 1.013
     - us
     - 57.4 % (slow_cold)
     - step
     - extracted layout
   * - startup
     - 95 to 105
     - 100
     - 100
     - 100
     - %
     - 50.0 % (tt)
     - startup
     - extracted layout
   * - model_f0
     - +/-3
     - 0.9748
     - 0.9896
     - 1.006
     - %
     - 33.2 % (fast_hot)
     - model
     - model
   * - noise (stretch)
     - at most 12
     - 13.44
     - not required
     - not required
     - nA
     - -12.0 % (tt)
     - noise
     - extracted layout
   * - trim_span_up
     - at least 1.3
     - 1.343 (27 C, 3.3 V)
     - 1.331 (27 C, 3.3 V)
     - 1.35 (27 C, 3.3 V)
     -
     - 2.4 % (slow_cold)
     - trim
     - extracted layout
   * - trim_span_down
     - at most 0.7
     - 0.652 (27 C, 3.3 V)
     - 0.6764 (27 C, 3.3 V)
     - 0.6245 (27 C, 3.3 V)
     -
     - 3.4 % (slow_cold)
     - trim
     - extracted layout
   * - trim_step
     - at most 6
     - 5.962 (27 C, 3.3 V)
     - 5.354 (27 C, 3.3 V)
     - 6.828 (27 C, 3.3 V)
     - %
     - -13.8 % (fast_hot)
     - trim
     - extracted layout
   * - trimmed_dc_gain
     - +/-0.8
     - -0.3285 (125 C, 2.97 V)
     - -0.4252 (125 C, 2.97 V)
     - -0.2473 (125 C, 2.97 V)
     - dB
     - 23.4 % (slow_cold)
     - drift
     - extracted layout
   * - trimmed_peaking
     - at most 1
     - 0.06079 (-40 C, 3.63 V)
     - 0.0254 (-40 C, 3.63 V)
     - 0.2041 (-40 C, 3.63 V)
     - dB
     - 79.6 % (fast_hot)
     - drift
     - extracted layout
   * - trimmed_gain
     - +/-0.8
     - -0.3267 (125 C, 2.97 V)
     - -0.4313 (125 C, 2.97 V)
     - -0.2365 (125 C, 2.97 V)
     - dB
     - 23.0 % (slow_cold)
     - drift
     - extracted layout
   * - trimmed_thd
     - at most -36
     - -41.88 (125 C, 2.97 V)
     - -42.47 (125 C, 3.63 V)
     - -40.51 (125 C, 2.97 V)
     - dB
     - 12.5 % (fast_hot)
     - drift
     - extracted layout
   * - trimmed_stability
     - at most 3
     - 1.277 (125 C, 2.97 V)
     - 1.246 (125 C, 2.97 V)
     - 1.365 (125 C, 2.97 V)
     - us
     - 54.5 % (fast_hot)
     - drift
     - extracted layout
   * - trimmed_headroom
     - at least 0.15
     - 0.7627 (125 C, 2.97 V)
     - 0.4988 (125 C, 2.97 V)
     - 0.8479 (125 C, 3.63 V)
     - V
     - 232.6 % (slow_cold)
     - drift
     - extracted layout
   * - headroom
     - at least 0.15
     - 1.063
     - 1.145
     - 0.6805
     - V
     - 353.7 % (fast_hot)
     - dc
     - extracted layout
   * - overshoot
     - at most 6
     - 4.894
     - 4.809
     - 5.209
     - %
     - 13.2 % (fast_hot)
     - step
     - extracted layout
   * - trimmed_overshoot
     - at most 6
     - 6 (-40 C, 3.63 V)
     - 4.682 (-40 C, 3.63 V)
     - 8.115 (-40 C, 3.63 V)
     - %
     - -35.3 % (fast_hot)
     - drift
     - extracted layout
   * - loss_residue
     - +/-3
     - 0.5904
     - 0.6863
     - 0.9022
     - %
     - 35.0 % (fast_hot)
     - core
     - extracted layout
   * - loss_residue_mismatch
     - +/-3
     - 0.9498 (sample 13)
     - not required
     - not required
     - %
     - 34.2 % (tt)
     - core
     - extracted layout
   * - model_core_fit
     - at most 3
     - 0.9901
     - 0.7256
     - 1.557
     - %
     - 48.1 % (fast_hot)
     - model
     - model
   * - iref_loading
     - +/-0.5
     - -0.06742
     - -0.05456
     - -0.08613
     - %
     - 41.4 % (fast_hot)
     - iref
     - extracted layout

.. end generated row table

Main curves
-----------

Every plot below is written by ``make datasheet`` from ``signoff sim`` runs of the benches named in its caption, with every block extracted.

.. figure:: plots/ac_corners.png

   Load-current gain at the default code at tt, slow_cold and fast_hot (ac bench, extracted layout).

.. figure:: plots/trim_f0.png

   f0 against the trim code at 27 C and 3.3 V (trim bench, extracted layout). The code that each corner picks is given in the section "Model".

.. figure:: plots/drift_temperature.png

   f0 change from its 27 C value with the picked code held, at 3.3 V (drift bench at -40, 0, 27, 85 and 125 C, extracted layout).

.. figure:: plots/tone_spectrum.png

   Spectrum of the load current for the 5 uA peak, 100 kHz tone at tt (tran bench, extracted layout).

.. figure:: plots/step_corners.png

   Load current for a 1 uA step on the 10 uA bias at the three corners (step bench, extracted layout).

.. figure:: plots/noise_density.png

   Output noise current density at tt (noise bench, .noise on the extracted layout). Its integral from 1 kHz to 10 MHz is the noise row of the table above.

.. figure:: plots/layout.png

   The prism_biquad macro with its blocks and pins. The core's MIM array of C1 (4 units, the square at its centre) and C2 (30 units) sits at the top, away from every strap between blocks (``make layout-plot``).

Model
-----

``model/prism_biquad.va`` is a Verilog-A model of the whole filter, compiled by OpenVAF (``make model``). Its two states integrate with ``ddt`` on C1 and C2, each state diode follows its square law about its DC current, and nodes A, B and C are first-order lags. The input pin presents the input diode's square law and capacitance, so the input pole forms against the sensor source, and the output delivers its current with the output copy's conductance and capacitance, so the load pole forms against the load.

The model bench (``signoff sim signoff/prism_biquad.toml model``) takes every parameter from block runs on the same netlists as the filter, at the corner and at the code picked at 27 C and 3.3 V. The flat core is characterised at its ports, with ``in`` driven through a current source, ``out`` held at its in-circuit voltage and a proportional current feedback of gain 0.2 that holds I(X2) at its in-circuit value. A fit of the in-to-out response, with the feedback removed, gives t1, t2, e and the lag at B. C1 and C2 are the core's MIM units in the netlist times one unit simulated at the corner. The input buffer gives the input conductance, capacitance and copy ratio, and the adder k_f, k_o, the node-C lag and the output port. Node loads at A and C are summed from the neighbouring ports and the wiring. Nothing is fitted to the whole filter.

The table below gives the model beside the transistor filter at the code that each corner picks, from the model bench that ``make datasheet`` runs with every block extracted.

.. begin generated model table

.. The table below is generated by doc/scripts/datasheet_table.py from the model bench's runs in
   build/signoff/prism_biquad.sim.model/spec/model. Do not edit it by hand, run 'make datasheet' instead.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Model f0
     - Transistor f0
     - f0 error
     - Model Q
     - Model gain
     - Transistor gain
     - Model THD
     - Transistor THD
     - e
   * - tt
     - 7
     - 1020.9 kHz
     - 1011.1 kHz
     - +0.97 %
     - 0.722
     - -0.170 dB
     - -0.170 dB
     - -44.7 dB
     - -42.4 dB
     - +0.59 %
   * - slow_cold
     - 2
     - 1088.2 kHz
     - 1077.6 kHz
     - +0.99 %
     - 0.704
     - -0.212 dB
     - -0.212 dB
     - -45.5 dB
     - -43.3 dB
     - +1.01 %
   * - fast_hot
     - 12
     - 873.5 kHz
     - 864.7 kHz
     - +1.01 %
     - 0.733
     - -0.125 dB
     - -0.125 dB
     - -42.8 dB
     - -40.6 dB
     - +0.16 %

.. end generated model table

Q is that of the dominant pole pair of the model's loop, with the lags at A, B and C. The THD is that of the 5 uA, 100 kHz tone at the picked code, from the model and from the transistor filter in the same bench. The core bench over 30 mismatch samples at tt holds the residual loss e in every sample (row loss_residue_mismatch), so loss cancellation holds under mismatch. The sign of e is discussed in the design note "Residual loss of the lossless integrator is positive".

The model runs the records that are too long for the transistor benches, given in "System records on the model" (``make system``): the tone gain and THD over amplitude and frequency, a long spectrum and a 1 ms sensor record against an ideal second-order Butterworth at the model's f0.

Error budget
------------

The budget moves one group of model parameters at a time from its value at tt to its value at the corner and keeps the rest at tt. The groups are:

- R: gm1 and gm2 scaled as 1/R, with R one unit of the bias ladder simulated at each condition.
- C: the MIM capacitance of C1 and C2.
- mirror: what is left of the gm change, with the node lags, the parasitic capacitance of the state nodes, the copy ratios and the port figures.
- bias share: gm2 scaled by the square root of the X2 current over the current that X2 would carry if it tracked the bias as X1 does, because the sensor's share of X2 is fixed.
- loss: the residual loss e.

Each term is 100 ln of the model's f0 (or Q) with that group moved over its value at tt, so the terms add, and the residue is the total less their sum. The column "change" is the plain percentage change. f0 comes from an ngspice run of the model for each set, with the load diode held at tt and 27 C, and Q from the model's dominant pole pair. The untrimmed part runs at the default code. The drift runs at the picked code from 27 C and 3.3 V to each supply and temperature end.

.. begin generated budget

.. The tables below are generated by model/budget.py from the model bench runs in
   build/signoff/prism_biquad.sim.model/spec/model. Do not edit them by hand, run 'make budget' instead.

Untrimmed error against tt at the default code, 100 ln(ratio) in %

=========  ======  =====  ======  ======  ==========  =====  =======  ======  ======
where      figure  R      C       mirror  bias share  loss   residue  total   change
=========  ======  =====  ======  ======  ==========  =====  =======  ======  ======
slow_cold  f0      -9.37  -12.21  +1.44   +6.71       +0.03  +0.17    -13.22  -12.38
           Q       -2.20  -3.55   +0.79   +4.47       +0.01  -0.05    -0.53   -0.53
fast_hot   f0      +9.22  +12.79  -2.46   -5.58       +0.11  -0.03    +14.05  +15.09
           Q       +2.39  +4.21   -1.36   -3.54       +0.03  -0.03    +1.70   +1.72
=========  ======  =====  ======  ======  ==========  =====  =======  ======  ======

Drift with the code held, from 27 C and 3.3 V, 100 ln(ratio) in %

========================  ======  =====  =====  ======  ==========  =====  =======  ======  ======
where                     figure  R      C      mirror  bias share  loss   residue  total   change
========================  ======  =====  =====  ======  ==========  =====  =======  ======  ======
tt, -40 C, 2.97 V         f0      +3.18  +0.00  +0.21   +3.70       +0.04  +0.04    +7.17   +7.43
                          Q       +0.79  +0.00  -1.03   +2.43       +0.01  -0.06    +2.15   +2.17
tt, -40 C, 3.63 V         f0      +3.18  +0.00  +1.78   +5.53       -0.21  -0.06    +10.21  +10.75
                          Q       +0.79  +0.00  -0.34   +3.68       -0.06  -0.07    +4.00   +4.08
tt, 125 C, 2.97 V         f0      -6.48  +0.00  -2.95   -4.65       +0.33  -0.11    -13.86  -12.94
                          Q       -1.56  +0.00  +0.13   -2.95       +0.09  -0.09    -4.38   -4.29
tt, 125 C, 3.63 V         f0      -6.48  +0.00  -1.17   -3.25       +0.02  -0.03    -10.91  -10.33
                          Q       -1.56  +0.00  +0.99   -2.08       +0.01  -0.10    -2.75   -2.71
slow_cold, -40 C, 2.97 V  f0      +3.22  +0.00  -0.08   +3.06       +0.03  -0.00    +6.22   +6.42
                          Q       +0.76  +0.00  -1.06   +1.88       +0.01  -0.06    +1.52   +1.53
slow_cold, -40 C, 3.63 V  f0      +3.22  +0.00  +1.52   +4.81       -0.24  -0.05    +9.27   +9.71
                          Q       +0.76  +0.00  -0.45   +3.02       -0.07  -0.07    +3.18   +3.23
slow_cold, 125 C, 2.97 V  f0      -6.56  +0.00  -4.45   -4.44       +0.65  -0.09    -14.88  -13.83
                          Q       -1.49  +0.00  -0.67   -2.68       +0.18  -0.07    -4.73   -4.62
slow_cold, 125 C, 3.63 V  f0      -6.56  +0.00  -1.22   -2.68       +0.07  -0.06    -10.45  -9.92
                          Q       -1.49  +0.00  +0.85   -1.65       +0.02  -0.11    -2.37   -2.34
fast_hot, -40 C, 2.97 V   f0      +3.09  +0.00  +0.85   +4.66       +0.06  -0.01    +8.65   +9.04
                          Q       +0.82  +0.00  -0.76   +3.34       +0.02  -0.05    +3.36   +3.42
fast_hot, -40 C, 3.63 V   f0      +3.09  +0.00  +2.32   +6.66       -0.20  -0.07    +11.80  +12.53
                          Q       +0.82  +0.00  +0.01   +4.81       -0.05  -0.04    +5.55   +5.71
fast_hot, 125 C, 2.97 V   f0      -6.40  +0.00  -2.77   -5.45       +0.21  -0.11    -14.52  -13.52
                          Q       -1.61  +0.00  +0.10   -3.70       +0.05  -0.07    -5.23   -5.09
fast_hot, 125 C, 3.63 V   f0      -6.40  +0.00  -1.58   -4.10       -0.01  +0.01    -12.09  -11.39
                          Q       -1.61  +0.00  +0.75   -2.81       -0.00  -0.08    -3.76   -3.69
========================  ======  =====  =====  ======  ==========  =====  =======  ======  ======

.. end generated budget

Untrimmed, the R and C terms add at both extreme corners, because each corner takes res and cap to the same side, and the bias share takes back about a quarter of them. The trim corrects the sum. With the code held, the drift is set by R (the tc1 of res_high_po) and by the bias share, which also moves Q most at the cold ends, and the loss term stays small. The rows f0_drift and trimmed_overshoot give the transistor filter's figures at the same ends.

DC output
---------

The output DC current carries a systematic offset, because every mirror copy sits at a larger Vds than its diode. The table below gives it with no mismatch and at the default code, at each corner and both supply ends, from the dc bench with every block extracted (``make offset``, which CI runs after the sign-off). It follows the supply, and the specification bounds only its mismatch sigma, which the row offset_sigma holds.

.. begin generated offset table

.. The table below is generated by doc/scripts/datasheet_table.py from build/offset.log, the output
   of 'make offset'. Do not edit it by hand, run 'make datasheet' instead.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.97 V
     - 3.63 V
   * - tt
     - +373 nA
     - +1179 nA
   * - slow_cold
     - +358 nA
     - +1060 nA
   * - fast_hot
     - -11 nA
     - +1149 nA

.. end generated offset table

The design note "Systematic output offset" explains the terms, and ``make crossings`` splits the offset at each corner and supply end into the copies that cause it (page "Crossings of the corners", from the schematic, because its deck probes devices inside the blocks).

Start-up
--------

The beta multiplier has a zero-current state, in which the filter would still pass about 9.8 uA of sensor current to ``iout``. A start-up branch injects into pbias until the reference conducts and then draws under 1 uA. The startup bench ramps vdd from 0 V in 100 us and reads the reference current 100 us later against its value in a second ramp that a bench current pulse kicks alive (row startup, with every block extracted, and row bias_startup of the bias block's own configuration). Every other deck stops with an error when the reference reads under 5 mV.

Reference pins
--------------

``iref_p`` and ``iref_n`` carry unit copies of the reference for a second filter section, whose own bias masters they feed. ``iref_p`` sources the current of one P_B unit on pbias and ``iref_n`` sinks that of one N_A unit on nbias, so both follow the trim code and the corner as every bias source of the filter does. Left open, each copy falls out of saturation with its drain at its own rail and carries no current, so the filter's figures are those of the row table.

The table below comes from the iref bench at the default code with every block extracted (``signoff sim signoff/prism_biquad.toml iref``, in every CI run). The bench loads ``iref_p`` with a diode-connected N_A unit and ``iref_n`` with a diode-connected P_B unit, the diodes of a second section's masters, and compares the filter with both pins open and loaded.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - ``iref_p`` into an N_A unit diode
     - 5.77 uA
     - 3.24 uA
     - 11.25 uA
   * - ``iref_n`` from a P_B unit diode
     - 5.78 uA
     - 3.24 uA
     - 11.26 uA
   * - supply, pins open
     - 186.2 uA
     - 120.1 uA
     - 328.8 uA
   * - supply, pins loaded
     - 197.8 uA
     - 126.6 uA
     - 351.3 uA
   * - f0 change, loaded against open
     - -0.07 %
     - -0.05 %
     - -0.09 %
   * - output DC change, loaded against open
     - -0.05 nA
     - -0.01 nA
     - -0.01 nA

The supply with the pins loaded includes the two diodes' currents.

Fourth-order mode
-----------------

``prism_biquad4`` (``cells/prism_biquad4.spice``) is a fourth-order low-pass built around the unchanged macro. A second biquad section, section 2, takes the macro's output current and repeats the integrator pair, the adder and the loss-cancelling device at Q = 0.707, with its cutoff set by two pins to a fixed fraction of section 1's. Series pMOS switches steer the macro's output either to ``iout`` or to section 2, so the second-order path adds only a switch to the signed-off macro. Section 2 has bias lines of its own, fed from the macro's reference copies, so its cutoff follows the trim code and the corner with section 1's. Its adder has a ratio of 4, which halves the signal swing of its X2 and keeps the two sections' harmonics, which add, under the THD limit.

Section 1 is the drawn macro. Section 2, its bias lines, the mode control and the steering switches are schematics with estimated wire loads, and every figure of this section comes from runs with section 1's four blocks extracted and section 2 as a schematic.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - as ``prism_biquad``
   * - ``iin``
     - current input
     - sensor current, as ``prism_biquad``
   * - ``iout``
     - current output
     - filtered current into a diode-connected nMOS load
   * - ``trim3`` to ``trim0``
     - static CMOS inputs
     - the shared trim code, as ``prism_biquad``
   * - ``order4``
     - static CMOS input
     - low for second order (section 1 alone, section 2 idle with its states cleared), high for fourth order
   * - ``fc2_1``, ``fc2_0``
     - static CMOS inputs
     - section 2's cutoff as a fraction of section 1's f0, code 2 fc2_1 + fc2_0

.. list-table::
   :header-rows: 1

   * - fc2 code
     - Nominal section 2 cutoff
     - C1, C2 units of section 2
   * - 0
     - 1.00 f0
     - 4, 61
   * - 1
     - 0.71 f0
     - 9, 84
   * - 2
     - 0.50 f0
     - 15, 116
   * - 3
     - 0.35 f0
     - 24, 162

The counts were picked per code from ac runs of the cascade (design note "Capacitor counts of section 2"), because the node lags and fixed gate loads of section 2 do not scale with its capacitors.

Rows of the cascade
~~~~~~~~~~~~~~~~~~~

The rows below are the project's own, since the specification names the fourth-order cascade as later work and binds only the second-order filter. Each is held at the three corners unless its cell says otherwise. The cascade's ratio and Q rows read section 2's response as the cascade's over the second-order response of the same run, and the model row compares the cascade model (section "Model of the cascade") with the transistors at every code. The columns and the margin are those of the table in section "Figures over the corners".

.. begin generated cascade table

.. The table below is generated by doc/scripts/datasheet_table.py from build/signoff/prism_biquad4/spec/values.csv, the run
   'signoff run signoff/prism_biquad4.toml' (SIGNOFF PASS, values written 2026-12-25 14:59 UTC).
   Do not edit it by hand, run 'make datasheet' instead.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Margin
     - Bench
     - Source
   * - mode4_ratio
     - +/-3
     - 0.8757 (fc2_code=0)
     - -0.8292 (fc2_code=1)
     - 0.8013 (fc2_code=0)
     - %
     - 35.4 % (tt)
     - cascade_ac
     - section 1 extracted, section 2 schematic
   * - mode4_q
     - 0.65 to 0.76
     - 0.7148 (fc2_code=1)
     - 0.6725 (fc2_code=0)
     - 0.6899 (fc2_code=3)
     -
     - 20.5 % (slow_cold)
     - cascade_ac
     - section 1 extracted, section 2 schematic
   * - mode4_dc_gain
     - +/-0.8
     - -0.3962 (fc2_code=1, 125 C, 2.97 V)
     - -0.3784 (fc2_code=3, 125 C, 2.97 V)
     - -0.4502 (fc2_code=0, 125 C, 2.97 V)
     - dB
     - 21.9 % (fast_hot)
     - cascade_ac
     - section 1 extracted, section 2 schematic
   * - mode4_peaking
     - at most 1
     - 0.00934 (fc2_code=1)
     - 0.02102 (fc2_code=3)
     - 0.02138 (fc2_code=0)
     - dB
     - 97.9 % (fast_hot)
     - cascade_ac
     - section 1 extracted, section 2 schematic
   * - mode4_peaking_mismatch
     - at most 1
     - 0.01923 (fc2_code=1 sample 22)
     - not required
     - not required
     - dB
     - 98.1 % (tt)
     - cascade_ac
     - section 1 extracted, section 2 schematic
   * - mode4_stopband
     - at least 55
     - 65.33 (fc2_code=3)
     - 64.9 (fc2_code=3)
     - 66.48 (fc2_code=3)
     - dB
     - 18.0 % (slow_cold)
     - cascade_ac
     - section 1 extracted, section 2 schematic
   * - mode4_thd
     - at most -36
     - -39.55 (fc2_code=0)
     - -37.43 (fc2_code=0)
     - -40.43 (fc2_code=0)
     - dB
     - 4.0 % (slow_cold)
     - cascade_tone
     - section 1 extracted, section 2 schematic
   * - mode4_supply
     - at most 400
     - 376
     - not required
     - not required
     - uA
     - 6.0 % (tt)
     - cascade_dc
     - section 1 extracted, section 2 schematic
   * - mode2_dc_gain
     - +/-0.8
     - -0.3696 (fc2_code=0, 125 C, 2.97 V)
     - -0.362 (fc2_code=0, 125 C, 2.97 V)
     - -0.3975 (fc2_code=0, 125 C, 2.97 V)
     - dB
     - 25.2 % (fast_hot)
     - cascade_ac
     - section 1 extracted, section 2 schematic
   * - mode2_peaking
     - at most 1
     - 0.02987 (fc2_code=0)
     - 0.02527 (fc2_code=0)
     - 0.03878 (fc2_code=0)
     - dB
     - 96.1 % (fast_hot)
     - cascade_ac
     - section 1 extracted, section 2 schematic
   * - mode2_supply
     - at most 300
     - 201.1
     - not required
     - not required
     - uA
     - 33.0 % (tt)
     - cascade_dc
     - section 1 extracted, section 2 schematic
   * - mode_change
     - at most 40
     - not required
     - not required
     - 10.55 (trim_code=15)
     - us
     - 73.6 % (fast_hot)
     - mode_change
     - section 1 extracted, section 2 schematic
   * - mode_change_code3
     - at most 40
     - not required
     - 10.87 (fc2_code=3)
     - not required
     - us
     - 72.8 % (slow_cold)
     - mode_change
     - section 1 extracted, section 2 schematic
   * - mode4_startup
     - 95 to 105
     - 100
     - 100
     - 100
     - %
     - 50.0 % (tt)
     - cascade_startup
     - section 1 extracted, section 2 schematic
   * - mode4_model_f0
     - +/-3
     - 0.8491 (fc2_code=3)
     - -0.4601 (fc2_code=0)
     - 0.7002 (fc2_code=3)
     - %
     - 35.8 % (tt)
     - mode4_model
     - model
   * - iout_range
     - at least 1.2
     - 1.945 (order4=0, 2.97 V)
     - 2.039 (order4=0, 2.97 V)
     - 1.781 (order4=0, 2.97 V)
     - V
     - 48.4 % (fast_hot)
     - cascade_iout_range
     - section 1 extracted, section 2 schematic

.. end generated cascade table

.. figure:: plots/cascade_ac.png

   Load-current gain at tt, 27 C and 3.3 V in second order and in fourth order at the four fc2 codes, with each curve's -3 dB frequency (``make datasheet-cascade``, the cascade_ac bench, section 1 extracted and section 2 a schematic).

Supply, offset and noise
~~~~~~~~~~~~~~~~~~~~~~~~

In fourth order the cascade draws 376.0 uA at tt, above the second-order limit of 300 uA, and its output offset sigma is 297.6 nA over the ac bench's 30 mismatch samples at tt, a low draw, since the fourth order's sigma lies above the second-order limit of 300 nA. In second order it draws 201.1 uA, the macro's 186.2 uA plus section 2's bias masters, which stay fed so that a mode change does not disturb section 1's reference. Neither the supply nor the offset of the fourth order has a specification limit. The figures below come from the full run of ``signoff/prism_biquad4.toml`` (the cascade_dc bench, and the cascade_ac bench's 30 samples at fc2 code 0), which ``make test`` prints after the run (``make cascade-printed``).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Second order
     - Fourth order
   * - supply current
     - 201.1 uA
     - 376.0 uA
   * - output offset, nominal sample
     - +694.9 nA
     - +1269.3 nA
   * - output offset, mean of 30 samples
     - +665.2 nA
     - +1264.3 nA
   * - output offset sigma, 30 samples
     - 270.6 nA
     - 297.6 nA
   * - output noise, 1 kHz to 10 MHz, fc2 code 0
     - not run on this cell
     - 21.9 nA

Most of the fourth-order noise is section 2's X2 output copy, which the ratio-4 adder passes to ``iout`` four times over above the second cutoff. The systematic offset adds because section 2's mirrors, like section 1's, sit at larger Vds than their diodes.

Over the same 30 samples, section 2's cutoff ratio has a sigma of 1.0 to 1.1 % at each code and spreads from -2.3 to +3.2 %, so a part can lie outside the nominal +/-3 % that row mode4_ratio holds.

Mode change
~~~~~~~~~~~

``order4`` is a static pin, but it may be changed while the filter runs. After either edge, ``iout`` comes within 1 % of its final value in at most 10.6 us at fast_hot with trim code 15 and 10.9 us at slow_cold with trim code 7 and fc2 code 3 (row mode_change and mode_change_code3), and longer at trim code 2, which slow_cold picks. Section 1's reference moves by under 0.4 %. Section 2's cutoff settles more slowly after ``order4`` rises. The gate of a DC-only share copy in its adder, which holds section 2's cutoff to section 1's over the trim codes, is pulled up while section 2 starts and then settles through a low-pass of some tens of Mohm. 40 us after the rise it is still 0.35 V from its settled level at slow_cold with fc2 code 3 and 0.11 V at fast_hot with trim code 15 (the bench's figure share_shift_mv), and until it settles section 2's cutoff sits up to about 4 % low. The settling was not simulated to its end. At slow_cold the gate's distance fell from 0.35 to 0.28 V between 40 and 89 us after the rise, a time constant near 0.2 ms, so allow about 1 ms after a change to fourth order before a measurement that needs the second cutoff.

Integration
~~~~~~~~~~~

- ``iout`` is a pMOS current output. At 2.97 V it holds its current within 1 % of its value at 0.8 V from 0 V up to 1.78 V at fast_hot, 1.95 V at tt and 2.04 V at slow_cold, in both modes (row iout_range). The bench's load diode, which stands for the next stage, sits at 0.91 to 1.08 V at the peak current of 15 uA.
- ``trim0`` to ``trim3``, ``order4``, ``fc2_0`` and ``fc2_1`` are static 3.3 V CMOS inputs. Each drives only gates, and none has a pull-up or pull-down, so every one must be driven or tied. A floating pin leaves the code undefined and can hold an input inverter in its crowbar region.
- Trim a part at test in second order, with ``order4`` low, at 27 C and 3.3 V. Sweep the 16 trim codes, measure the -3 dB frequency at ``iout`` and store the code nearest 1 MHz. The same code serves the fourth order, because section 2's bias follows the trimmed reference. Section 2 has no trim of its own, so its cutoff is the code's fraction of the trimmed f0 within the spread given above.
- Do not route on metal 4 or metal 5 over a MIM array: the macro's C1 and C2 array and, once section 2 is drawn, its C1 and C2 arrays and the units of its bias filter, bypass and share copy. The top plates are the high-impedance state and bias nodes.
- The macro's ``iref_p`` and ``iref_n`` feed section 2 inside ``prism_biquad4`` and are not pins of the cascade.

Model of the cascade
~~~~~~~~~~~~~~~~~~~~

``model/prism_biquad4.va`` models the cascade with the pins ``iin``, ``iout`` and ``order4``. Section 1's parameters come from the same block runs as the second-order model's, and section 2's from runs of its own core, adder, input mirror and capacitor arrays at the same corner and code, with nothing fitted to the cascade's response. The model bench (bench mode4_model of ``signoff/prism_biquad4.toml``) compares the model's cascade -3 dB frequency with the transistors' at every code, row mode4_model_f0 above. ``make cards`` writes the fitted parameters at the three corners as model cards, ``model/cards/prism_biquad4_CORNER.spice``, one model a code, each card giving the supply current of both modes, so that a system simulation needs only ngspice and the compiled model.

What is not covered
-------------------

- In the models configuration the nets between the blocks (A, C and the bias lines) carry an estimated 20 fF each. Only the macro's configuration extracts them, and it judges the peaking alone.
- Wire resistance is not extracted, and antenna and density rules are not run.
- Noise comes from ``.noise`` only. ngspice drops the noise of four fully-on switches in the bias ladder (estimated by hand under 0.1 nA).
- The model folds the pole-zero pair that the bias-line coupling of P_C puts at node C into one lag, and it fits the core up to 2 MHz only, so its response above about 3 MHz has less phase lag than the core's.
- The error budget splits the drift only from 27 C and 3.3 V to the four supply and temperature ends, at the three process corners.
- The systematic output offset has no row, because the specification bounds only its mismatch sigma.
- The step overshoot at the trimmed fast_hot, -40 C ends is above the project's 6 % (design note "Overshoot at the trimmed fast_hot cold end").
- f0_drift is met within 15 %, but the design's aim of 13.5 %, which would leave room for the fourth-order cascade, is not reached (design note "Drift margin").
- In ``prism_biquad4``, section 2, its bias lines, the mode control and the steering switches are schematics with estimated wire loads; they are not drawn yet.
- The second-order mode of ``prism_biquad4`` passes the macro's output through a pMOS switch. Its gain, peaking, supply and output range have rows, but the trimmed rows, the drift and the offset sigma of the second-order filter were not rerun through the switch.
- Section 2's Q rises at the low-bias trim codes as section 1's does, to 0.81 at trim code 15 at tt, while row mode4_q holds the default code (design note "Section 2 cutoff drifts against section 1 over the trim codes").
- There is no logic in this design, so the specification's logic rows and logic fault do not apply.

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

.. The table below is generated by benches/datasheet_table.py from build/signoff/prism_biquad/spec/values.csv, the run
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

.. The table below is generated by benches/datasheet_table.py from the model bench's runs in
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

.. The tables below are generated by benches/budget.py from the model bench runs in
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

.. The table below is generated by benches/datasheet_table.py from build/offset.log, the output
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
- The fourth-order cascade with a programmable second cutoff, which the specification names as later work, is not built yet.
- There is no logic in this design, so the specification's logic rows and logic fault do not apply.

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
     - diode-connected g5v0d10v5 nMOS, w=30 l=5, as the input diode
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
     - 301.26 by 477.33 um (0.144 mm2)
   * - ``vdd``, ``vss``
     - a ring of metal 3 and 4 around the blocks, pins on the left edge (``vdd`` inside, ``vss`` outside)
   * - ``iin``, ``iout``
     - metal 2, right edge
   * - ``trim0`` to ``trim3``
     - metal 3, bottom edge
   * - keep-out
     - the core's MIM array at the top of the macro carries its own leads on metal 4 and 5 and must not be routed over

The LEF marks ``vdd`` as power and ``vss`` as ground, and every other pin with its direction. Inside the macro, vss is the only substrate tie, so the macro's substrate must be at the same potential as ``vss``.

Figures over the corners
------------------------

The table below is written by ``make datasheet`` from the values of the last full run, ``signoff run signoff/prism_biquad.toml`` as started by ``make test``. Each cell is the worst value at that corner over the supply and temperature ends or mismatch samples that the row names. The limits are those of the specification, or the project's own for the trim ladder, the trimmed part, the step response, the loss residue and the model's core fit. Three rows are not met. The largest trim step (trim_step) and the overshoot at the trimmed fast_hot, -40 C ends (trimmed_overshoot) are out of reach after three recorded attempts each (design notes "Trim step above 6 %" and "Overshoot at the trimmed fast_hot cold end"), and the stretch noise row is above its 12 nA.

.. begin generated row table

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Bench
     - Source
   * - f0_trimmed
     - +/-4
     - 0.7339 (27 C, 3.3 V)
     - 1.368 (27 C, 3.3 V)
     - 2.731 (27 C, 3.3 V)
     - %
     - trim
     - extracted core
   * - f0_drift
     - +/-15
     - -11.99 (125 C, 2.97 V)
     - -12.57 (125 C, 2.97 V)
     - -12.14 (125 C, 2.97 V)
     - %
     - drift
     - extracted core
   * - dc_gain
     - +/-0.8
     - -0.542 (125 C, 2.97 V)
     - -0.5333 (125 C, 2.97 V)
     - -0.5662 (125 C, 2.97 V)
     - dB
     - ac
     - extracted core
   * - dc_gain_mismatch
     - +/-0.8
     - -0.4739 (sample 25)
     - not required
     - not required
     - dB
     - ac
     - extracted core
   * - peaking
     - at most 1
     - 0.3147
     - 0.2777
     - 0.3919
     - dB
     - ac
     - extracted core
   * - peaking_mismatch
     - at most 1
     - 0.3417 (sample 8)
     - not required
     - not required
     - dB
     - ac
     - extracted core
   * - offset_sigma
     - at most 300
     - 232.1 (sigma of 30 samples)
     - not required
     - not required
     - nA
     - dc
     - extracted core
   * - thd
     - at most -36
     - -43.88
     - -41.12
     - -45.04
     - dB
     - tran
     - extracted core
   * - supply_current
     - at most 300
     - 174.3
     - not required
     - not required
     - uA
     - dc
     - extracted core
   * - function_typical
     - +/-0.8
     - -0.3316
     - not required
     - not required
     - dB
     - tran
     - extracted core
   * - function_corners
     - +/-0.8
     - -0.5162 (125 C, 2.97 V)
     - -0.5061 (125 C, 2.97 V)
     - -0.5448 (125 C, 2.97 V)
     - dB
     - tran
     - extracted core
   * - stability
     - at most 3
     - 1.205
     - 1.363
     - 1.06
     - us
     - step
     - extracted core
   * - startup
     - 95 to 105
     - 100
     - 100
     - 100
     - %
     - startup
     - extracted core
   * - model_f0
     - +/-3
     - 0.6276
     - 0.5503
     - 0.7541
     - %
     - model
     - model
   * - noise (stretch)
     - at most 12
     - 12.8
     - not required
     - not required
     - nA
     - noise
     - extracted core
   * - trim_span_up
     - at least 1.3
     - 1.354 (27 C, 3.3 V)
     - 1.343 (27 C, 3.3 V)
     - 1.359 (27 C, 3.3 V)
     -
     - trim
     - extracted core
   * - trim_span_down
     - at most 0.7
     - 0.6375 (27 C, 3.3 V)
     - 0.6594 (27 C, 3.3 V)
     - 0.6138 (27 C, 3.3 V)
     -
     - trim
     - extracted core
   * - trim_step
     - at most 6
     - 6.544 (27 C, 3.3 V)
     - 5.99 (27 C, 3.3 V)
     - 7.268 (27 C, 3.3 V)
     - %
     - trim
     - extracted core
   * - trimmed_dc_gain
     - +/-0.8
     - -0.543 (125 C, 2.97 V)
     - -0.6143 (125 C, 2.97 V)
     - -0.4977 (125 C, 2.97 V)
     - dB
     - drift
     - extracted core
   * - trimmed_peaking
     - at most 1
     - 0.4545 (-40 C, 3.63 V)
     - 0.2888 (-40 C, 3.63 V)
     - 0.7 (-40 C, 3.63 V)
     - dB
     - drift
     - extracted core
   * - trimmed_gain
     - +/-0.8
     - -0.5162 (125 C, 2.97 V)
     - -0.5973 (125 C, 2.97 V)
     - -0.4618 (125 C, 2.97 V)
     - dB
     - drift
     - extracted core
   * - trimmed_thd
     - at most -36
     - -43.29 (-40 C, 2.97 V)
     - -44.52 (125 C, 3.63 V)
     - -42.35 (-40 C, 2.97 V)
     - dB
     - drift
     - extracted core
   * - trimmed_stability
     - at most 3
     - 1.353 (125 C, 2.97 V)
     - 1.333 (125 C, 2.97 V)
     - 1.478 (-40 C, 3.63 V)
     - us
     - drift
     - extracted core
   * - trimmed_headroom
     - at least 0.15
     - 0.8168 (125 C, 2.97 V)
     - 0.575 (125 C, 2.97 V)
     - 0.8607 (125 C, 2.97 V)
     - V
     - drift
     - extracted core
   * - headroom
     - at least 0.15
     - 1.081
     - 1.144
     - 0.7271
     - V
     - dc
     - extracted core
   * - loss_residue
     - +/-3
     - 0.5296
     - 0.6363
     - 0.8104
     - %
     - core
     - extracted core
   * - loss_residue_mismatch
     - +/-3
     - 0.936 (sample 26)
     - not required
     - not required
     - %
     - core
     - extracted core
   * - model_core_fit
     - at most 3
     - 1.109
     - 0.8035
     - 1.529
     - %
     - model
     - model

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

Untrimmed error against tt at the default code, 100 ln(ratio) in %

=========  ======  =====  ======  ======  ==========  =====  =======  ======  ======
where      figure  R      C       mirror  bias share  loss   residue  total   change
=========  ======  =====  ======  ======  ==========  =====  =======  ======  ======
slow_cold  f0      -9.08  -11.71  +0.79   +5.72       +0.03  +0.26    -13.99  -13.05
           Q       -2.53  -3.81   +0.15   +4.71       +0.00  +0.02    -1.45   -1.44
fast_hot   f0      +8.90  +12.20  -1.56   -4.84       +0.08  -0.02    +14.77  +15.91
           Q       +2.74  +4.52   -0.78   -3.73       +0.01  +0.04    +2.80   +2.84
=========  ======  =====  ======  ======  ==========  =====  =======  ======  ======

Drift with the code held, from 27 C and 3.3 V, 100 ln(ratio) in %

========================  ======  =====  =====  ======  ==========  =====  =======  ======  ======
where                     figure  R      C      mirror  bias share  loss   residue  total   change
========================  ======  =====  =====  ======  ==========  =====  =======  ======  ======
tt, -40 C, 2.97 V         f0      +3.08  +0.00  +0.07   +3.16       +0.04  -0.03    +6.31   +6.52
                          Q       +0.91  +0.00  -1.61   +2.52       +0.01  -0.09    +1.73   +1.75
tt, -40 C, 3.63 V         f0      +3.08  +0.00  +1.48   +4.73       -0.17  -0.01    +9.10   +9.53
                          Q       +0.91  +0.00  -0.96   +3.86       -0.03  -0.09    +3.69   +3.76
tt, 125 C, 2.97 V         f0      -6.29  +0.00  -2.48   -3.95       +0.24  -0.04    -12.51  -11.76
                          Q       -1.79  +0.00  +0.74   -3.05       +0.04  -0.12    -4.18   -4.09
tt, 125 C, 3.63 V         f0      -6.29  +0.00  -0.91   -2.75       +0.01  -0.00    -9.94   -9.46
                          Q       -1.79  +0.00  +1.57   -2.14       +0.00  -0.13    -2.49   -2.45
slow_cold, -40 C, 2.97 V  f0      +3.12  +0.00  -0.23   +2.57       +0.03  -0.04    +5.45   +5.60
                          Q       +0.88  +0.00  -1.65   +1.92       +0.00  -0.08    +1.07   +1.08
slow_cold, -40 C, 3.63 V  f0      +3.12  +0.00  +1.23   +4.08       -0.19  -0.01    +8.23   +8.57
                          Q       +0.88  +0.00  -1.08   +3.13       -0.03  -0.10    +2.80   +2.84
slow_cold, 125 C, 2.97 V  f0      -6.36  +0.00  -3.39   -3.67       +0.44  -0.09    -13.07  -12.25
                          Q       -1.73  +0.00  +0.10   -2.69       +0.08  -0.10    -4.35   -4.26
slow_cold, 125 C, 3.63 V  f0      -6.36  +0.00  -0.91   -2.22       +0.05  -0.06    -9.51   -9.07
                          Q       -1.73  +0.00  +1.44   -1.68       +0.01  -0.13    -2.09   -2.07
fast_hot, -40 C, 2.97 V   f0      +2.99  +0.00  +0.45   +3.63       +0.05  +0.05    +7.17   +7.44
                          Q       +0.96  +0.00  -1.54   +3.18       +0.01  -0.09    +2.52   +2.55
fast_hot, -40 C, 3.63 V   f0      +2.99  +0.00  +1.83   +5.33       -0.17  -0.00    +9.97   +10.48
                          Q       +0.96  +0.00  -0.81   +4.69       -0.02  -0.09    +4.73   +4.84
fast_hot, 125 C, 2.97 V   f0      -6.22  +0.00  -2.33   -4.31       +0.19  +0.01    -12.67  -11.90
                          Q       -1.88  +0.00  +0.87   -3.58       +0.02  -0.11    -4.70   -4.59
fast_hot, 125 C, 3.63 V   f0      -6.22  +0.00  -1.15   -3.15       -0.00  -0.00    -10.52  -9.99
                          Q       -1.88  +0.00  +1.56   -2.66       -0.00  -0.13    -3.12   -3.07
========================  ======  =====  =====  ======  ==========  =====  =======  ======  ======

.. end generated budget

Untrimmed, the R and C terms add at both extreme corners, because each corner takes res and cap to the same side, and the bias share takes back about a quarter of them. The trim corrects the sum. With the code held, the drift is set by R (the tc1 of res_high_po) and by the bias share, and the loss term stays under 0.5 %. The model's drift at slow_cold, 125 C, 2.97 V reads -12.3 % against -12.6 % for the transistor filter in the drift bench.

DC output
---------

The output DC current carries a systematic offset, because every mirror copy sits at a larger Vds than its diode. The table below gives it with no mismatch and at the default code, at each corner and both supply ends, from the dc bench with every block extracted (``make offset``, which CI runs after the sign-off). It follows the supply, and the specification bounds only its mismatch sigma, which the row offset_sigma holds.

.. begin generated offset table
.. end generated offset table

The design note "Systematic output offset" explains the terms, and ``make crossings`` splits the offset at each corner and supply end into the copies that cause it (page "Crossings of the corners", from the schematic, because its deck probes devices inside the blocks).

Start-up
--------

The beta multiplier has a zero-current state, in which the filter would still pass about 9.8 uA of sensor current to ``iout``. A start-up branch injects into pbias until the reference conducts and then draws under 1 uA. The startup bench ramps vdd from 0 V in 100 us and reads the reference current 100 us later against its value in a second ramp that a bench current pulse kicks alive (row startup, with every block extracted, and row bias_startup of the bias block's own configuration). Every other deck stops with an error when the reference reads under 5 mV.

What is not covered
-------------------

- In the models configuration the nets between the blocks (A, C and the bias lines) carry an estimated 20 fF each. Only the macro's configuration extracts them, and it judges the peaking alone.
- Wire resistance is not extracted, and antenna and density rules are not run.
- Noise comes from ``.noise`` only. ngspice drops the noise of four fully-on switches in the bias ladder (estimated by hand under 0.1 nA).
- The model folds the pole-zero pair that the bias-line coupling of P_C puts at node C into one lag, and it fits the core up to 2 MHz only, so its response above about 3 MHz has less phase lag than the core's.
- The error budget splits the drift only from 27 C and 3.3 V to the four supply and temperature ends, at the three process corners.
- The systematic output offset has no row, because the specification bounds only its mismatch sigma.
- The step overshoot at the trimmed fast_hot, -40 C ends is above the project's 6 % (design note "Overshoot at the trimmed fast_hot cold end").
- The fourth-order cascade with a programmable second cutoff, which the specification names as later work, is not built yet.
- There is no logic in this design, so the specification's logic rows and logic fault do not apply.

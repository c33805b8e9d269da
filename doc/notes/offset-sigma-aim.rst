Offset sigma aim
================

Row offset_sigma holds the untrimmed output offset sigma over 30 mismatch samples at tt to 300 nA. It is met, but the design aimed at 245 nA, 10 % above the figure before the input mirror was widened, so that the fourth-order cascade keeps room. With the widened mirror and every block extracted, the row read 272.3 nA in the full run (``signoff run signoff/prism_biquad.toml``). The aim stands open in the pending list.

Cause
-----

The row's 30 samples scatter by about 13 %, and any change of the netlist moves every draw. A 300-sample run of the dc bench with every block extracted (``signoff sim signoff/prism_biquad.toml dc --corner tt --samples 300``) read 233.4 nA, against 229 nA for the narrower mirror (design note "Offset sigma near its limit on the extracted core"). The circuit's sigma therefore rose by about 2 %, as the four times larger gate area and the higher gm/I of the moderately inverted mirror nearly cancel, and the rest is the draw. On the schematic the same 30 samples read 233.9 nA and 300 samples 229.4 nA.

Attempts
--------

Each attempt was run on the schematic in a copy of the tree, ``signoff sim signoff/prism_biquad.toml dc --corner tt --schematic --samples 300`` (and ``--samples 30``), and ``drift --schematic`` at the three corners.

.. list-table::
   :header-rows: 1

   * - attempt
     - sigma, 300 samples
     - sigma, 30 samples
     - worst f0_drift
     - worst trimmed_gain
     - worst trimmed_overshoot
   * - adopted circuit
     - 229.4 nA
     - 233.9 nA
     - -13.88 %
     - -0.420 dB
     - 7.09 %
   * - 1, input mirror l 8 at the same W/L (16 gates of w 12)
     - 222.0 nA
     - 225.0 nA
     - -14.85 %
     - -0.464 dB
     - 7.11 %
   * - 2, adder diode and copies l 5 at the same W/L
     - 219.7 nA
     - 227.4 nA
     - -13.58 %
     - -0.423 dB
     - 8.18 %
   * - 3, both
     - 211.9 nA
     - 218.8 nA
     - -14.20 %
     - -0.441 dB
     - 8.19 %

The longer input mirror adds gate load at the input and lowers the input pole, which costs gain (past the 0.45 dB aim) and drift. The longer adder mirror slows node C and lifts Q at the low-current trimmed ends, which raises the trimmed overshoot. Both together cut the 300-sample sigma by 7.6 %. If the extracted 30-sample draw kept its ratio to the true sigma, the row would read about 251 nA, still above 245 nA, so none of the three was taken. The largest remaining terms are the int_lossless pMOS pair and the int_lossy pMOS pair, whose lengths set the poles at A and B.

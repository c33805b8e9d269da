Crossings of the corners
========================

The specification's three corners tie process, passives, supply and temperature together: slow_cold is ss with res and cap high at -40 C and 2.97 V, fast_hot is ff with res and cap low at 125 C and 3.63 V. The crossings below pull them apart within the ranges that the specification allows. Every crossing runs at 2.97 V, the low supply end. The trim code at each crossing is the one that the trim bench picks at 27 C and 3.3 V for the same process and passive pair, as a part trimmed at test would carry it.

Each crossing runs the shortest bench of each block: the bias block alone (``benches/bias.sp``, a supply ramp whose reference 100 us after the ramp is read against a second, kicked ramp) and the whole filter's ac and dc benches.

Running the crossings
---------------------

Run them from the project's root::

    make crossings

The command (``benches/crossings.py``) writes a models configuration ``build/crossings/xing_crossings.toml`` with the project's corners and the crossings and no rows, runs the trim bench once for each process and passive pair, then the bias, ac and dc benches at each crossing with its code, and writes the tables below to ``build/crossings/table.txt``. It uses ``signoff sim`` with the biquad core extracted from its layout (``make crossings`` draws it first), two runs at once and one ngspice thread a run, and takes under a minute. It is not part of CI, and it judges its figures against the rows of ``signoff/prism_biquad.limits.toml`` and ``signoff/prism_biquad.toml`` itself. As a check that the code reaches the decks, the ac bench is also run at 27 C and 3.3 V with the picked code, and its f0 must agree with the trim bench's within 0.5 %.

The crossings' figures come from the core extracted with capacitance only, and the bias, input buffer and adder as schematics (transistors, junction areas and the estimated wire loads). The systematic offset and its terms come from the schematic of every block, because the term deck probes devices inside the core, and a DC current does not see the wire loads that the extraction adds. Every figure but the offset at tt and 3.3 V was made by ``make crossings``.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - res and cap
     - temperature
     - supply
   * - ss_high_cold
     - ss
     - high
     - -40 C
     - 2.97 V
   * - ff_low_hot
     - ff
     - low
     - 125 C
     - 2.97 V
   * - ff_high_cold
     - ff
     - high
     - -40 C
     - 2.97 V
   * - ff_high_hot
     - ff
     - high
     - 125 C
     - 2.97 V
   * - ss_low_cold
     - ss
     - low
     - -40 C
     - 2.97 V
   * - ss_low_hot
     - ss
     - low
     - 125 C
     - 2.97 V

The f0 drift is the crossing's f0 over the f0 that the trim bench reads at the picked code at 27 C and 3.3 V. Headroom is the least vds - vdsat of the bias sources and signal copies (the dc bench's ``margin_v``), and the reference start-up is the bias bench's ``iref_pct``.

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - f0 error at 27 C, 3.3 V (%)
     - f0 (kHz)
     - f0 drift (%)
     - DC gain (dB)
     - peaking (dB)
     - offset (nA)
     - supply (uA)
     - headroom (V)
     - reference start-up (%)
   * - ss_high_cold
     - 2
     - 1.37
     - 1072
     - 5.73
     - -0.35
     - 0.23
     - -181
     - 165
     - 1.08
     - 100
   * - ff_low_hot
     - 11
     - 2.73
     - 903
     - -12.11
     - -0.50
     - 0.31
     - 701
     - 184
     - 0.87
     - 100
   * - ff_high_cold
     - 2
     - -0.36
     - 1057
     - 6.08
     - -0.32
     - 0.24
     - 287
     - 158
     - 1.14
     - 100
   * - ff_high_hot
     - 2
     - -0.36
     - 876
     - -12.09
     - -0.56
     - 0.10
     - 449
     - 293
     - 0.72
     - 100
   * - ss_low_cold
     - 12
     - -2.23
     - 1054
     - 7.83
     - -0.32
     - 0.62
     - 19
     - 101
     - 1.13
     - 100
   * - ss_low_hot
     - 12
     - -2.23
     - 857
     - -12.31
     - -0.52
     - 0.31
     - 328
     - 170
     - 0.94
     - 100

Every block works at every crossing. The bias starts on the first ramp (100 %), and the filter holds its DC gain, peaking, drift, headroom and f0 after trim within the rows. Peaking is largest at ss_low_cold (0.62 dB, code 12).

The one row that is missed is the project's trim step (6 % at most). It is missed at ff_low_hot, ss_low_cold and ss_low_hot, the three crossings with res and cap low. It reads 7.27 % for ff with res and cap low (the figure that fast_hot already gives) and 7.45 % for ss with res and cap low, in both cases between codes 14 and 15. The picked codes 11 and 12 lie two and more codes away from that step, and the f0 after trim is at most 2.73 % from 1 MHz. The design note "Trim step above 6 %" covers the step.

The supply current reaches 293 uA at ff_high_hot, where code 2 and 125 C give the largest bias current. The supply current row (300 uA) holds at tt only.

Systematic output offset
------------------------

The dc bench's output offset at the nominal sample (no mismatch) and the default code 0111 grows with the supply. The figures below come from the same command, at the project's three corners and both supply ends. The design note "Systematic output offset" explains its terms.

.. list-table::
   :header-rows: 1

   * - corner
     - offset at 2.97 V (nA)
     - offset at 3.63 V (nA)
     - slope (nA/V)
   * - tt
     - 361
     - 1117
     - 1144
   * - slow_cold
     - 335
     - 997
     - 1004
   * - fast_hot
     - 65
     - 1120
     - 1598

At tt and 3.3 V the same bench reads 747 nA (``signoff sim signoff/prism_biquad.toml dc --corner tt --samples 0 --schematic``). The specification bounds only the offset's sigma over mismatch, so these figures gate nothing.

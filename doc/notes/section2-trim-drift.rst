Section 2 cutoff drifts against section 1 over the trim codes
=============================================================

Without a share copy in its adder, section 2's cutoff fell against section 1's as the trim code lowered the bias. At tt, 27 C and 3.3 V the ratio error read -3.1 to -3.5 % at trim code 0 and -8.1 to -9.2 % at code 15 (the lowest bias), so no single set of counts could hold the ratio within 3 % over the codes that a part may be trimmed to.

Cause
-----

Each X2 carries its P_C share, which follows the trimmed bias, plus the share of the sensor's DC that the adder returns to node A, which does not. In section 1 the adder's ratio of 2 leaves 5 of X2's 25 uA with the sensor. Section 2's ratio-4 adder leaves only 2.5 uA, so its X2 follows the trim more closely than section 1's, and the two cutoffs part as the bias moves.

Fix
---

The adder of section 2 carries a share copy, two thirds of its diode, whose gate follows node C through four long pMOS used as resistors into four MIM units (a corner of 3.3 kHz or lower). At DC it adds about 1.9 uA of the sensor's current to X2, which brings the part of X2 that does not follow the bias near section 1's. Near the second cutoff the gate is held, so X2 still sees the adder's ratio of 4. In second order a transmission gate presets the gate to the adder's bias line, which lies near C's working level, so the gate does not start from vdd after a mode change.

The preset does not hold through the change itself. While X2 starts, node C stays near vdd for some 5 to 15 us, and the chain, whose devices are strongly on with C at vdd, pulls the gate up again. It then settles back through the chain, whose devices are near threshold once C is at its working level. The mode-change bench prints the gate's distance from its settled offset to C 40 us after order4 rises (figure share_shift_mv): 350 to 380 mV at slow_cold in ``signoff sim signoff/prism_biquad4.toml mode_change --corner slow_cold``, and still about 280 mV at the end of that run, 90 us after the rise. Until it settles, the share copy carries little, and section 2's cutoff sits up to about 4 % low, as in the runs without the share copy below. ``iout`` itself settles within the mode_change rows, because the loop holds its DC.

The runs below are ``signoff sim signoff/prism_biquad4.toml cascade_ac --corner tt --samples 0 --at trim_code=0,15`` at 27 C and 3.3 V and the default code 0111 of the full-run bench, section 1 extracted and section 2 a schematic, before the bypass of pcbias2 was added. The runs without the share copy remove it from a scratch copy of the cells and keep the counts, which were picked with it.

.. list-table::
   :header-rows: 1

   * - share copy
     - trim code 0
     - default code
     - trim code 15
     - Q at trim code 15
   * - removed
     - -3.5 to -3.1 %
     - -3.9 to -3.6 %
     - -9.2 to -8.1 %
     - 0.728 to 0.770
   * - in place
     - -1.7 to -1.4 %
     - -0.3 to +0.2 %
     - -1.3 to +1.3 %
     - 0.771 to 0.809

Each cell gives the range over the four fc2 codes. The share copy does not narrow the spread over the process corners, which was within 1 % of tt either way at the default code. Its price is Q: with the sensor's share of X2 as large as section 1's, section 2's Q rises at the low-bias codes as section 1's does (design note "Overshoot at the trimmed fast_hot cold end"), to 0.81 at trim code 15 at tt, above the 0.76 that row mode4_q holds at the default code. The cascade's peaking in the same runs stays at most 0.30 dB.

Section 2 slow to start after second order
==========================================

After order4 rose, ``iout`` took 39.3 us to come within 1 % of its final value at slow_cold with fc2 code 3, against the 40 us of row mode_change_code3. The falling edge settled at once, since section 1 alone then drives the output.

Cause
-----

In second order X2 is clamped to vss. When the clamp lets go, the state diode carries nothing and C2 must charge past the diode's threshold before the loss-cancelling loop and P_C take over. The only current that charges it at first is section 2's share of the sensor's bias, about 10 uA into 161 units of C2 at code 3, and at slow_cold the threshold is highest and the current lowest.

Fix
---

A start-up branch in the lossless integrator injects into X2 from a P_B-biased source of w 24, l 1 through an nMOS switch, while a sense pair holds the switch on. The sense nMOS, a tenth of the X2 diode, is fed by a fifth of a P_B gate, so by the width ratios it pulls the switch's gate low once X2 carries near 5 uA, a fifth of its working current and well below P_C's 20 uA. The sense pair lies in other model bins than the X2 diode and P_B, so this threshold is approximate and was not simulated on its own. In second order a third nMOS on ``on_b`` holds the switch off. In steady fourth-order operation the switch is off, and the sense pair draws a fifth of a P_B gate's current, about 0.5 uA at tt.

Both runs are ``signoff sim signoff/prism_biquad4.toml mode_change --corner slow_cold``, section 1 extracted and section 2 a schematic, the first with the switch removed in a scratch copy of the cells.

.. list-table::
   :header-rows: 1

   * - X2 start-up branch
     - settling after order4 rises, slow_cold, fc2 code 3
   * - removed
     - 39.3 us
   * - in place
     - 11.0 us

Section 1's reference and X2 move by under 0.4 % in either run, so the branch changes only section 2's own charging.

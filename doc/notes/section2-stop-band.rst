Section 2 stop band limited by its bias line
============================================

With P_C's gates on pbias2, section 2's response levelled off near -17 to -24 dB above about 2 MHz at every code, and the cascade's stop band at ten times the second cutoff fell short of 55 dB at the low cutoffs. An ideal pair gives 80, 74, 68 and 60 dB at codes 0 to 3.

Cause
-----

pbias2 is a high-impedance line. It carries section 1's signal, because its master sinks into the macro's ``iref_n`` copy, whose drain follows nbias, and it carries section 2's own signal through the gate-drain overlaps of the P_B gates at node B. P_C's eight gates sit on the same line and inject what it carries at node C. The ratio-4 adder copies node C four times to ``iout`` with no integrator between, so this path bypasses both of section 2's states and sets a floor under its response.

Fix
---

P_C takes a line of its own, pcbias2, from a master fed through a low-pass from pbias2: eight high-po resistors of 135 um (about 510 kohm) into four MIM units (6.5 pF), a corner near 50 kHz. The filtered line drives a half-width P_B gate into a half-width N_A diode, whose copy feeds the pcbias2 master, a half-width P_B diode. P_C's gates therefore see the master's low impedance rather than the filter's, and they recover at once from the kick when node C leaves vdd at a mode change.

Both runs below are ``signoff sim signoff/prism_biquad4.toml cascade_ac --corner tt`` at 27 C and 3.3 V, section 1 extracted and section 2 a schematic, with the final capacitor counts. The first run ties P_C's gates back to pbias2 in a scratch copy of the cells.

.. list-table::
   :header-rows: 1

   * - P_C gates on
     - code 0
     - code 1
     - code 2
     - code 3
   * - pbias2
     - 65.6 dB
     - 58.9 dB
     - 52.6 dB
     - 47.0 dB
   * - pcbias2, filtered
     - 87.0 dB
     - 79.7 dB
     - 72.5 dB
     - 65.3 dB

Without the filter the ratio also reads 1.6 to 3.3 % high, because the feedthrough adds to the response near the cutoff. The counts were picked with the filter in place.

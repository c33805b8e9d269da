Capacitor counts of section 2
=============================

Section 2 sets its cutoff with whole cap_mim_m3_1 units of 28 um, switched in groups by the fc2 pins (cells/section2_capacitors.py writes both arrays from its count table). The counts below were picked from ac runs of the whole cascade at tt, 27 C, 3.3 V and the default trim code 0111, with the four blocks of section 1 extracted from their layouts and section 2 as a schematic with its estimated wire loads.

.. list-table::
   :header-rows: 1

   * - fc2 code
     - nominal ratio
     - C1 units
     - C2 units
     - C2/C1
   * - 0
     - 1.00
     - 4
     - 61
     - 15.3
   * - 1
     - 0.71
     - 9
     - 84
     - 9.3
   * - 2
     - 0.50
     - 15
     - 116
     - 7.7
   * - 3
     - 0.35
     - 24
     - 162
     - 6.8

The counts are far from proportional. The gate loads on X1 and X2, the wiring and the lags of nodes A, B and C stay fixed while the units change, and the lags raise Q most where the section is fastest. C2/C1 therefore falls from 15.3 at code 0 to 6.8 at code 3, and C1 grows six times while C2 grows less than three times. One C1 unit moves Q by about 6 % at code 0, and one C2 unit moves the ratio by about 2 %, so C1 cannot be trimmed finely there. The X1 diode and its copy are 68 um wide, 2.4 times section 1's, which lowers t1 until four units give Q near 0.707 at code 0. Without it Q would sit near 0.77 there, above section 1's, because the ratio-4 adder's diode carries only 2.5 uA and slows node C.

Method
------

Each picking run is one ngspice session on the cascade fixture. It runs op and ac (100 Hz to 100 MHz, 100 points a decade) with order4 low, so section 1 alone drives the bench load, and then, with order4 taken high by ``alter``, op and ac at each fc2 code in turn. Section 2's input diode has the load diode's size and XMS2 is the same device as XMS1, so section 2's own response is the ratio of the fourth-order load current to the second-order one. Every op refuses a bias reference below 5 mV, and the sensor resistor is returned to the pin voltage before the ac runs, so exactly 10 uA enters the pin.

The -3 dB frequency of each response is taken against its own 1 kHz value, and the ratio is section 2's over section 1's. Q is the fitted Q of a second-order low-pass with a pure delay, K exp(-s tau) / (1 + s / (w0 Q) + (s / w0)^2), fitted to section 2's complex response from 100 Hz to 1.5 times its cutoff by least squares on the relative error. The fit leaves an rms residue of 0.06 to 0.45 %, and the same fit gives section 1 alone a Q of 0.721 (0.701 with section 1 as a schematic). The fit was a design-time script, and the rows mode4_ratio and mode4_q measure the same figures on their own benches.

Each run is ``signoff sim CONFIG pick --corner CORNER``, with a scratch configuration that includes the fourth-order limits and lists the four blocks of section 1 with their layouts, as the models configuration does. The macro runs with ``--schematic`` only where a figure says so. The second pick used the row bench itself, ``signoff sim signoff/prism_biquad4.toml cascade_ac --corner CORNER --samples 0 --at temp=27 --at vdd=3.3``, whose figures ratio_error_pct and section2_q are those of the rows.

Wire loads
----------

The bench-side subcircuit section2_wires puts 20 fF on each net between section 2's devices and on its bias and steering nets, as the macro's own estimates do. The X1 and X2 leads leave an array of 184 units and their dummies, some 1.75 times the side of the macro's 8 by 8 array, whose drawn leads and transistor wiring extracted about 120 fF on x1 and 180 fF on x2 beyond the units' straps, so X1 takes 200 fF and X2 300 fF. Each MIM unit also carries 21 fF on its top plate (the strap that the macro's drawn units extract, design note "Top-plate wiring counted as capacitance") and each switched unit 14 fF on its bottom plate, both written by the generator.

Results
-------

The counts were picked twice. The first set (C1 4, 8, 14, 23 and C2 59, 81, 114, 161) was picked before pcbias2 had its bypass (design review, entry 57). The bypass changes how P_C's gates couple into node C, and it moved the ratio at tt to +4.9, +3.9, +2.3 and +1.2 % with Q of 0.712, 0.702, 0.696 and 0.697. The second pick took the partial derivatives of the ratio and of ln Q against ln C1 and ln C2 from two runs at tt, one with about 13 to 25 % more C1 units and one with 10 % more C2 units, solved for each code, rounded to whole units and checked at the three process corners at 27 C and 3.3 V. Per 1 % more units at code 0, the ratio moves by +0.01 % for C1 and -1.2 % for C2, and Q by +0.28 % for C1 and -0.72 % for C2.

The table below gives the final counts in the full run of ``signoff/prism_biquad4.toml`` (rows mode4_ratio and mode4_q, section 1 extracted, section 2 schematic, default trim code, each corner at its own temperature and supply).

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 ratio, Q
     - code 1 ratio, Q
     - code 2 ratio, Q
     - code 3 ratio, Q
     - stop band at code 3
   * - tt
     - +0.88 %, 0.696
     - -0.01 %, 0.715
     - +0.44 %, 0.708
     - +0.53 %, 0.708
     - 65.3 dB
   * - slow_cold
     - +0.03 %, 0.673
     - -0.83 %, 0.711
     - -0.27 %, 0.715
     - +0.05 %, 0.723
     - 64.9 dB
   * - fast_hot
     - +0.80 %, 0.716
     - -0.20 %, 0.716
     - +0.03 %, 0.698
     - -0.22 %, 0.690
     - 66.5 dB

The ratio moves by at most 1.1 % between corners, and Q stays between 0.673 and 0.723. The counts hold only against the extracted section 1. With section 1 as a schematic it reaches -3 dB some 2 % higher, at 1032.5 kHz against 1010.6 kHz at tt with the first counts, which moves every ratio by about -2 %.

The first proportional counts (C1 4, 6, 8, 11 and C2 60, 85, 120, 171) gave +1.0, -2.5, -4.1 and -5.4 % with Q of 0.77, 0.71, 0.65 and 0.61 at tt in the same kind of run, before any of the changes below.

Circuit changes
---------------

Four failures met while picking the counts changed section 2, and each moved the counts. They are described in the design notes "Section 2 mode change kicks section 1's reference", "Section 2 stop band limited by its bias line", "Section 2 slow to start after second order" and "Section 2 cutoff drifts against section 1 over the trim codes". The bypass of pcbias2, added after the review for the noise, moved them once more.

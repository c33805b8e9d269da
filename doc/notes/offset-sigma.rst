Offset sigma near its limit on the extracted core
=================================================

The first whole run on the extracted core read an output offset sigma of 312 nA over the row's 30 mismatch samples, against the specification's 300 nA. The same 30-sample row had read 229 nA and then 262 nA on the schematic, and nothing in the extraction changes a DC current.

Cause
-----

The design itself sat too close to the limit, and the 30-sample figure only showed it. A 300-sample run of the dc bench on the extracted core (``signoff sim signoff/prism_biquad.toml dc --corner tt --samples 300``) gave 281 nA. A 30-sample sigma scatters by about 13 %, and any change of the netlist (more MIM instances, the extracted devices) moves every draw, so the row could read anything from about 240 to 330 nA.

A sensitivity run on the schematic at tt shifted the threshold of each device by 1 mV, read the load current, and weighted each shift by the device's Pelgrom sigma (8.2 mV um for the nMOS and 12 mV um for the pMOS of the PDK's mismatch model, which varies the threshold only). It gave 268 nA in all, with these terms for each pair:

.. list-table::
   :header-rows: 1

   * - devices
     - before
     - after
   * - int_lossless pMOS pair (B diode and X2 copy)
     - 122 nA
     - 104 nA
   * - input mirror
     - 118 nA
     - 93 nA
   * - int_lossy pMOS pair (A diode and X1 copy)
     - 108 nA
     - 92 nA
   * - int_lossless nMOS diode and loss-cancelling copy
     - 101 nA
     - 68 nA
   * - int_lossy nMOS diode and copy out
     - 90 nA
     - 60 nA
   * - adder feedback and output copies
     - 77 nA
     - 77 nA
   * - bias masters (nbias and the pMOS copy into it)
     - 76 nA
     - 76 nA
   * - all devices, root sum of squares
     - 268 nA
     - 222 nA

For a mirror driven at a fixed current, the output error from threshold mismatch scales as 1/L whatever the width, so only longer devices help. The pMOS pairs and the input mirror set the poles at A, B and the input, so they were lengthened only a little. The nMOS pairs drive the state nodes X1 and X2, where their gate capacitance adds to C1 and C2 and makes no new pole, so they were lengthened most.

Fix
---

.. list-table::
   :header-rows: 1

   * - devices
     - before
     - after
   * - int_lossy pMOS pair
     - w=34 l=6
     - w=39 l=7
   * - int_lossless pMOS pair
     - w=43 l=6
     - w=49.5 l=7
   * - int_lossy nMOS pair
     - w=13 l=8
     - w=28 l=12
   * - int_lossless nMOS diode and copies
     - w=17 l=8
     - w=25.5 l=12
   * - input mirror and the bench's load diode
     - w=24 l=4
     - w=30 l=5

The pMOS pairs, the int_lossless nMOS and the input mirror keep their W/L, so their Vov and headroom stay as they were. The int_lossy nMOS pair is wider than its W/L would keep, because its larger gate capacitance raised the loaded Q, and its gm sets t1. The MIM unit went from 28.2 um to 28.0 um to bring f0 back. After the resizing, the extracted core read f0 1008 kHz and peaking 0.31 dB at tt (``signoff sim signoff/prism_biquad.toml ac --corner tt``), and the 300-sample dc run gave 229 nA. The datasheet's row table gives the current figure of row offset_sigma.

Input buffer array
==================

The sensor diode XMD and its 1:1 copy XMC are each 120 um wide in 16 gates of 7.5 um by 5 um, drawn as eight two-gate units. ``layout/input_buffer.py`` places them in four rows of four active units inside one vss tap ring, with a dummy unit at each end of every row.

Rows
----

Rows 1 and 3 (from the bottom) run ABBA and rows 2 and 4 run BAAB, where A is a diode unit and B a copy unit. Every column of units therefore holds two of each, and both devices share one centroid in x and in y, which cancels a linear gradient in either direction. Each device also has four units at a row end, next to a dummy, and edge effects fall on both alike.

.. list-table::
   :header-rows: 1

   * - row
     - units
   * - 4
     - dummy, B, A, A, B, dummy
   * - 3
     - dummy, A, B, B, A, dummy
   * - 2
     - dummy, B, A, A, B, dummy
   * - 1
     - dummy, A, B, B, A, dummy

Wiring
------

Each row carries its own iin and out tracks on met2 above its diffusion. The iin tracks run out past the ring on the left and are joined there by a met2 column, and the out tracks likewise on the right. The block has no met3 or higher metal, so the macro can route across it on met3.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - label (um)
   * - iin
     - met2
     - (0.30, 14.30)
   * - out
     - met2
     - (71.03, 15.20)
   * - vss
     - met1 of the tap ring
     - (1.25, 2.00)

The block measures 71.33 by 58.40 um. Its width and its port labels are those of the earlier two-unit block, because the rows have the same length and the labels stay on the bottom row. Only its height grew.

Sign-off
--------

``signoff run signoff/prism_biquad_buffer.toml -j 2`` ends SIGNOFF PASS. Both DRC decks report no error, 32 devices and 3 ports match in LVS, and buffer_dc_gain reads -0.17 dB at tt, -0.18 dB at slow_cold and -0.21 dB at fast_hot.

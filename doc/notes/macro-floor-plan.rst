Floor plan of the filter macro
==============================

``prism_biquad`` is the whole filter drawn as one macro. ``layout/prism_biquad.py`` reads the four block GDS files from ``build/gds``, places each as an instance of its cell, joins their ports by straight straps and closes a vdd and a vss ring around them. It takes every block's size from its bounding box and every port from its label when it runs, so you rebuild the macro after any change to a block by running the script again (``$PYTHON_EXE layout/prism_biquad.py``).

Placement
---------

The blocks are stacked from the bottom: the bias, the output adder with the input buffer to its right, and the core. Their left edges line up 8 um right of the vdd ring, and the strip between holds one met3 column for each of the nets pbias, nbias, c and a, at a 1.5 um pitch from the blocks outward.

The bias is mirrored about the x axis, so its trim pins face the bottom edge and its nbias and pbias columns face the blocks above. The buffer is mirrored about the y axis, so its output faces the adder and ``iin`` faces the right edge. The core is at the top, so no strap comes near its MIM array and only the ring passes above it.

Straps
------

Every port on a block's left edge leaves on met2 at its label, runs to its net's column and drops a via2 there. The columns carry the nets on met3 between the ports they join.

.. list-table::
   :header-rows: 1

   * - net
     - ports joined
     - route
   * - a
     - buffer ``out``, core ``in``, adder ``fb``
     - met2 track above the adder and buffer, a met3 riser in the 4 um gap between them, the core's own met3 column carried down to the track, and the channel column down to ``fb``
   * - c
     - core ``out``, adder ``in``
     - channel column
   * - nbias
     - bias ``nbias``, core ``nbias``
     - met3 up out of the bias, a met2 track in the gap above it, channel column
   * - pbias
     - bias ``pbias``, adder ``pbias``, core ``pbias``
     - as nbias, one track higher

The vss ring is outside, the vdd ring inside, each 2 um wide with a 1 um gap and whole on met4, with met3 under the left and right sides for the blocks' ties and via3 between the two (design note "Supply pins in the LEF abstract"). The core's and the adder's met1 tap rings are tied at their supply labels by a via1 and a met2 stub to the left rings, the buffer's vss ring to the right vss ring, and the bias's met3 supply columns run down onto the bottom of both rings through via3. The macro adds no tap, so vss stays the only substrate tie, and every thick-oxide marker is the blocks' own.

Before it writes the GDS, the script checks every strap against the metal of the blocks and of the other nets on the same layer (0.3 um on met1 and met2, 0.4 um on met3 and met4). A strap that comes near a shape of a block other than its own port fails the script with both boxes printed, which is how you find out that a block's port has moved behind other wiring. The check sees no missing via, so an open shows only in LVS (design note "Open between the adder's feedback and node A").

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - edge
   * - vdd
     - met4, the whole inner ring
     - every side
   * - vss
     - met4, the whole outer ring
     - every side
   * - iin
     - met2
     - right
   * - iout
     - met2, above the buffer
     - right
   * - trim0 to trim3
     - met3
     - bottom
   * - iref_p, iref_n
     - met2
     - left

Every strap is clipped to the vss ring's outer edge, so the pins end on the macro's outline (design note "Pin wires past the macro's edge").

LEF abstract and picture
------------------------

``layout/lef.tcl`` reads the macro into Magic, takes the port order from ``cells/prism_biquad.spice`` and writes ``build/lef/prism_biquad.lef`` with every detail but the pins hidden under obstructions. Run it from the project's root::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl

``$PYTHON_EXE layout/plot_layout.py build/gds/prism_biquad.gds doc/plots/layout.png`` writes the picture, with the block names, the pin names and a scale bar. Both stop with an error when ``PDK_ROOT`` is unset.

Sign-off
--------

With the blocks as committed when this was last written (the core 269.63 by 358.70 um, the input buffer 71.33 by 58.40 um and the bias 269.06 by 72.90 um), the macro measures 301.26 by 512.00 um (0.1542 mm2). ``signoff run signoff/prism_biquad_macro.toml`` ends SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC
     - no error in the PDK's KLayout deck and in Magic's full rules
   * - LVS
     - 160 devices and 10 ports match, in the schematic's port order
   * - LEF
     - size, 10 pins and no metal outside a PIN or OBS
   * - macro_peaking (at most 1.0 dB)
     - 0.027 dB at tt, 0.023 dB at slow_cold, 0.035 dB at fast_hot

The ac bench of this configuration leaves out the estimated wire loads between the blocks, because the macro's extraction holds the real ones (5246 fF of wiring in all, the MIM array's included).

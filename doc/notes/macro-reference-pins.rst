Reference pins of the macro
===========================

The bias block brings ``iref_p`` and ``iref_n`` out on met3 columns beside those of nbias and pbias, at x = 18.5 and 14.0 um in the macro, and the macro takes both to its left edge on met2.

Route
-----

Each of the four bias columns rises on met3 out of the bias's top edge to its own met2 track in the 4.5 um gap under the adder. The tracks are 0.75 um apart, so each via2 pad clears the tracks beside it by 0.35 um. nbias and pbias turn left to their channel columns as before, and the reference pins run on to the left edge under the channel's met3 columns and the rings.

.. list-table::
   :header-rows: 1

   * - net
     - track above the bias (um)
     - end
   * - nbias
     - 1.00
     - channel column at x = 10.0 um
   * - iref_p
     - 1.75
     - left edge
   * - pbias
     - 2.50
     - channel column at x = 11.5 um
   * - iref_n
     - 3.25
     - left edge

Pins
----

Both pins are labelled on met2 0.5 um inside the edge, and ``layout/lef.tcl`` marks them as signal outputs. Magic writes each as its met2 track from the edge to the via over its column.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - rectangle (um)
   * - iref_p
     - met2
     - 0.000 81.450 18.360 81.850
   * - iref_n
     - met2
     - 0.000 82.950 13.860 83.350

With them, ``signoff run signoff/prism_biquad_macro.toml -j 2`` matches 160 devices and 10 ports in LVS, in the schematic's port order, and the ``lef`` check counts 10 pins.

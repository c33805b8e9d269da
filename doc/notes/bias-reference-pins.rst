Reference pins of the bias block
================================

The bias block sources iref_p from one P_B unit on pbias (XMRPA, XMRPB) and sinks iref_n into one N_A unit on nbias (XMRNA, XMRNB), for a second filter section. Each copy is drawn in the row of its own master, so it sees the master's geometry and neighbours.

Rows
----

.. list-table::
   :header-rows: 1

   * - row
     - units
   * - PU mirror (P_B)
     - dummy, nbias, pbias, iref_p, dummy
   * - master (N_A)
     - dummy, nbias, iref_n, dummy

The pbias diode sits at the centre of the mirror row with one copy on each side. The master row keeps its place above the K row at the left edge. The mirror row no longer fits beside it, so it is stacked above the master row against the right edge, where its rail meets the vdd column. The ladder and the switch area move up by 11.4 um, and the block keeps its width of 269.06 um while its height grows from 61.5 um to 72.9 um.

Ports
-----

iref_p and iref_n leave on met3 columns beside those of nbias and pbias. Every column runs from the bottom edge to its highest track and is labelled at y = 0.5 um.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - x (um)
   * - iref_n
     - met3
     - 1.0
   * - nbias
     - met3
     - 2.5
   * - pbias
     - met3
     - 4.0
   * - iref_p
     - met3
     - 5.5

The trim, vdd and vss columns keep their x and are labelled 0.5 um below the new top edge, at y = 72.4 um.

Sign-off
--------

In ``signoff run signoff/prism_biquad_bias.toml`` both DRC decks report no error, 51 devices and 10 ports match in LVS, and the startup row reads 100 % at all three corners. The planted ladder fault still breaks LVS, and the planted start-up fault still holds the bias near 0 % in the startup bench at tt.

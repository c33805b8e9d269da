Ladder resistor unit
====================

Every strip of the bias block's trim ladder is one straight res_high_po unit of w 0.69 um and l 135 um, drawn by ``resistor()`` in ``layout/units.py`` as the PDK's Magic generator draws a 0.69 um device. The strip has no bend, so the drawn length is the schematic's.

Drawing
-------

The body is the stretch of poly under the resistor marker (66/13), exactly l long. Each head continues the poly 2.08 um beyond the body and holds one licon slot of 0.19 by 2.0 um, which starts at the body's end. li and met1 cover the head from 0.08 um inside the body to the poly's end, and mcon cuts at a 0.36 um pitch join them.

.. list-table::
   :header-rows: 1

   * - layer
     - GDS
     - extent
   * - poly
     - 66/20
     - body and both heads, 0.69 um wide
   * - resistor marker
     - 66/13
     - the body only
   * - npc
     - 95/20
     - the poly grown by 0.095 um
   * - psdm
     - 94/20
     - the poly grown by 0.11 um
   * - rpm
     - 86/20
     - 1.27 um wide, 0.2 um beyond the poly's ends
   * - licon
     - 66/44
     - one 0.19 by 2.0 um slot in each head

Extracted device
----------------

Magic writes the unit as::

    X0 a b vss sky130_fd_pr__res_high_po_0p69 l=135

It picks the fixed-width subcircuit of the 0.69 um bin and writes no ``w``. It reads the body as 0.08 um shorter at each end, where the head's poly meets the marker, and adds the 0.16 um back, so ``l`` equals the marker's length. In the PDK's combined library ``sky130_fd_pr__res_high_po_0p69`` calls ``sky130_fd_pr__res_high_po`` with w 0.69, so the extracted unit and the schematic's ``sky130_fd_pr__res_high_po w=0.69 l=135`` simulate alike (64.11 kohm each at tt, 27 C, in one ngspice operating point).

A script that reads the ladder unit from the extracted bias netlist must therefore accept the name ``sky130_fd_pr__res_high_po_0p69`` and take w as 0.69 from that name. The 18 strips of the drawn ladder (16 units and 2 dummies) all appear in that form.

The unit alone is clean in the PDK's KLayout deck and in Magic's full rules, and it matches a one-resistor schematic (``signoff extract`` and ``signoff run --only drc,lvs`` on a scratch configuration).

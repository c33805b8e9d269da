Residual loss of the lossless integrator is positive
====================================================

The plan expected the lossless integrator to be over-cancelled, with a residual loss e of 0 to -2 % at every corner, because the loss-cancelling copy and the pMOS copy into X2 sit at larger Vds than their diodes. The model bench and the core bench measured the opposite sign, on the schematic and on the first extracted core alike (+0.53 % at tt and the default code). The datasheet's row table gives the current figures of rows loss_residue and loss_residue_mismatch, which measure e on the core bench.

Cause
-----

The plan's estimate took e from the ratio of DC currents, where the loss-cancelling copy carries 0.79 % more than the B diode. The small-signal loss also counts the output conductances that load nodes B and X2. An operating point of the whole filter at tt on the schematic (hand run of a deck that prints the devices' gm and gds) gave:

.. list-table::
   :header-rows: 1

   * - node
     - diode gm
     - gds on the node
     - copy gm
     - copy ratio
   * - B (pMOS diode, copy into X2)
     - 105.77 uS
     - 0.70 uS (diode 0.32, P_B 0.25, loss copy 0.07, X1 copy 0.06)
     - 106.15 uS
     - 0.99704
   * - X2 (nMOS diode, loss-cancelling copy)
     - 98.44 uS
     - 0.43 uS (diode 0.12, pMOS copy 0.30)
     - 98.64 uS
     - 0.99767

The product of the two ratios is 0.99472, so e = +0.53 %, which is the figure that the model bench fitted at that time. The larger Vds of the copies raises their gm by 0.56 % together, and the conductances at B and X2 take away 1.09 %.

Fix
---

None is needed for any row. A positive e keeps int_lossless stable on its own, lowers the DC gain by about 0.02 dB (H0 = k_o / (k_f + e) with k_f near 2), and moves Q by less than 0.1 %, because Q is first-order insensitive to e when t1 is well below t2. The error budget of the datasheet carries the loss term, and the rows loss_residue and loss_residue_mismatch hold e within +/-3 % at the default code at every corner and in every sample. Note that e is measured only at the default code and at the picked codes. When the core was first drawn, e at fast_hot fell as the code rose (+0.81 % at code 7 and +0.24 % at code 11 with the core extracted, and +0.10 % at code 12 on the schematic), so e may cross zero near codes 13 to 15 there, which has not been run. A small negative e would still leave the loop stable, since it holds while e > -k_f. The comment beside the loss-cancelling copy in the int_lossless cell now states the measured sign.

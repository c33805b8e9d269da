iout across the taller input buffer
===================================

Once the input buffer was redrawn as eight units a device, ``layout/prism_biquad.py`` stopped with ``iout at 114.13 um would cross the input buffer, whose top is at 142.80 um``, and no macro was written.

Cause
-----

The buffer is placed right of the adder with the same bottom edge, and ``iout`` left the adder's ``out`` label on met2 straight through the right edge, over the buffer. That held while the buffer (18.20 um) was lower than the adder's output (29.73 um above the adder's bottom). The buffer now stands 58.40 um high, so the met2 strap would have run into the buffer's own met2 tracks and its ``iin`` column.

Fix
---

The buffer holds no met3 or higher metal, so ``iout`` now crosses it on met3. It leaves the adder on met2, rises through a via2 0.9 um left of the buffer (right of the ``a`` riser in the gap between the adder and the buffer), runs over the buffer on met3, and drops through a second via2 0.9 um right of it. From there it runs on met2 through the rings to the right edge, because the rings' sides are met3 and met4.

The core now stands on the buffer's top instead of the adder's, 23.27 um higher, and with the taller bias block the macro measures 301.26 by 512.00 um (0.1542 mm2). The strip between the adder's top and the core is empty. The script's clearance check passes all 107 straps, and ``signoff run signoff/prism_biquad_macro.toml -j 2`` ends SIGNOFF PASS.

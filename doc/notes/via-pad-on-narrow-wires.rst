Via enclosure at the end of a narrow wire
=========================================

In the first drawing of the bias block, the KLayout deck reported 4 via.5a errors and Magic 16 via.5a-via.4a errors, all at the four trim pins, where each pin's met1 jog meets its via stack up to met3.

Cause
-----

The jog is a 0.3 um met1 wire and its via sat at the wire's end, so the met1 around the 0.15 um via was 0.075 um on three sides, under the 0.085 um needed on two adjacent sides.

Fix
---

Every via stack of the block script carries its own 0.32 um square of met1. Both decks then report zero errors (``signoff run signoff/prism_biquad_bias.toml``).

Open between the adder's feedback and node A
============================================

In the first assembly of the macro, LVS reported 29 nets in the layout against 27 in the schematic. Node ``a`` was split in two: the adder's feedback copy (one merged pfet drain) stood alone, and the buffer's copy, the core's input and the rest of ``a`` formed the other part, which also left ``xcore/b`` unmatched.

Cause
-----

The feedback port reaches node A through the channel left of the blocks: a met2 stub from the adder's ``fb`` label to the channel's ``a`` column, a met3 column up to the track above the adder and buffer row, and the met2 track on to the buffer's output and the core's input. The script drew the via2 at the track's far end and at the core's input column, but not where the track meets the ``a`` column, so the column ended on met3 over a met2 track that it did not touch. The clearance check of the script sees only metal that comes too near, never a missing cut.

Fix
---

The script places a via2 with its met2 and met3 pads at the column end of the track, as at every other column end. ``signoff extract signoff/prism_biquad_macro.toml prism_biquad`` then matches the layout to the schematic, and ``signoff run signoff/prism_biquad_macro.toml --only drc,lvs,lef`` reports 113 devices and 8 ports matched.

Headroom replicas on nets the fixture does not have
===================================================

With the input buffer and the adder drawn, the drift command's headroom replicas of the input copy and the output copy read the nets iin and iout. Every drift sweep then failed its operating point with "singular matrix: check node xdut.iin".

Cause
-----

The drift command renames the nets of the replica file into the fixture's filter by putting ``xdut.`` in front of them. iin and iout are the fixture's own top-level nets, the pins of the filter instance, so ``xdut.iin`` and ``xdut.iout`` were new nets that nothing drove.

Fix
---

The renaming keeps vdd, ground, iin and iout as they are. pytest checks the renaming of each kind of net.

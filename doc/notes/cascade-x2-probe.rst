Section 1's X2 probed inside prism_biquad4
==========================================

The first mode-change bench instantiated ``prism_biquad4`` as ``XDUT`` and copied section 1's X2 into its replica from ``xdut.xmacro.xcore.xlossless.x2``. Every run on the extracted macro stopped at its operating point with "Transient op failed, timestep too small".

Cause
-----

The extracted core is flat, and its state net is ``xlossless_x2``. signoff renames a probe such as ``xcore.xlossless.x2`` to the extracted name only where the core is a top-level instance, so inside ``prism_biquad4`` the probe named a new net that nothing drove, and the replica's ideal copy hung on it.

Fix
---

``benches/mode_change.sp`` and ``benches/cascade_startup.sp`` wire the macro's four blocks and the cascade's own blocks at the top level, as ``benches/blocks.spice`` does for the second-order filter, and probe ``xcore.xlossless.x2`` and ``xbias.ref``. pytest checks that both decks' instances are those of ``prism_biquad4`` with its macro opened, and that they load the fixture's wires. The bias reference ``ref`` is a net of the flat bias netlist, so the decks on the fixture read it as ``xdut.xmacro.xbias.ref``.

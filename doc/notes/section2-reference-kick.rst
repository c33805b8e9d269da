Section 2 mode change kicks section 1's reference
=================================================

The first section 2 turned its bias masters off in second order, as every other source of the section. The mode-change bench then showed section 1's reference moving by -12 to +17 % and section 1's X2 by about 7 % at each edge of order4, before both recovered within a few microseconds. Section 1 carries the signal in both modes, so the kick reached ``iout`` directly.

Cause
-----

The nbias2 master is fed from the macro's ``iref_p`` copy, and the pbias2 master sinks into its ``iref_n`` copy. With a master off, its copy has no load, so it falls out of saturation and its drain runs to its own rail. Each copy's gate sits on section 1's pbias or nbias, and the drain swing of about 2 V couples through the copy's gate-drain capacitance into that line. The reference and every source of section 1 follow the line until the bias block's loop restores it.

Fix
---

Both masters stay fed in second order, so the copies never leave saturation. Only N_A's line is switched, by a series nMOS from the nbias2 master with a pull-down to vss on ``on_b``. P_B and P_C keep their gate bias and carry only leakage, because with X1 and X2 clamped nothing at B or C sinks their current. Keeping the masters fed also keeps the filtered pcbias2 line charged (design note "Section 2 stop band limited by its bias line"), which would otherwise need several of its 3.3 us time constants after every change to fourth order.

The cost is about 15 uA in second order. Row mode2_supply reads 201.1 uA at tt (full run of ``signoff/prism_biquad4.toml``, section 1 extracted, section 2 schematic), against 186.2 uA for the macro alone with its reference pins open (the iref bench of ``signoff/prism_biquad.toml``).

With the masters fed, the mode-change bench (``signoff sim signoff/prism_biquad4.toml mode_change``, section 1 extracted, section 2 schematic) reads section 1's reference within 99.7 to 100.4 % and its X2 within 99.9 to 100.4 % of their settled values through both edges, and ``iout`` settles within 1 % in 5.7 us at fast_hot with trim code 15 and 11.0 us at slow_cold with fc2 code 3.

Resistor implant spacing between ladder strips
==============================================

The first drawing of the trim ladder placed its 18 strips at a 1.6 um pitch, each with its own rpm box. The PDK's KLayout deck reported 17 rpm.2 errors (rpm spacing under 0.84 um), one between each pair of neighbours. Magic's full rules reported none.

Cause
-----

Each unit's rpm box is 1.27 um wide, the layer's minimum width, so neighbouring boxes stood 0.33 um apart. Magic rebuilds rpm from the resistor layers and merges it across such gaps, while the KLayout deck checks the drawn layer.

Fix
---

The block script draws one rpm box over the whole ladder, as the kit's generator does for an array of strips. Both decks then report zero errors (``signoff run signoff/prism_biquad_bias.toml``).

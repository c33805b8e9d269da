Contact spacing lost to grid snapping
=====================================

When the int_lossless nMOS fingers went to 6.375 um, both DRC decks reported 34 licon.2 errors (contact spacing under 0.17 um) along the source and drain strips of that row.

Cause
-----

The layout script centred a column of contacts between the strip's ends and snapped every contact to the 5 nm grid on its own. With a 6.375 um finger the first centre fell on a half grid step, so neighbouring contacts snapped in opposite directions and some gaps became 0.165 um.

Fix
---

The script snaps the first contact once and places the rest a whole pitch apart, so every gap stays 0.17 um. Both decks report zero errors at every finger width of the core.

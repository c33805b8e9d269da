Magic scripts that fail without an exit status
==============================================

The first LEF script stopped at its check that the macro's cell had been read, printed ``Error parsing "layout/lef.tcl": can't use non-numeric string as operand of "!"`` and still left Magic with exit status 0, so a make target built on it would have gone on without an abstract.

Cause
-----

Magic reports an error in a script that it sources from the command line and then carries on, and ``quit`` or the end of input gives status 0. In Magic 8.3 ``cellname list exists NAME`` returns the cell's name, or 0 when there is none, not a Boolean, so ``!`` cannot be applied to it.

Fix
---

``layout/lef.tcl`` compares the result with ``eq 0``, runs every step inside ``catch`` and leaves through ``exit 1`` with a message beginning ``lef: error:`` on any failure. A missing ``PDK_ROOT``, a technology other than sky130A, a missing GDS and a port list other than the schematic's each end the script with status 1, which was tried with ``PDK_ROOT`` unset and from a folder without the GDS.

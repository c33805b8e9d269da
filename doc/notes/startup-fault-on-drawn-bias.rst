Start-up fault not caught once the bias was drawn
=================================================

The planted start-up fault wired the injector's drain to ref in the bias schematic. Once the bias block was listed with its layout in the models configuration, the faults check reported that no item of the startup row went from pass to fail.

Cause
-----

The models configuration simulates the drawn bias, extracted by Magic, and not its schematic, so a fault planted in the schematic alone changed nothing that ran.

Fix
---

The fault is now a slip that is made in the schematic and the layout alike: the gates of the start-up pull-up stack are tied to vdd instead of vss, so the pull-up stays off and the injector never conducts. The row startup catches it at every corner.

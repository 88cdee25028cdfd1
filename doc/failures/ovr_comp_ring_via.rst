Over-range comparator string ring tie short of Metal1
======================================================

Failure
-------

The first drawing of the over-range comparator failed the drc check of ``signoff run
signoff/ovr_comp.toml`` with two V1.c1 and twelve V1.c violations (Metal1 enclosure of Via1) at
the left side of the threshold string's guard ring, where its two VSS lanes drop to the ring.

Cause
-----

The ring is drawn with Metal1 only, so that the resistor heads' Metal2 risers can cross it, and
its Metal1 bar is narrower than the 0.2 um Via1 of the tie.

Fix
---

Each tie gets a 0.42 um Metal1 pad under its via. The drc check passes with zero errors.

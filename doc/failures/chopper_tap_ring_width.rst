Chopper tap rings too narrow for the thick-oxide marker
=======================================================

Failure
-------

The first full chopper layout, with tap rings drawn by the kit's
``sg13g2::guard_ring`` at its minimum diffusion width (0.3 um), failed the drc
check of ``signoff run signoff/chopper.toml --only drc,lvs`` with five TGO.f
violations (ThickGateOx narrower than 0.86 um) on the rings.

Cause
-----

Magic writes the ThickGateOx marker over hv tap diffusion grown by 0.27 um a
side. Over a 0.3 um ring that is 0.84 um, and the minimum-width rule in Magic's
GDS output did not widen it everywhere.

Fix
---

Every ring is drawn 1 um wide (``diff_width 1.0``). The wider ring then needed
more NWell around the well ties (see "Chopper well ties short of NWell
enclosure").

Chopper well ties short of NWell enclosure
==========================================

Failure
-------

After the chopper's tap rings were widened to 1 um, the drc check of ``signoff
run signoff/chopper.toml --only drc,lvs`` reported eight NW.e1 violations
(NWell enclosure of an N+ tie in ThickGateOx less than 0.62 um) on the two
PMOS well rings.

Cause
-----

``sg13g2::guard_ring`` sizes the well it paints from the contact and its
minimum surround, not from ``diff_width``, so the well reached only 0.27 um
past the outer edge of the wider ring.

Fix
---

The well rings also get ``guard_sub_surround 0.62``, which paints NWell 0.62 um
around each side of the ring itself. The drc check passes.

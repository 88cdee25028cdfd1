Chopper NMOS source and drain vias against the gate strap
=========================================================

Failure
-------

The first device cells of the chopper layout were drawn by the kit's Magic
generator with its defaults (source, drain and gate vias at 100 %, gates joined
by a strap). A run of the kit's KLayout DRC deck on an NMOS switch cell (w =
5.5 um a finger, l = 0.45 um, eight fingers) found 18 M2.b violations: each
Metal2 column over a source or drain contact ended 0.15 um from the Metal2 gate
strap, against 0.21 um. The PMOS cells (l = 0.4 um) were clean.

Cause
-----

At a gate length of 0.42 um or more the generator keeps its source and drain
vias the full height of the contact and only narrows the gate contacts, so the
Metal2 over the vias reaches the Metal2 gate strap. Below 0.42 um it shortens
the vias, which is why the PMOS passed.

Fix
---

The NMOS cells are drawn with ``viasrc`` and ``viadrn`` at 94 %, which keeps
0.31 um between the columns and the strap. The chopper passes the kit's deck in
``signoff run signoff/chopper.toml``.

ThickGateOx width at the guard rings
====================================

Failure
-------

``signoff run signoff/bridge_amp.toml --only drc`` reported 13 TGO.f errors
(ThickGateOx width 0.86 um) along the sides of the guard rings that have no
other thick-oxide device nearby.

Cause
-----

Magic grows the ThickGateOx marker 0.27 um about each hv diffusion. A ring of
the minimum 0.3 um diffusion therefore gets a marker 0.84 um wide where it
runs alone.

Fix
---

Every guard ring is drawn with 0.4 um of diffusion, which gives a marker of
0.94 um.

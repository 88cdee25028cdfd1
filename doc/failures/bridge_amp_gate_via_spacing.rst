Metal2 spacing at the generated gate vias
=========================================

Failure
-------

The first hv MOS drawn by the kit's Magic generator, with vias on the gate and
on every source and drain, failed DRC with 12 M2.b errors (Metal2 space
0.21 um) in ``signoff run`` with ``--only drc`` on a trial configuration that
held the generated devices alone.

Cause
-----

With all vias on, the generator ends the Metal2 over each source and drain
column 0.15 um from the Metal2 gate bar above it.

Fix
---

The bridge amplifier layout script shortens the source and drain vias by a
coverage figure computed from the finger width, so that their Metal2 ends at
least 0.21 um from the gate bar (72 % at 1 um fingers, 99 % at 25 um). The
gate bar itself is drawn as generated.

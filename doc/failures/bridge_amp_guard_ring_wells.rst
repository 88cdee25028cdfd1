Wells lost under the op-amp guard ring
======================================

Failure
-------

The first whole bridge amplifier layout failed ``signoff run
signoff/bridge_amp.toml --only drc`` with LU.a on all 32 PMOS active areas and
NW.b1 between neighbouring PMOS, and the GDS of the op-amp cell held no NWell
at all.

Cause
-----

The kit's guard-ring routine paints its substrate type over the whole inside
of the ring. The p ring about each op-amp, drawn last, turned every well
painted in the op-amp cell into p substrate. Only the small wells inside the
generated transistors were left.

Fix
---

The layout script keeps a list of the wells it paints and paints them again
after every p ring. The same run then showed TGO.f and a remaining LU.a,
which have their own notes.

Substrate tie reach in the op-amp's NMOS ring
=============================================

Failure
-------

The kit's latch-up rule LU.b, read part by part, found the top 0.3 um of the op-amp's M3 and
M4 (10 um wide, 8 um long, 5 fingers each) more than 20 um from a substrate tie: four parts in
the bridge amplifier's two op-amps and two in the loop filter's. The kit's deck and the
sign-off's DRC passed the same layout. On it the project's latch-up deck lists the bridge
amplifier's four parts with:

.. code-block:: sh

   make layout
   klayout -b -r rules/latchup.drc -rd input=build/layout/bridge_amp.gds -rd top_cell=bridge_amp

Cause
-----

The NMOS ring around the op-amp's four NMOS rows was the only tie. The row of M3 and M4 ends
20.3 um above the ring's bottom bar and 20.8 um below its top bar. The kit's deck flags only an
N+Activ shape that no part of the 20 um zone touches, and the lower part of each device lies
inside the zone.

Fix
---

A substrate tie bar (0.4 um P+ Activ with a row of contacts and Metal1) crosses the ring in the
4 um gap between the M3/M4 row and the M12 row, joined to the ring's bars at both ends. Every
N+Activ of the op-amp is now within 11.1 um of a tie. ``tests/latchup.test`` holds every drawn
block to the rule, and the kit's deck, LVS and parasitic extraction of both blocks still pass
(``signoff run signoff/bridge_amp.toml --only drc,lvs,pex``). The cell's outline is unchanged.

Well tie distance at the bias PMOS
==================================

Failure
-------

With the wells repaired, ``signoff run signoff/bridge_amp.toml --only drc``
still reported LU.a (P+ active in NWell at most 20 um from an nSD tie) on the
bias PMOS XMPC of both op-amps.

Cause
-----

The bias row sits in the middle of the 49 um tall VDD well, and XMPC is the
fourth device from the ring's left side, so its far edge lies more than 20 um
from every side of the ring.

Fix
---

A 4 um tap column in the VDD well is placed right of XMPC and joined to the
row's VDD strap.

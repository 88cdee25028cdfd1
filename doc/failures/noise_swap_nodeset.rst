Held-clock operating point lost with the polarity swap
======================================================

Failure
-------

The first run of the noise testbench at tt after the polarity swap was placed
between the loop filter and the strap driver
(``signoff sim signoff/demflux.toml noise --corner tt``) gave no figure. The
phase 1 half ran and read 9.70 nV/rtHz, but for the phase 2 half gmin and source
stepping failed as before, and then ngspice's transient fallback for the
operating point of the .noise analysis stopped with "Transient op failed,
timestep too small" and every node at nan.

Cause
-----

Every held-clock operating point of the whole channel is reached only through
the transient fallback ("Whole-loop operating point at ss_cold"), and that
fallback is marginal. Along with the swap, the fixture had been given a
nodeset of VDD/2 on the two driver inputs behind the swap. Those nodes already
follow the loop filter output and VMID through the closed swap, so the
nodeset added nothing to the initial guess. It only changed the path of the
fallback, which then failed. A nodeset on the swap's clock lines (their
held levels) failed the same way.

Fix
---

The nodeset on the driver inputs was removed, and the fixture keeps only the
nodesets it had before. Without it the noise testbench ran both phases at tt,
ss_cold and ff_hot and read 9.70, 9.95 and 9.48 nV/rtHz, the same as before
the swap. You should not add nodesets to nets that a closed switch already
ties to a nodeset net.

Model run time in Icarus
========================

Failure
-------

The first cut of the channel model took 2.0 s of CPU for 300 us with a
stimulus file (``vvp -n build/model/demflux.vvp +stop_s=300e-6 +stim=...``),
which is about 300 s for the 45 ms record of the SFDR run against a limit of
40 s.

Cause
-----

Each block was a set of continuous assignments and small functions. Icarus
evaluates a continuous assignment again for every input that changes, so the
chain from the strap current to the integrator input ran two to three times a
step. ``$floor``, ``$sqrt`` and ``$sin`` are VPI calls, an automatic function
call starts a thread, and every read of a plain ``real`` variable goes through
VPI as well (about 450 instructions). A profile (``perf record``) put more than
half of the time in ``vpi_get_value``.

Fix
---

Every state is updated once on the step tick, and each combinational block is
one procedural block that wakes once a step. The clock phases are worked out
only for the steps that hold an edge, the tone is a phasor turned by one step,
and the values read every step sit in array words, which Icarus reads without
VPI. A step now costs about 42,600 instructions as counted by valgrind lackey
(85,000 before the array words), and the 45 ms run with a 1 G tone takes 22 to
27 s of CPU on a shared host.

Sequencer image not found in a sign-off run folder
==================================================

Failure
-------

The d_cosim deck of the flip sequencer ran in plain ngspice from the project's root, but under
``signoff sim`` ngspice stopped with "build/cosim/flip_seq_cosim.vvp: Unable to open input
file", followed by "mismatched XSPICE/co-simulator input counts: 3/0".

Cause
-----

The deck named the compiled image relative to the project's root. Signoff runs every deck in a
run folder of its own, so the relative path pointed nowhere, and Icarus then reported a module
with no ports.

Fix
---

A deck that signoff runs names the image as ``$ROOT/build/cosim/flip_seq_cosim.vvp``. Signoff
copies that file into the run folder and points ``sim_args`` at the copy, and the same run then
read every FLIP edge at its expected time. The test deck under ``tests/cases`` keeps the
relative path, because its test runs plain ngspice from the project's root.

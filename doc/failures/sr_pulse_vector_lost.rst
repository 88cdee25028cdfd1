Set/reset testbench lost a vector between operating points
==========================================================

Failure
-------

The first run of the sr_pulse testbench at tt stopped after its last operating point with
"Error: &ron_p: no such variable." The error voided the run, so the post script never read the
pulse waveforms, although every analysis had finished.

Cause
-----

The testbench measures the PMOS on resistance in one ``op`` and the NMOS on resistance in the next.
Every analysis opens a new plot, and a vector made with ``let`` belongs to the plot that was
current at the time. ``ron_p`` therefore no longer existed when the second ``ron_ohm`` line echoed
both values at the end.

Fix
---

Each on resistance is now echoed as ``ron_ohm`` right after its own operating point, in the same
plot. You should print every figure of a multi-analysis deck before the next analysis starts.
The rerun at tt read 0.50 Ohm for the PMOS and 0.58 Ohm for the NMOS.

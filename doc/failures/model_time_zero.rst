Model blocks idle at time zero
==============================

Failure
-------

In ``tclsh tests/model.test`` the case offset-bridge read 0 V at the output with
``bridge_offset_v`` at 1 mV and zero field, where 74.8 mV is expected.

Cause
-----

The bridge block wakes when the field or the strap current changes. At zero
field both stay at exactly zero, so the offset never reached the bridge output.
The clock phases of the first step were lost in the same way, because the step
time starts at zero and does not change before the second step.

Fix
---

The bridge output starts at its offset, and the clock phase block works out the
first step's phases in its initial block.

Over-range testbench stopped as the comparator switched
=======================================================

Failure
-------

The first ovr testbench ramped INT with the loop filter itself, driven by a stepped input error,
and took the null limit from the integrator's rails in the same transient. It stopped with
"Timestep too small" at the moment the comparator tripped: on the bias cell's mirror node
(xbias.vp) at tt, and with ideal bias sinks on the loop filter's bias node (ib3) at ss_cold. Which
runs stopped moved with the ramp rate and the time step limit. With the loop filter cut off from
INT but left at its rail, 16 of 60 mismatch samples on the extracted blocks still stopped at a
trip, again on ib3.

Cause
-----

Every stop came at a comparator edge while the loop filter's op-amp was ramping INT or sat
saturated at a rail. No node was floating. The comparator alone, on an ideal ramp, never stopped.

Fix
---

The testbench takes its bias from ideal 10 uA sinks with the channel's estimated wire loads on
them, INT and VMID. INT comes from an ideal slow ramp about VMID while the loop filter is held
linear by a resistive feedback and cut off from INT. The null limit then comes from two operating
points with the loop filter connected, its feedback removed and an input error of +60 mV and then
-60 mV. The sample that had stopped ran to its end (trip 4.75 mA, null limit 9.91 mA, tt sample 3).

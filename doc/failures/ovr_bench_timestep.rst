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

Every stop came at a comparator edge while another block shared a node with the comparator: the
loop filter through INT, then the loop filter or the driver through VMID, which the comparator's
threshold string is tied to, and which an ideal copy fed back into INT and the loop filter's
inputs. No node was floating. The comparator alone, on an ideal ramp with a divider of its own,
never stopped.

Fix
---

The testbench takes its bias from ideal 10 uA sinks with the channel's estimated wire loads on
them, INT and VMID. INT comes from an ideal slow ramp about an ideal half supply. The comparator
takes its VMID from a decoupled divider of its own, like the loop filter's, while the driver keeps
the loop filter's VMID as in the channel. The loop filter is held linear by a resistive feedback
and cut off from INT during the sweep. The null limit then comes from two operating points with
the loop filter connected, its feedback removed and an input error of +60 mV and then -60 mV.
Each step on the way was run on the 60 mismatch samples of the three corners: holding the loop
filter linear left one stopped sample, the half supply reference two, a divider shared by the
driver and the comparator one (on VMID), and the comparator's own divider none.

In the channel the comparator shares VMID with the loop filter and the driver. A whole-channel
transient at tt that swept the field past the null limit on both sides, with OVR switching, ran
to its end, but the over-range case at every corner is where a stop of this kind would show.

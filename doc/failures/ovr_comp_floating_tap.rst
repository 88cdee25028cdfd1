Over-range comparator held at its threshold by the operating point
===================================================================

Failure
-------

The first over-range comparator chose each side's threshold with two switches, one from the trip
tap and one from the release tap of the string, gated by OVR and its complement. At ss_cold the
operating point of the ovr bench, with INT at VMID, came out with OVR at 1.63 V and the high
comparator's threshold input at 1.49994 V, VMID itself, so the post script stopped on "OVR is
high at the start of the record".

Cause
-----

With OVR near mid-supply both PMOS switches of the high side are off, and the comparator input
floats. An equilibrium then exists with that input equal to INT, the comparator balanced and OVR
half way, and source stepping found it.

Fix
---

Each trip tap is wired to its comparator input in every state. The hysteresis comes from one
switch a side that shorts the two string units just inside the tap when OVR is high, which moves
the tap toward VMID. OVR is common to both sides, so both halves of the string lose the same two
units and the string still draws no net current from VMID. The operating point now has OVR low at
every corner.

A variant with one switched unit on either side of each tap, which keeps the string's resistance
constant, was tried and dropped: on the high side the fast OVR edge reached the tap through the
outer switch's gate before the slower complement undid it, and OVR glitched for 20 ns at the trip
(the block testbench's edge count caught it). With a single switch a side, the gate edge couples
into the tap in the direction that the tap moves anyway.

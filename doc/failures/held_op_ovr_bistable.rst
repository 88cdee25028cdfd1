Held operating point lost once the over-range comparator joined the channel
==========================================================================

Failure
-------

With the over-range comparator in the channel, loop_ac at ff, -40 C, 3.6 V, bcs gave no
figure: after the chopping step, the held operating point failed in gmin stepping and then in
source stepping ("The operating point could not be simulated successfully"). The same bench
had found it there on the circuits of e5dae76, before the comparator was added
(``make crossings`` on the circuits of 48571d4).

Cause
-----

The comparator's hysteresis makes it bistable: OVR low with the inner taps open, or OVR high
with them shorted. Both states are DC solutions near null, and the stepping homotopies that
ngspice falls back on had to pass between them while every other node also moved. Nothing in
the circuit is wrong; with the loop at null the comparator is low.

Fix
---

The fixture gives ngspice a hint for the comparator's state, as it already did for the clock
generator's phases: ``.nodeset v(ovr)=0 v(xdut.xovr.ovrb)={vdd}``. A node set only guides the
search, and a transient from zero with uic ignores it. loop_ac at ff, -40 C, 3.6 V, bcs then
read 46.6 kHz and 84.95 deg (``signoff sim doc/crossings/crossings.toml loop_ac --corner
ff_cold_high --samples 0``), as before the comparator was added.

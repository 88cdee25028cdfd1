No held operating point for the noise bench once the comparator joined the channel
==================================================================================

This failure is open: it is listed as demflux:spec:noise in the pending list.

Failure
-------

In the clean-clone run of 4ce4eea the noise bench gave no figure at ss_cold: with phase 2
held, gmin and source stepping failed and the transient fallback stopped with "trouble with
node clk". Phase 1 read 9.97 nV/rtHz there, and both phases read 9.72 and 9.49 nV/rtHz at tt
and ff_hot.

What was run
------------

Each run is the noise bench alone at one corner, on a copy of the project:

- With the comparator replaced by a load on its bias line, or with its INT input tied to VMID
  instead of the integrator's output, both phases read 9.97 nV/rtHz at ss_cold.
- Node sets for OVR and the comparator's inner nodes, for the FLIP clock generator's phases and
  for CLK; 1 kOhm and 1 pF on OVR; a transient search with a ten times shorter step or a 100 us
  span; and the comparator without its hysteresis switches each still failed at ss_cold.
- The comparator fed through about 100 kOhm (ideal, with and without 5 pF, and then rppd with
  cap_cmim) read 9.97 nV/rtHz in both phases at ss_cold and 9.49 at ff_hot, but at tt phase 1
  then failed with the same "trouble with node clk".

Cause
-----

Not found. The last run shows that the comparator's input is not the cause on its own: a small
change anywhere in the channel moves which corner and phase the transient fallback fails at,
always at the clock input. The RC was not kept, because it only moved the failure. The next
step is the held operating point itself: the clock generator's input stage while ngspice ramps
the supplies in its transient fallback, with CLK held at a rail through 1 kOhm.

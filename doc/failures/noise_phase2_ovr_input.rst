No held operating point for the noise bench once the comparator joined the channel
==================================================================================

Failure
-------

In the clean-clone run of 4ce4eea the noise bench gave no figure at ss_cold: with phase 2
held, gmin and source stepping failed and the transient fallback stopped with "trouble with
node clk". Phase 1 read 9.97 nV/rtHz there, and both phases read 9.72 and 9.49 nV/rtHz at tt
and ff_hot.

What was run
------------

Each run is the noise bench alone at one corner, or a copy of its ss_cold deck run by ngspice
in a scratch folder:

- With the comparator replaced by a load on its bias line, or with its INT input tied to VMID
  instead of the integrator's output, both phases read 9.97 nV/rtHz at ss_cold.
- Node sets for OVR and the comparator's inner nodes, for the FLIP clock generator's phases and
  for CLK; 1 kOhm and 1 pF on OVR; a transient search with a ten times shorter step or a 100 us
  span; the comparator without its hysteresis switches; and initial conditions at the node
  set values each still failed at ss_cold.
- The comparator fed through about 100 kOhm read 9.97 nV/rtHz in both phases at ss_cold and
  9.49 at ff_hot, but at tt phase 1 then failed with the same "trouble with node clk".
- The node table that ngspice prints at the failure holds NaN at every node that is not a
  source: the node it names is only the first one in its list.
- A copy of the bridge model that prints its terminal voltages whenever they leave the supply
  range showed, in the failing search, the bridge outputs at up to 2.4 kV and the strap ends at
  up to 10 kV within the Newton iterations before the NaN.
- A transient from all nodes at zero with phase 2 held and the supplies stepped to full at the
  first time point (the fallback's own start) failed at its first time point; taking out any
  one block of the channel, except the FLIP clock generator and the set/reset driver, let it
  pass. The failure follows the Newton path, not a block.
- The fallback with its sources ramped over 5 us: in 100 ns steps, phase 2 at ss_cold passed in
  the scratch copy, but the bench then failed phase 1 at ss_cold and the whole of tt, and passed
  at ff_hot; ramped over 20 us in 100 ns steps, phase 1 failed at ss_cold. Ramped over 5 us in
  10 ns or in 1 ns steps, both phases passed at ss_cold in the scratch copy.

Cause
-----

The fallback started the channel from all nodes at zero with the supplies stepped to full at
its first time point, and took 100 ns steps. The kit's transistor models clamp nothing in a
Newton iteration, so a step that large let the iterations carry the high-impedance nodes at
the bridge and the strap far outside the supplies until a model returned NaN. Adding the
comparator only changed the path of those iterations.

Fix
---

The transient search of every held operating point (noise, noise density, loop_ac) ramps the
sources over 5 us in 10 ns steps, as the channel's power-up benches ramp the supplies in fine
steps. Noise then read 9.97, 9.72 and 9.49 nV/rtHz in both phases at ss_cold, tt and ff_hot,
and loop_ac met its rows at the three corners (single runs of the bench on the change).

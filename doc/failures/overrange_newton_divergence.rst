Over-range case stopped at tt and ss_cold by diverging Newton iterations
========================================================================

Failure
-------

In the clean-clone run of 91793be the over-range case (bench overrange, FLIP from the
sequencer, bond wires) stopped at tt at 282.10 us and at ss_cold at 207.56 us, "timestep too
small" with the step at 6.25e-20 s and the cause unrecorded, so its four rows had no value
there; at ff_hot it ran to its end (OVR up 2.18 us after the step, down 3.85 us after the
return, the output back within 0.00005 mG, one fresh set). At tt the field was back at 2 G and
the loop was leaving the rail, OVR still high, with the strap current near the comparator's
release; at ss_cold the field was at 15 G, FLIP low, OVR high and the loop at its rail. The
same case had run to its end at the three corners in the clean-clone run of 4ce4eea, and at the
five crossings on the circuits of 539cdf7 (``make crossings``), ss_bcs included, where it had
stopped on those of 48571d4.

What was run
------------

Each run is a copy of the ss_cold deck of the clean-clone run, run by ngspice alone in a
scratch folder:

- The deck as it was, with a copy of the bridge model that prints its terminal voltages and
  strap currents whenever they leave the supply range: it stopped at the same 207.56 us, so the
  stop repeats for a given netlist. In the Newton iterations of the last 0.05 us the strap ends
  went to 40 V, then to kV, and the strap current to 180 mA and then to hundreds of amperes,
  with the magnetization still at its reset value.
- The deck with ``.option klu``: it stopped at 11 us, at the power-up, "trouble with node
  vbreak_n#branch".
- The deck with the sequencer's input bridge given 0.6 V of hysteresis about mid-supply: it
  stopped at 182.90 us, cause unrecorded.
- The deck with the OVR load (1 kOhm and 1 pF) placed where it stood in the netlist of 4ce4eea,
  the only difference between the over-range decks of 4ce4eea and 91793be being the order of
  those two lines: it ran to its end at ss_cold.
- The decks of tt, ss_cold and ff_hot with the time step held to 20 ns in place of 50 ns: each
  ran to its end in 24 to 26 CPU-minutes, about what the 50 ns runs take, and met the rows (OVR
  up 2.17, 2.12 and 2.18 us after the step, down 11.6, 14.4 and 3.85 us after the return, the
  output back within 0.0001, 0.001 and 0.00003 mG, one fresh set each).

Cause
-----

The kit's transistor models clamp nothing in a Newton iteration. With 50 ns steps the
predictor's first guess at a time point where the loop slews at its rail was far enough off
that an iterate left the supplies at the strap and bridge nodes, and from there it ran away.
Which time point starts that depends on the order of the netlist's lines and on the solver, so
a change that only moves lines can let the case through or stop it; the earlier stop at ss_bcs
on the circuits of 48571d4 is likely the same failure. It is the same kind of failure as the
held operating points' ("No held operating point for the noise bench once the comparator
joined the channel"), there mended by smaller steps in ngspice's own search.

Fix
---

The over-range bench holds the time step to 20 ns. The sign-off corners were run with it (the
runs above, and the clean-clone run that follows the change); the crossings were not run again
with it.

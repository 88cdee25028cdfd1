Whole-channel transient stalled inside an rppd
==============================================

Failure
-------

A regrouping of the first strap driver's rppd resistors into a leaf cell of their own changed only
the netlist's hierarchy and node order. loop_dc at tt then stopped at 276.007 us with "Timestep too
small ... timestep = 6.25e-20: trouble with node n.xdut.xdrv.xnet.xri4.nr1#flow(b_re1)". The same
circuit without the regrouping ran to its end. The run was repeated on the regrouped netlist kept
as a canary, with the same stop at the same time.

Cause
-----

The kit's rppd is an r3_cmc device whose end resistances (about 35 Ohm for a 1 um wide resistor)
are written in the V = R I form, so each adds a branch-current unknown, the ``flow(b_re1)`` of the
message. Newton's test on such a current is abstol (1 pA) plus reltol times the current. At 276 us
the field had just returned to zero, so the current in the driver's input resistors passed through
zero, and the test came down to 1 pA. A node-voltage step within vntol (1 uV) across 35 Ohm is
already 28 nA, so rounding in the matrix solution alone can keep the current from meeting its test.
The node order set that rounding, which is why a change of hierarchy alone moved the stop. No node
of the channel is floating and no device misbehaved: the options tested below are the evidence.

Each option was run once on the regrouped netlist at tt, from the signoff deck of the stopped run
with the transient cut to 320 us:

.. list-table::
   :header-rows: 1

   * - Option added to method=gear reltol=1e-4
     - Result
   * - itl4=100 (more Newton steps per time point)
     - stopped at 276.007 us
   * - maxord=2
     - stopped at 276.007 us
   * - abstol=1e-10
     - ran to 320 us
   * - abstol=1e-10 vntol=1e-5
     - ran to 320 us
   * - rshunt=1e12
     - ran to 320 us

Fix
---

The sign-off options carry ``rshunt=1e12``: a 1 pS conductance from every node to ground. It gives
the solver a consistent diagonal at every node at a cost of about 1.7 pA a node, which moves no
figure. It was chosen over a looser abstol because it leaves the tolerances of the offset
measurement, which reads microvolts, untouched. With it, the regrouped canary ran loop_dc to its
end at tt, ss_cold and ff_hot, with sens_err_pct -0.000430, -0.000475 and -0.00212 % and
nonlin_pctfs 0.000117, 0.000367 and 0.0000552 %FS (the unregrouped netlist at tt without the option
read -0.000430 % and 0.000117 %FS).

The same canary run of loop_offset, three mismatch samples at each corner (``signoff sim
signoff/demflux.toml loop_dc loop_offset --corner tt,ss_cold,ff_hot --samples 3``), ran eight
samples to their end but stopped the second tt sample before its first time point: "Transient op
failed, timestep too small; initial timepoint: trouble with node clk". That is the operating point
of the whole loop, which ngspice finds only through its transient fallback (see "Whole-loop
operating point at ss_cold"). Every chopping transient therefore starts from all nodes at zero
with ``uic`` and powers up on a 5 us supply ramp, as the channel does on a chip. The failed sample
then ran to its end (60.52 uV), and the first tt sample read 10.1349 uV both ways. The powered-up
loop settles to within 0.01 uV of its final residual offset by 100 us at tt, so loop_offset, power
and the known-answer case now stop at 140 us and average the last four chopper periods.

Two more stops followed from the power-up and were mended:

- At ff and 85 C the first time step failed at 0.2 ns on the loop filter op-amp's bias node
  (loop_dc and loop_offset at ff_hot, and at the crossings ff_hot_low and ff_wcs). A 1 ns print
  step, which sets a smaller first step, ran all of them (ff_hot sample 1 of loop_offset: 8.56 uV;
  tt sample 1: 10.1622 uV against 10.1624 uV with 20 ns).
- The held-clock operating points of noise and loop_ac went wrong once the supplies were ramped
  sources: ngspice's transient fallback starts a source from its time-zero value, so loop_ac at
  ss, 3.0 V, -40 C, bcs settled with VDD near zero and a loop gain below one, and with the supplies
  given by pwl alone source stepping failed at every corner. The supplies keep their DC value, and
  the ramp is switched off (``powerup = 0``) for every operating point.

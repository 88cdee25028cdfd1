Whole-loop operating point at ss_cold
=====================================

Failure
-------

In the first complete sign-off run, 2 of the 20 ss_cold mismatch samples of loop_offset (seeds 12
and 14) stopped before the transient: gmin stepping, source stepping and ngspice's transient
fallback all failed to find an operating point, and the transient then gave up at its first time
point. The other 58 samples, and every other whole-channel bench, found their operating point only
through the transient fallback.

Cause
-----

The closed loop has a very high DC gain, because the integrator is open at DC and the op-amp adds
about 100 dB. Newton's method from the default initial guess does not converge, and the beta
multiplier in the bias can also rest at zero current, which gives the fallback a second state to
fall into.

Fix
---

The channel fixture sets nodesets for the bias nodes in their running state (VN about 0.93 V, VP
about VDD - 1.2 V), and for the mid-supply nodes of the loop (VMID, the integrator, the bridge
amplifier outputs, the strap ends and the summing nodes). Both failing samples then found their
operating point and ran to the end. The operating point is still reached through ngspice's
transient fallback, which the sign-off notes for each whole-channel bench; the long transients
that follow it settle the loop before any figure is taken.

A later run stopped one tt mismatch sample at its first time step (0.1 ns), with the trouble at the
midpoint of an Rf, although its operating point had converged. The clock's first edge started at
the first time point. The fixture's clock now starts its first edge 1 us in, and that sample then
ran to the end.

The transient's convergence was marginal. An electrically identical regrouping of the strap
driver's rppd resistors into a leaf cell of their own changed only the netlist's hierarchy and
node order, yet loop_dc at tt then stopped at 276 us with a time step too small inside one of
those resistors. Its cause and fix are in "Whole-channel transient stalled inside an rppd".

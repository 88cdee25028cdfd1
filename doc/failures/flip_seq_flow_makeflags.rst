Sequencer's flow stopped at the floorplan under make check
=========================================================

Failure
-------

The first clean-clone run of ``.ci/run`` with the sequencer gave no slack, area or violation
figure: the stock flow stopped before the floorplan with "No rule to make target
2_1_floorplan.sdc". ``make flow`` and ``signoff sim`` on the same commit had run it to the end.

Cause
-----

``make check`` signs the configurations off under ``make -j 3 --output-sync=target``, and the
outer make's options and job server reach every command below it through MAKEFLAGS, the flow's
own make included. The stock flow's makefile does not build its floorplan steps that way. A
copy of the project without the fix failed in the same way under ``make -j 3
--output-sync=target flow``.

Fix
---

``scripts/flip_seq_flow.tcl`` removes MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES from the
environment before it starts the flow, so that the flow runs as it does from a shell. Under
``make -j 3 --output-sync=target flow`` it then ran to its end with the figures of ``make flow``
(4715.6 um^2, 354 cells).

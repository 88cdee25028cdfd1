Over-range case stopped at OVR's falling edge
============================================

Failure
-------

The first run of the over-range case at tt, the whole channel with FLIP from the sequencer's
RTL and the comparator's OVR fed back to it, stopped at 43.67 us with "Timestep too small ...
cause unrecorded". The loop was recovering from the wrong-state start: the strap current was
falling through 4.26 mA, the comparator's release at tt, so OVR was falling. OVR carried only
its 0.2 pF wiring estimate, and the digital bridge into the sequencer took it straight from
that pin.

Cause
-----

The comparator's output stage drives OVR with an edge of about a nanosecond into 0.2 pF, and
the analog-to-digital bridge of the event simulator sits on that node with its threshold at
half the supply. ngspice could not place the crossing: it cut the step without naming a node.
Two copies of the run from the same netlist, each stopped at 60 us, ran through the edge:
one with OVR reaching the bridge through 1 kOhm and 1 pF, the other with 1 pF on OVR itself.
The copy without either change stopped at the same 43.67 us. No tolerance was changed in any
of them.

Fix
---

The fixture takes OVR to the bridge through 1 kOhm and 1 pF, as it already did for FLIP,
VALID and DONE on their way out of the bridge, and as the design plan asks of every logic line
between the channel and the sequencer. The comparator's pin keeps its 0.2 pF wiring load. The
stop belongs to the fixture's bridge, not to the comparator, which drives the level shifter of
a chip through its wiring alone.

Whole channel stopped at a falling CLK edge with a static field
==============================================================

Failure
-------

At ff, -40 C, 3.6 V with best-case passives, the whole channel with FLIP held high and a static
1 G field stopped at 66.0055 us, in the middle of a falling CLK edge: "Timestep too small ...
trouble with node clk". The flip testbench, whose edges fall at other times, ran through at the
same corner. The case is ``benches/static_field.sp``, a 200 us chopping transient, run with
``signoff sim doc/crossings/crossings.toml static_field --corner ff_cold_high --samples 0``.
It stops on the circuits of commit 37b2576, where every block but the chopper and the bridge
amplifier was still a schematic with estimated wire loads.

Cause
-----

The stop is a Newton failure at one point of the time grid, not a fault of a node. A full
record of that run up to 66.0054 us shows the clock buffer switching: CLK at 2.0 V and falling at
0.36 V/ns, the first inverter's output rising through 0.24 V, and nothing else moving faster.
The CLK node carries its 1 pF and each inverter node its gate and junction capacitance, so no
node lacks capacitance, and the source is a plain 10 ns ramp with no discontinuity. The one
unusual state is in the NAND gates: with both series NMOS off, the node between them floats at
-0.14 V (clock generator) and -0.07 V (set/reset driver) after each edge, because the cold fast
devices leak too little to restore it. A change of a few femtofarads anywhere moves the grid, and
the same run then goes through: 5 fF or 1 fF on the buffer's outputs, 5 fF on two bias nodes far
from the clock, or a zero field instead of 1 G each ran to 200 us.

Fix
---

No tolerance was changed. The drawn channel, every block as extracted with its wiring, runs the
case to 200 us at ff, -40 C, 3.6 V at 0.5, 1, 1.5 and 2 G and reads each field within 0.3 mG.
Because a run that passes at one grid proves little, the case stays in the crossings as the
bench static_field, beside loop_dc, the flip testbench and the over-range case, and every change
of hierarchy or extraction reruns it there.

The same run with ``--schematic`` on the present circuits stops at 1.25 ps in the clock
generator's first delay stage (node d1a), because the drawn blocks' schematics no longer carry
wire loads. Schematic runs of the whole channel are therefore not used for sign-off.

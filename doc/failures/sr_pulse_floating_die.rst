Set/reset testbench stalled with the die on bond wires alone
============================================================

Failure
-------

Once VDD, VSS, VSR and VSSR each reached the board through 1 nH and 50 mOhm, the sr_pulse
testbench stopped at tt on the schematic with "Timestep too small ... trouble with node vdd"
at the start of the reset edge (22.01 us). With a maximum step of 0.1 ns it stopped at 20.5 us,
where nothing switches. A 20 pF capacitor between VDD and VSS moved the stall to 2.016 us, and
to 9.1 us with the shorter step, but did not remove it.

Cause
-----

Just before each stall every on-chip node jumped by the same few volts against the board
ground (VDD and VSS together by -3.4 to +5 V). The die had no capacitance to the board, so its
common mode was held only by the four inductors and the 1 kOhm FLIP resistor, and ngspice could
not pin it down. On-chip decoupling does not help, because it sits inside the die.

Fix
---

The testbench ties the substrate (VSS) to the board ground through 2 pF, which stands for the
die over its package. At the output edges (near 300 MHz) that is about 260 Ohm beside the
VSS bond wire's 2 Ohm, so it leaves the bounce as it is. The runs at tt, ss_cold and ff_hot on
the extracted driver then finished, and so did the schematic at tt with 2 pF and with 10 pF. A
whole-channel testbench with bond wires needs the same path to the board.

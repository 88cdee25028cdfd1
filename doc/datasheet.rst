Demflux closed-loop AMR readout channel
=======================================

Demflux reads an anisotropic magnetoresistive (AMR) bridge in closed loop. An integrating loop
drives the bridge's offset strap until the bridge sits at null, so the strap current carries the
field. You read the output across a 250 Ohm sense resistor in series with the strap, and the
sensitivity of 250 mV/G is set by the strap constant (1 mA/G) and that resistor, not by the
permalloy. The bridge amplifier is chopped at 100 kHz, which removes its offset and 1/f noise.

The IP is analog, for IHP SG13G2. It uses sg13_hv MOS devices, rppd resistors and cap_cmim
capacitors, and runs from one 3.0 to 3.6 V supply over -40 to 85 C. The chopper and the bridge
amplifier are drawn; every figure marked extracted below was simulated on their extraction.

Block diagram
-------------

::

   CLK 100 kHz --> clockgen --> PH1 PH1B PH2 PH2B ---+-------------------+
                                                     |                   |
   AMR bridge  INP/INN --> chopper --> bridge_amp --> chopper --> loop_filter --> swap --> strap_driver --> STRP/STRN
      ^                                 (gain 50)                (integrator,    (chopper,  (class-AB,          |
      |                                                            VMID)          FLIP)      6.15 mA/V)         |
      +-- field seen = m (H_ext - I_strap x 1 G/mA) <-- strap 10 Ohm + 20 nH -- Rsense 250 Ohm <----------------+
      |
      +-- set/reset strap 2.5 Ohm + 10 nH <-- C_SR 1 uF <-- SRO <-- sr_driver <-- FLIP (clockgen from FLIP --> swap)
   bias (beta multiplier with start-up) --> 10 uA to each op-amp and the driver

The input chopper turns the bridge signal into a 100 kHz square wave ahead of the bridge
amplifier (gain 50, -3 dB near 580 kHz), and the output chopper turns it back ahead of the
difference integrator (R x C of 5.7 us at tt, referred to a divided mid-supply VMID). The strap
driver is fully differential, with a degenerated input pair, class-AB outputs and a triode-sensed
common-mode loop, and drives the strap and sense resistor with 1.6 times the integrator's swing
about VMID. The loop crosses over near 27 kHz at tt.

A set/reset driver sends a current pulse through the bridge's set/reset strap on each edge of
FLIP, which flips the strips' magnetization m and with it the sign of the bridge's field response,
but not its offset. A polarity swap between the integrator and the driver, a third chopper clocked
from FLIP, turns the loop's sign with m, so the loop stays negative in both states. The average of
the set and reset readings is the field, with the bridge offset and every electronic offset ahead
of the swap removed.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Port
     - Direction
     - Description
   * - INP, INN
     - in
     - Bridge outputs, common mode about VDD/2 (bridge excited from VDD). INP takes the output
       that rises with a positive field in the set state
   * - STRP, STRN
     - out
     - Strap drive. The strap and the 250 Ohm sense resistor sit in series between them, and each
       pin may see 1 to 50 pF to ground. Current out of STRP flows through the strap in the
       direction that opposes a positive field, then through the sense resistor into STRN
   * - CLK
     - in
     - Chopping clock, 100 kHz, 50 +- 1 % duty cycle
   * - FLIP
     - in
     - VDD-domain logic. High for the set state (loop straight), low for the reset state (loop
       crossed). A rising edge sends a set pulse and a falling edge a reset pulse
   * - OVR
     - out
     - VDD-domain logic. High while the strap current is outside the over-range window, either
       sign (trip 4.2 to 5.2 mA, release 3.8 to 4.7 mA over the corners). It carries the
       chopping triangle: sample it once a chopper period and never use it as a clock
   * - SRO
     - out
     - Set/reset pulse output, into a 1 uF series capacitor (C_SR) and the bridge's set/reset
       strap to ground. The set pulse leaves SRO into C_SR and sets the magnetization in which
       INP rises with a positive field
   * - VSR
     - supply
     - Pulse supply at the VDD level, with a 4.7 uF reservoir beside the IP
   * - VSSR
     - supply
     - Pulse return, at VSS on the board. The reset pulse, about 1 A, returns through it and not
       through the channel's ground; bond it apart from VSS, beside VSR
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V; VSS is the channel's analog ground

The duty cycle of CLK sets how well the bridge amplifier's offset cancels. PH1 and PH2 copy it,
and each percent of imbalance leaves about 17 uV of residual offset at the bridge. The residual
offset rows below were run with CLK at 51 %.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Condition
     - Range
   * - Supply VDD
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 85 C
   * - CLK
     - 100 kHz, 50 +- 1 % duty, edges of 10 ns through 1 kOhm in the benches
   * - Load on each strap pin
     - 1 to 50 pF to ground
   * - Bridge
     - four 1 kOhm strips, dR/R0 2.5 % falling 0.3 %/C, Hk 25 G, about 1 mV/V/G
   * - Strap
     - 1 mA/G, 10 Ohm and 20 nH
   * - Sense resistor
     - 250 Ohm, 0.1 %, outside the IP
   * - Set/reset strap
     - 2.5 Ohm and 10 nH, flips above 0.4 A
   * - Set/reset network
     - C_SR 1 uF from SRO to the strap; VSR fed through 0.2 Ohm and 5 nH, 4.7 uF reservoir
   * - FLIP
     - static, or a square wave of up to 1 kHz, edges of 10 ns through 1 kOhm in the benches

Flip mode
---------

At power-up the strips' magnetization is unknown. Where it disagrees with FLIP the loop is
positive and drives the strap to the driver's output swing, about 10 mA, so you must give a set
(a rising edge of FLIP) once the supply is up. The loop leaves the rail within 100 us of that
edge.

To read the field free of offset, you:

1. Raise FLIP, blank the output for 100 us, and average it over whole chopper periods: I(set).
2. Lower FLIP, blank for 100 us again, and average: I(reset).
3. Take the field as (I(set) + I(reset)) / 2 at 1 mA/G. Half the difference,
   (I(set) - I(reset)) / 2, is the bridge offset together with every electronic offset ahead of
   the swap, for diagnostics.

Each edge steps the strap current from I to -I, and the loop brings it back like a field step of
twice the field. The sensitivity stays 250 mV/G in both states, however unequal the two
magnetizations are. Each set pulse charges C_SR from VSR and each reset pulse discharges it to
ground, so one set/reset cycle draws C_SR x VSR from the pulse supply.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Set/reset cycle at tt (3.3 V)
     - Value
   * - Charge from VSR per cycle
     - 3.29 uC
   * - Energy per cycle, VSR and the driver's logic
     - 10.9 uJ
   * - Average supply current, FLIP a 10 Hz square wave
     - 33 uA
   * - Average supply current, FLIP a 1 kHz square wave
     - 3.3 mA

These figures come from the sr_pulse testbench in the sign-off run named below (2.99 uC at
ss_cold, 3.59 uC at ff_hot). The pulse itself is held by the rows in the table below.

Electrical characteristics
--------------------------

Each figure is the worst over the sign-off run at the corner named. The corners are tt (3.3 V,
27 C), ss_cold (slow process, 3.0 V, -40 C, worst-case passives) and ff_hot (fast process, 3.6 V,
85 C, best-case passives); the noise rows are held at 27 C at each process corner. The source
column says whether a figure comes from the real-number model or from the extracted blocks. The
wiring between blocks is the schematic's estimated loads, because the assembled IP is not drawn.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 24

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Sensitivity error against 250 mV/G (%)
     - +-0.5
     - -0.0002
     - -0.0004
     - -0.0008
     - extracted blocks, loop_dc
   * - Nonlinearity over +-2 G (%FS of 500 mV)
     - 0.1 max
     - 0.0001
     - 0.0004
     - 0.00004
     - extracted blocks, loop_dc
   * - Residual offset at the bridge, \|mean\| + 3 sigma of 20 samples, CLK at 51 % (uV)
     - 200 max
     - 58.0
     - 50.1
     - 71.1
     - extracted blocks, loop_offset
   * - Input-referred noise at 100 kHz, choppers held, 27 C (nV/rtHz, estimate)
     - 15 max
     - 9.72
     - 9.97
     - 9.49
     - extracted blocks, .noise
   * - Closed-loop -3 dB bandwidth, chopping step (kHz)
     - 10 min
     - 27.5
     - 24.8
     - 30.0
     - extracted blocks, loop_ac
   * - Loop phase margin, choppers held (deg)
     - 45 min
     - 85.6
     - 85.2
     - 86.1
     - extracted blocks, loop_ac
   * - Worst op-amp phase margin in its own feedback (deg)
     - 55 min
     - 75.2
     - 76.8
     - 65.1
     - extracted driver, op-amp cells with estimated loads, opamp_stab
   * - Bias current after a 1 ms supply ramp and from the held zero state (uA)
     - 4 min
     - 9.97
     - 7.49
     - 13.4
     - extracted bias, startup
   * - Quiescent power, bridge excitation and strap current excluded (mW)
     - 12 max
     - 9.85
     - not a row
     - not a row
     - extracted blocks, power
   * - Clock non-overlap gap, worst edge (ns)
     - 2 min
     - 27.0
     - 26.3
     - 27.3
     - extracted clock generator and choppers, noc
   * - SFDR, 1 G at 1 kHz, 100 Hz to 20 kHz (dB)
     - 66 min
     - 94.7
     - 94.3
     - 88.0
     - model, block parameters of the corner
   * - Model sensitivity error (%)
     - no row
     - -0.0001
     - -0.00005
     - -0.0004
     - model
   * - Model against transistors, sensitivity (%)
     - +-1
     - -0.00007
     - not a row
     - not a row
     - model and extracted blocks, agreement

The sign-off also holds these block figures:

.. list-table::
   :header-rows: 1
   :widths: 44 12 14 30

   * - Parameter
     - Limit
     - Worst
     - Where
   * - Driver common-mode phase margin, 1 and 50 pF per strap pin (deg)
     - 45 min
     - 64.8
     - ss_cold, 50 pF
   * - Driver HD2, HD3 at 1 mA peak, 1 kHz, open loop (dBc)
     - -60 max
     - -124.2, -68.7
     - ff_hot
   * - Driver linear range (mA)
     - 3.7 min
     - 4.30
     - ff_hot
   * - Bridge amplifier -3 dB in place, extracted (kHz)
     - 500 min
     - 581
     - tt
   * - Op-amp gain-bandwidth (MHz)
     - 25 min
     - 30.3
     - ff_hot
   * - Chopper on resistance, extracted (Ohm)
     - 100 max
     - 68.2
     - ss_cold
   * - Set/reset pulse peak into the bench strap (A)
     - 0.6 min
     - 0.884
     - ss_cold
   * - Set/reset pulse above 0.5 A (us)
     - 1 min
     - 1.91
     - ss_cold
   * - Set/reset reverse current after a pulse (mA)
     - 10 max
     - 0
     - every corner
   * - Set/reset dead time, both output gates off (ns)
     - 2 min
     - 13.7
     - ss_cold
   * - Set/reset crowbar charge per edge (nC)
     - 0.1 max
     - 0.0020
     - ff_hot
   * - Set/reset output on resistance (Ohm)
     - 1 max
     - 0.63
     - ss_cold
   * - Flip: recovery from the wrong-state start (us)
     - 200 max
     - 67
     - ss_cold
   * - Flip: set and reset average against the field, +2 G, 1 mV/V bridge offset (mG)
     - +-2
     - -0.015
     - ff_hot
   * - Flip: settling after an edge to within 2 mG (us)
     - 100 max
     - 55.5
     - ss_cold
   * - Flip: bridge offset read back (%)
     - +-2
     - 0.10
     - ff_hot
   * - Flip: second set state against the first (mG)
     - +-1
     - -0.004
     - ss_cold
   * - Flip: average on three mismatch samples (mG)
     - +-2
     - 0.010
     - tt

Every figure in these tables comes from one run of the project's continuous integration
(``.ci/run``, which ends in ``signoff run`` on each configuration) on a clean clone of commit
1604e7e on 2026-12-23. It ended in SIGNOFF PASS for the whole channel and for every drawn block.
Every transistor figure, the flip and set/reset figures included, is on the extracted blocks.
The model rows use block parameters that the same run simulated at the same corner: the bridge
amplifier's gain and pole, the integrator's R x C and DC gain, the op-amp's offset, the clock's
non-overlap gap, and the driver's gain, harmonics and current limits.

Typical performance
-------------------

The figures below come from one-off runs of ``make datasheet`` at tt (``signoff sim
signoff/demflux.toml loop_dc loop_ac noise_density --corner tt``) and from the model's long
records of ``make records``, both run on commit 20c4040 on 2026-12-23, when only the chopper and
the bridge amplifier ran extracted. They were not rerun on the blocks drawn since. The sign-off
figures above moved by less than 2 % between the two, except the clock gap, the set/reset dead
time and crowbar charge, the residual offset and the op-amp margin at tt.

.. figure:: images/transfer.png

   Output across the 250 Ohm sense resistor over +-2 G and its deviation from the best-fit line.
   The line is the model in 0.1 G steps; the points are the whole channel on transistors
   (loop_dc), each averaged over four whole chopper periods at the end of its plateau.

.. figure:: images/spectrum.png

   Output spectrum of the model for a 1 G field at 1000.98 Hz (a tone on a bin of the 32768-point
   record), one sample per chopper period, Blackman-Harris window.

.. figure:: images/bode.png

   Loop gain with the choppers held in phase 1, broken at the bridge terminals by double
   injection. The chopping loop crosses over a little lower, because the chopped bridge
   amplifier's gain is reduced by eta (about 0.89).

.. figure:: images/noise.png

   Input-referred noise density with phase 1 held (.noise estimate, bridge included), referred
   by the gain from the bridge terminal to the bridge amplifier's output. With the loop closed
   that gain falls below the crossover near 27 kHz, so the curve there rises with the loop gain
   and with the held amplifier's 1/f noise, and neither reaches the chopped channel's band. The
   level that counts is the one at 100 kHz, to which chopping moves the band.

.. figure:: images/step.png

   Output for a 0.2 G field step, chopping. The settling is first order with the closed-loop
   bandwidth of the table.

.. figure:: images/flip.png

   One flip cycle at tt with +2 G and a 1 mV/V bridge offset (``signoff sim
   signoff/demflux.toml flip --corner tt`` on commit 37b2576, with the chopper and bridge
amplifier extracted). The channel powers up in the wrong
   state and the strap current runs to -10 mA. The set pulse at 100 us flips the loop's sign and
   the current settles at 2.99 mA, the field plus the bridge offset. The reset at 280 us brings
   it to 1.01 mA, the field less the offset, and the set at 400 us back again. The
   lower panel shows the set/reset current and the magnetization m.

Layout
------

Every block is drawn in Magic by its own script from the kit's device generators and signed off
on its own (zero DRC errors in the kit's deck, an LVS match and its row at each corner). Every
part of N+Activ in PWell lies within 20 um of a substrate tie (latch-up rule LU.b, checked part
by part by the project's latch-up deck). The whole-channel figures above run on the blocks'
extractions, capacitance only.

.. figure:: images/chopper.png

   Chopper, 72.8 x 39.6 um, one cell used three times (input, output and swap): four
   transmission gates between half-size dummies, tap rings and a guard ring.

.. figure:: images/bridge_amp.png

   Bridge amplifier, 163 x 471 um: both op-amps with common-centroid input pairs, the
   interleaved Rf and RG row, and a guard ring around each op-amp. A substrate tie crosses
   each op-amp's NMOS ring between its rows.

.. figure:: images/loop_filter.png

   Loop filter, 356 x 338 um: the op-amp cell of the bridge amplifier placed again, the
   integrating capacitors as a 2 x 4 array of MIM units in common-centroid order, the input
   resistors interleaved between dummies, and the VMID divider beside its decoupling.

.. figure:: images/strap_driver.png

   Strap driver, 251 x 349 um: the input pair common-centroid between dummies, the input and
   feedback strings of both sides interleaved in one resistor array, the triode sense and
   reference devices side by side, and the class-AB output devices in 20 fingers with 10 um
   straps for 10 mA.

.. figure:: images/sr_driver.png

   Set/reset driver, 335 x 110 um: the half bridge's 480 and 120 fingers under TopMetal2 straps,
   0.055 Ohm of wiring from VSR to SRO and 0.083 Ohm from SRO to VSS (from the drawn widths and
   the kit's sheet resistances), and the gate chains in two rows beside it.

.. figure:: images/clockgen.png

   Clock generator, 126 x 53 um, used twice: an NMOS row below a PMOS row, phase 1 left and
   phase 2 right of the trunks in mirror order, the NAND pair and the delay stages next to the
   trunks.

.. figure:: images/bias.png

   Bias, 77 x 46 um: the four sinks and the 1:4 pair in one row of unit devices,
   common-centroid about the diode, the PMOS mirror between dummies with the start-up pull-up,
   and the reference resistor across the top.

Limitations
-----------

The blocks are drawn and extracted one by one, but the assembled IP is not drawn: the wiring
between blocks is still the schematic's estimated loads, and there is no DRC or LVS of the whole
IP.

The noise figures are estimates. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the noise is read by .noise with each chopper phase held and the worse
phase kept.

These budgets of the design are missed by a measured figure, and no row of the table depends on
them:

- The op-amp's own input offset, \|mean\| + 3 sigma of 20 mismatch samples, is 1.88 mV at
  ff_hot against a budget of 1.5 mV. The residual offset at the bridge stays within its limit.
- At 85 C with worst-case passives (ss at 3.0 V, and ff at 3.6 V), the op-amp's gain-bandwidth is
  23.7 and 24.9 MHz against 25 MHz, and the bridge amplifier's -3 dB is 451 and 471 kHz against
  500 kHz. The closed-loop bandwidth there is still 16.0 and 19.4 kHz.

The model represents the driver by its gain, its second and third harmonics and its current at
the ends of its measured input sweep (VMID +- 0.7 V, about 4.3 mA), which is below the driver's
true limit. It carries no noise.

The extraction is capacitance only. The set/reset driver's wiring resistance (0.055 and 0.083 Ohm
from the drawn widths) is therefore computed by its layout script and not simulated.

The real-number model has no magnetization, set/reset pulse or swap, so the flip figures come
from the transistors alone.

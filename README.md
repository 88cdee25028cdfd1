# Demflux

Demflux is a closed-loop, chopper-stabilised readout channel for an anisotropic magnetoresistive
(AMR) bridge, delivered as analog IP for a magnetometer chip on IHP SG13G2. It uses the kit's
sg13_hv MOS devices, rppd resistors and cap_cmim capacitors, and runs from 3.0 to 3.6 V over
-40 to 85 C.

An integrating loop drives the bridge's offset strap until the bridge sits at null. The strap
current, read across a 250 Ohm sense resistor, is the output, so the sensitivity is 250 mV/G set by
the strap constant (1 mA/G) and the resistor, not by the permalloy. Chopping at 100 kHz removes the
amplifier's offset and 1/f noise.

A flip mode removes the bridge's own offset as well. A set/reset driver pulses the bridge's
set/reset strap on each edge of FLIP, which flips the permalloy's magnetization, and a polarity
swap behind the loop filter turns the loop's sign with it. The average of the set and reset
readings is then the field with the bridge offset and every electronic offset gone, and half their
difference is the bridge offset.

```
 CLK 100 kHz --> clockgen --> PH1 PH1B PH2 PH2B ---+-------------------+
                                                   |                   |
 AMR bridge  INP/INN --> chopper --> bridge_amp --> chopper --> loop_filter --> swap --> strap_driver --> STRP/STRN
    ^                                 (gain 50)                (integrator,    (chopper,  (class-AB,          |
    |                                                            VMID)          FLIP)      gain 1.6)          |
    +-- field seen = m (H_ext - I_strap x 1 G/mA) <-- strap 10 Ohm + 20 nH -- Rsense 250 Ohm <----------------+
    |
    +-- set/reset strap 2.5 Ohm + 10 nH <-- C_SR 1 uF <-- SRO <-- sr_driver <-- FLIP (clockgen from FLIP --> swap)
 bias (beta multiplier with start-up) --> 10 uA to each op-amp, the driver and ovr_comp
 loop_filter output --> ovr_comp (window about VMID, taps on a string across the supply) --> OVR
```

## Results

The over-range comparator, the flip sequencer and the whole channel with its logic (FLIP from the
sequencer's RTL, bond wires on the supply pins) were added after the run that the tables below
come from. The clean-clone run of `.ci/run` on commit e954d5a (2026-12-24, 74.3 minutes on 8
cores, 420.7 CPU-minutes: user 25109 s, system 130 s) ended in SIGNOFF PASS for the whole
channel, the sequencer's rows and the new project rows included, and for every drawn block, the
comparator's own configuration included, and caught all five planted faults. In that run the flip
rows with the sequencer and the bond wires read, at worst over the corners: recovery 66.5 us,
flip offset 0.010 mG, settling 55 us, bridge offset read back 0.058 %, second set state
-0.0001 mG, and 0.013 mG on the three mismatch samples, against 67 us, -0.015 mG, 55.5 us,
0.10 %, -0.004 mG and 0.010 mG in the run of 1604e7e below. The over-range case met its rows at
every corner (OVR up 2.12 to 2.18 us after the step, down 3.85 to 14.4 us after the return, the
output back within 0.001 mG, one fresh set), quiescent power read 9.93 mW at tt with the
comparator, and noise 9.97 nV/rtHz at worst (ss_cold). The residual offset over its 20 mismatch
samples read 53.4 uV at worst (ff_hot) against 71.1 uV below; the comparator's devices join the
mismatch draw, so each sample is a new draw, and no run has separated that from a change of the
circuit. The set/reset rows moved with the pulse's own return pin and the bond wires: peak 0.884
to 0.865 A, time above 0.5 A 1.91 to 1.89 us and dead time 13.7 to 12.8 ns at ss_cold, crowbar
charge 0.0020 to 0.0027 nC at ff_hot. Every other row moved by less than 2 % of its value or, for
a figure near zero, of its limit (values of the two runs compared row by row). The substrate tie
across the op-amp's NMOS ring came after the run of e954d5a. The clean-clone run of `.ci/run` on
commit 00c9094 (2026-12-25, 61.5 minutes on 8 cores, 353.9 CPU-minutes: user 21106 s, system
128 s) again ended in SIGNOFF PASS for the whole channel and for every drawn block, caught all five
planted faults, and read every worst figure quoted in this paragraph the same to the digits given;
the loop filter's wiring capacitance read 2.18 pF there, against 2.17 pF in the table of drawn
blocks below.

Every block is drawn in Magic, and every whole-channel figure below runs on the blocks'
extractions (capacitance only), with the schematic's estimated wire loads left only between the
blocks, because the assembled IP is not drawn yet. The SFDR and the model's own figures come from
the real-number model, fed at each corner by block benches that the same run simulated at that
corner. The figures come from a run of `.ci/run` (`make check`, which ends in `signoff run` on each
configuration) on a clean clone of commit 1604e7e on 2026-12-23, which took 32.7 minutes on 8 cores
and 178.2 CPU-minutes (user 10630 s, system 61 s). Later commits changed documents only.
The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, worst-case passives) and ff_hot (ff,
3.6 V, 85 C, best-case passives). The noise rows are held at 27 C at each process corner.

| row | limit | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| sensitivity error | +-0.5 % | -0.0002 % | -0.0004 % | -0.0008 % | extracted blocks |
| nonlinearity over +-2 G | 0.1 %FS | 0.0001 %FS | 0.0004 %FS | 0.00004 %FS | extracted blocks |
| residual offset, \|mean\| + 3 sigma of 20 samples, CLK at 51 % | 200 uV | 58.0 uV | 50.1 uV | 71.1 uV | extracted blocks |
| input-referred noise at 100 kHz (.noise estimate, choppers held) | 15 nV/rtHz | 9.72 | 9.97 | 9.49 | extracted blocks |
| closed-loop bandwidth (chopping step) | 10 kHz min | 27.5 kHz | 24.8 kHz | 30.0 kHz | extracted blocks |
| loop phase margin (choppers held) | 45 deg min | 85.6 deg | 85.2 deg | 86.1 deg | extracted blocks |
| worst op-amp phase margin in place | 55 deg min | 75.2 deg | 76.8 deg | 65.1 deg | extracted driver, op-amp cells with estimated loads |
| bias current, 1 ms supply ramp and held zero-current start | 4 uA min | 9.97 uA | 7.49 uA | 13.4 uA | extracted bias |
| quiescent power | 12 mW | 9.85 mW | not a row | not a row | extracted blocks |
| clock non-overlap gap | 2 ns min | 27.0 ns | 26.3 ns | 27.3 ns | extracted clock generator and choppers |
| SFDR, 1 G at 1 kHz, 100 Hz to 20 kHz | 66 dB min (72 stretch) | 94.7 dB | 94.3 dB | 88.0 dB | model |
| model sensitivity error | no row | -0.0001 % | -0.00005 % | -0.0004 % | model |
| model against transistors | +-1 % | -0.00007 % | not a row | not a row | model and extracted blocks |

The worst op-amp margin at ff_hot is the bridge amplifier's common-mode loop, which opamp_stab
builds from the op-amp and feedback cells with estimated loads, because the drawn block has no port
at which to break it; at tt and ss_cold it is the extracted strap driver's differential and
common-mode loops. The project adds rows of its own from the block budgets and the design review.
All are met in the same run:

| project row | limit | worst | where |
|---|---|---|---|
| driver common-mode phase margin, 1 and 50 pF per strap pin | 45 deg min | 64.8 deg | ss_cold, 50 pF |
| driver HD2, HD3 at 1 mA peak, 1 kHz | -60 dBc max | -124.2, -68.7 dBc | ff_hot |
| driver linear range | 3.7 mA min | 4.30 mA | ff_hot |
| driver output common mode against VMID | +-100 mV | -41.3 mV | ff_hot |
| VMID moved by the driver | +-10 mV | 8.55 mV | ff_hot |
| bridge amplifier -3 dB in place (extracted) | 500 kHz min | 581 kHz | tt |
| op-amp gain-bandwidth | 25 MHz min | 30.3 MHz | ff_hot |
| chopper on resistance (extracted) | 100 Ohm max | 68.2 Ohm | ss_cold |
| offset shift for a 100 uV bridge offset | -100 +- 2 uV | -100.0 uV | ss_cold, ff_hot |
| set/reset pulse peak | 0.6 A min | 0.884 A | ss_cold |
| set/reset pulse above 0.5 A | 1 us min | 1.91 us | ss_cold |
| set/reset reverse current after a pulse | 10 mA max | 0 mA | every corner |
| set/reset dead time, both output gates off | 2 ns min | 13.7 ns | ss_cold |
| set/reset crowbar charge per edge | 0.1 nC max | 0.0020 nC | ff_hot |
| set/reset output on resistance | 1 Ohm max | 0.63 Ohm | ss_cold |
| flip: recovery from the wrong-state start | 200 us max | 67 us | ss_cold |
| flip: set and reset average against the field | +-2 mG | -0.015 mG | ff_hot |
| flip: settling after an edge, to 2 mG | 100 us max | 55.5 us | ss_cold |
| flip: bridge offset read back | +-2 % | 0.10 % | ff_hot |
| flip: second set state against the first | +-1 mG | -0.004 mG | ss_cold |
| flip: average on three mismatch samples at tt | +-2 mG | 0.010 mG | tt |

The stretch rows print: noise at most 10 nV/rtHz is met (9.97 at worst), SFDR of 72 dB is met
(88.0 dB at worst), and the op-amp's own offset against the plan's 1.5 mV budget is not
(1.88 mV at ff_hot).

Against the run before the rest was drawn (commit 37b2576, schematics with estimated loads for
every block but the chopper and the bridge amplifier), these figures moved. The clock gap grew from
about 10.6 to 27 ns because the wiring of the clock generator's delay stages, about 20 fF a node,
loads their unit-size long-channel gates; it stays within the clock generator's 5 to 50 ns budget.
The set/reset dead time grew from 8.3 to 13.7 ns for the same reason in the set/reset driver's
delay stages, and its crowbar charge fell from 0.0037 to 0.0020 nC. The residual offset grew from
54.1 to 71.1 uV at worst; the longer gap, in which both phases are off, is the likely cause, but
no run has isolated it. The worst op-amp margin
at tt fell from 79.7 to 75.2 deg, now the extracted driver's differential loop. The other rows moved
by less than 2 % of their values or, where a figure sits near zero (sensitivity, nonlinearity,
the flip averages, the model agreement), by less than 1 % of its limit.

The drawn blocks each sign off on their own, with zero DRC errors in the kit's deck, an LVS match
and their row on the extracted layout at every corner (SIGNOFF PASS in the same run). Area and
wiring capacitance are signoff's figures from that run:

| block | area | wiring capacitance | own row | tt | ss_cold | ff_hot | configuration |
|---|---|---|---|---|---|---|---|
| chopper (one cell, used three times) | 2,884 um^2 (72.8 x 39.6 um) | 0.43 pF | on resistance, 100 Ohm max | 54.6 Ohm | 68.2 Ohm | 47.9 Ohm | `signoff/chopper.toml` |
| bridge_amp (both op-amps and the feedback row) | 77,642 um^2 (163 x 471 um) | 2.30 pF | -3 dB in place, 500 kHz min | 581 kHz | 599 kHz | 583 kHz | `signoff/bridge_amp.toml` |
| loop_filter (op-amp cell placed again) | 120,346 um^2 (356 x 338 um) | 2.17 pF | R x C, 4.2 to 7.8 us | 5.71 us | 6.84 us | 4.68 us | `signoff/loop_filter.toml` |
| strap_driver | 87,453 um^2 (251 x 349 um) | 3.05 pF | linear range, 3.7 mA min | 4.31 mA | 4.31 mA | 4.30 mA | `signoff/strap_driver.toml` |
| sr_driver | 36,803 um^2 (335 x 110 um) | 5.70 pF | pulse peak, 0.6 A min | 0.981 A | 0.884 A | 1.073 A | `signoff/sr_driver.toml` |
| clockgen (used twice) | 6,545 um^2 (126 x 53 um) | 0.39 pF | phase gap, 5 to 50 ns | 27.1 ns | 26.3 ns | 27.4 ns | `signoff/clockgen.toml` |
| bias | 3,436 um^2 (77 x 46 um) | 0.14 pF | reference current, 4 uA min | 9.97 uA | 7.49 uA | 13.4 uA | `signoff/bias.toml` |

The set/reset driver's layout script prints its wiring resistance from the drawn widths and the
kit's sheet resistances, because the extraction has no resistance: 0.055 Ohm from VSR to SRO and
0.083 Ohm from SRO to VSS, against 0.1 Ohm each. The layouts are in the datasheet.

The whole-channel configuration ended in SIGNOFF PASS, and so did every drawn block. The six
planted faults were caught. Four patch a drawn block's schematic and its layout script alike and
rebuild the extractions (`make extract`): the bias start-up fault by the startup row (0.00002 uA),
the clock generator's overlap by noc_gap (0.0007 to 0.013 ns), the driver's output gate on a bias
line by sfdr through the model (9.1 to 9.7 dB), and the set/reset driver with its break-before-make
removed by sr_dead (-0.62 to -0.69 ns). Two patch a layout alone and are caught by LVS: the
chopper's crossed outputs, and the strap driver's input pair with the gates of its right-hand
units crossed. On the three mismatch samples of the flip testbench the set and reset states are
-0.34, -8.33 and 2.15 mG off the field and bridge offset on their own, and their averages 0.010,
0.009 and -0.0003 mG, so the electronic offset was there and cancels. What stays open is listed,
with its reason, in `signoff/pending`: three budgets of the plan missed by a measured figure (the
op-amp's offset, and at the crossings the op-amp's gain-bandwidth and the bridge amplifier's
bandwidth), the assembled IP's layout, one limitation of the sign-off
command, and the parts beyond the specification that were not built yet at that run (the
over-range comparator and the flip sequencer, built since, the model's flip and a second flip
fault). No row depends on them.
The crossings, with the flip testbench at each, are in `doc/crossings.rst`.

The model's long records (`make records`, on commit 20c4040) are in `doc/records/`: over +-2 G in
0.1 G steps the model's nonlinearity is 0.00008 %FS at worst; a 32768-period spectrum of the 1 G
tone reads 94.7, 94.4 and 88.1 dB SFDR at tt, ss_cold and ff_hot, each limited by the driver's
third harmonic; the field-to-output response falls to -3 dB at 26.2, 23.9 and 29.1 kHz. The
datasheet is `doc/datasheet.rst`.

## Quick start

On a machine with the tools below, two commands do everything:

```
make typical    # the whole circuit at typical, chopping; prints the sensitivity error
make check      # builds the bridge and channel models and the drawn blocks, runs the tests, then signs off every configuration
```

`make crossings` reruns the one-off runs at the crossings of the ranges, and `make pictures`
redraws the layout PNGs. `make records` runs the model's long records at each corner (full
linearity over +-2 G in 0.1 G steps, a 32768-period spectrum of the 1 G, 1 kHz tone, and the
field-to-output response to 99 kHz) and writes them to `doc/records/`. `make datasheet` redraws
the datasheet's figures from one-off runs at tt and those records.

`make check` is also what continuous integration runs (`.ci/run`, which first installs the Debian
packages it needs).

## What you need

| tool | use |
|---|---|
| IHP SG13G2 kit, in `$PDK_ROOT/ihp-sg13g2` | device models for ngspice |
| ngspice 45 with OSDI | every bench |
| OpenVAF | compiles `models/amr_bridge.va` to `build/osdi/amr_bridge.osdi` |
| `signoff` | the project's sign-off: runs the benches at every corner and mismatch sample and holds each figure to its row |
| Magic 8.3 with the kit's tech files | draws every block from `layout/*.tcl` |
| KLayout (`klayout` and its Python module) | the latch-up deck `rules/latchup.drc` in the tests, and the layout pictures (`make pictures`) |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the real-number model of the channel (`model/`) |
| ImageMagick with the DejaVu fonts | the datasheet figures (`make datasheet`) and the chart tests |
| Tcl 8.6 with tcllib, make, patch | measurement scripts, spectra, tests, the build |

`signoff run signoff/demflux.toml` ends with one verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list; it is not a sign-off.

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | in | bridge outputs, common mode about VDD/2, with INP on the output that rises with a positive field in the set state |
| STRP, STRN | out | strap drive, with the strap and the 250 Ohm sense resistor in series between them. Current out of STRP flows through the strap in the direction that opposes a positive field, then through the sense resistor into STRN |
| CLK | in | 100 kHz chopping clock, 50 +- 1 % duty cycle |
| FLIP | in | VDD-domain logic: high for the set state (loop straight), low for the reset state (loop crossed); each rising edge sends a set pulse and each falling edge a reset pulse |
| OVR | out | VDD-domain logic: high while the strap current is outside the comparator's window about zero, whichever the sign, so the loop is near the end of its range or has lost null; it carries the chopping triangle, so sample it once a chopper period (the sequencer does) and never use it as a clock |
| SRO | out | set/reset pulse output; the 1 uF series capacitor C_SR and the bridge's set/reset strap sit between it and ground. The set pulse leaves SRO into C_SR and sets the magnetization in which INP rises with a positive field |
| VSR | supply | pulse supply, at VDD, with a 4.7 uF reservoir beside the IP; it carries the set pulse's current |
| VSSR | supply | pulse return, at VSS on the board; the reset pulse, about 1 A, returns through it and not through VSS. Bond it apart from VSS, beside VSR |
| VDD, VSS | supply | 3.0 to 3.6 V; VSS is the analog ground of the channel |

The duty cycle of CLK matters: PH1 and PH2 copy it, and any imbalance turns the bridge
amplifier's offset into residual offset (about 17 uV per percent at the bridge). Each strap pin may
see 1 to 50 pF to ground; the driver's common-mode loop is held to 45 deg of phase margin over
that range.

## Flip mode

At power-up the magnetization of the strips is unknown. Where it disagrees with FLIP the loop is
positive and drives the strap to the driver's output swing (about 10 mA), so you must give a set,
a rising edge of FLIP, once the supply is up. The loop then leaves the rail within 100 us
(start_recover_us).

To read the field free of offset:

1. Raise FLIP (set) and blank the output for 100 us (flip_settle_us is 33 to 81 us over the
   corners and crossings), then average the output over whole chopper periods: I(set).
2. Lower FLIP (reset), blank again and average: I(reset).
3. The field is (I(set) + I(reset)) / 2 at 1 mA/G, and the bridge offset, with every electronic
   offset ahead of the swap, is (I(set) - I(reset)) / 2.

The swap changes the loop's sign at each edge, so the strap current steps from I to -I and the
loop brings it back, like a field step of twice the field. Each set/reset cycle draws 3.29 uC
from VSR (10.9 uJ from a 3.3 V supply) at tt, so a 10 Hz flip rate (FLIP a 10 Hz square wave)
costs 33 uA on average and a 1 kHz rate 3.3 mA (sr_pulse in the clean-clone run of 37b2576;
2.99 uC at ss_cold and 3.59 uC at ff_hot). The pulse into the bench strap peaks at 0.88 to 1.07 A and stays
above 0.5 A for 1.9 to 2.5 us over the corners, with no reverse current. With FLIP static the
set/reset driver draws only leakage.

## Flip sequencer

`rtl/flip_seq.sv` is the logic that runs the flip mode in a chip: synthesisable SystemVerilog for
the core domain on the kit's 1.2 V standard cells, clocked by CLK. FLIP and OVR cross between VDD
and the core through the chip's level shifters, which are not part of this IP. The sequencer
issues the first set after reset, flips at a chosen rate, tells the back end when the output may be
averaged and when a reading is whole, and takes the channel out of an over-range.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | CLK, the chopper clock (100 kHz) |
| rst_n | in | 1 | reset, asserted asynchronously, released through two flops |
| state_log2 | in | 4 | each state lasts 2^N chopper periods, N from 4 to 12 (160 us to 41 ms); codes below 4 act as 4 and codes above 12 as 12 |
| blank | in | 4 | periods blanked after each FLIP edge and after OVR falls (10 for 100 us); 0 acts as 1; the valid window is 2^N - blank - 2 periods, so a state must be longer than blank + 2 periods and the longest blank at N = 4 is 13 |
| ovr | in | 1 | the IP's OVR through a level shifter; synchronised by two flops |
| flip | out | 1 | to the IP's FLIP through a level shifter: high for the set state |
| valid | out | 1 | the output may be averaged: blank periods since the last FLIP edge with OVR low throughout them, until two periods before the next edge |
| done | out | 1 | one period wide at the FLIP edge that ends a state whose window closed with VALID high and with OVR, as the synchroniser passes it, low up to that edge |

Its rules, in rising CLK edges:

| event | what the sequencer does |
|---|---|
| reset | FLIP, VALID and DONE low |
| release seen at edge k | FLIP rises at edge k + 2: the first set, because the magnetization at power-up is unknown. OVR is ignored during the blank after this first set, while the loop leaves the rail of a wrong-state start |
| 2^N - 2 periods after each FLIP edge | VALID falls: the window closes two periods early, the synchroniser's delay, so that an OVR that rose inside the window reaches the logic before the edge |
| 2^N periods after each FLIP edge | FLIP toggles; DONE is high for one period if VALID was high when the window closed and no OVR has been seen since |
| blank periods after a FLIP edge, OVR low throughout | VALID rises |
| OVR high at the second flop (two or three edges after OVR rises) | VALID falls, FLIP is driven low (a reset pulse if it was high) and held, no DONE |
| OVR low for blank periods after that | FLIP rises, a fresh set, because a field that large can disturb the strips; states run on from there |

To read a flip-averaged value with the sequencer, average the output over the chopper periods in
which VALID is high, starting afresh whenever VALID rises, and hold that average when VALID falls.
Keep it only if DONE strobes at the FLIP edge that follows; a window cut by OVR, or one in whose last
periods OVR rose, gives no DONE and its average is dropped. Pair each kept set reading with the kept reset
reading next to it: the field is their mean at 1 mA/G, and half their difference is the bridge
offset.

The self-checking testbench (`rtl/flip_seq_tb.sv`, bench flip_seq_tb) compares the RTL with a
behavioural reference of these rules at every period, over reset and the first set, several N, the
shortest state with the longest blank, codes below 4, an over-range in each state and inside a
valid window and as a window closes, a reset in the middle of a state and random OVR pulses from a
fixed seed. It checked 35,483 periods with 0 failures, and 0 outputs were unknown just after each
reset (`tclsh scripts/flip_seq_tb.tcl` on the sequencer as committed). The sequencer goes through the kit's stock OpenROAD flow for sg13g2 (`make flow`, `scripts/flip_seq_flow.tcl`,
configuration in `flow/flip_seq/`), with the clock at 100 kHz and a 5 % derate:

| figure | value |
|---|---|
| worst setup slack, slow corner | 7996.1 ns |
| worst hold slack, fast corner (slow corner) | 0.258 ns (0.905 ns) |
| routed violations | 0 |
| standard-cell area | 4,716 um^2 in a die of 126 x 126 um |
| cells | 354 placed (fill excluded), 27 of them flops and 56 hold delay cells; 275 after synthesis |

These figures come from `make flow` on the sequencer as committed (95 s wall on this machine);
the sign-off run below reruns the flow and holds them to the locked rows. The picture of the
placed block is `doc/images/flip_seq_layout.png`.

## Over-range

`ovr_comp` is a window comparator on the integrator's output against VMID. Its thresholds come from
a string of rppd resistors across the supply, centred on VMID, so they move with VDD alone, as the
strap current does for a given integrator swing. An NMOS pair watches the upper tap and a PMOS pair
the lower; either side raises OVR. OVR shorts two units of the string on each side, which pulls
both taps toward VMID for the release. In strap current at 3.3 V the comparator trips near 4.7 mA
and releases near 4.3 mA, above the range's 3.55 mA peak (2 G, a 1 mV/V bridge offset at 85 C and
the chopping triangle), and far below the 9.8 mA at which the loop loses null.

The bench ovr sweeps the integrator's node slowly both ways with the comparator behind the strap
driver and its strap load, and reads the null limit from operating points with the integrator
pushed to each rail. Over 20 mismatch samples at each corner, each side's worse figure (clean-clone run of 4ce4eea):

| corner | trip | release (3.6 mA min) | hysteresis (0.15 mA min) | null limit | trip below the null limit (0.5 mA min) |
|---|---|---|---|---|---|
| tt (3.3 V, 27 C) | 4.66 to 4.79 mA | 4.23 to 4.33 mA | 0.365 to 0.372 mA | 9.76 to 9.95 mA | 5.11 to 5.26 mA |
| ss_cold (3.0 V, -40 C) | 4.24 to 4.36 mA | 3.84 to 3.94 mA | 0.333 to 0.339 mA | 8.28 to 8.62 mA | 4.01 to 4.32 mA |
| ff_hot (3.6 V, 85 C) | 5.08 to 5.22 mA | 4.62 to 4.72 mA | 0.398 to 0.405 mA | 10.55 to 10.90 mA | 5.48 to 5.81 mA |

The trip and release are the larger of the two sides' trips and the smaller of their releases; the
crossings give the same figures at the same supply ("Demflux at the crossings"). OVR rises 1.6 to
3.2 us after a step from +2 G to 15 G and falls 2.6 to 19.5 us after the field returns, over the
sign-off corners and the crossings that ran to their end.

## Blocks

| block | file | job |
|---|---|---|
| demflux | `ip/demflux.spice` | the whole IP, wired |
| clockgen | `ip/clockgen.spice`, `layout/clockgen.tcl`, `layout/common/rows.tcl` | non-overlapping two-phase clock from hv_inv and hv_nand2, drawn flat in two rows |
| chopper | `ip/chopper.spice`, `layout/chopper.tcl` | four transmission gates between half-size dummies, drawn |
| bridge_amp | `ip/bridge_amp.spice`, `ip/bridge_fb.spice`, `layout/bridge_amp.tcl` | two op-amps, Rf and RG in rppd, gain 50, drawn |
| opamp | `ip/opamp.spice`, `ip/opamp_loaded.spice` | two-stage folded-cascode Miller op-amp; the second file adds estimated port loads where it stays schematic |
| loop_filter | `ip/loop_filter.spice`, `ip/loop_network.spice`, `layout/loop_filter.tcl` | difference integrator around the op-amp and the VMID divider, drawn with the op-amp cell placed again |
| strap_driver | `ip/strap_driver.spice`, `layout/strap_driver.tcl` | fully differential, degenerated NMOS pair, class-AB outputs, triode-sensed common mode, 6.15 mA/V; its input string's second end (INB) and its common-mode reference (VCM) are pins of their own |
| swap | `ip/demflux.spice` | a third chopper, clocked by a second clockgen from FLIP, passes the integrator output and VMID to the driver straight when FLIP is high and crossed when it is low |
| sr_driver | `ip/sr_driver.spice`, `layout/sr_driver.tcl` | push-pull half bridge from VSR to its own pulse return VSSR (0.5 to 0.6 Ohm a side) with break-before-make gate chains from FLIP on VDD and VSS |
| ovr_comp | `ip/ovr_comp.spice`, `layout/ovr_comp.tcl` | over-range window comparator on the integrator's output: NMOS and PMOS pairs against the taps of an rppd string across the supply through VMID, hysteresis by shorting two units a side, drawn with common-centroid input pairs and the string interleaved between dummies |
| flip_seq | `rtl/flip_seq.sv`, `flow/flip_seq/` | the flip sequencer in synthesisable SystemVerilog, for the chip's core domain; taken through the kit's stock OpenROAD flow |
| bias | `ip/bias.spice`, `layout/bias.tcl`, `layout/common/rows.tcl` | 10 uA beta multiplier with start-up, five sinks, drawn |

The bridge itself is a bench model in Verilog-A (`models/amr_bridge.va`): four strips, the strap
(10 Ohm + 20 nH), a settable offset and the strips' thermal noise, the set/reset strap (2.5 Ohm +
10 nH between SRP and SRN) and the magnetization m, with tau_m dm/dt = m - m^3 + 0.385 I_SR / 0.4 A
(tau_m = 100 ns). m multiplies the field response and not the offset. Its state at rest is the
parameter m0 (+1 or -1), held on a node of its own as m0 plus a deviation, so that an operating
point or a start from zero finds m = m0 and never the insensitive m = 0. The parameter m_asym
raises |m| in the set state only. A testbench reads m as `@NAME[mag]`.

`model/` holds a real-number SystemVerilog model of the whole channel, one module a block, run by
Icarus Verilog: the bridge law, the choppers as a +-1 product with the clock's gap, the bridge
amplifier as gain, one pole and offset, the difference integrator with its R x C and finite gain,
the driver as its measured polynomial with source and sink limits, and the strap as L/R. Its
parameters come from block benches run at the same corner (`scripts/model_bench.tcl`), and it
carries the spectra and sweeps that are too long for the transistors.

## Benches

Whole-channel benches share one fixture (`benches/channel.inc`): the bridge, the strap and sense
resistor, the clock and FLIP through 1 kOhm with 10 ns edges, pad capacitance, C_SR, the VSR
supply through 0.2 Ohm and 5 nH into a 4.7 uF reservoir, and OVR's 0.2 pF of wiring. Every bench
but flip and overrange holds FLIP high with the magnetization set (m0 = +1). Those two take FLIP
from the sequencer's RTL (`rtl/flip_seq_cosim.sv`, built by `make cosim`) through ngspice's
d_cosim with Icarus: CLK, the reset and OVR (through 1 kOhm and 1 pF) enter it at half the
supply, and FLIP, VALID and DONE leave it at VDD levels through 1 kOhm. They also put each of VDD,
VSS, VSR and VSSR on a 1 nH, 50 mOhm bond wire, with 2 pF from the die's substrate to the board. Chopping transients
start from zero and power up on a 5 us supply ramp, because ngspice finds the loop's operating
point only by luck ("Whole-channel transient stalled inside an rppd"). The held benches (loop_ac,
noise, noise_density) load the circuit afresh before each small-signal analysis, because a second
search from an operating point just found failed with the drawn blocks ("Held operating point lost
on the second search"). Every drawn block enters them as the extraction of `signoff extract`, with
each group of fingers merged into one device and named after its schematic device by
`scripts/merge_fingers.tcl`, which keeps the extracted areas and capacitors. Per finger, loop_dc at
tt had not finished after 18 CPU-minutes; merged it takes 6.6 minutes. The whole-channel
configuration does not run LVS on that merged netlist: it is built from the extractions that pass
LVS in the blocks' own configurations, and the merge has its own tests.

| bench | what it prints |
|---|---|
| loop_dc | sensitivity error and nonlinearity over +-2 G, integrator swing |
| loop_offset | residual offset at the bridge over 20 mismatch samples, CLK at 51 % duty |
| noise | input-referred noise at 100 kHz, each chopper phase held (a .noise estimate) |
| loop_ac | closed-loop bandwidth from a chopping step, loop phase margin with the choppers held |
| power | supply power less the strap current |
| opamp_stab | phase margin of every op-amp loop in place, and of the driver's common-mode loop |
| startup | bias current after a 1 ms supply ramp and from the held zero-current state |
| noc | clock phase gap |
| driver | strap driver transfer, HD2 and HD3, VMID and common mode over the input range |
| opamp_ol | op-amp gain, gain-bandwidth, noise and each mismatch sample's offset |
| bridge_amp_ac | bridge amplifier bandwidth and noise, loaded by the output chopper and loop filter |
| chopper_ron | on resistance of each chopper gate, the chopper alone |
| chopper_offset | chopped residual offset of the chopper with its clock generator (no row) |
| loop_filter_ac | integrator R x C and DC gain in place, for the model |
| sr_pulse | set/reset driver into the bench strap, C_SR and VSR network, each supply pin on a 1 nH, 50 mOhm bond wire: peak current, time above 0.5 A, reverse current, dead time and crowbar charge on each edge, on resistance, charge and energy per set/reset cycle, VDD and VSS pin excursions against the board on each edge (no row) |
| flip | whole channel at +2 G with a 1 mV/V bridge offset, FLIP from the sequencer's RTL in Icarus through ngspice's d_cosim, states of 2^4 periods, each supply pin on a bond wire: power-up in the wrong state (magnetization set, FLIP low) with the sequencer held in reset to 100 us, then its set, reset and set; recovery, flip offset, settling, bridge offset read back, repeat of the set state |
| overrange | whole channel, FLIP from the sequencer, bond wires: +2 G, then 15 G for 100 us, then +2 G; OVR's delay after the step and after the return, the sequencer's fresh sets, the output in the fresh set state against its value before the step |
| ovr | the comparator behind the strap driver and its strap load, the integrator node swept slowly both ways: trip, release and hysteresis in strap current; the loop's null limit from operating points with the integrator at each rail |
| flip_seq_tb | the sequencer's self-checking testbench in Icarus: failures against the reference of the rules, and outputs unknown after reset (no corners: logic) |
| flip_seq_flow | the sequencer through the stock OpenROAD flow: setup and hold slack at the slow and fast corners, routed violations (no corners: the flow has its own) |
| noise_density | input-referred noise density with phase 1 held, for the datasheet (no row) |
| model | block benches at the corner (bridge amplifier, loop filter, op-amp, clock, driver), then the model: SFDR of a 1 G, 1 kHz field from 100 Hz to 20 kHz and its sensitivity error |
| agreement | the same block benches at tt, a short whole-channel run over -1 and +1 G, and the model over the same plateaus: their sensitivity difference |

Waveform measurements (averages over whole chopper periods, the best-fit line, the step-response
bandwidth, loop phase margins) are Tcl in `scripts/`, with their own tests under `tests/`.

The kit's latch-up rule LU.b (IHP SG13G2 design rules, Latch-up) asks that every part of N+Activ in
PWell lie within 20 um of a substrate tie. The kit's deck flags only an N+Activ shape that no part
of the 20 um zone touches, and the sign-off's DRC has passed a layout with a part beyond it, so the
project's own deck `rules/latchup.drc` checks each part, with the 20 um taken as a radius about
every tie. `make test` runs it on every drawn block (`tests/latchup.test`, one case a block, named
NAME:drc:NAME/LU.b), after its known answers on test layouts drawn by
`tests/cases/latchup_cases.tcl`.

## Documents

`doc/datasheet.rst` is the datasheet of the IP, and `doc/records/` holds the model's long
records. `doc/design_review.rst` holds the review of the plan with the test or run for each finding.
`doc/crossings.rst` holds the one-off runs at the crossings of the ranges. `doc/failures/` keeps
one note for each design failure met so far, with its cause and fix.

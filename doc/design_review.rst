Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan.
Each finding below was shown with a worked case. The table keeps the failing case, its severity,
the fix, and the test or run that covers it. A "project row" is a row of the Demflux sign-off
configuration added on top of the specification's rows; "listed" means the item stands in the
pending list of the sign-off until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - The SFDR budget used the loop gain at 1 kHz, but the driver's HD3 lands at 3 kHz where
       \|1 + L\| is only 11 to 17 dB. With -40 dBc HD3 the model gives 51 to 57 dB against the
       66 dB row.
     - high
     - Driver HD2 and HD3 at or below -60 dBc open loop at 1 mA peak, 1 kHz, every corner,
       each harmonic budgeted against \|1 + L(n kHz)\| at the lowest crossing.
     - Met: the driver bench prints hd2_db and hd3_db at every corner (project rows driver_hd2,
       driver_hd3), and the model bench feeds the same figures to the real-number model, whose
       sfdr_db is held by rows sfdr and sfdr_stretch at every corner. The planted fault
       driver_output_gate (an output gate on a bias line) is caught by sfdr through the model.
   * - R2
     - The output chopper demodulates a band-limited bridge amplifier, so the forward gain is
       50 eta. A held-chopper .ac reads 11 kHz where the chopping loop crosses at 7 to 9 kHz.
     - high
     - Bridge amplifier -3 dB at 500 kHz or more at ss_cold; chopping crossover 25 kHz at tt.
     - Exists: loop_ac.bw_khz from a chopping step response and loop_ac.pm_deg from the held loop
       break, at every corner; project row bridge_amp_bw. Run once at ss, 85 C, 3.0 V, wcs
       ("Demflux at the crossings"): 16.1 kHz from the chopping step against 17.6 kHz for the held
       loop's crossover, with the bridge amplifier at 451 kHz, below its 500 kHz budget (listed).
   * - R3
     - At ss_cold and 3.0 V a single pair cannot take the driver input 0.87 V away from VMID, and
       one sign of full scale clips.
     - high
     - Driver Gm about 6 mA/V, input VMID +- 0.7 V, integrator output VMID +- 0.75 V.
     - Exists: the driver bench sweeps IN over VMID +- 0.7 V and prints lin_range_ma (project row
       driver_range); loop_dc prints int_peak_v, the integrator swing about VMID. See R11 for the
       part of this fix that did not hold.
   * - R4
     - Converting the strap current with the nominal bridge slope reads a true 240 uV as 197 uV at
       ss_cold.
     - medium
     - offset_uv is read at the bridge itself, averaged over whole chopper periods. The loop holds
       the bridge's terminals at minus the amplifier offset, so with a bridge offset set the figure
       is the bridge's field-dependent output, which equals the terminal voltage when no bridge
       offset is set.
     - Exists: tests/cases/loop_offset_known.sp sets a 100 uV bridge offset with no mismatch; project
       row offset_known_shift requires a shift of -100 uV +- 2 % at ss_cold and ff_hot. The averaging
       script has its own known-answer tests.
   * - R5
     - A 1 mV/V bridge offset is 1.2 G at 85 C; with 2 G of field the loop needs 3.2 mA plus ripple.
     - high
     - Range budget of +-2 G plus +-1 mV/V plus ripple; driver linear to +-3.7 mA.
     - Run once: loop_dc with the bridge offset at +1 and -1 mV/V at ss_cold and at ss, 85 C,
       3.0 V, wcs ("Demflux at the crossings"), nonlinearity 0.015 %FS at worst. The driver's range
       row covers the block.
   * - R6
     - In common mode each bridge amplifier op-amp follows through Rf into its own input
       capacitance, a pole that can leave 28 deg of margin.
     - medium
     - A 1 pF cap_cmim across each Rf; the op-amp margin is read in exactly this configuration.
     - Exists: opamp_stab prints the common-mode loop of the bridge amplifier op-amps (row opamp_pm)
       at every corner.
   * - R7
     - The offset budget at ff_hot came to 195 to 203 uV against 200 uV.
     - high
     - Loop-filter op-amp offset 3 sigma 1.5 mV or less, ripple and delay 30 uV or less.
     - Exists: row offset, 20 seeds at each corner, and opamp_ol printing each seed's offset_mv
       (stretch row opamp_offset at the 1.5 mV budget, 1.88 mV at ff_hot, listed).
   * - R8
     - The driver's output common-mode loop had no bench, and the op-amp input range could not
       reach 2.1 V at 3.0 V.
     - medium
     - opamp_stab prints cm_pm_deg for the driver; op-amp input range 1.2 to 1.8 V at 3.0 V.
     - Exists: opamp_stab.cm_pm_deg, project row driver_cm_pm (see R10).
   * - R9
     - PH1 and PH2 copy the input clock's duty cycle. At 55 % duty the bridge amplifier's offset
       demodulates to about 170 uV at the bridge, which no budget held, and a 50 % bench source
       hides it.
     - high
     - CLK duty cycle specified as 50 +- 1 % (datasheet). Its offset term is 0.02 x 1.5 mV / 0.87,
       about 35 uV, so the offset budget becomes 130 uV. The clock generator adds no duty error of
       its own (noc prints duty_err_pct, 0.01 % or less).
     - Exists: loop_offset and the known-answer case run with CLK at 51 % duty, the worst the
       datasheet allows.
   * - R10
     - The driver's common-mode loop was held to no row and had no defined load capacitance, so a
       ringing common mode would pass every other row.
     - medium
     - Project row on cm_pm_deg of 45 deg or more at every corner, at 1 pF and at 50 pF to ground at
       each strap end; the datasheet states that range.
     - Exists: project row driver_cm_pm, with the opamp_stab deck run at cstrap = 1p and 50p.
   * - R11
     - Found while designing the driver: with IN on one gate of a pair and VMID on the other, IN at
       VMID +- 0.7 V (0.8 to 2.2 V at 3.0 V) leaves no headroom for either an NMOS or a PMOS pair
       at ss_cold, where the hv thresholds are near 0.8 V.
     - high
     - The input reaches the driver through rppd resistors, so no gate sees the full input swing.
       The first cut was two copies of one amplifier cell, each an undegenerated PMOS pair folded
       into a class-AB push-pull output: an inverting stage of gain 0.8 about VMID, and a unity
       inverter about VMID that set the output common mode. That driver has been replaced by one
       fully differential amplifier: a degenerated NMOS pair whose gates move as
       VMID + 0.31 (IN - VMID), class-AB push-pull outputs, and an output common mode held at VMID
       by triode sense devices on the SENSEP and SENSEN ports. Gm is 1.6 / 260 Ohm, set by the
       resistor ratio, the strap and the sense resistor.
     - Exists: the driver bench (gm_ma_v, lin_range_ma, hd2_db, hd3_db, and over the sweep
       cm_err_mv, vmid_shift_mv, gate_hi_v and gate_lo_v, project rows driver_cm and driver_vmid)
       and opamp_stab (both driver loops broken at the sense ports of the real cell) at every
       corner.
   * - R12
     - In a fully differential driver fed from IN and VMID, the pair's gates sit at
       VMID + 0.31 (IN - VMID) and the VMID-side resistors load the divider: VMID moves 0.1 V at
       3.7 mA, and at ss_cold the triode sense and the pair's tails run out of headroom. Every
       driver figure is differential, so no row sees it.
     - high
     - 147 kOhm rppd units on both inputs, so VMID carries at most 0.3 uA; an NMOS pair sized for
       its gates at VMID +- 0.25 V; output common mode held within 0.1 V of VMID.
     - Run: the driver bench prints vmid_shift_mv, gate_hi_v, gate_lo_v and cm_err_mv at every
       corner (project rows driver_vmid and driver_cm), and at the five crossings
       ("Demflux at the crossings"); loop_dc at ss_cold.
   * - R13
     - LVS of a drawn bridge amplifier builds its schematic from the op-amp cell, which held six
       ideal wire-load capacitors.
     - medium
     - A bare transistor op-amp (opamp) for the bridge amplifier, and opamp_loaded, which adds the
       estimated port loads, for the places that stay schematic. The internal estimates (10 to
       15 fF on three nodes) are not reachable from a wrapper and were dropped: they are under 2 %
       of the device capacitance on those nodes.
     - Run: signoff/bridge_amp.toml (DRC, LVS, row bridge_amp_bw on the extracted block) ends in
       SIGNOFF PASS; the loop filter, opamp_ol and opamp_stab use opamp_loaded.
   * - R14
     - Every whole-channel operating point came only from ngspice's transient fallback, and a
       change of hierarchy alone stopped loop_dc at 276 us.
     - medium
     - Cause and fix in "Whole-channel transient stalled inside an rppd": rshunt=1e12 in the
       options, chopping transients that power up from zero with uic and a 1 ns step, and held
       operating points with DC supplies and no ramp.
     - Run: the regrouped netlist kept as a canary ran loop_dc at all three corners and loop_offset
       at all three corners with three samples each; every whole-channel bench runs at every corner
       on the extracted core in CI.
   * - R15
     - In one fully differential cell the sense and feedback taps join the outputs inside the cell,
       so a bench cannot break the driver's loops on the real cell.
     - medium
     - SENSEP and SENSEN are ports of strap_driver, tied to STRP and STRN in demflux.
     - Run: opamp_stab breaks both driver loops at the sense ports of the real cell by double
       injection, at 1 and 50 pF per pin (rows opamp_pm and driver_cm_pm) at every corner. The
       bridge amplifier's op-amp loops in opamp_stab are built from the opamp and bridge_fb cells
       with estimated loads, because the drawn block has no port at which to break them.
   * - R16
     - The first strap driver was two single-ended cells with an undegenerated pair and a common
       mode set by a unity inverter, and the review table called its pair degenerated.
     - medium
     - Replaced by the driver of R12 and R15; R11 now says what the first cut held.
     - Run: the driver bench and opamp_stab on the new cell at every corner.
   * - R17
     - The startup bench did not show that the start-up circuit is needed: the beta multiplier left
       zero current by itself on the 1 ms ramp.
     - medium
     - The startup bench also starts a second bias from the zero-current state held by initial
       conditions with VDD up, and prints iref_ua for both.
     - Run: row startup on both starts at every corner. One-off run with the start-up device
       removed: the zero state held at tt (4e-8 uA) and ss_cold (4e-9 uA, where the ramp did not
       start it either) and was left through leakage at ff_hot ("Demflux at the crossings"). The
       planted start-up fault is still caught.
   * - R18
     - A flip testbench that powered up with the magnetization reset and FLIP low started in
       agreement, so the loop was negative from the start, and a design that cannot leave the
       rail of the dangerous start (magnetization set, FLIP low) would have passed.
     - high
     - The flip testbench powers up in the wrong state (m0 = +1, FLIP low) and holds it 100 us,
       so the loop rails, and then sets.
     - Met: project row flip_recover (flip.start_recover_us, 200 us max) at every corner, 55 to
       67 us; the rail itself is printed as wrong_state_ma (about -10 mA). Run once at the five
       crossings, 39.5 to 95.5 us ("Demflux at the crossings").
   * - R19
     - An over-range flag at 3.4 mA sat inside the range (3.2 mA of field and bridge offset at
       85 C plus the chopping triangle), so it chattered and stayed high after an over-range.
     - high
     - Trip near 4.0 mA and release near 3.7 mA; recovery from 15 G to +2 G.
     - Met: project rows ovr_release, ovr_trip_margin and ovr_hysteresis on 20 mismatch samples
       at tt, ss_cold and ff_hot (bench ovr); the lowest release is 3.84 mA at ss_cold. The
       over-range case (+2 G, 15 G for 100 us, +2 G, FLIP from the sequencer's RTL) returns
       within 2 mG of its value before the step at every corner (project rows overrange_flag,
       overrange_clear, overrange_return, overrange_fresh_set); in the clean-clone run of
       4ce4eea OVR rose 2.1 to 2.2 us after the step, fell 3.9 to 14.4 us after the return,
       and the output came back within 0.001 mG. The model's recovery
       is not built yet (listed as model-flip).
   * - R20
     - A shoot-through limit of 1 % of the pulse charge cannot catch a set/reset driver whose
       break-before-make is removed, which conducts only 0.2 to 3 nC.
     - medium
     - Dead time of 2 ns or more on each edge with both output gates off, and at most 0.1 nC of
       crowbar charge per edge.
     - Met: project rows sr_dead and sr_crowbar on the sr_pulse testbench at every corner, with
       sr_peak, sr_above, sr_reverse and sr_ron. The planted fault sr_driver_overlap (both output
       gates switched from one chain) is caught by sr_dead.
   * - R21
     - At nominal the electronic offsets are under 1 mG, so the flip offset passes wherever the
       swap sits; a swap ahead of the loop filter would leave its op-amp's offset unseen.
     - medium
     - The flip testbench also runs on three mismatch samples at tt, each held to 2 mG.
     - Met: project row flip_offset_mismatch, where each sample's set and reset states are 0.8,
       1.7 and 3.6 mG off and the average 0.0001 to 0.005 mG. The planted fault with the swap
       ahead of the loop filter is not built yet (listed as fault-flip-swap-place).
   * - R22
     - m - m^3 = 0 also holds at m = 0, so a DC operating point or a start from zero could land
       on an insensitive bridge.
     - medium
     - The bridge model writes the state as m0 plus a deviation held on its own node, zero at a
       DC operating point and at a uic start.
     - Met: the bridge model's cases dc-state and uic-state for both m0, and every existing row
       run with the new bridge model. The held operating points also print an error unless the
       magnetization is within 1e-4 of 1 ("Magnetization left high by the held operating
       point").
   * - R23
     - The plan's estimate of CI time was 4 to 12 times low; with the flip runs a 2-core machine
       could pass its 120 minutes.
     - medium
     - Measured figures in the plan, one whole-channel flip transient a corner and three samples
       at tt, CI held under 150 CPU-minutes.
     - Run: the clean-clone CI run of 37b2576 took 146.4 CPU-minutes (26.1 minutes on 8 cores),
       after the flip's first set state was cut to 180 us and the offset runs to 100 us. It is
       given with the results in the README.
   * - R24
     - With the loop saturated at ff, -40 C, 3.6 V, bcs, ngspice stopped at a clock edge, and the
       wrong-state start saturates the loop on purpose.
     - medium
     - Run the flip testbench once at the five crossings; find and fix the cause where a run
       stops.
     - Run: the flip testbench ran to its end at all five crossings, ff_cold_high included, and
       met every flip limit there ("Demflux at the crossings"), on the circuits of e5dae76 and
       again with the sequencer and bond wires on those of 48571d4 and 539cdf7. The over-range
       case, which also saturates the loop, stopped at ss_bcs on the circuits of 48571d4 and ran
       to its end at all five on those of 539cdf7 (see R31).
   * - R25
     - The model keeps its per-step values in array words and no longer reads like its
       equations.
     - low
     - Named variables, kept unless they take more than twice as long on the long records.
     - Not yet done: it comes with the model's flip (listed as model-flip).

   * - R26
     - A threshold near 0.65 V at the integrator cannot hold a 3.8 to 4.3 mA window: as a ratio
       of VDD it moves 3.64 to 4.36 mA over the supply range, and from a bias current through a
       resistor about 30 % over temperature.
     - high
     - Release at 3.6 mA or more and trip at least 0.5 mA below the strap current at which the
       loop loses null, from a string across the supply.
     - Met: the comparator's string runs from VDD to VSS through VMID, so its taps are ratios of
       VDD like the strap current for a given swing. The bench ovr reads the loop's null limit
       from operating points with the integrator at each rail (8.28 mA at worst, ss_cold) and
       holds the trip at least 0.5 mA below it on every sample (4.01 mA of margin at worst).
   * - R27
     - An over-range in the set state restarted with a set while FLIP was already high: no
       edge, no pulse, and VALID rose at once.
     - medium
     - On OVR the sequencer drives FLIP low and holds it; after blank periods with OVR low it
       raises FLIP, a fresh set, and blanks again before VALID.
     - Met: the sequencer's testbench (locked rows, bench flip_seq_tb) with an over-range in
       each state and random OVR pulses, 0 failures; the over-range case with FLIP from the RTL
       sees the fresh set at every corner (project row overrange_fresh_set, clean-clone run of
       4ce4eea). An over-range that rose in a window's last periods reached the logic only after
       the edge that ends it, so the window now closes two periods before that edge, and DONE
       needs OVR low up to the edge; the testbench has a case for each.
   * - R28
     - A state of 2^3 periods with a blank of 10 never gives VALID, and codes 0 to 2 flip every
       period or two.
     - medium
     - state_log2 from 4 to 12, lower codes clamped to 4; a state longer than blank + 2 periods.
     - Met: the sequencer's testbench runs the shortest state with the longest legal blank and
       codes below 4, 0 failures. A blank of 15 at N = 4 breaks the rule; the README gives 13
       as the longest blank at N = 4.
   * - R29
     - A reading ended by OVR was counted although its tail was clipped.
     - medium
     - A one-period DONE strobe at the FLIP edge that ends a window whose VALID stayed high to
       that edge; the back end keeps only those readings.
     - Met: the sequencer's testbench with an over-range inside a valid window, 0 failures; the
       planted fault flip_seq_valid_early (VALID one period early) is caught by its failure
       count. The README says how to read a value with DONE.
   * - R30
     - With the over-range case, the sequencer and the comparator's sweeps, CI passes its
       30-minute aim on 8 cores.
     - medium
     - CPU time per bench in the closing note; one over-range transient a corner; faults on
       short benches; past 40 minutes, listed as budget-ci-time.
     - Run: the clean-clone run of 4ce4eea took 83.2 minutes on 8 cores and 411 CPU-minutes
       (user 24562 s, system 123 s), listed as budget-ci-time. Each whole-channel transient
       with the sequencer and the bond wires took 21 to 25 CPU-minutes (six flip runs, three
       over-range runs). That run ended in SIGNOFF FAIL: the sequencer's flow stopped under
       make's options ("Sequencer's flow stopped at the floorplan under make check"), the
       agreement bench's cell list lacked the comparator, both mended since, and the noise
       bench found no operating point with phase 2 held at ss_cold (listed).
   * - R31
     - At ff, -40 C, 3.6 V, bcs, the whole channel with FLIP high and a static 1 G field
       stopped ngspice at 66 us at a falling CLK edge.
     - high
     - Find the cause in the circuit or the fixture; keep the case as a run at the five
       crossings.
     - Run: the stop reproduces on the circuits of 37b2576, where most blocks were schematics.
       It is a Newton failure at one point of the time grid, with the series node of the NAND
       gates floating a little below ground; a few femtofarads anywhere let the run through,
       and the drawn channel runs the case to its end ("Whole channel stopped at a falling CLK
       edge with a static field"). The case stays as bench static_field in the crossings, with
       loop_dc, the flip testbench and the over-range case. On the circuits of 539cdf7
       (``make crossings``, 49.7 minutes) the static field read within 1.4 mG of 1 G at all five
       crossings, ff_cold_high included, and loop_dc, loop_ac, the flip testbench and the
       over-range case met every limit at all five. On those of 48571d4 the over-range case had
       stopped at ss_bcs at 201.86 us with the integrator winding toward VSS; what let it through
       since was not run apart, so that cause is not found.
   * - R32
     - The set/reset pulse returned through the IP's only ground, so a 1 nH bond wire would
       lift the analog ground by about 0.2 V at every edge.
     - medium
     - A pulse return pin VSSR beside VSR; bond wires of 1 nH and 50 mOhm on VDD, VSS, VSR and
       VSSR in the flip and pulse testbenches.
     - Met: the driver's output NMOS returns to VSSR, its pre-drivers stay on VDD and VSS. With
       the bond wires every sr_pulse row and every flip row is met at every corner (clean-clone
       run of 4ce4eea: recovery 66.5 us, flip offset 0.010 mG and settling 55 us at worst,
       against 67 us, -0.015 mG and 55.5 us without them in the run of 1604e7e). The
       pulse testbench prints the pin excursions against the board: VSS moves +246 and -95 mV at
       tt (+293 and -114 mV at ff_hot) on the pulse edges, from the gate charge of the output
       devices through the pre-drivers, and VSSR itself -0.22 to +0.47 V, about twice the
       review's estimate. The output stage's gates were slowed to 2 to 3 ns for it ("Set/reset
       driver edges rang the bond wires"). No on-chip decoupling was added: 20 and 50 pF
       between VDD and VSS only moved the ringing in the pulse testbench.
   * - R33
     - The Ports tables left open which bridge output, strap end and set/reset strap end each
       pin takes. One reversed makes the loop positive.
     - medium
     - The INP, STRP and SRO rows say which.
     - Read against the testbench fixture's wiring. No run.
   * - R34
     - The top of the op-amp's M3 and M4 lay 20.3 um from the NMOS ring's nearest tie, past the
       20 um of latch-up rule LU.b; the kit's deck judges whole shapes and passed it, as did the
       sign-off's DRC.
     - medium
     - A substrate tie bar across the ring between the NMOS rows.
     - Met: the project's latch-up deck, part by part, on every drawn block in ``make test``
       (``tests/latchup.test``), with its known answers on test layouts.

Cases checked and found sound in the review: loop arithmetic, bridge slope, gain 50 from Rf and RG,
the noise sum, the power sum, the common-mode chain at VDD/2, loop polarity in both held phases, no
latch-up of the loop below Hk, a stopped clock leaving the loop negative, and chopper on resistance
at ss_cold.

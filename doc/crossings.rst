Demflux at the crossings
========================

The sign-off corners pair slow process with low supply and cold, and fast process with high supply
and heat. The specification's ranges also allow the crossings below, and each block's shortest
bench, the over-range comparator's bench, and the whole channel's loop_dc, loop_ac, flip,
over-range and static-field testbenches were run there once, outside CI, on the extracted blocks.
The corners are added to the sign-off configuration by ``doc/crossings/crossings.toml``, and
``make crossings`` repeats the runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_hot_low
     - ss
     - 3.0 V
     - 85 C
     - wcs
   * - ff_hot_low
     - ff
     - 3.0 V
     - 85 C
     - bcs
   * - ff_cold_high
     - ff
     - 3.6 V
     - -40 C
     - bcs
   * - ss_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 3.6 V
     - 85 C
     - wcs

Results
-------

Every figure comes from one run, ``make crossings`` (``signoff sim doc/crossings/crossings.toml noc
chopper_ron opamp_ol bridge_amp_ac driver startup loop_dc loop_ac flip overrange static_field ovr
--corner ss_hot_low,ff_hot_low,ff_cold_high,ss_bcs,ff_wcs --samples 0``), on the circuits of commit
539cdf7 with every block drawn and extracted, the over-range comparator in the channel and FLIP
from the sequencer's RTL in the flip and over-range cases, which took 49.7 minutes on 8 cores and
306 CPU-minutes (user 18318 s, system 64 s). Every run reached its end, loop_ac's held operating
points at ff_cold_high and the over-range case at ss_bcs included (below). A bold figure misses
the budget named in its row, and these two misses are why the command exits with an error. The
block figures are those of the runs on e5dae76 and 48571d4 to the digits shown.

.. list-table::
   :header-rows: 1

   * - Figure (budget)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_bcs
     - ff_wcs
   * - noc gap_ns (2 min)
     - 39.7
     - 33.7
     - 17.8
     - 26.3
     - 27.3
   * - chopper_ron ron_ohm (100 max)
     - 94.9
     - 65.0
     - 32.2
     - 68.2
     - 47.9
   * - opamp_ol gbw_mhz (25 min)
     - **23.7**
     - 30.2
     - 41.3
     - 39.3
     - **24.9**
   * - opamp_ol a0_db (90 min)
     - 95.9
     - 90.1
     - 106.3
     - 107.2
     - 90.05
   * - opamp_ol offset_mv, no mismatch
     - 0.086
     - 0.106
     - 0.033
     - 0.033
     - 0.104
   * - bridge_amp_ac f3db_khz (500 min)
     - **451**
     - 580
     - 781
     - 746
     - **471**
   * - bridge_amp_ac en_nv
     - 8.86
     - 8.48
     - 6.10
     - 6.31
     - 8.58
   * - driver lin_range_ma (3.7 min)
     - 4.31
     - 4.30
     - 4.31
     - 4.31
     - 4.30
   * - driver hd3_db (-60 max)
     - -72.1
     - -66.1
     - -80.4
     - -78.4
     - -63.3
   * - driver cm_err_mv (+-100)
     - 19.6
     - 15.7
     - -63.1
     - -21.0
     - -41.3
   * - driver vmid_shift_mv (+-10)
     - 8.22
     - 8.26
     - 8.64
     - -8.10
     - 8.55
   * - startup iref_ua, ramp and held zero (4 min)
     - 9.82
     - 13.0
     - 10.3
     - 10.2
     - 9.81
   * - loop_dc sens_err_pct (+-0.5)
     - -0.0147
     - -0.0012
     - -0.00005
     - -0.00006
     - -0.0037
   * - loop_dc nonlin_pctfs (0.1 max)
     - 0.0148
     - 0.0003
     - 0.000003
     - 0.000001
     - 0.0034
   * - loop_ac bw_khz, chopping step (10 min)
     - 16.0
     - 24.7
     - 46.6
     - 38.4
     - 19.4
   * - loop_ac pm_deg, held (45 min)
     - 86.3
     - 86.6
     - 85.0
     - 85.4
     - 85.9

The chopper_ron figure at ss_hot_low was first 106.3 Ohm with 5.5 um fingers. The switches were
widened to 6.2 um fingers ("Chopper on resistance at the slow, hot, low-supply crossing"). At
ff_cold_high ngspice had found no held-clock operating point of the whole channel before the rest
of the channel was drawn. With the held benches loading the circuit afresh before each
small-signal analysis ("Held operating point lost on the second search"), it is found there too,
and the held phase margin reads 85.0 deg. Since the held benches' transient search ramps the
sources over 5 us in 10 ns steps ("No held operating point for the noise bench once the
comparator joined the channel"), it is found at every crossing in the run itself.

The clock gap is 17.8 to 39.7 ns over the crossings with the drawn clock generator, whose delay
stages carry their wiring, inside its 5 to 50 ns budget. It was 7.2 to 15.0 ns on the schematic.

The op-amp's gain-bandwidth and the bridge amplifier's bandwidth miss their budgets at the two
hot crossings with worst-case capacitors, where the Miller capacitors are largest and mobility is
lowest. Both budgets exist to keep eta, the output chopper's share of the bridge amplifier's gain,
at 0.85 or more: at 451 kHz eta is 0.86, and the chopping loop still crosses at 16.0 kHz against the
10 kHz row. They are listed rather than mended, because a smaller Miller capacitor would cost phase
margin in the bridge amplifier's common-mode loop, which is already the worst op-amp loop at
ff_hot.

The op-amp figures come from a rerun with the bench's DC feedback resistor at 1 MOhm (``signoff
sim doc/crossings/crossings.toml opamp_ol --corner ...``). With 1 GOhm, the sign-off's rshunt read
as 3.0 to 3.7 mV of offset ("Op-amp bench offset read through rshunt").

Bridge offset across the range
------------------------------

This section and the two after it come from earlier runs, when only the chopper and the bridge
amplifier ran extracted; they were not run again on the blocks drawn since.

loop_dc was run with the bridge offset at +1 and -1 mV/V (3 mV at 3.0 V) at ss_cold and
ss_hot_low (``signoff sim doc/crossings/crossings.toml loop_dc --corner ss_cold,ss_hot_low --at
bridge_offset=3m,-3m``). The loop holds the bridge at null over the whole +-2 G sweep in every case.

.. list-table::
   :header-rows: 1

   * - Corner, bridge offset
     - sens_err_pct
     - nonlin_pctfs
     - out_offset_mv
     - int_peak_v
   * - ss_cold, +1 mV/V
     - -0.00046
     - 0.00034
     - 205.2
     - 0.458
   * - ss_cold, -1 mV/V
     - -0.00041
     - 0.00041
     - -205.1
     - 0.458
   * - ss_hot_low, +1 mV/V
     - -0.0152
     - 0.0136
     - 299.9
     - 0.520
   * - ss_hot_low, -1 mV/V
     - -0.0145
     - 0.0151
     - -299.8
     - 0.520

At 85 C the offset is worth 1.2 G, so the strap carries up to 3.2 mA, inside the driver's linear
range of 4.3 mA.

Start-up without its start-up device
------------------------------------

The startup bench was run once on a copy of the project with the bias's start-up injector (XMS1)
removed (``signoff sim signoff/demflux.toml startup --corner tt,ss_cold,ff_hot``). The held
zero-current state stayed at zero at tt (4.4e-8 uA) and ss_cold (3.7e-9 uA), and at ss_cold the
1 ms ramp did not start the bias either (1.4e-5 uA). At ff_hot leakage alone left the zero state
(13.4 uA). The startup row therefore fails without the start-up device at tt and ss_cold, and the
planted fault that miswires it is still caught at every corner.

Op-amp offset per sample
------------------------

The op-amp bench prints each mismatch sample's offset (offset_mv), judged by the stretch row
opamp_offset over 20 samples at each corner (``signoff sim signoff/demflux.toml opamp_ol --corner
tt,ss_cold,ff_hot``). The samples have a sigma of 0.57 mV at tt, 0.52 mV at ss_cold and 0.62 mV at
ff_hot, so |mean| + 3 sigma is at most 1.88 mV (ff_hot) against the 1.5 mV budget of the plan.
Referred to the bridge through 50 eta that is about 45 uV against the 35 uV that the offset budget
gives the loop filter's op-amp. The offset row, which holds the whole channel over its own
samples, is met at every corner. The miss stays listed.

Flip mode, over-range and a static field at the crossings
---------------------------------------------------------

The flip testbench starts the channel in the wrong state (magnetization set, FLIP low) with the
sequencer's RTL held in reset, which drives the loop to its rails for 100 us; the sequencer then
sets, resets and sets again with +2 G and a 1 mV/V bridge offset, every supply pin on a 1 nH,
50 mOhm bond wire. The over-range case steps the field from +2 G to 15 G for 100 us and back,
FLIP from the sequencer. The static-field case holds FLIP high and 1 G for 200 us, the case that
stopped ngspice at ff_cold_high at 66 us on the circuits of 37b2576 ("Whole channel stopped at a
falling CLK edge with a static field"). All come from the run above.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_bcs
     - ff_wcs
   * - flip start_recover_us (200 max)
     - 95
     - 62.5
     - 39
     - 45
     - 82
   * - flip flip_offset_mg (+-2)
     - -0.013
     - -0.008
     - 0.017
     - 0.006
     - 0.012
   * - flip flip_settle_us (100 max)
     - 81.5
     - 54.5
     - 33
     - 38
     - 68
   * - flip offset_readback_pct (+-2)
     - 0.029
     - 0.076
     - -0.025
     - -0.012
     - 0.021
   * - flip set_repeat_mg (+-1)
     - -0.050
     - -0.00003
     - 0.000001
     - 0.00006
     - -0.004
   * - flip wrong_state_ma (no limit)
     - -8.77
     - -8.92
     - -10.85
     - -8.77
     - -10.74
   * - overrange ovr_rise_us (10 max)
     - 2.88
     - 1.97
     - 1.59
     - 1.48
     - 3.16
   * - overrange ovr_fall_us (100 max)
     - 19.5
     - 12.8
     - 2.63
     - 9.66
     - 6.60
   * - overrange return_mg (+-2)
     - -0.191
     - -0.0006
     - 0.00005
     - 0.00007
     - -0.025
   * - overrange fresh_sets (1 min)
     - 1
     - 1
     - 1
     - 1
     - 1
   * - static_field vout_g at 1 G
     - 1.0007
     - 1.0014
     - 1.0002
     - 1.0002
     - 1.0008
   * - ovr trip_ma, lower side
     - 4.27
     - 4.27
     - 5.12
     - 4.27
     - 5.12
   * - ovr release_ma, lower side (3.6 min)
     - 3.92
     - 3.92
     - 4.70
     - 3.91
     - 4.69
   * - ovr null_limit_ma
     - 8.63
     - 8.91
     - 10.84
     - 8.48
     - 10.72
   * - ovr trip_margin_ma (0.5 min)
     - 4.36
     - 4.65
     - 5.72
     - 4.21
     - 5.60

Against the testbench with FLIP from a bench source, states of 120 us and no bond wires (the run on
e5dae76), the flip figures moved by at most 0.4 mG, 1 us and 0.05 % of read-back offset. The largest
changes are at ss_hot_low, the second set state against the first (-0.415 mG then, -0.050 mG now)
and the flip offset (-0.297 then, -0.013 mG now), where the sequencer's states of 160 us leave the
slow loop longer to settle. The slowest case is still ss_hot_low, where the loop
crosses over lowest (16.0 kHz in the chopping step). In the wrong state the strap current runs to
the driver's output swing, 8.8 to 10.8 mA, beyond its linear range of 4.3 mA, and OVR is high; the
sequencer ignores OVR for the blank after its first set, and the loop leaves the rail within 100 us
of that edge at every crossing. The static field reads within 1.4 mG of 1 G at every crossing.

The comparator's thresholds follow the supply, as designed: 4.27 mA at 3.0 V and 5.12 mA at 3.6 V,
whatever the process and temperature. The release at 3.0 V, 3.91 mA, clears the range's 3.55 mA
peak, and the trip stays more than 4 mA below the loop's null limit.

On the circuits of 48571d4 the over-range case at ss_bcs stopped at 201.86 us, "timestep too
small" with no node named. The field had been at 15 G for 30 us; the sequencer had ended the set state at 191 us and held FLIP low,
and in the reset state the loop was winding the integrator's output down toward VSS, 35 mV from it
at the stop. A rerun with the internal nodes of the integrator's op-amp saved stopped at the same
time with none of them at a rail (the second stage's input at 2.23 V of 3.0 V, the folded nodes near
0.8 V), and a rerun with the strap driver's internal nodes saved showed its STRN output 0.12 V
from VSS, its input 35 mV from VSS and no internal node at a rail; a rerun with the sequencer's
output edges at 10 ns in place of 1 ns stopped at the same time. On the circuits of 539cdf7 the
same case runs to its end at ss_bcs and meets its rows. Between the two, OVR took the 1 kOhm and
1 pF of the other logic lines, which let the same case at tt past a stop at the comparator's
falling edge, and the sequencer's valid window was made to close two periods before each edge;
these were not run apart at ss_bcs, so the cause of the earlier stop is not found.

Demflux at the crossings
========================

The sign-off corners pair slow process with low supply and cold, and fast process with high supply
and heat. The specification's ranges also allow the crossings below, and each block's shortest
bench and the whole channel's loop_dc were run there once, outside CI, on the drawn core
(chopper and bridge amplifier extracted, every other block schematic). The corners are added to
the sign-off configuration by ``doc/crossings/crossings.toml``, and ``make crossings`` repeats the
runs.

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

Block benches come from ``signoff sim doc/crossings/crossings.toml noc chopper_ron opamp_ol
bridge_amp_ac startup --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_bcs,ff_wcs --samples 0`` and
loop_dc from the same command with the bench loop_dc, both with the circuits of this release. The
driver's figures come from an earlier run with the bench driver, whose testbench holds no chopper
and which has not changed since. A bold figure misses the budget named in its row.

.. list-table::
   :header-rows: 1

   * - Figure (budget)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_bcs
     - ff_wcs
   * - noc gap_ns (2 min)
     - 15.0
     - 13.4
     - 7.15
     - 9.85
     - 11.1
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
     - -80.2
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
     - -0.0145
     - -0.0012
     - -0.00005
     - -0.00005
     - -0.0037
   * - loop_dc nonlin_pctfs (0.1 max)
     - 0.0147
     - 0.0003
     - 0.0000005
     - 0.000002
     - 0.0033
   * - loop_ac bw_khz, chopping step (10 min)
     - 16.1
     - 24.8
     - 46.7
     - 38.5
     - 19.4
   * - loop_ac pm_deg, held (45 min)
     - 86.2
     - 86.5
     - not found
     - 85.7
     - 85.8

The chopper_ron figure at ss_hot_low was first 106.3 Ohm with 5.5 um fingers. The switches were
widened to 6.2 um fingers ("Chopper on resistance at the slow, hot, low-supply crossing"), and every
figure above except two was then run again. The exceptions are the loop_ac runs at ss_hot_low and
ff_cold_high (``signoff sim doc/crossings/crossings.toml driver loop_ac loop_dc --corner ...`` before
the widening), which ran with the 5.5 um chopper. At ff_cold_high ngspice found no held-clock
operating point of the whole channel on the final netlist (``signoff sim doc/crossings/crossings.toml
loop_ac --corner ss_bcs,ff_cold_high,ff_hot_low,ff_wcs``), and with the 5.5 um chopper it found one
with the loop dead, so the held phase margin there is not measured. That case stays listed.

The op-amp's gain-bandwidth and the bridge amplifier's bandwidth miss their budgets at the two
hot crossings with worst-case capacitors, where the Miller capacitors are largest and mobility is
lowest. Both budgets exist to keep eta, the output chopper's share of the bridge amplifier's gain,
at 0.85 or more: at 451 kHz eta is 0.86, and the chopping loop still crosses at 16.1 kHz against the
10 kHz row. They are listed rather than mended, because a smaller Miller capacitor would cost phase
margin in the bridge amplifier's common-mode loop, which is already the worst op-amp loop at
ff_hot.

The op-amp figures come from a rerun with the bench's DC feedback resistor at 1 MOhm (``signoff
sim doc/crossings/crossings.toml opamp_ol --corner ...``). With 1 GOhm, the sign-off's rshunt read
as 3.0 to 3.7 mV of offset ("Op-amp bench offset read through rshunt").

Bridge offset across the range
------------------------------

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

Flip mode at the crossings
--------------------------

The flip testbench starts the channel in the wrong state (magnetization set, FLIP low), which
drives the loop to its rails for 100 us, and then sets, resets and sets again with +2 G and a
1 mV/V bridge offset. A loop driven into saturation had stopped ngspice at ff, -40 C, 3.6 V
before, so the testbench was run once at every crossing (``signoff sim
doc/crossings/crossings.toml flip --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_bcs,ff_wcs
--samples 0``, on commit c88069d). Every run reached its end, ff_cold_high included, and every
figure holds the limits of the flip rows.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_bcs
     - ff_wcs
   * - start_recover_us (200 max)
     - 95.5
     - 63
     - 39.5
     - 45.5
     - 82.5
   * - flip_offset_mg (+-2)
     - -0.291
     - -0.021
     - -0.001
     - -0.001
     - -0.050
   * - flip_settle_us (100 max)
     - 80.5
     - 54.5
     - 33
     - 38
     - 68
   * - offset_readback_pct (+-2)
     - 0.070
     - 0.118
     - 0.021
     - 0.023
     - 0.067
   * - set_repeat_mg (+-1)
     - -0.405
     - -0.003
     - 0.000004
     - -0.000005
     - -0.062
   * - wrong_state_ma (no limit)
     - -8.77
     - -8.93
     - -10.83
     - -8.77
     - -10.72

The slowest case is ss_hot_low, where the loop crosses over lowest (16.1 kHz in the chopping
step). There the two set states differ by 0.4 mG and the average is 0.29 mG off, both within
their limits, because the 120 us states of the testbench leave the slower loop less margin to
settle. In the wrong state the strap current runs to the driver's output swing, 8.8 to 10.8 mA,
which is beyond its linear range of 4.3 mA. The loop leaves that rail within 100 us of the set
edge at every crossing.

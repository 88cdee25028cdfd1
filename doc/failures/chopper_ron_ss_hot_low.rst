Chopper on resistance at ss_hot_low
===================================

Failure
-------

With 44 um NMOS and 88 um PMOS switches, the chopper met its on-resistance
budget at tt, ss_cold and ff_hot, but not at every crossing of the
specification's ranges. The run below read 106.3 Ohm per gate at ss_hot_low
(ss, 85 C, 3.0 V, worst-case passives), against 100 Ohm. Every other crossing
read less than 76 Ohm.

.. code-block:: sh

   make extract
   signoff sim doc/crossings/crossings.toml chopper_ron --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_bcs,ff_wcs --samples 0 -j 2

Cause
-----

At mid-supply each device of a gate has only about half the supply as gate
drive. At that drive the loss of carrier mobility at 85 C outweighs the lower
threshold voltage, so the slow gate conducts least when hot, not when cold.
The chopper's own corners pair the slow process with -40 C only, so ss_cold
(75 Ohm) was not the worst case.

Fix
---

Every finger was widened from 5.5 um to 6.2 um, with the finger counts kept.
The switches are now 49.6 um NMOS (8 fingers) and 99.2 um PMOS (16 fingers),
and the dummies stay at exactly half. Adding fingers instead would have meant
ten NMOS fingers, the next even count that keeps whole-finger dummies, which
is 25 % more width and charge injection against 13 % here. Each row grows only
in height, by 0.7 um, and the row pitch, the tap rings, the gate straps and
the clock tracks move out to match.

The crossings, rerun with the commands above, now read:

============== ==========
Crossing       Ron (Ohm)
============== ==========
ss_hot_low     94.9
ff_hot_low     65.0
ff_cold_high   32.2
ss_bcs         68.2
ff_wcs         47.9
============== ==========

Note that the crossings simulate the extracted chopper, so you must run
``make extract`` after any change to the layout, or they read the old one.

``signoff run signoff/chopper.toml`` passes (DRC clean, LVS match, planted
fault caught). It gives these figures, before on the 44 um switches and after
on the new ones:

=================== ========= =========
Figure              Before    After
=================== ========= =========
Ron at tt           61 Ohm    54.6 Ohm
Ron at ss_cold      75 Ohm    68.2 Ohm
Ron at ff_hot       54 Ohm    47.9 Ohm
chopper.area_um2    2731.4    2884.2
=================== ========= =========

The layout is 72.76 um by 39.64 um, 2.1 um taller than before. The offset
testbench at tt, ``signoff sim signoff/demflux.toml chopper_offset --corner tt
-j 2``, reads an offset of 0.156 uV at the bridge and a known step of
99.94 uV.

The gate load on each clock line grows by the same 13 %. The clock generator
still keeps its phases apart, with a non-overlap of at least 9.85 ns (ss_cold)
against 2 ns in ``signoff sim signoff/demflux.toml noc --corner
tt,ss_cold,ff_hot -j 2``.

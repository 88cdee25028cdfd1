Op-amp bench offset read through rshunt
=======================================

Failure
-------

After ``rshunt=1e12`` went into the sign-off options, opamp_ol printed an op-amp offset of 3.35 mV
at tt without mismatch, where it had read 0.05 mV before, and 3.0 to 3.7 mV at the other corners
and crossings. The stretch row opamp_offset read 5.48 mV at ff_hot in the CI run of commit 4f3fedb.

Cause
-----

The bench closes the op-amp at DC through Rdc = 1 GOhm into a 1 F capacitor. rshunt puts about
1 TOhm from every node to ground, so the feedback node sat about 0.1 % of the output below it, a
few millivolts that the bench read as input offset. The op-amp itself had not changed.

Fix
---

Rdc is 1 MOhm, three decades below the node leakage; the pole of Rdc and Cdc stays far below the
first frequency of the sweep. offset_mv without mismatch then read 0.055, 0.033 and 0.104 mV at
tt, ss_cold and ff_hot (``signoff sim signoff/demflux.toml opamp_ol --corner tt,ss_cold,ff_hot``).
The whole-channel benches hold no resistor above 1 MOhm, and the servos of bridge_amp_ac and
opamp_stab, which use 1 GOhm, set only a DC level.

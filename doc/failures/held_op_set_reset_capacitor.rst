Magnetization left high by the held operating point
===================================================

Failure
-------

Once the set/reset driver and its 1 uF series capacitor were in the fixture, the noise
testbench at tt (``signoff sim signoff/demflux.toml noise --corner tt``) read 9.76 nV/rtHz in
both held phases, against 9.70 before. Printing the bridge model's magnetization after the
operating point (``print @nbridge[mag]``) gave 1.029, not 1.

Cause
-----

Every held-clock operating point of the whole channel comes from ngspice's transient
fallback, which by default runs 10 us with the sources switched on at once. FLIP is held high,
so SRO rises to VSR at the start of that transient and charges the series capacitor through
the set/reset strap with a time constant of about 3.3 us. After 10 us about 5 % of the set
pulse (some 50 mA) still flows, and the magnetization law holds m about 3 % above its rest
value. The operating point was therefore no DC solution of the set/reset network, and the
held loop was analysed with a bridge 3 % more sensitive than it is.

Fix
---

The held benches (noise, noise_density and the held half of loop_ac) set the fallback to
40 us with ``optran 1 1 1 100n 40u 0`` before their first operating point, which leaves about
5 uA in the strap. Each operating point is followed by a check that the magnetization
is within 1e-4 of 1, which prints an error and voids the run otherwise. With a 50 us fallback the
noise testbench read 9.70005 nV/rtHz at tt and the magnetization 1.0000001. The check was run once
without the longer fallback and printed its error as intended.

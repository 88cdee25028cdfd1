Strap driver loop gain lost at ff_hot
=====================================

Failure
-------

The fully differential driver gave HD3 of -60.5 dBc at ff_hot on its testbench
(``signoff sim signoff/demflux.toml driver --corner ff_hot``), on the edge of
the -60 dBc row, against -68 dBc at tt.

Cause
-----

The folding sources XM3 and XM4 sat only 0.16 V below VDD, and the NMOS sinks
at 0.27 V, both at the edge of saturation. Their output conductance set the
impedance of the output-stage gate node to about 7 MOhm at ff_hot, and the
loop gain at 3 kHz fell accordingly.

Fix
---

The replica that biases the PMOS cascodes now drops about 0.34 V across XRPC,
which still leaves the cascodes in saturation with the output PMOS gate 0.6 V
below VDD at ff_hot. The NMOS unit device became 16u/4u and the cascode
diode 2u/4u, so the sinks sit in saturation with a lower output conductance.
With the Miller capacitors at 0.55 pF, which keeps the common-mode loop above
60 deg with 50 pF per strap pin, the driver testbench gave HD3 of -68.7 dBc at
ff_hot, -76.1 dBc at tt and -76.5 dBc at ss_cold.

Model linearity over +-2 G
==========================

Made by ``make records`` (scripts/records.tcl) on commit 20c4040, 2026-12-23 06:26 UTC.
Block parameters from ``signoff sim signoff/demflux.toml model --corner tt,ss_cold,ff_hot``, read from build/records/sim/spec.

tt: sensitivity error -0.00011 %, nonlinearity 0.00003 %FS (worst at -2.0 G), output offset 0.0931 mV; 41 plateaus.

ss_cold: sensitivity error -0.00006 %, nonlinearity 0.00008 %FS (worst at -2.0 G), output offset 0.0506 mV; 41 plateaus.

ff_hot: sensitivity error -0.00040 %, nonlinearity 0.00001 %FS (worst at -2.0 G), output offset 0.1949 mV; 41 plateaus.


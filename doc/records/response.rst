Model field-to-output response
==============================

Made by `make records` (scripts/records.tcl) on commit 98916b8 with uncommitted changes, 2026-12-23 05:56 UTC.
Block parameters from `signoff sim signoff/demflux.toml model --corner tt,ss_cold,ff_hot`, read from build/records/sim/spec.

tt: failed, response: no field tone at 100 Hz

ss_cold: failed, response: no field tone at 100 Hz

ff_hot: failed, response: no field tone at 100 Hz


Model field-to-output response
==============================

Made by `make records` (scripts/records.tcl) on commit 10556f9 with uncommitted changes, 2026-12-23 06:10 UTC.
Block parameters from `signoff sim signoff/demflux.toml model --corner tt,ss_cold,ff_hot`, read from build/records/sim/spec.

tt: failed, measure: the tone window holds 0.0 cycles, a whole number of one or more is needed

ss_cold: failed, measure: the tone window holds 0.0 cycles, a whole number of one or more is needed

ff_hot: failed, measure: the tone window holds 0.0 cycles, a whole number of one or more is needed


Model spectrum of a 1 G, 1 kHz field
====================================

Made by ``make records`` (scripts/records.tcl) on commit 20c4040, 2026-12-23 06:26 UTC.
Block parameters from ``signoff sim signoff/demflux.toml model --corner tt,ss_cold,ff_hot``, read from build/records/sim/spec.

tt: SFDR 94.7 dB from 100 Hz to 20 kHz, largest spur at 3003 Hz; HD2 -143.1 dBc, HD3 -94.7 dBc, HD4 -199.3 dBc, HD5 -157.0 dBc; 32768 periods after 1 ms, tone at 1000.98 Hz.

ss_cold: SFDR 94.4 dB from 100 Hz to 20 kHz, largest spur at 3003 Hz; HD2 -150.1 dBc, HD3 -94.4 dBc, HD4 -206.8 dBc, HD5 -157.1 dBc; 32768 periods after 1 ms, tone at 1000.98 Hz.

ff_hot: SFDR 88.1 dB from 100 Hz to 20 kHz, largest spur at 3003 Hz; HD2 -135.1 dBc, HD3 -88.1 dBc, HD4 -183.9 dBc, HD5 -143.0 dBc; 32768 periods after 1 ms, tone at 1000.98 Hz.


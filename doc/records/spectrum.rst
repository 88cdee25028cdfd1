Model spectrum of a 1 G, 1 kHz field
====================================

Made by `make records` (scripts/records.tcl) on commit 98916b8 with uncommitted changes, 2026-12-23 05:56 UTC.
Block parameters from `signoff sim signoff/demflux.toml model --corner tt,ss_cold,ff_hot`, read from build/records/sim/spec.

tt: SFDR 91.0 dB from 100 Hz to 20 kHz, largest spur at 980 Hz; HD2 -136.9 dBc, HD3 -94.7 dBc, HD4 -147.9 dBc, HD5 -147.4 dBc; 32768 periods after 1 ms.

ss_cold: SFDR 91.0 dB from 100 Hz to 20 kHz, largest spur at 980 Hz; HD2 -138.0 dBc, HD3 -94.4 dBc, HD4 -148.0 dBc, HD5 -147.5 dBc; 32768 periods after 1 ms.

ff_hot: SFDR 88.1 dB from 100 Hz to 20 kHz, largest spur at 3000 Hz; HD2 -133.6 dBc, HD3 -88.1 dBc, HD4 -147.8 dBc, HD5 -140.4 dBc; 32768 periods after 1 ms.


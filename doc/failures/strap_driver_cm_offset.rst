Strap driver output common mode off by 96 mV
============================================

Failure
-------

The first run of the fully differential driver on its testbench at tt
(``signoff sim signoff/demflux.toml driver --corner tt``) held the output
common mode 96 mV above VMID at rest, close to the 100 mV row. With the first
fix in place the error changed sign and read -78 mV.

Cause
-----

The common-mode loop has no gain of its own: the triode sense changes its
current by only a few uA/V, so every percent of current mismatch around the
fold costs about 30 mV. The diode that drives the folding sources ran at its
own Vsg while XM3 and XM4 sat 0.17 V from VDD, so the sources gave about 5 %
less than their ratio. The NMOS sinks likewise ran at 0.3 V while their diode
ran at its Vgs, and gave 4 % less than the tails.

Fix
---

Both diodes are now cascoded by replicas of the branch cascodes (XMPSC and
XMN0C), so each mirror works at the Vds of the devices it feeds. With the later sizing
of the fold, the testbench holds the output common mode within 42 mV of VMID
over the whole sweep at tt, ss_cold and ff_hot.

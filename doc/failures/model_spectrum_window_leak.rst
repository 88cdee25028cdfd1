Long model spectrum read the window as a spur
=============================================

Failure
-------

The first ``make records`` run read the model's SFDR over 32768 chopper periods as 91.0 dB at
tt and ss_cold, with the largest spur at 980 Hz, 20 Hz from the 1 kHz fundamental. The
4096-period spectrum of the model bench read 94.7 dB with the spur at 3 kHz, the driver's
third harmonic.

Cause
-----

A 1 kHz tone does not fill a whole number of cycles in 32768 samples at 100 kHz. The
Blackman-Harris window's sidelobes, 92 dB down, then stand above the noise floor a few bins
from the fundamental, and the finer bins of the long record put them outside its main lobe,
where the spur search found them.

Fix
---

Both spectra place the tone on a bin (``spectrum::on_bin``), 41 bins of 4096 and 328 of 32768,
both 1000.98 Hz, so the window's leakage stays inside the main lobe. The long record then reads
94.7 dB at tt with the spur at 3003 Hz, as the short one does.

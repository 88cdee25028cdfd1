Model field-to-output response
==============================

Made by ``make records`` (scripts/records.tcl) on commit 20c4040, 2026-12-23 06:26 UTC.
Block parameters from ``signoff sim signoff/demflux.toml model --corner tt,ss_cold,ff_hot``, read from build/records/sim/spec.

tt: -3 dB at 26.2 kHz.

  ========== ========= =========
  frequency  gain (dB) phase (deg)
  ========== ========= =========
         100    -0.000     -0.23
         200    -0.000     -0.45
         500    -0.002     -1.13
        1000    -0.006     -2.25
        2000    -0.024     -4.50
        5000    -0.149    -11.14
       10000    -0.568    -21.60
       20000    -1.931    -39.00
       30000    -3.544    -51.60
       50000    -6.550    -67.41
       70000    -8.998    -76.87
       99000   -11.780    -85.88
  ========== ========= =========

ss_cold: -3 dB at 23.9 kHz.

  ========== ========= =========
  frequency  gain (dB) phase (deg)
  ========== ========= =========
         100    -0.000     -0.25
         200    -0.000     -0.49
         500    -0.002     -1.23
        1000    -0.007     -2.45
        2000    -0.029     -4.90
        5000    -0.178    -12.11
       10000    -0.674    -23.34
       20000    -2.231    -41.47
       30000    -4.002    -54.09
       50000    -7.176    -69.37
       70000    -9.693    -78.33
       99000   -12.514    -86.83
  ========== ========= =========

ff_hot: -3 dB at 29.1 kHz.

  ========== ========= =========
  frequency  gain (dB) phase (deg)
  ========== ========= =========
         100    -0.000     -0.21
         200    -0.000     -0.41
         500    -0.001     -1.03
        1000    -0.005     -2.06
        2000    -0.020     -4.12
        5000    -0.124    -10.22
       10000    -0.478    -19.92
       20000    -1.659    -36.49
       30000    -3.114    -48.97
       50000    -5.938    -65.17
       70000    -8.305    -75.07
       99000   -11.036    -84.53
  ========== ========= =========


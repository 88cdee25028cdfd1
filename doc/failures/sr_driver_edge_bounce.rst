Set/reset driver edges rang the bond wires
==========================================

Failure
-------

With bond wires in the sr_pulse testbench, the schematic at tt moved VSS by 0.53 V and VDD
by 0.31 V against the board at the set edge. With the die capacitance at 10 pF in place of
2 pF, the reset edge's dead time read -0.69 ns, because the NMOS gate rose above 0.3 V of
drive against VSSR before the PMOS gate had turned off.

Cause
-----

The output gates switched in about 1 ns. On each edge the output PMOS's gate charge, the
Miller charge of both output devices and SRO's junction charge pass through the VSS and VDD
bond wires. The pins have only a few picofarads on chip, so each 1 nH wire rang near 1 GHz,
and VSSR rang with it against the VSS that holds the NMOS gate low. Decoupling between VDD and
VSS only moved the ringing: 20 pF and 50 pF read 0.29 and 0.49 V on VDD.

Fix
---

The last stages are smaller: XP4 from 200/500 um to 50/130 um, XN3 and XP3 from 64/160 um to
16/40 um. The output gates now switch in 2 to 3 ns, which the pulse (2.5 us decay) does not
notice. On the extracted driver VSS moves by 0.20 to 0.29 V and VDD by 0.14 to 0.16 V at
worst, and the dead time is 12.8 ns or more at every corner.

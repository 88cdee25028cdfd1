* Op-amp with estimated wire loads

.subckt opamp_loaded INP INN OUT IB VDD VSS

XOP INP INN OUT IB VDD VSS opamp

* estimated wire loads
* Only the ports can be loaded from here. The internal estimates (10 to 15 fF on STG1,
* FOLDN and FOLDP) are under 2 % of the device capacitance already on those nodes.
Cw1 INP VSS 10f
Cw2 INN VSS 10f
Cw3 OUT VSS 20f

.ends opamp_loaded

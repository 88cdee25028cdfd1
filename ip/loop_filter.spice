* Loop filter, difference integrator

.subckt loop_filter INP INN OUT VMID IB VDD VSS

* op-amp
XOP PLUS MINUS OUT IB VDD VSS opamp_loaded

* RC network and mid-supply
XNET INP INN PLUS MINUS OUT VMID VDD VSS loop_network

* estimated wire loads
Cw1 PLUS VSS 20f
Cw2 MINUS VSS 20f
Cw3 OUT VSS 30f
Cw4 VMID VSS 40f

.ends loop_filter

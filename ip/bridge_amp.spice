* Bridge amplifier, gain 50

.subckt bridge_amp INP INN OUTP OUTN IB1 IB2 VDD VSS

* op-amps
XA INP FBP OUTP IB1 VDD VSS opamp
XB INN FBN OUTN IB2 VDD VSS opamp

* feedback network
XFB OUTP OUTN FBP FBN VSS bridge_fb

.ends bridge_amp

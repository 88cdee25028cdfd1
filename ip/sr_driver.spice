* Set/reset pulse driver
.subckt sr_driver FLIP SRO VSR VSSR VDD VSS

* buffer the input
XIN1 FLIP FLIPB VDD VSS hv_inv  $ unit size, a small load on the 1 kOhm input
XIN2 FLIPB FLIPP VDD VSS hv_inv $ unit size, drives one NAND input

* drive the PMOS gate, enabled once the NMOS gate is low
* The last stages on both sides are kept small, for output gate edges near 2 to 3 ns
* at tt. Edges near 1 ns ring the 1 nH bond wires and moved VSS and VDD by 0.3 to
* 0.5 V against the board, twice as much.
XNANDP FLIPP NOFF PA VDD VSS hv_nand2                                     $ unit NAND, drives XP1 at fan-out 4
XP1 PA PB VDD VSS hv_inv nwidth=4u pwidth=10u                             $ taper of about 4 a stage
XP2 PB PC VDD VSS hv_inv nwidth=16u pwidth=40u nfingers=2 pfingers=4      $ as XP1
XP3 PC PD VDD VSS hv_inv nwidth=16u pwidth=40u nfingers=2 pfingers=4      $ as XP2, a light load on VDD
XP4 PD GP VSR VSS hv_inv nwidth=50u pwidth=130u nfingers=5 pfingers=13    $ on VSR, so GP reaches the PMOS source and turns it fully off

* drive the NMOS gate, enabled once the PMOS gate is high
XNANDN FLIPB POFF NA VDD VSS hv_nand2                                     $ as XNANDP
XN1 NA NB VDD VSS hv_inv nwidth=4u pwidth=10u                             $ taper of about 4 a stage
XN2 NB NC VDD VSS hv_inv nwidth=16u pwidth=40u nfingers=2 pfingers=4      $ as XN1
XN3 NC GN VDD VSS hv_inv nwidth=16u pwidth=40u nfingers=2 pfingers=4      $ one stage fewer than the PMOS side, a quarter of its gate load

* output half bridge
XMP SRO GP VSR VSR sg13_hv_pmos w=9600u l=0.4u ng=480 $ 0.62 Ohm at ss_cold for the 1 Ohm budget, 20 um fingers
* The NMOS returns its pulse on VSSR, and its body stays on VSS: the p substrate
* is the analog ground, so a tap ring on VSSR would join the two grounds through
* the substrate and carry the pulse's bounce into it. On the bond-wire testbench
* VSSR runs from 0.23 V below to 0.48 V above VSS, short of the source junction's
* forward drop.
XMN SRO GN VSSR VSS sg13_hv_nmos w=2400u l=0.45u ng=120 $ 0.51 Ohm at ss_cold for the 1 Ohm budget, 20 um fingers

* sense the NMOS gate through a delay, high once it is low
* Long-channel stages hold the enable back until the gate has fallen well below
* threshold, as in the clock generator.
XDN1 GN DN1 VDD VSS hv_inv nwidth=0.5u pwidth=0.5u nlength=4u plength=4u $ slow stage and a light load on GN
XDN2 DN1 DN2 VDD VSS hv_inv nwidth=0.5u pwidth=0.5u nlength=4u plength=4u $ as XDN1
XDN3 DN2 NOFF VDD VSS hv_inv nwidth=0.5u pwidth=0.5u nlength=4u plength=4u $ as XDN1

* sense the PMOS gate through a delay, high once it is high
XDP1 GP DP1 VDD VSS hv_inv nwidth=0.5u pwidth=0.5u nlength=4u plength=4u $ as XDN1, and its PMOS stays off with GP a droop below VDD
XDP2 DP1 DP2 VDD VSS hv_inv nwidth=0.5u pwidth=0.5u nlength=4u plength=4u $ as XDN1
XDP3 DP2 DP3 VDD VSS hv_inv nwidth=0.5u pwidth=0.5u nlength=4u plength=4u $ as XDN1
XDP4 DP3 POFF VDD VSS hv_inv nwidth=0.5u pwidth=0.5u nlength=4u plength=4u $ as XDN1
.ends sr_driver

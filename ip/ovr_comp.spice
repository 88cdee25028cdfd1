* Over-range window comparator
.subckt ovr_comp INT VMID OVR IB VDD VSS

* Bias from the 10 uA sink
XMB0 IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1           $ diode on the bias sink, as in the driver
XMB1 TAILL IB VDD VDD sg13_hv_pmos w=1u l=2u ng=1        $ 2.5 uA tail of the lower pair
XMB2 LH IB VDD VDD sg13_hv_pmos w=1u l=2u ng=1           $ 2.5 uA load of the lower second stage
XMB3 NB IB VDD VDD sg13_hv_pmos w=1u l=2u ng=1           $ 2.5 uA into the NMOS diode
XMN0 NB NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMN1 TAILU NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1        $ 2.5 uA tail of the upper pair
XMN2 UH NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1           $ 2.5 uA load of the upper second stage

* Upper side, INT against the high tap
* An NMOS pair, because the high tap sits near VDD - 0.8 V at 3.0 V, above a PMOS pair's
* common-mode range at ss_cold.
XMU1 UA INT TAILU VSS sg13_hv_nmos w=4u l=2u ng=2        $ two fingers a side, common-centroid
XMU2 UD TRIPH TAILU VSS sg13_hv_nmos w=4u l=2u ng=2
XMU3 UD UD VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XMU4 UA UD VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XMU5 UH UA VDD VDD sg13_hv_pmos w=4u l=2u ng=1           $ twice the mirror, so 2.5 uA at balance

* Lower side, INT against the low tap
XML1 LD INT TAILL VDD sg13_hv_pmos w=4u l=2u ng=2        $ two fingers a side, common-centroid
XML2 LA TRIPL TAILL VDD sg13_hv_pmos w=4u l=2u ng=2
XML3 LD LD VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XML4 LA LD VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XML5 LH LA VSS VSS sg13_hv_nmos w=4u l=2u ng=1           $ twice the mirror, so 2.5 uA at balance

* Either side out: OVR
XMG1 OVRB UH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMG2 OVRB LH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMG3 GM UH VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMG4 OVRB LH GM VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMG5 OVR OVRB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMG6 OVR OVRB VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1

* Hysteresis switches
* OVR shorts the two units just inside each trip tap, which moves the tap toward VMID, so
* the hysteresis is a ratio of the supply like the thresholds. Each tap stays wired to its
* input in either state, so no level of OVR leaves a comparator input floating. The high
* side uses PMOS and the low side NMOS, each with its gate a full supply away.
XMSH TRIPH OVRB RELH VDD sg13_hv_pmos w=4u l=0.4u ng=1    $ about 1 kOhm against 30 kOhm shorted
XMSL TRIPL OVR RELL VSS sg13_hv_nmos w=2u l=0.45u ng=1    $ about 1 kOhm against 30 kOhm shorted

* Threshold string, 30 units each side of VMID
* The trip taps sit 14 units out, 0.233 of VDD from VMID (4.30 mA of strap current at
* 3.0 V). With two units shorted they sit 12 units out of 28, 0.214 of VDD (3.95 mA).
XRU1 VMID U1 VSS rppd w=0.5u l=30u
XRU2 U1 U2 VSS rppd w=0.5u l=30u
XRU3 U2 U3 VSS rppd w=0.5u l=30u
XRU4 U3 U4 VSS rppd w=0.5u l=30u
XRU5 U4 U5 VSS rppd w=0.5u l=30u
XRU6 U5 U6 VSS rppd w=0.5u l=30u
XRU7 U6 U7 VSS rppd w=0.5u l=30u
XRU8 U7 U8 VSS rppd w=0.5u l=30u
XRU9 U8 U9 VSS rppd w=0.5u l=30u
XRU10 U9 U10 VSS rppd w=0.5u l=30u
XRU11 U10 U11 VSS rppd w=0.5u l=30u
XRU12 U11 RELH VSS rppd w=0.5u l=30u
XRU13 RELH U13 VSS rppd w=0.5u l=30u
XRU14 U13 TRIPH VSS rppd w=0.5u l=30u
XRU15 TRIPH U15 VSS rppd w=0.5u l=30u
XRU16 U15 U16 VSS rppd w=0.5u l=30u
XRU17 U16 U17 VSS rppd w=0.5u l=30u
XRU18 U17 U18 VSS rppd w=0.5u l=30u
XRU19 U18 U19 VSS rppd w=0.5u l=30u
XRU20 U19 U20 VSS rppd w=0.5u l=30u
XRU21 U20 U21 VSS rppd w=0.5u l=30u
XRU22 U21 U22 VSS rppd w=0.5u l=30u
XRU23 U22 U23 VSS rppd w=0.5u l=30u
XRU24 U23 U24 VSS rppd w=0.5u l=30u
XRU25 U24 U25 VSS rppd w=0.5u l=30u
XRU26 U25 U26 VSS rppd w=0.5u l=30u
XRU27 U26 U27 VSS rppd w=0.5u l=30u
XRU28 U27 U28 VSS rppd w=0.5u l=30u
XRU29 U28 U29 VSS rppd w=0.5u l=30u
XRU30 U29 VDD VSS rppd w=0.5u l=30u
XRL1 VMID L1 VSS rppd w=0.5u l=30u
XRL2 L1 L2 VSS rppd w=0.5u l=30u
XRL3 L2 L3 VSS rppd w=0.5u l=30u
XRL4 L3 L4 VSS rppd w=0.5u l=30u
XRL5 L4 L5 VSS rppd w=0.5u l=30u
XRL6 L5 L6 VSS rppd w=0.5u l=30u
XRL7 L6 L7 VSS rppd w=0.5u l=30u
XRL8 L7 L8 VSS rppd w=0.5u l=30u
XRL9 L8 L9 VSS rppd w=0.5u l=30u
XRL10 L9 L10 VSS rppd w=0.5u l=30u
XRL11 L10 L11 VSS rppd w=0.5u l=30u
XRL12 L11 RELL VSS rppd w=0.5u l=30u
XRL13 RELL L13 VSS rppd w=0.5u l=30u
XRL14 L13 TRIPL VSS rppd w=0.5u l=30u
XRL15 TRIPL L15 VSS rppd w=0.5u l=30u
XRL16 L15 L16 VSS rppd w=0.5u l=30u
XRL17 L16 L17 VSS rppd w=0.5u l=30u
XRL18 L17 L18 VSS rppd w=0.5u l=30u
XRL19 L18 L19 VSS rppd w=0.5u l=30u
XRL20 L19 L20 VSS rppd w=0.5u l=30u
XRL21 L20 L21 VSS rppd w=0.5u l=30u
XRL22 L21 L22 VSS rppd w=0.5u l=30u
XRL23 L22 L23 VSS rppd w=0.5u l=30u
XRL24 L23 L24 VSS rppd w=0.5u l=30u
XRL25 L24 L25 VSS rppd w=0.5u l=30u
XRL26 L25 L26 VSS rppd w=0.5u l=30u
XRL27 L26 L27 VSS rppd w=0.5u l=30u
XRL28 L27 L28 VSS rppd w=0.5u l=30u
XRL29 L28 L29 VSS rppd w=0.5u l=30u
XRL30 L29 VSS VSS rppd w=0.5u l=30u
.ends ovr_comp

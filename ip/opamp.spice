* Folded-cascode Miller op-amp

.subckt opamp INP INN OUT IB VDD VSS

* bias reference
* IB diode sets the 10 uA PMOS unit (5/1 um) that every PMOS source copies
XMPB IB IB VDD VDD sg13_hv_pmos w=5u l=1u ng=1
XMPN VBN IB VDD VDD sg13_hv_pmos w=5u l=1u ng=1 $ 10 uA into the NMOS diode
XMNB VBN VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 $ NMOS unit, 10 uA, long for low 1/f noise in the sinks
XMPC VBNC IB VDD VDD sg13_hv_pmos w=5u l=1u ng=1 $ 10 uA into the cascode diode
* Weak diode puts the NMOS cascode gates well above the sink overdrive
XMNC VBNC VBNC VSS VSS sg13_hv_nmos w=1u l=8u ng=1 $ half the unit's W/L
XMNP VBPC VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 $ 10 uA out of the PMOS cascode diode
XMPP VBPC VBPC VDD VDD sg13_hv_pmos w=5u l=5u ng=1 $ weak diode for the PMOS cascode gates

* input pair and tail
* Tail of 40 units (0.4 mA). The pair sits in its own well tied to the tail for headroom at high CM.
XMT TAIL IB VDD VDD sg13_hv_pmos w=200u l=1u ng=40
XM1 FOLDN INN TAIL TAIL sg13_hv_pmos w=800u l=1u ng=32 $ large area for 1/f noise and offset
XM2 FOLDP INP TAIL TAIL sg13_hv_pmos w=800u l=1u ng=32 $ as XM1

* folding sinks and cascodes
* Each sink carries 0.2 mA of the pair plus 50 uA of the cascode branch. At 30 um^2 their 1/f
* noise dominated the input noise, so they are made of long units at a large overdrive.
XM3 FOLDN VBN VSS VSS sg13_hv_nmos w=50u l=8u ng=5 $ 25 units
XM4 FOLDP VBN VSS VSS sg13_hv_nmos w=50u l=8u ng=5 $ as XM3
XM5 MIRN VBNC FOLDN VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ 50 uA cascode
XM6 STG1 VBNC FOLDP VSS sg13_hv_nmos w=10u l=0.5u ng=2 $ as XM5

* PMOS wide-swing cascode mirror load
XM7 SRCN MIRN VDD VDD sg13_hv_pmos w=25u l=2u ng=5 $ 50 uA at a large overdrive for low gm and noise
XM8 SRCP MIRN VDD VDD sg13_hv_pmos w=25u l=2u ng=5 $ as XM7
XM9 MIRN VBPC SRCN VDD sg13_hv_pmos w=25u l=0.5u ng=5 $ short cascode, headroom only
XM10 STG1 VBPC SRCP VDD sg13_hv_pmos w=25u l=0.5u ng=5 $ as XM9

* output stage
XM11 OUT STG1 VDD VDD sg13_hv_pmos w=120u l=0.5u ng=12 $ 0.25 mA, gm sets the second pole
XM12 OUT VBN VSS VSS sg13_hv_nmos w=50u l=8u ng=5 $ 25 units, 0.25 mA

* Miller compensation
* Nulling resistor of about 1 kOhm, twice 1/gm of XM11, puts the zero in the left half-plane
* near the unity crossing. Nearer 1/gm the zero ran away at ff_hot and the margin fell to 52 deg.
XRZ STG1 COMP VSS rppd w=1u l=3.6u
XCC1 COMP OUT cap_cmim w=63u l=63u $ two units, 11.9 pF with the second
XCC2 COMP OUT cap_cmim w=63u l=63u $ 63 um unit, below the 75 um limit

.ends opamp

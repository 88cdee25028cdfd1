* Chopper, DPDT transmission gates
.subckt chopper INP INN OUTP OUTN PH1 PH1B PH2 PH2B VDD VSS

* pass INP to OUTP on PH1
XNA INP PH1 OUTP VSS sg13_hv_nmos w=49.6u l=0.45u ng=8      $ with XPA, 95 Ohm at mid-supply at ss_hot_low
XPA INP PH1B OUTP VDD sg13_hv_pmos w=99.2u l=0.4u ng=16     $ twice the NMOS, for its lower mobility
XNAI INP PH1B INP VSS sg13_hv_nmos w=24.8u l=0.45u ng=4     $ half-size dummy on the opposite clock, takes back half the channel charge
XPAI INP PH1 INP VDD sg13_hv_pmos w=49.6u l=0.4u ng=8       $ half-size dummy
XNAO OUTP PH1B OUTP VSS sg13_hv_nmos w=24.8u l=0.45u ng=4   $ half-size dummy
XPAO OUTP PH1 OUTP VDD sg13_hv_pmos w=49.6u l=0.4u ng=8     $ half-size dummy

* pass INN to OUTN on PH1
XNB INN PH1 OUTN VSS sg13_hv_nmos w=49.6u l=0.45u ng=8      $ as XNA
XPB INN PH1B OUTN VDD sg13_hv_pmos w=99.2u l=0.4u ng=16     $ as XPA
XNBI INN PH1B INN VSS sg13_hv_nmos w=24.8u l=0.45u ng=4     $ half-size dummy
XPBI INN PH1 INN VDD sg13_hv_pmos w=49.6u l=0.4u ng=8       $ half-size dummy
XNBO OUTN PH1B OUTN VSS sg13_hv_nmos w=24.8u l=0.45u ng=4   $ half-size dummy
XPBO OUTN PH1 OUTN VDD sg13_hv_pmos w=49.6u l=0.4u ng=8     $ half-size dummy

* cross INP to OUTN on PH2
XNC INP PH2 OUTN VSS sg13_hv_nmos w=49.6u l=0.45u ng=8      $ as XNA
XPC INP PH2B OUTN VDD sg13_hv_pmos w=99.2u l=0.4u ng=16     $ as XPA
XNCI INP PH2B INP VSS sg13_hv_nmos w=24.8u l=0.45u ng=4     $ half-size dummy
XPCI INP PH2 INP VDD sg13_hv_pmos w=49.6u l=0.4u ng=8       $ half-size dummy
XNCO OUTN PH2B OUTN VSS sg13_hv_nmos w=24.8u l=0.45u ng=4   $ half-size dummy
XPCO OUTN PH2 OUTN VDD sg13_hv_pmos w=49.6u l=0.4u ng=8     $ half-size dummy

* cross INN to OUTP on PH2
XND INN PH2 OUTP VSS sg13_hv_nmos w=49.6u l=0.45u ng=8      $ as XNA
XPD INN PH2B OUTP VDD sg13_hv_pmos w=99.2u l=0.4u ng=16     $ as XPA
XNDI INN PH2B INN VSS sg13_hv_nmos w=24.8u l=0.45u ng=4     $ half-size dummy
XPDI INN PH2 INN VDD sg13_hv_pmos w=49.6u l=0.4u ng=8       $ half-size dummy
XNDO OUTP PH2B OUTP VSS sg13_hv_nmos w=24.8u l=0.45u ng=4   $ half-size dummy
XPDO OUTP PH2 OUTP VDD sg13_hv_pmos w=49.6u l=0.4u ng=8     $ half-size dummy
.ends chopper

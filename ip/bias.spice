* Bias reference
.subckt bias IB1 IB2 IB3 IB4 IB5 VDD VSS

* PMOS mirror
XMP1 VP VP VDD VDD sg13_hv_pmos w=4u l=2u ng=1    $ diode side, 10 uA
XMP2 VN VP VDD VDD sg13_hv_pmos w=4u l=2u ng=1    $ matches XMP1

* NMOS pair, 1:4, with the rppd in the wide source
XMN1 VN VN VSS VSS sg13_hv_nmos w=4u l=2u ng=1    $ unit device, moderate inversion at 10 uA
XMN2 VP VN VS VSS sg13_hv_nmos w=16u l=2u ng=4    $ four units, sets delta Vgs across the rppd
XR1 VS VSS VSS rppd w=1u l=56u                     $ sets 10 uA at tt

* Start-up
* XMS2 holds SU high until the reference runs and XMS3 pulls it low. XMS2 is long so that
* its few uA cannot beat XMS3 and leave XMS1 injecting.
XMS2 SU VSS VDD VDD sg13_hv_pmos w=0.5u l=40u ng=1 $ weak pull-up, about 3 uA
XMS3 SU VN VSS VSS sg13_hv_nmos w=4u l=1u ng=1     $ strong pull-down once VN is up
XMS1 VP SU VN VSS sg13_hv_nmos w=1u l=1u ng=1      $ injects into both diodes at power-up

* Output sinks, 10 uA each
XMO1 IB1 VN VSS VSS sg13_hv_nmos w=4u l=2u ng=1    $ unit mirror of XMN1
XMO2 IB2 VN VSS VSS sg13_hv_nmos w=4u l=2u ng=1    $ unit mirror of XMN1
XMO3 IB3 VN VSS VSS sg13_hv_nmos w=4u l=2u ng=1    $ unit mirror of XMN1
XMO4 IB4 VN VSS VSS sg13_hv_nmos w=4u l=2u ng=1    $ unit mirror of XMN1
XMO5 IB5 VN VSS VSS sg13_hv_nmos w=4u l=2u ng=1    $ unit mirror of XMN1
.ends bias

* Loop filter transfer in place

* supply and bias stand-ins
Vsup VDD 0 {vdd}
Vss VSS 0 0
Vcm CM 0 {vdd/2}
Ib3 IB3 VSS 10u
Ib4 IB4 VSS 10u

* bridge amplifier outputs about mid-supply, through the output chopper held in phase 1
Vd D SERVO dc 0 ac 1
Ep OAP CM D 0 0.5
En OAN CM D 0 -0.5
Vph1 PH1 0 {vdd}
Vph1b PH1B 0 0
Vph2 PH2 0 0
Vph2b PH2B 0 {vdd}
Xchop OAP OAN LFP LFN PH1 PH1B PH2 PH2B VDD VSS chopper

* integrator loaded by the strap driver and its strap
Xlf LFP LFN LFOUT VMID IB3 VDD VSS loop_filter
Xdrv LFOUT VMID VMID STRP STRN STRP STRN IB4 VDD VSS strap_driver
Rstrap STRP STRN 260

* Close an outer loop at DC only (pole near 1e-10 Hz) so that the integrator settles at VMID
* instead of a rail
Rsv1 LFOUT SVF 1G
Csv1 SVF 0 1
Rsv2 VMID SVM 1G
Csv2 SVM 0 1
Esv SERVO 0 SVF SVM -1

.include ip/loop_filter.spice

.control
op
let int_dc_mv = (v(lfout) - v(vmid)) * 1e3
echo "int_dc_mv = $&int_dc_mv"

* integrator gain: 1/(2 pi f R C) on its slope, the op-amp's gain at 1 mHz
ac dec 10 1m 10meg
let h = (v(lfout) - v(vmid)) / (v(oap) - v(oan))
let h_db = db(h)
meas ac h1k_db find h_db at=1k
meas ac h0_db find h_db at=1m
let rc_us = 1e6 / (2 * pi * 1e3 * 10^(h1k_db/20))
let int_gain_db = h0_db
echo "rc_us = $&rc_us"
echo "int_gain_db = $&int_gain_db"
.endc
.end

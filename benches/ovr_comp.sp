* Over-range comparator alone: thresholds, response and power

* Supplies, the comparator on its own
Vdiv VDIV 0 {vdd}
Vcmp VCMP 0 {vdd}
Vss VSS 0 0

* VMID from a decoupled divider like the loop filter's
XRD1 VDIV VMID VSS rppd w=1u l=212u
XRD2 VMID VSS VSS rppd w=1u l=212u
XCD1 VMID VSS cap_cmim w=58u l=58u
XCD2 VMID VSS cap_cmim w=58u l=58u

* INT about half the supply, as in the ovr testbench
* Slow legs of 1 mV/us cross each threshold both ways, between 0.5 and 1.0 V from
* mid-supply, which holds every corner's thresholds. INT then rests at mid-supply for the
* power reading and steps to 0.25 VDD either side, past the 0.233 VDD trip.
.param vstep={0.25*vdd}
Vhalf INC 0 {vdd/2}
Vint INT INC pwl(0 0 20u 0 120u 0.5 620u 1.0 1120u 0.5 1220u -0.5 1720u -1.0 2220u -0.5
+ 2320u 0 2400u 0 2400.001u {vstep} 2450u {vstep} 2450.001u 0 2500u 0 2500.001u {-vstep} 2550u {-vstep})

* Bias sink and a logic load
Ib IB VSS 10u
Covr OVR VSS 50f

XC INT VMID OVR IB VCMP VSS ovr_comp

.save v(INT) v(VMID) v(OVR) v(VCMP) i(Vcmp)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.5u 2550u 0 0.5u
let vint = v(INT) - v(VMID)
let ovr = v(OVR)
let supply = v(VCMP)
let icmp = -i(Vcmp)
wrdata ovr_comp.txt vint ovr supply icmp
.endc
.end

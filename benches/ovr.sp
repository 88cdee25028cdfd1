* Over-range comparator behind the strap driver, with the loop's null limit

.param cstrap=50p

* Supplies, the comparator on its own
Vdd VDD 0 {vdd}
Vcmp VCMP 0 {vdd}
Vss VSS 0 0

* The comparator's VMID from a decoupled divider like the loop filter's
* The driver takes VMID from the loop filter as in the channel. A comparator on that VMID
* stopped the transient at its edges in up to 16 mismatch samples of 60 ("timestep too small"
* on the loop filter's bias node, or on VMID once the driver alone shared it). The two
* dividers differ only by their mismatch, which widens the thresholds' spread in strap current
* a little, toward a lower release and a higher trip.
XRD1 VCMP VMIDC VSS rppd w=1u l=212u
XRD2 VMIDC VSS VSS rppd w=1u l=212u
XCD1 VMIDC VSS cap_cmim w=58u l=58u
XCD2 VMIDC VSS cap_cmim w=58u l=58u

* Bias sinks for the integrator, the driver and the comparator
Ib3 ib3 VSS 10u
Ib4 ib4 VSS 10u
Ib5 ib5 VSS 10u

* Integrator, held linear for the sweep by a resistive feedback from its output
Vhalf INC 0 {vdd/2}
Verr INP INC dc 0
Rin INC INN 100k
Rfb LFOUT INN 100k
Xint INP INN LFOUT VMID ib3 VDD VSS loop_filter

* INT from a slow ramp about half the supply, or from the integrator
* The sweep runs from the ramp with the integrator cut off. The null limit then comes from
* operating points with the integrator connected and its feedback removed, pushed to each
* rail by an input error of 60 mV, well above its op-amp's offset. The ramp and the
* integrator's inputs are referred to an ideal half supply, not to a copy of VMID, which
* would feed any step of VMID back into INT with no delay.
* The ramp's slow legs of 1 mV/us cross each threshold both ways between 0.5 and 1.0 V
* from mid-supply, which holds every corner's thresholds.
Vramp RAMP INC pwl(0 0 20u 0 120u 0.5 620u 1.0 1120u 0.5 1220u -0.5 1720u -1.0 2220u -0.5 2320u 0)
Rramp RAMP INT 1m
Rloop LFOUT INT 1e12

* Strap driver and its load, sense ports on the outputs
Xdrv INT VMID VMID OUTP OUTN OUTP OUTN ib4 VDD VSS strap_driver
Vmeas OUTP LA 0
Rload LA LB 260
Lstrap LB OUTN 20n
Cpadp OUTP VSS {cstrap}
Cpadn OUTN VSS {cstrap}

* Comparator on INT, OVR into a logic input
Xovr INT VMIDC OVR ib5 VCMP VSS ovr_comp
Covr OVR VSS 50f

* Wire loads between the blocks, the channel's estimates
Cw_int INT VSS 30f
Cw_vmid VMID VSS 40f
Cw_ib3 ib3 VSS 60f
Cw_ib4 ib4 VSS 60f
Cw_ib5 ib5 VSS 60f

.save v(INT) v(VMID) v(OVR) v(VDD) i(Vmeas)

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* sweep the thresholds
tran 0.5u 2320u 0 0.5u
let istrap = i(Vmeas) * 1e3
let vint = v(INT) - v(VMID)
let ovr = v(OVR)
let supply = v(VDD)
wrdata ovr.txt istrap vint ovr supply

* integrator in, driven to each rail
alter Rramp resistance = 1e12
alter Rloop resistance = 1m
alter Rfb resistance = 1e12
alter Rin resistance = 1m
alter Verr dc = 60m
op
let null_hi = i(Vmeas) * 1e3
echo "null_hi $&null_hi" > nulls.txt
alter Verr dc = -60m
op
let null_lo = -i(Vmeas) * 1e3
echo "null_lo $&null_lo" >> nulls.txt
.endc
.end

* Bias start-up on a slow supply ramp and from the zero-current state

.param tramp=1m

* supplies: one ramped, one up from the start
Vsup VDD 0 pwl(0 0 {tramp} {vdd})
Vhold VDDH 0 {vdd}
Vss VSS 0 0

* bias on the ramp
XB IB1 IB2 IB3 IB4 IB5 VDD VSS bias

* block loads, each a diode-connected PMOS like the blocks' own
XL1 IB1 IB1 VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XL2 IB2 IB2 VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XL3 IB3 IB3 VDD VDD sg13_hv_pmos w=4u l=2u ng=1
Vm1 VDD VDDM 0
XL4 IB4 IB4 VDDM VDDM sg13_hv_pmos w=4u l=2u ng=1
XL5 IB5 IB5 VDD VDD sg13_hv_pmos w=4u l=2u ng=1

* bias held at zero current with the supply up, then released
* The initial conditions hold both mirror gates off through the operating point, so the
* transient starts in the state that only the start-up circuit can leave.
XZ JB1 JB2 JB3 JB4 JB5 VDDH VSS bias
XK1 JB1 JB1 VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
XK2 JB2 JB2 VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
XK3 JB3 JB3 VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
Vm2 VDDH VDDZ 0
XK4 JB4 JB4 VDDZ VDDZ sg13_hv_pmos w=4u l=2u ng=1
XK5 JB5 JB5 VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
.ic v(xz.vp)={vdd} v(xz.vn)=0 v(jb1)={vdd} v(jb2)={vdd} v(jb3)={vdd} v(jb4)={vdd} v(jb5)={vdd}

.save v(IB1) v(VDD) i(Vm1) i(Vm2) i(Vsup) v(xz.vn)

.control
tran 2u 1.6m

* check the held start
let vn_start = v(xz.vn)[0]
echo "vn_held_start_v = $&vn_start"
if vn_start > 0.05
  echo "Error: the zero-current start was not held"
end

* reference current after the ramp and after the held start
meas tran iref_ramp avg i(Vm1) from=1.45m to=1.55m
meas tran iref_zero avg i(Vm2) from=1.45m to=1.55m
meas tran isup_a avg i(Vsup) from=1.45m to=1.55m
let iref_ramp_ua = iref_ramp * 1e6
let iref_zero_ua = iref_zero * 1e6
let isup_ua = -isup_a * 1e6
echo "iref_ramp_ua = $&iref_ramp_ua"
echo "iref_zero_ua = $&iref_zero_ua"
echo "isup_ua = $&isup_ua"
echo "iref_ua = $&iref_ramp_ua"
echo "iref_ua = $&iref_zero_ua"
.endc
.end

Demflux chopper on resistance

* feed supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vmid MID 0 {vdd/2}
Vhigh HIGH 0 {vdd}

* hold the straight gates on, 1 mV across each
Vstp SP1 MID 1m
Vstn SN1 MID -1m
Xstraight SP1 SN1 SO1 SO2 HIGH VSS VSS HIGH VDD VSS chopper
Vsense_a SO1 MID 0
Vsense_b SO2 MID 0

* hold the crossed gates on, 1 mV across each
Vcrp CP1 MID 1m
Vcrn CN1 MID -1m
Xcrossed CP1 CN1 CO1 CO2 VSS HIGH HIGH VSS VDD VSS chopper
Vsense_d CO1 MID 0
Vsense_c CO2 MID 0

.control
save i(vsense_a) i(vsense_b) i(vsense_c) i(vsense_d)

* measure the on resistance of each gate at mid-supply
op
let ron_a = 1m/abs(i(vsense_a))
let ron_b = 1m/abs(i(vsense_b))
let ron_c = 1m/abs(i(vsense_c))
let ron_d = 1m/abs(i(vsense_d))
echo "ron_a_ohm = $&ron_a"
echo "ron_b_ohm = $&ron_b"
echo "ron_c_ohm = $&ron_c"
echo "ron_d_ohm = $&ron_d"
echo "ron_ohm = $&ron_a"
echo "ron_ohm = $&ron_b"
echo "ron_ohm = $&ron_c"
echo "ron_ohm = $&ron_d"
.endc
.end

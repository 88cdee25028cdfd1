Demflux chopper residual offset
.include ip/clockgen.spice
.param cload=3p

* feed supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vmid MID 0 {vdd/2}

* drive the generator through 1 kOhm
Vclk CLKS 0 PULSE(0 {vdd} 1u 10n 10n 4.99u 10u)
Rclk CLKS CLK 1k
Xgen CLK PH1 PH1B PH2 PH2B VDD VSS clockgen

* chop a zero input from 500 Ohm a side into the amplifier input load
Rzp MID ZIP 500
Rzn MID ZIN 500
Xzero ZIP ZIN ZOP ZON PH1 PH1B PH2 PH2B VDD VSS chopper
Czp ZOP VSS {cload}
Czn ZON VSS {cload}

* chop a known 100 uV input the same way
Vkp KP MID 50u
Vkn KN MID -50u
Rkp KP KIP 500
Rkn KN KIN 500
Xknown KIP KIN KOP KON PH1 PH1B PH2 PH2B VDD VSS chopper
Ckp KOP VSS {cload}
Ckn KON VSS {cload}

* demodulate with the phase that is on
Bzero ZDEM 0 V = (V(ZOP)-V(ZON))*(2*u(V(PH1)-V(PH2))-1)
Bknown KDEM 0 V = (V(KOP)-V(KON))*(2*u(V(PH1)-V(PH2))-1)

.control
save v(vdd) v(ph1) v(ph2) v(zdem) v(kdem)

* chop, then average five whole periods
tran 5n 61u
let zero_avg = 1
let known_avg = 0
meas tran zero_avg avg v(zdem) from=11u to=61u
meas tran known_avg avg v(kdem) from=11u to=61u
let known_uv = known_avg*1e6
let offset_uv = zero_avg*1e6

* void the offset when the known input does not come back
if known_uv < 90 or known_uv > 110
  echo "known-answer check failed: 100 uV in, $&known_uv uV out"
  let offset_uv = 1e6
end
echo "known_uv = $&known_uv"
echo "offset_uv = $&offset_uv"
.endc
.end
